v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1300 -1010 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -1300 -990 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -1300 -970 0 0 {name=p3 lab=vinp}
C {devices/iopin.sym} -1300 -950 0 0 {name=p4 lab=vinn}
C {devices/iopin.sym} -1300 -930 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -1300 -910 0 0 {name=p6 lab=vrefp}
C {devices/iopin.sym} -1300 -890 0 0 {name=p7 lab=vrefn}
C {devices/iopin.sym} -1300 -870 0 0 {name=p8 lab=vhp}
C {devices/iopin.sym} -1300 -850 0 0 {name=p9 lab=vhn}
C {devices/iopin.sym} -1300 -830 0 0 {name=p10 lab=sump}
C {devices/iopin.sym} -1300 -810 0 0 {name=p11 lab=sumn}
C {devices/iopin.sym} -1300 -790 0 0 {name=p12 lab=outp}
C {devices/iopin.sym} -1300 -770 0 0 {name=p13 lab=outn}
C {devices/ipin.sym} -1300 -750 0 0 {name=p14 lab=p1}
C {devices/ipin.sym} -1300 -730 0 0 {name=p15 lab=p1_b}
C {devices/ipin.sym} -1300 -710 0 0 {name=p16 lab=p1e}
C {devices/ipin.sym} -1300 -690 0 0 {name=p17 lab=p1e_b}
C {devices/ipin.sym} -1300 -670 0 0 {name=p18 lab=p2}
C {devices/ipin.sym} -1300 -650 0 0 {name=p19 lab=p2_b}
C {devices/ipin.sym} -1300 -630 0 0 {name=p20 lab=p2e}
C {devices/ipin.sym} -1300 -610 0 0 {name=p21 lab=p2e_b}
C {devices/ipin.sym} -1300 -590 0 0 {name=p22 lab=rst}
C {devices/ipin.sym} -1300 -570 0 0 {name=p23 lab=rst_b}
C {devices/ipin.sym} -1300 -550 0 0 {name=p24 lab=dp2}
C {devices/ipin.sym} -1300 -530 0 0 {name=p25 lab=dp2_b}
C {devices/ipin.sym} -1300 -510 0 0 {name=p26 lab=dp1}
C {devices/ipin.sym} -1300 -490 0 0 {name=p27 lab=dp1_b}
C {devices/ipin.sym} -1300 -470 0 0 {name=p28 lab=dz}
C {devices/ipin.sym} -1300 -450 0 0 {name=p29 lab=dz_b}
C {devices/ipin.sym} -1300 -430 0 0 {name=p30 lab=dm1}
C {devices/ipin.sym} -1300 -410 0 0 {name=p31 lab=dm1_b}
C {devices/ipin.sym} -1300 -390 0 0 {name=p32 lab=dm2}
C {devices/ipin.sym} -1300 -370 0 0 {name=p33 lab=dm2_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -520 3 0 {name=MNinp W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 200 -500 1 1 {name=l1 lab=p2}
C {devices/lab_pin.sym} 200 -540 1 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -720 1 0 {name=MPinp W=20 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 200 -740 1 0 {name=l3 lab=p2_b}
C {devices/lab_pin.sym} 200 -700 1 1 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 -420 0 0 {name=MNcsvcmp W=30 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 230 -420 0 0 {name=l5 lab=p1}
C {devices/lab_pin.sym} 270 -420 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 390 -420 2 0 {name=MPcsvcmp W=60 L=0.35 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 410 -420 0 1 {name=l7 lab=p1_b}
C {devices/lab_pin.sym} 370 -420 0 0 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 -420 0 0 {name=MNfarvcmp W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 630 -420 0 0 {name=l9 lab=p2e}
C {devices/lab_pin.sym} 670 -420 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 790 -420 2 0 {name=MPfarvcmp W=40 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 810 -420 0 1 {name=l11 lab=p2e_b}
C {devices/lab_pin.sym} 770 -420 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -520 3 0 {name=MNfarsump W=30 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -500 1 1 {name=l13 lab=p1e}
C {devices/lab_pin.sym} 980 -540 1 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -720 1 0 {name=MPfarsump W=60 L=0.35 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -740 1 0 {name=l15 lab=p1e_b}
C {devices/lab_pin.sym} 980 -700 1 1 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 170 -190 0 0 {name=MNcdvcmp W=12 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 150 -190 0 0 {name=l17 lab=p2}
C {devices/lab_pin.sym} 190 -190 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 310 -190 2 0 {name=MPcdvcmp W=24 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 330 -190 0 1 {name=l19 lab=p2_b}
C {devices/lab_pin.sym} 290 -190 0 0 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -130 -190 0 0 {name=MNdp2p W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -150 -190 0 0 {name=l21 lab=dp2}
C {devices/lab_pin.sym} -110 -190 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10 -190 2 0 {name=MPdp2p W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 30 -190 0 1 {name=l23 lab=dp2_b}
C {devices/lab_pin.sym} -10 -190 0 0 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -430 -190 0 0 {name=MNdp1p W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -450 -190 0 0 {name=l25 lab=dp1}
C {devices/lab_pin.sym} -410 -190 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -290 -190 2 0 {name=MPdp1p W=12 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -270 -190 0 1 {name=l27 lab=dp1_b}
C {devices/lab_pin.sym} -310 -190 0 0 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -730 -190 0 0 {name=MNdzp W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -750 -190 0 0 {name=l29 lab=dz}
C {devices/lab_pin.sym} -710 -190 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -590 -190 2 0 {name=MPdzp W=20 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -570 -190 0 1 {name=l31 lab=dz_b}
C {devices/lab_pin.sym} -610 -190 0 0 {name=l32 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1030 -190 0 0 {name=MNdm1p W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1050 -190 0 0 {name=l33 lab=dm1}
C {devices/lab_pin.sym} -1010 -190 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -890 -190 2 0 {name=MPdm1p W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -870 -190 0 1 {name=l35 lab=dm1_b}
C {devices/lab_pin.sym} -910 -190 0 0 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1330 -190 0 0 {name=MNdm2p W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1350 -190 0 0 {name=l37 lab=dm2}
C {devices/lab_pin.sym} -1310 -190 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1190 -190 2 0 {name=MPdm2p W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1170 -190 0 1 {name=l39 lab=dm2_b}
C {devices/lab_pin.sym} -1210 -190 0 0 {name=l40 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -770 0 0 {name=MNrstp W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 -770 0 0 {name=l41 lab=rst}
C {devices/lab_pin.sym} 1920 -770 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 -770 2 0 {name=MPrstp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2060 -770 0 1 {name=l43 lab=rst_b}
C {devices/lab_pin.sym} 2020 -770 0 0 {name=l44 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 490 -620 1 1 {name=CSp model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 490 -260 1 1 {name=CDp model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -770 0 0 {name=CIp0 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -770 0 0 {name=CIp1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -770 0 0 {name=CIp2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 -770 0 0 {name=CIp3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/capa.sym} 380 -710 2 0 {name=Cwcsp m=1 value=26f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 380 -740 1 0 {name=l45 lab=vss}
C {devices/capa.sym} -1480 -170 0 0 {name=Cwcdp m=1 value=26f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -1480 -140 1 1 {name=l46 lab=vss}
C {devices/capa.sym} 620 -710 2 0 {name=Cwfarp m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 -740 1 0 {name=l47 lab=vss}
C {devices/capa.sym} 1100 -530 0 0 {name=Cwsump m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 -500 1 1 {name=l48 lab=vss}
C {devices/capa.sym} 2160 -530 0 0 {name=Cwoutp m=1 value=84f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2160 -500 1 1 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 520 3 1 {name=MNinn W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 200 500 1 0 {name=l50 lab=p2}
C {devices/lab_pin.sym} 200 540 1 1 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 720 1 1 {name=MPinn W=20 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 200 740 1 1 {name=l52 lab=p2_b}
C {devices/lab_pin.sym} 200 700 1 0 {name=l53 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 420 2 1 {name=MNcsvcmn W=30 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 230 420 0 0 {name=l54 lab=p1}
C {devices/lab_pin.sym} 270 420 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 390 420 0 1 {name=MPcsvcmn W=60 L=0.35 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 410 420 0 1 {name=l56 lab=p1_b}
C {devices/lab_pin.sym} 370 420 0 0 {name=l57 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 420 2 1 {name=MNfarvcmn W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 630 420 0 0 {name=l58 lab=p2e}
C {devices/lab_pin.sym} 670 420 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 790 420 0 1 {name=MPfarvcmn W=40 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 810 420 0 1 {name=l60 lab=p2e_b}
C {devices/lab_pin.sym} 770 420 0 0 {name=l61 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 520 3 1 {name=MNfarsumn W=30 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 500 1 0 {name=l62 lab=p1e}
C {devices/lab_pin.sym} 980 540 1 1 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 720 1 1 {name=MPfarsumn W=60 L=0.35 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 740 1 1 {name=l64 lab=p1e_b}
C {devices/lab_pin.sym} 980 700 1 0 {name=l65 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 170 190 2 1 {name=MNcdvcmn W=12 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 150 190 0 0 {name=l66 lab=p2}
C {devices/lab_pin.sym} 190 190 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 310 190 0 1 {name=MPcdvcmn W=24 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 330 190 0 1 {name=l68 lab=p2_b}
C {devices/lab_pin.sym} 290 190 0 0 {name=l69 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -130 190 2 1 {name=MNdp2n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -150 190 0 0 {name=l70 lab=dp2}
C {devices/lab_pin.sym} -110 190 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10 190 0 1 {name=MPdp2n W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 30 190 0 1 {name=l72 lab=dp2_b}
C {devices/lab_pin.sym} -10 190 0 0 {name=l73 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -430 190 2 1 {name=MNdp1n W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -450 190 0 0 {name=l74 lab=dp1}
C {devices/lab_pin.sym} -410 190 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -290 190 0 1 {name=MPdp1n W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -270 190 0 1 {name=l76 lab=dp1_b}
C {devices/lab_pin.sym} -310 190 0 0 {name=l77 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -730 190 2 1 {name=MNdzn W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -750 190 0 0 {name=l78 lab=dz}
C {devices/lab_pin.sym} -710 190 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -590 190 0 1 {name=MPdzn W=20 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -570 190 0 1 {name=l80 lab=dz_b}
C {devices/lab_pin.sym} -610 190 0 0 {name=l81 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1030 190 2 1 {name=MNdm1n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1050 190 0 0 {name=l82 lab=dm1}
C {devices/lab_pin.sym} -1010 190 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -890 190 0 1 {name=MPdm1n W=12 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -870 190 0 1 {name=l84 lab=dm1_b}
C {devices/lab_pin.sym} -910 190 0 0 {name=l85 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1330 190 2 1 {name=MNdm2n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1350 190 0 0 {name=l86 lab=dm2}
C {devices/lab_pin.sym} -1310 190 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1190 190 0 1 {name=MPdm2n W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1170 190 0 1 {name=l88 lab=dm2_b}
C {devices/lab_pin.sym} -1210 190 0 0 {name=l89 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 770 2 1 {name=MNrstn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 770 0 0 {name=l90 lab=rst}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 770 0 1 {name=MPrstn W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2060 770 0 1 {name=l92 lab=rst_b}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l93 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 490 620 1 0 {name=CSn model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 490 260 1 0 {name=CDn model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 770 2 1 {name=CIn0 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 770 2 1 {name=CIn1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 770 2 1 {name=CIn2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 770 2 1 {name=CIn3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/capa.sym} 380 710 0 1 {name=Cwcsn m=1 value=26f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 380 740 1 1 {name=l94 lab=vss}
C {devices/capa.sym} -1480 170 2 1 {name=Cwcdn m=1 value=26f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -1480 140 1 0 {name=l95 lab=vss}
C {devices/capa.sym} 620 710 0 1 {name=Cwfarn m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 740 1 1 {name=l96 lab=vss}
C {devices/capa.sym} 1100 530 2 1 {name=Cwsumn m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 500 1 0 {name=l97 lab=vss}
C {devices/capa.sym} 2160 530 2 1 {name=Cwoutn m=1 value=84f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2160 500 1 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 0 -620 0 0 {name=l99 lab=vinp}
C {devices/lab_pin.sym} 320 -390 1 1 {name=l100 lab=vcm}
C {devices/lab_wire.sym} 290 -620 0 0 {name=l101 lab=csp}
C {devices/lab_pin.sym} 720 -390 1 1 {name=l102 lab=vcm}
C {devices/lab_wire.sym} 700 -620 0 0 {name=l103 lab=farp}
C {devices/lab_pin.sym} 240 -160 1 1 {name=l104 lab=vcm}
C {devices/lab_pin.sym} -60 -160 1 1 {name=l105 lab=vrefp}
C {devices/lab_pin.sym} -360 -160 1 1 {name=l106 lab=vhp}
C {devices/lab_pin.sym} -660 -160 1 1 {name=l107 lab=vcm}
C {devices/lab_pin.sym} -960 -160 1 1 {name=l108 lab=vhn}
C {devices/lab_pin.sym} -1260 -160 1 1 {name=l109 lab=vrefn}
C {devices/lab_wire.sym} 100 -260 0 0 {name=l110 lab=cdp}
C {devices/lab_pin.sym} 1260 -620 0 1 {name=l111 lab=sump}
C {devices/lab_pin.sym} 1880 -620 0 0 {name=l112 lab=outp}
C {devices/lab_pin.sym} 0 620 0 0 {name=l113 lab=vinn}
C {devices/lab_pin.sym} 320 390 1 0 {name=l114 lab=vcm}
C {devices/lab_wire.sym} 290 620 0 0 {name=l115 lab=csn}
C {devices/lab_pin.sym} 720 390 1 0 {name=l116 lab=vcm}
C {devices/lab_wire.sym} 700 620 0 0 {name=l117 lab=farn}
C {devices/lab_pin.sym} 240 160 1 0 {name=l118 lab=vcm}
C {devices/lab_pin.sym} -60 160 1 0 {name=l119 lab=vrefn}
C {devices/lab_pin.sym} -360 160 1 0 {name=l120 lab=vhn}
C {devices/lab_pin.sym} -660 160 1 0 {name=l121 lab=vcm}
C {devices/lab_pin.sym} -960 160 1 0 {name=l122 lab=vhp}
C {devices/lab_pin.sym} -1260 160 1 0 {name=l123 lab=vrefp}
C {devices/lab_wire.sym} 100 260 0 0 {name=l124 lab=cdn}
C {devices/lab_pin.sym} 1260 620 0 1 {name=l125 lab=sumn}
C {devices/lab_pin.sym} 1880 620 0 0 {name=l126 lab=outn}
N 170 -700 170 -620 {lab=vinp}
N 170 -620 170 -540 {lab=vinp}
N 230 -700 230 -620 {lab=csp}
N 230 -620 230 -540 {lab=csp}
N 0 -620 170 -620 {lab=vinp}
N 270 -450 320 -450 {lab=csp}
N 320 -450 370 -450 {lab=csp}
N 270 -390 320 -390 {lab=vcm}
N 320 -390 370 -390 {lab=vcm}
N 230 -620 290 -620 {lab=csp}
N 290 -620 320 -620 {lab=csp}
N 320 -620 380 -620 {lab=csp}
N 380 -620 460 -620 {lab=csp}
N 320 -620 320 -450 {lab=csp}
N 380 -680 380 -620 {lab=csp}
N 670 -450 720 -450 {lab=farp}
N 720 -450 770 -450 {lab=farp}
N 670 -390 720 -390 {lab=vcm}
N 720 -390 770 -390 {lab=vcm}
N 950 -700 950 -620 {lab=farp}
N 950 -620 950 -540 {lab=farp}
N 1010 -700 1010 -620 {lab=sump}
N 1010 -620 1010 -540 {lab=sump}
N 520 -620 560 -620 {lab=farp}
N 560 -620 620 -620 {lab=farp}
N 620 -620 700 -620 {lab=farp}
N 700 -620 720 -620 {lab=farp}
N 720 -620 950 -620 {lab=farp}
N 720 -620 720 -450 {lab=farp}
N 620 -680 620 -620 {lab=farp}
N 560 -620 560 -260 {lab=farp}
N 520 -260 560 -260 {lab=farp}
N 190 -220 240 -220 {lab=cdp}
N 240 -220 290 -220 {lab=cdp}
N 190 -160 240 -160 {lab=vcm}
N 240 -160 290 -160 {lab=vcm}
N 240 -260 240 -220 {lab=cdp}
N -110 -220 -60 -220 {lab=cdp}
N -60 -220 -10 -220 {lab=cdp}
N -110 -160 -60 -160 {lab=vrefp}
N -60 -160 -10 -160 {lab=vrefp}
N -60 -260 -60 -220 {lab=cdp}
N -410 -220 -360 -220 {lab=cdp}
N -360 -220 -310 -220 {lab=cdp}
N -410 -160 -360 -160 {lab=vhp}
N -360 -160 -310 -160 {lab=vhp}
N -360 -260 -360 -220 {lab=cdp}
N -710 -220 -660 -220 {lab=cdp}
N -660 -220 -610 -220 {lab=cdp}
N -710 -160 -660 -160 {lab=vcm}
N -660 -160 -610 -160 {lab=vcm}
N -660 -260 -660 -220 {lab=cdp}
N -1010 -220 -960 -220 {lab=cdp}
N -960 -220 -910 -220 {lab=cdp}
N -1010 -160 -960 -160 {lab=vhn}
N -960 -160 -910 -160 {lab=vhn}
N -960 -260 -960 -220 {lab=cdp}
N -1310 -220 -1260 -220 {lab=cdp}
N -1260 -220 -1210 -220 {lab=cdp}
N -1310 -160 -1260 -160 {lab=vrefn}
N -1260 -160 -1210 -160 {lab=vrefn}
N -1260 -260 -1260 -220 {lab=cdp}
N 240 -260 460 -260 {lab=cdp}
N -60 -260 100 -260 {lab=cdp}
N 100 -260 240 -260 {lab=cdp}
N -360 -260 -60 -260 {lab=cdp}
N -660 -260 -360 -260 {lab=cdp}
N -960 -260 -660 -260 {lab=cdp}
N -1260 -260 -960 -260 {lab=cdp}
N -1480 -260 -1260 -260 {lab=cdp}
N -1480 -260 -1480 -200 {lab=cdp}
N 1010 -620 1100 -620 {lab=sump}
N 1100 -620 1260 -620 {lab=sump}
N 1100 -620 1100 -560 {lab=sump}
N 1100 -800 1100 -620 {lab=sump}
N 1100 -800 1200 -800 {lab=sump}
N 1200 -800 1380 -800 {lab=sump}
N 1380 -800 1560 -800 {lab=sump}
N 1560 -800 1740 -800 {lab=sump}
N 1740 -800 1920 -800 {lab=sump}
N 1920 -800 2020 -800 {lab=sump}
N 1200 -740 1380 -740 {lab=outp}
N 1380 -740 1560 -740 {lab=outp}
N 1560 -740 1740 -740 {lab=outp}
N 1740 -740 1920 -740 {lab=outp}
N 1920 -740 2020 -740 {lab=outp}
N 2020 -740 2160 -740 {lab=outp}
N 2160 -740 2160 -620 {lab=outp}
N 1880 -620 2160 -620 {lab=outp}
N 2160 -620 2160 -560 {lab=outp}
N 170 620 170 700 {lab=vinn}
N 170 540 170 620 {lab=vinn}
N 230 620 230 700 {lab=csn}
N 230 540 230 620 {lab=csn}
N 0 620 170 620 {lab=vinn}
N 270 450 320 450 {lab=csn}
N 320 450 370 450 {lab=csn}
N 270 390 320 390 {lab=vcm}
N 320 390 370 390 {lab=vcm}
N 230 620 290 620 {lab=csn}
N 290 620 320 620 {lab=csn}
N 320 620 380 620 {lab=csn}
N 380 620 460 620 {lab=csn}
N 320 450 320 620 {lab=csn}
N 380 620 380 680 {lab=csn}
N 670 450 720 450 {lab=farn}
N 720 450 770 450 {lab=farn}
N 670 390 720 390 {lab=vcm}
N 720 390 770 390 {lab=vcm}
N 950 620 950 700 {lab=farn}
N 950 540 950 620 {lab=farn}
N 1010 620 1010 700 {lab=sumn}
N 1010 540 1010 620 {lab=sumn}
N 520 620 560 620 {lab=farn}
N 560 620 620 620 {lab=farn}
N 620 620 700 620 {lab=farn}
N 700 620 720 620 {lab=farn}
N 720 620 950 620 {lab=farn}
N 720 450 720 620 {lab=farn}
N 620 620 620 680 {lab=farn}
N 560 260 560 620 {lab=farn}
N 520 260 560 260 {lab=farn}
N 190 220 240 220 {lab=cdn}
N 240 220 290 220 {lab=cdn}
N 190 160 240 160 {lab=vcm}
N 240 160 290 160 {lab=vcm}
N 240 220 240 260 {lab=cdn}
N -110 220 -60 220 {lab=cdn}
N -60 220 -10 220 {lab=cdn}
N -110 160 -60 160 {lab=vrefn}
N -60 160 -10 160 {lab=vrefn}
N -60 220 -60 260 {lab=cdn}
N -410 220 -360 220 {lab=cdn}
N -360 220 -310 220 {lab=cdn}
N -410 160 -360 160 {lab=vhn}
N -360 160 -310 160 {lab=vhn}
N -360 220 -360 260 {lab=cdn}
N -710 220 -660 220 {lab=cdn}
N -660 220 -610 220 {lab=cdn}
N -710 160 -660 160 {lab=vcm}
N -660 160 -610 160 {lab=vcm}
N -660 220 -660 260 {lab=cdn}
N -1010 220 -960 220 {lab=cdn}
N -960 220 -910 220 {lab=cdn}
N -1010 160 -960 160 {lab=vhp}
N -960 160 -910 160 {lab=vhp}
N -960 220 -960 260 {lab=cdn}
N -1310 220 -1260 220 {lab=cdn}
N -1260 220 -1210 220 {lab=cdn}
N -1310 160 -1260 160 {lab=vrefp}
N -1260 160 -1210 160 {lab=vrefp}
N -1260 220 -1260 260 {lab=cdn}
N 240 260 460 260 {lab=cdn}
N -60 260 100 260 {lab=cdn}
N 100 260 240 260 {lab=cdn}
N -360 260 -60 260 {lab=cdn}
N -660 260 -360 260 {lab=cdn}
N -960 260 -660 260 {lab=cdn}
N -1260 260 -960 260 {lab=cdn}
N -1480 260 -1260 260 {lab=cdn}
N -1480 200 -1480 260 {lab=cdn}
N 1010 620 1100 620 {lab=sumn}
N 1100 620 1260 620 {lab=sumn}
N 1100 560 1100 620 {lab=sumn}
N 1100 620 1100 800 {lab=sumn}
N 1100 800 1200 800 {lab=sumn}
N 1200 800 1380 800 {lab=sumn}
N 1380 800 1560 800 {lab=sumn}
N 1560 800 1740 800 {lab=sumn}
N 1740 800 1920 800 {lab=sumn}
N 1920 800 2020 800 {lab=sumn}
N 1200 740 1380 740 {lab=outn}
N 1380 740 1560 740 {lab=outn}
N 1560 740 1740 740 {lab=outn}
N 1740 740 1920 740 {lab=outn}
N 1920 740 2020 740 {lab=outn}
N 2020 740 2160 740 {lab=outn}
N 2160 620 2160 740 {lab=outn}
N 1880 620 2160 620 {lab=outn}
N 2160 560 2160 620 {lab=outn}
T {Integrator 1 network, p side on top, n side mirrored below} -1300 -1100 0 0 0.4 0.4 {}
T {p side} 0 -920 0 0 0.4 0.4 {}
T {input 0.5 to 1.3 V, 1.25 kohm worst at ss_cold} 80 -850 0 0 0.2 0.2 {}
T {0.42 kohm at ss_cold, 3x to keep charge transfer out of saturation} -240 -425 0 0 0.2 0.2 {}
T {opens first, carries Cs1 and Cd1, 0.63 kohm at ss_cold} 600 -330 0 0 0.2 0.2 {}
T {opens first, 0.42 kohm at ss_cold} 880 -850 0 0 0.2 0.2 {}
T {Cd1 reset from up to 0.4 V, 1.05 kohm} 130 -100 0 0 0.2 0.2 {}
T {vrefp 1.3 V passes the pfet, 0.74 kohm} -170 -100 0 0 0.2 0.2 {}
T {vhp 1.1 V, mostly pfet, 1.0 kohm} -470 -100 0 0 0.2 0.2 {}
T {vcm, 1.25 kohm} -770 -100 0 0 0.2 0.2 {}
T {vhn 0.7 V, mostly nfet, 0.7 kohm} -1070 -100 0 0 0.2 0.2 {}
T {vrefn 0.5 V passes the nfet, 0.42 kohm} -1370 -100 0 0 0.2 0.2 {}
T {Ci1 reset, held for many clocks} 1880 -860 0 0 0.2 0.2 {}
T {Cs1 1 pF} 395 -642 0 0 0.2 0.2 {}
T {Cd1 1 pF} 395 -282 0 0 0.2 0.2 {}
T {Ci1 unit} 1200 -860 0 0 0.2 0.2 {}
T {est. wire} 395 -720 0 0 0.2 0.2 {}
T {est. wire} -1550 -175 0 0 0.2 0.2 {}
T {est. wire} 635 -720 0 0 0.2 0.2 {}
T {est. wire} 1030 -535 0 0 0.2 0.2 {}
T {est. wire} 2090 -535 0 0 0.2 0.2 {}
T {n side} 0 910 0 0 0.4 0.4 {}
T {input 0.5 to 1.3 V, 1.25 kohm worst at ss_cold} 80 840 0 0 0.2 0.2 {}
T {0.42 kohm at ss_cold, 3x to keep charge transfer out of saturation} -240 415 0 0 0.2 0.2 {}
T {opens first, carries Cs1 and Cd1, 0.63 kohm at ss_cold} 600 320 0 0 0.2 0.2 {}
T {opens first, 0.42 kohm at ss_cold} 880 840 0 0 0.2 0.2 {}
T {Cd1 reset from up to 0.4 V, 1.05 kohm} 130 90 0 0 0.2 0.2 {}
T {vrefn 0.5 V passes the nfet, 0.42 kohm} -170 90 0 0 0.2 0.2 {}
T {vhn 0.7 V, mostly nfet, 0.7 kohm} -470 90 0 0 0.2 0.2 {}
T {vcm, 1.25 kohm} -770 90 0 0 0.2 0.2 {}
T {vhp 1.1 V, mostly pfet, 1.0 kohm} -1070 90 0 0 0.2 0.2 {}
T {vrefp 1.3 V passes the pfet, 0.74 kohm} -1370 90 0 0 0.2 0.2 {}
T {Ci1 reset, held for many clocks} 1880 850 0 0 0.2 0.2 {}
T {Cs1 1 pF} 395 632 0 0 0.2 0.2 {}
T {Cd1 1 pF} 395 272 0 0 0.2 0.2 {}
T {Ci1 unit} 1200 850 0 0 0.2 0.2 {}
T {est. wire} 395 710 0 0 0.2 0.2 {}
T {est. wire} -1550 165 0 0 0.2 0.2 {}
T {est. wire} 635 710 0 0 0.2 0.2 {}
T {est. wire} 1030 525 0 0 0.2 0.2 {}
T {est. wire} 2090 525 0 0 0.2 0.2 {}
