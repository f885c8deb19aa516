v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Five-level DAC select, decoded by the count of ones in therm} 0 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vccd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=therm3}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=therm2}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=therm1}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=therm0}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=p1}
C {devices/opin.sym} -400 -460 0 0 {name=p8 lab=dp2}
C {devices/opin.sym} -400 -440 0 0 {name=p9 lab=dp2_b}
C {devices/opin.sym} -400 -420 0 0 {name=p10 lab=dp1}
C {devices/opin.sym} -400 -400 0 0 {name=p11 lab=dp1_b}
C {devices/opin.sym} -400 -380 0 0 {name=p12 lab=dz}
C {devices/opin.sym} -400 -360 0 0 {name=p13 lab=dz_b}
C {devices/opin.sym} -400 -340 0 0 {name=p14 lab=dm1}
C {devices/opin.sym} -400 -320 0 0 {name=p15 lab=dm1_b}
C {devices/opin.sym} -400 -300 0 0 {name=p16 lab=dm2}
C {devices/opin.sym} -400 -280 0 0 {name=p17 lab=dm2_b}
C {devices/opin.sym} -400 -260 0 0 {name=p18 lab=uap}
C {devices/opin.sym} -400 -240 0 0 {name=p19 lab=uap_b}
C {devices/opin.sym} -400 -220 0 0 {name=p20 lab=uaz}
C {devices/opin.sym} -400 -200 0 0 {name=p21 lab=uaz_b}
C {devices/opin.sym} -400 -180 0 0 {name=p22 lab=uam}
C {devices/opin.sym} -400 -160 0 0 {name=p23 lab=uam_b}
C {devices/opin.sym} -400 -140 0 0 {name=p24 lab=ubp}
C {devices/opin.sym} -400 -120 0 0 {name=p25 lab=ubp_b}
C {devices/opin.sym} -400 -100 0 0 {name=p26 lab=ubz}
C {devices/opin.sym} -400 -80 0 0 {name=p27 lab=ubz_b}
C {devices/opin.sym} -400 -60 0 0 {name=p28 lab=ubm}
C {devices/opin.sym} -400 -40 0 0 {name=p29 lab=ubm_b}
C {sky130_stdcells/and2_1.sym} 0 0 0 0 {name=xc01 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 -20 0 0 {name=l1 sig_type=std_logic lab=therm0}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=therm1}
C {devices/lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=c01}
T {count by pairs} -40 30 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 0 250 0 0 {name=xs01 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 230 0 0 {name=l4 sig_type=std_logic lab=therm0}
C {devices/lab_pin.sym} -60 270 0 0 {name=l5 sig_type=std_logic lab=therm1}
C {devices/lab_pin.sym} 60 250 0 1 {name=l6 sig_type=std_logic lab=s01}
C {sky130_stdcells/nor2_1.sym} 0 500 0 0 {name=xz01 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 480 0 0 {name=l7 sig_type=std_logic lab=therm0}
C {devices/lab_pin.sym} -60 520 0 0 {name=l8 sig_type=std_logic lab=therm1}
C {devices/lab_pin.sym} 60 500 0 1 {name=l9 sig_type=std_logic lab=z01}
C {sky130_stdcells/and2_1.sym} 0 750 0 0 {name=xc23 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 730 0 0 {name=l10 sig_type=std_logic lab=therm2}
C {devices/lab_pin.sym} -60 770 0 0 {name=l11 sig_type=std_logic lab=therm3}
C {devices/lab_pin.sym} 60 750 0 1 {name=l12 sig_type=std_logic lab=c23}
C {sky130_stdcells/xor2_1.sym} 0 1000 0 0 {name=xs23 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 980 0 0 {name=l13 sig_type=std_logic lab=therm2}
C {devices/lab_pin.sym} -60 1020 0 0 {name=l14 sig_type=std_logic lab=therm3}
C {devices/lab_pin.sym} 60 1000 0 1 {name=l15 sig_type=std_logic lab=s23}
C {sky130_stdcells/nor2_1.sym} 0 1250 0 0 {name=xz23 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 1230 0 0 {name=l16 sig_type=std_logic lab=therm2}
C {devices/lab_pin.sym} -60 1270 0 0 {name=l17 sig_type=std_logic lab=therm3}
C {devices/lab_pin.sym} 60 1250 0 1 {name=l18 sig_type=std_logic lab=z23}
C {sky130_stdcells/and2_1.sym} 300 0 0 0 {name=xe4 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -20 0 0 {name=l19 sig_type=std_logic lab=c01}
C {devices/lab_pin.sym} 240 20 0 0 {name=l20 sig_type=std_logic lab=c23}
C {devices/lab_pin.sym} 360 0 0 1 {name=l21 sig_type=std_logic lab=e4}
T {four ones} 260 30 0 0 0.2 0.2 {}
C {sky130_stdcells/a22o_1.sym} 300 250 0 0 {name=xe3 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 220 190 0 0 {name=l22 sig_type=std_logic lab=c01}
C {devices/lab_pin.sym} 220 230 0 0 {name=l23 sig_type=std_logic lab=s23}
C {devices/lab_pin.sym} 220 270 0 0 {name=l24 sig_type=std_logic lab=s01}
C {devices/lab_pin.sym} 220 310 0 0 {name=l25 sig_type=std_logic lab=c23}
C {devices/lab_pin.sym} 380 250 0 1 {name=l26 sig_type=std_logic lab=e3}
T {three ones} 260 280 0 0 0.2 0.2 {}
C {sky130_stdcells/a222oi_1.sym} 300 500 0 0 {name=xe2 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 220 400 0 0 {name=l27 sig_type=std_logic lab=c01}
C {devices/lab_pin.sym} 220 440 0 0 {name=l28 sig_type=std_logic lab=z23}
C {devices/lab_pin.sym} 220 480 0 0 {name=l29 sig_type=std_logic lab=z01}
C {devices/lab_pin.sym} 220 520 0 0 {name=l30 sig_type=std_logic lab=c23}
C {devices/lab_pin.sym} 220 560 0 0 {name=l31 sig_type=std_logic lab=s01}
C {devices/lab_pin.sym} 220 600 0 0 {name=l32 sig_type=std_logic lab=s23}
C {devices/lab_pin.sym} 380 500 0 1 {name=l33 sig_type=std_logic lab=e2_n}
T {two ones} 260 530 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 300 750 0 0 {name=xe2i VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 750 0 0 {name=l34 sig_type=std_logic lab=e2_n}
C {devices/lab_pin.sym} 340 750 0 1 {name=l35 sig_type=std_logic lab=e2}
C {sky130_stdcells/a22o_1.sym} 300 1000 0 0 {name=xe1 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 220 940 0 0 {name=l36 sig_type=std_logic lab=s01}
C {devices/lab_pin.sym} 220 980 0 0 {name=l37 sig_type=std_logic lab=z23}
C {devices/lab_pin.sym} 220 1020 0 0 {name=l38 sig_type=std_logic lab=z01}
C {devices/lab_pin.sym} 220 1060 0 0 {name=l39 sig_type=std_logic lab=s23}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l40 sig_type=std_logic lab=e1}
T {one one} 260 1030 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 300 1250 0 0 {name=xe0 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 1230 0 0 {name=l41 sig_type=std_logic lab=z01}
C {devices/lab_pin.sym} 240 1270 0 0 {name=l42 sig_type=std_logic lab=z23}
C {devices/lab_pin.sym} 360 1250 0 1 {name=l43 sig_type=std_logic lab=e0}
T {no ones} 260 1280 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 600 0 0 0 {name=xge3 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 540 -20 0 0 {name=l44 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 540 20 0 0 {name=l45 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 660 0 0 1 {name=l46 sig_type=std_logic lab=ge3}
C {sky130_stdcells/or2_1.sym} 600 250 0 0 {name=xle1 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 540 230 0 0 {name=l47 sig_type=std_logic lab=e0}
C {devices/lab_pin.sym} 540 270 0 0 {name=l48 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 660 250 0 1 {name=l49 sig_type=std_logic lab=le1}
C {sky130_stdcells/nor2_1.sym} 600 500 0 0 {name=xmid VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 540 480 0 0 {name=l50 sig_type=std_logic lab=e0}
C {devices/lab_pin.sym} 540 520 0 0 {name=l51 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 660 500 0 1 {name=l52 sig_type=std_logic lab=mid}
C {sky130_stdcells/nand2_1.sym} 900 0 0 0 {name=xdp2_g VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 -20 0 0 {name=l53 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 840 20 0 0 {name=l54 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 960 0 0 1 {name=l55 sig_type=std_logic lab=dp2_b}
T {gated by late phase 1} 860 30 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 0 0 0 {name=xdp2_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 0 0 0 {name=l56 sig_type=std_logic lab=dp2_b}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l57 sig_type=std_logic lab=dp2}
C {sky130_stdcells/nand2_1.sym} 900 250 0 0 {name=xdp1_g VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 230 0 0 {name=l58 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 840 270 0 0 {name=l59 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 960 250 0 1 {name=l60 sig_type=std_logic lab=dp1_b}
C {sky130_stdcells/inv_1.sym} 1200 250 0 0 {name=xdp1_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 250 0 0 {name=l61 sig_type=std_logic lab=dp1_b}
C {devices/lab_pin.sym} 1240 250 0 1 {name=l62 sig_type=std_logic lab=dp1}
C {sky130_stdcells/nand2_1.sym} 900 500 0 0 {name=xdz_g VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 480 0 0 {name=l63 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 840 520 0 0 {name=l64 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 960 500 0 1 {name=l65 sig_type=std_logic lab=dz_b}
C {sky130_stdcells/inv_1.sym} 1200 500 0 0 {name=xdz_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 500 0 0 {name=l66 sig_type=std_logic lab=dz_b}
C {devices/lab_pin.sym} 1240 500 0 1 {name=l67 sig_type=std_logic lab=dz}
C {sky130_stdcells/nand2_1.sym} 900 750 0 0 {name=xdm1_g VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 730 0 0 {name=l68 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 840 770 0 0 {name=l69 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 960 750 0 1 {name=l70 sig_type=std_logic lab=dm1_b}
C {sky130_stdcells/inv_1.sym} 1200 750 0 0 {name=xdm1_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 750 0 0 {name=l71 sig_type=std_logic lab=dm1_b}
C {devices/lab_pin.sym} 1240 750 0 1 {name=l72 sig_type=std_logic lab=dm1}
C {sky130_stdcells/nand2_1.sym} 900 1000 0 0 {name=xdm2_g VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 980 0 0 {name=l73 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 840 1020 0 0 {name=l74 sig_type=std_logic lab=e0}
C {devices/lab_pin.sym} 960 1000 0 1 {name=l75 sig_type=std_logic lab=dm2_b}
C {sky130_stdcells/inv_1.sym} 1200 1000 0 0 {name=xdm2_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1000 0 0 {name=l76 sig_type=std_logic lab=dm2_b}
C {devices/lab_pin.sym} 1240 1000 0 1 {name=l77 sig_type=std_logic lab=dm2}
C {sky130_stdcells/nand2_1.sym} 900 1250 0 0 {name=xuap_g VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 1230 0 0 {name=l78 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 840 1270 0 0 {name=l79 sig_type=std_logic lab=ge3}
C {devices/lab_pin.sym} 960 1250 0 1 {name=l80 sig_type=std_logic lab=uap_b}
C {sky130_stdcells/inv_1.sym} 1200 1250 0 0 {name=xuap_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1250 0 0 {name=l81 sig_type=std_logic lab=uap_b}
C {devices/lab_pin.sym} 1240 1250 0 1 {name=l82 sig_type=std_logic lab=uap}
C {sky130_stdcells/nand2_1.sym} 900 1500 0 0 {name=xuaz_g VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 1480 0 0 {name=l83 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 840 1520 0 0 {name=l84 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 960 1500 0 1 {name=l85 sig_type=std_logic lab=uaz_b}
C {sky130_stdcells/inv_1.sym} 1200 1500 0 0 {name=xuaz_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1500 0 0 {name=l86 sig_type=std_logic lab=uaz_b}
C {devices/lab_pin.sym} 1240 1500 0 1 {name=l87 sig_type=std_logic lab=uaz}
C {sky130_stdcells/nand2_1.sym} 900 1750 0 0 {name=xuam_g VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 1730 0 0 {name=l88 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 840 1770 0 0 {name=l89 sig_type=std_logic lab=le1}
C {devices/lab_pin.sym} 960 1750 0 1 {name=l90 sig_type=std_logic lab=uam_b}
C {sky130_stdcells/inv_1.sym} 1200 1750 0 0 {name=xuam_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1750 0 0 {name=l91 sig_type=std_logic lab=uam_b}
C {devices/lab_pin.sym} 1240 1750 0 1 {name=l92 sig_type=std_logic lab=uam}
C {sky130_stdcells/nand2_1.sym} 900 2000 0 0 {name=xubp_g VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 1980 0 0 {name=l93 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 840 2020 0 0 {name=l94 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 960 2000 0 1 {name=l95 sig_type=std_logic lab=ubp_b}
C {sky130_stdcells/inv_1.sym} 1200 2000 0 0 {name=xubp_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 2000 0 0 {name=l96 sig_type=std_logic lab=ubp_b}
C {devices/lab_pin.sym} 1240 2000 0 1 {name=l97 sig_type=std_logic lab=ubp}
C {sky130_stdcells/nand2_1.sym} 900 2250 0 0 {name=xubz_g VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 2230 0 0 {name=l98 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 840 2270 0 0 {name=l99 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 960 2250 0 1 {name=l100 sig_type=std_logic lab=ubz_b}
C {sky130_stdcells/inv_1.sym} 1200 2250 0 0 {name=xubz_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 2250 0 0 {name=l101 sig_type=std_logic lab=ubz_b}
C {devices/lab_pin.sym} 1240 2250 0 1 {name=l102 sig_type=std_logic lab=ubz}
C {sky130_stdcells/nand2_1.sym} 900 2500 0 0 {name=xubm_g VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 2480 0 0 {name=l103 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 840 2520 0 0 {name=l104 sig_type=std_logic lab=e0}
C {devices/lab_pin.sym} 960 2500 0 1 {name=l105 sig_type=std_logic lab=ubm_b}
C {sky130_stdcells/inv_1.sym} 1200 2500 0 0 {name=xubm_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 2500 0 0 {name=l106 sig_type=std_logic lab=ubm_b}
C {devices/lab_pin.sym} 1240 2500 0 1 {name=l107 sig_type=std_logic lab=ubm}
