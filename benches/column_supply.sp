column_supply: mean current of vdd and vddpix over one row cycle in the dark

Xdut vdd vddpix vss pd col sel tx rst_n shr shs az amp outp outn column
Cloadp outp vss 1p
Cloadn outn vss 1p
Iph pd 0 0

.include $ROOT/benches/column_cycle.inc

* ngspice gives the current a source delivers as negative, so the mean is negated
.control
let first = t0
let finish = t0 + 16 * step
save vdd#branch vddpix#branch
tran 10n $&finish 0 10n uic
let drawn = i(vdd) + i(vddpix)
meas tran mean avg drawn from=$&first to=$&finish
let current = -mean * 1e6
echo "idd_ua = $&current"
.endc
.end
