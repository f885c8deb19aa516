* Second-order five-level sigma-delta modulator

.subckt sd_modulator vdda vss vccd vinp vinn vrefp vrefn vcm clk rst_n lp therm3 therm2 therm1 therm0 fs_clk

xbias vdda vss vccd lp ib1 ib2 ibh bias_gen
xsel vccd vss therm3 therm2 therm1 therm0 p1 dp2 dp2_b dp1 dp1_b dz dz_b dm1 dm1_b dm2 dm2_b
+ uap uap_b uaz uaz_b uam uam_b ubp ubp_b ubz ubz_b ubm ubm_b level_select
xhalf vdda vss vrefp vrefn vcm ibh vhp vhn p1 p1_b s3e s3e_b p2 p2_b s2 s2_b s2e s2e_b s3 s3_b sh sh_b halfref
xint1 vdda vss vinp vinn vcm vrefp vrefn vhp vhn ib1 x1p x1n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
+ dp2 dp2_b dp1 dp1_b dz dz_b dm1 dm1_b dm2 dm2_b integrator1
xint2 vdda vss x1p x1n vcm vrefp vrefn ib2 x2p x2n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
+ uap uap_b uaz uaz_b uam uam_b ubp ubp_b ubz ubz_b ubm ubm_b integrator2
* the comparators' SR latches are cleared by the synchronised reset, so release comes with the counter
xquant vdda vccd vss vrefp vrefn x2p x2n lat lat_b rst_b therm3 therm2 therm1 therm0 quantizer
* The sequencer comes last, so that the mismatch that a sample draws for the analog blocks does not
* depend on the logic's netlist (the whole-modulator bench plays the sequencer's core back).
xseq vccd vss clk rst_n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b s2 s2_b s2e s2e_b s3 s3_b s3e s3e_b sh sh_b lat lat_b rst rst_b fs_clk sequencer

* est. wire: phase lines run 300 um along the integrators and the generator
cwp1 p1 vss 60f
cwp1_b p1_b vss 60f
cwp1e p1e vss 60f
cwp1e_b p1e_b vss 60f
cwp2 p2 vss 60f
cwp2_b p2_b vss 60f
cwp2e p2e vss 60f
cwp2e_b p2e_b vss 60f
* est. wire: generator slots 100 um, DAC selects 150 um, latch strobe 100 um
cws2 s2 vss 20f
cws2_b s2_b vss 20f
cws2e s2e vss 20f
cws2e_b s2e_b vss 20f
cws3 s3 vss 20f
cws3_b s3_b vss 20f
cws3e s3e vss 20f
cws3e_b s3e_b vss 20f
cwsh sh vss 20f
cwsh_b sh_b vss 20f
cwlat lat vss 20f
cwlat_b lat_b vss 20f
cwdp2 dp2 vss 30f
cwdp2_b dp2_b vss 30f
cwdp1 dp1 vss 30f
cwdp1_b dp1_b vss 30f
cwdz dz vss 30f
cwdz_b dz_b vss 30f
cwdm1 dm1 vss 30f
cwdm1_b dm1_b vss 30f
cwdm2 dm2 vss 30f
cwdm2_b dm2_b vss 30f
cwuap uap vss 30f
cwuap_b uap_b vss 30f
cwuaz uaz vss 30f
cwuaz_b uaz_b vss 30f
cwuam uam vss 30f
cwuam_b uam_b vss 30f
cwubp ubp vss 30f
cwubp_b ubp_b vss 30f
cwubz ubz vss 30f
cwubz_b ubz_b vss 30f
cwubm ubm vss 30f
cwubm_b ubm_b vss 30f
* est. wire: 100 um from the drawn generator out to integrator 1's DAC
cwvhp vhp vss 20f
cwvhn vhn vss 20f
* est. wire: references and vcm 400 um across the core, bias lines 200 um
cwvrefp vrefp vss 80f
cwvrefn vrefn vss 80f
cwvcm vcm vss 80f
cwib1 ib1 vss 40f
cwib2 ib2 vss 40f
cwibh ibh vss 40f
* est. wire: x1 and x2 50 um, therm 100 um
cwx1p x1p vss 10f
cwx1n x1n vss 10f
cwx2p x2p vss 10f
cwx2n x2n vss 10f
cwtherm3 therm3 vss 20f
cwtherm2 therm2 vss 20f
cwtherm1 therm1 vss 20f
cwtherm0 therm0 vss 20f

.ends sd_modulator
