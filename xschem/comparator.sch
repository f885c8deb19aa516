v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -780 0 0 {name=p2 lab=vccd}
C {devices/iopin.sym} -400 -760 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -400 -740 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 -720 0 0 {name=p5 lab=inn}
C {devices/ipin.sym} -400 -700 0 0 {name=p6 lab=refp}
C {devices/ipin.sym} -400 -680 0 0 {name=p7 lab=refn}
C {devices/ipin.sym} -400 -660 0 0 {name=p8 lab=lat}
C {devices/ipin.sym} -400 -640 0 0 {name=p9 lab=lat_b}
C {devices/ipin.sym} -400 -620 0 0 {name=p10 lab=rst_n}
C {devices/opin.sym} -400 -600 0 0 {name=p11 lab=q}
C {devices/opin.sym} -400 -580 0 0 {name=p12 lab=q_b}
T {Dynamic latch with a signal pair and a threshold pair sharing one tail} -400 -900 0 0 0.4 0.4 {}
T {lat_b is not used by this latch and stays a port for the quantizer wiring} -400 -860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MINP W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=drain_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {inputs: Pelgrom area for about 10 mV, under 10 fF each} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MREFN W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=drain_n}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=refn}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MINN W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=drain_p}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MREFP W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=drain_p}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=refp}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MTAIL W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 120 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 280 150 0 0 {name=l18 lab=lat}
C {devices/lab_pin.sym} 320 180 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 150 0 1 {name=l20 lab=vss}
T {tail switch} 360 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MLN W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l21 lab=latch_n}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l22 lab=latch_p}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l23 lab=drain_n}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l24 lab=vss}
T {latch pair long enough that its mismatch stays under the inputs'} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MLP W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l25 lab=latch_p}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l26 lab=latch_n}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l27 lab=drain_p}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -350 0 0 {name=MPN W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l29 lab=latch_n}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l30 lab=latch_p}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l32 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 -350 0 0 {name=MPP W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l33 lab=latch_p}
C {devices/lab_pin.sym} 380 -350 0 0 {name=l34 lab=latch_n}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 -350 0 0 {name=MR0 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l37 lab=latch_n}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l38 lab=lat}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l40 lab=vdda}
T {precharge} 860 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -350 0 0 {name=MR1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -320 0 1 {name=l41 lab=latch_p}
C {devices/lab_pin.sym} 940 -350 0 0 {name=l42 lab=lat}
C {devices/lab_pin.sym} 980 -380 0 1 {name=l43 lab=vdda}
C {devices/lab_pin.sym} 980 -350 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -350 0 0 {name=MR2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 -320 0 1 {name=l45 lab=drain_n}
C {devices/lab_pin.sym} 1100 -350 0 0 {name=l46 lab=lat}
C {devices/lab_pin.sym} 1140 -380 0 1 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 1140 -350 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -350 0 0 {name=MR3 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 -320 0 1 {name=l49 lab=drain_p}
C {devices/lab_pin.sym} 1260 -350 0 0 {name=l50 lab=lat}
C {devices/lab_pin.sym} 1300 -380 0 1 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 1300 -350 0 1 {name=l52 lab=vdda}
C {sky130_stdcells/inv_1.sym} 0 400 0 0 {name=xset VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 400 0 0 {name=l53 lab=latch_n}
C {devices/lab_pin.sym} 40 400 0 1 {name=l54 lab=set}
T {equal loads on both latch nodes} -40 330 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 500 0 0 {name=xclear VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 500 0 0 {name=l55 lab=latch_p}
C {devices/lab_pin.sym} 40 500 0 1 {name=l56 lab=clear}
C {sky130_stdcells/nor3b_1.sym} 300 400 0 0 {name=xq VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 360 0 0 {name=l57 lab=clear}
C {devices/lab_pin.sym} 240 400 0 0 {name=l58 lab=q_b}
C {devices/lab_pin.sym} 240 440 0 0 {name=l59 lab=rst_n}
C {devices/lab_pin.sym} 360 400 0 1 {name=l60 lab=q}
C {sky130_stdcells/nor2_1.sym} 300 600 0 0 {name=xqb VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 580 0 0 {name=l61 lab=set}
C {devices/lab_pin.sym} 240 620 0 0 {name=l62 lab=q}
C {devices/lab_pin.sym} 360 600 0 1 {name=l63 lab=q_b}
