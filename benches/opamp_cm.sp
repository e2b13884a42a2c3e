opamp_cm: loop gain of the op-amp's common-mode feedback, opened at the sinks' gate

Xdut inp inn outp outn vcm vbn vdd vss cmfb cmfb_open opamp_open
Vss vss 0 0
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Lfp outn inp 1e6
Lfn outp inn 1e6
Cdp inp vcm 1
Cdn inn vcm 1
Cloadp outp vss 1p
Cloadn outn vss 1p

* Join the opened gate to the sink reference at DC, and inject across the cut
Vopen cmfb cmfb_open dc 0 ac 1
Iopen 0 cmfb dc 0 ac 0

.control
* Voltage injection
ac dec 40 10 1e10
let vx = v(cmfb)
let vy = v(cmfb_open)

* Current injection
alter vopen acmag = 0
alter iopen acmag = 1
ac dec 40 10 1e10
let iy = i(vopen)
let ix = 1 - iy

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.vx / ac1.vy
let ti = ix / iy
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 * cph(loop) / pi
meas ac low_phase find loop_phase at=100
meas ac gain_1mhz find loop_db at=1e6
meas ac unity when loop_db=0 cross=1
meas ac unity_phase find loop_phase when loop_db=0 cross=1
let ugbw = unity / 1e6
let margin = 180 + unity_phase
echo "cm_low_phase_deg = $&low_phase"
echo "cm_gain_1mhz_db = $&gain_1mhz"
echo "cm_ugbw_mhz = $&ugbw"
echo "cm_phase_margin_deg = $&margin"
.endc
.end
