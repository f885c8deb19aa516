v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -780 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -760 0 0 {name=p3 lab=x1p}
C {devices/iopin.sym} -400 -740 0 0 {name=p4 lab=x1n}
C {devices/iopin.sym} -400 -720 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -400 -700 0 0 {name=p6 lab=vrefp}
C {devices/iopin.sym} -400 -680 0 0 {name=p7 lab=vrefn}
C {devices/iopin.sym} -400 -660 0 0 {name=p8 lab=sump}
C {devices/iopin.sym} -400 -640 0 0 {name=p9 lab=sumn}
C {devices/iopin.sym} -400 -620 0 0 {name=p10 lab=outp}
C {devices/iopin.sym} -400 -600 0 0 {name=p11 lab=outn}
C {devices/ipin.sym} -400 -580 0 0 {name=p12 lab=p1}
C {devices/ipin.sym} -400 -560 0 0 {name=p13 lab=p1_b}
C {devices/ipin.sym} -400 -540 0 0 {name=p14 lab=p1e}
C {devices/ipin.sym} -400 -520 0 0 {name=p15 lab=p1e_b}
C {devices/ipin.sym} -400 -500 0 0 {name=p16 lab=p2}
C {devices/ipin.sym} -400 -480 0 0 {name=p17 lab=p2_b}
C {devices/ipin.sym} -400 -460 0 0 {name=p18 lab=p2e}
C {devices/ipin.sym} -400 -440 0 0 {name=p19 lab=p2e_b}
C {devices/ipin.sym} -400 -420 0 0 {name=p20 lab=rst}
C {devices/ipin.sym} -400 -400 0 0 {name=p21 lab=rst_b}
C {devices/ipin.sym} -400 -380 0 0 {name=p22 lab=uap}
C {devices/ipin.sym} -400 -360 0 0 {name=p23 lab=uap_b}
C {devices/ipin.sym} -400 -340 0 0 {name=p24 lab=uaz}
C {devices/ipin.sym} -400 -320 0 0 {name=p25 lab=uaz_b}
C {devices/ipin.sym} -400 -300 0 0 {name=p26 lab=uam}
C {devices/ipin.sym} -400 -280 0 0 {name=p27 lab=uam_b}
C {devices/ipin.sym} -400 -260 0 0 {name=p28 lab=ubp}
C {devices/ipin.sym} -400 -240 0 0 {name=p29 lab=ubp_b}
C {devices/ipin.sym} -400 -220 0 0 {name=p30 lab=ubz}
C {devices/ipin.sym} -400 -200 0 0 {name=p31 lab=ubz_b}
C {devices/ipin.sym} -400 -180 0 0 {name=p32 lab=ubm}
C {devices/ipin.sym} -400 -160 0 0 {name=p33 lab=ubm_b}
T {Integrator 2 network, one half per column (p side left, n side right)} -400 -900 0 0 0.4 0.4 {}
T {p side} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNinp W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=x1p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=p2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=csp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 0 0 0 {name=MPinp W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 30 0 1 {name=l5 lab=x1p}
C {devices/lab_pin.sym} 120 0 0 0 {name=l6 lab=p2_b}
C {devices/lab_pin.sym} 160 -30 0 1 {name=l7 lab=csp}
C {devices/lab_pin.sym} 160 0 0 1 {name=l8 lab=vdda}
T {x1 near vcm, 3.1 kohm at ss_cold} 220 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MNcsvcmp W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 90 0 1 {name=l9 lab=csp}
C {devices/lab_pin.sym} -20 120 0 0 {name=l10 lab=p1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 20 120 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 120 0 0 {name=MPcsvcmp W=16 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 150 0 1 {name=l13 lab=csp}
C {devices/lab_pin.sym} 120 120 0 0 {name=l14 lab=p1_b}
C {devices/lab_pin.sym} 160 90 0 1 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 160 120 0 1 {name=l16 lab=vdda}
T {Cs2 plate to vcm, 1.6 kohm, 2x for the transfer} 220 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=MNfarvcmp W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 210 0 1 {name=l17 lab=farp}
C {devices/lab_pin.sym} -20 240 0 0 {name=l18 lab=p2e}
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 lab=vcm}
C {devices/lab_pin.sym} 20 240 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 240 0 0 {name=MPfarvcmp W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 270 0 1 {name=l21 lab=farp}
C {devices/lab_pin.sym} 120 240 0 0 {name=l22 lab=p2e_b}
C {devices/lab_pin.sym} 160 210 0 1 {name=l23 lab=vcm}
C {devices/lab_pin.sym} 160 240 0 1 {name=l24 lab=vdda}
T {opens first, carries Cs2 and Cd2} 220 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 360 0 0 {name=MNfarsump W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 330 0 1 {name=l25 lab=farp}
C {devices/lab_pin.sym} -20 360 0 0 {name=l26 lab=p1e}
C {devices/lab_pin.sym} 20 390 0 1 {name=l27 lab=sump}
C {devices/lab_pin.sym} 20 360 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 360 0 0 {name=MPfarsump W=16 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 390 0 1 {name=l29 lab=farp}
C {devices/lab_pin.sym} 120 360 0 0 {name=l30 lab=p1e_b}
C {devices/lab_pin.sym} 160 330 0 1 {name=l31 lab=sump}
C {devices/lab_pin.sym} 160 360 0 1 {name=l32 lab=vdda}
T {opens first, 1.6 kohm} 220 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MNuavcmp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 1 {name=l33 lab=cdap}
C {devices/lab_pin.sym} -20 480 0 0 {name=l34 lab=p2}
C {devices/lab_pin.sym} 20 510 0 1 {name=l35 lab=vcm}
C {devices/lab_pin.sym} 20 480 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 480 0 0 {name=MPuavcmp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 510 0 1 {name=l37 lab=cdap}
C {devices/lab_pin.sym} 120 480 0 0 {name=l38 lab=p2_b}
C {devices/lab_pin.sym} 160 450 0 1 {name=l39 lab=vcm}
C {devices/lab_pin.sym} 160 480 0 1 {name=l40 lab=vdda}
T {unit reset to vcm, 12 kohm into 0.125 pF} 220 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MNuapp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l41 lab=cdap}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=uap}
C {devices/lab_pin.sym} 20 630 0 1 {name=l43 lab=vrefp}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 600 0 0 {name=MPuapp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 630 0 1 {name=l45 lab=cdap}
C {devices/lab_pin.sym} 120 600 0 0 {name=l46 lab=uap_b}
C {devices/lab_pin.sym} 160 570 0 1 {name=l47 lab=vrefp}
C {devices/lab_pin.sym} 160 600 0 1 {name=l48 lab=vdda}
T {unit to vrefp} 220 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=MNuazp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 690 0 1 {name=l49 lab=cdap}
C {devices/lab_pin.sym} -20 720 0 0 {name=l50 lab=uaz}
C {devices/lab_pin.sym} 20 750 0 1 {name=l51 lab=vcm}
C {devices/lab_pin.sym} 20 720 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 720 0 0 {name=MPuazp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 750 0 1 {name=l53 lab=cdap}
C {devices/lab_pin.sym} 120 720 0 0 {name=l54 lab=uaz_b}
C {devices/lab_pin.sym} 160 690 0 1 {name=l55 lab=vcm}
C {devices/lab_pin.sym} 160 720 0 1 {name=l56 lab=vdda}
T {unit to vcm} 220 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 840 0 0 {name=MNuamp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 810 0 1 {name=l57 lab=cdap}
C {devices/lab_pin.sym} -20 840 0 0 {name=l58 lab=uam}
C {devices/lab_pin.sym} 20 870 0 1 {name=l59 lab=vrefn}
C {devices/lab_pin.sym} 20 840 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 840 0 0 {name=MPuamp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 870 0 1 {name=l61 lab=cdap}
C {devices/lab_pin.sym} 120 840 0 0 {name=l62 lab=uam_b}
C {devices/lab_pin.sym} 160 810 0 1 {name=l63 lab=vrefn}
C {devices/lab_pin.sym} 160 840 0 1 {name=l64 lab=vdda}
T {unit to vrefn} 220 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=MNubvcmp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 930 0 1 {name=l65 lab=cdbp}
C {devices/lab_pin.sym} -20 960 0 0 {name=l66 lab=p2}
C {devices/lab_pin.sym} 20 990 0 1 {name=l67 lab=vcm}
C {devices/lab_pin.sym} 20 960 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 960 0 0 {name=MPubvcmp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 990 0 1 {name=l69 lab=cdbp}
C {devices/lab_pin.sym} 120 960 0 0 {name=l70 lab=p2_b}
C {devices/lab_pin.sym} 160 930 0 1 {name=l71 lab=vcm}
C {devices/lab_pin.sym} 160 960 0 1 {name=l72 lab=vdda}
T {unit reset to vcm, 12 kohm into 0.125 pF} 220 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1080 0 0 {name=MNubpp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l73 lab=cdbp}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l74 lab=ubp}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l75 lab=vrefp}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 1080 0 0 {name=MPubpp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 1110 0 1 {name=l77 lab=cdbp}
C {devices/lab_pin.sym} 120 1080 0 0 {name=l78 lab=ubp_b}
C {devices/lab_pin.sym} 160 1050 0 1 {name=l79 lab=vrefp}
C {devices/lab_pin.sym} 160 1080 0 1 {name=l80 lab=vdda}
T {unit to vrefp} 220 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MNubzp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l81 lab=cdbp}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l82 lab=ubz}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l83 lab=vcm}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 1200 0 0 {name=MPubzp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 1230 0 1 {name=l85 lab=cdbp}
C {devices/lab_pin.sym} 120 1200 0 0 {name=l86 lab=ubz_b}
C {devices/lab_pin.sym} 160 1170 0 1 {name=l87 lab=vcm}
C {devices/lab_pin.sym} 160 1200 0 1 {name=l88 lab=vdda}
T {unit to vcm} 220 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1320 0 0 {name=MNubmp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l89 lab=cdbp}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l90 lab=ubm}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l91 lab=vrefn}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 1320 0 0 {name=MPubmp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 1350 0 1 {name=l93 lab=cdbp}
C {devices/lab_pin.sym} 120 1320 0 0 {name=l94 lab=ubm_b}
C {devices/lab_pin.sym} 160 1290 0 1 {name=l95 lab=vrefn}
C {devices/lab_pin.sym} 160 1320 0 1 {name=l96 lab=vdda}
T {unit to vrefn} 220 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1440 0 0 {name=MNrstp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l97 lab=sump}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l98 lab=rst}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l99 lab=outp}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 1440 0 0 {name=MPrstp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 1470 0 1 {name=l101 lab=sump}
C {devices/lab_pin.sym} 120 1440 0 0 {name=l102 lab=rst_b}
C {devices/lab_pin.sym} 160 1410 0 1 {name=l103 lab=outp}
C {devices/lab_pin.sym} 160 1440 0 1 {name=l104 lab=vdda}
T {Ci2 reset} 220 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CSp0 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l105 lab=farp}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l106 lab=csp}
T {Cs2 unit} 40 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 1600 0 0 {name=CSp1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 1570 0 0 {name=l107 lab=farp}
C {devices/lab_pin.sym} 150 1630 0 0 {name=l108 lab=csp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1600 0 0 {name=CSp2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l109 lab=farp}
C {devices/lab_pin.sym} 300 1630 0 0 {name=l110 lab=csp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1600 0 0 {name=CSp3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 1570 0 0 {name=l111 lab=farp}
C {devices/lab_pin.sym} 450 1630 0 0 {name=l112 lab=csp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1600 0 0 {name=CIp0 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l113 lab=sump}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l114 lab=outp}
T {Ci2 unit} 640 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 1600 0 0 {name=CIp1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 1570 0 0 {name=l115 lab=sump}
C {devices/lab_pin.sym} 750 1630 0 0 {name=l116 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1600 0 0 {name=CIp2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1570 0 0 {name=l117 lab=sump}
C {devices/lab_pin.sym} 900 1630 0 0 {name=l118 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 1600 0 0 {name=CIp3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 1570 0 0 {name=l119 lab=sump}
C {devices/lab_pin.sym} 1050 1630 0 0 {name=l120 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1740 0 0 {name=CDAp model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1710 0 0 {name=l121 lab=farp}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l122 lab=cdap}
T {Cd2 unit a} 40 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 1740 0 0 {name=CDBp model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 1710 0 0 {name=l123 lab=farp}
C {devices/lab_pin.sym} 150 1770 0 0 {name=l124 lab=cdbp}
T {Cd2 unit b} 190 1730 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1880 0 0 {name=Cwcsp m=1 value=14f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l125 lab=csp}
C {devices/lab_pin.sym} 0 1910 0 0 {name=l126 lab=vss}
T {est. wire} 20 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 150 1880 0 0 {name=Cwcdap m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 150 1850 0 0 {name=l127 lab=cdap}
C {devices/lab_pin.sym} 150 1910 0 0 {name=l128 lab=vss}
T {est. wire} 170 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1880 0 0 {name=Cwcdbp m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 1850 0 0 {name=l129 lab=cdbp}
C {devices/lab_pin.sym} 300 1910 0 0 {name=l130 lab=vss}
T {est. wire} 320 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 450 1880 0 0 {name=Cwfarp m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 450 1850 0 0 {name=l131 lab=farp}
C {devices/lab_pin.sym} 450 1910 0 0 {name=l132 lab=vss}
T {est. wire} 470 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1880 0 0 {name=Cwsump m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 1850 0 0 {name=l133 lab=sump}
C {devices/lab_pin.sym} 600 1910 0 0 {name=l134 lab=vss}
T {est. wire} 620 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 1880 0 0 {name=Cwoutp m=1 value=14f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 750 1850 0 0 {name=l135 lab=outp}
C {devices/lab_pin.sym} 750 1910 0 0 {name=l136 lab=vss}
T {est. wire} 770 1870 0 0 0.2 0.2 {}
T {n side} 1400 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MNinn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l137 lab=x1n}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l138 lab=p2}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l139 lab=csn}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 0 0 0 {name=MPinn W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l141 lab=x1n}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l142 lab=p2_b}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l143 lab=csn}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l144 lab=vdda}
T {x1 near vcm, 3.1 kohm at ss_cold} 1620 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 120 0 0 {name=MNcsvcmn W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l145 lab=csn}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l146 lab=p1}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l147 lab=vcm}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 120 0 0 {name=MPcsvcmn W=16 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 150 0 1 {name=l149 lab=csn}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l150 lab=p1_b}
C {devices/lab_pin.sym} 1560 90 0 1 {name=l151 lab=vcm}
C {devices/lab_pin.sym} 1560 120 0 1 {name=l152 lab=vdda}
T {Cs2 plate to vcm, 1.6 kohm, 2x for the transfer} 1620 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 240 0 0 {name=MNfarvcmn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l153 lab=farn}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l154 lab=p2e}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l155 lab=vcm}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 240 0 0 {name=MPfarvcmn W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 270 0 1 {name=l157 lab=farn}
C {devices/lab_pin.sym} 1520 240 0 0 {name=l158 lab=p2e_b}
C {devices/lab_pin.sym} 1560 210 0 1 {name=l159 lab=vcm}
C {devices/lab_pin.sym} 1560 240 0 1 {name=l160 lab=vdda}
T {opens first, carries Cs2 and Cd2} 1620 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 360 0 0 {name=MNfarsumn W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l161 lab=farn}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l162 lab=p1e}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l163 lab=sumn}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 360 0 0 {name=MPfarsumn W=16 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 390 0 1 {name=l165 lab=farn}
C {devices/lab_pin.sym} 1520 360 0 0 {name=l166 lab=p1e_b}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l167 lab=sumn}
C {devices/lab_pin.sym} 1560 360 0 1 {name=l168 lab=vdda}
T {opens first, 1.6 kohm} 1620 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 480 0 0 {name=MNuavcmn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l169 lab=cdan}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l170 lab=p2}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l171 lab=vcm}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 480 0 0 {name=MPuavcmn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 510 0 1 {name=l173 lab=cdan}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l174 lab=p2_b}
C {devices/lab_pin.sym} 1560 450 0 1 {name=l175 lab=vcm}
C {devices/lab_pin.sym} 1560 480 0 1 {name=l176 lab=vdda}
T {unit reset to vcm, 12 kohm into 0.125 pF} 1620 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=MNuapn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l177 lab=cdan}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l178 lab=uap}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l179 lab=vrefn}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 600 0 0 {name=MPuapn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 630 0 1 {name=l181 lab=cdan}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l182 lab=uap_b}
C {devices/lab_pin.sym} 1560 570 0 1 {name=l183 lab=vrefn}
C {devices/lab_pin.sym} 1560 600 0 1 {name=l184 lab=vdda}
T {unit to vrefn} 1620 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 720 0 0 {name=MNuazn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l185 lab=cdan}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l186 lab=uaz}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l187 lab=vcm}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 720 0 0 {name=MPuazn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 750 0 1 {name=l189 lab=cdan}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l190 lab=uaz_b}
C {devices/lab_pin.sym} 1560 690 0 1 {name=l191 lab=vcm}
C {devices/lab_pin.sym} 1560 720 0 1 {name=l192 lab=vdda}
T {unit to vcm} 1620 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 840 0 0 {name=MNuamn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 810 0 1 {name=l193 lab=cdan}
C {devices/lab_pin.sym} 1380 840 0 0 {name=l194 lab=uam}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l195 lab=vrefp}
C {devices/lab_pin.sym} 1420 840 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 840 0 0 {name=MPuamn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 870 0 1 {name=l197 lab=cdan}
C {devices/lab_pin.sym} 1520 840 0 0 {name=l198 lab=uam_b}
C {devices/lab_pin.sym} 1560 810 0 1 {name=l199 lab=vrefp}
C {devices/lab_pin.sym} 1560 840 0 1 {name=l200 lab=vdda}
T {unit to vrefp} 1620 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 960 0 0 {name=MNubvcmn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l201 lab=cdbn}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l202 lab=p2}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l203 lab=vcm}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 960 0 0 {name=MPubvcmn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 990 0 1 {name=l205 lab=cdbn}
C {devices/lab_pin.sym} 1520 960 0 0 {name=l206 lab=p2_b}
C {devices/lab_pin.sym} 1560 930 0 1 {name=l207 lab=vcm}
C {devices/lab_pin.sym} 1560 960 0 1 {name=l208 lab=vdda}
T {unit reset to vcm, 12 kohm into 0.125 pF} 1620 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1080 0 0 {name=MNubpn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1050 0 1 {name=l209 lab=cdbn}
C {devices/lab_pin.sym} 1380 1080 0 0 {name=l210 lab=ubp}
C {devices/lab_pin.sym} 1420 1110 0 1 {name=l211 lab=vrefn}
C {devices/lab_pin.sym} 1420 1080 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 1080 0 0 {name=MPubpn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 1110 0 1 {name=l213 lab=cdbn}
C {devices/lab_pin.sym} 1520 1080 0 0 {name=l214 lab=ubp_b}
C {devices/lab_pin.sym} 1560 1050 0 1 {name=l215 lab=vrefn}
C {devices/lab_pin.sym} 1560 1080 0 1 {name=l216 lab=vdda}
T {unit to vrefn} 1620 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=MNubzn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l217 lab=cdbn}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l218 lab=ubz}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l219 lab=vcm}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 1200 0 0 {name=MPubzn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 1230 0 1 {name=l221 lab=cdbn}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l222 lab=ubz_b}
C {devices/lab_pin.sym} 1560 1170 0 1 {name=l223 lab=vcm}
C {devices/lab_pin.sym} 1560 1200 0 1 {name=l224 lab=vdda}
T {unit to vcm} 1620 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1320 0 0 {name=MNubmn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1290 0 1 {name=l225 lab=cdbn}
C {devices/lab_pin.sym} 1380 1320 0 0 {name=l226 lab=ubm}
C {devices/lab_pin.sym} 1420 1350 0 1 {name=l227 lab=vrefp}
C {devices/lab_pin.sym} 1420 1320 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 1320 0 0 {name=MPubmn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 1350 0 1 {name=l229 lab=cdbn}
C {devices/lab_pin.sym} 1520 1320 0 0 {name=l230 lab=ubm_b}
C {devices/lab_pin.sym} 1560 1290 0 1 {name=l231 lab=vrefp}
C {devices/lab_pin.sym} 1560 1320 0 1 {name=l232 lab=vdda}
T {unit to vrefp} 1620 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1440 0 0 {name=MNrstn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1410 0 1 {name=l233 lab=sumn}
C {devices/lab_pin.sym} 1380 1440 0 0 {name=l234 lab=rst}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l235 lab=outn}
C {devices/lab_pin.sym} 1420 1440 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 1440 0 0 {name=MPrstn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 1470 0 1 {name=l237 lab=sumn}
C {devices/lab_pin.sym} 1520 1440 0 0 {name=l238 lab=rst_b}
C {devices/lab_pin.sym} 1560 1410 0 1 {name=l239 lab=outn}
C {devices/lab_pin.sym} 1560 1440 0 1 {name=l240 lab=vdda}
T {Ci2 reset} 1620 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1600 0 0 {name=CSn0 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1570 0 0 {name=l241 lab=farn}
C {devices/lab_pin.sym} 1400 1630 0 0 {name=l242 lab=csn}
T {Cs2 unit} 1440 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 1600 0 0 {name=CSn1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 1570 0 0 {name=l243 lab=farn}
C {devices/lab_pin.sym} 1550 1630 0 0 {name=l244 lab=csn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1600 0 0 {name=CSn2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1570 0 0 {name=l245 lab=farn}
C {devices/lab_pin.sym} 1700 1630 0 0 {name=l246 lab=csn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 1600 0 0 {name=CSn3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 1570 0 0 {name=l247 lab=farn}
C {devices/lab_pin.sym} 1850 1630 0 0 {name=l248 lab=csn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1600 0 0 {name=CIn0 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1570 0 0 {name=l249 lab=sumn}
C {devices/lab_pin.sym} 2000 1630 0 0 {name=l250 lab=outn}
T {Ci2 unit} 2040 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 1600 0 0 {name=CIn1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2150 1570 0 0 {name=l251 lab=sumn}
C {devices/lab_pin.sym} 2150 1630 0 0 {name=l252 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1600 0 0 {name=CIn2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1570 0 0 {name=l253 lab=sumn}
C {devices/lab_pin.sym} 2300 1630 0 0 {name=l254 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 1600 0 0 {name=CIn3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2450 1570 0 0 {name=l255 lab=sumn}
C {devices/lab_pin.sym} 2450 1630 0 0 {name=l256 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1740 0 0 {name=CDAn model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1710 0 0 {name=l257 lab=farn}
C {devices/lab_pin.sym} 1400 1770 0 0 {name=l258 lab=cdan}
T {Cd2 unit a} 1440 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 1740 0 0 {name=CDBn model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 1710 0 0 {name=l259 lab=farn}
C {devices/lab_pin.sym} 1550 1770 0 0 {name=l260 lab=cdbn}
T {Cd2 unit b} 1590 1730 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1880 0 0 {name=Cwcsn m=1 value=14f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 1850 0 0 {name=l261 lab=csn}
C {devices/lab_pin.sym} 1400 1910 0 0 {name=l262 lab=vss}
T {est. wire} 1420 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 1550 1880 0 0 {name=Cwcdan m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1550 1850 0 0 {name=l263 lab=cdan}
C {devices/lab_pin.sym} 1550 1910 0 0 {name=l264 lab=vss}
T {est. wire} 1570 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 1880 0 0 {name=Cwcdbn m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 1850 0 0 {name=l265 lab=cdbn}
C {devices/lab_pin.sym} 1700 1910 0 0 {name=l266 lab=vss}
T {est. wire} 1720 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 1850 1880 0 0 {name=Cwfarn m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1850 1850 0 0 {name=l267 lab=farn}
C {devices/lab_pin.sym} 1850 1910 0 0 {name=l268 lab=vss}
T {est. wire} 1870 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1880 0 0 {name=Cwsumn m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1850 0 0 {name=l269 lab=sumn}
C {devices/lab_pin.sym} 2000 1910 0 0 {name=l270 lab=vss}
T {est. wire} 2020 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 2150 1880 0 0 {name=Cwoutn m=1 value=14f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2150 1850 0 0 {name=l271 lab=outn}
C {devices/lab_pin.sym} 2150 1910 0 0 {name=l272 lab=vss}
T {est. wire} 2170 1870 0 0 0.2 0.2 {}
