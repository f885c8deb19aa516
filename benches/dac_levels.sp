* dac_levels: integrator 1 with the half-reference and level_select, each of the 16 therm codes from reset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/bias_gen.spice
.include build/xschem/ota_int1.spice
.include build/xschem/ota_int2.spice
.include build/xschem/int1_network.spice
.include build/xschem/int2_network.spice
.include build/xschem/halfref_ota.spice
.include build/xschem/halfref_core.spice
.include build/xschem/sequencer.spice
.include build/xschem/level_select.spice
.include spice/integrator1.sp
.include spice/integrator2.sp
.include spice/halfref.sp
.param vdd=1.8 vccd=1.8 lp=0
.param tclk={lp > 0.5 ? 100n : 25n}
* code k is released from reset at trel(k) = tclk*(12k + 40.87) and read 7.2 clock periods later, after two
* warm-up releases (therm 0000) that let the CMFB and the generator leave their .op state

* supplies and references through their source impedances
vdda_s vdda_src 0 {vdd}
rdda vdda_src vdda 0.2
vccd_s vccd_src 0 {vccd}
rccd vccd_src vccd 0.2
vrefp_s vrefp_src 0 1.3
rrefp vrefp_src vrefp 10
crefp vrefp 0 1n
vrefn_s vrefn_src 0 0.5
rrefn vrefn_src vrefn 10
crefn vrefn 0 1n
vcm_s vcm_src 0 0.9
rcm vcm_src vcm 10
ccm vcm 0 1n
rinp vcm vinp 100
rinn vcm vinn 100
vlp_s lp_src 0 {lp*vccd}
rlp lp_src lp 50
vclk_s clk_src 0 pulse(0 {vccd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk 50
vrst_s rst_src 0 pwl(0 0 {tclk*16.87} 0 {tclk*16.87+100p} {vccd} {tclk*24.17} {vccd} {tclk*24.17+100p} 0 {tclk*28.87} 0 {tclk*28.87+100p} {vccd} {tclk*36.17} {vccd} {tclk*36.17+100p} 0 {tclk*40.87} 0 {tclk*40.87+100p} {vccd} {tclk*48.17} {vccd} {tclk*48.17+100p} 0 {tclk*52.87} 0 {tclk*52.87+100p} {vccd} {tclk*60.17} {vccd} {tclk*60.17+100p} 0 {tclk*64.87} 0 {tclk*64.87+100p} {vccd} {tclk*72.17} {vccd} {tclk*72.17+100p} 0 {tclk*76.87} 0 {tclk*76.87+100p} {vccd} {tclk*84.17} {vccd} {tclk*84.17+100p} 0 {tclk*88.87} 0 {tclk*88.87+100p} {vccd} {tclk*96.17} {vccd} {tclk*96.17+100p} 0 {tclk*100.87} 0 {tclk*100.87+100p} {vccd} {tclk*108.17} {vccd} {tclk*108.17+100p} 0 {tclk*112.87} 0 {tclk*112.87+100p} {vccd} {tclk*120.17} {vccd} {tclk*120.17+100p} 0 {tclk*124.87} 0 {tclk*124.87+100p} {vccd} {tclk*132.17} {vccd} {tclk*132.17+100p} 0 {tclk*136.87} 0 {tclk*136.87+100p} {vccd} {tclk*144.17} {vccd} {tclk*144.17+100p} 0 {tclk*148.87} 0 {tclk*148.87+100p} {vccd} {tclk*156.17} {vccd} {tclk*156.17+100p} 0 {tclk*160.87} 0 {tclk*160.87+100p} {vccd} {tclk*168.17} {vccd} {tclk*168.17+100p} 0 {tclk*172.87} 0 {tclk*172.87+100p} {vccd} {tclk*180.17} {vccd} {tclk*180.17+100p} 0 {tclk*184.87} 0 {tclk*184.87+100p} {vccd} {tclk*192.17} {vccd} {tclk*192.17+100p} 0 {tclk*196.87} 0 {tclk*196.87+100p} {vccd} {tclk*204.17} {vccd} {tclk*204.17+100p} 0 {tclk*208.87} 0 {tclk*208.87+100p} {vccd} {tclk*216.17} {vccd} {tclk*216.17+100p} 0 {tclk*220.87} 0 {tclk*220.87+100p} {vccd} {tclk*228.17} {vccd} {tclk*228.17+100p} 0)
rrst rst_src rst_n 50

* therm code k set during reset, 2 clock periods before release
vt0_s t0_src 0 pwl(0 0 {tclk*38.87} 0 {tclk*38.87+100p} 0 {tclk*50.87} 0 {tclk*50.87+100p} {vccd} {tclk*62.87} {vccd} {tclk*62.87+100p} 0 {tclk*74.87} 0 {tclk*74.87+100p} {vccd} {tclk*86.87} {vccd} {tclk*86.87+100p} 0 {tclk*98.87} 0 {tclk*98.87+100p} {vccd} {tclk*110.87} {vccd} {tclk*110.87+100p} 0 {tclk*122.87} 0 {tclk*122.87+100p} {vccd} {tclk*134.87} {vccd} {tclk*134.87+100p} 0 {tclk*146.87} 0 {tclk*146.87+100p} {vccd} {tclk*158.87} {vccd} {tclk*158.87+100p} 0 {tclk*170.87} 0 {tclk*170.87+100p} {vccd} {tclk*182.87} {vccd} {tclk*182.87+100p} 0 {tclk*194.87} 0 {tclk*194.87+100p} {vccd} {tclk*206.87} {vccd} {tclk*206.87+100p} 0 {tclk*218.87} 0 {tclk*218.87+100p} {vccd})
rt0 t0_src therm0 50
vt1_s t1_src 0 pwl(0 0 {tclk*38.87} 0 {tclk*38.87+100p} 0 {tclk*50.87} 0 {tclk*50.87+100p} 0 {tclk*62.87} 0 {tclk*62.87+100p} {vccd} {tclk*74.87} {vccd} {tclk*74.87+100p} {vccd} {tclk*86.87} {vccd} {tclk*86.87+100p} 0 {tclk*98.87} 0 {tclk*98.87+100p} 0 {tclk*110.87} 0 {tclk*110.87+100p} {vccd} {tclk*122.87} {vccd} {tclk*122.87+100p} {vccd} {tclk*134.87} {vccd} {tclk*134.87+100p} 0 {tclk*146.87} 0 {tclk*146.87+100p} 0 {tclk*158.87} 0 {tclk*158.87+100p} {vccd} {tclk*170.87} {vccd} {tclk*170.87+100p} {vccd} {tclk*182.87} {vccd} {tclk*182.87+100p} 0 {tclk*194.87} 0 {tclk*194.87+100p} 0 {tclk*206.87} 0 {tclk*206.87+100p} {vccd} {tclk*218.87} {vccd} {tclk*218.87+100p} {vccd})
rt1 t1_src therm1 50
vt2_s t2_src 0 pwl(0 0 {tclk*38.87} 0 {tclk*38.87+100p} 0 {tclk*50.87} 0 {tclk*50.87+100p} 0 {tclk*62.87} 0 {tclk*62.87+100p} 0 {tclk*74.87} 0 {tclk*74.87+100p} 0 {tclk*86.87} 0 {tclk*86.87+100p} {vccd} {tclk*98.87} {vccd} {tclk*98.87+100p} {vccd} {tclk*110.87} {vccd} {tclk*110.87+100p} {vccd} {tclk*122.87} {vccd} {tclk*122.87+100p} {vccd} {tclk*134.87} {vccd} {tclk*134.87+100p} 0 {tclk*146.87} 0 {tclk*146.87+100p} 0 {tclk*158.87} 0 {tclk*158.87+100p} 0 {tclk*170.87} 0 {tclk*170.87+100p} 0 {tclk*182.87} 0 {tclk*182.87+100p} {vccd} {tclk*194.87} {vccd} {tclk*194.87+100p} {vccd} {tclk*206.87} {vccd} {tclk*206.87+100p} {vccd} {tclk*218.87} {vccd} {tclk*218.87+100p} {vccd})
rt2 t2_src therm2 50
vt3_s t3_src 0 pwl(0 0 {tclk*38.87} 0 {tclk*38.87+100p} 0 {tclk*50.87} 0 {tclk*50.87+100p} 0 {tclk*62.87} 0 {tclk*62.87+100p} 0 {tclk*74.87} 0 {tclk*74.87+100p} 0 {tclk*86.87} 0 {tclk*86.87+100p} 0 {tclk*98.87} 0 {tclk*98.87+100p} 0 {tclk*110.87} 0 {tclk*110.87+100p} 0 {tclk*122.87} 0 {tclk*122.87+100p} 0 {tclk*134.87} 0 {tclk*134.87+100p} {vccd} {tclk*146.87} {vccd} {tclk*146.87+100p} {vccd} {tclk*158.87} {vccd} {tclk*158.87+100p} {vccd} {tclk*170.87} {vccd} {tclk*170.87+100p} {vccd} {tclk*182.87} {vccd} {tclk*182.87+100p} {vccd} {tclk*194.87} {vccd} {tclk*194.87+100p} {vccd} {tclk*206.87} {vccd} {tclk*206.87+100p} {vccd} {tclk*218.87} {vccd} {tclk*218.87+100p} {vccd})
rt3 t3_src therm3 50

xbias vdda 0 vccd lp ib1 ib2 ibh bias_gen
xseq vccd 0 clk rst_n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b s2 s2_b s2e s2e_b s3 s3_b sh sh_b lat lat_b rst rst_b
+ fs_clk sequencer
xsel vccd 0 therm3 therm2 therm1 therm0 p1 dp2 dp2_b dp1 dp1_b dz dz_b dm1 dm1_b dm2 dm2_b uap uap_b uaz uaz_b
+ uam uam_b ubp ubp_b ubz ubz_b ubm ubm_b level_select
xhalf vdda 0 vrefp vrefn vcm ibh vhp vhn p1 p1_b p1e p1e_b p2 p2_b s2 s2_b s2e s2e_b s3 s3_b sh sh_b halfref
xint1 vdda 0 vinp vinn vcm vrefp vrefn vhp vhn ib1 x1p x1n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
+ dp2 dp2_b dp1 dp1_b dz dz_b dm1 dm1_b dm2 dm2_b integrator1
* next stage: integrator 2 samples x1 in phase 2
xint2 vdda 0 x1p x1n vcm vrefp vrefn ib2 x2p x2n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
+ uap uap_b uaz uaz_b uam uam_b ubp ubp_b ubz ubz_b ubm ubm_b integrator2
* quantizer inputs
cq2p x2p 0 100f
cq2n x2n 0 100f
cfs fs_clk 0 10f
clat lat 0 40f
clatb lat_b 0 40f

.tran 1n {tclk*(12*18 + 16)}
* differential probes for the measures
ex1 x1d 0 x1p x1n 1
evr vrd 0 vrefp vrefn 1
evh vhd 0 vhp vhn 1
.save v(x1d) v(vrd) v(vhd)

* x1 at the end of each reset and after its one phase 1
.meas tran xb0 find v(x1d) at={tclk*40.67}
.meas tran xa0 find v(x1d) at={tclk*48.07}
.meas tran xb1 find v(x1d) at={tclk*52.67}
.meas tran xa1 find v(x1d) at={tclk*60.07}
.meas tran xb2 find v(x1d) at={tclk*64.67}
.meas tran xa2 find v(x1d) at={tclk*72.07}
.meas tran xb3 find v(x1d) at={tclk*76.67}
.meas tran xa3 find v(x1d) at={tclk*84.07}
.meas tran xb4 find v(x1d) at={tclk*88.67}
.meas tran xa4 find v(x1d) at={tclk*96.07}
.meas tran xb5 find v(x1d) at={tclk*100.67}
.meas tran xa5 find v(x1d) at={tclk*108.07}
.meas tran xb6 find v(x1d) at={tclk*112.67}
.meas tran xa6 find v(x1d) at={tclk*120.07}
.meas tran xb7 find v(x1d) at={tclk*124.67}
.meas tran xa7 find v(x1d) at={tclk*132.07}
.meas tran xb8 find v(x1d) at={tclk*136.67}
.meas tran xa8 find v(x1d) at={tclk*144.07}
.meas tran xb9 find v(x1d) at={tclk*148.67}
.meas tran xa9 find v(x1d) at={tclk*156.07}
.meas tran xb10 find v(x1d) at={tclk*160.67}
.meas tran xa10 find v(x1d) at={tclk*168.07}
.meas tran xb11 find v(x1d) at={tclk*172.67}
.meas tran xa11 find v(x1d) at={tclk*180.07}
.meas tran xb12 find v(x1d) at={tclk*184.67}
.meas tran xa12 find v(x1d) at={tclk*192.07}
.meas tran xb13 find v(x1d) at={tclk*196.67}
.meas tran xa13 find v(x1d) at={tclk*204.07}
.meas tran xb14 find v(x1d) at={tclk*208.67}
.meas tran xa14 find v(x1d) at={tclk*216.07}
.meas tran xb15 find v(x1d) at={tclk*220.67}
.meas tran xa15 find v(x1d) at={tclk*228.07}
.meas tran vr find v(vrd) at={tclk*228.07}

* half level just before the summing-node switches open
.meas tran vh0 find v(vhd) at={tclk*46.47}
.meas tran vh1 find v(vhd) at={tclk*58.47}
.meas tran vh2 find v(vhd) at={tclk*70.47}
.meas tran vh3 find v(vhd) at={tclk*82.47}
.meas tran vh4 find v(vhd) at={tclk*94.47}
.meas tran vh5 find v(vhd) at={tclk*106.47}
.meas tran vh6 find v(vhd) at={tclk*118.47}
.meas tran vh7 find v(vhd) at={tclk*130.47}
.meas tran vh8 find v(vhd) at={tclk*142.47}
.meas tran vh9 find v(vhd) at={tclk*154.47}
.meas tran vh10 find v(vhd) at={tclk*166.47}
.meas tran vh11 find v(vhd) at={tclk*178.47}
.meas tran vh12 find v(vhd) at={tclk*190.47}
.meas tran vh13 find v(vhd) at={tclk*202.47}
.meas tran vh14 find v(vhd) at={tclk*214.47}
.meas tran vh15 find v(vhd) at={tclk*226.47}

* endpoint fit: the v = +2 and -2 codes set the step of one Vr and the common offset
.meas tran unit param='((xa0-xb0) - (xa15-xb15))/4'
.meas tran common param='((xa0-xb0) + (xa15-xb15))/2'
.meas tran level_error_pct_c0 param='((xa0-xb0) - common + (-2)*unit)/(2*unit)*100'
.meas tran level_error_pct_c1 param='((xa1-xb1) - common + (-1)*unit)/(2*unit)*100'
.meas tran level_error_pct_c2 param='((xa2-xb2) - common + (-1)*unit)/(2*unit)*100'
.meas tran level_error_pct_c3 param='((xa3-xb3) - common + (0)*unit)/(2*unit)*100'
.meas tran level_error_pct_c4 param='((xa4-xb4) - common + (-1)*unit)/(2*unit)*100'
.meas tran level_error_pct_c5 param='((xa5-xb5) - common + (0)*unit)/(2*unit)*100'
.meas tran level_error_pct_c6 param='((xa6-xb6) - common + (0)*unit)/(2*unit)*100'
.meas tran level_error_pct_c7 param='((xa7-xb7) - common + (1)*unit)/(2*unit)*100'
.meas tran level_error_pct_c8 param='((xa8-xb8) - common + (-1)*unit)/(2*unit)*100'
.meas tran level_error_pct_c9 param='((xa9-xb9) - common + (0)*unit)/(2*unit)*100'
.meas tran level_error_pct_c10 param='((xa10-xb10) - common + (0)*unit)/(2*unit)*100'
.meas tran level_error_pct_c11 param='((xa11-xb11) - common + (1)*unit)/(2*unit)*100'
.meas tran level_error_pct_c12 param='((xa12-xb12) - common + (0)*unit)/(2*unit)*100'
.meas tran level_error_pct_c13 param='((xa13-xb13) - common + (1)*unit)/(2*unit)*100'
.meas tran level_error_pct_c14 param='((xa14-xb14) - common + (1)*unit)/(2*unit)*100'
.meas tran level_error_pct_c15 param='((xa15-xb15) - common + (2)*unit)/(2*unit)*100'
.meas tran step_per_vr param='2*unit/vr'
* decode: a code whose step is off its own level by more than a quarter of the half step (ideal s1 v Vr/2 = 0.1 v)
.meas tran wrong_c0 param='abs((xa0-xb0) + (-2)*0.1) > 0.025'
.meas tran wrong_c1 param='abs((xa1-xb1) + (-1)*0.1) > 0.025'
.meas tran wrong_c2 param='abs((xa2-xb2) + (-1)*0.1) > 0.025'
.meas tran wrong_c3 param='abs((xa3-xb3) + (0)*0.1) > 0.025'
.meas tran wrong_c4 param='abs((xa4-xb4) + (-1)*0.1) > 0.025'
.meas tran wrong_c5 param='abs((xa5-xb5) + (0)*0.1) > 0.025'
.meas tran wrong_c6 param='abs((xa6-xb6) + (0)*0.1) > 0.025'
.meas tran wrong_c7 param='abs((xa7-xb7) + (1)*0.1) > 0.025'
.meas tran wrong_c8 param='abs((xa8-xb8) + (-1)*0.1) > 0.025'
.meas tran wrong_c9 param='abs((xa9-xb9) + (0)*0.1) > 0.025'
.meas tran wrong_c10 param='abs((xa10-xb10) + (0)*0.1) > 0.025'
.meas tran wrong_c11 param='abs((xa11-xb11) + (1)*0.1) > 0.025'
.meas tran wrong_c12 param='abs((xa12-xb12) + (0)*0.1) > 0.025'
.meas tran wrong_c13 param='abs((xa13-xb13) + (1)*0.1) > 0.025'
.meas tran wrong_c14 param='abs((xa14-xb14) + (1)*0.1) > 0.025'
.meas tran wrong_c15 param='abs((xa15-xb15) + (2)*0.1) > 0.025'
.meas tran wrong_codes param='wrong_c0 + wrong_c1 + wrong_c2 + wrong_c3 + wrong_c4 + wrong_c5 + wrong_c6 + wrong_c7 + wrong_c8 + wrong_c9 + wrong_c10 + wrong_c11 + wrong_c12 + wrong_c13 + wrong_c14 + wrong_c15'

.meas tran error_pct param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(level_error_pct_c0), abs(level_error_pct_c1)), abs(level_error_pct_c2)), abs(level_error_pct_c3)), abs(level_error_pct_c4)), abs(level_error_pct_c5)), abs(level_error_pct_c6)), abs(level_error_pct_c7)), abs(level_error_pct_c8)), abs(level_error_pct_c9)), abs(level_error_pct_c10)), abs(level_error_pct_c11)), abs(level_error_pct_c12)), abs(level_error_pct_c13)), abs(level_error_pct_c14)), abs(level_error_pct_c15))'
.end
