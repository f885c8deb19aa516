v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 800 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -240 820 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 1960 200 0 1 {name=p3 lab=inp}
C {devices/ipin.sym} 1640 200 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 1340 280 0 1 {name=p5 lab=outp}
C {devices/opin.sym} 2260 280 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -240 860 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} 120 120 0 0 {name=p8 lab=ib}
C {devices/ipin.sym} -240 900 0 0 {name=p9 lab=p1}
C {devices/ipin.sym} -240 920 0 0 {name=p10 lab=p1_b}
C {devices/ipin.sym} -240 940 0 0 {name=p11 lab=p2}
C {devices/ipin.sym} -240 960 0 0 {name=p12 lab=p2_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MB W=20 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reference diode, 10 uA from bias_gen} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 0 0 0 {name=MBN W=20 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {one unit, 10 uA} 300 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 240 0 0 {name=MNB W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail and sink reference} 300 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 0 0 0 {name=MBNC W=20 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {one unit, 10 uA} 540 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 240 0 0 {name=MNBC W=1 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {narrow diode keeps sinks in saturation} 540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 240 0 0 {name=MNBP W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {one unit, 10 uA} 780 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 0 0 0 {name=MPBC W=10 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pfet_01v8 diode, its higher threshold holds the top sources in saturation in both modes} 780 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 340 0 0 {name=MT W=100 L=1 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 200 uA sets the slew rate} 1760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 200 0 1 {name=MI1 W=105 L=1.5 nf=15 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair, area for flicker and offset} 1900 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 200 0 0 {name=MI2 W=105 L=1.5 nf=15 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 0 0 1 {name=MS1 W=440 L=2 nf=88 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {top sources, 2 um for gain, above the tail for slewing} 1400 -66 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 0 0 0 {name=MS2 W=440 L=2 nf=88 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 200 0 0 {name=MC1 W=200 L=1 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pmos cascodes, wide to stay saturated at 1.62 V and 85 C} 1130 194 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 200 0 1 {name=MC2 W=200 L=1 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1420 400 0 0 {name=MC3 W=35 L=1 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nmos cascodes, 1 um for gain} 1180 394 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 400 0 1 {name=MC4 W=35 L=1 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1460 540 0 1 {name=MK1 W=90 L=2 nf=18 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sinks, gate from CMFB, 2 um for gain} 1130 534 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 540 0 0 {name=MK2 W=90 L=2 nf=18 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 420 2 1 {name=CS1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {CM sense, large against the sink gates} 1575 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 420 2 0 {name=CS2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 980 0 0 {name=CRap model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CM refresh, half the sense cap} 175 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 1100 0 0 {name=MNap1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 um TG, pole far above the CM loop} 140 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1100 2 0 {name=MPap1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 860 2 0 {name=MNap2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 860 0 0 {name=MPap2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 1100 0 0 {name=MNap3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1100 2 0 {name=MPap3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 860 2 0 {name=MNap4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 860 0 0 {name=MPap4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 980 0 0 {name=CRan model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1100 0 0 {name=MNan1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1100 2 0 {name=MPan1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 860 2 0 {name=MNan2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 860 0 0 {name=MPan2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 1100 0 0 {name=MNan3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1100 2 0 {name=MPan3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 860 2 0 {name=MNan4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 860 0 0 {name=MPan4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 980 0 0 {name=CRbp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {CM refresh, half the sense cap} 1455 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 1100 0 0 {name=MNbp1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 1100 2 0 {name=MPbp1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 860 2 0 {name=MNbp2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 860 0 0 {name=MPbp2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 1100 0 0 {name=MNbp3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1100 2 0 {name=MPbp3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 860 2 0 {name=MNbp4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 860 0 0 {name=MPbp4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 980 0 0 {name=CRbn model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2060 1100 0 0 {name=MNbn1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 1100 2 0 {name=MPbn1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 860 2 0 {name=MNbn2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 860 0 0 {name=MPbn2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 1100 0 0 {name=MNbn3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 1100 2 0 {name=MPbn3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 860 2 0 {name=MNbn4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 860 0 0 {name=MPbn4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 120 0 0 1 {name=l2 lab=vdda}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 360 0 0 1 {name=l4 lab=vdda}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 600 0 0 1 {name=l6 lab=vdda}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 840 0 0 1 {name=l8 lab=vdda}
C {devices/lab_pin.sym} 360 270 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 360 240 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 600 270 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 600 240 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 840 270 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 840 240 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 320 320 0 0 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 600 150 0 1 {name=l16 lab=vbnc}
C {devices/lab_pin.sym} 840 90 0 1 {name=l17 lab=vbpc}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l18 lab=vdda}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 1440 200 0 1 {name=l20 lab=vdda}
C {devices/lab_pin.sym} 1440 400 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1440 540 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1440 570 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1400 200 0 0 {name=l24 lab=vbpc}
C {devices/lab_pin.sym} 1400 400 0 0 {name=l25 lab=vbnc}
C {devices/lab_pin.sym} 1440 90 0 0 {name=l26 lab=fp}
C {devices/lab_pin.sym} 1440 470 0 0 {name=l27 lab=np}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 2160 -30 0 1 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 2160 0 0 1 {name=l30 lab=vdda}
C {devices/lab_pin.sym} 2160 200 0 0 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 2160 400 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 2160 540 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 2160 570 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 2200 200 0 1 {name=l35 lab=vbpc}
C {devices/lab_pin.sym} 2200 400 0 1 {name=l36 lab=vbnc}
C {devices/lab_pin.sym} 2160 90 0 1 {name=l37 lab=fn}
C {devices/lab_pin.sym} 2160 470 0 1 {name=l38 lab=nn}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l39 lab=vss}
C {devices/lab_wire.sym} 1800 0 0 0 {name=l40 lab=ib}
C {devices/lab_wire.sym} 1800 270 0 0 {name=l41 lab=tail}
C {devices/lab_pin.sym} 1760 340 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 1800 340 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l44 lab=vss}
C {devices/lab_wire.sym} 1800 540 0 0 {name=l45 lab=cmfb}
C {devices/lab_wire.sym} 200 830 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 100 860 0 0 {name=l47 lab=p1_b}
C {devices/lab_pin.sym} 300 860 0 1 {name=l48 lab=p1}
C {devices/lab_pin.sym} 140 860 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 260 860 0 0 {name=l50 lab=vss}
C {devices/lab_wire.sym} 520 830 0 0 {name=l51 lab=cmfb}
C {devices/lab_pin.sym} 420 860 0 0 {name=l52 lab=p2_b}
C {devices/lab_pin.sym} 620 860 0 1 {name=l53 lab=p2}
C {devices/lab_pin.sym} 460 860 0 1 {name=l54 lab=vdda}
C {devices/lab_pin.sym} 580 860 0 0 {name=l55 lab=vss}
C {devices/lab_wire.sym} 220 1130 2 0 {name=l56 lab=vcm}
C {devices/lab_pin.sym} 120 1100 0 0 {name=l57 lab=p1}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l58 lab=p1_b}
C {devices/lab_pin.sym} 160 1100 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l60 lab=vdda}
C {devices/lab_wire.sym} 520 1130 2 0 {name=l61 lab=outp}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l62 lab=p2}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l63 lab=p2_b}
C {devices/lab_pin.sym} 460 1100 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l65 lab=vdda}
C {devices/lab_wire.sym} 360 920 0 0 {name=l66 lab=rap_g}
C {devices/lab_wire.sym} 360 1040 0 0 {name=l67 lab=rap_o}
C {devices/lab_wire.sym} 840 830 0 0 {name=l68 lab=vbn}
C {devices/lab_pin.sym} 740 860 0 0 {name=l69 lab=p1_b}
C {devices/lab_pin.sym} 940 860 0 1 {name=l70 lab=p1}
C {devices/lab_pin.sym} 780 860 0 1 {name=l71 lab=vdda}
C {devices/lab_pin.sym} 900 860 0 0 {name=l72 lab=vss}
C {devices/lab_wire.sym} 1160 830 0 0 {name=l73 lab=cmfb}
C {devices/lab_pin.sym} 1060 860 0 0 {name=l74 lab=p2_b}
C {devices/lab_pin.sym} 1260 860 0 1 {name=l75 lab=p2}
C {devices/lab_pin.sym} 1100 860 0 1 {name=l76 lab=vdda}
C {devices/lab_pin.sym} 1220 860 0 0 {name=l77 lab=vss}
C {devices/lab_wire.sym} 860 1130 2 0 {name=l78 lab=vcm}
C {devices/lab_pin.sym} 760 1100 0 0 {name=l79 lab=p1}
C {devices/lab_pin.sym} 960 1100 0 1 {name=l80 lab=p1_b}
C {devices/lab_pin.sym} 800 1100 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l82 lab=vdda}
C {devices/lab_wire.sym} 1160 1130 2 0 {name=l83 lab=outn}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l84 lab=p2}
C {devices/lab_pin.sym} 1260 1100 0 1 {name=l85 lab=p2_b}
C {devices/lab_pin.sym} 1100 1100 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l87 lab=vdda}
C {devices/lab_wire.sym} 1000 920 0 0 {name=l88 lab=ran_g}
C {devices/lab_wire.sym} 1000 1040 0 0 {name=l89 lab=ran_o}
C {devices/lab_wire.sym} 1480 830 0 0 {name=l90 lab=vbn}
C {devices/lab_pin.sym} 1380 860 0 0 {name=l91 lab=p2_b}
C {devices/lab_pin.sym} 1580 860 0 1 {name=l92 lab=p2}
C {devices/lab_pin.sym} 1420 860 0 1 {name=l93 lab=vdda}
C {devices/lab_pin.sym} 1540 860 0 0 {name=l94 lab=vss}
C {devices/lab_wire.sym} 1800 830 0 0 {name=l95 lab=cmfb}
C {devices/lab_pin.sym} 1700 860 0 0 {name=l96 lab=p1_b}
C {devices/lab_pin.sym} 1900 860 0 1 {name=l97 lab=p1}
C {devices/lab_pin.sym} 1740 860 0 1 {name=l98 lab=vdda}
C {devices/lab_pin.sym} 1860 860 0 0 {name=l99 lab=vss}
C {devices/lab_wire.sym} 1500 1130 2 0 {name=l100 lab=vcm}
C {devices/lab_pin.sym} 1400 1100 0 0 {name=l101 lab=p2}
C {devices/lab_pin.sym} 1600 1100 0 1 {name=l102 lab=p2_b}
C {devices/lab_pin.sym} 1440 1100 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1560 1100 0 0 {name=l104 lab=vdda}
C {devices/lab_wire.sym} 1800 1130 2 0 {name=l105 lab=outp}
C {devices/lab_pin.sym} 1700 1100 0 0 {name=l106 lab=p1}
C {devices/lab_pin.sym} 1900 1100 0 1 {name=l107 lab=p1_b}
C {devices/lab_pin.sym} 1740 1100 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 1860 1100 0 0 {name=l109 lab=vdda}
C {devices/lab_wire.sym} 1640 920 0 0 {name=l110 lab=rbp_g}
C {devices/lab_wire.sym} 1640 1040 0 0 {name=l111 lab=rbp_o}
C {devices/lab_wire.sym} 2120 830 0 0 {name=l112 lab=vbn}
C {devices/lab_pin.sym} 2020 860 0 0 {name=l113 lab=p2_b}
C {devices/lab_pin.sym} 2220 860 0 1 {name=l114 lab=p2}
C {devices/lab_pin.sym} 2060 860 0 1 {name=l115 lab=vdda}
C {devices/lab_pin.sym} 2180 860 0 0 {name=l116 lab=vss}
C {devices/lab_wire.sym} 2440 830 0 0 {name=l117 lab=cmfb}
C {devices/lab_pin.sym} 2340 860 0 0 {name=l118 lab=p1_b}
C {devices/lab_pin.sym} 2540 860 0 1 {name=l119 lab=p1}
C {devices/lab_pin.sym} 2380 860 0 1 {name=l120 lab=vdda}
C {devices/lab_pin.sym} 2500 860 0 0 {name=l121 lab=vss}
C {devices/lab_wire.sym} 2140 1130 2 0 {name=l122 lab=vcm}
C {devices/lab_pin.sym} 2040 1100 0 0 {name=l123 lab=p2}
C {devices/lab_pin.sym} 2240 1100 0 1 {name=l124 lab=p2_b}
C {devices/lab_pin.sym} 2080 1100 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 2200 1100 0 0 {name=l126 lab=vdda}
C {devices/lab_wire.sym} 2440 1130 2 0 {name=l127 lab=outn}
C {devices/lab_pin.sym} 2340 1100 0 0 {name=l128 lab=p1}
C {devices/lab_pin.sym} 2540 1100 0 1 {name=l129 lab=p1_b}
C {devices/lab_pin.sym} 2380 1100 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 2500 1100 0 0 {name=l131 lab=vdda}
C {devices/lab_wire.sym} 2280 920 0 0 {name=l132 lab=rbn_g}
C {devices/lab_wire.sym} 2280 1040 0 0 {name=l133 lab=rbn_o}
N 80 0 80 -60 {lab=ib}
N 80 -60 320 -60 {lab=ib}
N 320 -60 560 -60 {lab=ib}
N 320 -60 320 0 {lab=ib}
N 560 -60 560 0 {lab=ib}
N 80 0 80 60 {lab=ib}
N 80 60 120 60 {lab=ib}
N 120 30 120 60 {lab=ib}
N 120 60 120 120 {lab=ib}
N 360 30 360 150 {lab=vbn}
N 360 150 360 210 {lab=vbn}
N 320 240 320 150 {lab=vbn}
N 320 150 360 150 {lab=vbn}
N 320 240 320 320 {lab=vbn}
N 320 320 800 320 {lab=vbn}
N 800 320 800 240 {lab=vbn}
N 600 30 600 150 {lab=vbnc}
N 600 150 600 210 {lab=vbnc}
N 560 240 560 150 {lab=vbnc}
N 560 150 600 150 {lab=vbnc}
N 840 30 840 90 {lab=vbpc}
N 840 90 840 210 {lab=vbpc}
N 800 0 800 90 {lab=vbpc}
N 800 90 840 90 {lab=vbpc}
N 1440 30 1440 90 {lab=fp}
N 1440 90 1440 170 {lab=fp}
N 1440 90 1720 90 {lab=fp}
N 1720 90 1720 170 {lab=fp}
N 1440 230 1440 280 {lab=outp}
N 1440 280 1440 300 {lab=outp}
N 1440 300 1440 370 {lab=outp}
N 1440 280 1340 280 {lab=outp}
N 1440 300 1560 300 {lab=outp}
N 1560 300 1560 390 {lab=outp}
N 1560 450 1560 540 {lab=cmfb}
N 1440 430 1440 470 {lab=np}
N 1440 470 1440 510 {lab=np}
N 1640 200 1680 200 {lab=inn}
N 2160 30 2160 90 {lab=fn}
N 2160 90 2160 170 {lab=fn}
N 2160 90 1880 90 {lab=fn}
N 1880 90 1880 170 {lab=fn}
N 2160 230 2160 280 {lab=outn}
N 2160 280 2160 300 {lab=outn}
N 2160 300 2160 370 {lab=outn}
N 2160 280 2260 280 {lab=outn}
N 2160 300 2040 300 {lab=outn}
N 2040 300 2040 390 {lab=outn}
N 2040 450 2040 540 {lab=cmfb}
N 2160 430 2160 470 {lab=nn}
N 2160 470 2160 510 {lab=nn}
N 1960 200 1920 200 {lab=inp}
N 1480 0 1800 0 {lab=ib}
N 1800 0 2120 0 {lab=ib}
N 1720 230 1720 270 {lab=tail}
N 1720 270 1800 270 {lab=tail}
N 1800 270 1880 270 {lab=tail}
N 1880 270 1880 230 {lab=tail}
N 1800 270 1800 310 {lab=tail}
N 1480 540 1560 540 {lab=cmfb}
N 1560 540 1800 540 {lab=cmfb}
N 1800 540 2040 540 {lab=cmfb}
N 2040 540 2120 540 {lab=cmfb}
N 140 890 260 890 {lab=rap_g}
N 140 830 200 830 {lab=vbn}
N 200 830 260 830 {lab=vbn}
N 460 890 580 890 {lab=rap_g}
N 460 830 520 830 {lab=cmfb}
N 520 830 580 830 {lab=cmfb}
N 160 1070 280 1070 {lab=rap_o}
N 160 1130 220 1130 {lab=vcm}
N 220 1130 280 1130 {lab=vcm}
N 460 1070 580 1070 {lab=rap_o}
N 460 1130 520 1130 {lab=outp}
N 520 1130 580 1130 {lab=outp}
N 260 890 260 920 {lab=rap_g}
N 260 920 360 920 {lab=rap_g}
N 360 920 360 950 {lab=rap_g}
N 460 890 460 920 {lab=rap_g}
N 460 920 360 920 {lab=rap_g}
N 280 1070 280 1040 {lab=rap_o}
N 280 1040 360 1040 {lab=rap_o}
N 360 1040 360 1010 {lab=rap_o}
N 460 1070 460 1040 {lab=rap_o}
N 460 1040 360 1040 {lab=rap_o}
N 780 890 900 890 {lab=ran_g}
N 780 830 840 830 {lab=vbn}
N 840 830 900 830 {lab=vbn}
N 1100 890 1220 890 {lab=ran_g}
N 1100 830 1160 830 {lab=cmfb}
N 1160 830 1220 830 {lab=cmfb}
N 800 1070 920 1070 {lab=ran_o}
N 800 1130 860 1130 {lab=vcm}
N 860 1130 920 1130 {lab=vcm}
N 1100 1070 1220 1070 {lab=ran_o}
N 1100 1130 1160 1130 {lab=outn}
N 1160 1130 1220 1130 {lab=outn}
N 900 890 900 920 {lab=ran_g}
N 900 920 1000 920 {lab=ran_g}
N 1000 920 1000 950 {lab=ran_g}
N 1100 890 1100 920 {lab=ran_g}
N 1100 920 1000 920 {lab=ran_g}
N 920 1070 920 1040 {lab=ran_o}
N 920 1040 1000 1040 {lab=ran_o}
N 1000 1040 1000 1010 {lab=ran_o}
N 1100 1070 1100 1040 {lab=ran_o}
N 1100 1040 1000 1040 {lab=ran_o}
N 1420 890 1540 890 {lab=rbp_g}
N 1420 830 1480 830 {lab=vbn}
N 1480 830 1540 830 {lab=vbn}
N 1740 890 1860 890 {lab=rbp_g}
N 1740 830 1800 830 {lab=cmfb}
N 1800 830 1860 830 {lab=cmfb}
N 1440 1070 1560 1070 {lab=rbp_o}
N 1440 1130 1500 1130 {lab=vcm}
N 1500 1130 1560 1130 {lab=vcm}
N 1740 1070 1860 1070 {lab=rbp_o}
N 1740 1130 1800 1130 {lab=outp}
N 1800 1130 1860 1130 {lab=outp}
N 1540 890 1540 920 {lab=rbp_g}
N 1540 920 1640 920 {lab=rbp_g}
N 1640 920 1640 950 {lab=rbp_g}
N 1740 890 1740 920 {lab=rbp_g}
N 1740 920 1640 920 {lab=rbp_g}
N 1560 1070 1560 1040 {lab=rbp_o}
N 1560 1040 1640 1040 {lab=rbp_o}
N 1640 1040 1640 1010 {lab=rbp_o}
N 1740 1070 1740 1040 {lab=rbp_o}
N 1740 1040 1640 1040 {lab=rbp_o}
N 2060 890 2180 890 {lab=rbn_g}
N 2060 830 2120 830 {lab=vbn}
N 2120 830 2180 830 {lab=vbn}
N 2380 890 2500 890 {lab=rbn_g}
N 2380 830 2440 830 {lab=cmfb}
N 2440 830 2500 830 {lab=cmfb}
N 2080 1070 2200 1070 {lab=rbn_o}
N 2080 1130 2140 1130 {lab=vcm}
N 2140 1130 2200 1130 {lab=vcm}
N 2380 1070 2500 1070 {lab=rbn_o}
N 2380 1130 2440 1130 {lab=outn}
N 2440 1130 2500 1130 {lab=outn}
N 2180 890 2180 920 {lab=rbn_g}
N 2180 920 2280 920 {lab=rbn_g}
N 2280 920 2280 950 {lab=rbn_g}
N 2380 890 2380 920 {lab=rbn_g}
N 2380 920 2280 920 {lab=rbn_g}
N 2200 1070 2200 1040 {lab=rbn_o}
N 2200 1040 2280 1040 {lab=rbn_o}
N 2280 1040 2280 1010 {lab=rbn_o}
N 2380 1070 2380 1040 {lab=rbn_o}
N 2380 1040 2280 1040 {lab=rbn_o}
T {bias} 60 -170 0 0 0.4 0.4 {}
T {folded cascode, nmos input pair} 1420 -170 0 0 0.4 0.4 {}
T {switched-capacitor CMFB} 100 710 0 0 0.4 0.4 {}
T {set a holds vcm against vbn in p1 and sits between the output and cmfb in p2, set b in the opposite phases} 100 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1400 0 0 {name=CRapz model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 1370 3 0 {name=l200 lab=rap_g}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 1520 0 0 {name=MNapz1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1520 2 0 {name=MPapz1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_wire.sym} 220 1550 2 0 {name=l201 lab=vss}
C {devices/lab_pin.sym} 120 1520 0 0 {name=l202 lab=p1}
C {devices/lab_pin.sym} 320 1520 0 1 {name=l203 lab=p1_b}
C {devices/lab_pin.sym} 160 1520 0 1 {name=l204 lab=vss}
C {devices/lab_pin.sym} 280 1520 0 0 {name=l205 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 1520 0 0 {name=MNapz3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1520 2 0 {name=MPapz3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_wire.sym} 520 1550 2 0 {name=l206 lab=outp}
C {devices/lab_pin.sym} 420 1520 0 0 {name=l207 lab=p2}
C {devices/lab_pin.sym} 620 1520 0 1 {name=l208 lab=p2_b}
C {devices/lab_pin.sym} 460 1520 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} 580 1520 0 0 {name=l210 lab=vdda}
C {devices/lab_wire.sym} 360 1460 0 0 {name=l211 lab=rapz_o}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1400 0 0 {name=CRanz model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1370 3 0 {name=l212 lab=ran_g}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1520 0 0 {name=MNanz1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1520 2 0 {name=MPanz1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_wire.sym} 860 1550 2 0 {name=l213 lab=vss}
C {devices/lab_pin.sym} 760 1520 0 0 {name=l214 lab=p1}
C {devices/lab_pin.sym} 960 1520 0 1 {name=l215 lab=p1_b}
C {devices/lab_pin.sym} 800 1520 0 1 {name=l216 lab=vss}
C {devices/lab_pin.sym} 920 1520 0 0 {name=l217 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 1520 0 0 {name=MNanz3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1520 2 0 {name=MPanz3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_wire.sym} 1160 1550 2 0 {name=l218 lab=outn}
C {devices/lab_pin.sym} 1060 1520 0 0 {name=l219 lab=p2}
C {devices/lab_pin.sym} 1260 1520 0 1 {name=l220 lab=p2_b}
C {devices/lab_pin.sym} 1100 1520 0 1 {name=l221 lab=vss}
C {devices/lab_pin.sym} 1220 1520 0 0 {name=l222 lab=vdda}
C {devices/lab_wire.sym} 1000 1460 0 0 {name=l223 lab=ranz_o}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1400 0 0 {name=CRbpz model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 1370 3 0 {name=l224 lab=rbp_g}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 1520 0 0 {name=MNbpz1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 1520 2 0 {name=MPbpz1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_wire.sym} 1500 1550 2 0 {name=l225 lab=vss}
C {devices/lab_pin.sym} 1400 1520 0 0 {name=l226 lab=p2}
C {devices/lab_pin.sym} 1600 1520 0 1 {name=l227 lab=p2_b}
C {devices/lab_pin.sym} 1440 1520 0 1 {name=l228 lab=vss}
C {devices/lab_pin.sym} 1560 1520 0 0 {name=l229 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 1520 0 0 {name=MNbpz3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1520 2 0 {name=MPbpz3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_wire.sym} 1800 1550 2 0 {name=l230 lab=outp}
C {devices/lab_pin.sym} 1700 1520 0 0 {name=l231 lab=p1}
C {devices/lab_pin.sym} 1900 1520 0 1 {name=l232 lab=p1_b}
C {devices/lab_pin.sym} 1740 1520 0 1 {name=l233 lab=vss}
C {devices/lab_pin.sym} 1860 1520 0 0 {name=l234 lab=vdda}
C {devices/lab_wire.sym} 1640 1460 0 0 {name=l235 lab=rbpz_o}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 1400 0 0 {name=CRbnz model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 1370 3 0 {name=l236 lab=rbn_g}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2060 1520 0 0 {name=MNbnz1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 1520 2 0 {name=MPbnz1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_wire.sym} 2140 1550 2 0 {name=l237 lab=vss}
C {devices/lab_pin.sym} 2040 1520 0 0 {name=l238 lab=p2}
C {devices/lab_pin.sym} 2240 1520 0 1 {name=l239 lab=p2_b}
C {devices/lab_pin.sym} 2080 1520 0 1 {name=l240 lab=vss}
C {devices/lab_pin.sym} 2200 1520 0 0 {name=l241 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 1520 0 0 {name=MNbnz3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 1520 2 0 {name=MPbnz3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_wire.sym} 2440 1550 2 0 {name=l242 lab=outn}
C {devices/lab_pin.sym} 2340 1520 0 0 {name=l243 lab=p1}
C {devices/lab_pin.sym} 2540 1520 0 1 {name=l244 lab=p1_b}
C {devices/lab_pin.sym} 2380 1520 0 1 {name=l245 lab=vss}
C {devices/lab_pin.sym} 2500 1520 0 0 {name=l246 lab=vdda}
C {devices/lab_wire.sym} 2280 1460 0 0 {name=l247 lab=rbnz_o}
N 160 1490 280 1490 {lab=rapz_o}
N 160 1550 220 1550 {lab=vss}
N 220 1550 280 1550 {lab=vss}
N 460 1490 580 1490 {lab=rapz_o}
N 460 1550 520 1550 {lab=outp}
N 520 1550 580 1550 {lab=outp}
N 280 1490 280 1460 {lab=rapz_o}
N 280 1460 360 1460 {lab=rapz_o}
N 360 1460 360 1430 {lab=rapz_o}
N 460 1490 460 1460 {lab=rapz_o}
N 460 1460 360 1460 {lab=rapz_o}
N 800 1490 920 1490 {lab=ranz_o}
N 800 1550 860 1550 {lab=vss}
N 860 1550 920 1550 {lab=vss}
N 1100 1490 1220 1490 {lab=ranz_o}
N 1100 1550 1160 1550 {lab=outn}
N 1160 1550 1220 1550 {lab=outn}
N 920 1490 920 1460 {lab=ranz_o}
N 920 1460 1000 1460 {lab=ranz_o}
N 1000 1460 1000 1430 {lab=ranz_o}
N 1100 1490 1100 1460 {lab=ranz_o}
N 1100 1460 1000 1460 {lab=ranz_o}
N 1440 1490 1560 1490 {lab=rbpz_o}
N 1440 1550 1500 1550 {lab=vss}
N 1500 1550 1560 1550 {lab=vss}
N 1740 1490 1860 1490 {lab=rbpz_o}
N 1740 1550 1800 1550 {lab=outp}
N 1800 1550 1860 1550 {lab=outp}
N 1560 1490 1560 1460 {lab=rbpz_o}
N 1560 1460 1640 1460 {lab=rbpz_o}
N 1640 1460 1640 1430 {lab=rbpz_o}
N 1740 1490 1740 1460 {lab=rbpz_o}
N 1740 1460 1640 1460 {lab=rbpz_o}
N 2080 1490 2200 1490 {lab=rbnz_o}
N 2080 1550 2140 1550 {lab=vss}
N 2140 1550 2200 1550 {lab=vss}
N 2380 1490 2500 1490 {lab=rbnz_o}
N 2380 1550 2440 1550 {lab=outn}
N 2440 1550 2500 1550 {lab=outn}
N 2200 1490 2200 1460 {lab=rbnz_o}
N 2200 1460 2280 1460 {lab=rbnz_o}
N 2280 1460 2280 1430 {lab=rbnz_o}
N 2380 1490 2380 1460 {lab=rbnz_o}
N 2380 1460 2280 1460 {lab=rbnz_o}
T {vss share of the refresh charge puts the outputs at 0.79 vcm, for pmos headroom at 1.62 V} 100 1300 0 0 0.3 0.3 {}
T {one fifth of the refresh cap} 380 1390 0 0 0.2 0.2 {}
