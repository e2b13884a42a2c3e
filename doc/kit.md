# Kit reference cells

The reference cells carry the rows of the primitives' specification. Their parameters are fixed in `tuplecolumn/kit/reference.py` so that the figures here stay comparable from one release to the next.

## pair_ref

`pair_ref` is an nfet pair of 2 um per finger at L = 1 um, 4 fingers a side in ABBA order, one dummy at each end and a common source, inside a p+ guard ring. The halves are drawn as two-finger units that share their drain strip, in the order A B B A, so their drain strips are alike in number and shape.

| figure | value |
|---|---|
| area, from LVS | 116.65 um2 |
| wiring capacitance, from extraction | 21.25 fF |

`pair_ac` drives each of the four nodes in turn with the other three held at AC ground, and reads the capacitance from the imaginary part of the node's current at 1 MHz. The bias is 0.9 V on both gates, 0.3 V on the source and half the supply on both drains. `balance_pct` is the larger mismatch by magnitude, A over B minus one, with its sign. The row `pair_balance` asks for at most 1 % either way.

| corner | drain A, fF | drain B, fF | gate A, fF | gate B, fF | drain mismatch | gate mismatch | `balance_pct` |
|---|---|---|---|---|---|---|---|
| tt | 9.692 | 9.698 | 40.78 | 40.80 | -0.062 % | -0.044 % | -0.062 % |
| slow_hot | 10.105 | 10.111 | 41.21 | 41.23 | -0.059 % | -0.043 % | -0.059 % |
| fast_cold | 9.290 | 9.296 | 39.66 | 39.68 | -0.065 % | -0.045 % | -0.065 % |

The dummies' gate ties are contacted below the row at one end and above it at the other. In a first drawing both ends were contacted below, on B's side. Drain B then had 0.354 fF of coupling to `vss` against 0.334 fF for drain A, and `balance_pct` read -0.27 % at fast_cold. With one end on each side the two couplings are 0.343 fF each.

The bench's method was checked once against known capacitors: `tests/test_pair_balance.py` runs the deck on a stand-in of four capacitors (10, 10.3, 40 and 40.2 fF) and reads each within 0.1 %.

The pair's figures were made by `signoff run signoff/primitives.toml` (signoff 1.6c) on the sources of commit `a7f0c69`, on 2026-12-23, from Magic's extraction of the GDS that `make` wrote. A run on commit `7b19db8` gave the same figures for the pair.

## mirror_ref

`mirror_ref` is a self-biased nfet cascode mirror at 1:1. The mirror devices have 4 fingers of 4 um at L = 12 um and the cascodes 2 fingers of 4 um at L = 1 um, each row with one dummy at each end, inside a p+ guard ring. The mirror row holds its units in the order A B B A (input, output, output, input) with a common source on `vss`. The cascode row has one unit a side, which cannot share a centroid, and its two sources are parted by dummies on a rail strip. The cell is extracted with wire resistance (`parasitics = "rc"`).

| figure | value |
|---|---|
| area, from LVS | 2062.7 um2 |
| wiring capacitance, from extraction | 97.83 fF |

`mirror_dc` feeds 5 uA from an ideal source into `in` and holds `out` at half the supply. It prints the output current, the input voltage and the rise of the output current from half the supply less 50 mV to half the supply plus 50 mV. `mirror_figures.py` turns these into `ratio_error_pct` (100 (I_out / I_in - 1)), `rout_mohm` (100 mV over the rise) and `headroom_mv`, the room between the input node and `vdd` that a real current source feeding the mirror needs. The rows ask for a ratio within 2 % in every one of 20 samples at each corner and for at least 10 Mohm.

| corner | ratio, nominal | ratio, sigma of 20 | ratio, worst of 20 | `rout_mohm` | `headroom_mv` |
|---|---|---|---|---|---|
| tt | -0.080 % | 0.371 % | -0.866 % | 421.9 | 325.9 |
| slow_hot | -0.080 % | 0.328 % | -0.776 % | 68.59 | 163.4 |
| fast_cold | -0.093 % | 0.442 % | -1.029 % | 626.3 | 470.3 |
| ss, 1.62 V, -40 C (crossing) | -0.115 % | 0.436 % | -1.041 % | 28.01 | 37.5 |
| ff, 1.62 V, 85 C (crossing) | -0.075 % | 0.332 % | -0.779 % | 150.3 | 237.6 |

