* column stand-in with 1.81 fF from the high nets onto sig, every other figure under its limit
.subckt column vdd vddpix vss pd col sel tx rst_n shr shs az amp outp outn

* sampling capacitors and C2, each C2 0.49 fF off half its sampling capacitor
Crst inn xstrip_xsc_rst 100f
Cc2p inn outp 50.49f
Csig inp xstrip_xsc_sig 100f
Cc2n inp outn 49.51f

* cross pairs
Cinn_outn inn outn 0.49f
Cinn_sig inn xstrip_xsc_sig 0.3f
Cinn_col inn col 0.2f
Cinp_outp inp outp 0.1f
Cinp_rst inp xstrip_xsc_rst 0.4f
Cinp_col inp col 0.25f

* high nets onto the plates, 1.79 fF on rst and 1.81 fF on sig
Cvdd_rst vdd xstrip_xsc_rst 1f
Caz_rst az xstrip_xsc_rst 0.79f
Cvdd_sig vdd xstrip_xsc_sig 1.2f
Csel_sig sel xstrip_xsc_sig 0.61f

* a level at DC for the inner nets and the outputs
Rinn inn vss 1g
Rinp inp vss 1g
Rrst xstrip_xsc_rst vss 1g
Rsig xstrip_xsc_sig vss 1g
Rcol col vss 1g
Routp outp vss 1g
Routn outn vss 1g
.ends column
