* two_stage: two amp_stage blocks in cascade, which names a block and a primitive of its own
.subckt two_stage inp inn outp outn vbn vdd vss
X1 inp inn midp midn vbn vdd vss amp_stage
X2 midp midn outp outn vbn vdd vss amp_stage
X3 outp vbn vss vss mos_nfet_w4_l1_f4_d1
.ends two_stage
