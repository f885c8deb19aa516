v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {s3e lets C4 go first: C4 floats through step 3 and keeps the charge it holds then} -200 -60 0 0 0.2 0.2 {}
T {1 pF, four 0.25 pF units} 0 20 0 0 0.2 0.2 {}
T {ref switch, sized at ss_cold} 220 240 0 0 0.2 0.2 {}
T {in the loop, pole well above the unity gain} 620 260 0 0 0.2 0.2 {}
T {1 pF} 900 20 0 0 0.2 0.2 {}
T {vcm switch, about 1 kohm at ss_cold} 1120 240 0 0 0.2 0.2 {}
T {0.5 pF} 1800 20 0 0 0.2 0.2 {}
T {0.5 pF, floats in phase 1} 2620 20 0 0 0.2 0.2 {}
T {unity-gain reset, opens first} 3260 110 0 0 0.2 0.2 {}
T {hold and DAC load} 3500 170 0 0 0.2 0.2 {}
T {hold, 0.5 pF} 3720 230 0 0 0.2 0.2 {}
T {output short before slot 2} 3900 170 0 0 0.2 0.2 {}
T {1 pF, four 0.25 pF units} 0 620 0 0 0.2 0.2 {}
T {ref switch, sized at ss_cold} 220 840 0 0 0.2 0.2 {}
T {in the loop, pole well above the unity gain} 620 860 0 0 0.2 0.2 {}
T {1 pF} 900 620 0 0 0.2 0.2 {}
T {vcm switch, about 1 kohm at ss_cold} 1120 840 0 0 0.2 0.2 {}
T {0.5 pF} 1800 620 0 0 0.2 0.2 {}
T {0.5 pF, floats in phase 1} 2620 620 0 0 0.2 0.2 {}
T {unity-gain reset, opens first} 3260 710 0 0 0.2 0.2 {}
T {hold and DAC load} 3500 770 0 0 0.2 0.2 {}
T {hold, 0.5 pF} 3720 830 0 0 0.2 0.2 {}
N 20 0 20 40 {lab=xp}
N 20 100 20 130 {lab=b1p}
N 60 0 60 40 {lab=xp}
N 60 100 60 130 {lab=b1p}
N 100 0 100 40 {lab=xp}
N 100 100 100 130 {lab=b1p}
N 140 0 140 40 {lab=xp}
N 140 100 140 130 {lab=b1p}
N 260 190 320 190 {lab=vrefp}
N 460 190 520 190 {lab=vcm}
N 20 130 60 130 {lab=b1p}
N 60 130 100 130 {lab=b1p}
N 100 130 140 130 {lab=b1p}
N 140 130 260 130 {lab=b1p}
N 260 130 320 130 {lab=b1p}
N 320 130 460 130 {lab=b1p}
N 460 130 520 130 {lab=b1p}
N 520 130 660 130 {lab=b1p}
N 920 0 920 40 {lab=xp}
N 920 100 920 130 {lab=b2p}
N 960 0 960 40 {lab=xp}
N 960 100 960 130 {lab=b2p}
N 1000 0 1000 40 {lab=xp}
N 1000 100 1000 130 {lab=b2p}
N 1040 0 1040 40 {lab=xp}
N 1040 100 1040 130 {lab=b2p}
N 1160 190 1220 190 {lab=vcm}
N 1360 190 1420 190 {lab=vrefp}
N 920 130 960 130 {lab=b2p}
N 960 130 1000 130 {lab=b2p}
N 1000 130 1040 130 {lab=b2p}
N 1040 130 1160 130 {lab=b2p}
N 1160 130 1220 130 {lab=b2p}
N 1220 130 1360 130 {lab=b2p}
N 1360 130 1420 130 {lab=b2p}
N 1420 130 1560 130 {lab=b2p}
N 1820 0 1820 40 {lab=xp}
N 1820 100 1820 130 {lab=b3p}
N 1860 0 1860 40 {lab=xp}
N 1860 100 1860 130 {lab=b3p}
N 1980 190 2040 190 {lab=vcm}
N 2180 190 2240 190 {lab=op}
N 1820 130 1860 130 {lab=b3p}
N 1860 130 1980 130 {lab=b3p}
N 1980 130 2040 130 {lab=b3p}
N 2040 130 2180 130 {lab=b3p}
N 2180 130 2240 130 {lab=b3p}
N 2240 130 2380 130 {lab=b3p}
N 2640 0 2640 40 {lab=xp}
N 2640 100 2640 130 {lab=b4p}
N 2680 0 2680 40 {lab=xp}
N 2680 100 2680 130 {lab=b4p}
N 2800 190 2860 190 {lab=vcm}
N 3000 190 3060 190 {lab=op}
N 2640 130 2680 130 {lab=b4p}
N 2680 130 2800 130 {lab=b4p}
N 2800 130 2860 130 {lab=b4p}
N 2860 130 3000 130 {lab=b4p}
N 3000 130 3060 130 {lab=b4p}
N 3300 60 3360 60 {lab=op}
N 20 0 60 0 {lab=xp}
N 60 0 100 0 {lab=xp}
N 100 0 140 0 {lab=xp}
N 140 0 920 0 {lab=xp}
N 920 0 960 0 {lab=xp}
N 960 0 1000 0 {lab=xp}
N 1000 0 1040 0 {lab=xp}
N 1040 0 1820 0 {lab=xp}
N 1820 0 1860 0 {lab=xp}
N 1860 0 2640 0 {lab=xp}
N 2640 0 2680 0 {lab=xp}
N 2680 0 3300 0 {lab=xp}
N 3300 0 3360 0 {lab=xp}
N 3740 180 3740 200 {lab=vss}
N 3780 180 3780 200 {lab=vss}
N 3740 120 3780 120 {lab=vhp}
N 3940 120 4000 120 {lab=on}
N 3300 60 3360 60 {lab=op}
N 3360 60 3540 60 {lab=op}
N 3940 60 4000 60 {lab=op}
N 20 600 20 640 {lab=xn}
N 20 700 20 730 {lab=b1n}
N 60 600 60 640 {lab=xn}
N 60 700 60 730 {lab=b1n}
N 100 600 100 640 {lab=xn}
N 100 700 100 730 {lab=b1n}
N 140 600 140 640 {lab=xn}
N 140 700 140 730 {lab=b1n}
N 260 790 320 790 {lab=vrefn}
N 460 790 520 790 {lab=vcm}
N 20 730 60 730 {lab=b1n}
N 60 730 100 730 {lab=b1n}
N 100 730 140 730 {lab=b1n}
N 140 730 260 730 {lab=b1n}
N 260 730 320 730 {lab=b1n}
N 320 730 460 730 {lab=b1n}
N 460 730 520 730 {lab=b1n}
N 520 730 660 730 {lab=b1n}
N 920 600 920 640 {lab=xn}
N 920 700 920 730 {lab=b2n}
N 960 600 960 640 {lab=xn}
N 960 700 960 730 {lab=b2n}
N 1000 600 1000 640 {lab=xn}
N 1000 700 1000 730 {lab=b2n}
N 1040 600 1040 640 {lab=xn}
N 1040 700 1040 730 {lab=b2n}
N 1160 790 1220 790 {lab=vcm}
N 1360 790 1420 790 {lab=vrefn}
N 920 730 960 730 {lab=b2n}
N 960 730 1000 730 {lab=b2n}
N 1000 730 1040 730 {lab=b2n}
N 1040 730 1160 730 {lab=b2n}
N 1160 730 1220 730 {lab=b2n}
N 1220 730 1360 730 {lab=b2n}
N 1360 730 1420 730 {lab=b2n}
N 1420 730 1560 730 {lab=b2n}
N 1820 600 1820 640 {lab=xn}
N 1820 700 1820 730 {lab=b3n}
N 1860 600 1860 640 {lab=xn}
N 1860 700 1860 730 {lab=b3n}
N 1980 790 2040 790 {lab=vcm}
N 2180 790 2240 790 {lab=on}
N 1820 730 1860 730 {lab=b3n}
N 1860 730 1980 730 {lab=b3n}
N 1980 730 2040 730 {lab=b3n}
N 2040 730 2180 730 {lab=b3n}
N 2180 730 2240 730 {lab=b3n}
N 2240 730 2380 730 {lab=b3n}
N 2640 600 2640 640 {lab=xn}
N 2640 700 2640 730 {lab=b4n}
N 2680 600 2680 640 {lab=xn}
N 2680 700 2680 730 {lab=b4n}
N 2800 790 2860 790 {lab=vcm}
N 3000 790 3060 790 {lab=on}
N 2640 730 2680 730 {lab=b4n}
N 2680 730 2800 730 {lab=b4n}
N 2800 730 2860 730 {lab=b4n}
N 2860 730 3000 730 {lab=b4n}
N 3000 730 3060 730 {lab=b4n}
N 3300 660 3360 660 {lab=on}
N 20 600 60 600 {lab=xn}
N 60 600 100 600 {lab=xn}
N 100 600 140 600 {lab=xn}
N 140 600 920 600 {lab=xn}
N 920 600 960 600 {lab=xn}
N 960 600 1000 600 {lab=xn}
N 1000 600 1040 600 {lab=xn}
N 1040 600 1820 600 {lab=xn}
N 1820 600 1860 600 {lab=xn}
N 1860 600 2640 600 {lab=xn}
N 2640 600 2680 600 {lab=xn}
N 2680 600 3300 600 {lab=xn}
N 3300 600 3360 600 {lab=xn}
N 3740 780 3740 800 {lab=vss}
N 3780 780 3780 800 {lab=vss}
N 3740 720 3780 720 {lab=vhn}
N 3300 660 3360 660 {lab=on}
N 3360 660 3540 660 {lab=on}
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
C {devices/ipin.sym} -200 280 0 0 {name=p14 lab=s3e}
C {devices/ipin.sym} -200 300 0 0 {name=p15 lab=s3e_b}
C {devices/ipin.sym} -200 320 0 0 {name=p16 lab=s2}
C {devices/ipin.sym} -200 340 0 0 {name=p17 lab=s2_b}
C {devices/ipin.sym} -200 360 0 0 {name=p18 lab=s2e}
C {devices/ipin.sym} -200 380 0 0 {name=p19 lab=s2e_b}
C {devices/ipin.sym} -200 400 0 0 {name=p20 lab=s3}
C {devices/ipin.sym} -200 420 0 0 {name=p21 lab=s3_b}
C {devices/ipin.sym} -200 440 0 0 {name=p22 lab=sh}
C {devices/ipin.sym} -200 460 0 0 {name=p23 lab=sh_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 70 0 0 {name=C1P1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 70 0 0 {name=C1P2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 70 0 0 {name=C1P3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 70 0 0 {name=C1P4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 160 0 0 {name=M1RPn W=12 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 160 0 1 {name=M1RPp W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 190 0 0 {name=l1 lab=vrefp}
C {devices/lab_pin.sym} 220 160 0 0 {name=l2 lab=s2}
C {devices/lab_pin.sym} 360 160 0 1 {name=l3 lab=s2_b}
C {devices/lab_pin.sym} 260 160 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 320 160 0 0 {name=l5 lab=vdda}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 440 160 0 0 {name=M1CPn W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 160 0 1 {name=M1CPp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 190 0 0 {name=l6 lab=vcm}
C {devices/lab_pin.sym} 420 160 0 0 {name=l7 lab=s3}
C {devices/lab_pin.sym} 560 160 0 1 {name=l8 lab=s3_b}
C {devices/lab_pin.sym} 460 160 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 520 160 0 0 {name=l10 lab=vdda}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 640 160 0 0 {name=M1OPn W=8 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 190 0 0 {name=l11 lab=op}
C {devices/lab_pin.sym} 620 160 0 0 {name=l12 lab=p1}
C {devices/lab_pin.sym} 660 160 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 20 130 0 0 {name=l16 lab=b1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 70 0 0 {name=C2P1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 70 0 0 {name=C2P2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 70 0 0 {name=C2P3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 70 0 0 {name=C2P4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1140 160 0 0 {name=M2CPn W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 160 0 1 {name=M2CPp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1160 190 0 0 {name=l17 lab=vcm}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l18 lab=s2}
C {devices/lab_pin.sym} 1260 160 0 1 {name=l19 lab=s2_b}
C {devices/lab_pin.sym} 1160 160 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l21 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 160 0 0 {name=M2RPn W=12 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 160 0 1 {name=M2RPp W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 190 0 0 {name=l22 lab=vrefp}
C {devices/lab_pin.sym} 1320 160 0 0 {name=l23 lab=s3}
C {devices/lab_pin.sym} 1460 160 0 1 {name=l24 lab=s3_b}
C {devices/lab_pin.sym} 1360 160 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l26 lab=vdda}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1540 160 0 0 {name=M2OPn W=8 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 190 0 0 {name=l27 lab=op}
C {devices/lab_pin.sym} 1520 160 0 0 {name=l28 lab=p1}
C {devices/lab_pin.sym} 1560 160 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 920 130 0 0 {name=l32 lab=b2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 70 0 0 {name=C3P1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 70 0 0 {name=C3P2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1960 160 0 0 {name=M3CPn W=8 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 160 0 1 {name=M3CPp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 190 0 0 {name=l33 lab=vcm}
C {devices/lab_pin.sym} 1940 160 0 0 {name=l34 lab=s2}
C {devices/lab_pin.sym} 2080 160 0 1 {name=l35 lab=s2_b}
C {devices/lab_pin.sym} 1980 160 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 2040 160 0 0 {name=l37 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 160 0 0 {name=M3OPn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 160 0 1 {name=M3OPp W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2180 190 0 0 {name=l38 lab=op}
C {devices/lab_pin.sym} 2140 160 0 0 {name=l39 lab=s3}
C {devices/lab_pin.sym} 2280 160 0 1 {name=l40 lab=s3_b}
C {devices/lab_pin.sym} 2180 160 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2240 160 0 0 {name=l42 lab=vdda}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2360 160 0 0 {name=M3PPn W=8 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2380 190 0 0 {name=l43 lab=vcm}
C {devices/lab_pin.sym} 2340 160 0 0 {name=l44 lab=p1}
C {devices/lab_pin.sym} 2380 160 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l48 lab=b3p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 70 0 0 {name=C4P1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 70 0 0 {name=C4P2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2780 160 0 0 {name=M4CPn W=8 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 160 0 1 {name=M4CPp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2800 190 0 0 {name=l49 lab=vcm}
C {devices/lab_pin.sym} 2760 160 0 0 {name=l50 lab=s2}
C {devices/lab_pin.sym} 2900 160 0 1 {name=l51 lab=s2_b}
C {devices/lab_pin.sym} 2800 160 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 2860 160 0 0 {name=l53 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2980 160 0 0 {name=M4OPn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 160 0 1 {name=M4OPp W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3000 190 0 0 {name=l54 lab=op}
C {devices/lab_pin.sym} 2960 160 0 0 {name=l55 lab=s3e}
C {devices/lab_pin.sym} 3100 160 0 1 {name=l56 lab=s3e_b}
C {devices/lab_pin.sym} 3000 160 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 3060 160 0 0 {name=l58 lab=vdda}
C {devices/lab_pin.sym} 2640 130 0 0 {name=l59 lab=b4p}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3280 30 0 0 {name=MXPn W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 30 0 1 {name=MXPp W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3300 60 0 0 {name=l60 lab=op}
C {devices/lab_pin.sym} 3260 30 0 0 {name=l61 lab=s2e}
C {devices/lab_pin.sym} 3400 30 0 1 {name=l62 lab=s2e_b}
C {devices/lab_pin.sym} 3300 30 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 3360 30 0 0 {name=l64 lab=vdda}
C {devices/lab_pin.sym} 20 0 0 0 {name=l65 lab=xp}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3520 90 0 0 {name=MHPn W=16 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3540 120 0 0 {name=l66 lab=vhp}
C {devices/lab_pin.sym} 3500 90 0 0 {name=l67 lab=p1}
C {devices/lab_pin.sym} 3540 90 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3740 150 0 0 {name=CHP1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3740 200 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3780 150 0 0 {name=CHP2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3780 200 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 3780 120 0 1 {name=l73 lab=vhp}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3920 90 0 0 {name=MSHn W=2 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4020 90 0 1 {name=MSHp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3940 120 0 0 {name=l74 lab=on}
C {devices/lab_pin.sym} 3900 90 0 0 {name=l75 lab=sh}
C {devices/lab_pin.sym} 4040 90 0 1 {name=l76 lab=sh_b}
C {devices/lab_pin.sym} 3940 90 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 4000 90 0 0 {name=l78 lab=vdda}
C {devices/lab_pin.sym} 4000 60 0 1 {name=l79 lab=op}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 670 0 0 {name=C1N1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 670 0 0 {name=C1N2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 670 0 0 {name=C1N3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 670 0 0 {name=C1N4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 760 0 0 {name=M1RNn W=12 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 760 0 1 {name=M1RNp W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 790 0 0 {name=l80 lab=vrefn}
C {devices/lab_pin.sym} 220 760 0 0 {name=l81 lab=s2}
C {devices/lab_pin.sym} 360 760 0 1 {name=l82 lab=s2_b}
C {devices/lab_pin.sym} 260 760 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 320 760 0 0 {name=l84 lab=vdda}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 440 760 0 0 {name=M1CNn W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 760 0 1 {name=M1CNp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 790 0 0 {name=l85 lab=vcm}
C {devices/lab_pin.sym} 420 760 0 0 {name=l86 lab=s3}
C {devices/lab_pin.sym} 560 760 0 1 {name=l87 lab=s3_b}
C {devices/lab_pin.sym} 460 760 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 520 760 0 0 {name=l89 lab=vdda}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 640 760 0 0 {name=M1ONn W=8 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 790 0 0 {name=l90 lab=on}
C {devices/lab_pin.sym} 620 760 0 0 {name=l91 lab=p1}
C {devices/lab_pin.sym} 660 760 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 20 730 0 0 {name=l95 lab=b1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 670 0 0 {name=C2N1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 670 0 0 {name=C2N2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 670 0 0 {name=C2N3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 670 0 0 {name=C2N4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1140 760 0 0 {name=M2CNn W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 760 0 1 {name=M2CNp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1160 790 0 0 {name=l96 lab=vcm}
C {devices/lab_pin.sym} 1120 760 0 0 {name=l97 lab=s2}
C {devices/lab_pin.sym} 1260 760 0 1 {name=l98 lab=s2_b}
C {devices/lab_pin.sym} 1160 760 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1220 760 0 0 {name=l100 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 760 0 0 {name=M2RNn W=12 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 760 0 1 {name=M2RNp W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 790 0 0 {name=l101 lab=vrefn}
C {devices/lab_pin.sym} 1320 760 0 0 {name=l102 lab=s3}
C {devices/lab_pin.sym} 1460 760 0 1 {name=l103 lab=s3_b}
C {devices/lab_pin.sym} 1360 760 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1420 760 0 0 {name=l105 lab=vdda}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1540 760 0 0 {name=M2ONn W=8 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 790 0 0 {name=l106 lab=on}
C {devices/lab_pin.sym} 1520 760 0 0 {name=l107 lab=p1}
C {devices/lab_pin.sym} 1560 760 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 920 730 0 0 {name=l111 lab=b2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 670 0 0 {name=C3N1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 670 0 0 {name=C3N2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1960 760 0 0 {name=M3CNn W=8 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 760 0 1 {name=M3CNp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 790 0 0 {name=l112 lab=vcm}
C {devices/lab_pin.sym} 1940 760 0 0 {name=l113 lab=s2}
C {devices/lab_pin.sym} 2080 760 0 1 {name=l114 lab=s2_b}
C {devices/lab_pin.sym} 1980 760 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2040 760 0 0 {name=l116 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 760 0 0 {name=M3ONn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 760 0 1 {name=M3ONp W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2180 790 0 0 {name=l117 lab=on}
C {devices/lab_pin.sym} 2140 760 0 0 {name=l118 lab=s3}
C {devices/lab_pin.sym} 2280 760 0 1 {name=l119 lab=s3_b}
C {devices/lab_pin.sym} 2180 760 0 1 {name=l120 lab=vss}
C {devices/lab_pin.sym} 2240 760 0 0 {name=l121 lab=vdda}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2360 760 0 0 {name=M3PNn W=8 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2380 790 0 0 {name=l122 lab=vcm}
C {devices/lab_pin.sym} 2340 760 0 0 {name=l123 lab=p1}
C {devices/lab_pin.sym} 2380 760 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l127 lab=b3n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 670 0 0 {name=C4N1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 670 0 0 {name=C4N2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2780 760 0 0 {name=M4CNn W=8 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 760 0 1 {name=M4CNp W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2800 790 0 0 {name=l128 lab=vcm}
C {devices/lab_pin.sym} 2760 760 0 0 {name=l129 lab=s2}
C {devices/lab_pin.sym} 2900 760 0 1 {name=l130 lab=s2_b}
C {devices/lab_pin.sym} 2800 760 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2860 760 0 0 {name=l132 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2980 760 0 0 {name=M4ONn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 760 0 1 {name=M4ONp W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3000 790 0 0 {name=l133 lab=on}
C {devices/lab_pin.sym} 2960 760 0 0 {name=l134 lab=s3e}
C {devices/lab_pin.sym} 3100 760 0 1 {name=l135 lab=s3e_b}
C {devices/lab_pin.sym} 3000 760 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 3060 760 0 0 {name=l137 lab=vdda}
C {devices/lab_pin.sym} 2640 730 0 0 {name=l138 lab=b4n}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3280 630 0 0 {name=MXNn W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 630 0 1 {name=MXNp W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3300 660 0 0 {name=l139 lab=on}
C {devices/lab_pin.sym} 3260 630 0 0 {name=l140 lab=s2e}
C {devices/lab_pin.sym} 3400 630 0 1 {name=l141 lab=s2e_b}
C {devices/lab_pin.sym} 3300 630 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 3360 630 0 0 {name=l143 lab=vdda}
C {devices/lab_pin.sym} 20 600 0 0 {name=l144 lab=xn}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3520 690 0 0 {name=MHNn W=16 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3540 720 0 0 {name=l145 lab=vhn}
C {devices/lab_pin.sym} 3500 690 0 0 {name=l146 lab=p1}
C {devices/lab_pin.sym} 3540 690 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3740 750 0 0 {name=CHN1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3740 800 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3780 750 0 0 {name=CHN2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3780 800 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 3780 720 0 1 {name=l152 lab=vhn}
C {devices/lab_pin.sym} 3600 660 0 1 {name=l153 lab=on}
