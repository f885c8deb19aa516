v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 80 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -200 100 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -200 120 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -200 140 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} -200 160 0 0 {name=p8 lab=ib}
C {devices/ipin.sym} -200 180 0 0 {name=p9 lab=p1}
C {devices/ipin.sym} -200 200 0 0 {name=p10 lab=p1_b}
C {devices/ipin.sym} -200 220 0 0 {name=p11 lab=p2}
C {devices/ipin.sym} -200 240 0 0 {name=p12 lab=p2_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPB W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 30 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 0 0 0 {name=MPR1 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 30 0 1 {name=l5 lab=vbref}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 680 0 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 0 0 0 {name=MPR2 W=5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 30 0 1 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 900 0 0 0 {name=l10 lab=vbrc}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l11 lab=vbref}
C {devices/lab_pin.sym} 940 0 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1180 0 0 0 {name=MNR W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=MPRC W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l17 lab=vbrc}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 lab=vbrc}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MNRC W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l21 lab=vbrc}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 0 0 0 {name=MPBC W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 30 0 1 {name=l25 lab=vbpc}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l26 lab=vbpc}
C {devices/lab_pin.sym} 1980 -30 0 1 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2220 0 0 0 {name=MNBC W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 -30 0 1 {name=l29 lab=vbpc}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 2240 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2240 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MTAIL W=160 L=1 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l33 lab=tail}
C {devices/lab_pin.sym} 380 200 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 420 230 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 200 0 0 {name=MINP W=40 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 170 0 1 {name=l37 lab=folda}
C {devices/lab_pin.sym} 640 200 0 0 {name=l38 lab=inp}
C {devices/lab_pin.sym} 680 230 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 680 200 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 200 0 0 {name=MINN W=40 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 170 0 1 {name=l41 lab=foldb}
C {devices/lab_pin.sym} 900 200 0 0 {name=l42 lab=inn}
C {devices/lab_pin.sym} 940 230 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 940 200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 200 0 0 {name=MPSA W=180 L=1 nf=18 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l45 lab=folda}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l46 lab=ib}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 1200 200 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 200 0 0 {name=MPSB W=180 L=1 nf=18 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l49 lab=foldb}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l50 lab=ib}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l52 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 200 0 0 {name=MPCA W=100 L=0.5 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l53 lab=outn}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l54 lab=gpa}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l55 lab=folda}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l56 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 200 0 0 {name=MPCB W=100 L=0.5 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 230 0 1 {name=l57 lab=outp}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l58 lab=gpb}
C {devices/lab_pin.sym} 1980 170 0 1 {name=l59 lab=foldb}
C {devices/lab_pin.sym} 1980 200 0 1 {name=l60 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 200 0 0 {name=MNCA W=60 L=0.5 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 170 0 1 {name=l61 lab=outn}
C {devices/lab_pin.sym} 2200 200 0 0 {name=l62 lab=gna}
C {devices/lab_pin.sym} 2240 230 0 1 {name=l63 lab=srca}
C {devices/lab_pin.sym} 2240 200 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MNCB W=60 L=0.5 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l65 lab=outp}
C {devices/lab_pin.sym} 380 400 0 0 {name=l66 lab=gnb}
C {devices/lab_pin.sym} 420 430 0 1 {name=l67 lab=srcb}
C {devices/lab_pin.sym} 420 400 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 400 0 0 {name=MNMA W=21.2 L=0.25 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 370 0 1 {name=l69 lab=srca}
C {devices/lab_pin.sym} 640 400 0 0 {name=l70 lab=vcmfb}
C {devices/lab_pin.sym} 680 430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 680 400 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 400 0 0 {name=MNMB W=21.2 L=0.25 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 370 0 1 {name=l73 lab=srcb}
C {devices/lab_pin.sym} 900 400 0 0 {name=l74 lab=vcmfb}
C {devices/lab_pin.sym} 940 430 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 940 400 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 400 0 0 {name=MBNA W=20 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l77 lab=gna}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l78 lab=srca}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1200 400 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 400 0 0 {name=MBNB W=20 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l81 lab=gnb}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l82 lab=srcb}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 400 0 0 {name=MBLA W=5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l85 lab=gna}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l86 lab=ib}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l87 lab=vdda}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l88 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 400 0 0 {name=MBLB W=5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 430 0 1 {name=l89 lab=gnb}
C {devices/lab_pin.sym} 1940 400 0 0 {name=l90 lab=ib}
C {devices/lab_pin.sym} 1980 370 0 1 {name=l91 lab=vdda}
C {devices/lab_pin.sym} 1980 400 0 1 {name=l92 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2220 400 0 0 {name=MTTA W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 370 0 1 {name=l93 lab=bta}
C {devices/lab_pin.sym} 2200 400 0 0 {name=l94 lab=vbn}
C {devices/lab_pin.sym} 2240 430 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2240 400 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MTIA1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l97 lab=bua1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l98 lab=folda}
C {devices/lab_pin.sym} 420 630 0 1 {name=l99 lab=bta}
C {devices/lab_pin.sym} 420 600 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 600 0 0 {name=MTIA2 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 570 0 1 {name=l101 lab=bua2}
C {devices/lab_pin.sym} 640 600 0 0 {name=l102 lab=vbref}
C {devices/lab_pin.sym} 680 630 0 1 {name=l103 lab=bta}
C {devices/lab_pin.sym} 680 600 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 600 0 0 {name=MTPA1 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 630 0 1 {name=l105 lab=bua1}
C {devices/lab_pin.sym} 900 600 0 0 {name=l106 lab=ib}
C {devices/lab_pin.sym} 940 570 0 1 {name=l107 lab=vdda}
C {devices/lab_pin.sym} 940 600 0 1 {name=l108 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 600 0 0 {name=MTPA2 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l109 lab=bua2}
C {devices/lab_pin.sym} 1160 600 0 0 {name=l110 lab=ib}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l111 lab=vdda}
C {devices/lab_pin.sym} 1200 600 0 1 {name=l112 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 600 0 0 {name=MTCA1 W=5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l113 lab=gpa}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l114 lab=vbpc}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l115 lab=bua1}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l116 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 600 0 0 {name=MTCA2 W=5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l117 lab=bda}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l118 lab=vbpc}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l119 lab=bua2}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l120 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1960 600 0 0 {name=MTMA1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 570 0 1 {name=l121 lab=gpa}
C {devices/lab_pin.sym} 1940 600 0 0 {name=l122 lab=bda}
C {devices/lab_pin.sym} 1980 630 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1980 600 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2220 600 0 0 {name=MTMA2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 570 0 1 {name=l125 lab=bda}
C {devices/lab_pin.sym} 2200 600 0 0 {name=l126 lab=bda}
C {devices/lab_pin.sym} 2240 630 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2240 600 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MTTB W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l129 lab=btb}
C {devices/lab_pin.sym} 380 800 0 0 {name=l130 lab=vbn}
C {devices/lab_pin.sym} 420 830 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 420 800 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 800 0 0 {name=MTIB1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 770 0 1 {name=l133 lab=bub1}
C {devices/lab_pin.sym} 640 800 0 0 {name=l134 lab=foldb}
C {devices/lab_pin.sym} 680 830 0 1 {name=l135 lab=btb}
C {devices/lab_pin.sym} 680 800 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 800 0 0 {name=MTIB2 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 770 0 1 {name=l137 lab=bub2}
C {devices/lab_pin.sym} 900 800 0 0 {name=l138 lab=vbref}
C {devices/lab_pin.sym} 940 830 0 1 {name=l139 lab=btb}
C {devices/lab_pin.sym} 940 800 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 800 0 0 {name=MTPB1 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l141 lab=bub1}
C {devices/lab_pin.sym} 1160 800 0 0 {name=l142 lab=ib}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l143 lab=vdda}
C {devices/lab_pin.sym} 1200 800 0 1 {name=l144 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 800 0 0 {name=MTPB2 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 830 0 1 {name=l145 lab=bub2}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l146 lab=ib}
C {devices/lab_pin.sym} 1460 770 0 1 {name=l147 lab=vdda}
C {devices/lab_pin.sym} 1460 800 0 1 {name=l148 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 800 0 0 {name=MTCB1 W=5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l149 lab=gpb}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l150 lab=vbpc}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l151 lab=bub1}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l152 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 800 0 0 {name=MTCB2 W=5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 830 0 1 {name=l153 lab=bdb}
C {devices/lab_pin.sym} 1940 800 0 0 {name=l154 lab=vbpc}
C {devices/lab_pin.sym} 1980 770 0 1 {name=l155 lab=bub2}
C {devices/lab_pin.sym} 1980 800 0 1 {name=l156 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2220 800 0 0 {name=MTMB1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 770 0 1 {name=l157 lab=gpb}
C {devices/lab_pin.sym} 2200 800 0 0 {name=l158 lab=bdb}
C {devices/lab_pin.sym} 2240 830 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2240 800 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MTMB2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 970 0 1 {name=l161 lab=bdb}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l162 lab=bdb}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 1000 0 0 {name=MNFA W=31.8 L=0.25 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 970 0 1 {name=l165 lab=srca}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l166 lab=vbcm}
C {devices/lab_pin.sym} 680 1030 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 680 1000 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 1000 0 0 {name=MNFB W=31.8 L=0.25 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 970 0 1 {name=l169 lab=srcb}
C {devices/lab_pin.sym} 900 1000 0 0 {name=l170 lab=vbcm}
C {devices/lab_pin.sym} 940 1030 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 940 1000 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 1000 0 0 {name=MCR W=40 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l173 lab=vbcm}
C {devices/lab_pin.sym} 1160 1000 0 0 {name=l174 lab=ib}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l175 lab=vdda}
C {devices/lab_pin.sym} 1200 1000 0 1 {name=l176 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1000 0 0 {name=MCS W=20 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 970 0 1 {name=l177 lab=vbcm}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l178 lab=vbn}
C {devices/lab_pin.sym} 1460 1030 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1460 1000 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1000 0 0 {name=MCD W=10.6 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 970 0 1 {name=l181 lab=vbcm}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l182 lab=vbcm}
C {devices/lab_pin.sym} 1720 1030 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1720 1000 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 1000 0 0 {name=CF model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1960 970 0 0 {name=l185 lab=vcmfb}
C {devices/lab_pin.sym} 1960 1030 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 1000 0 0 {name=CS1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 970 0 0 {name=l187 lab=vcmfb}
C {devices/lab_pin.sym} 2220 1030 0 0 {name=l188 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CS2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l189 lab=vcmfb}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l190 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1200 0 0 {name=CRap model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1170 0 0 {name=l191 lab=rap_g}
C {devices/lab_pin.sym} 660 1230 0 0 {name=l192 lab=rap_o}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 1200 0 0 {name=MNap1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 1170 0 1 {name=l193 lab=rap_o}
C {devices/lab_pin.sym} 900 1200 0 0 {name=l194 lab=p1}
C {devices/lab_pin.sym} 940 1230 0 1 {name=l195 lab=vcm}
C {devices/lab_pin.sym} 940 1200 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 1200 0 0 {name=MPap1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l197 lab=rap_o}
C {devices/lab_pin.sym} 1160 1200 0 0 {name=l198 lab=p1_b}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l199 lab=vcm}
C {devices/lab_pin.sym} 1200 1200 0 1 {name=l200 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1200 0 0 {name=MNap2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1170 0 1 {name=l201 lab=rap_g}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l202 lab=p1}
C {devices/lab_pin.sym} 1460 1230 0 1 {name=l203 lab=vbcm}
C {devices/lab_pin.sym} 1460 1200 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1200 0 0 {name=MPap2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1230 0 1 {name=l205 lab=rap_g}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l206 lab=p1_b}
C {devices/lab_pin.sym} 1720 1170 0 1 {name=l207 lab=vbcm}
C {devices/lab_pin.sym} 1720 1200 0 1 {name=l208 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 1200 0 0 {name=MNap3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 1170 0 1 {name=l209 lab=rap_o}
C {devices/lab_pin.sym} 1940 1200 0 0 {name=l210 lab=p2}
C {devices/lab_pin.sym} 1980 1230 0 1 {name=l211 lab=outp}
C {devices/lab_pin.sym} 1980 1200 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 1200 0 0 {name=MPap3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 1230 0 1 {name=l213 lab=rap_o}
C {devices/lab_pin.sym} 2200 1200 0 0 {name=l214 lab=p2_b}
C {devices/lab_pin.sym} 2240 1170 0 1 {name=l215 lab=outp}
C {devices/lab_pin.sym} 2240 1200 0 1 {name=l216 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1400 0 0 {name=MNap4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l217 lab=rap_g}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l218 lab=p2}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l219 lab=vcmfb}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 1400 0 0 {name=MPap4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 1430 0 1 {name=l221 lab=rap_g}
C {devices/lab_pin.sym} 640 1400 0 0 {name=l222 lab=p2_b}
C {devices/lab_pin.sym} 680 1370 0 1 {name=l223 lab=vcmfb}
C {devices/lab_pin.sym} 680 1400 0 1 {name=l224 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1400 0 0 {name=CRan model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l225 lab=ran_g}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l226 lab=ran_o}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 1400 0 0 {name=MNan1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 1370 0 1 {name=l227 lab=ran_o}
C {devices/lab_pin.sym} 1160 1400 0 0 {name=l228 lab=p1}
C {devices/lab_pin.sym} 1200 1430 0 1 {name=l229 lab=vcm}
C {devices/lab_pin.sym} 1200 1400 0 1 {name=l230 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1400 0 0 {name=MPan1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1430 0 1 {name=l231 lab=ran_o}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l232 lab=p1_b}
C {devices/lab_pin.sym} 1460 1370 0 1 {name=l233 lab=vcm}
C {devices/lab_pin.sym} 1460 1400 0 1 {name=l234 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1400 0 0 {name=MNan2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1370 0 1 {name=l235 lab=ran_g}
C {devices/lab_pin.sym} 1680 1400 0 0 {name=l236 lab=p1}
C {devices/lab_pin.sym} 1720 1430 0 1 {name=l237 lab=vbcm}
C {devices/lab_pin.sym} 1720 1400 0 1 {name=l238 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 1400 0 0 {name=MPan2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 1430 0 1 {name=l239 lab=ran_g}
C {devices/lab_pin.sym} 1940 1400 0 0 {name=l240 lab=p1_b}
C {devices/lab_pin.sym} 1980 1370 0 1 {name=l241 lab=vbcm}
C {devices/lab_pin.sym} 1980 1400 0 1 {name=l242 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 1400 0 0 {name=MNan3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 1370 0 1 {name=l243 lab=ran_o}
C {devices/lab_pin.sym} 2200 1400 0 0 {name=l244 lab=p2}
C {devices/lab_pin.sym} 2240 1430 0 1 {name=l245 lab=outn}
C {devices/lab_pin.sym} 2240 1400 0 1 {name=l246 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=MPan3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l247 lab=ran_o}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l248 lab=p2_b}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l249 lab=outn}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l250 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 1600 0 0 {name=MNan4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 1570 0 1 {name=l251 lab=ran_g}
C {devices/lab_pin.sym} 640 1600 0 0 {name=l252 lab=p2}
C {devices/lab_pin.sym} 680 1630 0 1 {name=l253 lab=vcmfb}
C {devices/lab_pin.sym} 680 1600 0 1 {name=l254 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1600 0 0 {name=MPan4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 1630 0 1 {name=l255 lab=ran_g}
C {devices/lab_pin.sym} 900 1600 0 0 {name=l256 lab=p2_b}
C {devices/lab_pin.sym} 940 1570 0 1 {name=l257 lab=vcmfb}
C {devices/lab_pin.sym} 940 1600 0 1 {name=l258 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 1600 0 0 {name=CRbp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1570 0 0 {name=l259 lab=rbp_g}
C {devices/lab_pin.sym} 1180 1630 0 0 {name=l260 lab=rbp_o}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1600 0 0 {name=MNbp1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1570 0 1 {name=l261 lab=rbp_o}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l262 lab=p2}
C {devices/lab_pin.sym} 1460 1630 0 1 {name=l263 lab=vcm}
C {devices/lab_pin.sym} 1460 1600 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1600 0 0 {name=MPbp1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1630 0 1 {name=l265 lab=rbp_o}
C {devices/lab_pin.sym} 1680 1600 0 0 {name=l266 lab=p2_b}
C {devices/lab_pin.sym} 1720 1570 0 1 {name=l267 lab=vcm}
C {devices/lab_pin.sym} 1720 1600 0 1 {name=l268 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 1600 0 0 {name=MNbp2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 1570 0 1 {name=l269 lab=rbp_g}
C {devices/lab_pin.sym} 1940 1600 0 0 {name=l270 lab=p2}
C {devices/lab_pin.sym} 1980 1630 0 1 {name=l271 lab=vbcm}
C {devices/lab_pin.sym} 1980 1600 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 1600 0 0 {name=MPbp2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 1630 0 1 {name=l273 lab=rbp_g}
C {devices/lab_pin.sym} 2200 1600 0 0 {name=l274 lab=p2_b}
C {devices/lab_pin.sym} 2240 1570 0 1 {name=l275 lab=vbcm}
C {devices/lab_pin.sym} 2240 1600 0 1 {name=l276 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1800 0 0 {name=MNbp3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l277 lab=rbp_o}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l278 lab=p1}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l279 lab=outp}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 1800 0 0 {name=MPbp3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 1830 0 1 {name=l281 lab=rbp_o}
C {devices/lab_pin.sym} 640 1800 0 0 {name=l282 lab=p1_b}
C {devices/lab_pin.sym} 680 1770 0 1 {name=l283 lab=outp}
C {devices/lab_pin.sym} 680 1800 0 1 {name=l284 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 1800 0 0 {name=MNbp4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 1770 0 1 {name=l285 lab=rbp_g}
C {devices/lab_pin.sym} 900 1800 0 0 {name=l286 lab=p1}
C {devices/lab_pin.sym} 940 1830 0 1 {name=l287 lab=vcmfb}
C {devices/lab_pin.sym} 940 1800 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 1800 0 0 {name=MPbp4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=l289 lab=rbp_g}
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l290 lab=p1_b}
C {devices/lab_pin.sym} 1200 1770 0 1 {name=l291 lab=vcmfb}
C {devices/lab_pin.sym} 1200 1800 0 1 {name=l292 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1800 0 0 {name=CRbn model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1770 0 0 {name=l293 lab=rbn_g}
C {devices/lab_pin.sym} 1440 1830 0 0 {name=l294 lab=rbn_o}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1800 0 0 {name=MNbn1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1770 0 1 {name=l295 lab=rbn_o}
C {devices/lab_pin.sym} 1680 1800 0 0 {name=l296 lab=p2}
C {devices/lab_pin.sym} 1720 1830 0 1 {name=l297 lab=vcm}
C {devices/lab_pin.sym} 1720 1800 0 1 {name=l298 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 1800 0 0 {name=MPbn1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 1830 0 1 {name=l299 lab=rbn_o}
C {devices/lab_pin.sym} 1940 1800 0 0 {name=l300 lab=p2_b}
C {devices/lab_pin.sym} 1980 1770 0 1 {name=l301 lab=vcm}
C {devices/lab_pin.sym} 1980 1800 0 1 {name=l302 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 1800 0 0 {name=MNbn2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 1770 0 1 {name=l303 lab=rbn_g}
C {devices/lab_pin.sym} 2200 1800 0 0 {name=l304 lab=p2}
C {devices/lab_pin.sym} 2240 1830 0 1 {name=l305 lab=vbcm}
C {devices/lab_pin.sym} 2240 1800 0 1 {name=l306 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2000 0 0 {name=MPbn2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l307 lab=rbn_g}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l308 lab=p2_b}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l309 lab=vbcm}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l310 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 2000 0 0 {name=MNbn3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 1970 0 1 {name=l311 lab=rbn_o}
C {devices/lab_pin.sym} 640 2000 0 0 {name=l312 lab=p1}
C {devices/lab_pin.sym} 680 2030 0 1 {name=l313 lab=outn}
C {devices/lab_pin.sym} 680 2000 0 1 {name=l314 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 2000 0 0 {name=MPbn3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 2030 0 1 {name=l315 lab=rbn_o}
C {devices/lab_pin.sym} 900 2000 0 0 {name=l316 lab=p1_b}
C {devices/lab_pin.sym} 940 1970 0 1 {name=l317 lab=outn}
C {devices/lab_pin.sym} 940 2000 0 1 {name=l318 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 2000 0 0 {name=MNbn4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 1970 0 1 {name=l319 lab=rbn_g}
C {devices/lab_pin.sym} 1160 2000 0 0 {name=l320 lab=p1}
C {devices/lab_pin.sym} 1200 2030 0 1 {name=l321 lab=vcmfb}
C {devices/lab_pin.sym} 1200 2000 0 1 {name=l322 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 2000 0 0 {name=MPbn4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 2030 0 1 {name=l323 lab=rbn_g}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l324 lab=p1_b}
C {devices/lab_pin.sym} 1460 1970 0 1 {name=l325 lab=vcmfb}
C {devices/lab_pin.sym} 1460 2000 0 1 {name=l326 lab=vdda}
C {devices/capa.sym} 1700 2000 0 0 {name=Cwoutp m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 1970 0 0 {name=l327 lab=outp}
C {devices/lab_pin.sym} 1700 2030 0 0 {name=l328 lab=vss}
C {devices/capa.sym} 1960 2000 0 0 {name=Cwoutn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1960 1970 0 0 {name=l329 lab=outn}
C {devices/lab_pin.sym} 1960 2030 0 0 {name=l330 lab=vss}
C {devices/capa.sym} 2220 2000 0 0 {name=Cwfolda m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2220 1970 0 0 {name=l331 lab=folda}
C {devices/lab_pin.sym} 2220 2030 0 0 {name=l332 lab=vss}
C {devices/capa.sym} 400 2200 0 0 {name=Cwfoldb m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 2170 0 0 {name=l333 lab=foldb}
C {devices/lab_pin.sym} 400 2230 0 0 {name=l334 lab=vss}
C {devices/capa.sym} 660 2200 0 0 {name=Cwinp m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 660 2170 0 0 {name=l335 lab=inp}
C {devices/lab_pin.sym} 660 2230 0 0 {name=l336 lab=vss}
C {devices/capa.sym} 920 2200 0 0 {name=Cwinn m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 920 2170 0 0 {name=l337 lab=inn}
C {devices/lab_pin.sym} 920 2230 0 0 {name=l338 lab=vss}
