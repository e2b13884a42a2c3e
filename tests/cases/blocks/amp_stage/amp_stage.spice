* amp_stage: an nfet pair on a tail device with resistor loads
.subckt amp_stage inp inn outp outn vbn vdd vss
X1 outn outp inp inn tail vss pair_nfet_w2_l1_f4_d1_abba_cs
X2 tail vbn vss vss mos_nfet_w4_l1_f4_d1
XR1 vdd outn vss sky130_fd_pr__res_xhigh_po_0p35 l=10 mult=1
XR2 vdd outp vss sky130_fd_pr__res_xhigh_po_0p35 l=10 mult=1
.ends amp_stage
