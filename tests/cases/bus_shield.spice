* Stand-in for bus_ref with the coupling through the resistance of the grounded shields and
* planes, lumped: every line's 66.0583 fF lands on one node, which reaches vss through 0.33094 ohm.
*
* The ground of bus_ref is 200 um long and is tied at one end. Its pieces in parallel are the
* met2 plane (0.125 ohm/sq, 5.5 um wide, 4.5455 ohm), the met4 plane (0.047 ohm/sq, 1.7091 ohm)
* and five met3 shields (0.047 ohm/sq, 0.38 um wide, 24.737 ohm each), 0.99281 ohm in all.
* A current spread evenly along the bus and sensed evenly by the victim sees a third of that.
.subckt bus_ref b0 b1 b2 b3 vss
C0 b0 shield 66.0583f
C1 b1 shield 66.0583f
C2 b2 shield 66.0583f
C3 b3 shield 66.0583f
Rshield shield vss 0.33094
.ends bus_ref
