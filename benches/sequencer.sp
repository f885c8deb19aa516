* sequencer: phase order, non-overlap and reset release
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/sequencer.spice
.param vdd=1.8 vccd=1.8 lp=0
.param tclk={lp > 0.5 ? 100n : 25n}

vccd vccd_s 0 {vccd}
rccd vccd_s vccd 1
vclk clk_s 0 pulse(0 {vccd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {7.3*tclk} 0 {7.3*tclk+100p} {vccd})
rrst rst_s rst_n 50

xseq vccd 0 clk rst_n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b s2 s2_b s2e s2e_b s3 s3_b s3e s3e_b sh sh_b lat lat_b rst rst_b
+ fs_clk sequencer

* Phase line loads as in the modulator: the estimated wire of spice/sd_modulator.sp, the switch
* gates of int1_network and int2_network summed per line (doc/networks.md), the generator's own
* gates (AC at 1 MHz on the schematic, mean of the line low and high) and the level_select and
* comparator inputs. p1e_b carries 590 fF, as in the modulator.
cp1 p1 0 330f
cp1b p1_b 0 600f
cp1e p1e 0 200f
cp1eb p1e_b 0 590f
cp2 p2 0 170f
cp2b p2_b 0 460f
cp2e p2e 0 140f
cp2eb p2e_b 0 400f
cs2 s2 0 90f
cs2b s2_b 0 250f
cs2e s2e 0 30f
cs2eb s2e_b 0 50f
cs3 s3 0 70f
cs3b s3_b 0 180f
cs3e s3e 0 30f
cs3eb s3e_b 0 60f
csh sh 0 25f
cshb sh_b 0 30f
clat lat 0 60f
clatb lat_b 0 60f
crst rst 0 100f
crstb rst_b 0 100f
cfs fs_clk 0 20f
.tran 50p {24*tclk}

* reset held: slot 2 switch set
.meas tran rp2 find v(p2) at={5*tclk}
.meas tran rs2 find v(s2) at={5*tclk}
.meas tran rp1 find v(p1) at={5*tclk}
.meas tran rrst find v(rst) at={5*tclk}
.meas tran reset_state_ok param='(rp2 > 0.9*vccd) && (rs2 > 0.9*vccd) && (rp1 < 0.1*vccd) && (rrst > 0.9*vccd)'

* steady state, edges in the 4 periods from 12 tclk after start
.meas tran tp1f when v(p1)={vccd/2} fall=last from={12*tclk} to={24*tclk}
.meas tran tp2er when v(p2e)={vccd/2} rise=last from={12*tclk} to={24*tclk}
.meas tran tp2f when v(p2)={vccd/2} fall=last from={12*tclk} to={24*tclk}
.meas tran tp1er when v(p1e)={vccd/2} rise=last from={12*tclk} to={24*tclk}
.meas tran tp1ef when v(p1e)={vccd/2} fall=last from={12*tclk} to={24*tclk}
.meas tran ts2ef when v(s2e)={vccd/2} fall=last from={12*tclk} to={24*tclk}
.meas tran ts2f when v(s2)={vccd/2} fall=last from={12*tclk} to={24*tclk}
.meas tran ts2er when v(s2e)={vccd/2} rise=last from={12*tclk} to={24*tclk}
.meas tran ts3r when v(s3)={vccd/2} rise=last from={12*tclk} to={24*tclk}
.meas tran ts3ef when v(s3e)={vccd/2} fall=last from={12*tclk} to={24*tclk}
.meas tran ts3br when v(s3_b)={vccd/2} rise=last from={12*tclk} to={24*tclk}
.meas tran tshf when v(sh)={vccd/2} fall=last from={12*tclk} to={24*tclk}
.meas tran phase_1_to_2_gap_ns param='(tp2er-tp1f)*1e9'
.meas tran phase_2_to_1_gap_ns param='(tp1er-tp2f)*1e9'
.meas tran p1e_lead_ns param='(tp1f-tp1ef)*1e9'
.meas tran s2e_lead_ns param='(ts2f-ts2ef)*1e9'
* C4 must be off before the leading complement of s3 starts to open C1 and C2
.meas tran s3e_lead_ns param='(ts3br-ts3ef)*1e9'
.meas tran s2_to_s3_gap_ns param='(ts3r-ts2f)*1e9'
.meas tran sh_to_s2e_gap_ns param='(ts2er-tshf)*1e9'
.meas tran nonoverlap_ns param='min(phase_1_to_2_gap_ns, phase_2_to_1_gap_ns)'
* The far plates of integrator 1 must be let go (p1e below 10 % of vccd) before the pfets of the
* phase 1 switches begin to open (p1_b above 1 % of vccd), or the plates move while the far plate
* still conducts.
.meas tran tp1eoff when v(p1e)={0.1*vccd} fall=last from={12*tclk} to={24*tclk}
.meas tran tp1bleave when v(p1_b)={0.01*vccd} rise=last from={12*tclk} to={24*tclk}
.meas tran p1e_off_lead_ns param='(tp1bleave-tp1eoff)*1e9'

* one thread per run
.control
set num_threads=1
.endc

.end
