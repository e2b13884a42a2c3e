* Four strips at the pixel pitch

.subckt strip_pitch
+ vdd0 vddpix0 pd0 col0 sel0 tx0 rst_n0 shr0 shs0 az0 amp0 inp0 inn0 outp0 outn0 vcm0 vbn0
+ vdd1 vddpix1 pd1 col1 sel1 tx1 rst_n1 shr1 shs1 az1 amp1 inp1 inn1 outp1 outn1 vcm1 vbn1
+ vdd2 vddpix2 pd2 col2 sel2 tx2 rst_n2 shr2 shs2 az2 amp2 inp2 inn2 outp2 outn2 vcm2 vbn2
+ vdd3 vddpix3 pd3 col3 sel3 tx3 rst_n3 shr3 shs3 az3 amp3 inp3 inn3 outp3 outn3 vcm3 vbn3
+ vss

* the second and fourth translated, the third mirrored
X0 vdd0 vddpix0 vss pd0 col0 sel0 tx0 rst_n0 shr0 shs0 az0 amp0 inp0 inn0 outp0 outn0 vcm0 vbn0 strip
X1 vdd1 vddpix1 vss pd1 col1 sel1 tx1 rst_n1 shr1 shs1 az1 amp1 inp1 inn1 outp1 outn1 vcm1 vbn1 strip
X2 vdd2 vddpix2 vss pd2 col2 sel2 tx2 rst_n2 shr2 shs2 az2 amp2 inp2 inn2 outp2 outn2 vcm2 vbn2 strip
X3 vdd3 vddpix3 vss pd3 col3 sel3 tx3 rst_n3 shr3 shs3 az3 amp3 inp3 inn3 outp3 outn3 vcm3 vbn3 strip

.ends strip_pitch
