* dac_levels: integrator 1 with the half-reference and level_select, the 16 therm codes in clocked steady state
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
.include spice/integrator1.sp
.include spice/integrator2.sp
.include spice/halfref.sp
.param vdd=1.8 vccd=1.8 lp=0
.param tclk={lp > 0.5 ? 100n : 25n}
.csparam tclk={tclk}

* Reset is released once, at 16.87 clk periods, and the clock runs on. Phase 1 of fs clock n then spans
* clk periods 20.5 + 4n to 22.5 + 4n, and the code for it is set in slot 2 of the clock before.
* Clocks 0 to 7 alternate v = +2 and -2 to bring the CMFB loops and the generator to their clocked
* state. From clock 8 on, each code k is followed by its complement 15 - k, so x1 returns near zero
* and every code is measured from the same x1, twice over the 32 clocks.

* supplies and references through their source impedances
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
rinp vcm vinp 100
rinn vcm vinn 100
vlp_s lp_src 0 {lp*vccd}
rlp lp_src lp 50
vclk_s clk_src 0 pulse(0 {vccd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk 50
vrst_s rst_src 0 pwl(0 0 {tclk*16.87} 0 {tclk*16.87+100p} {vccd})
rrst rst_src rst_n 50

* therm codes 15 0 15 0 15 0 15 0, then 0 15 1 14 2 13 ... 14 1 15 0
vt0_s t0_src 0 pwl(0 {vccd} {23*tclk} {vccd} {23*tclk+100p} 0 {27*tclk} 0 {27*tclk+100p} {vccd} {31*tclk} {vccd}
+ {31*tclk+100p} 0 {35*tclk} 0 {35*tclk+100p} {vccd} {39*tclk} {vccd} {39*tclk+100p} 0 {43*tclk} 0
+ {43*tclk+100p} {vccd} {47*tclk} {vccd} {47*tclk+100p} 0 {55*tclk} 0 {55*tclk+100p} {vccd} {63*tclk} {vccd}
+ {63*tclk+100p} 0 {71*tclk} 0 {71*tclk+100p} {vccd} {79*tclk} {vccd} {79*tclk+100p} 0 {87*tclk} 0
+ {87*tclk+100p} {vccd} {95*tclk} {vccd} {95*tclk+100p} 0 {103*tclk} 0 {103*tclk+100p} {vccd} {111*tclk} {vccd}
+ {111*tclk+100p} 0 {119*tclk} 0 {119*tclk+100p} {vccd} {127*tclk} {vccd} {127*tclk+100p} 0 {135*tclk} 0
+ {135*tclk+100p} {vccd} {143*tclk} {vccd} {143*tclk+100p} 0 {151*tclk} 0 {151*tclk+100p} {vccd} {159*tclk} {vccd}
+ {159*tclk+100p} 0 {167*tclk} 0 {167*tclk+100p} {vccd} {175*tclk} {vccd} {175*tclk+100p} 0)
vt1_s t1_src 0 pwl(0 {vccd} {23*tclk} {vccd} {23*tclk+100p} 0 {27*tclk} 0 {27*tclk+100p} {vccd} {31*tclk} {vccd}
+ {31*tclk+100p} 0 {35*tclk} 0 {35*tclk+100p} {vccd} {39*tclk} {vccd} {39*tclk+100p} 0 {43*tclk} 0
+ {43*tclk+100p} {vccd} {47*tclk} {vccd} {47*tclk+100p} 0 {55*tclk} 0 {55*tclk+100p} {vccd} {59*tclk} {vccd}
+ {59*tclk+100p} 0 {63*tclk} 0 {63*tclk+100p} {vccd} {71*tclk} {vccd} {71*tclk+100p} 0 {75*tclk} 0
+ {75*tclk+100p} {vccd} {79*tclk} {vccd} {79*tclk+100p} 0 {87*tclk} 0 {87*tclk+100p} {vccd} {91*tclk} {vccd}
+ {91*tclk+100p} 0 {95*tclk} 0 {95*tclk+100p} {vccd} {103*tclk} {vccd} {103*tclk+100p} 0 {107*tclk} 0
+ {107*tclk+100p} {vccd} {111*tclk} {vccd} {111*tclk+100p} 0 {119*tclk} 0 {119*tclk+100p} {vccd} {123*tclk} {vccd}
+ {123*tclk+100p} 0 {127*tclk} 0 {127*tclk+100p} {vccd} {135*tclk} {vccd} {135*tclk+100p} 0 {139*tclk} 0
+ {139*tclk+100p} {vccd} {143*tclk} {vccd} {143*tclk+100p} 0 {151*tclk} 0 {151*tclk+100p} {vccd} {155*tclk} {vccd}
+ {155*tclk+100p} 0 {159*tclk} 0 {159*tclk+100p} {vccd} {167*tclk} {vccd} {167*tclk+100p} 0 {171*tclk} 0
+ {171*tclk+100p} {vccd} {175*tclk} {vccd} {175*tclk+100p} 0)
vt2_s t2_src 0 pwl(0 {vccd} {23*tclk} {vccd} {23*tclk+100p} 0 {27*tclk} 0 {27*tclk+100p} {vccd} {31*tclk} {vccd}
+ {31*tclk+100p} 0 {35*tclk} 0 {35*tclk+100p} {vccd} {39*tclk} {vccd} {39*tclk+100p} 0 {43*tclk} 0
+ {43*tclk+100p} {vccd} {47*tclk} {vccd} {47*tclk+100p} 0 {55*tclk} 0 {55*tclk+100p} {vccd} {59*tclk} {vccd}
+ {59*tclk+100p} 0 {63*tclk} 0 {63*tclk+100p} {vccd} {67*tclk} {vccd} {67*tclk+100p} 0 {71*tclk} 0
+ {71*tclk+100p} {vccd} {75*tclk} {vccd} {75*tclk+100p} 0 {79*tclk} 0 {79*tclk+100p} {vccd} {87*tclk} {vccd}
+ {87*tclk+100p} 0 {91*tclk} 0 {91*tclk+100p} {vccd} {95*tclk} {vccd} {95*tclk+100p} 0 {99*tclk} 0
+ {99*tclk+100p} {vccd} {103*tclk} {vccd} {103*tclk+100p} 0 {107*tclk} 0 {107*tclk+100p} {vccd} {111*tclk} {vccd}
+ {111*tclk+100p} 0 {119*tclk} 0 {119*tclk+100p} {vccd} {123*tclk} {vccd} {123*tclk+100p} 0 {127*tclk} 0
+ {127*tclk+100p} {vccd} {131*tclk} {vccd} {131*tclk+100p} 0 {135*tclk} 0 {135*tclk+100p} {vccd} {139*tclk} {vccd}
+ {139*tclk+100p} 0 {143*tclk} 0 {143*tclk+100p} {vccd} {151*tclk} {vccd} {151*tclk+100p} 0 {155*tclk} 0
+ {155*tclk+100p} {vccd} {159*tclk} {vccd} {159*tclk+100p} 0 {163*tclk} 0 {163*tclk+100p} {vccd} {167*tclk} {vccd}
+ {167*tclk+100p} 0 {171*tclk} 0 {171*tclk+100p} {vccd} {175*tclk} {vccd} {175*tclk+100p} 0)
vt3_s t3_src 0 pwl(0 {vccd} {23*tclk} {vccd} {23*tclk+100p} 0 {27*tclk} 0 {27*tclk+100p} {vccd} {31*tclk} {vccd}
+ {31*tclk+100p} 0 {35*tclk} 0 {35*tclk+100p} {vccd} {39*tclk} {vccd} {39*tclk+100p} 0 {43*tclk} 0
+ {43*tclk+100p} {vccd} {47*tclk} {vccd} {47*tclk+100p} 0 {55*tclk} 0 {55*tclk+100p} {vccd} {59*tclk} {vccd}
+ {59*tclk+100p} 0 {63*tclk} 0 {63*tclk+100p} {vccd} {67*tclk} {vccd} {67*tclk+100p} 0 {71*tclk} 0
+ {71*tclk+100p} {vccd} {75*tclk} {vccd} {75*tclk+100p} 0 {79*tclk} 0 {79*tclk+100p} {vccd} {83*tclk} {vccd}
+ {83*tclk+100p} 0 {87*tclk} 0 {87*tclk+100p} {vccd} {91*tclk} {vccd} {91*tclk+100p} 0 {95*tclk} 0
+ {95*tclk+100p} {vccd} {99*tclk} {vccd} {99*tclk+100p} 0 {103*tclk} 0 {103*tclk+100p} {vccd} {107*tclk} {vccd}
+ {107*tclk+100p} 0 {111*tclk} 0 {111*tclk+100p} {vccd} {119*tclk} {vccd} {119*tclk+100p} 0 {123*tclk} 0
+ {123*tclk+100p} {vccd} {127*tclk} {vccd} {127*tclk+100p} 0 {131*tclk} 0 {131*tclk+100p} {vccd} {135*tclk} {vccd}
+ {135*tclk+100p} 0 {139*tclk} 0 {139*tclk+100p} {vccd} {143*tclk} {vccd} {143*tclk+100p} 0 {147*tclk} 0
+ {147*tclk+100p} {vccd} {151*tclk} {vccd} {151*tclk+100p} 0 {155*tclk} 0 {155*tclk+100p} {vccd} {159*tclk} {vccd}
+ {159*tclk+100p} 0 {163*tclk} 0 {163*tclk+100p} {vccd} {167*tclk} {vccd} {167*tclk+100p} 0 {171*tclk} 0
+ {171*tclk+100p} {vccd} {175*tclk} {vccd} {175*tclk+100p} 0)
rt0 t0_src therm0 50
rt1 t1_src therm1 50
rt2 t2_src therm2 50
rt3 t3_src therm3 50

xbias vdda 0 vccd lp ib1 ib2 ibh bias_gen
xseq vccd 0 clk rst_n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b s2 s2_b s2e s2e_b s3 s3_b s3e s3e_b sh sh_b lat lat_b rst rst_b
+ fs_clk sequencer
xsel vccd 0 therm3 therm2 therm1 therm0 p1 dp2 dp2_b dp1 dp1_b dz dz_b dm1 dm1_b dm2 dm2_b uap uap_b uaz uaz_b
+ uam uam_b ubp ubp_b ubz ubz_b ubm ubm_b level_select
xhalf vdda 0 vrefp vrefn vcm ibh vhp vhn p1 p1_b s3e s3e_b p2 p2_b s2 s2_b s2e s2e_b s3 s3_b sh sh_b halfref
* est. wire out of the drawn generator: vhp and vhn as in spice/sd_modulator.sp, ibh half of its 40 fF
cwvhp vhp 0 20f
cwvhn vhn 0 20f
cwibh ibh 0 20f
xint1 vdda 0 vinp vinn vcm vrefp vrefn vhp vhn ib1 x1p x1n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
+ dp2 dp2_b dp1 dp1_b dz dz_b dm1 dm1_b dm2 dm2_b integrator1
* next stage: integrator 2 samples x1 in phase 2
xint2 vdda 0 x1p x1n vcm vrefp vrefn ib2 x2p x2n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
+ uap uap_b uaz uaz_b uam uam_b ubp ubp_b ubz ubz_b ubm ubm_b integrator2
* quantizer inputs
cq2p x2p 0 100f
cq2n x2n 0 100f
cfs fs_clk 0 10f
clat lat 0 40f
clatb lat_b 0 40f

* differential probes for the measures
ex1 x1d 0 x1p x1n 1
evr vrd 0 vrefp vrefn 1
evh vhd 0 vhp vhn 1

* Levels are read to 0.02 % of Vr across 0.3 ns edges; the default reltol of 1e-3 scatters them
* from one clock to the next. At 3e-4 every code stayed within 0.0024 % of Vr of a 1e-4 run at tt
* and ff_hot, in 60 % of its time; go back to 1e-4 when the worst code nears the limit.
* KLU: at tt the 16 codes read within 0.0001 % of Vr of the default solver's in both modes, in about
* 62 % of the time (signoff sim dac_levels --corner tt --at lp=0,1, the four runs side by side, one
* thread each: 10.4 against 16.9 wall minutes in fast mode, 11.2 against 18.3 with lp).
.options reltol=3e-4 klu

.control
set num_threads=1
save v(x1d) v(vrd) v(vhd) v(p1)
let tstop = 183*tclk
let tmax = tclk/5
tran 1n $&tstop 0 $&tmax

* x1 just before each phase 1, from clock 8 (the first measured code) to clock 40
let x1 = vector(33)
let index = 0
repeat 33
  let tread = (20.3 + 4*(8 + index))*tclk
  meas tran xread find v(x1d) at=$&tread
  let x1[index] = xread
  let index = index + 1
end

* the half level just before each phase 1 ends, as integrator 1 samples it
let vhloaded = vector(32)
let index = 0
repeat 32
  let tread = (22.5 + 4*(8 + index))*tclk
  meas tran vhread find v(vhd) at=$&tread
  let vhloaded[index] = vhread
  let index = index + 1
end
* the half level at the end of the last phase 1
let tlast = 182.5*tclk
meas tran vr find v(vrd) at=$&tlast
meas tran vh find v(vhd) at=$&tlast

* level v of each code from its count of ones
compose ones values 0 1 1 2 1 2 2 3 1 2 2 3 2 3 3 4
let level = ones - 2

* each code's step, averaged over its two places in the sequence, and the half level
* averaged over the 16 clocks that load it (v = +1 or -1)
compose sequence values 0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8 8 7 9 6 10 5 11 4 12 3 13 2 14 1 15 0
let step = vector(16)*0
let vhsum = 0
let index = 0
repeat 32
  let code = sequence[index]
  let step[code] = step[code] + (x1[index + 1] - x1[index])/2
  if abs(level[code]) eq 1
    let vhsum = vhsum + vhloaded[index]/16
  end
  let index = index + 1
end

* endpoint fit: the +2 and -2 codes set the step of one Vr/2 (s1 Vr/2 = 0.1 V) and the common offset
let unit = (step[0] - step[15])/4
let common = (step[0] + step[15])/2
let error = (step - common + level*unit)/(2*unit)*100
let error_pct = vecmax(abs(error))
let wrong = abs(step + level*0.1) gt 0.025
let wrong_codes = mean(wrong)*16
let step_per_vr = 2*unit/vr
let vh_mv = vh*1000
let vh_error_pct = (vh - vr/2)/vr*100
let vh_loaded_error_pct = (vhsum - vr/2)/vr*100

let code = 0
repeat 16
  let value = error[code]
  echo "level_error_pct_c$&code = $&value"
  let code = code + 1
end
echo "step_per_vr = $&step_per_vr"
echo "vh_mv = $&vh_mv"
echo "vh_error_pct = $&vh_error_pct"
echo "vh_loaded_error_pct = $&vh_loaded_error_pct"
echo "wrong_codes = $&wrong_codes"
echo "error_pct = $&error_pct"
.endc

.end
