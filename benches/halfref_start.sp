* Half-reference generator start-up from a supply ramp, bias from bias_gen and phases from the sequencer

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/bias_gen.spice
.include build/xschem/sequencer.spice
.include build/xschem/halfref_ota.spice
.include build/xschem/halfref_core.spice
.include spice/halfref.sp

.param vdd=1.8 vccd=1.8 lp=0
* clk at 40 MHz (10 MHz with lp). The supplies, references, vcm and lp rise together over tramp from
* zero with the clock already running, and reset is released a third of the way into a clk period
* 2 us after the ramp. The level is judged at fs clock 4 after release.
.param tclk={lp > 0.5 ? 100n : 25n}
.param tramp=2u
.param trelease={4u + 0.37*tclk}
.param judged=4
.param tstop={trelease + (4*judged + 6)*tclk}
.param tmax={tclk/50}
.csparam tclk={tclk}
.csparam trelease={trelease}
.csparam judged={judged}
.csparam tstop={tstop}
.csparam tmax={tmax}

* supplies and references through their source impedances
vdda_s vdda_src 0 pwl(0 0 {tramp} {vdd})
rdda vdda_src vdda 0.2
vccd_s vccd_src 0 pwl(0 0 {tramp} {vccd})
rccd vccd_src vccd 0.2
vvrefp refp_src 0 pwl(0 0 {tramp} 1.3)
rrefp refp_src vrefp 10
crefp vrefp 0 1n
vvrefn refn_src 0 pwl(0 0 {tramp} 0.5)
rrefn refn_src vrefn 10
crefn vrefn 0 1n
vvcm vcm_src 0 pwl(0 0 {tramp} 0.9)
rvcm vcm_src vcm 10
cvcm vcm 0 1n

* clock, reset and mode pin
vclk_s clk_src 0 pulse(0 {vccd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk 50
vrst_s rst_src 0 pwl(0 0 {trelease} 0 {trelease+100p} {vccd})
rrst rst_src rst_n 50
vlp_s lp_src 0 pwl(0 0 {tramp} {lp*vccd})
rlp lp_src lp 50

* bias: the generator's ibh leg; ib1 and ib2 return to vdda
xbias vdda 0 vccd lp ib1 ib2 ibh bias_gen
vib1 ib1 vdda 0
vib2 ib2 vdda 0

* phases
xseq vccd 0 clk rst_n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b s2 s2_b s2e s2e_b s3 s3_b s3e s3e_b sh sh_b lat lat_b rst rst_b
+ fs_clk sequencer

* phase line loads of the modulator, as in benches/halfref.sp
cwp1 p1 0 60f
cwp1_b p1_b 0 60f
cwp1e p1e 0 60f
cwp1e_b p1e_b 0 60f
cwp2 p2 0 60f
cwp2_b p2_b 0 60f
cwp2e p2e 0 60f
cwp2e_b p2e_b 0 60f
cws2 s2 0 20f
cws2_b s2_b 0 20f
cws2e s2e 0 20f
cws2e_b s2e_b 0 20f
cws3 s3 0 20f
cws3_b s3_b 0 20f
cws3e s3e 0 20f
cws3e_b s3e_b 0 20f
cwsh sh 0 20f
cwsh_b sh_b 0 20f
cwlat lat 0 20f
cwlat_b lat_b 0 20f
cgp1 p1 0 140f
cgp1_b p1_b 0 530f
cgp1e p1e 0 140f
cgp1e_b p1e_b 0 530f
cgp2 p2 0 100f
cgp2_b p2_b 0 390f
cgp2e p2e 0 80f
cgp2e_b p2e_b 0 340f
clat lat 0 40f
clatb lat_b 0 40f
cfs fs_clk 0 10f

* the generator
xdut vdda 0 vrefp vrefn vcm ibh vhp vhn p1 p1_b s3e s3e_b p2 p2_b s2 s2_b s2e s2e_b s3 s3_b sh sh_b halfref
cwvhp vhp 0 20f
cwvhn vhn 0 20f
cwibh ibh 0 20f

* DAC load: Cd1 of integrator 1 on each side, its far plate on a virtual ground held at vcm
vvg vg_src 0 pwl(0 0 {tramp} 0.9)
rvg vg_src vg 10
xcdp vg dacp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
xcdn vg dacn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
cwdacp dacp 0 20f
cwdacn dacn 0 20f
xshpn dacp p1 vhp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xshpp vhp p1_b dacp vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
xsmpn dacp p2 vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xsmpp vcm p2_b dacp vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
xshnn dacn p1 vhn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xshnp vhn p1_b dacn vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
xsmnn dacn p2 vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xsmnp vcm p2_b dacn vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0

.control
set num_threads=1
save v(vhp) v(vhn) v(vrefp) v(vrefn) v(p1e_b) v(vccd)
tran 1n $&tstop 0 $&tmax uic

* The level of every fs clock after release, read 0.2 ns before p1e_b leaves vss (1 % of vccd),
* as benches/halfref.sp reads it. Each rise of p1e_b after release ends one phase 1.
let vlo = v(vccd)[length(v(vccd)) - 1]/100
let error = vector(judged + 1)
let first_clock = -1
let clocks = 0
let n = 0
repeat $&judged
  let edge = n + 1
  let tedge = -1
  meas tran tedge when v(p1e_b)=$&vlo rise=$&edge from=$&trelease
  if tedge > trelease
    let tread = tedge - 0.2n
    meas tran vhp_read find v(vhp) at=$&tread
    meas tran vhn_read find v(vhn) at=$&tread
    meas tran vrefp_read find v(vrefp) at=$&tread
    meas tran vrefn_read find v(vrefn) at=$&tread
    let half = (vrefp_read - vrefn_read)/2
    let error[edge] = abs(vhp_read - vhn_read - half)/half*100
    let shown = error[edge]
    echo "clock $&edge: level error $&shown %"
    if first_clock < 0 & error[edge] le 1
      let first_clock = edge
    end
    let clocks = clocks + 1
  end
  let n = n + 1
end

if clocks < judged
  echo "error: only $&clocks phase 1 ends found after release"
else
  let error_pct = error[judged]
  echo "error_pct = $&error_pct"
  if first_clock > 0
    echo "first_clock = $&first_clock"
  else
    echo "no clock within 1 % up to clock $&judged"
  end
end
.endc

.end
