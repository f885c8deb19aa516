v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=vrefp}
C {devices/ipin.sym} -200 80 0 0 {name=p4 lab=vrefn}
C {devices/ipin.sym} -200 100 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -200 120 0 0 {name=p6 lab=xp}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=xn}
C {devices/iopin.sym} -200 160 0 0 {name=p8 lab=op}
C {devices/iopin.sym} -200 180 0 0 {name=p9 lab=on}
C {devices/opin.sym} -200 200 0 0 {name=p10 lab=vhp}
C {devices/opin.sym} -200 220 0 0 {name=p11 lab=vhn}
C {devices/ipin.sym} -200 240 0 0 {name=p12 lab=p1}
C {devices/ipin.sym} -200 260 0 0 {name=p13 lab=p1_b}
C {devices/ipin.sym} -200 280 0 0 {name=p14 lab=p1e}
C {devices/ipin.sym} -200 300 0 0 {name=p15 lab=p1e_b}
C {devices/ipin.sym} -200 320 0 0 {name=p16 lab=s2}
C {devices/ipin.sym} -200 340 0 0 {name=p17 lab=s2_b}
C {devices/ipin.sym} -200 360 0 0 {name=p18 lab=s2e}
C {devices/ipin.sym} -200 380 0 0 {name=p19 lab=s2e_b}
C {devices/ipin.sym} -200 400 0 0 {name=p20 lab=s3}
C {devices/ipin.sym} -200 420 0 0 {name=p21 lab=s3_b}
C {devices/ipin.sym} -200 440 0 0 {name=p22 lab=sh}
C {devices/ipin.sym} -200 460 0 0 {name=p23 lab=sh_b}
T {p1e is not used here: no summing-node switch opens at the end of phase 1} -200 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1P1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l1 lab=xp}
C {devices/lab_pin.sym} 400 30 0 0 {name=l2 lab=b1p}
T {1 pF, four 0.25 pF units} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 0 0 0 {name=C1P2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l3 lab=xp}
C {devices/lab_pin.sym} 660 30 0 0 {name=l4 lab=b1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 0 0 0 {name=C1P3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l5 lab=xp}
C {devices/lab_pin.sym} 920 30 0 0 {name=l6 lab=b1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 0 0 0 {name=C1P4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l7 lab=xp}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l8 lab=b1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=C2P1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l9 lab=xp}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l10 lab=b2p}
T {1 pF} 1480 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=C2P2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l11 lab=xp}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l12 lab=b2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 0 0 0 {name=C2P3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -30 0 0 {name=l13 lab=xp}
C {devices/lab_pin.sym} 1960 30 0 0 {name=l14 lab=b2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 0 0 0 {name=C2P4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l15 lab=xp}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l16 lab=b2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C3P1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 0 {name=l17 lab=xp}
C {devices/lab_pin.sym} 400 230 0 0 {name=l18 lab=b3p}
T {0.5 pF} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 200 0 0 {name=C3P2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 0 {name=l19 lab=xp}
C {devices/lab_pin.sym} 660 230 0 0 {name=l20 lab=b3p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 200 0 0 {name=C4P1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l21 lab=xp}
C {devices/lab_pin.sym} 920 230 0 0 {name=l22 lab=b4p}
T {0.5 pF, floats in phase 1} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 200 0 0 {name=C4P2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 170 0 0 {name=l23 lab=xp}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l24 lab=b4p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 200 0 0 {name=CHP1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l25 lab=vhp}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l26 lab=vss}
T {hold, 0.5 pF} 1480 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 200 0 0 {name=CHP2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l27 lab=vhp}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 200 0 0 {name=MXPn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 170 0 1 {name=l29 lab=xp}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l30 lab=s2e}
C {devices/lab_pin.sym} 1980 230 0 1 {name=l31 lab=op}
C {devices/lab_pin.sym} 1980 200 0 1 {name=l32 lab=vss}
T {unity-gain reset, opens first} 2000 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 200 0 0 {name=MXPp W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 230 0 1 {name=l33 lab=op}
C {devices/lab_pin.sym} 2200 200 0 0 {name=l34 lab=s2e_b}
C {devices/lab_pin.sym} 2240 170 0 1 {name=l35 lab=xp}
C {devices/lab_pin.sym} 2240 200 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=M1RPn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l37 lab=b1p}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=s2}
C {devices/lab_pin.sym} 420 430 0 1 {name=l39 lab=vrefp}
C {devices/lab_pin.sym} 420 400 0 1 {name=l40 lab=vss}
T {ref switch, sized at ss_cold} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 400 0 0 {name=M1RPp W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 430 0 1 {name=l41 lab=vrefp}
C {devices/lab_pin.sym} 640 400 0 0 {name=l42 lab=s2_b}
C {devices/lab_pin.sym} 680 370 0 1 {name=l43 lab=b1p}
C {devices/lab_pin.sym} 680 400 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 400 0 0 {name=M2CPn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 370 0 1 {name=l45 lab=b2p}
C {devices/lab_pin.sym} 900 400 0 0 {name=l46 lab=s2}
C {devices/lab_pin.sym} 940 430 0 1 {name=l47 lab=vcm}
C {devices/lab_pin.sym} 940 400 0 1 {name=l48 lab=vss}
T {vcm switch, about 1 kohm at ss_cold} 960 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 400 0 0 {name=M2CPp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l49 lab=vcm}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l50 lab=s2_b}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l51 lab=b2p}
C {devices/lab_pin.sym} 1200 400 0 1 {name=l52 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 400 0 0 {name=M3CPn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l53 lab=b3p}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l54 lab=s2}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l55 lab=vcm}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 400 0 0 {name=M3CPp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l57 lab=vcm}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l58 lab=s2_b}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l59 lab=b3p}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l60 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 400 0 0 {name=M4CPn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 370 0 1 {name=l61 lab=b4p}
C {devices/lab_pin.sym} 1940 400 0 0 {name=l62 lab=s2}
C {devices/lab_pin.sym} 1980 430 0 1 {name=l63 lab=vcm}
C {devices/lab_pin.sym} 1980 400 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 400 0 0 {name=M4CPp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 430 0 1 {name=l65 lab=vcm}
C {devices/lab_pin.sym} 2200 400 0 0 {name=l66 lab=s2_b}
C {devices/lab_pin.sym} 2240 370 0 1 {name=l67 lab=b4p}
C {devices/lab_pin.sym} 2240 400 0 1 {name=l68 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=M1CPn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l69 lab=b1p}
C {devices/lab_pin.sym} 380 600 0 0 {name=l70 lab=s3}
C {devices/lab_pin.sym} 420 630 0 1 {name=l71 lab=vcm}
C {devices/lab_pin.sym} 420 600 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 600 0 0 {name=M1CPp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 630 0 1 {name=l73 lab=vcm}
C {devices/lab_pin.sym} 640 600 0 0 {name=l74 lab=s3_b}
C {devices/lab_pin.sym} 680 570 0 1 {name=l75 lab=b1p}
C {devices/lab_pin.sym} 680 600 0 1 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 600 0 0 {name=M2RPn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 570 0 1 {name=l77 lab=b2p}
C {devices/lab_pin.sym} 900 600 0 0 {name=l78 lab=s3}
C {devices/lab_pin.sym} 940 630 0 1 {name=l79 lab=vrefp}
C {devices/lab_pin.sym} 940 600 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 600 0 0 {name=M2RPp W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l81 lab=vrefp}
C {devices/lab_pin.sym} 1160 600 0 0 {name=l82 lab=s3_b}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l83 lab=b2p}
C {devices/lab_pin.sym} 1200 600 0 1 {name=l84 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 600 0 0 {name=M3OPn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l85 lab=b3p}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l86 lab=s3}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l87 lab=op}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 600 0 0 {name=M3OPp W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l89 lab=op}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l90 lab=s3_b}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l91 lab=b3p}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l92 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 600 0 0 {name=M4OPn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 570 0 1 {name=l93 lab=b4p}
C {devices/lab_pin.sym} 1940 600 0 0 {name=l94 lab=s3}
C {devices/lab_pin.sym} 1980 630 0 1 {name=l95 lab=op}
C {devices/lab_pin.sym} 1980 600 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 600 0 0 {name=M4OPp W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 630 0 1 {name=l97 lab=op}
C {devices/lab_pin.sym} 2200 600 0 0 {name=l98 lab=s3_b}
C {devices/lab_pin.sym} 2240 570 0 1 {name=l99 lab=b4p}
C {devices/lab_pin.sym} 2240 600 0 1 {name=l100 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=M1OPn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l101 lab=b1p}
C {devices/lab_pin.sym} 380 800 0 0 {name=l102 lab=p1}
C {devices/lab_pin.sym} 420 830 0 1 {name=l103 lab=op}
C {devices/lab_pin.sym} 420 800 0 1 {name=l104 lab=vss}
T {in the loop, pole well above the unity gain} 440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 800 0 0 {name=M1OPp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 830 0 1 {name=l105 lab=op}
C {devices/lab_pin.sym} 640 800 0 0 {name=l106 lab=p1_b}
C {devices/lab_pin.sym} 680 770 0 1 {name=l107 lab=b1p}
C {devices/lab_pin.sym} 680 800 0 1 {name=l108 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 800 0 0 {name=M2OPn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 770 0 1 {name=l109 lab=b2p}
C {devices/lab_pin.sym} 900 800 0 0 {name=l110 lab=p1}
C {devices/lab_pin.sym} 940 830 0 1 {name=l111 lab=op}
C {devices/lab_pin.sym} 940 800 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 800 0 0 {name=M2OPp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l113 lab=op}
C {devices/lab_pin.sym} 1160 800 0 0 {name=l114 lab=p1_b}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l115 lab=b2p}
C {devices/lab_pin.sym} 1200 800 0 1 {name=l116 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 800 0 0 {name=M3PPn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 770 0 1 {name=l117 lab=b3p}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l118 lab=p1}
C {devices/lab_pin.sym} 1460 830 0 1 {name=l119 lab=vcm}
C {devices/lab_pin.sym} 1460 800 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 800 0 0 {name=M3PPp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l121 lab=vcm}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l122 lab=p1_b}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l123 lab=b3p}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l124 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 800 0 0 {name=MHPn W=16 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 770 0 1 {name=l125 lab=op}
C {devices/lab_pin.sym} 1940 800 0 0 {name=l126 lab=p1}
C {devices/lab_pin.sym} 1980 830 0 1 {name=l127 lab=vhp}
C {devices/lab_pin.sym} 1980 800 0 1 {name=l128 lab=vss}
T {hold and DAC load} 2000 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 800 0 0 {name=MHPp W=32 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 830 0 1 {name=l129 lab=vhp}
C {devices/lab_pin.sym} 2200 800 0 0 {name=l130 lab=p1_b}
C {devices/lab_pin.sym} 2240 770 0 1 {name=l131 lab=op}
C {devices/lab_pin.sym} 2240 800 0 1 {name=l132 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 1000 0 0 {name=C1N1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 970 0 0 {name=l147 lab=xn}
C {devices/lab_pin.sym} 2220 1030 0 0 {name=l148 lab=b1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=C1N2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l149 lab=xn}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l150 lab=b1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1200 0 0 {name=C1N3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1170 0 0 {name=l151 lab=xn}
C {devices/lab_pin.sym} 660 1230 0 0 {name=l152 lab=b1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1200 0 0 {name=C1N4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l153 lab=xn}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l154 lab=b1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 1200 0 0 {name=C2N1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1170 0 0 {name=l155 lab=xn}
C {devices/lab_pin.sym} 1180 1230 0 0 {name=l156 lab=b2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1200 0 0 {name=C2N2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1170 0 0 {name=l157 lab=xn}
C {devices/lab_pin.sym} 1440 1230 0 0 {name=l158 lab=b2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1200 0 0 {name=C2N3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l159 lab=xn}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l160 lab=b2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 1200 0 0 {name=C2N4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1960 1170 0 0 {name=l161 lab=xn}
C {devices/lab_pin.sym} 1960 1230 0 0 {name=l162 lab=b2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 1200 0 0 {name=C3N1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1170 0 0 {name=l163 lab=xn}
C {devices/lab_pin.sym} 2220 1230 0 0 {name=l164 lab=b3n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=C3N2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l165 lab=xn}
C {devices/lab_pin.sym} 400 1430 0 0 {name=l166 lab=b3n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1400 0 0 {name=C4N1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1370 0 0 {name=l167 lab=xn}
C {devices/lab_pin.sym} 660 1430 0 0 {name=l168 lab=b4n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1400 0 0 {name=C4N2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l169 lab=xn}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l170 lab=b4n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 1400 0 0 {name=CHN1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1370 0 0 {name=l171 lab=vhn}
C {devices/lab_pin.sym} 1180 1430 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1400 0 0 {name=CHN2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1370 0 0 {name=l173 lab=vhn}
C {devices/lab_pin.sym} 1440 1430 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1400 0 0 {name=MXNn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1370 0 1 {name=l175 lab=xn}
C {devices/lab_pin.sym} 1680 1400 0 0 {name=l176 lab=s2e}
C {devices/lab_pin.sym} 1720 1430 0 1 {name=l177 lab=on}
C {devices/lab_pin.sym} 1720 1400 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 1400 0 0 {name=MXNp W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 1430 0 1 {name=l179 lab=on}
C {devices/lab_pin.sym} 1940 1400 0 0 {name=l180 lab=s2e_b}
C {devices/lab_pin.sym} 1980 1370 0 1 {name=l181 lab=xn}
C {devices/lab_pin.sym} 1980 1400 0 1 {name=l182 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 1400 0 0 {name=M1RNn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 1370 0 1 {name=l183 lab=b1n}
C {devices/lab_pin.sym} 2200 1400 0 0 {name=l184 lab=s2}
C {devices/lab_pin.sym} 2240 1430 0 1 {name=l185 lab=vrefn}
C {devices/lab_pin.sym} 2240 1400 0 1 {name=l186 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=M1RNp W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l187 lab=vrefn}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l188 lab=s2_b}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l189 lab=b1n}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l190 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 1600 0 0 {name=M2CNn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 1570 0 1 {name=l191 lab=b2n}
C {devices/lab_pin.sym} 640 1600 0 0 {name=l192 lab=s2}
C {devices/lab_pin.sym} 680 1630 0 1 {name=l193 lab=vcm}
C {devices/lab_pin.sym} 680 1600 0 1 {name=l194 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1600 0 0 {name=M2CNp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 1630 0 1 {name=l195 lab=vcm}
C {devices/lab_pin.sym} 900 1600 0 0 {name=l196 lab=s2_b}
C {devices/lab_pin.sym} 940 1570 0 1 {name=l197 lab=b2n}
C {devices/lab_pin.sym} 940 1600 0 1 {name=l198 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 1600 0 0 {name=M3CNn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 1570 0 1 {name=l199 lab=b3n}
C {devices/lab_pin.sym} 1160 1600 0 0 {name=l200 lab=s2}
C {devices/lab_pin.sym} 1200 1630 0 1 {name=l201 lab=vcm}
C {devices/lab_pin.sym} 1200 1600 0 1 {name=l202 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1600 0 0 {name=M3CNp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1630 0 1 {name=l203 lab=vcm}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l204 lab=s2_b}
C {devices/lab_pin.sym} 1460 1570 0 1 {name=l205 lab=b3n}
C {devices/lab_pin.sym} 1460 1600 0 1 {name=l206 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1600 0 0 {name=M4CNn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1570 0 1 {name=l207 lab=b4n}
C {devices/lab_pin.sym} 1680 1600 0 0 {name=l208 lab=s2}
C {devices/lab_pin.sym} 1720 1630 0 1 {name=l209 lab=vcm}
C {devices/lab_pin.sym} 1720 1600 0 1 {name=l210 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 1600 0 0 {name=M4CNp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 1630 0 1 {name=l211 lab=vcm}
C {devices/lab_pin.sym} 1940 1600 0 0 {name=l212 lab=s2_b}
C {devices/lab_pin.sym} 1980 1570 0 1 {name=l213 lab=b4n}
C {devices/lab_pin.sym} 1980 1600 0 1 {name=l214 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 1600 0 0 {name=M1CNn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 1570 0 1 {name=l215 lab=b1n}
C {devices/lab_pin.sym} 2200 1600 0 0 {name=l216 lab=s3}
C {devices/lab_pin.sym} 2240 1630 0 1 {name=l217 lab=vcm}
C {devices/lab_pin.sym} 2240 1600 0 1 {name=l218 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=M1CNp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l219 lab=vcm}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l220 lab=s3_b}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l221 lab=b1n}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l222 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 1800 0 0 {name=M2RNn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 1770 0 1 {name=l223 lab=b2n}
C {devices/lab_pin.sym} 640 1800 0 0 {name=l224 lab=s3}
C {devices/lab_pin.sym} 680 1830 0 1 {name=l225 lab=vrefn}
C {devices/lab_pin.sym} 680 1800 0 1 {name=l226 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1800 0 0 {name=M2RNp W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 1830 0 1 {name=l227 lab=vrefn}
C {devices/lab_pin.sym} 900 1800 0 0 {name=l228 lab=s3_b}
C {devices/lab_pin.sym} 940 1770 0 1 {name=l229 lab=b2n}
C {devices/lab_pin.sym} 940 1800 0 1 {name=l230 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 1800 0 0 {name=M3ONn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 1770 0 1 {name=l231 lab=b3n}
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l232 lab=s3}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=l233 lab=on}
C {devices/lab_pin.sym} 1200 1800 0 1 {name=l234 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1800 0 0 {name=M3ONp W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1830 0 1 {name=l235 lab=on}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l236 lab=s3_b}
C {devices/lab_pin.sym} 1460 1770 0 1 {name=l237 lab=b3n}
C {devices/lab_pin.sym} 1460 1800 0 1 {name=l238 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1800 0 0 {name=M4ONn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1770 0 1 {name=l239 lab=b4n}
C {devices/lab_pin.sym} 1680 1800 0 0 {name=l240 lab=s3}
C {devices/lab_pin.sym} 1720 1830 0 1 {name=l241 lab=on}
C {devices/lab_pin.sym} 1720 1800 0 1 {name=l242 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 1800 0 0 {name=M4ONp W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 1830 0 1 {name=l243 lab=on}
C {devices/lab_pin.sym} 1940 1800 0 0 {name=l244 lab=s3_b}
C {devices/lab_pin.sym} 1980 1770 0 1 {name=l245 lab=b4n}
C {devices/lab_pin.sym} 1980 1800 0 1 {name=l246 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 1800 0 0 {name=M1ONn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 1770 0 1 {name=l247 lab=b1n}
C {devices/lab_pin.sym} 2200 1800 0 0 {name=l248 lab=p1}
C {devices/lab_pin.sym} 2240 1830 0 1 {name=l249 lab=on}
C {devices/lab_pin.sym} 2240 1800 0 1 {name=l250 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2000 0 0 {name=M1ONp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l251 lab=on}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l252 lab=p1_b}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l253 lab=b1n}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l254 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 2000 0 0 {name=M2ONn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 1970 0 1 {name=l255 lab=b2n}
C {devices/lab_pin.sym} 640 2000 0 0 {name=l256 lab=p1}
C {devices/lab_pin.sym} 680 2030 0 1 {name=l257 lab=on}
C {devices/lab_pin.sym} 680 2000 0 1 {name=l258 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 2000 0 0 {name=M2ONp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 2030 0 1 {name=l259 lab=on}
C {devices/lab_pin.sym} 900 2000 0 0 {name=l260 lab=p1_b}
C {devices/lab_pin.sym} 940 1970 0 1 {name=l261 lab=b2n}
C {devices/lab_pin.sym} 940 2000 0 1 {name=l262 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 2000 0 0 {name=M3PNn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 1970 0 1 {name=l263 lab=b3n}
C {devices/lab_pin.sym} 1160 2000 0 0 {name=l264 lab=p1}
C {devices/lab_pin.sym} 1200 2030 0 1 {name=l265 lab=vcm}
C {devices/lab_pin.sym} 1200 2000 0 1 {name=l266 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 2000 0 0 {name=M3PNp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 2030 0 1 {name=l267 lab=vcm}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l268 lab=p1_b}
C {devices/lab_pin.sym} 1460 1970 0 1 {name=l269 lab=b3n}
C {devices/lab_pin.sym} 1460 2000 0 1 {name=l270 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 2000 0 0 {name=MHNn W=16 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1970 0 1 {name=l271 lab=on}
C {devices/lab_pin.sym} 1680 2000 0 0 {name=l272 lab=p1}
C {devices/lab_pin.sym} 1720 2030 0 1 {name=l273 lab=vhn}
C {devices/lab_pin.sym} 1720 2000 0 1 {name=l274 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 2000 0 0 {name=MHNp W=32 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 2030 0 1 {name=l275 lab=vhn}
C {devices/lab_pin.sym} 1940 2000 0 0 {name=l276 lab=p1_b}
C {devices/lab_pin.sym} 1980 1970 0 1 {name=l277 lab=on}
C {devices/lab_pin.sym} 1980 2000 0 1 {name=l278 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 2200 0 0 {name=MSHn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 2170 0 1 {name=l293 lab=op}
C {devices/lab_pin.sym} 1940 2200 0 0 {name=l294 lab=sh}
C {devices/lab_pin.sym} 1980 2230 0 1 {name=l295 lab=on}
C {devices/lab_pin.sym} 1980 2200 0 1 {name=l296 lab=vss}
T {output short before slot 2} 2000 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 2200 0 0 {name=MSHp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 2230 0 1 {name=l297 lab=on}
C {devices/lab_pin.sym} 2200 2200 0 0 {name=l298 lab=sh_b}
C {devices/lab_pin.sym} 2240 2170 0 1 {name=l299 lab=op}
C {devices/lab_pin.sym} 2240 2200 0 1 {name=l300 lab=vdda}
