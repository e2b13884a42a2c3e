* Column strip at the pixel pitch

.subckt strip vdd vddpix vss pd col sel tx rst_n shr shs az amp inp inn outp outn vcm vbn

* pixel and its column current source, whose gate is decoupled to vss
Xpixel pd col sel tx rst_n vddpix vss pixel
Xload col vbn vss vss mos_nfet_w8_l4_f3_d0
Xload_cap vbn vss mim_w10_l10

* vcm: half of vddpix from two matched halves of eight segments, decoupled to vss
Xvcm_top vddpix vcm vss res_xhigh_po_w0p35_l15p25_s8
Xvcm_bottom vcm vss vss res_xhigh_po_w0p35_l15p25_s8
Xvcm_cap vcm vss mim_w22_l22

* CDS and gain stage
Xsc col inp inn outp outn vcm shr shs az amp vdd vss sc_stage

.ends strip
