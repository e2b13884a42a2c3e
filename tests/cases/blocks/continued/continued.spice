* continued: instance lines broken over continuation lines
.subckt leg out in vss
X1 out in
* a comment inside the statement
+ vss vss
+ mos_nfet_w0p42_l0p15_f1_d1
.ends leg

.subckt continued out in vbn vss
Xleg out in mid leg
X2 mid vbn vss
+ vss mos_nfet_w4_l1_f4_d1 $ the tail
X3 mid vbn vss vss
+ mos_nfet_w4_l1_f4_d1
.ends continued
