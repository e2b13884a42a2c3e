* bus_ref stand-in coupled through the shields' resistance
.subckt bus_ref b0 b1 b2 b3 vss
C0 b0 shield 66.0583f
C1 b1 shield 66.0583f
C2 b2 shield 66.0583f
C3 b3 shield 66.0583f

* shields and planes lumped, a third of their resistance in parallel
Rshield shield vss 0.33094
.ends bus_ref
