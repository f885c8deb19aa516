v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1010 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -990 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -970 0 0 {name=p3 lab=x1p}
C {devices/iopin.sym} -400 -950 0 0 {name=p4 lab=x1n}
C {devices/iopin.sym} -400 -930 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -400 -910 0 0 {name=p6 lab=vrefp}
C {devices/iopin.sym} -400 -890 0 0 {name=p7 lab=vrefn}
C {devices/iopin.sym} -400 -870 0 0 {name=p8 lab=sump}
C {devices/iopin.sym} -400 -850 0 0 {name=p9 lab=sumn}
C {devices/iopin.sym} -400 -830 0 0 {name=p10 lab=outp}
C {devices/iopin.sym} -400 -810 0 0 {name=p11 lab=outn}
C {devices/ipin.sym} -400 -790 0 0 {name=p12 lab=p1}
C {devices/ipin.sym} -400 -770 0 0 {name=p13 lab=p1_b}
C {devices/ipin.sym} -400 -750 0 0 {name=p14 lab=p1e}
C {devices/ipin.sym} -400 -730 0 0 {name=p15 lab=p1e_b}
C {devices/ipin.sym} -400 -710 0 0 {name=p16 lab=p2}
C {devices/ipin.sym} -400 -690 0 0 {name=p17 lab=p2_b}
C {devices/ipin.sym} -400 -670 0 0 {name=p18 lab=p2e}
C {devices/ipin.sym} -400 -650 0 0 {name=p19 lab=p2e_b}
C {devices/ipin.sym} -400 -630 0 0 {name=p20 lab=rst}
C {devices/ipin.sym} -400 -610 0 0 {name=p21 lab=rst_b}
C {devices/ipin.sym} -400 -590 0 0 {name=p22 lab=uap}
C {devices/ipin.sym} -400 -570 0 0 {name=p23 lab=uap_b}
C {devices/ipin.sym} -400 -550 0 0 {name=p24 lab=uaz}
C {devices/ipin.sym} -400 -530 0 0 {name=p25 lab=uaz_b}
C {devices/ipin.sym} -400 -510 0 0 {name=p26 lab=uam}
C {devices/ipin.sym} -400 -490 0 0 {name=p27 lab=uam_b}
C {devices/ipin.sym} -400 -470 0 0 {name=p28 lab=ubp}
C {devices/ipin.sym} -400 -450 0 0 {name=p29 lab=ubp_b}
C {devices/ipin.sym} -400 -430 0 0 {name=p30 lab=ubz}
C {devices/ipin.sym} -400 -410 0 0 {name=p31 lab=ubz_b}
C {devices/ipin.sym} -400 -390 0 0 {name=p32 lab=ubm}
C {devices/ipin.sym} -400 -370 0 0 {name=p33 lab=ubm_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -580 3 0 {name=MNinp W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 200 -560 1 1 {name=l1 lab=p2}
C {devices/lab_pin.sym} 200 -600 1 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -780 1 0 {name=MPinp W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 200 -800 1 0 {name=l3 lab=p2_b}
C {devices/lab_pin.sym} 200 -760 1 1 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 -480 0 0 {name=MNcsvcmp W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 230 -480 0 0 {name=l5 lab=p1}
C {devices/lab_pin.sym} 270 -480 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 390 -480 2 0 {name=MPcsvcmp W=16 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 410 -480 0 1 {name=l7 lab=p1_b}
C {devices/lab_pin.sym} 370 -480 0 0 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1570 -420 0 0 {name=MNfarvcmp W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1550 -420 0 0 {name=l9 lab=p2e}
C {devices/lab_pin.sym} 1590 -420 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1710 -420 2 0 {name=MPfarvcmp W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1730 -420 0 1 {name=l11 lab=p2e_b}
C {devices/lab_pin.sym} 1690 -420 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -520 3 0 {name=MNfarsump W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 -500 1 1 {name=l13 lab=p1e}
C {devices/lab_pin.sym} 1900 -540 1 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -720 1 0 {name=MPfarsump W=16 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 -740 1 0 {name=l15 lab=p1e_b}
C {devices/lab_pin.sym} 1900 -700 1 1 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1030 -190 0 0 {name=MNuavcmp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1010 -190 0 0 {name=l17 lab=p2}
C {devices/lab_pin.sym} 1050 -190 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1170 -190 2 0 {name=MPuavcmp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1190 -190 0 1 {name=l19 lab=p2_b}
C {devices/lab_pin.sym} 1150 -190 0 0 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 730 -190 0 0 {name=MNuapp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 710 -190 0 0 {name=l21 lab=uap}
C {devices/lab_pin.sym} 750 -190 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 870 -190 2 0 {name=MPuapp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 890 -190 0 1 {name=l23 lab=uap_b}
C {devices/lab_pin.sym} 850 -190 0 0 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 430 -190 0 0 {name=MNuazp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 410 -190 0 0 {name=l25 lab=uaz}
C {devices/lab_pin.sym} 450 -190 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 570 -190 2 0 {name=MPuazp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 590 -190 0 1 {name=l27 lab=uaz_b}
C {devices/lab_pin.sym} 550 -190 0 0 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 130 -190 0 0 {name=MNuamp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 110 -190 0 0 {name=l29 lab=uam}
C {devices/lab_pin.sym} 150 -190 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 270 -190 2 0 {name=MPuamp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 290 -190 0 1 {name=l31 lab=uam_b}
C {devices/lab_pin.sym} 250 -190 0 0 {name=l32 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1530 -190 0 0 {name=MNubvcmp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1510 -190 0 0 {name=l33 lab=p2}
C {devices/lab_pin.sym} 1550 -190 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1670 -190 2 0 {name=MPubvcmp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1690 -190 0 1 {name=l35 lab=p2_b}
C {devices/lab_pin.sym} 1650 -190 0 0 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1830 -190 0 0 {name=MNubpp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1810 -190 0 0 {name=l37 lab=ubp}
C {devices/lab_pin.sym} 1850 -190 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1970 -190 2 0 {name=MPubpp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1990 -190 0 1 {name=l39 lab=ubp_b}
C {devices/lab_pin.sym} 1950 -190 0 0 {name=l40 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2130 -190 0 0 {name=MNubzp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2110 -190 0 0 {name=l41 lab=ubz}
C {devices/lab_pin.sym} 2150 -190 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2270 -190 2 0 {name=MPubzp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2290 -190 0 1 {name=l43 lab=ubz_b}
C {devices/lab_pin.sym} 2250 -190 0 0 {name=l44 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2430 -190 0 0 {name=MNubmp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2410 -190 0 0 {name=l45 lab=ubm}
C {devices/lab_pin.sym} 2450 -190 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2570 -190 2 0 {name=MPubmp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2590 -190 0 1 {name=l47 lab=ubm_b}
C {devices/lab_pin.sym} 2550 -190 0 0 {name=l48 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 -770 0 0 {name=MNrstp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2760 -770 0 0 {name=l49 lab=rst}
C {devices/lab_pin.sym} 2800 -770 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 -770 2 0 {name=MPrstp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 -770 0 1 {name=l51 lab=rst_b}
C {devices/lab_pin.sym} 2900 -770 0 0 {name=l52 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -650 2 1 {name=CSp0 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 730 -650 2 1 {name=CSp1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -650 2 1 {name=CSp2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1070 -650 2 1 {name=CSp3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -770 0 0 {name=CIp0 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2290 -770 0 0 {name=CIp1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 -770 0 0 {name=CIp2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2630 -770 0 0 {name=CIp3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -590 0 0 {name=CDAp model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -590 0 0 {name=CDBp model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/capa.sym} 420 -770 2 0 {name=Cwcsp m=1 value=14f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 -800 1 0 {name=l53 lab=vss}
C {devices/capa.sym} -40 -170 0 0 {name=Cwcdap m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -40 -140 1 1 {name=l54 lab=vss}
C {devices/capa.sym} 2740 -170 0 0 {name=Cwcdbp m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2740 -140 1 1 {name=l55 lab=vss}
C {devices/capa.sym} 1540 -710 2 0 {name=Cwfarp m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1540 -740 1 0 {name=l56 lab=vss}
C {devices/capa.sym} 2020 -530 0 0 {name=Cwsump m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 -500 1 1 {name=l57 lab=vss}
C {devices/capa.sym} 3040 -530 0 0 {name=Cwoutp m=1 value=14f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3040 -500 1 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 580 3 1 {name=MNinn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 200 560 1 0 {name=l59 lab=p2}
C {devices/lab_pin.sym} 200 600 1 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 780 1 1 {name=MPinn W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 200 800 1 1 {name=l61 lab=p2_b}
C {devices/lab_pin.sym} 200 760 1 0 {name=l62 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 480 2 1 {name=MNcsvcmn W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 230 480 0 0 {name=l63 lab=p1}
C {devices/lab_pin.sym} 270 480 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 390 480 0 1 {name=MPcsvcmn W=16 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 410 480 0 1 {name=l65 lab=p1_b}
C {devices/lab_pin.sym} 370 480 0 0 {name=l66 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1570 420 2 1 {name=MNfarvcmn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1550 420 0 0 {name=l67 lab=p2e}
C {devices/lab_pin.sym} 1590 420 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1710 420 0 1 {name=MPfarvcmn W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1730 420 0 1 {name=l69 lab=p2e_b}
C {devices/lab_pin.sym} 1690 420 0 0 {name=l70 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 520 3 1 {name=MNfarsumn W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 500 1 0 {name=l71 lab=p1e}
C {devices/lab_pin.sym} 1900 540 1 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 720 1 1 {name=MPfarsumn W=16 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1900 740 1 1 {name=l73 lab=p1e_b}
C {devices/lab_pin.sym} 1900 700 1 0 {name=l74 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1030 190 2 1 {name=MNuavcmn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1010 190 0 0 {name=l75 lab=p2}
C {devices/lab_pin.sym} 1050 190 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1170 190 0 1 {name=MPuavcmn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1190 190 0 1 {name=l77 lab=p2_b}
C {devices/lab_pin.sym} 1150 190 0 0 {name=l78 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 730 190 2 1 {name=MNuapn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 710 190 0 0 {name=l79 lab=uap}
C {devices/lab_pin.sym} 750 190 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 870 190 0 1 {name=MPuapn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 890 190 0 1 {name=l81 lab=uap_b}
C {devices/lab_pin.sym} 850 190 0 0 {name=l82 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 430 190 2 1 {name=MNuazn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 410 190 0 0 {name=l83 lab=uaz}
C {devices/lab_pin.sym} 450 190 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 570 190 0 1 {name=MPuazn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 590 190 0 1 {name=l85 lab=uaz_b}
C {devices/lab_pin.sym} 550 190 0 0 {name=l86 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 130 190 2 1 {name=MNuamn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 110 190 0 0 {name=l87 lab=uam}
C {devices/lab_pin.sym} 150 190 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 270 190 0 1 {name=MPuamn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 290 190 0 1 {name=l89 lab=uam_b}
C {devices/lab_pin.sym} 250 190 0 0 {name=l90 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1530 190 2 1 {name=MNubvcmn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1510 190 0 0 {name=l91 lab=p2}
C {devices/lab_pin.sym} 1550 190 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1670 190 0 1 {name=MPubvcmn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1690 190 0 1 {name=l93 lab=p2_b}
C {devices/lab_pin.sym} 1650 190 0 0 {name=l94 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1830 190 2 1 {name=MNubpn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1810 190 0 0 {name=l95 lab=ubp}
C {devices/lab_pin.sym} 1850 190 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1970 190 0 1 {name=MPubpn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1990 190 0 1 {name=l97 lab=ubp_b}
C {devices/lab_pin.sym} 1950 190 0 0 {name=l98 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2130 190 2 1 {name=MNubzn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2110 190 0 0 {name=l99 lab=ubz}
C {devices/lab_pin.sym} 2150 190 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2270 190 0 1 {name=MPubzn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2290 190 0 1 {name=l101 lab=ubz_b}
C {devices/lab_pin.sym} 2250 190 0 0 {name=l102 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2430 190 2 1 {name=MNubmn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2410 190 0 0 {name=l103 lab=ubm}
C {devices/lab_pin.sym} 2450 190 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2570 190 0 1 {name=MPubmn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2590 190 0 1 {name=l105 lab=ubm_b}
C {devices/lab_pin.sym} 2550 190 0 0 {name=l106 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 770 2 1 {name=MNrstn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2760 770 0 0 {name=l107 lab=rst}
C {devices/lab_pin.sym} 2800 770 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 770 0 1 {name=MPrstn W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 770 0 1 {name=l109 lab=rst_b}
C {devices/lab_pin.sym} 2900 770 0 0 {name=l110 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 650 0 0 {name=CSn0 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 730 650 0 0 {name=CSn1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 650 0 0 {name=CSn2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1070 650 0 0 {name=CSn3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 770 2 1 {name=CIn0 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2290 770 2 1 {name=CIn1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 770 2 1 {name=CIn2 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2630 770 2 1 {name=CIn3 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 590 2 1 {name=CDAn model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 590 2 1 {name=CDBn model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/capa.sym} 420 770 0 1 {name=Cwcsn m=1 value=14f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 800 1 1 {name=l111 lab=vss}
C {devices/capa.sym} -40 170 2 1 {name=Cwcdan m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -40 140 1 0 {name=l112 lab=vss}
C {devices/capa.sym} 2740 170 2 1 {name=Cwcdbn m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2740 140 1 0 {name=l113 lab=vss}
C {devices/capa.sym} 1540 710 0 1 {name=Cwfarn m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1540 740 1 1 {name=l114 lab=vss}
C {devices/capa.sym} 2020 530 2 1 {name=Cwsumn m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 500 1 0 {name=l115 lab=vss}
C {devices/capa.sym} 3040 530 2 1 {name=Cwoutn m=1 value=14f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3040 500 1 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 0 -680 0 0 {name=l117 lab=x1p}
C {devices/lab_pin.sym} 320 -450 1 1 {name=l118 lab=vcm}
C {devices/lab_wire.sym} 300 -680 0 0 {name=l119 lab=csp}
C {devices/lab_pin.sym} 1640 -390 1 1 {name=l120 lab=vcm}
C {devices/lab_wire.sym} 1620 -620 0 0 {name=l121 lab=farp}
C {devices/lab_pin.sym} 1100 -160 1 1 {name=l122 lab=vcm}
C {devices/lab_pin.sym} 800 -160 1 1 {name=l123 lab=vrefp}
C {devices/lab_pin.sym} 500 -160 1 1 {name=l124 lab=vcm}
C {devices/lab_pin.sym} 200 -160 1 1 {name=l125 lab=vrefn}
C {devices/lab_wire.sym} 1200 -260 0 0 {name=l126 lab=cdap}
C {devices/lab_pin.sym} 1600 -160 1 1 {name=l127 lab=vcm}
C {devices/lab_pin.sym} 1900 -160 1 1 {name=l128 lab=vrefp}
C {devices/lab_pin.sym} 2200 -160 1 1 {name=l129 lab=vcm}
C {devices/lab_pin.sym} 2500 -160 1 1 {name=l130 lab=vrefn}
C {devices/lab_wire.sym} 1530 -260 0 0 {name=l131 lab=cdbp}
C {devices/lab_pin.sym} 2180 -620 0 1 {name=l132 lab=sump}
C {devices/lab_pin.sym} 2800 -620 0 0 {name=l133 lab=outp}
C {devices/lab_pin.sym} 0 680 0 0 {name=l134 lab=x1n}
C {devices/lab_pin.sym} 320 450 1 0 {name=l135 lab=vcm}
C {devices/lab_wire.sym} 300 680 0 0 {name=l136 lab=csn}
C {devices/lab_pin.sym} 1640 390 1 0 {name=l137 lab=vcm}
C {devices/lab_wire.sym} 1620 620 0 0 {name=l138 lab=farn}
C {devices/lab_pin.sym} 1100 160 1 0 {name=l139 lab=vcm}
C {devices/lab_pin.sym} 800 160 1 0 {name=l140 lab=vrefn}
C {devices/lab_pin.sym} 500 160 1 0 {name=l141 lab=vcm}
C {devices/lab_pin.sym} 200 160 1 0 {name=l142 lab=vrefp}
C {devices/lab_wire.sym} 1200 260 0 0 {name=l143 lab=cdan}
C {devices/lab_pin.sym} 1600 160 1 0 {name=l144 lab=vcm}
C {devices/lab_pin.sym} 1900 160 1 0 {name=l145 lab=vrefn}
C {devices/lab_pin.sym} 2200 160 1 0 {name=l146 lab=vcm}
C {devices/lab_pin.sym} 2500 160 1 0 {name=l147 lab=vrefp}
C {devices/lab_wire.sym} 1530 260 0 0 {name=l148 lab=cdbn}
C {devices/lab_pin.sym} 2180 620 0 1 {name=l149 lab=sumn}
C {devices/lab_pin.sym} 2800 620 0 0 {name=l150 lab=outn}
N 170 -760 170 -680 {lab=x1p}
N 170 -680 170 -600 {lab=x1p}
N 230 -760 230 -680 {lab=csp}
N 230 -680 230 -600 {lab=csp}
N 0 -680 170 -680 {lab=x1p}
N 270 -510 320 -510 {lab=csp}
N 320 -510 370 -510 {lab=csp}
N 270 -450 320 -450 {lab=vcm}
N 320 -450 370 -450 {lab=vcm}
N 320 -680 320 -510 {lab=csp}
N 420 -740 420 -680 {lab=csp}
N 230 -680 300 -680 {lab=csp}
N 300 -680 320 -680 {lab=csp}
N 320 -680 420 -680 {lab=csp}
N 420 -680 560 -680 {lab=csp}
N 560 -680 730 -680 {lab=csp}
N 730 -680 900 -680 {lab=csp}
N 900 -680 1070 -680 {lab=csp}
N 1870 -700 1870 -620 {lab=farp}
N 1870 -620 1870 -540 {lab=farp}
N 1930 -700 1930 -620 {lab=sump}
N 1930 -620 1930 -540 {lab=sump}
N 1590 -450 1640 -450 {lab=farp}
N 1640 -450 1690 -450 {lab=farp}
N 1590 -390 1640 -390 {lab=vcm}
N 1640 -390 1690 -390 {lab=vcm}
N 560 -620 730 -620 {lab=farp}
N 730 -620 900 -620 {lab=farp}
N 900 -620 1070 -620 {lab=farp}
N 1070 -620 1260 -620 {lab=farp}
N 1260 -620 1440 -620 {lab=farp}
N 1440 -620 1540 -620 {lab=farp}
N 1540 -620 1620 -620 {lab=farp}
N 1620 -620 1640 -620 {lab=farp}
N 1640 -620 1870 -620 {lab=farp}
N 1640 -620 1640 -450 {lab=farp}
N 1540 -680 1540 -620 {lab=farp}
N 1050 -220 1100 -220 {lab=cdap}
N 1100 -220 1150 -220 {lab=cdap}
N 1050 -160 1100 -160 {lab=vcm}
N 1100 -160 1150 -160 {lab=vcm}
N 1100 -260 1100 -220 {lab=cdap}
N 750 -220 800 -220 {lab=cdap}
N 800 -220 850 -220 {lab=cdap}
N 750 -160 800 -160 {lab=vrefp}
N 800 -160 850 -160 {lab=vrefp}
N 800 -260 800 -220 {lab=cdap}
N 450 -220 500 -220 {lab=cdap}
N 500 -220 550 -220 {lab=cdap}
N 450 -160 500 -160 {lab=vcm}
N 500 -160 550 -160 {lab=vcm}
N 500 -260 500 -220 {lab=cdap}
N 150 -220 200 -220 {lab=cdap}
N 200 -220 250 -220 {lab=cdap}
N 150 -160 200 -160 {lab=vrefn}
N 200 -160 250 -160 {lab=vrefn}
N 200 -260 200 -220 {lab=cdap}
N 1260 -560 1260 -260 {lab=cdap}
N 1100 -260 1200 -260 {lab=cdap}
N 1200 -260 1260 -260 {lab=cdap}
N 800 -260 1100 -260 {lab=cdap}
N 500 -260 800 -260 {lab=cdap}
N 200 -260 500 -260 {lab=cdap}
N -40 -260 200 -260 {lab=cdap}
N -40 -260 -40 -200 {lab=cdap}
N 1550 -220 1600 -220 {lab=cdbp}
N 1600 -220 1650 -220 {lab=cdbp}
N 1550 -160 1600 -160 {lab=vcm}
N 1600 -160 1650 -160 {lab=vcm}
N 1600 -260 1600 -220 {lab=cdbp}
N 1850 -220 1900 -220 {lab=cdbp}
N 1900 -220 1950 -220 {lab=cdbp}
N 1850 -160 1900 -160 {lab=vrefp}
N 1900 -160 1950 -160 {lab=vrefp}
N 1900 -260 1900 -220 {lab=cdbp}
N 2150 -220 2200 -220 {lab=cdbp}
N 2200 -220 2250 -220 {lab=cdbp}
N 2150 -160 2200 -160 {lab=vcm}
N 2200 -160 2250 -160 {lab=vcm}
N 2200 -260 2200 -220 {lab=cdbp}
N 2450 -220 2500 -220 {lab=cdbp}
N 2500 -220 2550 -220 {lab=cdbp}
N 2450 -160 2500 -160 {lab=vrefn}
N 2500 -160 2550 -160 {lab=vrefn}
N 2500 -260 2500 -220 {lab=cdbp}
N 1440 -560 1440 -260 {lab=cdbp}
N 1440 -260 1530 -260 {lab=cdbp}
N 1530 -260 1600 -260 {lab=cdbp}
N 1600 -260 1900 -260 {lab=cdbp}
N 1900 -260 2200 -260 {lab=cdbp}
N 2200 -260 2500 -260 {lab=cdbp}
N 2500 -260 2740 -260 {lab=cdbp}
N 2740 -260 2740 -200 {lab=cdbp}
N 1930 -620 2020 -620 {lab=sump}
N 2020 -620 2180 -620 {lab=sump}
N 2020 -620 2020 -560 {lab=sump}
N 2020 -800 2020 -620 {lab=sump}
N 2020 -800 2120 -800 {lab=sump}
N 2120 -800 2290 -800 {lab=sump}
N 2290 -800 2460 -800 {lab=sump}
N 2460 -800 2630 -800 {lab=sump}
N 2630 -800 2800 -800 {lab=sump}
N 2800 -800 2900 -800 {lab=sump}
N 2120 -740 2290 -740 {lab=outp}
N 2290 -740 2460 -740 {lab=outp}
N 2460 -740 2630 -740 {lab=outp}
N 2630 -740 2800 -740 {lab=outp}
N 2800 -740 2900 -740 {lab=outp}
N 2900 -740 3040 -740 {lab=outp}
N 3040 -740 3040 -620 {lab=outp}
N 2800 -620 3040 -620 {lab=outp}
N 3040 -620 3040 -560 {lab=outp}
N 170 680 170 760 {lab=x1n}
N 170 600 170 680 {lab=x1n}
N 230 680 230 760 {lab=csn}
N 230 600 230 680 {lab=csn}
N 0 680 170 680 {lab=x1n}
N 270 510 320 510 {lab=csn}
N 320 510 370 510 {lab=csn}
N 270 450 320 450 {lab=vcm}
N 320 450 370 450 {lab=vcm}
N 320 510 320 680 {lab=csn}
N 420 680 420 740 {lab=csn}
N 230 680 300 680 {lab=csn}
N 300 680 320 680 {lab=csn}
N 320 680 420 680 {lab=csn}
N 420 680 560 680 {lab=csn}
N 560 680 730 680 {lab=csn}
N 730 680 900 680 {lab=csn}
N 900 680 1070 680 {lab=csn}
N 1870 620 1870 700 {lab=farn}
N 1870 540 1870 620 {lab=farn}
N 1930 620 1930 700 {lab=sumn}
N 1930 540 1930 620 {lab=sumn}
N 1590 450 1640 450 {lab=farn}
N 1640 450 1690 450 {lab=farn}
N 1590 390 1640 390 {lab=vcm}
N 1640 390 1690 390 {lab=vcm}
N 560 620 730 620 {lab=farn}
N 730 620 900 620 {lab=farn}
N 900 620 1070 620 {lab=farn}
N 1070 620 1260 620 {lab=farn}
N 1260 620 1440 620 {lab=farn}
N 1440 620 1540 620 {lab=farn}
N 1540 620 1620 620 {lab=farn}
N 1620 620 1640 620 {lab=farn}
N 1640 620 1870 620 {lab=farn}
N 1640 450 1640 620 {lab=farn}
N 1540 620 1540 680 {lab=farn}
N 1050 220 1100 220 {lab=cdan}
N 1100 220 1150 220 {lab=cdan}
N 1050 160 1100 160 {lab=vcm}
N 1100 160 1150 160 {lab=vcm}
N 1100 220 1100 260 {lab=cdan}
N 750 220 800 220 {lab=cdan}
N 800 220 850 220 {lab=cdan}
N 750 160 800 160 {lab=vrefn}
N 800 160 850 160 {lab=vrefn}
N 800 220 800 260 {lab=cdan}
N 450 220 500 220 {lab=cdan}
N 500 220 550 220 {lab=cdan}
N 450 160 500 160 {lab=vcm}
N 500 160 550 160 {lab=vcm}
N 500 220 500 260 {lab=cdan}
N 150 220 200 220 {lab=cdan}
N 200 220 250 220 {lab=cdan}
N 150 160 200 160 {lab=vrefp}
N 200 160 250 160 {lab=vrefp}
N 200 220 200 260 {lab=cdan}
N 1260 260 1260 560 {lab=cdan}
N 1100 260 1200 260 {lab=cdan}
N 1200 260 1260 260 {lab=cdan}
N 800 260 1100 260 {lab=cdan}
N 500 260 800 260 {lab=cdan}
N 200 260 500 260 {lab=cdan}
N -40 260 200 260 {lab=cdan}
N -40 200 -40 260 {lab=cdan}
N 1550 220 1600 220 {lab=cdbn}
N 1600 220 1650 220 {lab=cdbn}
N 1550 160 1600 160 {lab=vcm}
N 1600 160 1650 160 {lab=vcm}
N 1600 220 1600 260 {lab=cdbn}
N 1850 220 1900 220 {lab=cdbn}
N 1900 220 1950 220 {lab=cdbn}
N 1850 160 1900 160 {lab=vrefn}
N 1900 160 1950 160 {lab=vrefn}
N 1900 220 1900 260 {lab=cdbn}
N 2150 220 2200 220 {lab=cdbn}
N 2200 220 2250 220 {lab=cdbn}
N 2150 160 2200 160 {lab=vcm}
N 2200 160 2250 160 {lab=vcm}
N 2200 220 2200 260 {lab=cdbn}
N 2450 220 2500 220 {lab=cdbn}
N 2500 220 2550 220 {lab=cdbn}
N 2450 160 2500 160 {lab=vrefp}
N 2500 160 2550 160 {lab=vrefp}
N 2500 220 2500 260 {lab=cdbn}
N 1440 260 1440 560 {lab=cdbn}
N 1440 260 1530 260 {lab=cdbn}
N 1530 260 1600 260 {lab=cdbn}
N 1600 260 1900 260 {lab=cdbn}
N 1900 260 2200 260 {lab=cdbn}
N 2200 260 2500 260 {lab=cdbn}
N 2500 260 2740 260 {lab=cdbn}
N 2740 200 2740 260 {lab=cdbn}
N 1930 620 2020 620 {lab=sumn}
N 2020 620 2180 620 {lab=sumn}
N 2020 560 2020 620 {lab=sumn}
N 2020 620 2020 800 {lab=sumn}
N 2020 800 2120 800 {lab=sumn}
N 2120 800 2290 800 {lab=sumn}
N 2290 800 2460 800 {lab=sumn}
N 2460 800 2630 800 {lab=sumn}
N 2630 800 2800 800 {lab=sumn}
N 2800 800 2900 800 {lab=sumn}
N 2120 740 2290 740 {lab=outn}
N 2290 740 2460 740 {lab=outn}
N 2460 740 2630 740 {lab=outn}
N 2630 740 2800 740 {lab=outn}
N 2800 740 2900 740 {lab=outn}
N 2900 740 3040 740 {lab=outn}
N 3040 620 3040 740 {lab=outn}
N 2800 620 3040 620 {lab=outn}
N 3040 560 3040 620 {lab=outn}
T {Integrator 2 network, p side on top, n side mirrored below} -400 -1100 0 0 0.4 0.4 {}
T {p side} 0 -980 0 0 0.4 0.4 {}
T {x1 near vcm, 3.1 kohm at ss_cold} 80 -910 0 0 0.2 0.2 {}
T {Cs2 plate to vcm, 1.6 kohm, 2x for the transfer} -130 -485 0 0 0.2 0.2 {}
T {opens first, carries Cs2 and Cd2} 1540 -330 0 0 0.2 0.2 {}
T {opens first, 1.6 kohm} 1840 -850 0 0 0.2 0.2 {}
T {unit reset to vcm, 12 kohm into 0.125 pF} 990 -100 0 0 0.2 0.2 {}
T {unit to vrefp} 690 -100 0 0 0.2 0.2 {}
T {unit to vcm} 390 -100 0 0 0.2 0.2 {}
T {unit to vrefn} 90 -100 0 0 0.2 0.2 {}
T {unit reset to vcm, 12 kohm into 0.125 pF} 1490 -100 0 0 0.2 0.2 {}
T {unit to vrefp} 1790 -100 0 0 0.2 0.2 {}
T {unit to vcm} 2090 -100 0 0 0.2 0.2 {}
T {unit to vrefn} 2390 -100 0 0 0.2 0.2 {}
T {Ci2 reset} 2820 -860 0 0 0.2 0.2 {}
T {Cs2 unit} 575 -705 0 0 0.2 0.2 {}
T {Ci2 unit} 2120 -860 0 0 0.2 0.2 {}
T {Cd2 unit a} 1270 -545 0 0 0.2 0.2 {}
T {Cd2 unit b} 1450 -545 0 0 0.2 0.2 {}
T {est. wire} 435 -780 0 0 0.2 0.2 {}
T {est. wire} -110 -175 0 0 0.2 0.2 {}
T {est. wire} 2670 -175 0 0 0.2 0.2 {}
T {est. wire} 1555 -720 0 0 0.2 0.2 {}
T {est. wire} 1950 -535 0 0 0.2 0.2 {}
T {est. wire} 2970 -535 0 0 0.2 0.2 {}
T {n side} 0 970 0 0 0.4 0.4 {}
T {x1 near vcm, 3.1 kohm at ss_cold} 80 900 0 0 0.2 0.2 {}
T {Cs2 plate to vcm, 1.6 kohm, 2x for the transfer} -130 475 0 0 0.2 0.2 {}
T {opens first, carries Cs2 and Cd2} 1540 320 0 0 0.2 0.2 {}
T {opens first, 1.6 kohm} 1840 840 0 0 0.2 0.2 {}
T {unit reset to vcm, 12 kohm into 0.125 pF} 990 90 0 0 0.2 0.2 {}
T {unit to vrefn} 690 90 0 0 0.2 0.2 {}
T {unit to vcm} 390 90 0 0 0.2 0.2 {}
T {unit to vrefp} 90 90 0 0 0.2 0.2 {}
T {unit reset to vcm, 12 kohm into 0.125 pF} 1490 90 0 0 0.2 0.2 {}
T {unit to vrefn} 1790 90 0 0 0.2 0.2 {}
T {unit to vcm} 2090 90 0 0 0.2 0.2 {}
T {unit to vrefp} 2390 90 0 0 0.2 0.2 {}
T {Ci2 reset} 2820 850 0 0 0.2 0.2 {}
T {Cs2 unit} 575 695 0 0 0.2 0.2 {}
T {Ci2 unit} 2120 850 0 0 0.2 0.2 {}
T {Cd2 unit a} 1270 535 0 0 0.2 0.2 {}
T {Cd2 unit b} 1450 535 0 0 0.2 0.2 {}
T {est. wire} 435 770 0 0 0.2 0.2 {}
T {est. wire} -110 165 0 0 0.2 0.2 {}
T {est. wire} 2670 165 0 0 0.2 0.2 {}
T {est. wire} 1555 710 0 0 0.2 0.2 {}
T {est. wire} 1950 525 0 0 0.2 0.2 {}
T {est. wire} 2970 525 0 0 0.2 0.2 {}
