First-integrator OTA loop gain in its switched-capacitor network, both phases
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/bias_gen.spice
.include build/xschem/ota_int1.spice
.include build/xschem/int1_network.spice
.include build/xschem/int2_network.spice
.param vdd=1.8 vccd=1.8 lp=0

* The differential loop is broken at the OTA inputs by Middlebrook's double injection, one
* run with the series voltage injected and one with the shunt current. The CMFB loop sits
* inside the OTA, so its return ratio comes from the impedance of the cmfb node, closed
* and with the sinks' drains held at AC ground (Blackman), T = Znull / Zclosed - 1.
* The 1e12 H inductors are DC paths only. Across Ci1 they hold the summing nodes at vcm and
* the outputs at the CMFB's level, as in operation, and the servo stands for the steady state
* of the switched CMFB, which .op can't find because the cmfb node has no DC path. The CMFB
* puts the outputs at kcm * vcm, the share of vcm in the refresh charge (7 um squares to vcm,
* 3.5 um squares to vss, with the kit's typical MIM edge bias).

.subckt int1_loop vdda vss vccd vcm vin lp ph=1 vz=0 iz=0 icm=0 cnull=1e-18 kcm=0.793
xbias vdda vss vccd lp ib ib2 ibh bias_gen
vib2 ib2 vdda 0
vibh ibh vdda 0

* phases held, through 50 ohm
vq1 q1 vss {ph*vccd}
vq1b q1b vss {(1-ph)*vccd}
vq2 q2 vss {(1-ph)*vccd}
vq2b q2b vss {ph*vccd}
rq1 q1 p1 50
rq1b q1b p1_b 50
rq2 q2 p2 50
rq2b q2b p2_b 50

xota vdda vss inp inn outp outn vcm ib p1 p1_b p2 p2_b ota_int1

* loop break, p side feeds inn
vprbp sump mp 0
vinjp inn mp dc 0 ac {vz}
iinjp vss mp dc 0 ac {iz}
vprbn sumn mn 0
vinjn inp mn dc 0 ac {vz} 180
iinjn vss mn dc 0 ac {iz} 180

* CMFB return ratio
icmfb vss xota.cmfb dc 0 ac {icm}
cnullp xota.np vss {cnull}
cnulln xota.nn vss {cnull}
bservo servo vss v = v(xota.vbn) + 50 * (0.5 * (v(outp) + v(outn)) - {kcm} * v(vcm))
lservo servo xota.cmfb 1e12

* int1_network with its phases held, DAC at code 0 and reset open
vdz dz vss {ph*vccd}
vdzb dz_b vss {(1-ph)*vccd}
xnetwork vdda vss vin vin vcm vcm vcm vcm vcm sump sumn outp outn p1 p1_b p1 p1_b p2 p2_b p2 p2_b vss vccd
+ vss vccd vss vccd dz dz_b vss vccd vss vccd int1_network
lci1p outp cip 1e12
eci1p sump cip vcm vss {1 - kcm}
lci1n outn cin 1e12
eci1n sumn cin vcm vss {1 - kcm}

* next stage: int2_network samples x1 in phase 2, its summing node and output at vcm
xload vdda vss outp outn vcm vcm vcm vcm vcm vcm vcm p1 p1_b p1 p1_b p2 p2_b p2 p2_b vss vccd
+ vss vccd dz dz_b vss vccd vss vccd dz dz_b vss vccd int2_network

* est. wire, network to OTA and x1 to integrator 2
cw1 sump vss 6f
cw2 sumn vss 6f
cw3 outp vss 18f
cw4 outn vss 18f
.ends

* supplies, references and input
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vcms vcms 0 0.9
rcm vcms vcm 10
ccm vcm 0 1n
vins vins 0 0.9
rin vins vin 100
vlps lps 0 {lp*vccd}
rlp lps lp 50

* one copy, run once for each phase (ph = 1 integrating, 0 holding) and injection
.param ph=1 vz=0 iz=0 icm=0 cnull=1e-18
xloop vdda 0 vccd vcm vin lp int1_loop ph={ph} vz={vz} iz={iz} icm={icm} cnull={cnull}

.control
set num_threads=1
let failed = 0

* phase 1
alterparam ph=1
alterparam vz=1
reset
ac dec 40 1k 10g
set vrun = $curplot
let tv = -(v(xloop.mp) - v(xloop.mn)) / (v(xloop.inn) - v(xloop.inp))
let gain = (v(xloop.outp) - v(xloop.outn)) / (v(xloop.inp) - v(xloop.inn))
let gain_db = db(gain[0])
set gain1 = "$&gain_db"
let zc = v(xloop.xota.cmfb)
alterparam vz=0
alterparam iz=1
reset
ac dec 40 1k 10g
let ti = -(i(v.xloop.vprbp) - i(v.xloop.vprbn)) / (i(v.xloop.vinjn) - i(v.xloop.vinjp))
let t = ({$vrun}.tv * ti - 1) / ({$vrun}.tv + ti + 2)
let mag_t = mag(t)
let ph_t = 180 / pi * cph(t)
let ugf = -1
meas ac ugf when mag_t=1 fall=1
let pha = 0
if ugf > 0
  meas ac pha find ph_t at=ugf
else
  let failed = 1
end
set pm1 = "$&pha"
set ugf1 = "$&ugf"
alterparam iz=0
alterparam icm=1
reset
ac dec 40 1k 10g
set crun = $curplot
alterparam cnull=1
reset
ac dec 40 1k 10g
let c = v(xloop.xota.cmfb) / {$crun}.v(xloop.xota.cmfb) - 1
let mag_c = mag(c)
let ph_c = 180 / pi * cph(c)
let ugfc = -1
meas ac ugfc when mag_c=1 fall=1
let phc = 0
if ugfc > 0
  meas ac phc find ph_c at=ugfc
else
  let failed = 1
end
set cm1 = "$&phc"

* phase 2
alterparam ph=0
alterparam icm=0
alterparam cnull=1e-18
alterparam vz=1
reset
ac dec 40 1k 10g
set vrun = $curplot
let tv = -(v(xloop.mp) - v(xloop.mn)) / (v(xloop.inn) - v(xloop.inp))
alterparam vz=0
alterparam iz=1
reset
ac dec 40 1k 10g
let ti = -(i(v.xloop.vprbp) - i(v.xloop.vprbn)) / (i(v.xloop.vinjn) - i(v.xloop.vinjp))
let t = ({$vrun}.tv * ti - 1) / ({$vrun}.tv + ti + 2)
let mag_t = mag(t)
let ph_t = 180 / pi * cph(t)
let ugf = -1
meas ac ugf when mag_t=1 fall=1
let pha = 0
if ugf > 0
  meas ac pha find ph_t at=ugf
else
  let failed = 1
end
set pm2 = "$&pha"
set ugf2 = "$&ugf"
alterparam iz=0
alterparam icm=1
reset
ac dec 40 1k 10g
set crun = $curplot
alterparam cnull=1
reset
ac dec 40 1k 10g
let c = v(xloop.xota.cmfb) / {$crun}.v(xloop.xota.cmfb) - 1
let mag_c = mag(c)
let ph_c = 180 / pi * cph(c)
let ugfc = -1
meas ac ugfc when mag_c=1 fall=1
let phc = 0
if ugfc > 0
  meas ac phc find ph_c at=ugfc
else
  let failed = 1
end
set cm2 = "$&phc"

* report the worse phase
if failed > 0
  echo "error: a loop gain does not cross unity"
else
  let pm1 = 180 + $pm1
  let pm2 = 180 + $pm2
  let cm1 = 180 + $cm1
  let cm2 = 180 + $cm2
  let pm = pm1
  if pm2 < pm1
    let pm = pm2
  end
  let cm = cm1
  if cm2 < cm1
    let cm = cm2
  end
  let ugf_mhz = $ugf1 / 1e6
  let ugf2_mhz = $ugf2 / 1e6
  let gain_db = $gain1
  echo "pm_phase1_deg = $&pm1"
  echo "pm_phase2_deg = $&pm2"
  echo "cm_pm_phase1_deg = $&cm1"
  echo "cm_pm_phase2_deg = $&cm2"
  echo "ugf_mhz = $&ugf_mhz"
  echo "ugf_phase2_mhz = $&ugf2_mhz"
  echo "gain_db = $&gain_db"
  echo "pm_deg = $&pm"
  echo "cm_pm_deg = $&cm"
end
.endc
.end
