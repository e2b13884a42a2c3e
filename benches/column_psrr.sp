column_psrr: one row cycle of the column at 100 pA with 20 mV at 1 MHz on vdd, vddpix quiet

Xdut vdd vddpix vss pd col sel tx rst_n shr shs az amp outp outn column
Cloadp outp vss 1p
Cloadn outn vss 1p
Iph pd 0 0

.include $ROOT/benches/column_cycle.inc

* Tighten the truncation error and count the charge of femtofarad nodes, or the charge of the
* reset edge on fd moves the outputs with the time step
.options reltol=1e-4 trtol=1 chgtol=1e-16
.control
set supply = vdd
.include $ROOT/benches/column_psrr.inc
.endc
.end
