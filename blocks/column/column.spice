* Column readout

.subckt column vdd vddpix vss pd col sel tx rst_n shr shs az amp outp outn

* strip at the pixel pitch, and the op-amp below it
Xstrip vdd vddpix vss pd col sel tx rst_n shr shs az amp inp inn outp outn vcm vbn strip
Xopamp inp inn outp outn vcm vbn vdd vss opamp

.ends column
