* Integrator 1: ota_int1 around int1_network

.subckt integrator1 vdda vss vinp vinn vcm vrefp vrefn vhp vhn ib x1p x1n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ rst rst_b dp2 dp2_b dp1 dp1_b dz dz_b dm1 dm1_b dm2 dm2_b

* Summing node p enters the OTA's inn, so x1 rises with vinp - vinn
xnetwork vdda vss vinp vinn vcm vrefp vrefn vhp vhn sump sumn x1p x1n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ rst rst_b dp2 dp2_b dp1 dp1_b dz dz_b dm1 dm1_b dm2 dm2_b int1_network
xota vdda vss sumn sump x1p x1n vcm ib p1 p1_b p2 p2_b ota_int1

* est. wire, network to OTA
cwsump sump vss 6f
cwsumn sumn vss 6f
cwx1p x1p vss 8f
cwx1n x1n vss 8f
.ends integrator1
