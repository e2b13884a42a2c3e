column_tran: one row cycle of the column in the dark, at 50 pA and at 300 pA

Xdut vdd vddpix vss pd col sel tx rst_n shr shs az amp outp outn column
Cloadp outp vss 1p
Cloadn outn vss 1p
Iph pd 0 0

.include $ROOT/benches/column_cycle.inc

* Tighten the truncation tolerances as column_psrr does, since the defaults leave the outputs
* off the converged ones by more than a gain-error row can take
.options reltol=1e-4 trtol=1 chgtol=1e-16
.control
set currents = ( 0 50 300 )
.include $ROOT/benches/column_tran.inc
.endc
.end
