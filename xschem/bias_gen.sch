v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=vccd}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=lp}
C {devices/opin.sym} -400 80 0 0 {name=p5 lab=ib1}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=ib2}
C {devices/opin.sym} -400 120 0 0 {name=p7 lab=ibh}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=8 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {four leg units, 10 uA} 50 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN2 W=32 L=2 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=vp}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=vn}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=vr}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {K = 4, same finger as MN1} 370 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R1 W=0.35 L=6.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l9 lab=vr}
C {devices/lab_pin.sym} 640 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 lab=vss}
T {sets 10 uA through delta Vgs} 690 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MP1 W=20 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 30 0 1 {name=l12 lab=vn}
C {devices/lab_pin.sym} 940 0 0 0 {name=l13 lab=vp}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l14 lab=vdda}
C {devices/lab_pin.sym} 980 0 0 1 {name=l15 lab=vdda}
T {lvt for headroom at ss_cold, long L} 1010 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=MP2 W=20 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l16 lab=vp}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l17 lab=vp}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l18 lab=vdda}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l19 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MS1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l20 lab=st}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l22 lab=vdda}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l23 lab=vdda}
T {weak pull-up, about 0.3 uA} 1650 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MS2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 1 {name=l24 lab=st}
C {devices/lab_pin.sym} -20 220 0 0 {name=l25 lab=vn}
C {devices/lab_pin.sym} 20 250 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l27 lab=vss}
T {pulls st low once running} 50 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=MS3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 190 0 1 {name=l28 lab=vp}
C {devices/lab_pin.sym} 300 220 0 0 {name=l29 lab=st}
C {devices/lab_pin.sym} 340 250 0 1 {name=l30 lab=vn}
C {devices/lab_pin.sym} 340 220 0 1 {name=l31 lab=vss}
T {start-up injection, off once st is low} 370 150 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 640 220 0 0 {name=X1 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 600 220 0 0 {name=l32 lab=lp}
C {devices/lab_pin.sym} 680 220 0 1 {name=l33 lab=lp_b}
T {lp_b on vccd} 690 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=MO10 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 190 0 1 {name=l34 lab=ib1_0}
C {devices/lab_pin.sym} 940 220 0 0 {name=l35 lab=vn}
C {devices/lab_pin.sym} 980 250 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 980 220 0 1 {name=l37 lab=vss}
T {one unit of MN1, 2.5 uA} 1010 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 220 0 0 {name=MW10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 190 0 1 {name=l38 lab=ib1}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l39 lab=vccd}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l40 lab=ib1_0}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l41 lab=vss}
T {always on, keeps the legs alike} 1330 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=MO11 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l42 lab=ib1_1}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l43 lab=vn}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MW11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 1 {name=l46 lab=ib1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l47 lab=lp_b}
C {devices/lab_pin.sym} 20 470 0 1 {name=l48 lab=ib1_1}
C {devices/lab_pin.sym} 20 440 0 1 {name=l49 lab=vss}
T {off when lp = 1} 50 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=MO12 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 410 0 1 {name=l50 lab=ib1_2}
C {devices/lab_pin.sym} 300 440 0 0 {name=l51 lab=vn}
C {devices/lab_pin.sym} 340 470 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 340 440 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=MW12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 410 0 1 {name=l54 lab=ib1}
C {devices/lab_pin.sym} 620 440 0 0 {name=l55 lab=lp_b}
C {devices/lab_pin.sym} 660 470 0 1 {name=l56 lab=ib1_2}
C {devices/lab_pin.sym} 660 440 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 440 0 0 {name=MO13 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 410 0 1 {name=l58 lab=ib1_3}
C {devices/lab_pin.sym} 940 440 0 0 {name=l59 lab=vn}
C {devices/lab_pin.sym} 980 470 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 980 440 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=MW13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l62 lab=ib1}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l63 lab=lp_b}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l64 lab=ib1_3}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MO20 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 410 0 1 {name=l66 lab=ib2_0}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l67 lab=vn}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l69 lab=vss}
T {one unit of MN1, 2.5 uA} 1650 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MW20 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l70 lab=ib2}
C {devices/lab_pin.sym} -20 660 0 0 {name=l71 lab=vccd}
C {devices/lab_pin.sym} 20 690 0 1 {name=l72 lab=ib2_0}
C {devices/lab_pin.sym} 20 660 0 1 {name=l73 lab=vss}
T {always on, keeps the legs alike} 50 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 660 0 0 {name=MO21 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 630 0 1 {name=l74 lab=ib2_1}
C {devices/lab_pin.sym} 300 660 0 0 {name=l75 lab=vn}
C {devices/lab_pin.sym} 340 690 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 340 660 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 660 0 0 {name=MW21 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 630 0 1 {name=l78 lab=ib2}
C {devices/lab_pin.sym} 620 660 0 0 {name=l79 lab=lp_b}
C {devices/lab_pin.sym} 660 690 0 1 {name=l80 lab=ib2_1}
C {devices/lab_pin.sym} 660 660 0 1 {name=l81 lab=vss}
T {off when lp = 1} 690 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 660 0 0 {name=MO22 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 630 0 1 {name=l82 lab=ib2_2}
C {devices/lab_pin.sym} 940 660 0 0 {name=l83 lab=vn}
C {devices/lab_pin.sym} 980 690 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 980 660 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 660 0 0 {name=MW22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l86 lab=ib2}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l87 lab=lp_b}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l88 lab=ib2_2}
C {devices/lab_pin.sym} 1300 660 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=MO23 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l90 lab=ib2_3}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l91 lab=vn}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1620 660 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MW23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 850 0 1 {name=l94 lab=ib2}
C {devices/lab_pin.sym} -20 880 0 0 {name=l95 lab=lp_b}
C {devices/lab_pin.sym} 20 910 0 1 {name=l96 lab=ib2_3}
C {devices/lab_pin.sym} 20 880 0 1 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 880 0 0 {name=MOh0 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 850 0 1 {name=l98 lab=ibh_0}
C {devices/lab_pin.sym} 300 880 0 0 {name=l99 lab=vn}
C {devices/lab_pin.sym} 340 910 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 340 880 0 1 {name=l101 lab=vss}
T {one unit of MN1, 2.5 uA} 370 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 880 0 0 {name=MWh0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 850 0 1 {name=l102 lab=ibh}
C {devices/lab_pin.sym} 620 880 0 0 {name=l103 lab=vccd}
C {devices/lab_pin.sym} 660 910 0 1 {name=l104 lab=ibh_0}
C {devices/lab_pin.sym} 660 880 0 1 {name=l105 lab=vss}
T {always on, keeps the legs alike} 690 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 880 0 0 {name=MOh1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 850 0 1 {name=l106 lab=ibh_1}
C {devices/lab_pin.sym} 940 880 0 0 {name=l107 lab=vn}
C {devices/lab_pin.sym} 980 910 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 980 880 0 1 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 880 0 0 {name=MWh1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 850 0 1 {name=l110 lab=ibh}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l111 lab=lp_b}
C {devices/lab_pin.sym} 1300 910 0 1 {name=l112 lab=ibh_1}
C {devices/lab_pin.sym} 1300 880 0 1 {name=l113 lab=vss}
T {off when lp = 1} 1330 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=MOh2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l114 lab=ibh_2}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l115 lab=vn}
C {devices/lab_pin.sym} 1620 910 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MWh2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l118 lab=ibh}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l119 lab=lp_b}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l120 lab=ibh_2}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1100 0 0 {name=MOh3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l122 lab=ibh_3}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l123 lab=vn}
C {devices/lab_pin.sym} 340 1130 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l125 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1100 0 0 {name=MWh3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l126 lab=ibh}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l127 lab=lp_b}
C {devices/lab_pin.sym} 660 1130 0 1 {name=l128 lab=ibh_3}
C {devices/lab_pin.sym} 660 1100 0 1 {name=l129 lab=vss}
