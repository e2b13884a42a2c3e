* column stand-in whose shr inverter drives a net that couples onto rst
.subckt column vdd vddpix vss pd col sel tx rst_n shr shs az amp outp outn

* the shr inverter, as Magic extracts it; shr is low at the sampling edges, so its output is high
Xinv_n xstrip_xsc_shr_b shr vss vss sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
Xinv_p xstrip_xsc_shr_b shr vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2604 pd=2.3 as=0.2604 ps=2.3 w=0.84 l=0.15

* sampling capacitors and C2
Crst inn xstrip_xsc_rst 100f
Cc2p inn outp 50f
Csig inp xstrip_xsc_sig 100f
Cc2n inp outn 50f

* cross pairs
Cinn_col inn col 0.1f
Cinp_col inp col 0.1f

* high nets onto the plates, 1.3 fF on rst with the inverter's output
Cvdd_rst vdd xstrip_xsc_rst 0.8f
Cshr_b_rst xstrip_xsc_shr_b xstrip_xsc_rst 0.5f
Cvdd_sig vdd xstrip_xsc_sig 0.8f

* a level at DC for the inner nets and the outputs
Rinn inn vss 1g
Rinp inp vss 1g
Rrst xstrip_xsc_rst vss 1g
Rsig xstrip_xsc_sig vss 1g
Rcol col vss 1g
Routp outp vss 1g
Routn outn vss 1g
.ends column
