* Half-reference OTA: DC gain, differential loop phase margin of the three step networks, CM loop phase margin

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/bias_gen.spice
.include build/xschem/halfref_ota.spice
.include build/xschem/halfref_core.spice

.param vdd=1.8 vccd=1.8 lp=0

* One generator held in one step by DC phase levels, with Ch and the DAC load of integrator 1.
* The injection sources sit between the summing nodes and the amplifier inputs: dd sets the output
* differential at DC and acd the differential test signal. acc drives a test current into the CMFB
* gate line (vcmfb), and kill holds the drains of the CMFB sinks at AC ground, which breaks the CM loop.
* The switched-capacitor CMFB holds its phase set like the other switches. Its gate line has no DC
* path, so a servo through a 1e12 H inductor stands for the steady state of the switched loop at DC
* only (as in benches/ota1.sp); the CM loop is read from 1 kHz up, above the servo.
.subckt step vdda vss
+ pv=0 pev=0 p2v=0 s2v=0 s2ev=0 s3v=0 dd=0 acd=0 acc=0 kill=0

* Every copy has its own bias_gen, vccd and lp, so that no test signal reaches another copy through
* the bias. ib is fed from the ibh leg as in the modulator, and ib1 and ib2 return to vdda.
vvccd vccd vss {vccd}
vlp lp_src vss {lp*vccd}
rlp lp_src lp 50
xbias vdda vss vccd lp ib1 ib2 ibh bias_gen
vib1 ib1 vdda 0
vib2 ib2 vdda 0
vibh ib ibh 0

* references of its own
vvrefp refp_src vss 1.3
rrefp refp_src vrefp 10
crefp vrefp vss 1n
vvrefn refn_src vss 0.5
rrefn refn_src vrefn 10
crefn vrefn vss 1n
vvcm vcm_src vss 0.9
rvcm vcm_src vcm 10
cvcm vcm vss 1n
vvg vg_src vss 0.9
rvg vg_src vg 10
vinjp gp xp dc {-dd/2} ac {acd/2}
vinjn gn xn dc {dd/2} ac {-acd/2}
xota vdda vss gn gp op on vcm ib p1 p1_b p2 p2_b halfref_ota
xcore vdda vss vrefp vrefn vcm xp xn op on vhp vhn p1 s3 s3_b s2 s2_b s2e s2e_b s3 s3_b sh sh_b halfref_core
cwxp xp vss 10f
cwxn xn vss 10f
cwop op vss 10f
cwon on vss 10f
cwvhp vhp vss 20f
cwvhn vhn vss 20f
cwib ib vss 20f

* DC path for the summing nodes, which float in steps 2 and 3. Its pole is below 100 Hz.
rdcp op xp 1G
rdcn on xn 1G

icm vss xota.vcmfb dc 0 ac {acc}
ckillp xota.srca vss {kill+1e-18}
ckilln xota.srcb vss {kill+1e-18}
bservo servo vss v = max(0, min(1.2, v(xota.vbcm) + 50*(0.5*(v(op) + v(on)) - v(vcm))))
lservo servo xota.vcmfb 1e12

* static phases
vp1 p1 vss {pv*vccd}
vp1b p1_b vss {(1-pv)*vccd}
vp1e p1e vss {pev*vccd}
vp1eb p1e_b vss {(1-pev)*vccd}
vp2 p2 vss {p2v*vccd}
vp2b p2_b vss {(1-p2v)*vccd}
vs2 s2 vss {s2v*vccd}
vs2b s2_b vss {(1-s2v)*vccd}
vs2e s2e vss {s2ev*vccd}
vs2eb s2e_b vss {(1-s2ev)*vccd}
vs3 s3 vss {s3v*vccd}
vs3b s3_b vss {(1-s3v)*vccd}
vsh sh vss 0
vshb sh_b vss {vccd}

* Cd1 of integrator 1 on each side
xcdp vg dacp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
xcdn vg dacn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
cwdacp dacp vss 20f
cwdacn dacn vss 20f
xshpn dacp p1 vhp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xshpp vhp p1_b dacp vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
xsmpn dacp p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xsmpp vcm p2_b dacp vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
xshnn dacn p1 vhn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xshnp vhn p1_b dacn vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
xsmnn dacn p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xsmnp vcm p2_b dacn vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
.ends

vdda vdda 0 {vdd}

* differential loops, step 3 and the gain also at the full output swing
xd1 vdda 0 step p2v=1 s2v=1 s2ev=1 acd=1
xd1s vdda 0 step p2v=1 s2v=1 s2ev=1 dd=0.4 acd=1
xd2 vdda 0 step p2v=1 s3v=1 acd=1
xd3 vdda 0 step pv=1 pev=1 dd=0.4 acd=1

