v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vrefp}
C {devices/iopin.sym} -400 -780 0 0 {name=p2 lab=vrefn}
C {devices/iopin.sym} -400 -760 0 0 {name=p3 lab=vss}
C {devices/opin.sym} -400 -740 0 0 {name=p4 lab=t13}
C {devices/opin.sym} -400 -720 0 0 {name=p5 lab=t15}
C {devices/opin.sym} -400 -700 0 0 {name=p6 lab=t17}
C {devices/opin.sym} -400 -680 0 0 {name=p7 lab=t19}
T {32 equal segments from vrefn (tap 0) to vrefp (tap 32)} -400 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R0 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=tap1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vrefn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {1.25 kohm, 20 uA through the ladder} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 0 0 0 {name=R1 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -30 0 0 {name=l4 lab=tap2}
C {devices/lab_pin.sym} 150 30 0 0 {name=l5 lab=tap1}
C {devices/lab_pin.sym} 130 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R2 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l7 lab=tap3}
C {devices/lab_pin.sym} 300 30 0 0 {name=l8 lab=tap2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 0 0 0 {name=R3 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 -30 0 0 {name=l10 lab=tap4}
C {devices/lab_pin.sym} 450 30 0 0 {name=l11 lab=tap3}
C {devices/lab_pin.sym} 430 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R4 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=tap5}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=tap4}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 0 0 0 {name=R5 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l16 lab=tap6}
C {devices/lab_pin.sym} 750 30 0 0 {name=l17 lab=tap5}
C {devices/lab_pin.sym} 730 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R6 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l19 lab=tap7}
C {devices/lab_pin.sym} 900 30 0 0 {name=l20 lab=tap6}
C {devices/lab_pin.sym} 880 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1050 0 0 0 {name=R7 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 -30 0 0 {name=l22 lab=tap8}
C {devices/lab_pin.sym} 1050 30 0 0 {name=l23 lab=tap7}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=R8 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 120 0 0 {name=l25 lab=tap9}
C {devices/lab_pin.sym} 0 180 0 0 {name=l26 lab=tap8}
C {devices/lab_pin.sym} -20 150 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 150 0 0 {name=R9 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 120 0 0 {name=l28 lab=tap10}
C {devices/lab_pin.sym} 150 180 0 0 {name=l29 lab=tap9}
C {devices/lab_pin.sym} 130 150 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 150 0 0 {name=R10 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 120 0 0 {name=l31 lab=tap11}
C {devices/lab_pin.sym} 300 180 0 0 {name=l32 lab=tap10}
C {devices/lab_pin.sym} 280 150 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 150 0 0 {name=R11 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 120 0 0 {name=l34 lab=tap12}
C {devices/lab_pin.sym} 450 180 0 0 {name=l35 lab=tap11}
C {devices/lab_pin.sym} 430 150 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 150 0 0 {name=R12 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 120 0 0 {name=l37 lab=t13}
C {devices/lab_pin.sym} 600 180 0 0 {name=l38 lab=tap12}
C {devices/lab_pin.sym} 580 150 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 150 0 0 {name=R13 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 120 0 0 {name=l40 lab=tap14}
C {devices/lab_pin.sym} 750 180 0 0 {name=l41 lab=t13}
C {devices/lab_pin.sym} 730 150 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 150 0 0 {name=R14 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 120 0 0 {name=l43 lab=t15}
C {devices/lab_pin.sym} 900 180 0 0 {name=l44 lab=tap14}
C {devices/lab_pin.sym} 880 150 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1050 150 0 0 {name=R15 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 120 0 0 {name=l46 lab=tap16}
C {devices/lab_pin.sym} 1050 180 0 0 {name=l47 lab=t15}
C {devices/lab_pin.sym} 1030 150 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R16 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l49 lab=t17}
C {devices/lab_pin.sym} 0 330 0 0 {name=l50 lab=tap16}
C {devices/lab_pin.sym} -20 300 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 300 0 0 {name=R17 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 270 0 0 {name=l52 lab=tap18}
C {devices/lab_pin.sym} 150 330 0 0 {name=l53 lab=t17}
C {devices/lab_pin.sym} 130 300 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=R18 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l55 lab=t19}
C {devices/lab_pin.sym} 300 330 0 0 {name=l56 lab=tap18}
C {devices/lab_pin.sym} 280 300 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 300 0 0 {name=R19 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 270 0 0 {name=l58 lab=tap20}
C {devices/lab_pin.sym} 450 330 0 0 {name=l59 lab=t19}
C {devices/lab_pin.sym} 430 300 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R20 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l61 lab=tap21}
C {devices/lab_pin.sym} 600 330 0 0 {name=l62 lab=tap20}
C {devices/lab_pin.sym} 580 300 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 300 0 0 {name=R21 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 270 0 0 {name=l64 lab=tap22}
C {devices/lab_pin.sym} 750 330 0 0 {name=l65 lab=tap21}
C {devices/lab_pin.sym} 730 300 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R22 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l67 lab=tap23}
C {devices/lab_pin.sym} 900 330 0 0 {name=l68 lab=tap22}
C {devices/lab_pin.sym} 880 300 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1050 300 0 0 {name=R23 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 270 0 0 {name=l70 lab=tap24}
C {devices/lab_pin.sym} 1050 330 0 0 {name=l71 lab=tap23}
C {devices/lab_pin.sym} 1030 300 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 450 0 0 {name=R24 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 420 0 0 {name=l73 lab=tap25}
C {devices/lab_pin.sym} 0 480 0 0 {name=l74 lab=tap24}
C {devices/lab_pin.sym} -20 450 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 450 0 0 {name=R25 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 420 0 0 {name=l76 lab=tap26}
C {devices/lab_pin.sym} 150 480 0 0 {name=l77 lab=tap25}
C {devices/lab_pin.sym} 130 450 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 450 0 0 {name=R26 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 420 0 0 {name=l79 lab=tap27}
C {devices/lab_pin.sym} 300 480 0 0 {name=l80 lab=tap26}
C {devices/lab_pin.sym} 280 450 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 450 0 0 {name=R27 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 420 0 0 {name=l82 lab=tap28}
C {devices/lab_pin.sym} 450 480 0 0 {name=l83 lab=tap27}
C {devices/lab_pin.sym} 430 450 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 450 0 0 {name=R28 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 420 0 0 {name=l85 lab=tap29}
C {devices/lab_pin.sym} 600 480 0 0 {name=l86 lab=tap28}
C {devices/lab_pin.sym} 580 450 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 450 0 0 {name=R29 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 420 0 0 {name=l88 lab=tap30}
C {devices/lab_pin.sym} 750 480 0 0 {name=l89 lab=tap29}
C {devices/lab_pin.sym} 730 450 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 450 0 0 {name=R30 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 420 0 0 {name=l91 lab=tap31}
C {devices/lab_pin.sym} 900 480 0 0 {name=l92 lab=tap30}
C {devices/lab_pin.sym} 880 450 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1050 450 0 0 {name=R31 W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 420 0 0 {name=l94 lab=vrefp}
C {devices/lab_pin.sym} 1050 480 0 0 {name=l95 lab=tap31}
C {devices/lab_pin.sym} 1030 450 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CT0 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 0 {name=l97 lab=t13}
C {devices/lab_pin.sym} 0 730 0 0 {name=l98 lab=vss}
T {1 pF holds the tap while four latches pull charge from it} 40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 0 0 {name=CT1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 670 0 0 {name=l99 lab=t15}
C {devices/lab_pin.sym} 200 730 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 700 0 0 {name=CT2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 670 0 0 {name=l101 lab=t17}
C {devices/lab_pin.sym} 400 730 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=CT3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 670 0 0 {name=l103 lab=t19}
C {devices/lab_pin.sym} 600 730 0 0 {name=l104 lab=vss}
