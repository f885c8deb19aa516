* settling: both integrators in their networks, steps of the largest loop size, against a slow-clock run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/bias_gen.spice
.include build/xschem/ota_int1.spice
.include build/xschem/ota_int2.spice
.include build/xschem/int1_network.spice
.include build/xschem/int2_network.spice
.include build/xschem/halfref_ota.spice
.include build/xschem/halfref_core.spice
.include build/xschem/sequencer.spice
.include build/xschem/level_select.spice
.include build/xschem/comparator.spice
.include build/xschem/ref_ladder.spice
.include spice/integrator1.sp
.include spice/integrator2.sp
.include spice/halfref.sp
.include spice/quantizer.sp
.param vdd=1.8 vccd=1.8 lp=0
.param stretch=1
.param tclk={(lp > 0.5 ? 100n : 25n) * stretch}

* Clock k (from 0) starts its phase 1 at tclk*(8.5 + 4k). The code of clock k is set in slot 3 before
* it, at tclk*(8 + 4k), and its input half a clock earlier, so that Cs1 samples it in phase 2.
* Clocks 0 to 5 hold code 0 while the CMFB leaves its reset state. From clock 6 on the pattern
* (u, v) = (+0.04, -2), (-0.04, +2), (-0.04, +2), (+0.04, -2) repeats, so that Cs1 and Cd1 inject
* 0.84 V, the largest step of the loop at -1 dBFS, and x1 moves by 0.21 V and x2 by 0.4 and 0.19 V.

* supplies, references and vcm through their source impedances
vdda_s vdda_src 0 {vdd}
rdda vdda_src vdda 0.2
vccd_s vccd_src 0 {vccd}
rccd vccd_src vccd 0.2
vrefp_s vrefp_src 0 1.3
rrefp vrefp_src vrefp 10
crefp vrefp 0 1n
vrefn_s vrefn_src 0 0.5
rrefn vrefn_src vrefn 10
crefn vrefn 0 1n
vcm_s vcm_src 0 0.9
rcm vcm_src vcm 10
ccm vcm 0 1n
vlp_s lp_src 0 {lp*vccd}
rlp lp_src lp 50

* input, 100 ohm per side
vinp_s vinp_src 0 pwl(0 0.9 {tclk*29.5} 0.9 {tclk*29.5+100p} 0.92 {tclk*33.5} 0.92 {tclk*33.5+100p} 0.88
+ {tclk*41.5} 0.88 {tclk*41.5+100p} 0.92 {tclk*49.5} 0.92 {tclk*49.5+100p} 0.88 {tclk*57.5} 0.88
+ {tclk*57.5+100p} 0.92)
rinp vinp_src vinp 100
vinn_s vinn_src 0 pwl(0 0.9 {tclk*29.5} 0.9 {tclk*29.5+100p} 0.88 {tclk*33.5} 0.88 {tclk*33.5+100p} 0.92
+ {tclk*41.5} 0.92 {tclk*41.5+100p} 0.88 {tclk*49.5} 0.88 {tclk*49.5+100p} 0.92 {tclk*57.5} 0.92
+ {tclk*57.5+100p} 0.88)
rinn vinn_src vinn 100

