column_psrr_vddpix: the long form of column_psrr, the same ripple on vddpix alone, vdd quiet

Xdut vdd vddpix vss pd col sel tx rst_n shr shs az amp outp outn column
Cloadp outp vss 1p
Cloadn outn vss 1p
Iph pd 0 0

.include $ROOT/benches/column_cycle.inc

* Tighten the truncation error and count the charge of femtofarad nodes, or the charge of the
* reset edge on fd moves the outputs with the time step
.options reltol=1e-4 trtol=1 chgtol=1e-16
.control
set supply = vddpix
.include $ROOT/benches/column_psrr.inc
.endc
.end
