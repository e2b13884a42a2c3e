* Stand-in for bus_ref with a direct coupling of 1.5 fF from b1 to b2 and no shield path.
* Each line has the 66.0583 fF to vss that Magic extracts for bus_ref.
.subckt bus_ref b0 b1 b2 b3 vss
C0 b0 vss 66.0583f
C1 b1 vss 66.0583f
C2 b2 vss 66.0583f
C3 b3 vss 66.0583f
Ccouple b1 b2 1.5f
.ends bus_ref
