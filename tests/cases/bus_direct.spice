* bus_ref stand-in with a direct coupling
.subckt bus_ref b0 b1 b2 b3 vss

* each line to vss as Magic extracts it for bus_ref
C0 b0 vss 66.0583f
C1 b1 vss 66.0583f
C2 b2 vss 66.0583f
C3 b3 vss 66.0583f

* b1 to b2 directly, past the shield
Ccouple b1 b2 1.5f
.ends bus_ref
