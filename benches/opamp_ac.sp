opamp_ac: open-loop differential gain, unity-gain frequency and phase margin of the op-amp

Xdut inp inn outp outn vcm vbn vdd vss opamp
Vss vss 0 0
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}

* Close the DC loop through large inductors, outputs to opposite inputs, as in autozero
Lfp outn inp 1e6
Lfn outp inn 1e6

* Bring the AC drive in through large capacitors
Cdp inp drivep 1
Cdn inn driven 1
Vdp drivep vcm dc 0 ac 0.5
Vdn driven vcm dc 0 ac -0.5
Cloadp outp vss 1p
Cloadn outn vss 1p

* One unit of the bias core on vbn, as the column current source uses it
Xunit unit vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1
Vunit half unit 0
Vhalf half 0 {vdd/2}

.control
op
let ibias = i(vunit) * 1e6
let idd = -i(vdd) * 1e6
echo "ibias_ua = $&ibias"
echo "idd_ua = $&idd"
ac dec 40 10 1e10
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(gain)
let phase = 180 * cph(gain) / pi
meas ac low_gain find gain_db at=10
meas ac unity when gain_db=0 cross=1
meas ac unity_phase find phase when gain_db=0 cross=1
meas ac second when phase=-135 cross=1
let ugbw = unity / 1e6
let pole = second / 1e6
let margin = 180 + unity_phase
let dc_gain = low_gain
echo "dc_gain_db = $&dc_gain"
echo "ugbw_mhz = $&ugbw"
echo "phase_margin_deg = $&margin"
echo "pole2_mhz = $&pole"
.endc
.end
