* Stand-in for bus_ref as signoff's capacitance-only extraction holds it: no coupling between
* lines, 0.02459 fF from each line's open ends to the substrate, and the substrate node tied
* to ground by signoff's 1 mohm.
.subckt bus_ref b0 b1 b2 b3 vss
C0 b0 vss 66.0583f
C1 b1 vss 66.0583f
C2 b2 vss 66.0583f
C3 b3 vss 66.0583f
C4 b0 substrate 0.02459f
C5 b1 substrate 0.02459f
C6 b2 substrate 0.02459f
C7 b3 substrate 0.02459f
C8 substrate vss 66.3966f
Rsubstrate substrate 0 1m
.ends bus_ref