The ratio's spread follows from the kit's mismatch model. Each finger's threshold varies by 3.356 mV um / sqrt(W L), about 0.50 mV for a 4 um x 12 um finger with the model's size terms, so one 4-finger device varies by 0.25 mV and the difference of two by 0.35 mV. At tt the mirror device runs at gm/Id = 10.96 /V (from the operating point), which gives 0.39 % against the 0.37 % measured.

The architecture first gave the mirror devices L = 8 um. The extracted cell then spread its ratio by 0.64 % at tt and 0.75 % at fast_cold, and sample 18 at fast_cold read -2.27 %, so `mirror_ratio` failed. Eight fingers at L = 8 um gave 0.54 % to 0.73 % and the same failing sample, because the devices sit near weak inversion, where more width buys little. At a fixed current in strong inversion the spread falls as 1 / L, so L = 12 um was chosen, which keeps 4.1 sigma to the limit. The cost is headroom, since the mirror's gate voltage rises with L. L = 16 um spread 0.24 % to 0.32 % but left 40.6 Mohm at slow_hot. The change and its review are findings 25 to 30 of `doc/design_review.rst`.

The row runs the same 20 fixed-seed samples at every corner (seeds 1 to 20), so sample k is the same die at each corner and the 60 values hold 20 draws of the mismatch. As a figure of its own, the wider spread comes from runs of 300 samples with `signoff sim signoff/primitives.toml mirror_dc --samples 300` gave a sigma of 0.372 % at tt, 0.443 % at fast_cold and 0.438 % at ss, 1.62 V, -40 C, with the farthest sample at +1.21 % (fast_cold).

At ss, 1.62 V, -40 C the self-biased mirror has little room at both ends. Its input sits 37.5 mV below `vdd`, so a pfet mirror feeding it delivered 23 % less than its 5 uA in the review, and its output resistance falls below 10 Mohm when the output drops below about 0.75 V. A block that needs a mirror over the whole range uses the wide-swing style with its own cascode bias. The extracted wiring is the same at every corner, so the crossing of passives against transistors does not apply to this cell. The review found that the wire resistance moves the ratio by -0.06 % to -0.08 %.

The bench's method was checked once against a known circuit: `tests/test_mirror.py` runs the deck on a stand-in of a current-controlled source of gain 1.01 beside 50 Mohm, and reads the ratio and the output resistance within 0.1 %.

## cap_array_ref

`cap_array_ref` is a cap_mim_m3_1 array of 8 um x 8 um units, two units wide, with groups A and B of 4 units and C and D of 2 units. It has one row of dummy units above and below and dummy strips of 1.5 um at the sides. Each row holds the two units of one group, and the rows run A B C D B A from the bottom, so A and B are centred exactly and C and D lie half a row below and above the centre. Under a vertical gradient the errors of C and D are equal and opposite, so they cancel in the differential gain, where A is weighed against C and B against D.

Every row has one met4 lane at mid-height across its own two units, and no top-plate metal passes over a unit of another group. The rows of one group are joined by trunks over the left dummy strip, behind a met4 shield on `vss`, and every lane runs out to the right edge, where the `top_*` pins sit. Each unit's bottom plate drops through a via2 onto met2 lines under the units, which are joined above the array, where the `bot_*` pins sit. The met3 of the array is 23.72 um wide.

| figure | value |
|---|---|
| area, from LVS | 1893.7 um2 |
| wiring capacitance, from extraction | 171.55 fF |

`cap_ac` holds every top plate at 0 V with its own source and drives one bottom plate at a time at 1 MHz. The imaginary part of the current in the group's own top-plate source is its capacitance from top plate to bottom plate, the one the switched-capacitor stage uses, without the parasitics to ground. A last run drives every bottom plate, and `cross_ff` is the most that reaches one top plate from the other groups' bottom plates. `ratio_error_pct` is 100 ((A / C) / 2 - 1), and the row `cap_ratio` asks for at most 0.5 % either way. The row is held at nominal values, without mismatch samples.

