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

These figures were made by `signoff run signoff/primitives.toml` (signoff 1.6c) on the sources of commit `a7f0c69`, on 2026-12-23, from Magic's extraction of the GDS that `make` wrote.

## Other signed-off sizes

DRC, LVS and extraction also run on these cells, so that the range the column will use is covered. Areas are from the same run.

| cell | parameters | area, um2 |
|---|---|---|
| `pair_nfet_short` | nfet, 0.42 um, L 0.15 um, 1 finger a side, ABAB, common source, 1 dummy each end | 24.86 |
| `pair_nfet_min` | nfet, 0.42 um, L 0.15 um, 4 fingers a side, ABBA, common source, 1 dummy each end | 41.39 |
| `pair_nfet_wide` | nfet, 4 um, L 0.5 um, 8 fingers a side, ABBA, separate sources, 2 dummies each end and between units | 431.26 |
| `pair_pfet_long` | pfet, 1 um, L 2 um, 4 fingers a side, ABBA, common source, 1 dummy each end | 170.82 |
| `pair_pfet_abab` | pfet, 2 um, L 0.15 um, 2 fingers a side, ABAB, separate sources, 1 dummy each end and between units | 53.05 |
| `ring_p` | p+ ring around a 3 um x 2 um box, 0.34 um wide | 11.58 |
| `ring_n` | n+ ring in an n-well around a 3 um x 2 um box, 0.34 um wide | 12.28 |

Every pair cell is drawn inside the guard ring its devices need. The two lone rings pass DRC and extraction, but signoff's LVS refuses a schematic that holds no device, so their LVS stays open with a reason that starts with `tool:`. In its place, `tests/test_guard_ring.py` extracts each ring with KLayout and checks that it is one net carrying its port, and that a ring cut in two places gives two nets.

## Planted fault

`spacing_cut` narrows the diffusion strip between fingers to 0.20 um, below the 0.21 um poly spacing of poly.2. Sign-off's DRC must fail on it, and in the run above it failed on `pair_nfet_min` with 16 poly.2 violations from the KLayout deck.
