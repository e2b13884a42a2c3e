bus_ac: neighbour-to-victim isolation of the shielded bus at 10 MHz

Xdut b0 b1 b2 b3 vss bus_ref
Vss vss 0 0
Vmid mid 0 {vdd/2}

* Drive b1; b2, across one shield, is the victim held by 10 kohm to ground
Vaggressor b1 0 {vdd/2} ac 1
Rvictim b2 0 10k

* Hold the quiet lines at mid-supply through 10 kohm, as a block's drivers would
Rquiet0 b0 mid 10k
Rquiet3 b3 mid 10k

* Print both magnitudes; the post script takes their ratio in dB
.control
ac lin 1 10meg 10meg
let aggressor = mag(v(b1))
let victim = mag(v(b2))
echo "aggressor_v = $&aggressor"
echo "victim_v = $&victim"
.endc
.end
