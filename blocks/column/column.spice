* Column readout
* Blocks and kit primitives are named by their cell names; the build appends their subcircuits.

.subckt column vdd vddpix vss pd col sel tx rst_n shr shs az amp outp outn

* pixel and its column current source, whose gate is decoupled to vss
Xpixel pd col sel tx rst_n vddpix vss pixel
Xload col vbn vss vss mos_nfet_w8_l4_f3_d1
Xload_cap vbn vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* vcm: half of vddpix from two matched halves, decoupled to vss
Xvcm_top vddpix vcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=122
Xvcm_bottom vcm vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=122
Xvcm_cap vcm vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* CDS, gain stage and op-amp
Xsc col inp inn outp outn shr shs az amp vdd vss sc_stage
Xopamp inp inn outp outn vcm vbn vdd vss opamp

.ends column