| corner | A, fF | B, fF | C, fF | D, fF | `ratio_error_pct` | B / D against 2 | `cross_ff` |
|---|---|---|---|---|---|---|---|
| tt | 538.609 | 538.610 | 269.299 | 269.311 | 0.0020 % | -0.0022 % | 0.180 |
| slow_hot | 613.611 | 613.612 | 306.799 | 306.812 | 0.0021 % | -0.0020 % | 0.180 |
| fast_cold | 469.196 | 469.197 | 234.592 | 234.605 | 0.0026 % | -0.0028 % | 0.180 |

A first drawing ran one met4 lane for each group over every unit of its column. Magic's extraction does not let the capm shield a met4 line from the met3 below it, so each top plate then picked up 2.5 fF to 6.7 fF from each other group's bottom plate, up to 16.7 fF in all against the 0.5 fF that a virtual ground may carry. That drawing was not kept.

The kit's cap_mim_m3_1 model has no perimeter term, so the ratio of the extracted groups measures the wiring only. ngspice applies `m=` to the kit's capacitor (one unit is 132.845 fF at tt and the `m=4` line 531.38 fF), and `tests/test_mim.py` checks this with the kit's models. The bench's method is checked by `tests/test_cap_ratio.py` on known capacitors.

## bus_ref

`bus_ref` is four signal lines of 0.3 um on met3, 200 um long, with 0.38 um shields between them and at both sides, 0.3 um gaps, and planes on met2 and met4 that are joined to every shield by cuts along its length.

| figure | value |
|---|---|
| area, from the run | 1100 um2 (200 um x 5.5 um) |
| wiring capacitance, from extraction | 330.73 fF |
| each line to `vss`, from extraction | 66.06 fF |

`bus_ac` drives `b1` with 1 V at 10 MHz and holds the victim `b2`, across one shield, by 10 kohm to ground. The quiet lines `b0` and `b3` are held by 10 kohm at half the supply, as a block's drivers would hold them. `isolation_db` is 20 log10 of the aggressor's voltage over the victim's, and the row `bus_isolation` asks for at least 60 dB.

The run reads 332.45 dB at every corner, but this figure says nothing about the shields. Magic writes no capacitance between two lines across a shield, and signoff 1.6c extracts no wire resistance in a cell that holds no device even with `parasitics = "rc"`, so the victim's 2.4e-17 V comes only from each line's 0.025 fF to the substrate and signoff's own 1 mohm tie of the substrate node. The real path is the aggressor's return current through the resistance of the shields and planes. A hand model of that path (about 1 ohm of ground from end to end, tied at one end) gives 144.9 dB, and without the shield Magic finds 10.7 fF between two met3 lines 0.98 um apart under the same planes, about 43 dB. The open item `kit:pex:bus_ref_rc` in `signoff/pending` carries this. `tests/test_bus_isolation.py` runs the bench's method on three stand-in netlists (1.5 fF of direct coupling, the extracted netlist, and the path through the shields) and each agrees with its closed-form value within 0.01 dB.

## res_ref

`res_ref` is a res_xhigh_po resistor of 4 segments, each 2.85 um wide and 16.5 um long, joined in series inside a p+ guard ring. You get other sizes from `poly_resistor(width, length, segments)`, whose cell is named like `res_xhigh_po_w2p85_l16p5_s4`, and a block instantiates that name. Its subcircuit holds one sky130_fd_pr__res_xhigh_po per segment, from `a` through the inner nodes to `b`, each with its body on `vss`.

| port | layer | function |
|---|---|---|
| `a` | met1 | start of the chain, the bottom head of the left segment |
| `b` | met1 | end of the chain, on the last segment's top head for an odd count and its bottom head for an even one |
| `vss` | met1 of the ring | substrate under the bodies, pinned only in the guarded cell |

The cell holds no met2, so you can drop a via1 anywhere on the `a` and `b` pins. The width must be one of the fixed widths 0.35, 0.69, 1.41, 2.85 and 5.73 um, and a segment must be at least 0.5 um long, the shortest that the PDK's generator draws.

