* Half-reference generator: halfref_ota and halfref_core

.subckt halfref vdda vss vrefp vrefn vcm ib vhp vhn p1 p1_b s3e s3e_b p2 p2_b s2 s2_b s2e s2e_b s3 s3_b sh sh_b

* xp is the summing node fed back from op, so it goes to the inverting input
xota vdda vss xn xp op on vcm ib p1 p1_b p2 p2_b halfref_ota
xcore vdda vss vrefp vrefn vcm xp xn op on vhp vhn p1 s3e s3e_b s2 s2_b s2e s2e_b s3 s3_b sh sh_b halfref_core

* est. wire, 50 um between the amplifier and the array, 100 um out to the DAC. These stay until the
* extracted generator is the one simulated, because its layout does not match this schematic yet.
cwxp xp vss 10f
cwxn xn vss 10f
cwop op vss 10f
cwon on vss 10f
cwvhp vhp vss 20f
cwvhn vhn vss 20f
cwib ib vss 20f

.ends
