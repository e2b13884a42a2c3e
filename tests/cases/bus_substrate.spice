* bus_ref stand-in as signoff's capacitance-only extraction holds it
.subckt bus_ref b0 b1 b2 b3 vss
C0 b0 vss 66.0583f
C1 b1 vss 66.0583f
C2 b2 vss 66.0583f
C3 b3 vss 66.0583f

* open ends to the substrate, tied to ground by signoff's 1 mohm, and no coupling between lines
C4 b0 substrate 0.02459f
C5 b1 substrate 0.02459f
C6 b2 substrate 0.02459f
C7 b3 substrate 0.02459f
C8 substrate vss 66.3966f
Rsubstrate substrate 0 1m
.ends bus_ref
