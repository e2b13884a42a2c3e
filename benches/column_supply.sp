column_supply: mean current of vdd and vddpix over one row cycle in the dark

Xdut vdd vddpix vss pd col sel tx rst_n shr shs az amp outp outn column
Cloadp outp vss 1p
Cloadn outn vss 1p
Iph pd 0 0

* Row timing
.param ramp = 1u
.param t0 = 5u
.param step = 1.5625u
.param edge = 5n
.param gap = 20n
.func start(k) {t0 + k * step}
.csparam t0 = {t0}
.csparam step = {step}

* Supplies, ramped from 0 V
Vss vss 0 0
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vddpix vddpix 0 pwl(0 0 {ramp} {vdd})

* Pixel controls, vddpix levels
Vrst rst_n 0 pwl(0 0 {start(9)} 0 {start(9) + edge} {vdd})
Vtx tx 0 pwl(0 0 {start(2) + gap} 0 {start(2) + gap + edge} {vdd} {start(3)} {vdd} {start(3) + edge} 0
+ {start(10) + gap} 0 {start(10) + gap + edge} {vdd} {start(11)} {vdd} {start(11) + edge} 0)
Vsel sel 0 pwl(0 0 {start(9) + gap} 0 {start(9) + gap + edge} {vdd} {start(15)} {vdd} {start(15) + edge} 0)

* Readout controls, vdd levels; az is high from power-up
Vaz az 0 pwl(0 0 {ramp} {vdd} {start(12) + gap} {vdd} {start(12) + gap + edge} 0)
Vshr shr 0 pwl(0 0 {start(9) + gap} 0 {start(9) + gap + edge} {vdd} {start(10)} {vdd} {start(10) + edge} 0)
Vshs shs 0 pwl(0 0 {start(11) + gap} 0 {start(11) + gap + edge} {vdd} {start(12)} {vdd} {start(12) + edge} 0)
Vamp amp 0 pwl(0 0 {start(13) + gap} 0 {start(13) + gap + edge} {vdd} {start(15)} {vdd} {start(15) + edge} 0)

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
