opamp_powerup: the bias starting from both supplies ramped up from 0 V

Xdut inp inn inn inp vcm vbn vdd vss opamp
Vss vss 0 0

* Ramp vdd and vcm from 0 V over 1 us under uic, as the column benches do
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcm vcm 0 pwl(0 0 1u {vdd/2})

* One unit of the bias core on vbn, as the column current source uses it
Xunit unit vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1
Vunit vdd unit 0

.control
tran 5n 5u 0 10n uic
let ibias = i(vunit) * 1e6
meas tran final find v(vbn) at=5u
let away = abs(v(vbn) - final)
meas tran settled when away=1m cross=last
meas tran early find ibias at=1.5u
meas tran ibias_end avg ibias from=4.5u to=5u
let settle = settled * 1e6
let line = final
let start = early
let current = ibias_end
echo "vbn_v = $&line"
echo "ibias_1p5us_ua = $&start"
echo "ibias_ua = $&current"
echo "settle_us = $&settle"
.endc
.end
