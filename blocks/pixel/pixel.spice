* 4T pixel

.subckt pixel pd col sel tx rst_n vddpix vss

* photodiode, cathode on pd
Xdiode pd vss diode_pw2nd_w5_l5

* transfer gate and PMOS reset to the full pixel supply
Xtransfer fd tx pd vss mos_nfet_w0p42_l0p5_f1_d0
Xreset fd rst_n vddpix vddpix mos_pfet_w0p42_l0p5_f1_d0

* floating diffusion: MIM to vss beside the junctions and the follower's gate
Xfd_cap fd vss mim_w2p5_l2p5

* source follower and row select onto the column line
Xfollower vddpix fd source vss mos_nfet_w1_l0p5_f1_d0
Xselect source sel col vss mos_nfet_w1_l0p5_f1_d0

.ends pixel
