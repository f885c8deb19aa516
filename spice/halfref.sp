* Half-reference generator: halfref_ota and halfref_core

.subckt halfref vdda vss vrefp vrefn vcm ib vhp vhn p1 p1_b s3e s3e_b p2 p2_b s2 s2_b s2e s2e_b s3 s3_b sh sh_b

* xp is the summing node fed back from op, so it goes to the inverting input
xota vdda vss xn xp op on vcm ib p1 p1_b p2 p2_b halfref_ota
xcore vdda vss vrefp vrefn vcm xp xn op on vhp vhn p1 s3e s3e_b s2 s2_b s2e s2e_b s3 s3_b sh sh_b halfref_core

.ends
