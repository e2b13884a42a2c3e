* Switched-capacitor CDS and gain stage

.subckt sc_stage col inp inn outp outn vcm shr shs az amp vdd vss

* C_rst (A) and C_sig (B) of 4 units, C2 (C, D) of 2 units, top plates on the virtual grounds
Xcaps inn rst inp sig inn outp inp outn vss cap_array_u8_a4b4c2d2_c2_r1_s1p5_dcd_sh

* sample the reset level on C_rst and the signal level on C_sig, 0.5 um gates
Xshr_n rst shr col vss mos_nfet_w0p5_l0p15_f1_d0
Xshr_p rst shr_b col vdd mos_pfet_w0p5_l0p15_f1_d0
Xshr_inv_n shr_b shr vss vss mos_nfet_w0p42_l0p15_f1_d0
Xshr_inv_p shr_b shr vdd vdd mos_pfet_w0p84_l0p15_f1_d0
Xshs_n sig shs col vss mos_nfet_w0p5_l0p15_f1_d0
Xshs_p sig shs_b col vdd mos_pfet_w0p5_l0p15_f1_d0
Xshs_inv_n shs_b shs vss vss mos_nfet_w0p42_l0p15_f1_d0
Xshs_inv_p shs_b shs vdd vdd mos_pfet_w0p84_l0p15_f1_d0

* autozero: each output to the opposite input, which also clears C2. Each is a T-switch of two
* 26 um gates in series whose middle node is held at vcm while az is low, so that the
* drain-to-source coupling of the open switch lands on vcm instead of across C2.
Xazp_n1 inn az azp_mid vss mos_nfet_w6p5_l0p15_f4_d0
Xazp_p1 inn az_b azp_mid vdd mos_pfet_w6p5_l0p15_f4_d0
Xazp_n2 azp_mid az outp vss mos_nfet_w6p5_l0p15_f4_d0
Xazp_p2 azp_mid az_b outp vdd mos_pfet_w6p5_l0p15_f4_d0
Xazp_hold_n azp_mid az_b vcm vss mos_nfet_w0p42_l0p15_f1_d0
Xazp_hold_p azp_mid az vcm vdd mos_pfet_w0p42_l0p15_f1_d0
Xazn_n1 inp az azn_mid vss mos_nfet_w6p5_l0p15_f4_d0
Xazn_p1 inp az_b azn_mid vdd mos_pfet_w6p5_l0p15_f4_d0
Xazn_n2 azn_mid az outn vss mos_nfet_w6p5_l0p15_f4_d0
Xazn_p2 azn_mid az_b outn vdd mos_pfet_w6p5_l0p15_f4_d0
Xazn_hold_n azn_mid az_b vcm vss mos_nfet_w0p42_l0p15_f1_d0
Xazn_hold_p azn_mid az vcm vdd mos_pfet_w0p42_l0p15_f1_d0
Xaz_inv_n az_b az vss vss mos_nfet_w0p42_l0p15_f1_d0
Xaz_inv_p az_b az vdd vdd mos_pfet_w0p84_l0p15_f1_d0

* crowbar joins the column-side plates; about 1 um, since it passes column levels
Xamp_n rst amp sig vss mos_nfet_w1_l0p15_f1_d0
Xamp_p rst amp_b sig vdd mos_pfet_w1_l0p15_f1_d0
Xamp_inv_n amp_b amp vss vss mos_nfet_w0p42_l0p15_f1_d0
Xamp_inv_p amp_b amp vdd vdd mos_pfet_w0p84_l0p15_f1_d0

.ends sc_stage
