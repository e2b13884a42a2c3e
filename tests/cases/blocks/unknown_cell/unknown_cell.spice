* unknown_cell: names a subcircuit that neither the kit nor the schematic defines
.subckt unknown_cell d g s vss
X1 d g s vss mos_nfet_w4_l1_f4_d1
X2 d g s vss nowhere_cell
.ends unknown_cell
