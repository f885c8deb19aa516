v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 120 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=ib}
C {devices/ipin.sym} -400 160 0 0 {name=p9 lab=p1}
C {devices/ipin.sym} -400 180 0 0 {name=p10 lab=p1_b}
C {devices/ipin.sym} -400 200 0 0 {name=p11 lab=p2}
C {devices/ipin.sym} -400 220 0 0 {name=p12 lab=p2_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB W=10 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {reference diode, 10 uA from bias_gen} 50 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MBN W=10 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 lab=vbn}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=vdda}
T {one unit, 10 uA} 370 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNB W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {tail and sink reference} 690 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MBNC W=10 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 lab=vbnc}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=vdda}
T {one unit, 10 uA} 1010 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MNBC W=1 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=vbnc}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=vbnc}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
T {narrow diode keeps sinks in saturation} 1330 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNBP W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=vbpc}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {one unit, 10 uA} 1650 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=MPBC W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 250 0 1 {name=l25 lab=vbpc}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=vbpc}
C {devices/lab_pin.sym} 20 190 0 1 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 lab=vdda}
T {diode sets the top-source margin against the swing} 50 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=MT W=40 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 190 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 300 220 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 340 250 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 340 220 0 1 {name=l32 lab=vss}
T {tail, 80 uA sets the slew rate} 370 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 220 0 0 {name=MI1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 190 0 1 {name=l33 lab=fn}
C {devices/lab_pin.sym} 620 220 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 660 250 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 660 220 0 1 {name=l36 lab=vss}
T {input pair, narrow to keep the phase 2 margin} 690 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 220 0 0 {name=MI2 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 190 0 1 {name=l37 lab=fp}
C {devices/lab_pin.sym} 940 220 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 980 250 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 980 220 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 220 0 0 {name=MS1 W=90 L=1 nf=18 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l41 lab=fp}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l42 lab=ib}
C {devices/lab_pin.sym} 1300 190 0 1 {name=l43 lab=vdda}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l44 lab=vdda}
T {top sources, above the tail for slewing} 1330 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 220 0 0 {name=MS2 W=90 L=1 nf=18 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l45 lab=fn}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l46 lab=ib}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=MC1 W=36 L=0.75 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 470 0 1 {name=l49 lab=outp}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=vbpc}
C {devices/lab_pin.sym} 20 410 0 1 {name=l51 lab=fp}
C {devices/lab_pin.sym} 20 440 0 1 {name=l52 lab=vdda}
T {pmos cascodes, 0.75 um, low Vdsat for the swing} 50 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 440 0 0 {name=MC2 W=36 L=0.75 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 470 0 1 {name=l53 lab=outn}
C {devices/lab_pin.sym} 300 440 0 0 {name=l54 lab=vbpc}
C {devices/lab_pin.sym} 340 410 0 1 {name=l55 lab=fn}
C {devices/lab_pin.sym} 340 440 0 1 {name=l56 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=MC3 W=10 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 410 0 1 {name=l57 lab=outp}
C {devices/lab_pin.sym} 620 440 0 0 {name=l58 lab=vbnc}
C {devices/lab_pin.sym} 660 470 0 1 {name=l59 lab=np}
C {devices/lab_pin.sym} 660 440 0 1 {name=l60 lab=vss}
T {nmos cascodes, 0.5 um is enough} 690 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 440 0 0 {name=MC4 W=10 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 410 0 1 {name=l61 lab=outn}
C {devices/lab_pin.sym} 940 440 0 0 {name=l62 lab=vbnc}
C {devices/lab_pin.sym} 980 470 0 1 {name=l63 lab=nn}
C {devices/lab_pin.sym} 980 440 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=MK1 W=35 L=2 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l65 lab=np}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l66 lab=cmfb}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l68 lab=vss}
T {sinks, gate from CMFB, 2 um for gain} 1330 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MK2 W=35 L=2 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 410 0 1 {name=l69 lab=nn}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l70 lab=cmfb}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 660 0 0 {name=CS1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 630 0 1 {name=l73 lab=cmfb}
C {devices/lab_pin.sym} 0 690 0 1 {name=l74 lab=outp}
T {CM sense, large against the sink gates} 50 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 660 0 0 {name=CS2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 1 {name=l75 lab=cmfb}
C {devices/lab_pin.sym} 320 690 0 1 {name=l76 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 660 0 0 {name=CRap model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 630 0 1 {name=l77 lab=rap_g}
C {devices/lab_pin.sym} 640 690 0 1 {name=l78 lab=rap_o}
T {CM refresh, half the sense cap} 690 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 660 0 0 {name=MNap1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 630 0 1 {name=l79 lab=rap_o}
C {devices/lab_pin.sym} 940 660 0 0 {name=l80 lab=p1}
C {devices/lab_pin.sym} 980 690 0 1 {name=l81 lab=vcm}
C {devices/lab_pin.sym} 980 660 0 1 {name=l82 lab=vss}
T {1 um TG, pole far above the CM loop} 1010 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 660 0 0 {name=MPap1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l83 lab=rap_o}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l84 lab=p1_b}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l85 lab=vcm}
C {devices/lab_pin.sym} 1300 660 0 1 {name=l86 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 660 0 0 {name=MNap2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l87 lab=rap_g}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l88 lab=p1}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l89 lab=vbn}
C {devices/lab_pin.sym} 1620 660 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=MPap2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 910 0 1 {name=l91 lab=rap_g}
C {devices/lab_pin.sym} -20 880 0 0 {name=l92 lab=p1_b}
C {devices/lab_pin.sym} 20 850 0 1 {name=l93 lab=vbn}
C {devices/lab_pin.sym} 20 880 0 1 {name=l94 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 880 0 0 {name=MNap3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 850 0 1 {name=l95 lab=rap_o}
C {devices/lab_pin.sym} 300 880 0 0 {name=l96 lab=p2}
C {devices/lab_pin.sym} 340 910 0 1 {name=l97 lab=outp}
C {devices/lab_pin.sym} 340 880 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 880 0 0 {name=MPap3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 910 0 1 {name=l99 lab=rap_o}
C {devices/lab_pin.sym} 620 880 0 0 {name=l100 lab=p2_b}
C {devices/lab_pin.sym} 660 850 0 1 {name=l101 lab=outp}
C {devices/lab_pin.sym} 660 880 0 1 {name=l102 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 880 0 0 {name=MNap4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 850 0 1 {name=l103 lab=rap_g}
C {devices/lab_pin.sym} 940 880 0 0 {name=l104 lab=p2}
C {devices/lab_pin.sym} 980 910 0 1 {name=l105 lab=cmfb}
C {devices/lab_pin.sym} 980 880 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 880 0 0 {name=MPap4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 910 0 1 {name=l107 lab=rap_g}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l108 lab=p2_b}
C {devices/lab_pin.sym} 1300 850 0 1 {name=l109 lab=cmfb}
C {devices/lab_pin.sym} 1300 880 0 1 {name=l110 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 880 0 0 {name=CRan model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 850 0 1 {name=l111 lab=ran_g}
C {devices/lab_pin.sym} 1600 910 0 1 {name=l112 lab=ran_o}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=MNan1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l113 lab=ran_o}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l114 lab=p1}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l115 lab=vcm}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1100 0 0 {name=MPan1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1130 0 1 {name=l117 lab=ran_o}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l118 lab=p1_b}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l119 lab=vcm}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l120 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1100 0 0 {name=MNan2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l121 lab=ran_g}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l122 lab=p1}
C {devices/lab_pin.sym} 660 1130 0 1 {name=l123 lab=vbn}
C {devices/lab_pin.sym} 660 1100 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1100 0 0 {name=MPan2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1130 0 1 {name=l125 lab=ran_g}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l126 lab=p1_b}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l127 lab=vbn}
C {devices/lab_pin.sym} 980 1100 0 1 {name=l128 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 1100 0 0 {name=MNan3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l129 lab=ran_o}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l130 lab=p2}
C {devices/lab_pin.sym} 1300 1130 0 1 {name=l131 lab=outn}
C {devices/lab_pin.sym} 1300 1100 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1100 0 0 {name=MPan3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l133 lab=ran_o}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l134 lab=p2_b}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l135 lab=outn}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l136 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1320 0 0 {name=MNan4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l137 lab=ran_g}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l138 lab=p2}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l139 lab=cmfb}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1320 0 0 {name=MPan4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1350 0 1 {name=l141 lab=ran_g}
C {devices/lab_pin.sym} 300 1320 0 0 {name=l142 lab=p2_b}
C {devices/lab_pin.sym} 340 1290 0 1 {name=l143 lab=cmfb}
C {devices/lab_pin.sym} 340 1320 0 1 {name=l144 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1320 0 0 {name=CRbp model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 1290 0 1 {name=l145 lab=rbp_g}
C {devices/lab_pin.sym} 640 1350 0 1 {name=l146 lab=rbp_o}
T {CM refresh, half the sense cap} 690 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1320 0 0 {name=MNbp1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1290 0 1 {name=l147 lab=rbp_o}
C {devices/lab_pin.sym} 940 1320 0 0 {name=l148 lab=p2}
C {devices/lab_pin.sym} 980 1350 0 1 {name=l149 lab=vcm}
C {devices/lab_pin.sym} 980 1320 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1320 0 0 {name=MPbp1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 1350 0 1 {name=l151 lab=rbp_o}
C {devices/lab_pin.sym} 1260 1320 0 0 {name=l152 lab=p2_b}
C {devices/lab_pin.sym} 1300 1290 0 1 {name=l153 lab=vcm}
C {devices/lab_pin.sym} 1300 1320 0 1 {name=l154 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1320 0 0 {name=MNbp2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1290 0 1 {name=l155 lab=rbp_g}
C {devices/lab_pin.sym} 1580 1320 0 0 {name=l156 lab=p2}
C {devices/lab_pin.sym} 1620 1350 0 1 {name=l157 lab=vbn}
C {devices/lab_pin.sym} 1620 1320 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1540 0 0 {name=MPbp2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l159 lab=rbp_g}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l160 lab=p2_b}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l161 lab=vbn}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l162 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1540 0 0 {name=MNbp3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1510 0 1 {name=l163 lab=rbp_o}
C {devices/lab_pin.sym} 300 1540 0 0 {name=l164 lab=p1}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l165 lab=outp}
C {devices/lab_pin.sym} 340 1540 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1540 0 0 {name=MPbp3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l167 lab=rbp_o}
C {devices/lab_pin.sym} 620 1540 0 0 {name=l168 lab=p1_b}
C {devices/lab_pin.sym} 660 1510 0 1 {name=l169 lab=outp}
C {devices/lab_pin.sym} 660 1540 0 1 {name=l170 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1540 0 0 {name=MNbp4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1510 0 1 {name=l171 lab=rbp_g}
C {devices/lab_pin.sym} 940 1540 0 0 {name=l172 lab=p1}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l173 lab=cmfb}
C {devices/lab_pin.sym} 980 1540 0 1 {name=l174 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1540 0 0 {name=MPbp4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l175 lab=rbp_g}
C {devices/lab_pin.sym} 1260 1540 0 0 {name=l176 lab=p1_b}
C {devices/lab_pin.sym} 1300 1510 0 1 {name=l177 lab=cmfb}
C {devices/lab_pin.sym} 1300 1540 0 1 {name=l178 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1540 0 0 {name=CRbn model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1510 0 1 {name=l179 lab=rbn_g}
C {devices/lab_pin.sym} 1600 1570 0 1 {name=l180 lab=rbn_o}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1760 0 0 {name=MNbn1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l181 lab=rbn_o}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l182 lab=p2}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l183 lab=vcm}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1760 0 0 {name=MPbn1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1790 0 1 {name=l185 lab=rbn_o}
C {devices/lab_pin.sym} 300 1760 0 0 {name=l186 lab=p2_b}
C {devices/lab_pin.sym} 340 1730 0 1 {name=l187 lab=vcm}
C {devices/lab_pin.sym} 340 1760 0 1 {name=l188 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1760 0 0 {name=MNbn2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1730 0 1 {name=l189 lab=rbn_g}
C {devices/lab_pin.sym} 620 1760 0 0 {name=l190 lab=p2}
C {devices/lab_pin.sym} 660 1790 0 1 {name=l191 lab=vbn}
C {devices/lab_pin.sym} 660 1760 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1760 0 0 {name=MPbn2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1790 0 1 {name=l193 lab=rbn_g}
C {devices/lab_pin.sym} 940 1760 0 0 {name=l194 lab=p2_b}
C {devices/lab_pin.sym} 980 1730 0 1 {name=l195 lab=vbn}
C {devices/lab_pin.sym} 980 1760 0 1 {name=l196 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 1760 0 0 {name=MNbn3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 1730 0 1 {name=l197 lab=rbn_o}
C {devices/lab_pin.sym} 1260 1760 0 0 {name=l198 lab=p1}
C {devices/lab_pin.sym} 1300 1790 0 1 {name=l199 lab=outn}
C {devices/lab_pin.sym} 1300 1760 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1760 0 0 {name=MPbn3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1790 0 1 {name=l201 lab=rbn_o}
C {devices/lab_pin.sym} 1580 1760 0 0 {name=l202 lab=p1_b}
C {devices/lab_pin.sym} 1620 1730 0 1 {name=l203 lab=outn}
C {devices/lab_pin.sym} 1620 1760 0 1 {name=l204 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1980 0 0 {name=MNbn4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l205 lab=rbn_g}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l206 lab=p1}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l207 lab=cmfb}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1980 0 0 {name=MPbn4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 2010 0 1 {name=l209 lab=rbn_g}
C {devices/lab_pin.sym} 300 1980 0 0 {name=l210 lab=p1_b}
C {devices/lab_pin.sym} 340 1950 0 1 {name=l211 lab=cmfb}
C {devices/lab_pin.sym} 340 1980 0 1 {name=l212 lab=vdda}
