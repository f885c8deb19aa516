* Half-reference generator with its hold and a DAC load, bias from bias_gen and phases from the sequencer,
* level error at the end of the last phase 1

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/bias_gen.spice
.include build/xschem/sequencer.spice
.include build/xschem/halfref_ota.spice
.include build/xschem/halfref_core.spice
.include spice/halfref.sp

.param vdd=1.8 vccd=1.8 lp=0
* clk at 40 MHz (10 MHz with lp), four clocks per sample. Reset is released a third of the way into
* the fifth clock, and a count of samples follows.
.param tclk={lp > 0.5 ? 100n : 25n}
.param trelease={4.37*tclk}
.param samples=9
* The reset .op leaves the switched CMFB of halfref_ota without a DC path and its output common mode
* far from its running 0.88 V, so the outputs, the CMFB gate line and the hold capacitors start near
* their running values, and 9 samples then settle the level (doc/halfref.md, Bench settling). The gate
* line is xota.vcmfb in the schematic and xota_vcmfb extracted; the sign-off tool writes the first as
* the second in an extracted run, and ngspice ignores a name the netlist lacks, with a warning.
.ic v(xdut.op)=0.885 v(xdut.on)=0.885 v(vhp)=1.085 v(vhn)=0.685
.ic v(xdut.xota_vcmfb)=0.71 v(xdut.xota.vcmfb)=0.71
.param tstop={trelease + (4*samples + 3)*tclk}
.param tstep={tclk/250}
.csparam tclk={tclk}
.csparam tstop={tstop}
.csparam tstep={tstep}

* supplies and references through their source impedances
vdda_s vdda_src 0 {vdd}
rdda vdda_src vdda 0.2
vccd_s vccd_src 0 {vccd}
rccd vccd_src vccd 0.2
vvrefp refp_src 0 1.3
rrefp refp_src vrefp 10
crefp vrefp 0 1n
vvrefn refn_src 0 0.5
rrefn refn_src vrefn 10
crefn vrefn 0 1n
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 10
cvcm vcm 0 1n

