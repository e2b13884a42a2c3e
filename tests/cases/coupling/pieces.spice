* column stand-in with inn, rst and vdd in pieces, as an RC extraction writes them
.subckt column vdd vddpix vss pd col sel tx rst_n shr shs az amp outp outn

* pieces joined by their wiring
Rinn_piece inn inn__n1 12.5
Rrst_piece xstrip_xsc_rst xstrip_xsc_rst__n1 8.2
Rvdd_piece vdd vdd__n1 3.1

* sampling capacitors and C2 split over the pieces, 100 fF and 50.3 fF on inn
Crst inn xstrip_xsc_rst 60f
Crst_piece inn__n1 xstrip_xsc_rst__n1 40f
Cc2p inn__n1 outp 50.3f
Csig inp xstrip_xsc_sig 100f
Cc2n inp outn 50f

* cross pairs, 0.2 fF from inp onto both pieces of rst
Cinp_rst inp xstrip_xsc_rst 0.15f
Cinp_rst_piece inp xstrip_xsc_rst__n1 0.05f

* vdd onto rst from both pieces of each, 1.5 fF in all
Cvdd_rst vdd xstrip_xsc_rst 0.4f
Cvdd_rst_piece vdd__n1 xstrip_xsc_rst__n1 0.5f
Cvdd_piece_rst vdd__n1 xstrip_xsc_rst 0.6f
Cvdd_sig vdd xstrip_xsc_sig 1f

* a level at DC for the inner nets and the outputs
Rinn inn vss 1g
Rinp inp vss 1g
Rrst xstrip_xsc_rst vss 1g
Rsig xstrip_xsc_sig vss 1g
Rcol col vss 1g
Routp outp vss 1g
Routn outn vss 1g
.ends column