* CM loops by Blackman's impedance relation at the CMFB gate line, T = Zkilled/Zclosed - 1,
* with step 3 also at the full swing
xc1 vdda 0 step p2v=1 s2v=1 s2ev=1 acc=1
xc1k vdda 0 step p2v=1 s2v=1 s2ev=1 acc=1 kill=1
xc2 vdda 0 step p2v=1 s3v=1 acc=1
xc2k vdda 0 step p2v=1 s3v=1 acc=1 kill=1
xc3 vdda 0 step pv=1 pev=1 acc=1
xc3k vdda 0 step pv=1 pev=1 acc=1 kill=1
xc3s vdda 0 step pv=1 pev=1 dd=0.4 acc=1
xc3sk vdda 0 step pv=1 pev=1 dd=0.4 acc=1 kill=1

* The switched CMFB leaves floating plates at DC; a 1e12 ohm shunt on every node helps .op converge.
.options rshunt=1e12

.control
set num_threads=1
save xd1.xp xd1.xn xd1.gp xd1.gn xd1s.xp xd1s.xn xd1s.gp xd1s.gn xd2.xp xd2.xn xd2.gp xd2.gn
+ xd3.xp xd3.xn xd3.gp xd3.gn
+ xc1.xota.vcmfb xc1k.xota.vcmfb xc2.xota.vcmfb xc2k.xota.vcmfb xc3.xota.vcmfb xc3k.xota.vcmfb
+ xc3s.xota.vcmfb xc3sk.xota.vcmfb
+ i(v.xd1.vibh) i(v.xd3.vibh)
op
let ib_now = abs(i(v.xd1.vibh))*1e6
set ib_text = "$&ib_now"
ac dec 20 1 10G
let failed = 0

* differential loop gains, one per step
let t1 = -(v(xd1.xp) - v(xd1.xn))/(v(xd1.gp) - v(xd1.gn))
let t1s = -(v(xd1s.xp) - v(xd1s.xn))/(v(xd1s.gp) - v(xd1s.gn))
let t2 = -(v(xd2.xp) - v(xd2.xn))/(v(xd2.gp) - v(xd2.gn))
let t3 = -(v(xd3.xp) - v(xd3.xn))/(v(xd3.gp) - v(xd3.gn))
meas ac a_rest find vdb(t1) at=1
meas ac a_swing find vdb(t1s) at=1
let pm = 360
let ugf_mhz = 0
foreach step 1 2 3
  let f$step = -1
  meas ac f$step when vdb(t$step)=0 fall=1
  if f$step > 0
    let ph$step = 180/pi*cph(t$step)
    let fnow = f$step
    meas ac phase$step find ph$step at=$&fnow
    let margin = 180 + phase$step
    let crossing = f$step/1e6
    echo "pm_deg_step$step = $&margin"
    echo "ugf_mhz_step$step = $&crossing"
    if margin < pm
      let pm = margin
      let ugf_mhz = crossing
    end
  else
    let failed = 1
  end
end

* CM loop gains, step 3 also at the full swing
let c1 = v(xc1k.xota.vcmfb)/v(xc1.xota.vcmfb) - 1
let c2 = v(xc2k.xota.vcmfb)/v(xc2.xota.vcmfb) - 1
let c3 = v(xc3k.xota.vcmfb)/v(xc3.xota.vcmfb) - 1
let c3s = v(xc3sk.xota.vcmfb)/v(xc3s.xota.vcmfb) - 1
let cm_pm = 360
let cm_ugf_mhz = 0
foreach step 1 2 3 3s
  let fc$step = -1
  meas ac fc$step when vdb(c$step)=0 fall=1 from=1e3
  if fc$step > 0
    let pc$step = 180/pi*cph(c$step)
    let fnow = fc$step
    meas ac cphase$step find pc$step at=$&fnow
    let margin = 180 + cphase$step
    let crossing = fc$step/1e6
    echo "cm_pm_deg_step$step = $&margin"
    echo "cm_ugf_mhz_step$step = $&crossing"
    if margin < cm_pm
      let cm_pm = margin
      let cm_ugf_mhz = crossing
    end
  else
    let failed = 1
  end
end

* A bias that did not start would still give a loop gain, so it is checked first.
let ib_ua = $ib_text
if ib_ua < 1
  echo "error: bias_gen gives no current to ib"
else
  if failed > 0
    echo "error: a loop gain does not cross unity"
  else
    let gain_db = min(a_rest, a_swing)
    echo "ib_ua = $&ib_ua"
    echo "gain_db = $&gain_db"
    echo "pm_deg = $&pm"
    echo "ugf_mhz = $&ugf_mhz"
    echo "cm_pm_deg = $&cm_pm"
    echo "cm_ugf_mhz = $&cm_ugf_mhz"
  end
end
.endc

.end