* clock, reset and mode pin
vclk_s clk_src 0 pulse(0 {vccd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk 50
vrst_s rst_src 0 pwl(0 0 {trelease} 0 {trelease+100p} {vccd})
rrst rst_src rst_n 50
vlp_s lp_src 0 {lp*vccd}
rlp lp_src lp 50

* bias: the generator's ibh leg; ib1 and ib2 return to vdda
xbias vdda 0 vccd lp ib1 ib2 ibh bias_gen
vib1 ib1 vdda 0
vib2 ib2 vdda 0

* phases
xseq vccd 0 clk rst_n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b s2 s2_b s2e s2e_b s3 s3_b s3e s3e_b sh sh_b lat lat_b rst rst_b
+ fs_clk sequencer

* phase line loads of the modulator: est. wire of spice/sd_modulator.sp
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
* switch gates of int1_network and int2_network (doc/networks.md), summed per line
cgp1 p1 0 140f
cgp1_b p1_b 0 530f
cgp1e p1e 0 140f
cgp1e_b p1e_b 0 530f
cgp2 p2 0 100f
cgp2_b p2_b 0 390f
cgp2e p2e 0 80f
cgp2e_b p2e_b 0 340f
* comparator strobes and the decimator clock, as in benches/dac_levels.sp
clat lat 0 40f
clatb lat_b 0 40f
cfs fs_clk 0 10f

* the generator, its supply current sensed alone
vsense vdda vdda_h 0
xdut vdda_h 0 vrefp vrefn vcm ibh vhp vhn p1 p1_b s3e s3e_b p2 p2_b s2 s2_b s2e s2e_b s3 s3_b sh sh_b halfref
* est. wire out of the drawn generator: vhp and vhn as in spice/sd_modulator.sp, ibh half of its 40 fF
cwvhp vhp 0 20f
cwvhn vhn 0 20f
cwibh ibh 0 20f

* DAC load: Cd1 of integrator 1 on each side, onto vhp/vhn in phase 1 and to vcm in phase 2,
* its far plate on a virtual ground held at vcm
vvg vg_src 0 0.9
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

* The level is read to a few microvolts, which the default reltol of 1e-3 does not resolve.
* KLU is not used: it read the level within 0.4 uV at tt in fast mode, but an extracted run at tt
* in low-power mode had not finished after 30 minutes, against about 5 without it.
.options reltol=1e-4

.control
set num_threads=1
save v(vhp) v(vhn) v(vrefp) v(vrefn) v(xdut.xp) v(xdut.xn) v(p1e) v(p1e_b) v(s2e_b) v(vccd) i(vsense)
* The maximum step is tclk/25 (1 ns fast, 4 ns with lp) in place of tstep, which ngspice takes by
* default. At ss_cold over mismatch samples 1 and 2 it moved error_pct by +0.0007 and -0.0006 % of Vr in
* fast mode and by 0.0001 % with lp, in 75 % and 65 % of the time (doc/halfref.md); the row's
* limit is 0.02 %. A run that decides the row within that of its limit should be checked at tstep.
let tmax = tclk/25
tran $&tstep $&tstop 0 $&tmax

* The level is read 0.2 ns before the first edge that ends the last phase 1 (p1e_b leaves vss),
* and x 0.2 ns before the first edge that ends the slot 2 before it (s2e_b leaves vss). The
* complement lines lead the true lines by one inverter and rise slowly under their gate loads,
* so vh_edge_mv also reads the level where p1e crosses vccd/2, as integrator 1 sees it.
* "Leaves vss" is 1 % of vccd. At ss_cold p1e_b takes 0.7 ns to reach 10 %, and p1_b, which
* drives the output switches, starts to rise 0.4 ns after p1e_b, so a 10 % threshold read the
* level inside that edge.
let vth = v(vccd)[0]/2
let vlo = v(vccd)[0]/100
meas tran tpe when v(p1e)=$&vth fall=last
meas tran tpeb when v(p1e_b)=$&vlo rise=last
meas tran tseb when v(s2e_b)=$&vlo rise=last to=$&tpeb
let th = tpeb - 0.2n
let tx = tseb - 0.2n
meas tran vhpe find v(vhp) at=$&tpe
meas tran vhne find v(vhn) at=$&tpe
let th0 = th - 4*tclk
let t0 = tpe - 4*tclk
meas tran xp_end find v(xdut.xp) at=$&tx
meas tran xn_end find v(xdut.xn) at=$&tx
meas tran vhp_end find v(vhp) at=$&th
meas tran vhn_end find v(vhn) at=$&th
meas tran vhp_prev find v(vhp) at=$&th0
meas tran vhn_prev find v(vhn) at=$&th0
meas tran vrefp_end find v(vrefp) at=$&th
meas tran vrefn_end find v(vrefn) at=$&th
meas tran idd_avg avg i(vsense) from=$&t0 to=$&tpe

let vr = vrefp_end - vrefn_end
let vh = vhp_end - vhn_end
let error_pct = abs(vh - vr/2)/vr*100
let x_reset_mv = (xp_end - xn_end)*1000
let vh_mv = vh*1000
let vh_edge_mv = (vhpe - vhne)*1000
let drift_uv = (vh - (vhp_prev - vhn_prev))*1e6
let cm_mv = (vhp_end + vhn_end)*500
let idd_ua = idd_avg*1e6
echo "error_pct = $&error_pct"
echo "x_reset_mv = $&x_reset_mv"
echo "vh_mv = $&vh_mv"
echo "vh_edge_mv = $&vh_edge_mv"
echo "drift_uv = $&drift_uv"
echo "cm_mv = $&cm_mv"
echo "idd_ua = $&idd_ua"
.endc

.end
