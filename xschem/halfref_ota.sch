v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 1100 170 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 1500 170 0 1 {name=p4 lab=inn}
C {devices/opin.sym} 1520 200 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 1080 200 0 1 {name=p6 lab=outn}
C {devices/ipin.sym} -200 140 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} 80 80 0 0 {name=p8 lab=ib}
C {devices/ipin.sym} -200 180 0 0 {name=p9 lab=p1}
C {devices/ipin.sym} -200 200 0 0 {name=p10 lab=p1_b}
C {devices/ipin.sym} -200 220 0 0 {name=p11 lab=p2}
C {devices/ipin.sym} -200 240 0 0 {name=p12 lab=p2_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MPSA W=200 L=1 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 0 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l2 lab=vdda}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l3 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 130 0 0 {name=MPCA W=100 L=0.5 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 270 0 0 {name=MNCA W=60 L=0.5 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNMA W=53 L=0.25 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 400 0 0 {name=l6 lab=vcmfb}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 1 {name=MPSB W=200 L=1 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l9 lab=ib}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l11 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 130 0 1 {name=MPCB W=100 L=0.5 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 130 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 270 0 1 {name=MNCB W=60 L=0.5 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 1 {name=MNMB W=53 L=0.25 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l14 lab=vcmfb}
C {devices/lab_pin.sym} 1580 430 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 170 0 0 {name=MINP W=60 L=0.5 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 170 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 170 0 1 {name=MINN W=60 L=0.5 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 310 0 0 {name=MTAIL W=220 L=1 nf=22 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 310 0 0 {name=l19 lab=vbn}
C {devices/lab_pin.sym} 1300 340 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1300 310 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 150 0 0 {name=MBLA W=5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 150 0 0 {name=l22 lab=ib}
C {devices/lab_pin.sym} 900 120 0 1 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 900 150 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 270 0 0 {name=MBNA W=20 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 300 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 900 270 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 150 0 1 {name=MBLB W=5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1740 150 0 1 {name=l27 lab=ib}
C {devices/lab_pin.sym} 1700 120 0 0 {name=l28 lab=vdda}
C {devices/lab_pin.sym} 1700 150 0 0 {name=l29 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 270 0 1 {name=MBNB W=20 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 0 0 0 {name=MTPA1 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 0 0 0 {name=l32 lab=ib}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 760 0 0 1 {name=l34 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 130 0 0 {name=MTCA1 W=5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 130 0 0 {name=l35 lab=vbpc}
C {devices/lab_pin.sym} 760 130 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 740 270 0 0 {name=MTMA1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 760 300 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 760 270 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=MTPA2 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 0 0 0 {name=l39 lab=ib}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l40 lab=vdda}
C {devices/lab_pin.sym} 580 0 0 1 {name=l41 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 130 0 0 {name=MTCA2 W=5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 130 0 0 {name=l42 lab=vbpc}
C {devices/lab_pin.sym} 580 130 0 1 {name=l43 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 560 270 0 0 {name=MTMA2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 300 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 580 270 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 460 0 1 {name=MTIA1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 460 0 1 {name=l46 lab=folda}
C {devices/lab_pin.sym} 800 460 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 460 0 0 {name=MTIA2 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 460 0 0 {name=l48 lab=vbref}
C {devices/lab_pin.sym} 640 460 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 580 0 0 {name=MTTA W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 580 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 720 610 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 720 580 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 0 0 1 {name=MTPB1 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l53 lab=ib}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l54 lab=vdda}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l55 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 130 0 1 {name=MTCB1 W=5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 130 0 1 {name=l56 lab=vbpc}
C {devices/lab_pin.sym} 1840 130 0 0 {name=l57 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1860 270 0 1 {name=MTMB1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1840 270 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 0 0 1 {name=MTPB2 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l60 lab=ib}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l62 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 130 0 1 {name=MTCB2 W=5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2060 130 0 1 {name=l63 lab=vbpc}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l64 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2040 270 0 1 {name=MTMB2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 460 0 0 {name=MTIB1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1760 460 0 0 {name=l67 lab=foldb}
C {devices/lab_pin.sym} 1800 460 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1980 460 0 1 {name=MTIB2 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2000 460 0 1 {name=l69 lab=vbref}
C {devices/lab_pin.sym} 1960 460 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 580 0 1 {name=MTTB W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 580 0 1 {name=l71 lab=vbn}
C {devices/lab_pin.sym} 1880 610 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1880 580 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 0 0 0 {name=MPB W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l74 lab=vdda}
C {devices/lab_pin.sym} 80 0 0 1 {name=l75 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MPR1 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l76 lab=ib}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l77 lab=vdda}
C {devices/lab_pin.sym} 220 0 0 1 {name=l78 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 130 0 0 {name=MPR2 W=5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 130 0 0 {name=l79 lab=vbrc}
C {devices/lab_pin.sym} 220 130 0 1 {name=l80 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 270 0 0 {name=MNR W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 300 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 220 270 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 0 0 0 {name=MPRC W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l83 lab=vdda}
C {devices/lab_pin.sym} 360 0 0 1 {name=l84 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 340 270 0 0 {name=MNRC W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 0 {name=l85 lab=vbn}
C {devices/lab_pin.sym} 360 300 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 360 270 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 130 0 0 {name=MPBC W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 100 0 1 {name=l88 lab=vdda}
C {devices/lab_pin.sym} 460 130 0 1 {name=l89 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 440 270 0 0 {name=MNBC W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 0 {name=l90 lab=vbn}
C {devices/lab_pin.sym} 460 300 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 460 270 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 620 0 0 {name=MCR W=38 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 620 0 0 {name=l93 lab=ib}
C {devices/lab_pin.sym} 1120 590 0 1 {name=l94 lab=vdda}
C {devices/lab_pin.sym} 1120 620 0 1 {name=l95 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 760 0 1 {name=MCS W=20 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 760 0 1 {name=l96 lab=vbn}
C {devices/lab_pin.sym} 980 790 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 980 760 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 760 0 0 {name=MCD W=10.6 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 790 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1120 760 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 700 0 0 {name=CF model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 730 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 700 0 0 {name=CS2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 730 0 0 {name=l102 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 700 0 0 {name=CS1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 730 0 0 {name=l103 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1000 0 0 {name=CRap model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 880 0 0 {name=MPap2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 100 880 0 0 {name=l104 lab=p1_b}
C {devices/lab_pin.sym} 140 880 0 1 {name=l105 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 880 2 0 {name=MNap2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 300 880 0 1 {name=l106 lab=p1}
C {devices/lab_pin.sym} 260 880 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 880 0 0 {name=MPap4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 880 0 0 {name=l108 lab=p2_b}
C {devices/lab_pin.sym} 460 880 0 1 {name=l109 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 880 2 0 {name=MNap4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 880 0 1 {name=l110 lab=p2}
C {devices/lab_pin.sym} 580 880 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 1120 0 0 {name=MNap1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 1120 0 0 {name=l112 lab=p1}
C {devices/lab_pin.sym} 160 1120 0 1 {name=l113 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1120 2 0 {name=MPap1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1120 0 1 {name=l114 lab=p1_b}
C {devices/lab_pin.sym} 280 1120 0 0 {name=l115 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 1120 0 0 {name=MNap3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l116 lab=p2}
C {devices/lab_pin.sym} 460 1120 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1120 2 0 {name=MPap3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1120 0 1 {name=l118 lab=p2_b}
C {devices/lab_pin.sym} 580 1120 0 0 {name=l119 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=CRan model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 880 0 0 {name=MPan2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 880 0 0 {name=l120 lab=p1_b}
C {devices/lab_pin.sym} 780 880 0 1 {name=l121 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 880 2 0 {name=MNan2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 880 0 1 {name=l122 lab=p1}
C {devices/lab_pin.sym} 900 880 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 880 0 0 {name=MPan4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l124 lab=p2_b}
C {devices/lab_pin.sym} 1100 880 0 1 {name=l125 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 880 2 0 {name=MNan4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 880 0 1 {name=l126 lab=p2}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1120 0 0 {name=MNan1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 760 1120 0 0 {name=l128 lab=p1}
C {devices/lab_pin.sym} 800 1120 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1120 2 0 {name=MPan1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 960 1120 0 1 {name=l130 lab=p1_b}
C {devices/lab_pin.sym} 920 1120 0 0 {name=l131 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 1120 0 0 {name=MNan3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 1120 0 0 {name=l132 lab=p2}
C {devices/lab_pin.sym} 1100 1120 0 1 {name=l133 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1120 2 0 {name=MPan3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 1120 0 1 {name=l134 lab=p2_b}
C {devices/lab_pin.sym} 1220 1120 0 0 {name=l135 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1000 0 0 {name=CRbp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 880 0 0 {name=MPbp2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 880 0 0 {name=l136 lab=p2_b}
C {devices/lab_pin.sym} 1420 880 0 1 {name=l137 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 880 2 0 {name=MNbp2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 880 0 1 {name=l138 lab=p2}
C {devices/lab_pin.sym} 1540 880 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 880 0 0 {name=MPbp4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 880 0 0 {name=l140 lab=p1_b}
C {devices/lab_pin.sym} 1740 880 0 1 {name=l141 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 880 2 0 {name=MNbp4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 880 0 1 {name=l142 lab=p1}
C {devices/lab_pin.sym} 1860 880 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 1120 0 0 {name=MNbp1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1400 1120 0 0 {name=l144 lab=p2}
C {devices/lab_pin.sym} 1440 1120 0 1 {name=l145 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 1120 2 0 {name=MPbp1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1600 1120 0 1 {name=l146 lab=p2_b}
C {devices/lab_pin.sym} 1560 1120 0 0 {name=l147 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 1120 0 0 {name=MNbp3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1120 0 0 {name=l148 lab=p1}
C {devices/lab_pin.sym} 1740 1120 0 1 {name=l149 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1120 2 0 {name=MPbp3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 1120 0 1 {name=l150 lab=p1_b}
C {devices/lab_pin.sym} 1860 1120 0 0 {name=l151 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 1000 0 0 {name=CRbn model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 880 0 0 {name=MPbn2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 880 0 0 {name=l152 lab=p2_b}
C {devices/lab_pin.sym} 2060 880 0 1 {name=l153 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 880 2 0 {name=MNbn2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 880 0 1 {name=l154 lab=p2}
C {devices/lab_pin.sym} 2180 880 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 880 0 0 {name=MPbn4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2340 880 0 0 {name=l156 lab=p1_b}
C {devices/lab_pin.sym} 2380 880 0 1 {name=l157 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 880 2 0 {name=MNbn4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 880 0 1 {name=l158 lab=p1}
C {devices/lab_pin.sym} 2500 880 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2060 1120 0 0 {name=MNbn1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2040 1120 0 0 {name=l160 lab=p2}
C {devices/lab_pin.sym} 2080 1120 0 1 {name=l161 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 1120 2 0 {name=MPbn1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 1120 0 1 {name=l162 lab=p2_b}
C {devices/lab_pin.sym} 2200 1120 0 0 {name=l163 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 1120 0 0 {name=MNbn3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2340 1120 0 0 {name=l164 lab=p1}
C {devices/lab_pin.sym} 2380 1120 0 1 {name=l165 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 1120 2 0 {name=MPbn3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 1120 0 1 {name=l166 lab=p1_b}
C {devices/lab_pin.sym} 2500 1120 0 0 {name=l167 lab=vdda}
N 80 30 80 80 {lab=ib}
N 1180 70 1180 140 {lab=folda}
N 1020 70 1180 70 {lab=folda}
N 1180 200 1180 230 {lab=tail}
N 1180 230 1300 230 {lab=tail}
N 1300 230 1420 230 {lab=tail}
N 1420 200 1420 230 {lab=tail}
N 1300 230 1300 280 {lab=tail}
N 1420 70 1420 140 {lab=foldb}
N 1420 70 1580 70 {lab=foldb}
N 1020 200 1080 200 {lab=outn}
N 1520 200 1580 200 {lab=outp}
N 1100 170 1140 170 {lab=inp}
N 1460 170 1500 170 {lab=inn}
N 900 210 960 210 {lab=gna}
N 960 210 960 270 {lab=gna}
N 960 270 980 270 {lab=gna}
N 1640 210 1700 210 {lab=gnb}
N 1640 210 1640 270 {lab=gnb}
N 1620 270 1640 270 {lab=gnb}
N 840 270 860 270 {lab=srca}
N 840 270 840 330 {lab=srca}
N 840 330 1020 330 {lab=srca}
N 1740 270 1760 270 {lab=srcb}
N 1760 270 1760 330 {lab=srcb}
N 1580 330 1760 330 {lab=srcb}
N 760 200 840 200 {lab=gpa}
N 840 90 840 200 {lab=gpa}
N 840 90 960 90 {lab=gpa}
N 960 90 960 130 {lab=gpa}
N 960 130 980 130 {lab=gpa}
N 1760 200 1840 200 {lab=gpb}
N 1760 90 1760 200 {lab=gpb}
N 1640 90 1760 90 {lab=gpb}
N 1640 90 1640 130 {lab=gpb}
N 1620 130 1640 130 {lab=gpb}
N 580 200 680 200 {lab=bda}
N 680 200 680 270 {lab=bda}
N 680 270 720 270 {lab=bda}
N 1920 200 2020 200 {lab=bdb}
N 1920 200 1920 270 {lab=bdb}
N 1880 270 1920 270 {lab=bdb}
N 760 65 800 65 {lab=bua1}
N 800 65 800 430 {lab=bua1}
N 580 65 640 65 {lab=bua2}
N 640 65 640 430 {lab=bua2}
N 640 490 640 520 {lab=bta}
N 640 520 720 520 {lab=bta}
N 720 520 800 520 {lab=bta}
N 800 490 800 520 {lab=bta}
N 720 520 720 550 {lab=bta}
N 1800 65 1840 65 {lab=bub1}
N 1800 65 1800 430 {lab=bub1}
N 1960 65 2020 65 {lab=bub2}
N 1960 65 1960 430 {lab=bub2}
N 1800 490 1800 520 {lab=btb}
N 1800 520 1880 520 {lab=btb}
N 1880 520 1960 520 {lab=btb}
N 1960 490 1960 520 {lab=btb}
N 1880 520 1880 550 {lab=btb}
N 980 690 1120 690 {lab=vbcm}
N 980 690 980 730 {lab=vbcm}
N 1500 640 1500 670 {lab=vcmfb}
N 1500 640 1600 640 {lab=vcmfb}
N 1600 640 1700 640 {lab=vcmfb}
N 1700 640 1700 670 {lab=vcmfb}
N 1600 640 1600 670 {lab=vcmfb}
N 140 910 260 910 {lab=rap_g}
N 140 850 260 850 {lab=vbcm}
N 460 910 580 910 {lab=rap_g}
N 460 850 580 850 {lab=vcmfb}
N 260 910 260 940 {lab=rap_g}
N 260 940 360 940 {lab=rap_g}
N 360 940 360 970 {lab=rap_g}
N 460 910 460 940 {lab=rap_g}
N 360 940 460 940 {lab=rap_g}
N 160 1090 280 1090 {lab=rap_o}
N 160 1150 280 1150 {lab=vcm}
N 460 1090 580 1090 {lab=rap_o}
N 460 1150 580 1150 {lab=outp}
N 280 1060 280 1090 {lab=rap_o}
N 280 1060 360 1060 {lab=rap_o}
N 360 1030 360 1060 {lab=rap_o}
N 460 1060 460 1090 {lab=rap_o}
N 360 1060 460 1060 {lab=rap_o}
N 780 910 900 910 {lab=ran_g}
N 780 850 900 850 {lab=vbcm}
N 1100 910 1220 910 {lab=ran_g}
N 1100 850 1220 850 {lab=vcmfb}
N 900 910 900 940 {lab=ran_g}
N 900 940 1000 940 {lab=ran_g}
N 1000 940 1000 970 {lab=ran_g}
N 1100 910 1100 940 {lab=ran_g}
N 1000 940 1100 940 {lab=ran_g}
N 800 1090 920 1090 {lab=ran_o}
N 800 1150 920 1150 {lab=vcm}
N 1100 1090 1220 1090 {lab=ran_o}
N 1100 1150 1220 1150 {lab=outn}
N 920 1060 920 1090 {lab=ran_o}
N 920 1060 1000 1060 {lab=ran_o}
N 1000 1030 1000 1060 {lab=ran_o}
N 1100 1060 1100 1090 {lab=ran_o}
N 1000 1060 1100 1060 {lab=ran_o}
N 1420 910 1540 910 {lab=rbp_g}
N 1420 850 1540 850 {lab=vbcm}
N 1740 910 1860 910 {lab=rbp_g}
N 1740 850 1860 850 {lab=vcmfb}
N 1540 910 1540 940 {lab=rbp_g}
N 1540 940 1640 940 {lab=rbp_g}
N 1640 940 1640 970 {lab=rbp_g}
N 1740 910 1740 940 {lab=rbp_g}
N 1640 940 1740 940 {lab=rbp_g}
N 1440 1090 1560 1090 {lab=rbp_o}
N 1440 1150 1560 1150 {lab=vcm}
N 1740 1090 1860 1090 {lab=rbp_o}
N 1740 1150 1860 1150 {lab=outp}
N 1560 1060 1560 1090 {lab=rbp_o}
N 1560 1060 1640 1060 {lab=rbp_o}
N 1640 1030 1640 1060 {lab=rbp_o}
N 1740 1060 1740 1090 {lab=rbp_o}
N 1640 1060 1740 1060 {lab=rbp_o}
N 2060 910 2180 910 {lab=rbn_g}
N 2060 850 2180 850 {lab=vbcm}
N 2380 910 2500 910 {lab=rbn_g}
N 2380 850 2500 850 {lab=vcmfb}
N 2180 910 2180 940 {lab=rbn_g}
N 2180 940 2280 940 {lab=rbn_g}
N 2280 940 2280 970 {lab=rbn_g}
N 2380 910 2380 940 {lab=rbn_g}
N 2280 940 2380 940 {lab=rbn_g}
N 2080 1090 2200 1090 {lab=rbn_o}
N 2080 1150 2200 1150 {lab=vcm}
N 2380 1090 2500 1090 {lab=rbn_o}
N 2380 1150 2500 1150 {lab=outn}
N 2200 1060 2200 1090 {lab=rbn_o}
N 2200 1060 2280 1060 {lab=rbn_o}
N 2280 1030 2280 1060 {lab=rbn_o}
N 2380 1060 2380 1090 {lab=rbn_o}
N 2280 1060 2380 1060 {lab=rbn_o}
N 1020 30 1020 70 {lab=folda}
N 1020 160 1020 200 {lab=outn}
N 1020 300 1020 330 {lab=srca}
N 1580 30 1580 70 {lab=foldb}
N 1580 160 1580 200 {lab=outp}
N 1580 300 1580 330 {lab=srcb}
N 900 180 900 210 {lab=gna}
N 1700 180 1700 210 {lab=gnb}
N 760 30 760 65 {lab=bua1}
N 760 160 760 200 {lab=gpa}
N 580 30 580 65 {lab=bua2}
N 580 160 580 200 {lab=bda}
N 1840 30 1840 65 {lab=bub1}
N 1840 160 1840 200 {lab=gpb}
N 2020 30 2020 65 {lab=bub2}
N 2020 160 2020 200 {lab=bdb}
N 220 30 220 100 {lab=vbref}
N 220 160 220 240 {lab=vbn}
N 360 30 360 240 {lab=vbrc}
N 460 160 460 240 {lab=vbpc}
N 1120 650 1120 690 {lab=vbcm}
N 540 240 540 270 {lab=bda}
N 540 240 580 240 {lab=bda}
N 2060 240 2060 270 {lab=bdb}
N 2020 240 2060 240 {lab=bdb}
N 40 0 40 30 {lab=ib}
N 40 30 80 30 {lab=ib}
N 180 240 180 270 {lab=vbn}
N 180 240 220 240 {lab=vbn}
N 320 0 320 30 {lab=vbrc}
N 320 30 360 30 {lab=vbrc}
N 420 130 420 160 {lab=vbpc}
N 420 160 460 160 {lab=vbpc}
N 1080 730 1080 760 {lab=vbcm}
N 1080 730 1120 730 {lab=vbcm}
N 1020 70 1020 100 {lab=folda}
N 1020 200 1020 240 {lab=outn}
N 1020 330 1020 370 {lab=srca}
N 1580 70 1580 100 {lab=foldb}
N 1580 200 1580 240 {lab=outp}
N 1580 330 1580 370 {lab=srcb}
N 900 210 900 240 {lab=gna}
N 1700 210 1700 240 {lab=gnb}
N 760 65 760 100 {lab=bua1}
N 760 200 760 240 {lab=gpa}
N 580 65 580 100 {lab=bua2}
N 580 200 580 240 {lab=bda}
N 1840 65 1840 100 {lab=bub1}
N 1840 200 1840 240 {lab=gpb}
N 2020 65 2020 100 {lab=bub2}
N 2020 200 2020 240 {lab=bdb}
N 1120 690 1120 730 {lab=vbcm}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l180 lab=folda}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l181 lab=tail}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l182 lab=foldb}
C {devices/lab_pin.sym} 900 210 0 1 {name=l183 lab=gna}
C {devices/lab_pin.sym} 1640 210 0 1 {name=l184 lab=gnb}
C {devices/lab_pin.sym} 840 270 0 1 {name=l185 lab=srca}
C {devices/lab_pin.sym} 1740 270 0 1 {name=l186 lab=srcb}
C {devices/lab_pin.sym} 760 200 0 1 {name=l187 lab=gpa}
C {devices/lab_pin.sym} 1760 200 0 1 {name=l188 lab=gpb}
C {devices/lab_pin.sym} 580 200 0 1 {name=l189 lab=bda}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l190 lab=bdb}
C {devices/lab_pin.sym} 760 65 0 1 {name=l191 lab=bua1}
C {devices/lab_pin.sym} 580 65 0 1 {name=l192 lab=bua2}
C {devices/lab_pin.sym} 640 490 0 1 {name=l193 lab=bta}
C {devices/lab_pin.sym} 1800 65 0 1 {name=l194 lab=bub1}
C {devices/lab_pin.sym} 1960 65 0 1 {name=l195 lab=bub2}
C {devices/lab_pin.sym} 1800 490 0 1 {name=l196 lab=btb}
C {devices/lab_pin.sym} 980 690 0 1 {name=l197 lab=vbcm}
C {devices/lab_pin.sym} 1500 640 0 1 {name=l198 lab=vcmfb}
C {devices/lab_pin.sym} 140 910 0 1 {name=l199 lab=rap_g}
C {devices/lab_pin.sym} 140 850 0 1 {name=l200 lab=vbcm}
C {devices/lab_pin.sym} 460 850 0 1 {name=l201 lab=vcmfb}
C {devices/lab_pin.sym} 160 1090 0 1 {name=l202 lab=rap_o}
C {devices/lab_pin.sym} 160 1150 0 1 {name=l203 lab=vcm}
C {devices/lab_pin.sym} 460 1150 0 1 {name=l204 lab=outp}
C {devices/lab_pin.sym} 780 910 0 1 {name=l205 lab=ran_g}
C {devices/lab_pin.sym} 780 850 0 1 {name=l206 lab=vbcm}
C {devices/lab_pin.sym} 1100 850 0 1 {name=l207 lab=vcmfb}
C {devices/lab_pin.sym} 800 1090 0 1 {name=l208 lab=ran_o}
C {devices/lab_pin.sym} 800 1150 0 1 {name=l209 lab=vcm}
C {devices/lab_pin.sym} 1100 1150 0 1 {name=l210 lab=outn}
C {devices/lab_pin.sym} 1420 910 0 1 {name=l211 lab=rbp_g}
C {devices/lab_pin.sym} 1420 850 0 1 {name=l212 lab=vbcm}
C {devices/lab_pin.sym} 1740 850 0 1 {name=l213 lab=vcmfb}
C {devices/lab_pin.sym} 1440 1090 0 1 {name=l214 lab=rbp_o}
C {devices/lab_pin.sym} 1440 1150 0 1 {name=l215 lab=vcm}
C {devices/lab_pin.sym} 1740 1150 0 1 {name=l216 lab=outp}
C {devices/lab_pin.sym} 2060 910 0 1 {name=l217 lab=rbn_g}
C {devices/lab_pin.sym} 2060 850 0 1 {name=l218 lab=vbcm}
C {devices/lab_pin.sym} 2380 850 0 1 {name=l219 lab=vcmfb}
C {devices/lab_pin.sym} 2080 1090 0 1 {name=l220 lab=rbn_o}
C {devices/lab_pin.sym} 2080 1150 0 1 {name=l221 lab=vcm}
C {devices/lab_pin.sym} 2380 1150 0 1 {name=l222 lab=outn}
C {devices/lab_pin.sym} 220 30 0 1 {name=l223 lab=vbref}
C {devices/lab_pin.sym} 220 160 0 1 {name=l224 lab=vbn}
C {devices/lab_pin.sym} 360 30 0 1 {name=l225 lab=vbrc}
C {devices/lab_pin.sym} 460 160 0 1 {name=l226 lab=vbpc}
T {bias and replica} 20 -120 0 0 0.4 0.4 {}
T {booster A: folda held at vbref} 520 -120 0 0 0.4 0.4 {}
T {folded cascode with gain boosting} 980 -120 0 0 0.4 0.4 {}
T {booster B} 1900 -120 0 0 0.4 0.4 {}
T {nfet-cascode boosters (srca, srcb at one Vgs)} 840 480 0 0 0.4 0.4 {}
T {CMFB reference: vbcm = sink gate for the nominal current} 940 560 0 0 0.4 0.4 {}
T {CMFB sense caps and gate filter on vcmfb (whole sink on vcmfb)} 1460 580 0 0 0.4 0.4 {}
T {switched-capacitor CMFB refresh: set a charged to vcm / vbcm in p1, across outputs and vcmfb in p2; set b the other way} 100 800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 420 0 0 {name=MST W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 420 0 0 {name=l227 lab=vbrc}
C {devices/lab_pin.sym} 360 390 0 1 {name=l228 lab=vdda}
C {devices/lab_pin.sym} 360 450 0 1 {name=l229 lab=vbn}
C {devices/lab_pin.sym} 360 420 0 1 {name=l230 lab=vss}
T {MTAIL 220/1 and MINP/MINN 60/0.5: more gm so that step 3 settles at ss_cold in fast mode} 1060 380 0 0 0.3 0.3 {}
T {MPSA/MPSB 200/1: keep about 91 uA in each cascode branch above the larger tail} 980 -80 0 0 0.3 0.3 {}
T {MCR 38/1: vbcm keeps one sink finger of the new branch current} 1140 660 0 0 0.3 0.3 {}
T {start-up: on only while vbn has no current} 250 480 0 0 0.3 0.3 {}
