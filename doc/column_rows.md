# Column rows before and after layout

Written by `benches/rows_compare.py` from the two runs named below; regenerate it rather than edit it. Each row's worst sample per corner is the one with the least margin. Samples are numbered as signoff numbers them. The extracted netlist holds its devices in another order, so a sample number need not be the same mismatch draw in both runs. A row judged by the sigma of its samples gives that sigma at each corner in place of a worst sample, with its margin to the limit. A row run at conditions of its own, such as a fixed supply, names them after the corner as signoff does.

Schematic: signoff run signoff/column.toml on the sources of commit 6c71328, the clean-clone CI run, with the column on its schematic (the strip over the op-amp, no layout). Extracted: signoff run signoff/column.toml --only spec on the sources of commit dfc0901, on the column extracted by Magic with parasitics c (its layout as on 121545e).

| Row | Corner | Limit | Schematic worst | Sample | Margin | Extracted worst | Sample | Margin | Change |
|---|---|---|---|---|---|---|---|---|---|
| column_psrr | tt | at least 40 dB | 48.017 | 8 | +8.017 | 33.794 | 3 | -6.206 | -14.22 |
| column_psrr | slow_hot | at least 40 dB | 51.819 | 6 | +11.819 | 35.012 | 3 | -4.988 | -16.81 |
| column_psrr | fast_cold | at least 40 dB | 43.196 | 1 | +3.196 | 32.896 | 7 | -7.104 | -10.3 |
| column_offset | tt | at most 3 mV | 1.724 | sigma of 20 | +1.276 | 2.1571 | sigma of 20 | +0.8429 | +0.4331 |
| column_offset | slow_hot | at most 3 mV | 1.9761 | sigma of 20 | +1.0239 | 2.2141 | sigma of 20 | +0.78589 | +0.238 |
| column_offset | fast_cold | at most 3 mV | 1.7425 | sigma of 20 | +1.2575 | 2.3292 | sigma of 20 | +0.67076 | +0.5868 |
| sc_gain_error | tt | -1 to 1 % | 0.1429 | 18 | +0.8571 | -1.5886 | 11 | -0.5886 | -1.732 |
| sc_gain_error | slow_hot | -1 to 1 % | -0.1179 | 9 | +0.8821 | -1.4309 | 11 | -0.4309 | -1.313 |
| sc_gain_error | fast_cold | -1 to 1 % | 0.1541 | 18 | +0.8459 | -1.84 | 11 | -0.84 | -1.994 |
| column_current | tt vdd=1.8 | at most 60 uA | 44.62 | 17 | +15.38 | 43.247 | 9 | +16.753 | -1.374 |
| column_current | slow_hot vdd=1.8 | at most 60 uA | 45.151 | 17 | +14.849 | 43.647 | 9 | +16.353 | -1.504 |
| column_current | fast_cold vdd=1.8 | at most 60 uA | 43.279 | 17 | +16.721 | 42.083 | 9 | +17.917 | -1.196 |
