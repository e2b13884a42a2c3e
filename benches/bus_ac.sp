bus_ac: neighbour-to-victim isolation of the shielded bus at 10 MHz

* b1 is driven and b2, across one shield, is the victim held by 10 kohm to ground. A block's
* drivers hold the quiet lines b0 and b3 at mid-supply, taken here as 10 kohm as well.
Xdut b0 b1 b2 b3 vss bus_ref
Vss vss 0 0
Vmid mid 0 {vdd/2}
Vaggressor b1 0 {vdd/2} ac 1
Rvictim b2 0 10k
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
