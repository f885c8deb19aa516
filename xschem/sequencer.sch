v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slot counter, non-overlap and half-reference slots (sky130_fd_sc_hd on vccd)} 0 -700 0 0 0.3 0.3 {}
T {async assert, sync release} -40 30 0 0 0.2 0.2 {}
T {reset to slot 2 (11)} -40 230 0 0 0.2 0.2 {}
T {one bit moves an edge, so decodes do not glitch} 260 230 0 0 0.2 0.2 {}
T {phase 1 waits for p2 low} -40 630 0 0 0.2 0.2 {}
T {3 delays: 1 ns non-overlap at ff_hot} 260 630 0 0 0.2 0.2 {}
T {early to late} 1160 630 0 0 0.2 0.2 {}
T {phase 2 waits for p1 low} -40 830 0 0 0.2 0.2 {}
T {output short from p1 low until X is on the output} 260 1030 0 0 0.2 0.2 {}
T {3 delays: reset opens 1 ns before C1 leaves ref} 860 1030 0 0 0.2 0.2 {}
T {step 2 after s2 low} 560 1230 0 0 0.2 0.2 {}
T {4 delays: C4 leaves the output 1 ns before C1 and C2 leave vcm and ref} 860 1280 0 0 0.2 0.2 {}
T {line driver} 2060 30 0 0 0.2 0.2 {}
T {decimator clock} 2360 2230 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vccd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=rst_n}
C {devices/opin.sym} -400 -520 0 0 {name=p5 lab=p1}
C {devices/opin.sym} -400 -500 0 0 {name=p6 lab=p1_b}
C {devices/opin.sym} -400 -480 0 0 {name=p7 lab=p1e}
C {devices/opin.sym} -400 -460 0 0 {name=p8 lab=p1e_b}
C {devices/opin.sym} -400 -440 0 0 {name=p9 lab=p2}
C {devices/opin.sym} -400 -420 0 0 {name=p10 lab=p2_b}
C {devices/opin.sym} -400 -400 0 0 {name=p11 lab=p2e}
C {devices/opin.sym} -400 -380 0 0 {name=p12 lab=p2e_b}
C {devices/opin.sym} -400 -360 0 0 {name=p13 lab=s2}
C {devices/opin.sym} -400 -340 0 0 {name=p14 lab=s2_b}
C {devices/opin.sym} -400 -320 0 0 {name=p15 lab=s2e}
C {devices/opin.sym} -400 -300 0 0 {name=p16 lab=s2e_b}
C {devices/opin.sym} -400 -280 0 0 {name=p17 lab=s3}
C {devices/opin.sym} -400 -260 0 0 {name=p18 lab=s3_b}
C {devices/opin.sym} -400 -250 0 0 {name=p26 lab=s3e}
C {devices/opin.sym} -400 -245 0 0 {name=p27 lab=s3e_b}
C {devices/opin.sym} -400 -240 0 0 {name=p19 lab=sh}
C {devices/opin.sym} -400 -220 0 0 {name=p20 lab=sh_b}
C {devices/opin.sym} -400 -200 0 0 {name=p21 lab=lat}
C {devices/opin.sym} -400 -180 0 0 {name=p22 lab=lat_b}
C {devices/opin.sym} -400 -160 0 0 {name=p23 lab=rst}
C {devices/opin.sym} -400 -140 0 0 {name=p24 lab=rst_b}
C {devices/opin.sym} -400 -120 0 0 {name=p25 lab=fs_clk}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=xsync1 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=vccd}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 90 -20 0 1 {name=l4 sig_type=std_logic lab=sync1}
C {sky130_stdcells/dfrtp_1.sym} 300 0 0 0 {name=xsync2 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 -20 0 0 {name=l5 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 210 0 0 0 {name=l6 sig_type=std_logic lab=sync1}
C {devices/lab_pin.sym} 210 20 0 0 {name=l7 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 390 -20 0 1 {name=l8 sig_type=std_logic lab=rsync_n}
C {sky130_stdcells/dfstp_1.sym} 0 200 0 0 {name=xq0 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 180 0 0 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -90 200 0 0 {name=l10 sig_type=std_logic lab=q1_n}
C {devices/lab_pin.sym} -90 220 0 0 {name=l11 sig_type=std_logic lab=rsync_n}
C {devices/lab_pin.sym} 90 180 0 1 {name=l12 sig_type=std_logic lab=q0}
C {sky130_stdcells/dfstp_1.sym} 300 200 0 0 {name=xq1 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 180 0 0 {name=l13 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 210 200 0 0 {name=l14 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 210 220 0 0 {name=l15 sig_type=std_logic lab=rsync_n}
C {devices/lab_pin.sym} 390 180 0 1 {name=l16 sig_type=std_logic lab=q1}
C {sky130_stdcells/inv_1.sym} 600 200 0 0 {name=xq1inv VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 200 0 0 {name=l17 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 640 200 0 1 {name=l18 sig_type=std_logic lab=q1_n}
C {sky130_stdcells/nor2_1.sym} 900 200 0 0 {name=xslot3 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 180 0 0 {name=l19 sig_type=std_logic lab=q1_n}
C {devices/lab_pin.sym} 840 220 0 0 {name=l20 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 960 200 0 1 {name=l21 sig_type=std_logic lab=slot3r}
C {sky130_stdcells/inv_1.sym} 1200 200 0 0 {name=xslot3i VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 200 0 0 {name=l22 sig_type=std_logic lab=slot3r}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l23 sig_type=std_logic lab=slot3r_b}
C {sky130_stdcells/nor2_1.sym} 0 600 0 0 {name=xnov1 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 580 0 0 {name=l24 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -60 620 0 0 {name=l25 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 60 600 0 1 {name=l26 sig_type=std_logic lab=x1}
C {sky130_stdcells/dlygate4sd3_1.sym} 300 600 0 0 {name=xd1a VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 600 0 0 {name=l27 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 340 600 0 1 {name=l28 sig_type=std_logic lab=x1a}
C {sky130_stdcells/dlygate4sd3_1.sym} 600 600 0 0 {name=xd1b VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 600 0 0 {name=l29 sig_type=std_logic lab=x1a}
C {devices/lab_pin.sym} 640 600 0 1 {name=l30 sig_type=std_logic lab=x1b}
C {sky130_stdcells/dlygate4sd3_1.sym} 900 600 0 0 {name=xd1c VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 600 0 0 {name=l31 sig_type=std_logic lab=x1b}
C {devices/lab_pin.sym} 940 600 0 1 {name=l32 sig_type=std_logic lab=e1}
C {sky130_stdcells/dlygate4sd3_1.sym} 1200 600 0 0 {name=xd1d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 600 0 0 {name=l33 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1240 600 0 1 {name=l34 sig_type=std_logic lab=l1}
C {sky130_stdcells/nor2_1.sym} 0 800 0 0 {name=xnov2 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 780 0 0 {name=l35 sig_type=std_logic lab=q1_n}
C {devices/lab_pin.sym} -60 820 0 0 {name=l36 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 60 800 0 1 {name=l37 sig_type=std_logic lab=x2}
C {sky130_stdcells/dlygate4sd3_1.sym} 300 800 0 0 {name=xd2a VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 800 0 0 {name=l38 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 340 800 0 1 {name=l39 sig_type=std_logic lab=x2a}
C {sky130_stdcells/dlygate4sd3_1.sym} 600 800 0 0 {name=xd2b VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 800 0 0 {name=l40 sig_type=std_logic lab=x2a}
C {devices/lab_pin.sym} 640 800 0 1 {name=l41 sig_type=std_logic lab=x2b}
C {sky130_stdcells/dlygate4sd3_1.sym} 900 800 0 0 {name=xd2c VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 800 0 0 {name=l42 sig_type=std_logic lab=x2b}
C {devices/lab_pin.sym} 940 800 0 1 {name=l43 sig_type=std_logic lab=e2}
C {sky130_stdcells/dlygate4sd3_1.sym} 1200 800 0 0 {name=xd2d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 800 0 0 {name=l44 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1240 800 0 1 {name=l45 sig_type=std_logic lab=l2}
C {sky130_stdcells/dlygate4sd3_1.sym} 1500 800 0 0 {name=xd2e VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 800 0 0 {name=l46 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 1540 800 0 1 {name=l47 sig_type=std_logic lab=l2d}
C {sky130_stdcells/inv_1.sym} 0 1000 0 0 {name=xx2i VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1000 0 0 {name=l48 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 40 1000 0 1 {name=l49 sig_type=std_logic lab=x2_n}
C {sky130_stdcells/nor2_1.sym} 300 1000 0 0 {name=xsh VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 980 0 0 {name=l50 sig_type=std_logic lab=x2_n}
C {devices/lab_pin.sym} 240 1020 0 0 {name=l51 sig_type=std_logic lab=l2x}
C {devices/lab_pin.sym} 360 1000 0 1 {name=l52 sig_type=std_logic lab=shr}
C {sky130_stdcells/and3_1.sym} 600 1000 0 0 {name=xs2e VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 540 960 0 0 {name=l53 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l54 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 540 1040 0 0 {name=l55 sig_type=std_logic lab=x2a}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l56 sig_type=std_logic lab=s2er}
C {sky130_stdcells/dlygate4sd3_1.sym} 900 1000 0 0 {name=xd3a VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 1000 0 0 {name=l57 sig_type=std_logic lab=s2er}
C {devices/lab_pin.sym} 940 1000 0 1 {name=l58 sig_type=std_logic lab=s2a}
C {sky130_stdcells/dlygate4sd3_1.sym} 1200 1000 0 0 {name=xd3b VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1000 0 0 {name=l59 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 1240 1000 0 1 {name=l60 sig_type=std_logic lab=s2b2}
C {sky130_stdcells/dlygate4sd3_1.sym} 1500 1000 0 0 {name=xd3c VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l61 sig_type=std_logic lab=s2b2}
C {devices/lab_pin.sym} 1540 1000 0 1 {name=l62 sig_type=std_logic lab=s2r}
C {sky130_stdcells/nor2_1.sym} 600 1200 0 0 {name=xs3 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 540 1180 0 0 {name=l63 sig_type=std_logic lab=slot3r_b}
C {devices/lab_pin.sym} 540 1220 0 0 {name=l64 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l65 sig_type=std_logic lab=s3x}
C {sky130_stdcells/dlygate4sd3_1.sym} 900 1200 0 0 {name=xd4 VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 1200 0 0 {name=l66 sig_type=std_logic lab=s3x}
C {devices/lab_pin.sym} 940 1200 0 1 {name=l67 sig_type=std_logic lab=s3d1}
C {sky130_stdcells/dlygate4sd3_1.sym} 1100 1200 0 0 {name=xd4b VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l110 sig_type=std_logic lab=s3d1}
C {devices/lab_pin.sym} 1140 1200 0 1 {name=l111 sig_type=std_logic lab=s3d2}
C {sky130_stdcells/dlygate4sd3_1.sym} 1300 1200 0 0 {name=xd4c VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l112 sig_type=std_logic lab=s3d2}
C {devices/lab_pin.sym} 1340 1200 0 1 {name=l113 sig_type=std_logic lab=s3d3}
C {sky130_stdcells/dlygate4sd3_1.sym} 1500 1200 0 0 {name=xd4d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l118 sig_type=std_logic lab=s3d3}
C {devices/lab_pin.sym} 1540 1200 0 1 {name=l119 sig_type=std_logic lab=s3d4}
C {sky130_stdcells/inv_2.sym} 2100 1500 0 0 {name=xs3e_bd VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 1500 0 0 {name=l114 sig_type=std_logic lab=s3x}
C {devices/lab_pin.sym} 2140 1500 0 1 {name=l115 sig_type=std_logic lab=s3e_b}
C {sky130_stdcells/inv_2.sym} 2400 1500 0 0 {name=xs3e_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2360 1500 0 0 {name=l116 sig_type=std_logic lab=s3e_b}
C {devices/lab_pin.sym} 2440 1500 0 1 {name=l117 sig_type=std_logic lab=s3e}
C {sky130_stdcells/inv_4.sym} 2100 0 0 0 {name=xp1e_bd VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 0 0 0 {name=l68 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 2140 0 0 1 {name=l69 sig_type=std_logic lab=p1e_b}
C {sky130_stdcells/buf_8.sym} 2400 0 0 0 {name=xp1e_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2360 0 0 0 {name=l70 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 2440 0 0 1 {name=l71 sig_type=std_logic lab=p1e}
C {sky130_stdcells/inv_2.sym} 2100 200 0 0 {name=xp1_bd VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 200 0 0 {name=l72 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 2140 200 0 1 {name=l73 sig_type=std_logic lab=p1_b}
C {sky130_stdcells/inv_2.sym} 2400 200 0 0 {name=xp1_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2360 200 0 0 {name=l74 sig_type=std_logic lab=p1_b}
C {devices/lab_pin.sym} 2440 200 0 1 {name=l75 sig_type=std_logic lab=p1}
C {sky130_stdcells/inv_2.sym} 2100 400 0 0 {name=xp2e_bd VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 400 0 0 {name=l76 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2140 400 0 1 {name=l77 sig_type=std_logic lab=p2e_b}
C {sky130_stdcells/inv_2.sym} 2400 400 0 0 {name=xp2e_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2360 400 0 0 {name=l78 sig_type=std_logic lab=p2e_b}
C {devices/lab_pin.sym} 2440 400 0 1 {name=l79 sig_type=std_logic lab=p2e}
C {sky130_stdcells/inv_2.sym} 2100 600 0 0 {name=xp2_bd VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 600 0 0 {name=l80 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 2140 600 0 1 {name=l81 sig_type=std_logic lab=p2_b}
C {sky130_stdcells/inv_2.sym} 2400 600 0 0 {name=xp2_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2360 600 0 0 {name=l82 sig_type=std_logic lab=p2_b}
C {devices/lab_pin.sym} 2440 600 0 1 {name=l83 sig_type=std_logic lab=p2}
C {sky130_stdcells/inv_2.sym} 2100 800 0 0 {name=xsh_bd VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 800 0 0 {name=l84 sig_type=std_logic lab=shr}
C {devices/lab_pin.sym} 2140 800 0 1 {name=l85 sig_type=std_logic lab=sh_b}
C {sky130_stdcells/inv_2.sym} 2400 800 0 0 {name=xsh_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2360 800 0 0 {name=l86 sig_type=std_logic lab=sh_b}
C {devices/lab_pin.sym} 2440 800 0 1 {name=l87 sig_type=std_logic lab=sh}
C {sky130_stdcells/inv_2.sym} 2100 1000 0 0 {name=xs2e_bd VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 1000 0 0 {name=l88 sig_type=std_logic lab=s2ea}
C {devices/lab_pin.sym} 2140 1000 0 1 {name=l89 sig_type=std_logic lab=s2e_b}
C {sky130_stdcells/inv_2.sym} 2400 1000 0 0 {name=xs2e_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2360 1000 0 0 {name=l90 sig_type=std_logic lab=s2e_b}
C {devices/lab_pin.sym} 2440 1000 0 1 {name=l91 sig_type=std_logic lab=s2e}
C {sky130_stdcells/inv_2.sym} 2100 1200 0 0 {name=xs2_bd VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 1200 0 0 {name=l92 sig_type=std_logic lab=s2o}
C {devices/lab_pin.sym} 2140 1200 0 1 {name=l93 sig_type=std_logic lab=s2_b}
C {sky130_stdcells/inv_2.sym} 2400 1200 0 0 {name=xs2_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2360 1200 0 0 {name=l94 sig_type=std_logic lab=s2_b}
C {devices/lab_pin.sym} 2440 1200 0 1 {name=l95 sig_type=std_logic lab=s2}
C {sky130_stdcells/inv_2.sym} 2100 1400 0 0 {name=xs3_bd VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 1400 0 0 {name=l96 sig_type=std_logic lab=s3r}
C {devices/lab_pin.sym} 2140 1400 0 1 {name=l97 sig_type=std_logic lab=s3_b}
C {sky130_stdcells/inv_2.sym} 2400 1400 0 0 {name=xs3_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2360 1400 0 0 {name=l98 sig_type=std_logic lab=s3_b}
C {devices/lab_pin.sym} 2440 1400 0 1 {name=l99 sig_type=std_logic lab=s3}
C {sky130_stdcells/inv_2.sym} 2100 1600 0 0 {name=xlat_bd VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 1600 0 0 {name=l100 sig_type=std_logic lab=slot3r}
C {devices/lab_pin.sym} 2140 1600 0 1 {name=l101 sig_type=std_logic lab=lat_b}
C {sky130_stdcells/inv_2.sym} 2400 1600 0 0 {name=xlat_d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2360 1600 0 0 {name=l102 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 2440 1600 0 1 {name=l103 sig_type=std_logic lab=lat}
C {sky130_stdcells/inv_2.sym} 2100 2000 0 0 {name=xrst VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 2000 0 0 {name=l104 sig_type=std_logic lab=rsync_n}
C {devices/lab_pin.sym} 2140 2000 0 1 {name=l105 sig_type=std_logic lab=rst}
C {sky130_stdcells/inv_2.sym} 2400 2000 0 0 {name=xrst_b VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2360 2000 0 0 {name=l106 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2440 2000 0 1 {name=l107 sig_type=std_logic lab=rst_b}
C {sky130_stdcells/buf_2.sym} 2400 2200 0 0 {name=xfs VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2360 2200 0 0 {name=l108 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 2440 2200 0 1 {name=l109 sig_type=std_logic lab=fs_clk}
T {s2 closes with s2er, s2e 6 delays later; s2e opens first, s2 3 delays later} 560 1330 0 0 0.2 0.2 {}
T {4 more delays: sh holds the outputs together until s2e is on} 860 1630 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 600 1400 0 0 {name=xs2or VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 540 1380 0 0 {name=l121 sig_type=std_logic lab=s2er}
C {devices/lab_pin.sym} 540 1420 0 0 {name=l122 sig_type=std_logic lab=s2r}
C {devices/lab_pin.sym} 660 1400 0 1 {name=l123 sig_type=std_logic lab=s2o}
C {sky130_stdcells/dlygate4sd3_1.sym} 900 1400 0 0 {name=xd3d VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 1400 0 0 {name=l124 sig_type=std_logic lab=s2r}
C {devices/lab_pin.sym} 940 1400 0 1 {name=l125 sig_type=std_logic lab=s2r4}
C {sky130_stdcells/dlygate4sd3_1.sym} 1200 1400 0 0 {name=xd3e VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1400 0 0 {name=l126 sig_type=std_logic lab=s2r4}
C {devices/lab_pin.sym} 1240 1400 0 1 {name=l127 sig_type=std_logic lab=s2r5}
C {sky130_stdcells/dlygate4sd3_1.sym} 1500 1400 0 0 {name=xd3f VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l128 sig_type=std_logic lab=s2r5}
C {devices/lab_pin.sym} 1540 1400 0 1 {name=l129 sig_type=std_logic lab=s2r6}
C {sky130_stdcells/and2_1.sym} 1800 1400 0 0 {name=xs2and VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1740 1380 0 0 {name=l130 sig_type=std_logic lab=s2er}
C {devices/lab_pin.sym} 1740 1420 0 0 {name=l131 sig_type=std_logic lab=s2r6}
C {devices/lab_pin.sym} 1860 1400 0 1 {name=l132 sig_type=std_logic lab=s2ea}
C {sky130_stdcells/dlygate4sd3_1.sym} 900 1700 0 0 {name=xd2f VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 1700 0 0 {name=l133 sig_type=std_logic lab=l2d}
C {devices/lab_pin.sym} 940 1700 0 1 {name=l134 sig_type=std_logic lab=l2f}
C {sky130_stdcells/dlygate4sd3_1.sym} 1200 1700 0 0 {name=xd2g VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1700 0 0 {name=l135 sig_type=std_logic lab=l2f}
C {devices/lab_pin.sym} 1240 1700 0 1 {name=l136 sig_type=std_logic lab=l2g}
C {sky130_stdcells/dlygate4sd3_1.sym} 1500 1700 0 0 {name=xd2h VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 1700 0 0 {name=l137 sig_type=std_logic lab=l2g}
C {devices/lab_pin.sym} 1540 1700 0 1 {name=l138 sig_type=std_logic lab=l2h}
C {sky130_stdcells/dlygate4sd3_1.sym} 1800 1700 0 0 {name=xd2i VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1760 1700 0 0 {name=l139 sig_type=std_logic lab=l2h}
C {devices/lab_pin.sym} 1840 1700 0 1 {name=l140 sig_type=std_logic lab=l2x}
C {sky130_stdcells/dlygate4sd3_1.sym} 1800 1200 0 0 {name=xd4e VGND=vss VNB=vss VPB=vccd VPWR=vccd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1760 1200 0 0 {name=l141 sig_type=std_logic lab=s3d4}
C {devices/lab_pin.sym} 1840 1200 0 1 {name=l142 sig_type=std_logic lab=s3r}
