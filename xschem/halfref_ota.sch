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
T {Continuous CMFB: p1 and p2 are not used} -200 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPB W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 30 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 lab=vdda}
T {ib diode, 10 uA unit} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 0 0 0 {name=MPR1 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 30 0 1 {name=l5 lab=vbref}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 680 0 0 1 {name=l8 lab=vdda}
T {replica of the top source} 700 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 0 0 0 {name=MPR2 W=5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 30 0 1 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 900 0 0 0 {name=l10 lab=vbrc}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l11 lab=vbref}
C {devices/lab_pin.sym} 940 0 0 1 {name=l12 lab=vdda}
T {replica of the top cascode} 960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 0 0 0 {name=MNR W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l16 lab=vss}
T {nfet unit, 10 uA at the source's own Vsd} 1220 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=MPRC W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l17 lab=vbrc}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 lab=vbrc}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdda}
T {sets vbref about 0.4 V below vdda} 1480 -60 0 0 0.2 0.2 {}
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
T {booster cascode gate} 2000 -60 0 0 0.2 0.2 {}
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
T {160 uA} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 200 0 0 {name=MINP W=40 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 170 0 1 {name=l37 lab=folda}
C {devices/lab_pin.sym} 640 200 0 0 {name=l38 lab=inp}
C {devices/lab_pin.sym} 680 230 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 680 200 0 1 {name=l40 lab=vss}
T {gm 1.3 mS at 80 uA} 700 140 0 0 0.2 0.2 {}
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
T {180 uA, 100 uA into the cascode} 1220 140 0 0 0.2 0.2 {}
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
T {boosted pfet cascode} 1740 140 0 0 0.2 0.2 {}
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
T {boosted nfet cascode} 2260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MNCB W=60 L=0.5 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l65 lab=outp}
C {devices/lab_pin.sym} 380 400 0 0 {name=l66 lab=gnb}
C {devices/lab_pin.sym} 420 430 0 1 {name=l67 lab=srcb}
C {devices/lab_pin.sym} 420 400 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 400 0 0 {name=MNMA W=53 L=0.25 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 370 0 1 {name=l69 lab=srca}
C {devices/lab_pin.sym} 640 400 0 0 {name=l70 lab=vcmfb}
C {devices/lab_pin.sym} 680 430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 680 400 0 1 {name=l72 lab=vss}
T {whole sink under CMFB, 100 uA, short for a fast CM loop} 700 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 400 0 0 {name=MNMB W=53 L=0.25 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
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
T {regulated cascode, srca at one Vgs} 1220 340 0 0 0.2 0.2 {}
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
T {5 uA load} 1740 340 0 0 0.2 0.2 {}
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
T {booster tail 10 uA} 2260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MTIA1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l97 lab=bua1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l98 lab=folda}
C {devices/lab_pin.sym} 420 630 0 1 {name=l99 lab=bta}
C {devices/lab_pin.sym} 420 600 0 1 {name=l100 lab=vss}
T {regular nfet leaves room under the fold} 440 540 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 660 1000 0 0 {name=MCT1 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 970 0 1 {name=l165 lab=ct1}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l166 lab=vbn}
C {devices/lab_pin.sym} 680 1030 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 680 1000 0 1 {name=l168 lab=vss}
T {10 uA each pair} 700 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1000 0 0 {name=MCT2 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 970 0 1 {name=l169 lab=ct2}
C {devices/lab_pin.sym} 900 1000 0 0 {name=l170 lab=vbn}
C {devices/lab_pin.sym} 940 1030 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 940 1000 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 1000 0 0 {name=MC1 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l173 lab=cms}
C {devices/lab_pin.sym} 1160 1000 0 0 {name=l174 lab=outp}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l175 lab=ct1}
C {devices/lab_pin.sym} 1200 1000 0 1 {name=l176 lab=vss}
T {long and narrow, linear at 0.2 V per side} 1220 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1000 0 0 {name=MC2 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 970 0 1 {name=l177 lab=cmr}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l178 lab=vcm}
C {devices/lab_pin.sym} 1460 1030 0 1 {name=l179 lab=ct1}
C {devices/lab_pin.sym} 1460 1000 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1000 0 0 {name=MC3 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 970 0 1 {name=l181 lab=cms}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l182 lab=outn}
C {devices/lab_pin.sym} 1720 1030 0 1 {name=l183 lab=ct2}
C {devices/lab_pin.sym} 1720 1000 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 1000 0 0 {name=MC4 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 970 0 1 {name=l185 lab=cmr}
C {devices/lab_pin.sym} 1940 1000 0 0 {name=l186 lab=vcm}
C {devices/lab_pin.sym} 1980 1030 0 1 {name=l187 lab=ct2}
C {devices/lab_pin.sym} 1980 1000 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 1000 0 0 {name=MCLS W=5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 1030 0 1 {name=l189 lab=cms}
C {devices/lab_pin.sym} 2200 1000 0 0 {name=l190 lab=cms}
C {devices/lab_pin.sym} 2240 970 0 1 {name=l191 lab=vdda}
C {devices/lab_pin.sym} 2240 1000 0 1 {name=l192 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=MCLR W=5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l193 lab=cmr}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l194 lab=cmr}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l195 lab=vdda}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l196 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 1200 0 0 {name=MCM W=10 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 1230 0 1 {name=l197 lab=vcmfb}
C {devices/lab_pin.sym} 640 1200 0 0 {name=l198 lab=cms}
C {devices/lab_pin.sym} 680 1170 0 1 {name=l199 lab=vdda}
C {devices/lab_pin.sym} 680 1200 0 1 {name=l200 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 920 1200 0 0 {name=MCD W=10 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 1170 0 1 {name=l201 lab=vcmfb}
C {devices/lab_pin.sym} 900 1200 0 0 {name=l202 lab=vcmfb}
C {devices/lab_pin.sym} 940 1230 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 940 1200 0 1 {name=l204 lab=vss}
C {devices/capa.sym} 1180 1200 0 0 {name=Cwoutp m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1180 1170 0 0 {name=l205 lab=outp}
C {devices/lab_pin.sym} 1180 1230 0 0 {name=l206 lab=vss}
T {est. wire} 1220 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 1200 0 0 {name=Cwoutn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1440 1170 0 0 {name=l207 lab=outn}
C {devices/lab_pin.sym} 1440 1230 0 0 {name=l208 lab=vss}
T {est. wire} 1480 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 1200 0 0 {name=Cwfolda m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l209 lab=folda}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l210 lab=vss}
T {est. wire} 1740 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1960 1200 0 0 {name=Cwfoldb m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1960 1170 0 0 {name=l211 lab=foldb}
C {devices/lab_pin.sym} 1960 1230 0 0 {name=l212 lab=vss}
T {est. wire} 2000 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 2220 1200 0 0 {name=Cwinp m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2220 1170 0 0 {name=l213 lab=inp}
C {devices/lab_pin.sym} 2220 1230 0 0 {name=l214 lab=vss}
T {est. wire} 2260 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1400 0 0 {name=Cwinn m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l215 lab=inn}
C {devices/lab_pin.sym} 400 1430 0 0 {name=l216 lab=vss}
T {est. wire} 440 1340 0 0 0.2 0.2 {}
