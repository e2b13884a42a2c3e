cap_ac: capacitance of each group of the capacitor array, top plate to its own bottom plate

Xdut top_a bot_a top_b bot_b top_c bot_c top_d bot_d vss cap_array_ref
Vss vss 0 0

* Hold every node: top plates at 0 V, bottom plates at half the supply
Vta top_a 0 0
Vtb top_b 0 0
Vtc top_c 0 0
Vtd top_d 0 0
Vba bot_a 0 {vdd/2}
Vbb bot_b 0 {vdd/2}
Vbc bot_c 0 {vdd/2}
Vbd bot_d 0 {vdd/2}

* Drive one bottom plate at a time; the imaginary part of its own top plate's current is the
* group's capacitance. A last run drives every bottom plate, so whatever more reaches a top
* plate comes from the other groups' bottom plates.
.control
let f = 1e6
alter vba acmag = 1
ac lin 1 1e6 1e6
let c = imag(i(vta)) / (2 * pi * f) * 1e15
echo "ca_ff = $&c"
set ca = $&c
destroy all
alter vba acmag = 0
alter vbb acmag = 1
ac lin 1 1e6 1e6
let c = imag(i(vtb)) / (2 * pi * f) * 1e15
echo "cb_ff = $&c"
set cb = $&c
destroy all
alter vbb acmag = 0
alter vbc acmag = 1
ac lin 1 1e6 1e6
let c = imag(i(vtc)) / (2 * pi * f) * 1e15
echo "cc_ff = $&c"
set cc = $&c
destroy all
alter vbc acmag = 0
alter vbd acmag = 1
ac lin 1 1e6 1e6
let c = imag(i(vtd)) / (2 * pi * f) * 1e15
echo "cd_ff = $&c"
set cd = $&c
destroy all
alter vba acmag = 1
alter vbb acmag = 1
alter vbc acmag = 1
ac lin 1 1e6 1e6
let cross = abs(imag(i(vta)) / (2 * pi * f) * 1e15 - $ca)
let other = abs(imag(i(vtb)) / (2 * pi * f) * 1e15 - $cb)
if other > cross
  let cross = other
end
let other = abs(imag(i(vtc)) / (2 * pi * f) * 1e15 - $cc)
if other > cross
  let cross = other
end
let other = abs(imag(i(vtd)) / (2 * pi * f) * 1e15 - $cd)
if other > cross
  let cross = other
end
echo "cross_ff = $&cross"
.endc
.end
