* Half-reference generator with its hold and a DAC load, 20 clocks, level error at the end of the last phase 1

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/halfref_ota.spice
.include build/xschem/halfref_core.spice
.include spice/halfref.sp

.param vdd=1.8 vccd=1.8 lp=0
.param ts={25n*(1+3*lp)} per={4*ts} ibias={10u/(1+3*lp)}
.csparam ts={ts}
.csparam per={per}

* supplies and references
vdda vdda 0 {vdd}
vvrefp refp_src 0 1.3
rrefp refp_src vrefp 10
crefp vrefp 0 1n
vvrefn refn_src 0 0.5
rrefn refn_src vrefn 10
crefn vrefn 0 1n
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 10
cvcm vcm 0 1n

* bias_gen stand-in: a plain sink from ib to vss, 10 uA or 2.5 uA with lp
ibias ib 0 {ibias}

* Phases, with time zero 10 ns into slot 2 so that the operating point is the step 1 reset.
* Slot 3 starts at ts-10n, slot 0 at 2*ts-10n and slot 2 at 4*ts-10n.
vp1 p1_src 0 pulse(0 {vccd} {2*ts-7.55n} 0.1n 0.1n {2*ts-1.1n} {per})
vp1b p1b_src 0 pulse({vccd} 0 {2*ts-7.55n} 0.1n 0.1n {2*ts-1.1n} {per})
vs3e s3e_src 0 pulse(0 {vccd} {ts-7.55n} 0.1n 0.1n {ts-3.1n} {per})
vs3eb s3eb_src 0 pulse({vccd} 0 {ts-7.55n} 0.1n 0.1n {ts-3.1n} {per})
vsh sh_src 0 pulse(0 {vccd} {4*ts-8.05n} 0.1n 0.1n 2.4n {per})
vshb shb_src 0 pulse({vccd} 0 {4*ts-8.05n} 0.1n 0.1n 2.4n {per})
vs3 s3_src 0 pulse(0 {vccd} {ts-7.55n} 0.1n 0.1n {ts-2.1n} {per})
vs3b s3b_src 0 pulse({vccd} 0 {ts-7.55n} 0.1n 0.1n {ts-2.1n} {per})
vp2 p2_src 0 pulse({vccd} 0 {2*ts-8.55n} 0.1n 0.1n {2*ts-0.1n} {per})
vp2b p2b_src 0 pulse(0 {vccd} {2*ts-8.55n} 0.1n 0.1n {2*ts-0.1n} {per})
vs2e s2e_src 0 pulse({vccd} 0 {ts-9.55n} 0.1n 0.1n {3*ts+4.4n} {per})
vs2eb s2eb_src 0 pulse(0 {vccd} {ts-9.55n} 0.1n 0.1n {3*ts+4.4n} {per})
vs2 s2_src 0 pulse({vccd} 0 {ts-8.55n} 0.1n 0.1n {3*ts+3.9n} {per})
vs2b s2b_src 0 pulse(0 {vccd} {ts-8.55n} 0.1n 0.1n {3*ts+3.9n} {per})
rp1 p1_src p1 50
rp1b p1b_src p1_b 50
rs3e s3e_src s3e 50
rs3eb s3eb_src s3e_b 50
rsh sh_src sh 50
rshb shb_src sh_b 50
rs3 s3_src s3 50
rs3b s3b_src s3_b 50
rp2 p2_src p2 50
rp2b p2b_src p2_b 50
rs2e s2e_src s2e 50
rs2eb s2eb_src s2e_b 50
rs2 s2_src s2 50
rs2b s2b_src s2_b 50

xdut vdda 0 vrefp vrefn vcm ib vhp vhn p1 p1_b s3e s3e_b p2 p2_b s2 s2_b s2e s2e_b s3 s3_b sh sh_b halfref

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
.options reltol=1e-4

.control
set num_threads=1
save v(vhp) v(vhn) v(vrefp) v(vrefn) v(xdut.xp) v(xdut.xn) i(vdda)
let tstop = 20*per
tran 0.1n $&tstop

* last clock: slot 2 ends at ts-10n, phase 1 ends at 4*ts-9.5n
let t0 = 19*per
let tx = t0 + ts - 10.2n
let th = t0 + 4*ts - 10n
meas tran xp_end find v(xdut.xp) at=$&tx
meas tran xn_end find v(xdut.xn) at=$&tx
meas tran vhp_end find v(vhp) at=$&th
meas tran vhn_end find v(vhn) at=$&th
meas tran vrefp_end find v(vrefp) at=$&th
meas tran vrefn_end find v(vrefn) at=$&th
let t1 = t0 + per
meas tran idd_avg avg i(vdda) from=$&t0 to=$&t1

let vr = vrefp_end - vrefn_end
let vh = vhp_end - vhn_end
let error_pct = abs(vh - vr/2)/vr*100
let x_reset_mv = (xp_end - xn_end)*1000
let vh_mv = vh*1000
let idd_ua = -idd_avg*1e6
echo "error_pct = $&error_pct"
echo "x_reset_mv = $&x_reset_mv"
echo "vh_mv = $&vh_mv"
echo "idd_ua = $&idd_ua"
.endc

.end
