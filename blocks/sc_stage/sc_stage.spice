* Switched-capacitor CDS and gain stage
* Kit primitives are named by their cell names; the build appends their subcircuits.

.subckt sc_stage col inp inn outp outn shr shs az amp vdd vss

* C_rst (A) and C_sig (B) of 4 units, C2 (C, D) of 2 units, top plates on the virtual grounds
Xcaps inn rst inp sig inn outp inp outn vss cap_array_u8_a4b4c2d2_c2_r1_s1p5

* sample the reset level on C_rst and the signal level on C_sig, 0.5 um gates
Xshr_n rst shr col vss mos_nfet_w0p5_l0p15_f1_d0
Xshr_p rst shr_b col vdd mos_pfet_w0p5_l0p15_f1_d0
Xshr_inv_n shr_b shr vss vss mos_nfet_w0p42_l0p15_f1_d0
Xshr_inv_p shr_b shr vdd vdd mos_pfet_w0p84_l0p15_f1_d0
Xshs_n sig shs col vss mos_nfet_w0p5_l0p15_f1_d0
Xshs_p sig shs_b col vdd mos_pfet_w0p5_l0p15_f1_d0
Xshs_inv_n shs_b shs vss vss mos_nfet_w0p42_l0p15_f1_d0
Xshs_inv_p shs_b shs vdd vdd mos_pfet_w0p84_l0p15_f1_d0

* autozero: each output to the opposite input, which also clears C2; 26 um gates
Xazp_n inn az outp vss mos_nfet_w6p5_l0p15_f4_d0
Xazp_p inn az_b outp vdd mos_pfet_w6p5_l0p15_f4_d0
Xazn_n inp az outn vss mos_nfet_w6p5_l0p15_f4_d0
Xazn_p inp az_b outn vdd mos_pfet_w6p5_l0p15_f4_d0
Xaz_inv_n az_b az vss vss mos_nfet_w0p42_l0p15_f1_d0
Xaz_inv_p az_b az vdd vdd mos_pfet_w0p84_l0p15_f1_d0

* crowbar joins the column-side plates; about 1 um, since it passes column levels
Xamp_n rst amp sig vss mos_nfet_w1_l0p15_f1_d0
Xamp_p rst amp_b sig vdd mos_pfet_w1_l0p15_f1_d0
Xamp_inv_n amp_b amp vss vss mos_nfet_w0p42_l0p15_f1_d0
Xamp_inv_p amp_b amp vdd vdd mos_pfet_w0p84_l0p15_f1_d0

.ends sc_stage