* clock and reset, released into slot 3 before clock 0
vclk_s clk_src 0 pulse(0 {vccd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk 50
vrst_s rst_src 0 pwl(0 0 {tclk*4.87} 0 {tclk*4.87+100p} {vccd})
rrst rst_src rst_n 50

* thermometer code: 0011 for v = 0, 0000 for -2, 1111 for +2
vlow_s low_src 0 pwl(0 {vccd} {tclk*32} {vccd} {tclk*32+100p} 0 {tclk*36} 0 {tclk*36+100p} {vccd}
+ {tclk*44} {vccd} {tclk*44+100p} 0 {tclk*52} 0 {tclk*52+100p} {vccd} {tclk*60} {vccd} {tclk*60+100p} 0)
vhigh_s high_src 0 pwl(0 0 {tclk*36} 0 {tclk*36+100p} {vccd} {tclk*44} {vccd} {tclk*44+100p} 0
+ {tclk*52} 0 {tclk*52+100p} {vccd} {tclk*60} {vccd} {tclk*60+100p} 0)
rt0 low_src therm0 50
rt1 low_src therm1 50
rt2 high_src therm2 50
rt3 high_src therm3 50

* the modulator without its code path: the quantizer loads x2 and its code is not used
xbias vdda 0 vccd lp ib1 ib2 ibh bias_gen
xseq vccd 0 clk rst_n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b s2 s2_b s2e s2e_b s3 s3_b s3e s3e_b sh sh_b lat lat_b rst rst_b
+ fs_clk sequencer
xsel vccd 0 therm3 therm2 therm1 therm0 p1 dp2 dp2_b dp1 dp1_b dz dz_b dm1 dm1_b dm2 dm2_b uap uap_b uaz uaz_b
+ uam uam_b ubp ubp_b ubz ubz_b ubm ubm_b level_select
xhalf vdda 0 vrefp vrefn vcm ibh vhp vhn p1 p1_b s3e s3e_b p2 p2_b s2 s2_b s2e s2e_b s3 s3_b sh sh_b halfref
* est. wire out of the drawn generator, as in spice/sd_modulator.sp
cwvhp vhp 0 20f
cwvhn vhn 0 20f
xint1 vdda 0 vinp vinn vcm vrefp vrefn vhp vhn ib1 x1p x1n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
+ dp2 dp2_b dp1 dp1_b dz dz_b dm1 dm1_b dm2 dm2_b integrator1
xint2 vdda 0 x1p x1n vcm vrefp vrefn ib2 x2p x2n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
+ uap uap_b uaz uaz_b uam uam_b ubp ubp_b ubz ubz_b ubm ubm_b integrator2
xquant vdda vccd 0 vrefp vrefn x2p x2n lat lat_b rst_b q3 q2 q1 q0 quantizer

* est. wire, as in the modulator
cwp1 p1 0 60f
cwp1_b p1_b 0 60f
cwp1e p1e 0 60f
cwp1e_b p1e_b 0 60f
cwp2 p2 0 60f
cwp2_b p2_b 0 60f
cwp2e p2e 0 60f
cwp2e_b p2e_b 0 60f
cwx1p x1p 0 10f
cwx1n x1n 0 10f
cwx2p x2p 0 10f
cwx2n x2n 0 10f
cwq3 q3 0 20f
cwq2 q2 0 20f
cwq1 q1 0 20f
cwq0 q0 0 20f
cfs fs_clk 0 10f

* probes
ex1 x1d 0 x1p x1n 1
ex2 x2d 0 x2p x2n 1
ehalf half 0 vccd 0 0.5
.save v(x1d) v(x2d) v(half) v(p1e) v(p2e) v(lat) i(vdda_s)

.csparam trun={(lp > 0.5 ? 100n : 25n) * 65}
.csparam window={lp > 0.5 ? 160n : 40n}
.options reltol=1e-4
.control
set num_threads=1

* run at the real clock, then a reference with every slot four times longer
let tstep = trun / 3250
tran $&tstep $&trun
wrdata settling_wave v(x1d) v(x2d) v(p1e) v(p2e)

* analog supply current over the measured clocks
let from = trun * 48.5 / 65
let to = trun * 64.5 / 65
meas tran isum integ i(vdda_s) from=$&from to=$&to
let idda_ua = -isum / (to - from) * 1e6
set idda = "$&idda_ua"

* reference run
alterparam stretch=4
reset
let tstep = tstep * 4
let trun = trun * 4
tran $&tstep $&trun

* Step k of an integrator runs from the end of phase 2 of clock k-1 (p2e falls for the (k+1)th
* time) to the end of phase 1 of clock k (p1e falls for the (k+1)th time). The quantizer
* samples x2 at the (k+2)th rise of lat. Each error is the fast step less the reference step,
* taken at the end of the phase and 40 ns (160 ns in low-power mode) after p1e rises. The clock
* edge that ends phase 1 kicks both outputs by about 0.1 % some 2 ns before p1e falls, in both
* runs alike, so the 40 ns error is taken against the reference 5 ns before its p1e falls.
setplot tran2
let worst1 = 0
let worst1s = 0
let worst2 = 0
let worst2s = 0
let worst1w = 0
let worst2w = 0
let smallest1 = 1
let smallest2 = 1
let clock = 10
while clock < 14
  let n1 = clock + 1
  let n2 = clock + 2
  set first = "$&n1"
  set second = "$&n2"
  setplot tran1
  meas tran a0 find v(x1d) when v(p2e)=v(half) fall=$first
  meas tran a1 find v(x1d) when v(p1e)=v(half) fall=$first
  meas tran a2 find v(x1d) when v(p2e)=v(half) fall=$second
  meas tran b0 find v(x2d) when v(lat)=v(half) rise=$first
  meas tran b1 find v(x2d) when v(p1e)=v(half) fall=$first
  meas tran b2 find v(x2d) when v(lat)=v(half) rise=$second
  meas tran start when v(p1e)=v(half) rise=$first
  let early = start + const.window
  meas tran a1w find v(x1d) at=$&early
  meas tran b1w find v(x2d) at=$&early
  setplot tran2
  meas tran a0 find v(x1d) when v(p2e)=v(half) fall=$first
  meas tran a1 find v(x1d) when v(p1e)=v(half) fall=$first
  meas tran a2 find v(x1d) when v(p2e)=v(half) fall=$second
  meas tran b0 find v(x2d) when v(lat)=v(half) rise=$first
  meas tran b1 find v(x2d) when v(p1e)=v(half) fall=$first
  meas tran b2 find v(x2d) when v(lat)=v(half) rise=$second
  meas tran stop when v(p1e)=v(half) fall=$first
  let before = stop - 5n
  meas tran a1r find v(x1d) at=$&before
  meas tran b1r find v(x2d) at=$&before
  let step1 = a1 - a0
  let step2 = b1 - b0
  let e1 = abs((tran1.a1 - tran1.a0) - step1) / abs(step1) * 100
  let e1s = abs((tran1.a2 - tran1.a0) - (a2 - a0)) / abs(step1) * 100
  let e2 = abs((tran1.b1 - tran1.b0) - step2) / abs(step2) * 100
  let e2s = abs((tran1.b2 - tran1.b0) - (b2 - b0)) / abs(step2) * 100
  let e1w = abs((tran1.a1w - tran1.a0) - (a1r - a0)) / abs(step1) * 100
  let e2w = abs((tran1.b1w - tran1.b0) - (b1r - b0)) / abs(step2) * 100
  if e1w > worst1w
    let worst1w = e1w
  end
  if e2w > worst2w
    let worst2w = e2w
  end
  if e1 > worst1
    let worst1 = e1
  end
  if e1s > worst1s
    let worst1s = e1s
  end
  if e2 > worst2
    let worst2 = e2
  end
  if e2s > worst2s
    let worst2s = e2s
  end
  if abs(step1) < smallest1
    let smallest1 = abs(step1)
  end
  if abs(step2) < smallest2
    let smallest2 = abs(step2)
  end
  let clock = clock + 1
end

let smallest1 = smallest1 * 1000
echo "idda_ua = $idda"
echo "int1_step_mv = $&smallest1"
echo "int1_error_pct = $&worst1"
echo "int1_sampled_error_pct = $&worst1s"
echo "int1_window_error_pct = $&worst1w"
let smallest2 = smallest2 * 1000
echo "int2_step_mv = $&smallest2"
echo "int2_error_pct = $&worst2"
echo "int2_latched_error_pct = $&worst2s"
echo "int2_window_error_pct = $&worst2w"
.endc
.end
