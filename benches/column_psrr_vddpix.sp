column_psrr_vddpix: the long form of column_psrr, the same ripple on vddpix alone, vdd quiet

Xdut vdd vddpix vss pd col sel tx rst_n shr shs az amp outp outn column
Cloadp outp vss 1p
Cloadn outn vss 1p
Iph pd 0 0

.include $ROOT/benches/column_cycle.inc

* trtol=1 and chgtol=1e-16 hold the truncation error of each step to a seventh of ngspice's default
* and make it count the charge of femtofarad nodes. With the defaults, the charge that the 5 ns reset
* edge injects into fd came out 2.4 mV apart at 2 ns and 1 ns maximum step at tt; with trtol=1 alone
* the clean outputs of 20 mismatch samples still lay up to 259 uV apart at fast_cold, and with both
* settings four of those samples lay 2 uV to 4 uV apart; one sample timed both ways took 8 % longer.
.options reltol=1e-4 trtol=1 chgtol=1e-16
.control
set supply = vddpix
.include $ROOT/benches/column_psrr.inc
.endc
.end
