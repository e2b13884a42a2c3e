column_sweep: the long form of column_tran, one row cycle in the dark and at 50 pA to 300 pA in steps of 50 pA

Xdut vdd vddpix vss pd col sel tx rst_n shr shs az amp outp outn column
Cloadp outp vss 1p
Cloadn outn vss 1p
Iph pd 0 0

.include $ROOT/benches/column_cycle.inc

* trtol=1 and chgtol=1e-16, as in column_psrr: with ngspice's defaults the outputs of fast_cold
* sample 11 lay 0.43 mV (dark) to 2.0 mV (300 pA) from the same run at 1 ns maximum step; with
* them, within 17 uV at 5 ns, for 37 % more time
.options reltol=1e-4 trtol=1 chgtol=1e-16
.control
set currents = ( 0 50 100 150 200 250 300 )
.include $ROOT/benches/column_tran.inc
.endc
.end
