v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -720 -480 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -720 -450 0 0 {name=p2 lab=vccd}
C {devices/iopin.sym} -720 -420 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -480 -40 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 480 -40 0 1 {name=p5 lab=inn}
C {devices/ipin.sym} -720 -390 0 0 {name=p6 lab=refp}
C {devices/ipin.sym} -720 -360 0 0 {name=p7 lab=refn}
C {devices/ipin.sym} -720 -330 0 0 {name=p8 lab=lat}
C {devices/ipin.sym} -720 -300 0 0 {name=p9 lab=lat_b}
C {devices/ipin.sym} 700 -190 0 0 {name=p10 lab=rst_n}
C {devices/opin.sym} 960 -230 0 0 {name=p11 lab=q}
C {devices/opin.sym} 960 -400 0 0 {name=p12 lab=q_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -40 0 0 {name=MINP W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -40 0 1 {name=l1 lab=vss}
T {inputs: Pelgrom area for about 10 mV, under 10 fF each} -520 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -40 0 0 {name=MREFN W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -220 -40 0 0 {name=l2 lab=refn}
C {devices/lab_pin.sym} -180 -40 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -40 0 1 {name=MINN W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -40 0 1 {name=MREFP W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l5 lab=refp}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 100 0 0 {name=MTAIL W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -40 100 0 0 {name=l7 lab=lat}
C {devices/lab_pin.sym} 0 130 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 0 100 0 1 {name=l9 lab=vss}
T {tail switch} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 -180 0 1 {name=MLN W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -180 0 0 {name=l10 lab=vss}
T {latch pair long enough that its mismatch stays under the inputs'} -290 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -180 0 0 {name=MLP W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -180 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -160 -300 0 1 {name=MPN W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l12 lab=vdda}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l13 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 160 -300 0 0 {name=MPP W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -330 0 1 {name=l14 lab=vdda}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l15 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} -420 -300 0 0 {name=MR0 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -440 -300 0 0 {name=l16 lab=lat}
C {devices/lab_pin.sym} -400 -330 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} -400 -300 0 1 {name=l18 lab=vdda}
T {precharge} -540 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 1 {name=MR1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -300 0 1 {name=l19 lab=lat}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l20 lab=vdda}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l21 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} -420 -180 0 0 {name=MR2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -440 -180 0 0 {name=l22 lab=lat}
C {devices/lab_pin.sym} -400 -210 0 1 {name=l23 lab=vdda}
C {devices/lab_pin.sym} -400 -180 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 420 -180 0 1 {name=MR3 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -180 0 1 {name=l25 lab=lat}
C {devices/lab_pin.sym} 400 -210 0 0 {name=l26 lab=vdda}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l27 lab=vdda}
C {sky130_stdcells/inv_1.sym} 620 -420 0 0 {name=xset VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
T {equal loads on both latch nodes} 540 -475 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 620 -270 0 0 {name=xclear VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nor3b_1.sym} 820 -230 0 0 {name=xq VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nor2_1.sym} 820 -400 0 0 {name=xqb VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
T {Dynamic latch with a signal pair and a threshold pair sharing one tail} -720 -640 0 0 0.4 0.4 {}
T {lat_b is not used by this latch and stays a port for the quantizer wiring} -720 -595 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -400 -250 0 0 {name=l28 lab=latch_n}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l29 lab=latch_p}
C {devices/lab_pin.sym} -400 -100 0 0 {name=l30 lab=drain_n}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l31 lab=drain_p}
C {devices/lab_pin.sym} 0 45 0 1 {name=l32 lab=tail}
C {devices/lab_pin.sym} 690 -420 0 1 {name=l33 lab=set}
C {devices/lab_pin.sym} 680 -270 0 1 {name=l34 lab=clear}
T {output SR latch} 540 -540 0 0 0.4 0.4 {}
N -180 -270 -180 -250 {lab=latch_n}
N -180 -250 -180 -210 {lab=latch_n}
N 180 -270 180 -230 {lab=latch_p}
N 180 -230 180 -210 {lab=latch_p}
N -140 -300 -140 -230 {lab=latch_p}
N -140 -230 -140 -180 {lab=latch_p}
N 140 -300 140 -250 {lab=latch_n}
N 140 -250 140 -180 {lab=latch_n}
N -180 -250 140 -250 {lab=latch_n}
N 180 -230 -140 -230 {lab=latch_p}
N -400 -270 -400 -250 {lab=latch_n}
N -400 -250 -180 -250 {lab=latch_n}
N 400 -270 400 -230 {lab=latch_p}
N 400 -230 180 -230 {lab=latch_p}
N -480 -40 -420 -40 {lab=inp}
N 420 -40 480 -40 {lab=inn}
N -180 -150 -180 -100 {lab=drain_n}
N -180 -100 -180 -70 {lab=drain_n}
N -380 -70 -380 -100 {lab=drain_n}
N -400 -150 -400 -100 {lab=drain_n}
N -400 -100 -380 -100 {lab=drain_n}
N -380 -100 -180 -100 {lab=drain_n}
N 180 -150 180 -100 {lab=drain_p}
N 180 -100 180 -70 {lab=drain_p}
N 380 -70 380 -100 {lab=drain_p}
N 400 -150 400 -100 {lab=drain_p}
N 400 -100 380 -100 {lab=drain_p}
N 380 -100 180 -100 {lab=drain_p}
N -380 -10 -380 20 {lab=tail}
N -180 -10 -180 20 {lab=tail}
N 180 -10 180 20 {lab=tail}
N 380 -10 380 20 {lab=tail}
N -380 20 -180 20 {lab=tail}
N -180 20 0 20 {lab=tail}
N 0 20 180 20 {lab=tail}
N 180 20 380 20 {lab=tail}
N 0 20 0 45 {lab=tail}
N 0 45 0 70 {lab=tail}
N 140 -300 140 -420 {lab=latch_n}
N 140 -420 580 -420 {lab=latch_n}
N 400 -230 520 -230 {lab=latch_p}
N 520 -230 520 -270 {lab=latch_p}
N 520 -270 580 -270 {lab=latch_p}
N 660 -420 690 -420 {lab=set}
N 690 -420 760 -420 {lab=set}
N 660 -270 680 -270 {lab=clear}
N 680 -270 760 -270 {lab=clear}
N 880 -400 900 -400 {lab=q_b}
N 900 -400 960 -400 {lab=q_b}
N 900 -400 900 -310 {lab=q_b}
N 900 -310 740 -310 {lab=q_b}
N 740 -310 740 -230 {lab=q_b}
N 740 -230 760 -230 {lab=q_b}
N 880 -230 920 -230 {lab=q}
N 920 -230 960 -230 {lab=q}
N 920 -230 920 -330 {lab=q}
N 920 -330 720 -330 {lab=q}
N 720 -330 720 -380 {lab=q}
N 720 -380 760 -380 {lab=q}
N 700 -190 760 -190 {lab=rst_n}
