Second-integrator OTA loop gain in its switched-capacitor network, both phases
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/bias_gen.spice
.include build/xschem/ota_int2.spice
.param vdd=1.8 vccd=1.8 lp=0

* The differential loop is broken at the OTA inputs by Middlebrook's double injection, one
* run with the series voltage injected and one with the shunt current. The CMFB loop sits
* inside the OTA, so its return ratio comes from the impedance of the cmfb node, closed
* and with the sinks' drains held at AC ground (Blackman), T = Znull / Zclosed - 1.
* The 1e12 H inductors are DC paths only. Across Ci2 they stand for the charge that reset
* leaves, and the servo stands for the steady state of the switched CMFB, which .op can't
* find because the cmfb node has no DC path.

.subckt int2_loop vdda vss vccd vcm vin lp ph=1 vz=0 iz=0 icm=0 cnull=1e-18
xbias vdda vss vccd lp ib1 ib ibh bias_gen
vib1 ib1 vdda 0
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

xota vdda vss inp inn outp outn vcm ib p1 p1_b p2 p2_b ota_int2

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
bservo servo vss v = v(xota.vbn) + 50 * (0.5 * (v(outp) + v(outn)) - v(vcm))
lservo servo xota.cmfb 1e12

* network, per side: Cs2 0.5 pF, Cd2 two units of 0.125 pF, Ci2 0.5 pF
xcs2p sp bsp sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1 m=1
xcs2n sn bsn sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1 m=1
xcd2ap dap bdap sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 MF=1 m=1
xcd2bp dbp bdbp sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 MF=1 m=1
xcd2an dan bdan sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 MF=1 m=1
xcd2bn dbn bdbn sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 MF=1 m=1
xci2p sump outp sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1 m=1
xci2n sumn outn sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1 m=1
lci2p outp sump 1e12
lci2n outn sumn 1e12

* switches: phase 1 into the summing node, phase 2 sampling x1
xs1pn bsp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xs1pp bsp p1_b vcm vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xs2pn sp p1 sump vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xs2pp sp p1_b sump vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xs3pn bsp p2 vin vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xs3pp bsp p2_b vin vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xs4pn sp p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xs4pp sp p2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xs1nn bsn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xs1np bsn p1_b vcm vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xs2nn sn p1 sumn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xs2np sn p1_b sumn vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xs3nn bsn p2 vin vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xs3np bsn p2_b vin vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xs4nn sn p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xs4np sn p2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* DAC units at code 0: vcm in both phases
xd1apn bdap p1 vcm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xd1app bdap p1_b vcm vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xd2apn dap p1 sump vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xd2app dap p1_b sump vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xd3apn bdap p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xd3app bdap p2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xd4apn dap p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xd4app dap p2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xd1bpn bdbp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xd1bpp bdbp p1_b vcm vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xd2bpn dbp p1 sump vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xd2bpp dbp p1_b sump vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xd3bpn bdbp p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xd3bpp bdbp p2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xd4bpn dbp p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xd4bpp dbp p2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xd1ann bdan p1 vcm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xd1anp bdan p1_b vcm vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xd2ann dan p1 sumn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xd2anp dan p1_b sumn vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xd3ann bdan p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xd3anp bdan p2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xd4ann dan p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xd4anp dan p2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xd1bnn bdbn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xd1bnp bdbn p1_b vcm vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xd2bnn dbn p1 sumn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xd2bnp dbn p1_b sumn vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xd3bnn bdbn p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xd3bnp bdbn p2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xd4bnn dbn p2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xd4bnp dbn p2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* reset switches, off
xrpn sump vss outp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xrpp sump vdda outp vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xrnn sumn vss outn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xrnp sumn vdda outn vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* next stage: four comparator inputs, 50 fF per side (estimate)
cq1 outp vss 50f
cq2 outn vss 50f

* est. wire: 2 % of each MIM on its bottom plate, 2 fF per 10 um of route
cw1 bsp vss 10f
cw2 bsn vss 10f
cw3 bdap vss 3f
cw4 bdbp vss 3f
cw5 bdan vss 3f
cw6 bdbn vss 3f
cw7 outp vss 50f
cw8 outn vss 50f
cw9 sump vss 20f
cw10 sumn vss 20f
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
xloop vdda 0 vccd vcm vin lp int2_loop ph={ph} vz={vz} iz={iz} icm={icm} cnull={cnull}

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
