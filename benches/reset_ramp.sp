* reset_ramp: whole modulator started from a supply ramp, reset released at an arbitrary clock phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/bias_gen.spice
.include build/xschem/ota_int1.spice
.include build/xschem/ota_int2.spice
.include build/xschem/int1_network.spice
.include build/xschem/int2_network.spice
.include build/xschem/halfref_ota.spice
.include build/xschem/halfref_core.spice
.include build/xschem/comparator.spice
.include build/xschem/ref_ladder.spice
.include build/xschem/sequencer.spice
.include build/xschem/level_select.spice
.include spice/integrator1.sp
.include spice/integrator2.sp
.include spice/halfref.sp
.include spice/quantizer.sp
.include spice/sd_modulator.sp
.param vdd=1.8 vccd=1.8 lp=0
.param tclk={lp > 0.5 ? 100n : 25n}
.param tramp=2u
.csparam tclk={tclk}
.csparam tramp={tramp}
.csparam vccd={vccd}

* The supplies, references and vcm rise together over tramp with the clock already running. Reset is
* released at clk period 120.87 (30 fs clocks of bias settling in fast mode, over 4 us with lp), so
* phase 1 of fs clock n after release spans clk periods 124.7 + 4n to 126.7 + 4n.

* supplies, references and input through their source impedances
vdda_s vdda_src 0 pwl(0 0 {tramp} {vdd})
rdda vdda_src vdda 0.2
vccd_s vccd_src 0 pwl(0 0 {tramp} {vccd})
rccd vccd_src vccd 0.2
vrefp_s vrefp_src 0 pwl(0 0 {tramp} 1.3)
rrefp vrefp_src vrefp 10
crefp vrefp 0 1n
vrefn_s vrefn_src 0 pwl(0 0 {tramp} 0.5)
rrefn vrefn_src vrefn 10
crefn vrefn 0 1n
vcm_s vcm_src 0 pwl(0 0 {tramp} 0.9)
rcm vcm_src vcm 10
ccm vcm 0 1n
* 0.3 of full scale, 0.24 V differential
vinp_s vinp_src 0 pwl(0 0 {tramp} 1.02)
rinp vinp_src vinp 100
vinn_s vinn_src 0 pwl(0 0 {tramp} 0.78)
rinn vinn_src vinn 100
vlp_s lp_src 0 {lp*vccd}
rlp lp_src lp 50
vclk_s clk_src 0 pulse(0 {vccd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk 50
vrst_s rst_src 0 pwl(0 0 {tclk*120.87} 0 {tclk*120.87+100p} {vccd})
rrst rst_src rst_n 50

xdut vdda 0 vccd vinp vinn vrefp vrefn vcm clk rst_n lp therm3 therm2 therm1 therm0 fs_clk sd_modulator

* decimator inputs
ct3 therm3 0 10f
ct2 therm2 0 10f
ct1 therm1 0 10f
ct0 therm0 0 10f
cfs fs_clk 0 10f

* differential probes
ex1 x1d 0 xdut.x1p xdut.x1n 1
ex2 x2d 0 xdut.x2p xdut.x2n 1

.options klu
.control
set num_threads=1
save v(x1d) v(x2d) v(therm3) v(therm2) v(therm1) v(therm0) v(vrefp) v(vrefn)
+ v(xdut.dp2) v(xdut.dp1) v(xdut.dz) v(xdut.dm1) v(xdut.dm2)
* 24 fs clocks after release (40 before this round, cut for CI time): every integration was on the loop
* from clock 5 at every corner in both modes, and the worst step is read over clocks 10 to 23.
let clocks = 24
let tstop = (124.7 + 4*clocks + 1)*tclk
* 5 ns in both modes: with lp, tclk/5 (20 ns) let one 9 ns step flip the synchronizer's first flop
let tmax = 5n
tran 1n $&tstop 0 $&tmax

* every fs clock after release: states before phase 1, the code, and the selects in each phase
let x1 = vector(clocks + 1)
let x2 = vector(clocks + 1)
let code = vector(clocks)
let faults = 0
let n = 0
repeat 25
  let tbefore = (124.3 + 4*n)*tclk
  meas tran x1read find v(x1d) at=$&tbefore
  meas tran x2read find v(x2d) at=$&tbefore
  let x1[n] = x1read
  let x2[n] = x2read
  let n = n + 1
end
let n = 0
repeat 24
  let tmid = (125.7 + 4*n)*tclk
  let thold = (127.7 + 4*n)*tclk
  let ones = 0
  meas tran t3 find v(therm3) at=$&tmid
  meas tran t2 find v(therm2) at=$&tmid
  meas tran t1 find v(therm1) at=$&tmid
  meas tran t0 find v(therm0) at=$&tmid
  let ones = (t3 gt vccd/2) + (t2 gt vccd/2) + (t1 gt vccd/2) + (t0 gt vccd/2)
  let code[n] = ones - 2
  meas tran sp2 find v(xdut.dp2) at=$&tmid
  meas tran sp1 find v(xdut.dp1) at=$&tmid
  meas tran sz find v(xdut.dz) at=$&tmid
  meas tran sm1 find v(xdut.dm1) at=$&tmid
  meas tran sm2 find v(xdut.dm2) at=$&tmid
  let selected = (sp2 gt vccd/2) + (sp1 gt vccd/2) + (sz gt vccd/2) + (sm1 gt vccd/2) + (sm2 gt vccd/2)
  meas tran hp2 find v(xdut.dp2) at=$&thold
  meas tran hp1 find v(xdut.dp1) at=$&thold
  meas tran hz find v(xdut.dz) at=$&thold
  meas tran hm1 find v(xdut.dm1) at=$&thold
  meas tran hm2 find v(xdut.dm2) at=$&thold
  let held = (hp2 gt vccd/2) + (hp1 gt vccd/2) + (hz gt vccd/2) + (hm1 gt vccd/2) + (hm2 gt vccd/2)
  if selected ne 1
    let faults = faults + 1
  end
  if held ne 0
    let faults = faults + 1
  end
  let n = n + 1
end

* Each integration against the loop equations, in % of one level step (s1 Vr/2 = 0.1 V at x1,
* s2 Vr = 0.2 V at x2): x1 gains 0.25 (0.24 - 0.4 v) and x2 gains x1 - 0.2 v.
let valid_clock = 0
let worst_x1_pct = 0
let worst_x2_pct = 0
let n = 0
repeat 24
  let error1 = abs(x1[n+1] - x1[n] - 0.25*(0.24 - 0.4*code[n]))/0.1*100
  let error2 = abs(x2[n+1] - x2[n] - x1[n] + 0.2*code[n])/0.2*100
  if error1 gt 1
    let valid_clock = n + 1
  end
  if error2 gt 1
    let valid_clock = n + 1
  end
  if n ge 10
    if error1 gt worst_x1_pct
      let worst_x1_pct = error1
    end
    if error2 gt worst_x2_pct
      let worst_x2_pct = error2
    end
  end
  let shown_code = code[n]
  let shown_x1 = x1[n]
  let shown_x2 = x2[n]
  echo "clock $&n: code $&shown_code x1 $&shown_x1 x2 $&shown_x2"
  let n = n + 1
end
let tend = tstop - tclk
meas tran vrefp_max max v(vrefp) from=$&tramp to=$&tend
meas tran vrefp_min min v(vrefp) from=$&tramp to=$&tend
let vrefp_swing_mv = (vrefp_max - vrefp_min)*1000

echo "worst_x1_step_pct = $&worst_x1_pct"
echo "worst_x2_step_pct = $&worst_x2_pct"
echo "vrefp_swing_mv = $&vrefp_swing_mv"
echo "valid_clock = $&valid_clock"
echo "select_faults = $&faults"
.endc

.end
