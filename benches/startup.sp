Bias generator start-up from a supply ramp and from the zero-current state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/bias_gen.spice
.param vdd=1.8 vccd=1.8 lp=0

* gmin and the ramp's displacement current can start a beta multiplier with no start-up
* branch at all, so gmin is cut and the second case starts with the supply already up and
* the gate lines at zero current. Leakage alone still starts it in 5 to 10 us at ff_hot,
* so the zero start is judged 2 us after release, which the start-up device meets easily.
* Gear integration, because trapezoidal ringing corrupts the sensed currents.
.option gmin=1e-15 method=gear

* OTA reference diode as load, 0 V sources read the current
.subckt ota_diode vdda ib
vsense vdda top 0
xdiode ib ib top vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 m=1
.ends

* supplies: steady, and a 100 us ramp
vsup vsup 0 {vdd}
vdig vdig 0 {vccd}
vramp vramp 0 pwl(0 0 100u {vdd})
vrampd vrampd 0 pwl(0 0 100u {vccd})
vlp lps 0 {lp*vccd}
rlp lps lp 50
vlpr lprs 0 pwl(0 0 100u {lp*vccd})
rlpr lprs lpr 50

* held on by .ic
xheld vsup 0 vdig lp ibh1 ibh2 ibh3 bias_gen
xlh1 vsup ibh1 ota_diode
xlh2 vsup ibh2 ota_diode
xlh3 vsup ibh3 ota_diode

* from the supply ramp
xramp vramp 0 vrampd lpr ibr1 ibr2 ibr3 bias_gen
xlr1 vramp ibr1 ota_diode
xlr2 vramp ibr2 ota_diode
xlr3 vramp ibr3 ota_diode

* from zero current with the supply up
xzero vsup 0 vdig lp ibz1 ibz2 ibz3 bias_gen
xlz1 vsup ibz1 ota_diode
xlz2 vsup ibz2 ota_diode
xlz3 vsup ibz3 ota_diode

.ic v(xheld.vn)=0.7 v(xheld.vp)={vdd-0.8}
.ic v(xzero.vn)=0 v(xzero.vp)={vdd}

.control
set num_threads=1
save i(v.xlh1.vsense) i(v.xlr1.vsense) i(v.xlz1.vsense) v(xzero.vn) v(xramp.vn) v(xheld.vn)
tran 20n 140u 0 100n
meas tran iheld find i(v.xlh1.vsense) at=139u
meas tran iramp find i(v.xlr1.vsense) at=139u
meas tran iheld_early find i(v.xlh1.vsense) at=2u
meas tran izero find i(v.xlz1.vsense) at=2u
if iheld > 1e-7 & iheld_early > 1e-7
  let ratio_ramp = iramp / iheld
  let ratio_zero = izero / iheld_early
  let held_ua = iheld * 1e6
  echo "held_ua = $&held_ua"
  echo "start_ratio = $&ratio_ramp"
  echo "start_ratio = $&ratio_zero"
else
  echo "error: the held instance is not running"
end
.endc
.end
