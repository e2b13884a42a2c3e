pair_ac: drain and gate capacitance of each half of the matched pair

Xdut d1 d2 g1 g2 s vss pair_ref
Vss vss 0 0

* Bias both halves alike in saturation
Vs s 0 0.3
Vd1 d1 0 {vdd/2}
Vd2 d2 0 {vdd/2}
Vg1 g1 0 0.9
Vg2 g2 0 0.9

* Drive one node at a time; the imaginary part of its current is its capacitance
.control
let f = 1e6
alter vd1 acmag = 1
ac lin 1 1e6 1e6
let c = -imag(i(vd1)) / (2 * pi * f) * 1e15
echo "cd1_ff = $&c"
destroy all
alter vd1 acmag = 0
alter vd2 acmag = 1
ac lin 1 1e6 1e6
let c = -imag(i(vd2)) / (2 * pi * f) * 1e15
echo "cd2_ff = $&c"
destroy all
alter vd2 acmag = 0
alter vg1 acmag = 1
ac lin 1 1e6 1e6
let c = -imag(i(vg1)) / (2 * pi * f) * 1e15
echo "cg1_ff = $&c"
destroy all
alter vg1 acmag = 0
alter vg2 acmag = 1
ac lin 1 1e6 1e6
let c = -imag(i(vg2)) / (2 * pi * f) * 1e15
echo "cg2_ff = $&c"
.endc
.end