The length is that of the 66/13 marker, which runs from contact slot to contact slot. Magic extracts it as l, so a segment simulates at its drawn size. Each head holds 0.19 um x 2.0 um licon slots, 0.51 um apart and at least 0.08 um inside the poly, and carries 2.16 um of poly past the marker. Magic measures its 2.16 um xpc extension from 0.08 um inside the marker's edge, so a head of 2.08 um passed and one of 2.0 um failed in a trial. Neighbouring segments stand 0.35 um apart, which keeps 0.51 um between their slots. The urpm marker reaches 0.22 um past the poly (at least 1.27 um across), the psdm 0.11 um and the npc 0.1 um. With urpm at the 0.2 um of rpm.3, the guard ring's psdm stood 0.36 um from the resistor's and the KLayout deck failed psdm.1, which is why the marker is wider. `rules/guard_ring.py` takes poly under 66/13 as a poly resistor that needs a closed p+ ring.

DRC, LVS and extraction pass on `res_ref` and on the other sizes below. The areas are those that signoff reports, which include the ring's implant.

| cell | parameters | area, um2 |
|---|---|---|
| `res_ref` | 2.85 um, 4 segments of 16.5 um (14.37 um x 22.74 um over the ring's tap) | 336.49 |
| `res_short` | 0.69 um, one segment of 1 um | 22.58 |
| `res_narrow` | 0.35 um, 3 segments of 8 um | 56.99 |
| `res_medium` | 1.41 um, 2 segments of 5 um | 61.53 |
| `res_wide` | 5.73 um, 2 segments of 3 um | 132.91 |

## photodiode_ref

`photodiode_ref` is the pixel's photodiode, a sky130_fd_pr__diode_pw2nd_05v5 of n+ diffusion 5 um x 5 um in the substrate, inside a p+ guard ring that ties its anode. You get other sizes from `photodiode(width, length)`, whose cell is named like `diode_pw2nd_w5_l5`, and a block instantiates that name or `guarded_diode_pw2nd_w5_l5`, the same diode in its ring. The subcircuit holds one diode, anode first, with the area in um2 and the perimeter in um as Magic extracts them (`XD vss cathode sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20`).

| port | layer | function |
|---|---|---|
| `cathode` | met1 | the n+ diffusion, contacted by one row of licons along its bottom edge |
| `vss` | met1 of the ring | the substrate, which is the anode, pinned only in the guarded cell |

The diffusion lies under the diode marker (areaid.diode, 81/23), without which Magic extracts no diode, and nsdm reaches 0.125 um past it (nsd.5a). Magic counts the diffusion under the contacts in the area. A side must be at least 0.45 um, the least that Magic's device generator draws for this diode, which is above the diff width of difftap.1 (0.15 um) and holds a licon with its 0.06 um enclosure (licon.5c). A shorter side gives `diode.width` or `diode.length`, a side off the 0.005 um grid gives `x.1b`, and a kind other than `pw2nd` gives `diode.kind`.

The cell holds no transistor, so `make rules` checks it with `--no-devices`. `rules/guard_ring.py` does not look for diodes, so the ring around the diode is held by DRC and LVS alone.

| cell | parameters | area, um2 | wiring, fF |
|---|---|---|---|
| `photodiode_ref` | 5 um x 5 um (6.73 um square over the ring's tap) | 48.86 | 1.41 |
| `photodiode_small` | 0.45 um x 0.45 um, the least | 5.95 | 0.14 |
| `photodiode_long` | 1 um x 12.5 um | 43.33 | 0.90 |

## mim_ref

`mim_ref` is one cap_mim_m3_1 of 10 um x 10 um. You get other sizes from `mim_capacitor(width, length)`, whose cell is named like `mim_w10_l10`. The width runs along x and the length along y, which is how Magic extracts W and L. The subcircuit holds one capacitor, top plate first (`XC top bottom sky130_fd_pr__cap_mim_m3_1 W=10 L=10`).

| port | layer | function |
|---|---|---|
| `top` | met4 | top plate, over a via3 array that keeps 0.14 um inside the capm (capm.4) |
| `bottom` | met3 | bottom plate, on a 0.37 um lead beyond the plate's right edge |

The lead is wide enough for a via2 with its met3 enclosure, and such a via keeps 0.225 um from the capm (capm.8 asks 0.14 um). The cell holds no met1 or met2. A side below 1 um gives `capm.1`, a side off the grid gives `x.1b`, and a side that is no number or lies beyond the 10000 um of a die gives `mim.width` or `mim.length`. The SKY130 rule manual lists a largest aspect ratio (capm.6) and a largest area (capm.12) of a capm, but its public copy gives no value for either, and neither Magic's rules nor the KLayout deck checks them, so the kit sets no limit of its own there.

| cell | parameters | area, um2 | wiring, fF |
|---|---|---|---|
| `mim_ref` | 10 um x 10 um | 109.48 | 13.46 |
| `mim_small` | 2.5 um x 2.5 um, the pixel's floating-diffusion capacitor | 8.76 | 1.60 |
| `mim_large` | 22 um x 22 um | 504.64 | 55.00 |
| `mim_narrow` | 1 um x 6 um, the least width, which shows that W is the x side | 10.36 | 2.01 |

## cap_array_split

`cap_array_split` is `cap_array_ref` with the bottom plates of C and D taken out below the array, as the column needs them. A and B (C_rst and C_sig) are joined above the array and the two C2 below it. You draw it with `capacitor_array(..., down=("C", "D"))`, and its name ends in `_d` and the groups below in the order of `groups`, here `cap_array_u8_a4b4c2d2_c2_r1_s1p5_dcd`. The `bot_c` and `bot_d` pins are on their met2 bars below the array. The bars on each side nest, with the group whose lines lie innermost nearest the ring.

In a split array each bottom-plate line runs only from its group's lowest tab up, or from its highest tab down, so that no line passes units it does not join. With no group below, every line runs from the lowest row, and the array is drawn shape for shape as before `down` existed, which `tests/test_capacitor_array.py` checks against a hash of `cap_array_ref`. Apart from its met2, `cap_array_split` is `cap_array_ref`, and it writes the same subcircuit. A group that `down` names twice or that is not in `groups`, and a `down` that is not a tuple or list of group names, give `array.down`.

| cell | parameters | area, um2 | wiring, fF |
|---|---|---|---|
| `cap_array_split` | `cap_array_ref` with C and D below | 1893.7 | 149.36 |
| `cap_array_split_pitch` | four `cap_array_split` arrays at the 25 um pitch, 0.60 um from each column's edge, the second mirrored | 7881.3 | 574.11 |

The shorter lines take 22.19 fF of wiring from the 171.55 fF of `cap_array_ref`. `cap_array_split_pitch` keeps 1.36 um, 1.20 um and 1.28 um between neighbouring bottom plates, as `cap_array_pitch` does. The figures of this section and of the two above come from `signoff run signoff/primitives.toml` (signoff 1.6c) on commit `13a6188`, where DRC, LVS and extraction pass on all nine cells.

## cap_array_split_shielded

`cap_array_split_shielded` is `cap_array_split` with `shields=True`, named `cap_array_u8_a4b4c2d2_c2_r1_s1p5_dcd_sh`, and it is the array the column should use. A 0.28 um met2 line on `vss` runs between every two neighbouring groups' lines, 0.14 um from each (m2.2), so the lines move to a 0.84 um pitch, still under the units' inner edges. Each shield runs from the bottom of the ring to its top, clear of the bars by 0.3 um, and is tied by a via2 tab to the bottom plate of the dummy above the array, which is `vss`. The outermost lines need no shield outside them, because only the same group's line of the other column faces them. The box, the top-plate pins and the subcircuit are those of `cap_array_split`, and the array is still 23.72 um wide and 79.835 um high. The bars are longer, so the bottom-plate pins move (`bot_a` at x 5.315 um to 12.165 um, `bot_b` 6.155 um to 11.325 um, `bot_c` 6.995 um to 10.485 um, `bot_d` unchanged). A `shields` that is not `True` or `False` gives `array.shields`, and so do lines and shields that do not fit under the unit.

The coupling that is left comes from the lines that pass under another group's units, where met2 faces the other plate's met3 from below (about 0.9 fF per unit crossed in Magic's model). Shields on met2 cannot screen it. For bot_a to bot_b, the floating C_rst plate against the driven C_sig plate, scaling the 3.2 % of gain of 19 fF gives about 0.85 %.

| pair | `cap_array_split`, fF | `cap_array_split_shielded`, fF |
|---|---|---|
| bot_a, bot_b | 18.46 | 5.05 |
| bot_a, bot_c | 3.34 | 1.94 |
| bot_a, bot_d | 1.87 | 1.85 |
| bot_b, bot_c | 4.59 | 2.03 |
| bot_b, bot_d | 3.46 | 1.93 |
| bot_c, bot_d | 8.51 | 1.50 |
| top_a, bot_a | 7.23 | 7.23 |
| top_b, bot_b | 7.24 | 7.23 |
| top_c, bot_c | 3.61 | 3.61 |
| top_d, bot_d | 3.61 | 3.61 |
| bot_a, bot_b, bot_c or bot_d to vss | 4.99, 3.32, 2.30, 2.16 | 25.72, 33.92, 17.65, 13.84 |

Every other top-to-bottom pair stays below 0.08 fF in both arrays.

| cell | parameters | area, um2 | wiring, fF |
|---|---|---|---|
| `cap_array_split_shielded` | `cap_array_split` with shields | 1893.7 | 204.04 |
| `cap_array_split_shielded_pitch` | four `cap_array_split_shielded` arrays at the 25 um pitch, 0.60 um from each column's edge, the second mirrored | 7881.3 | 792.81 |

The pairs come from `signoff extract signoff/primitives.toml CELL`, and the areas and wiring from `signoff run signoff/primitives.toml` (signoff 1.6c), where DRC, LVS and extraction pass on both cells.

## Runs

The figures of `mirror_ref`, `cap_array_ref` and `bus_ref` at tt, slow_hot and fast_cold, and the areas below, come from `signoff run signoff/primitives.toml` (signoff 1.6c) on the sources of commit `7b19db8`, on 2026-12-23. The crossing rows and the 300-sample figures of `mirror_ref` come from `signoff sim signoff/primitives.toml mirror_dc` on the same sources, with `--corner slow_hot --at temp=-40`, `--corner fast_cold --at vdd=1.62 --at temp=85` and `--samples 300`.

## Other signed-off sizes

DRC, LVS and extraction also run on these cells, so that the range the column will use is covered. Areas are from the same run.

| cell | parameters | area, um2 |
|---|---|---|
| `pair_nfet_short` | nfet, 0.42 um, L 0.15 um, 1 finger a side, ABAB, common source, 1 dummy each end | 24.86 |
| `pair_nfet_min` | nfet, 0.42 um, L 0.15 um, 4 fingers a side, ABBA, common source, 1 dummy each end | 41.39 |
| `pair_nfet_wide` | nfet, 4 um, L 0.5 um, 8 fingers a side, ABBA, separate sources, 2 dummies each end and between units | 431.26 |
| `pair_pfet_long` | pfet, 1 um, L 2 um, 4 fingers a side, ABBA, common source, 1 dummy each end | 170.82 |
| `pair_pfet_abab` | pfet, 2 um, L 0.15 um, 2 fingers a side, ABAB, separate sources, 1 dummy each end and between units | 53.05 |
| `mirror_pfet_wide` | pfet, mirror 2 fingers of 2 um at L 2 um, cascode 2 fingers of 2 um at L 0.5 um, 1:2, wide-swing, 1 dummy | 282.62 |
| `mirror_nfet_ratio3` | nfet, mirror 2 fingers of 1 um at L 4 um, cascode 1 finger of 1 um at L 0.5 um, 1:3, self-biased, 2 dummies | 571.15 |
| `mirror_nfet_short` | nfet, mirror 1 finger of 0.42 um at L 0.5 um, cascode 1 finger of 0.42 um at L 0.15 um, 1:1, wide-swing, no dummies | 56.43 |
| `cap_array_small` | 4 um units, A 4 and B 2, two wide, 1.0 um side strips | 426.0 |
| `cap_array_units` | the reference groups with dummy units on all sides | 2931.5 |
| `cap_array_odd` | one unit wide, 6 um units, A 3, B 2 and C 1, two rings of dummies, 1.5 um side strips | 944.5 |
| `cap_array_pitch` | four `cap_array_ref` arrays at the 25 um column pitch, 0.60 um from each column's edge, the second column mirrored | 7881.3 |
| `bus_single` | 1 signal, 20 um, met3 | 33.2 |
| `bus_eight` | 8 signals, 50 um, met3 | 531.0 |
| `bus_met2` | 4 signals, 50 um, met2, planes on met1 and met3 | 176.5 |
| `bus_wide` | 2 signals, 30 um, met3, lines 1.0 um, gaps 0.8 um, shields 1.0 um | 246.0 |
| `bus_broad` | 2 signals, 20 um, met3, lines 3.5 um (wide metal), gaps 0.4 um | 194.8 |
| `bus_short` | 2 signals, 1 um, met3 | 2.94 |
| `ring_p` | p+ ring, 0.34 um wide, around one nfet of 0.42 um at L 0.15 um whose body it ties | 12.83 |
| `ring_n` | n+ ring in an n-well, 0.34 um wide, around one pfet of 0.42 um at L 0.15 um whose body it ties | 14.05 |

Every pair, mirror and device cell is drawn inside the guard ring its devices need, and `make rules` checks this with `rules/guard_ring.py`. The rings each hold one small device, so that signoff's LVS has a device to compare and the ring is checked like every other cell. The buses pass DRC and extraction, but signoff's LVS refuses a schematic that holds no device, so their LVS stays open with a reason that starts with `tool:`. In its place, `tests/test_bus_nets.py` extracts each bus with KLayout and checks its nets, and `tests/test_guard_ring.py` does the same for a lone ring. `cap_array_pitch` shows that arrays placed 0.60 um from the column's edge keep 1.36 um, 1.20 um and 1.28 um between neighbouring bottom plates at the 25 um pitch, translated and mirrored. At 0.55 um from the edge DRC failed on capm.2b and capm.11.

## Signed-off sizes

These are the MOS sizes of the cells that `signoff run signoff/primitives.toml` passes through DRC, LVS and extraction, in the run on commit `87aeb4d` on 2026-12-23 (59 cells, every one clean in DRC and extraction, and all but the seven buses clean in LVS). The op-amp's schematic uses sizes outside this range, such as 8 um and 10 um fingers and the 20-finger tail, which its layout will bring into the configuration.

| | widths per finger | lengths | fingers |
|---|---|---|---|
| nfet | 0.42, 1, 1.055, 2, 3.065 and 4 um | 0.15 to 12 um | 1 to 6 a device, up to 12 a side in a pair |
| pfet | 0.42, 0.55, 1, 2 and 5 um | 0.15 to 4 um | 1 to 6 a device, up to 4 a side in a pair |

The short-gate sweep holds four cells at each of the lengths 0.15, 0.18, 0.215, 0.255, 0.275, 0.35 and 0.5 um: an nfet of one finger (0.42 um), a pfet of one finger (0.55 um), an nfet ABBA pair of 4 fingers of 1 um a side with separate sources and 2 dummies, and a pfet of 5 fingers of 1 um with 2 dummies (`len_nfet_f1_l0p15` to `len_pfet_f5_l0p5`). `len_mirror_l0p15` is a wide-swing mirror whose cascodes are single 0.15 um fingers. `pair_draw_a` (nfet, 1.055 um, L 0.255 um, 8 fingers a side, 2 dummies, ABAB, common source) and `pair_draw_b` (nfet, 3.065 um, L 0.275 um, 12 fingers a side, 2 dummies, ABBA, common source) are the two pairs of a random draw that once failed licon.8a.

They failed because a gate run shorter than its contact pad has the pad widened to 0.33 um about the run's centre, and when half the gate length is an odd multiple of 2.5 nm that centre lies half a grid step off. The pad's edges were then rounded onto the 5 nm grid by the canvas, which could take 5 nm from the pad after the contact had been placed from the unrounded edges, leaving 0.075 um of poly beside it against the 0.08 um of licon.8a. The pad is now widened outward onto the grid before its contacts are placed. A sweep of 568 cells outside the configuration (lengths 0.15 um to 0.5 um in 5 nm steps, with devices, pairs and mirrors of one and of several fingers) then showed two more faults of short gates, both of facing dummy pads closer than poly.2: two dummies on one side of the row that tie to the rail strip between them, as pairs with separate sources and mirrors with single-finger units place them, and a mirror's end dummy beside a single-finger gate on its own side. Two such dummies now share one poly bar, and a mirror's end dummies are contacted on the side away from its gates. The sweep then passed DRC and LVS in every cell.

## Planted fault

`spacing_cut` narrows the diffusion strip between fingers to 0.20 um, below the 0.21 um poly spacing of poly.2. Sign-off's DRC must fail on it, and in the run above it failed on `pair_nfet_min` with 16 poly.2 violations from the KLayout deck.
