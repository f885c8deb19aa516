v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator 1 network, one half per column (p side left, n side right)} -400 -900 0 0 0.4 0.4 {}
T {p side} 0 -80 0 0 0.4 0.4 {}
T {input 0.5 to 1.3 V, 1.25 kohm worst at ss_cold} 220 -20 0 0 0.2 0.2 {}
T {0.42 kohm at ss_cold, 3x to keep charge transfer out of saturation} 220 100 0 0 0.2 0.2 {}
T {opens first, carries Cs1 and Cd1, 0.63 kohm at ss_cold} 220 220 0 0 0.2 0.2 {}
T {opens first, 0.42 kohm at ss_cold} 220 340 0 0 0.2 0.2 {}
T {Cd1 reset from up to 0.4 V, 1.05 kohm} 220 460 0 0 0.2 0.2 {}
T {vrefp 1.3 V passes the pfet, 0.74 kohm} 220 580 0 0 0.2 0.2 {}
T {vhp 1.1 V, mostly pfet, 1.0 kohm} 220 700 0 0 0.2 0.2 {}
T {vcm, 1.25 kohm} 220 820 0 0 0.2 0.2 {}
T {vhn 0.7 V, mostly nfet, 0.7 kohm} 220 940 0 0 0.2 0.2 {}
T {vrefn 0.5 V passes the nfet, 0.42 kohm} 220 1060 0 0 0.2 0.2 {}
T {Ci1 reset, held for many clocks} 220 1180 0 0 0.2 0.2 {}
T {Cs1 1 pF} 40 1350 0 0 0.2 0.2 {}
T {Cd1 1 pF} 240 1350 0 0 0.2 0.2 {}
T {Ci1 unit} 440 1350 0 0 0.2 0.2 {}
T {est. wire} 20 1490 0 0 0.2 0.2 {}
T {est. wire} 170 1490 0 0 0.2 0.2 {}
T {est. wire} 320 1490 0 0 0.2 0.2 {}
T {est. wire} 470 1490 0 0 0.2 0.2 {}
T {est. wire} 620 1490 0 0 0.2 0.2 {}
T {n side} 1400 -80 0 0 0.4 0.4 {}
T {input 0.5 to 1.3 V, 1.25 kohm worst at ss_cold} 1620 -20 0 0 0.2 0.2 {}
T {0.42 kohm at ss_cold, 3x to keep charge transfer out of saturation} 1620 100 0 0 0.2 0.2 {}
T {opens first, carries Cs1 and Cd1, 0.63 kohm at ss_cold} 1620 220 0 0 0.2 0.2 {}
T {opens first, 0.42 kohm at ss_cold} 1620 340 0 0 0.2 0.2 {}
T {Cd1 reset from up to 0.4 V, 1.05 kohm} 1620 460 0 0 0.2 0.2 {}
T {vrefn 0.5 V passes the nfet, 0.42 kohm} 1620 580 0 0 0.2 0.2 {}
T {vhn 0.7 V, mostly nfet, 0.7 kohm} 1620 700 0 0 0.2 0.2 {}
T {vcm, 1.25 kohm} 1620 820 0 0 0.2 0.2 {}
T {vhp 1.1 V, mostly pfet, 1.0 kohm} 1620 940 0 0 0.2 0.2 {}
T {vrefp 1.3 V passes the pfet, 0.74 kohm} 1620 1060 0 0 0.2 0.2 {}
T {Ci1 reset, held for many clocks} 1620 1180 0 0 0.2 0.2 {}
T {Cs1 1 pF} 1440 1350 0 0 0.2 0.2 {}
T {Cd1 1 pF} 1640 1350 0 0 0.2 0.2 {}
T {Ci1 unit} 1840 1350 0 0 0.2 0.2 {}
T {est. wire} 1420 1490 0 0 0.2 0.2 {}
T {est. wire} 1570 1490 0 0 0.2 0.2 {}
T {est. wire} 1720 1490 0 0 0.2 0.2 {}
T {est. wire} 1870 1490 0 0 0.2 0.2 {}
T {est. wire} 2020 1490 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -780 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -760 0 0 {name=p3 lab=vinp}
C {devices/iopin.sym} -400 -740 0 0 {name=p4 lab=vinn}
C {devices/iopin.sym} -400 -720 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -400 -700 0 0 {name=p6 lab=vrefp}
C {devices/iopin.sym} -400 -680 0 0 {name=p7 lab=vrefn}
C {devices/iopin.sym} -400 -660 0 0 {name=p8 lab=vhp}
C {devices/iopin.sym} -400 -640 0 0 {name=p9 lab=vhn}
C {devices/iopin.sym} -400 -620 0 0 {name=p10 lab=sump}
C {devices/iopin.sym} -400 -600 0 0 {name=p11 lab=sumn}
C {devices/iopin.sym} -400 -580 0 0 {name=p12 lab=outp}
C {devices/iopin.sym} -400 -560 0 0 {name=p13 lab=outn}
C {devices/ipin.sym} -400 -540 0 0 {name=p14 lab=p1}
C {devices/ipin.sym} -400 -520 0 0 {name=p15 lab=p1_b}
C {devices/ipin.sym} -400 -500 0 0 {name=p16 lab=p1e}
C {devices/ipin.sym} -400 -480 0 0 {name=p17 lab=p1e_b}
C {devices/ipin.sym} -400 -460 0 0 {name=p18 lab=p2}
C {devices/ipin.sym} -400 -440 0 0 {name=p19 lab=p2_b}
C {devices/ipin.sym} -400 -420 0 0 {name=p20 lab=p2e}
C {devices/ipin.sym} -400 -400 0 0 {name=p21 lab=p2e_b}
C {devices/ipin.sym} -400 -380 0 0 {name=p22 lab=rst}
C {devices/ipin.sym} -400 -360 0 0 {name=p23 lab=rst_b}
C {devices/ipin.sym} -400 -340 0 0 {name=p24 lab=dp2}
C {devices/ipin.sym} -400 -320 0 0 {name=p25 lab=dp2_b}
C {devices/ipin.sym} -400 -300 0 0 {name=p26 lab=dp1}
C {devices/ipin.sym} -400 -280 0 0 {name=p27 lab=dp1_b}
C {devices/ipin.sym} -400 -260 0 0 {name=p28 lab=dz}
C {devices/ipin.sym} -400 -240 0 0 {name=p29 lab=dz_b}
C {devices/ipin.sym} -400 -220 0 0 {name=p30 lab=dm1}
C {devices/ipin.sym} -400 -200 0 0 {name=p31 lab=dm1_b}
C {devices/ipin.sym} -400 -180 0 0 {name=p32 lab=dm2}
C {devices/ipin.sym} -400 -160 0 0 {name=p33 lab=dm2_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNinp W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vinp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=p2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=csp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 0 0 0 {name=MPinp W=20 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 30 0 1 {name=l5 lab=vinp}
C {devices/lab_pin.sym} 120 0 0 0 {name=l6 lab=p2_b}
C {devices/lab_pin.sym} 160 -30 0 1 {name=l7 lab=csp}
C {devices/lab_pin.sym} 160 0 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MNcsvcmp W=30 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 90 0 1 {name=l9 lab=csp}
C {devices/lab_pin.sym} -20 120 0 0 {name=l10 lab=p1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 20 120 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 120 0 0 {name=MPcsvcmp W=60 L=0.35 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 150 0 1 {name=l13 lab=csp}
C {devices/lab_pin.sym} 120 120 0 0 {name=l14 lab=p1_b}
C {devices/lab_pin.sym} 160 90 0 1 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 160 120 0 1 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=MNfarvcmp W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 210 0 1 {name=l17 lab=farp}
C {devices/lab_pin.sym} -20 240 0 0 {name=l18 lab=p2e}
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 lab=vcm}
C {devices/lab_pin.sym} 20 240 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 240 0 0 {name=MPfarvcmp W=40 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 270 0 1 {name=l21 lab=farp}
C {devices/lab_pin.sym} 120 240 0 0 {name=l22 lab=p2e_b}
C {devices/lab_pin.sym} 160 210 0 1 {name=l23 lab=vcm}
C {devices/lab_pin.sym} 160 240 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 360 0 0 {name=MNfarsump W=30 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 330 0 1 {name=l25 lab=farp}
C {devices/lab_pin.sym} -20 360 0 0 {name=l26 lab=p1e}
C {devices/lab_pin.sym} 20 390 0 1 {name=l27 lab=sump}
C {devices/lab_pin.sym} 20 360 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 360 0 0 {name=MPfarsump W=60 L=0.35 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 390 0 1 {name=l29 lab=farp}
C {devices/lab_pin.sym} 120 360 0 0 {name=l30 lab=p1e_b}
C {devices/lab_pin.sym} 160 330 0 1 {name=l31 lab=sump}
C {devices/lab_pin.sym} 160 360 0 1 {name=l32 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MNcdvcmp W=12 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 1 {name=l33 lab=cdp}
C {devices/lab_pin.sym} -20 480 0 0 {name=l34 lab=p2}
C {devices/lab_pin.sym} 20 510 0 1 {name=l35 lab=vcm}
C {devices/lab_pin.sym} 20 480 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 480 0 0 {name=MPcdvcmp W=24 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 510 0 1 {name=l37 lab=cdp}
C {devices/lab_pin.sym} 120 480 0 0 {name=l38 lab=p2_b}
C {devices/lab_pin.sym} 160 450 0 1 {name=l39 lab=vcm}
C {devices/lab_pin.sym} 160 480 0 1 {name=l40 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MNdp2p W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l41 lab=cdp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=dp2}
C {devices/lab_pin.sym} 20 630 0 1 {name=l43 lab=vrefp}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 600 0 0 {name=MPdp2p W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 630 0 1 {name=l45 lab=cdp}
C {devices/lab_pin.sym} 120 600 0 0 {name=l46 lab=dp2_b}
C {devices/lab_pin.sym} 160 570 0 1 {name=l47 lab=vrefp}
C {devices/lab_pin.sym} 160 600 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=MNdp1p W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 690 0 1 {name=l49 lab=cdp}
C {devices/lab_pin.sym} -20 720 0 0 {name=l50 lab=dp1}
C {devices/lab_pin.sym} 20 750 0 1 {name=l51 lab=vhp}
C {devices/lab_pin.sym} 20 720 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 720 0 0 {name=MPdp1p W=12 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 750 0 1 {name=l53 lab=cdp}
C {devices/lab_pin.sym} 120 720 0 0 {name=l54 lab=dp1_b}
C {devices/lab_pin.sym} 160 690 0 1 {name=l55 lab=vhp}
C {devices/lab_pin.sym} 160 720 0 1 {name=l56 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 840 0 0 {name=MNdzp W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 810 0 1 {name=l57 lab=cdp}
C {devices/lab_pin.sym} -20 840 0 0 {name=l58 lab=dz}
C {devices/lab_pin.sym} 20 870 0 1 {name=l59 lab=vcm}
C {devices/lab_pin.sym} 20 840 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 840 0 0 {name=MPdzp W=20 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 870 0 1 {name=l61 lab=cdp}
C {devices/lab_pin.sym} 120 840 0 0 {name=l62 lab=dz_b}
C {devices/lab_pin.sym} 160 810 0 1 {name=l63 lab=vcm}
C {devices/lab_pin.sym} 160 840 0 1 {name=l64 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=MNdm1p W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 930 0 1 {name=l65 lab=cdp}
C {devices/lab_pin.sym} -20 960 0 0 {name=l66 lab=dm1}
C {devices/lab_pin.sym} 20 990 0 1 {name=l67 lab=vhn}
C {devices/lab_pin.sym} 20 960 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 960 0 0 {name=MPdm1p W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 990 0 1 {name=l69 lab=cdp}
C {devices/lab_pin.sym} 120 960 0 0 {name=l70 lab=dm1_b}
C {devices/lab_pin.sym} 160 930 0 1 {name=l71 lab=vhn}
C {devices/lab_pin.sym} 160 960 0 1 {name=l72 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1080 0 0 {name=MNdm2p W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l73 lab=cdp}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l74 lab=dm2}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l75 lab=vrefn}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 1080 0 0 {name=MPdm2p W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 1110 0 1 {name=l77 lab=cdp}
C {devices/lab_pin.sym} 120 1080 0 0 {name=l78 lab=dm2_b}
C {devices/lab_pin.sym} 160 1050 0 1 {name=l79 lab=vrefn}
C {devices/lab_pin.sym} 160 1080 0 1 {name=l80 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MNrstp W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l81 lab=sump}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l82 lab=rst}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l83 lab=outp}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 1200 0 0 {name=MPrstp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 1230 0 1 {name=l85 lab=sump}
C {devices/lab_pin.sym} 120 1200 0 0 {name=l86 lab=rst_b}
C {devices/lab_pin.sym} 160 1170 0 1 {name=l87 lab=outp}
C {devices/lab_pin.sym} 160 1200 0 1 {name=l88 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1360 0 0 {name=CSp model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l89 lab=farp}
C {devices/lab_pin.sym} 0 1390 0 0 {name=l90 lab=csp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1360 0 0 {name=CDp model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1330 0 0 {name=l91 lab=farp}
C {devices/lab_pin.sym} 200 1390 0 0 {name=l92 lab=cdp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1360 0 0 {name=CIp0 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1330 0 0 {name=l93 lab=sump}
C {devices/lab_pin.sym} 400 1390 0 0 {name=l94 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 1360 0 0 {name=CIp1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 1330 0 0 {name=l95 lab=sump}
C {devices/lab_pin.sym} 550 1390 0 0 {name=l96 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1360 0 0 {name=CIp2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1330 0 0 {name=l97 lab=sump}
C {devices/lab_pin.sym} 700 1390 0 0 {name=l98 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 1360 0 0 {name=CIp3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 1330 0 0 {name=l99 lab=sump}
C {devices/lab_pin.sym} 850 1390 0 0 {name=l100 lab=outp}
C {devices/capa.sym} 0 1500 0 0 {name=Cwcsp m=1 value=26f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l101 lab=csp}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 150 1500 0 0 {name=Cwcdp m=1 value=26f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 150 1470 0 0 {name=l103 lab=cdp}
C {devices/lab_pin.sym} 150 1530 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 300 1500 0 0 {name=Cwfarp m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 1470 0 0 {name=l105 lab=farp}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 450 1500 0 0 {name=Cwsump m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 450 1470 0 0 {name=l107 lab=sump}
C {devices/lab_pin.sym} 450 1530 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 600 1500 0 0 {name=Cwoutp m=1 value=84f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l109 lab=outp}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MNinn W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l111 lab=vinn}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l112 lab=p2}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l113 lab=csn}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 0 0 0 {name=MPinn W=20 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l115 lab=vinn}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l116 lab=p2_b}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l117 lab=csn}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l118 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 120 0 0 {name=MNcsvcmn W=30 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l119 lab=csn}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l120 lab=p1}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l121 lab=vcm}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 120 0 0 {name=MPcsvcmn W=60 L=0.35 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 150 0 1 {name=l123 lab=csn}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l124 lab=p1_b}
C {devices/lab_pin.sym} 1560 90 0 1 {name=l125 lab=vcm}
C {devices/lab_pin.sym} 1560 120 0 1 {name=l126 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 240 0 0 {name=MNfarvcmn W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l127 lab=farn}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l128 lab=p2e}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l129 lab=vcm}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 240 0 0 {name=MPfarvcmn W=40 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 270 0 1 {name=l131 lab=farn}
C {devices/lab_pin.sym} 1520 240 0 0 {name=l132 lab=p2e_b}
C {devices/lab_pin.sym} 1560 210 0 1 {name=l133 lab=vcm}
C {devices/lab_pin.sym} 1560 240 0 1 {name=l134 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 360 0 0 {name=MNfarsumn W=30 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l135 lab=farn}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l136 lab=p1e}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l137 lab=sumn}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 360 0 0 {name=MPfarsumn W=60 L=0.35 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 390 0 1 {name=l139 lab=farn}
C {devices/lab_pin.sym} 1520 360 0 0 {name=l140 lab=p1e_b}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l141 lab=sumn}
C {devices/lab_pin.sym} 1560 360 0 1 {name=l142 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 480 0 0 {name=MNcdvcmn W=12 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l143 lab=cdn}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l144 lab=p2}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l145 lab=vcm}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 480 0 0 {name=MPcdvcmn W=24 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 510 0 1 {name=l147 lab=cdn}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l148 lab=p2_b}
C {devices/lab_pin.sym} 1560 450 0 1 {name=l149 lab=vcm}
C {devices/lab_pin.sym} 1560 480 0 1 {name=l150 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=MNdp2n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l151 lab=cdn}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l152 lab=dp2}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l153 lab=vrefn}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 600 0 0 {name=MPdp2n W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 630 0 1 {name=l155 lab=cdn}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l156 lab=dp2_b}
C {devices/lab_pin.sym} 1560 570 0 1 {name=l157 lab=vrefn}
C {devices/lab_pin.sym} 1560 600 0 1 {name=l158 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 720 0 0 {name=MNdp1n W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l159 lab=cdn}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l160 lab=dp1}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l161 lab=vhn}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 720 0 0 {name=MPdp1n W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 750 0 1 {name=l163 lab=cdn}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l164 lab=dp1_b}
C {devices/lab_pin.sym} 1560 690 0 1 {name=l165 lab=vhn}
C {devices/lab_pin.sym} 1560 720 0 1 {name=l166 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 840 0 0 {name=MNdzn W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 810 0 1 {name=l167 lab=cdn}
C {devices/lab_pin.sym} 1380 840 0 0 {name=l168 lab=dz}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l169 lab=vcm}
C {devices/lab_pin.sym} 1420 840 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 840 0 0 {name=MPdzn W=20 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 870 0 1 {name=l171 lab=cdn}
C {devices/lab_pin.sym} 1520 840 0 0 {name=l172 lab=dz_b}
C {devices/lab_pin.sym} 1560 810 0 1 {name=l173 lab=vcm}
C {devices/lab_pin.sym} 1560 840 0 1 {name=l174 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 960 0 0 {name=MNdm1n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l175 lab=cdn}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l176 lab=dm1}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l177 lab=vhp}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 960 0 0 {name=MPdm1n W=12 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 990 0 1 {name=l179 lab=cdn}
C {devices/lab_pin.sym} 1520 960 0 0 {name=l180 lab=dm1_b}
C {devices/lab_pin.sym} 1560 930 0 1 {name=l181 lab=vhp}
C {devices/lab_pin.sym} 1560 960 0 1 {name=l182 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1080 0 0 {name=MNdm2n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1050 0 1 {name=l183 lab=cdn}
C {devices/lab_pin.sym} 1380 1080 0 0 {name=l184 lab=dm2}
C {devices/lab_pin.sym} 1420 1110 0 1 {name=l185 lab=vrefp}
C {devices/lab_pin.sym} 1420 1080 0 1 {name=l186 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 1080 0 0 {name=MPdm2n W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 1110 0 1 {name=l187 lab=cdn}
C {devices/lab_pin.sym} 1520 1080 0 0 {name=l188 lab=dm2_b}
C {devices/lab_pin.sym} 1560 1050 0 1 {name=l189 lab=vrefp}
C {devices/lab_pin.sym} 1560 1080 0 1 {name=l190 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=MNrstn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l191 lab=sumn}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l192 lab=rst}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l193 lab=outn}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l194 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 1200 0 0 {name=MPrstn W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 1230 0 1 {name=l195 lab=sumn}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l196 lab=rst_b}
C {devices/lab_pin.sym} 1560 1170 0 1 {name=l197 lab=outn}
C {devices/lab_pin.sym} 1560 1200 0 1 {name=l198 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1360 0 0 {name=CSn model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1330 0 0 {name=l199 lab=farn}
C {devices/lab_pin.sym} 1400 1390 0 0 {name=l200 lab=csn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1360 0 0 {name=CDn model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1330 0 0 {name=l201 lab=farn}
C {devices/lab_pin.sym} 1600 1390 0 0 {name=l202 lab=cdn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1360 0 0 {name=CIn0 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1330 0 0 {name=l203 lab=sumn}
C {devices/lab_pin.sym} 1800 1390 0 0 {name=l204 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 1360 0 0 {name=CIn1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1950 1330 0 0 {name=l205 lab=sumn}
C {devices/lab_pin.sym} 1950 1390 0 0 {name=l206 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1360 0 0 {name=CIn2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1330 0 0 {name=l207 lab=sumn}
C {devices/lab_pin.sym} 2100 1390 0 0 {name=l208 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 1360 0 0 {name=CIn3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 1330 0 0 {name=l209 lab=sumn}
C {devices/lab_pin.sym} 2250 1390 0 0 {name=l210 lab=outn}
C {devices/capa.sym} 1400 1500 0 0 {name=Cwcsn m=1 value=26f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l211 lab=csn}
C {devices/lab_pin.sym} 1400 1530 0 0 {name=l212 lab=vss}
C {devices/capa.sym} 1550 1500 0 0 {name=Cwcdn m=1 value=26f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1550 1470 0 0 {name=l213 lab=cdn}
C {devices/lab_pin.sym} 1550 1530 0 0 {name=l214 lab=vss}
C {devices/capa.sym} 1700 1500 0 0 {name=Cwfarn m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 1470 0 0 {name=l215 lab=farn}
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 1850 1500 0 0 {name=Cwsumn m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1850 1470 0 0 {name=l217 lab=sumn}
C {devices/lab_pin.sym} 1850 1530 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 2000 1500 0 0 {name=Cwoutn m=1 value=84f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l219 lab=outn}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l220 lab=vss}
