# Op-amp rows before and after layout

Written by `benches/opamp_compare.py` from the two runs named below; regenerate it rather than edit it. Each row's worst sample per corner is the one with the least margin. Samples are numbered as signoff numbers them. The extracted netlist holds its devices in another order, so a sample number need not be the same mismatch draw in both runs.

Schematic: signoff sim signoff/column.toml opamp_ac --schematic --samples 20 on the sources of commit 3bc998b. Extracted: signoff run signoff/column.toml on the sources of commit 3bc998b, extracted by Magic with parasitics c.

| Row | Corner | Limit | Schematic worst | Sample | Margin | Extracted worst | Sample | Margin | Change |
|---|---|---|---|---|---|---|---|---|---|
| opamp_dc_gain | tt | at least 60 dB | 74.62 | 5 | +14.62 | 74.707 | 13 | +14.707 | +0.0871 |
| opamp_dc_gain | slow_hot | at least 60 dB | 73.649 | 13 | +13.649 | 73.73 | 13 | +13.73 | +0.0803 |
| opamp_dc_gain | fast_cold | at least 60 dB | 74.054 | 5 | +14.054 | 74.309 | 13 | +14.309 | +0.2554 |
| opamp_ugbw | tt | at least 20 MHz | 30.897 | 4 | +10.897 | 29.178 | 5 | +9.1783 | -1.719 |
| opamp_ugbw | slow_hot | at least 20 MHz | 27.36 | 4 | +7.36 | 25.561 | 5 | +5.5613 | -1.799 |
| opamp_ugbw | fast_cold | at least 20 MHz | 34.505 | 4 | +14.505 | 33.085 | 5 | +13.085 | -1.421 |
| opamp_phase_margin | tt | at least 60 deg | 76.215 | 18 | +16.215 | 68.958 | 2 | +8.9583 | -7.256 |
| opamp_phase_margin | slow_hot | at least 60 deg | 77.171 | 18 | +17.171 | 69.668 | 2 | +9.6678 | -7.503 |
| opamp_phase_margin | fast_cold | at least 60 deg | 74.579 | 18 | +14.579 | 68.01 | 5 | +8.0096 | -6.569 |
