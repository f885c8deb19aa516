* Five-level flash quantizer: ladder and four latch comparators

.subckt quantizer vdda vccd vss vrefp vrefn x2p x2n lat lat_b rst_n therm3 therm2 therm1 therm0
xladder vrefp vrefn vss t13 t15 t17 t19 ref_ladder

* Upper pair compares x2 with +0.15 V and +0.05 V
xcomp3 vdda vccd vss x2p x2n t19 t13 lat lat_b rst_n therm3 q3_b comparator
xcomp2 vdda vccd vss x2p x2n t17 t15 lat lat_b rst_n therm2 q2_b comparator

* Lower pair compares -x2 with the same thresholds and outputs q_b, so a cleared quantizer reads 0011
xcomp1 vdda vccd vss x2n x2p t17 t15 lat lat_b rst_n q1 therm1 comparator
xcomp0 vdda vccd vss x2n x2p t19 t13 lat lat_b rst_n q0 therm0 comparator

* est. wire, x2 to four comparators and taps to two each
cwx2p x2p vss 20f
cwx2n x2n vss 20f
cwt13 t13 vss 10f
cwt15 t15 vss 10f
cwt17 t17 vss 10f
cwt19 t19 vss 10f
.ends quantizer
