* Integrator 2: ota_int2 around int2_network

.subckt integrator2 vdda vss x1p x1n vcm vrefp vrefn ib x2p x2n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
+ uap uap_b uaz uaz_b uam uam_b ubp ubp_b ubz ubz_b ubm ubm_b

* Summing node p enters the OTA's inn, so x2 rises with x1
xnetwork vdda vss x1p x1n vcm vrefp vrefn sump sumn x2p x2n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
+ uap uap_b uaz uaz_b uam uam_b ubp ubp_b ubz ubz_b ubm ubm_b int2_network
xota vdda vss sumn sump x2p x2n vcm ib p1 p1_b p2 p2_b ota_int2

* est. wire, network to OTA
cwsump sump vss 4f
cwsumn sumn vss 4f
cwx2p x2p vss 6f
cwx2n x2n vss 6f
.ends integrator2
