mirror_dc: current ratio and output resistance of the cascode mirror at 5 uA

Xdut in out vss mirror_ref
Vss vss 0 0
Vdd vdd 0 {vdd}

* Feed 5 uA into the stacked diodes and hold the output at half the supply
Iin vdd in 5u
Vout out 0 {vdd/2}

* Input voltage and output current at half the supply, and the current's rise over 100 mV about it
.control
op
let below = v(vdd) / 2 - 0.05
let above = v(vdd) / 2 + 0.05
set below = "$&below"
set above = "$&above"
echo "iin_ua = 5"
let supply = v(vdd)
let input = v(in)
echo "vdd_v = $&supply"
echo "vin_v = $&input"
let iout = -i(vout) * 1e6
echo "iout_ua = $&iout"
dc vout $below $above 0.1
let rise = (i(vout)[0] - i(vout)[1]) * 1e12
echo "rise_pa = $&rise"
echo "step_mv = 100"
.endc
.end
