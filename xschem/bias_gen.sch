v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -560 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -560 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -560 -240 0 0 {name=p3 lab=vccd}
C {devices/ipin.sym} 800 -380 0 0 {name=p4 lab=lp}
C {devices/opin.sym} 1360 -170 0 0 {name=p5 lab=ib1}
C {devices/opin.sym} 2120 -170 0 0 {name=p6 lab=ib2}
C {devices/opin.sym} 2880 -170 0 0 {name=p7 lab=ibh}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 W=8 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 30 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l2 lab=vss}
T {four leg units, 10 uA} 440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 1 {name=MN2 W=32 L=2 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=vss}
T {K = 4, same finger as MN1} 0 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 180 100 0 0 {name=R1 W=0.35 L=6.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 130 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 160 100 0 0 {name=l5 lab=vss}
T {sets 10 uA through delta Vgs} 90 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -240 0 0 {name=MP1 W=20 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l6 lab=vdda}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l7 lab=vdda}
T {lvt for headroom at ss_cold, long L} 440 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -240 0 1 {name=MP2 W=20 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -270 0 0 {name=l8 lab=vdda}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l9 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} -100 -240 0 0 {name=MS1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 -240 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l11 lab=vdda}
C {devices/lab_pin.sym} -80 -240 0 1 {name=l12 lab=vdda}
T {weak pull-up, about 0.3 uA} -360 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MS2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 0 0 0 {name=l13 lab=vn}
C {devices/lab_pin.sym} -80 30 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} -80 0 0 1 {name=l15 lab=vss}
T {pulls st low once running} -360 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -120 0 0 {name=MS3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 60 -120 0 1 {name=l16 lab=vss}
T {start-up injection, off once st is low} -60 -200 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 900 -380 0 0 {name=X1 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__}
T {lp_b on vccd} 850 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MO10 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 30 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l18 lab=vss}
T {one unit of MN1, 2.5 uA} 760 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MW10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l19 lab=vccd}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l20 lab=vss}
T {always on, keeps the legs alike} 760 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MO11 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 30 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 980 0 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -100 0 0 {name=MW11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l23 lab=lp_b}
C {devices/lab_pin.sym} 980 -100 0 1 {name=l24 lab=vss}
T {off when lp = 1} 920 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=MO12 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -100 0 0 {name=MW12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -100 0 0 {name=l27 lab=lp_b}
C {devices/lab_pin.sym} 1140 -100 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MO13 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -100 0 0 {name=MW13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 -100 0 0 {name=l31 lab=lp_b}
C {devices/lab_pin.sym} 1300 -100 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MO20 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l34 lab=vss}
T {one unit of MN1, 2.5 uA} 1520 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -100 0 0 {name=MW20 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 -100 0 0 {name=l35 lab=vccd}
C {devices/lab_pin.sym} 1580 -100 0 1 {name=l36 lab=vss}
T {always on, keeps the legs alike} 1520 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 0 0 0 {name=MO21 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1740 30 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -100 0 0 {name=MW21 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -100 0 0 {name=l39 lab=lp_b}
C {devices/lab_pin.sym} 1740 -100 0 1 {name=l40 lab=vss}
T {off when lp = 1} 1680 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=MO22 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -100 0 0 {name=MW22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1860 -100 0 0 {name=l43 lab=lp_b}
C {devices/lab_pin.sym} 1900 -100 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2040 0 0 0 {name=MO23 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2060 30 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -100 0 0 {name=MW23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l47 lab=lp_b}
C {devices/lab_pin.sym} 2060 -100 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2320 0 0 0 {name=MOh0 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2340 30 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 2340 0 0 1 {name=l50 lab=vss}
T {one unit of MN1, 2.5 uA} 2280 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -100 0 0 {name=MWh0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2300 -100 0 0 {name=l51 lab=vccd}
C {devices/lab_pin.sym} 2340 -100 0 1 {name=l52 lab=vss}
T {always on, keeps the legs alike} 2280 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 0 0 0 {name=MOh1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2500 30 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 2500 0 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -100 0 0 {name=MWh1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2460 -100 0 0 {name=l55 lab=lp_b}
C {devices/lab_pin.sym} 2500 -100 0 1 {name=l56 lab=vss}
T {off when lp = 1} 2440 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 0 0 0 {name=MOh2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2660 30 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2660 0 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -100 0 0 {name=MWh2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l59 lab=lp_b}
C {devices/lab_pin.sym} 2660 -100 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MOh3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -100 0 0 {name=MWh3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l63 lab=lp_b}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} -80 -120 0 1 {name=l65 lab=st}
C {devices/lab_pin.sym} 60 -50 0 1 {name=l66 lab=vn}
C {devices/lab_pin.sym} 260 -150 0 1 {name=l67 lab=vp}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l68 lab=vn}
C {devices/lab_pin.sym} 180 50 0 1 {name=l69 lab=vr}
C {devices/lab_pin.sym} 1000 -380 0 1 {name=l70 lab=lp_b}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l71 lab=ib1_0}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l72 lab=ib1_1}
C {devices/lab_pin.sym} 1140 -50 0 1 {name=l73 lab=ib1_2}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l74 lab=ib1_3}
C {devices/lab_pin.sym} 1580 -50 0 1 {name=l75 lab=ib2_0}
C {devices/lab_pin.sym} 1740 -50 0 1 {name=l76 lab=ib2_1}
C {devices/lab_pin.sym} 1900 -50 0 1 {name=l77 lab=ib2_2}
C {devices/lab_pin.sym} 2060 -50 0 1 {name=l78 lab=ib2_3}
C {devices/lab_pin.sym} 2340 -50 0 1 {name=l79 lab=ibh_0}
C {devices/lab_pin.sym} 2500 -50 0 1 {name=l80 lab=ibh_1}
C {devices/lab_pin.sym} 2660 -50 0 1 {name=l81 lab=ibh_2}
C {devices/lab_pin.sym} 2820 -50 0 1 {name=l82 lab=ibh_3}
T {start-up} -360 -380 0 0 0.4 0.4 {}
T {beta multiplier} 140 -380 0 0 0.4 0.4 {}
T {ib1 legs} 760 -290 0 0 0.4 0.4 {}
T {ib2 legs} 1520 -290 0 0 0.4 0.4 {}
T {ibh legs} 2280 -290 0 0 0.4 0.4 {}
N -80 -210 -80 -120 {lab=st}
N -80 -120 -80 -30 {lab=st}
N -80 -120 20 -120 {lab=st}
N 60 -90 60 -50 {lab=vn}
N 220 -240 260 -240 {lab=vp}
N 260 -240 380 -240 {lab=vp}
N 180 -210 180 -150 {lab=vp}
N 180 -150 180 -30 {lab=vp}
N 60 -150 180 -150 {lab=vp}
N 180 -150 260 -150 {lab=vp}
N 260 -150 260 -240 {lab=vp}
N 420 -210 420 -90 {lab=vn}
N 420 -90 420 -30 {lab=vn}
N 420 -90 340 -90 {lab=vn}
N 340 -90 340 0 {lab=vn}
N 220 0 340 0 {lab=vn}
N 340 0 380 0 {lab=vn}
N 180 30 180 50 {lab=vr}
N 180 50 180 70 {lab=vr}
N 800 -380 860 -380 {lab=lp}
N 940 -380 1000 -380 {lab=lp_b}
N 820 -70 820 -50 {lab=ib1_0}
N 820 -50 820 -30 {lab=ib1_0}
N 820 -130 820 -170 {lab=ib1}
N 780 0 780 80 {lab=vn}
N 980 -70 980 -50 {lab=ib1_1}
N 980 -50 980 -30 {lab=ib1_1}
N 980 -130 980 -170 {lab=ib1}
N 940 0 940 80 {lab=vn}
N 1140 -70 1140 -50 {lab=ib1_2}
N 1140 -50 1140 -30 {lab=ib1_2}
N 1140 -130 1140 -170 {lab=ib1}
N 1100 0 1100 80 {lab=vn}
N 1300 -70 1300 -50 {lab=ib1_3}
N 1300 -50 1300 -30 {lab=ib1_3}
N 1300 -130 1300 -170 {lab=ib1}
N 1260 0 1260 80 {lab=vn}
N 820 -170 980 -170 {lab=ib1}
N 980 -170 1140 -170 {lab=ib1}
N 1140 -170 1300 -170 {lab=ib1}
N 1300 -170 1360 -170 {lab=ib1}
N 1580 -70 1580 -50 {lab=ib2_0}
N 1580 -50 1580 -30 {lab=ib2_0}
N 1580 -130 1580 -170 {lab=ib2}
N 1540 0 1540 80 {lab=vn}
N 1740 -70 1740 -50 {lab=ib2_1}
N 1740 -50 1740 -30 {lab=ib2_1}
N 1740 -130 1740 -170 {lab=ib2}
N 1700 0 1700 80 {lab=vn}
N 1900 -70 1900 -50 {lab=ib2_2}
N 1900 -50 1900 -30 {lab=ib2_2}
N 1900 -130 1900 -170 {lab=ib2}
N 1860 0 1860 80 {lab=vn}
N 2060 -70 2060 -50 {lab=ib2_3}
N 2060 -50 2060 -30 {lab=ib2_3}
N 2060 -130 2060 -170 {lab=ib2}
N 2020 0 2020 80 {lab=vn}
N 1580 -170 1740 -170 {lab=ib2}
N 1740 -170 1900 -170 {lab=ib2}
N 1900 -170 2060 -170 {lab=ib2}
N 2060 -170 2120 -170 {lab=ib2}
N 2340 -70 2340 -50 {lab=ibh_0}
N 2340 -50 2340 -30 {lab=ibh_0}
N 2340 -130 2340 -170 {lab=ibh}
N 2300 0 2300 80 {lab=vn}
N 2500 -70 2500 -50 {lab=ibh_1}
N 2500 -50 2500 -30 {lab=ibh_1}
N 2500 -130 2500 -170 {lab=ibh}
N 2460 0 2460 80 {lab=vn}
N 2660 -70 2660 -50 {lab=ibh_2}
N 2660 -50 2660 -30 {lab=ibh_2}
N 2660 -130 2660 -170 {lab=ibh}
N 2620 0 2620 80 {lab=vn}
N 2820 -70 2820 -50 {lab=ibh_3}
N 2820 -50 2820 -30 {lab=ibh_3}
N 2820 -130 2820 -170 {lab=ibh}
N 2780 0 2780 80 {lab=vn}
N 2340 -170 2500 -170 {lab=ibh}
N 2500 -170 2660 -170 {lab=ibh}
N 2660 -170 2820 -170 {lab=ibh}
N 2820 -170 2880 -170 {lab=ibh}
N 340 0 340 80 {lab=vn}
N 340 80 780 80 {lab=vn}
N 780 80 940 80 {lab=vn}
N 940 80 1100 80 {lab=vn}
N 1100 80 1260 80 {lab=vn}
N 1260 80 1540 80 {lab=vn}
N 1540 80 1700 80 {lab=vn}
N 1700 80 1860 80 {lab=vn}
N 1860 80 2020 80 {lab=vn}
N 2020 80 2300 80 {lab=vn}
N 2300 80 2460 80 {lab=vn}
N 2460 80 2620 80 {lab=vn}
N 2620 80 2780 80 {lab=vn}
