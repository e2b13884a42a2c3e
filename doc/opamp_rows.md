# Op-amp rows before and after layout

Written by `benches/rows_compare.py` from the two runs named below; regenerate it rather than edit it. Each row's worst sample per corner is the one with the least margin. Samples are numbered as signoff numbers them. The extracted netlist holds its devices in another order, so a sample number need not be the same mismatch draw in both runs.

Schematic: signoff sim signoff/column.toml opamp_ac --schematic --samples 20 on the sources of commit 29ec201. Extracted: signoff run signoff/column.toml on the sources of commit 29ec201, extracted by Magic with parasitics c.

| Row | Corner | Limit | Schematic worst | Sample | Margin | Extracted worst | Sample | Margin | Change |
|---|---|---|---|---|---|---|---|---|---|
| opamp_dc_gain | tt | at least 60 dB | 73.254 | 13 | +13.254 | 73.236 | 5 | +13.236 | -0.0186 |
| opamp_dc_gain | slow_hot | at least 60 dB | 72.393 | 13 | +12.393 | 72.382 | 5 | +12.382 | -0.0113 |
| opamp_dc_gain | fast_cold | at least 60 dB | 72.578 | 13 | +12.578 | 72.627 | 5 | +12.627 | +0.0491 |
| opamp_ugbw | tt | at least 20 MHz | 30.498 | 17 | +10.498 | 28.795 | 12 | +8.7953 | -1.703 |
| opamp_ugbw | slow_hot | at least 20 MHz | 27.06 | 4 | +7.0604 | 25.258 | 12 | +5.2582 | -1.802 |
| opamp_ugbw | fast_cold | at least 20 MHz | 33.849 | 17 | +13.849 | 32.53 | 12 | +12.53 | -1.319 |
| opamp_phase_margin | tt | at least 60 deg | 74.625 | 18 | +14.625 | 67.953 | 13 | +7.9531 | -6.672 |
| opamp_phase_margin | slow_hot | at least 60 deg | 75.907 | 18 | +15.907 | 68.938 | 13 | +8.9375 | -6.969 |
| opamp_phase_margin | fast_cold | at least 60 deg | 72.442 | 18 | +12.442 | 66.53 | 13 | +6.5303 | -5.912 |
