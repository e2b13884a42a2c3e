# Column readout

The column turns the charge that light leaves on a 4T pixel into a differential voltage. The pixel drives the column line `col`, two capacitors sample its reset and signal levels (correlated double sampling), and a fully differential folded-cascode op-amp amplifies their difference by C1/C2 = 2, as in equation 3.6 of Biomedical CMOS Image Sensor with 4T Architecture and Bootstrap Dynamic Range Improvement (Section 3.2.5). The column's schematic is `blocks/column/column.spice`, the strip over the op-amp, built from the kit's primitives, and its layout is the cell `column` (`blocks/column/column.py`), whose extracted netlist the rows are held on.

## Ports

| port | direction | function |
|---|---|---|
| `vdd` | supply | readout supply, 1.8 V |
| `vddpix` | supply | pixel supply, 1.8 V |
| `vss` | ground | the one ground |
| `pd` | analog | photodiode cathode, where a testbench injects the photocurrent |
| `col` | analog | column line |
| `sel`, `tx` | input | row select and transfer gate, active high, at `vddpix` levels |
| `rst_n` | input | pixel reset, active low |
| `shr`, `shs` | input | sample the reset level on C_rst and the signal level on C_sig |
| `az` | input | autozero: each op-amp output joined to the opposite input, which also clears C2 |
| `amp` | input | amplify: joins the column-side plates of C_rst and C_sig |
| `outp`, `outn` | output | differential output, `outp - outn` positive for light |

## Circuit

The pixel has a 5 um x 5 um pw2nd photodiode, an nfet transfer gate, a PMOS reset to `vddpix`, a MIM capacitor of 2.5 um x 2.5 um on the floating diffusion, a source follower and a row-select device, all with 0.5 um gates. The column current source is three 8 um x 4 um fingers on the op-amp's `vbn` (about 3.3 uA), with 10 um x 10 um of MIM from its gate to `vss`.

The SC stage uses one common-centroid array of 8 um units, `cap_array_u8_a4b4c2d2_c2_r1_s1p5_dcd`: C_rst (group A) and C_sig (B) of 4 units with their top plates on `inn` and `inp`, and the two C2 (C, D) of 2 units from each input to the opposite output. The bottom plates of C_rst and C_sig leave the array above it and those of the two C2 below it. Each switch is a transmission gate with a local inverter. The `shr` and `shs` gates are 0.5 um wide and the crowbar 1 um, all at L = 0.15 um. `vcm` is half of `vddpix` from two res_xhigh_po halves, each of eight 0.35 um x 15.25 um segments in series (about 1.8 Mohm in all), with 22 um x 22 um of MIM to `vss`.

Each autozero switch is a T-switch: two transmission gates of 26 um (4 fingers of 6.5 um, L = 0.15 um) in series, whose middle node a 0.42 um transmission gate holds at `vcm` while `az` is low. The coupling between the drain and source straps of an open switch then lands on `vcm` instead of across C2. The halves are as wide as the single gate they replace, not twice as wide, because 52 um halves cost the PSRR row 2.7 dB (`doc/design_review.rst`, case 44).

## Layout of the strip

The strip holds everything of the column that repeats at the 25 um pixel pitch, and the op-amp will sit below it. `blocks/strip/strip.py` draws it from the schematics `blocks/strip/strip.spice`, `blocks/pixel/pixel.spice` and `blocks/sc_stage/sc_stage.spice`, so the two cannot list different instances. From the op-amp side up it holds:

| part | contents |
|---|---|
| autozero | the four T-switch halves, the hold gates and the `az` inverter, in bands of guarded devices |
| array | the capacitor array, 0.60 um from the strip's left edge and 0.68 um from its right edge |
| upper | the sampling and crowbar switches with their inverters, the column current source, the `vcm` divider and the pixel |
| capacitors | the MIM capacitors of `vbn` (10 um x 10 um) and the floating diffusion (2.5 um x 2.5 um), and above them that of `vcm` (22 um x 22 um) |

The autozero and upper parts are `tuplecolumn.block.Block` cells bounded to the pitch. The autozero part has the halves on the virtual grounds in its top band and those on the outputs in its bottom band, so the two nets' wires never run side by side, and both parts keep empty trunk places beside `col`, `vcm`, `inn`, `inp`, `pd`, the floating diffusion and the plates. The bars of the array's bottom plates are joined to their switches by met2 stubs, and the inner bar of each side by a met1 stub under the outer one. The array is `cap_array_u8_a4b4c2d2_c2_r1_s1p5_dcd_sh`, with vss shields between its groups' bottom-plate lines. Five met5 lines 1.6 um wide cross the array: `inn` and `inp` from the top plates' lanes over the side strips down to the autozero part, so that they cross no unit of another group, and `vcm`, `vbn` and `vss` from the upper part. No `vdd` line crosses the array, so `vdd` is in two pieces, one in each part, and the column joins them (`joined` in `signoff/column.toml`). The ports `outp`, `outn`, `vcm`, `vdd`, `vss` and `az` are labelled on the autozero part's trunks at the strip's bottom edge, and `inp`, `inn` and `vbn` on their met5 lines there, where the op-amp will join them.

The strip is 23.72 um x 256.98 um of drawn shapes (6095 um2, 6424 um2 at the full pitch) on the sources of `a0e6593`. It passes DRC, LVS and extraction in `signoff run signoff/column.toml`, and `rules/guard_ring.py` finds all its 57 gates, 16 resistor segments and its photodiode guarded. `strip_pitch` places four strips at the 25 um pitch, the third one mirrored, so that each edge of the strip meets each other edge once, with their `vss` trunks joined below. It passes DRC, LVS and extraction as well.

Magic's extraction of the flattened strip, wiring only, gave 0.20 fF and 0.19 fF for the two ratio parts of the layout table, at most 0.34 fF for the cross pairs and 2.00 fF and 1.89 fF from `vdd` onto the plates, before the strip was joined to the op-amp. The column's figures, devices included, are below.

## Layout of the column

![Column layout](column_layout.png)

The cell `column` places the strip 5.6 um above the op-amp. The op-amp is the signed-off cell, drawn upside down, so that its input pair and tail face the strip and the input lines stay short. The junction between the two holds three met3 lanes, met4 risers and a row of via4s, and no device.

| item | value |
|---|---|
| width | 165.81 um, the op-amp's |
| height | 395.48 um |
| area | 65575 um2 (`column.area_um2`) |
| strip | 23.72 um x 256.98 um, from y = 139.3 um |
| devices | 235 transistors, 20 resistor segments, a photodiode, all guarded (`rules/guard_ring.py`) |

The width and area are those of the bounding box on `121545e`, and DRC, LVS and extraction pass on it in `signoff run signoff/column.toml`. The `column_width` and `column_area` stretch rows are missed, because the op-amp is as it was signed off. Its redrawing at the pixel pitch belongs to the tile.

The strip's two `vdd` pieces are joined in the column by a side line, met4 30 um left of the axis, which no `vdd` line in the strip could be, since none may cross the array. It reaches the op-amp's `vdd` trunk by met5 at 97 um, where no met3 lane and no device lies under it, and the upper part's trunk by met5 at 144.3 um in the strip. The strip's lower piece joins it on a met3 lane at the top of the junction. At 5.5 um from the strip, or with the jog at the trunk's end, the line coupled 1.3 fF of `vdd` onto `inn` (`doc/design_review.rst`, case 52).

The nets that the benches probe are labelled in the top cell (`vcm`, `inp`, `inn` and `xstrip_xpixel_fd` for the floating diffusion), so their names hold when a fault patch makes the layout differ from the schematic.

| net | wiring |
|---|---|
| `inp`, `inn` | the op-amp's trunks at x = +7.0 and -7.0 um rise on met4 through the input pair and the tail, 47 um and 21 um, to the via4 row 3.2 um above the op-amp; met5 jogs out to x = +10.5 and -10.5 um, and the strip's met5 lines run up over the array's side strips to the top plates' lanes and down into the autozero part |
| `outp`, `outn` | the op-amp's trunks at x = -2.1 and +2.1 um run straight up on met4 for 49 um and on as the autozero part's trunks, to the outer T-switch halves and the bars of the two C2 below the array |
| `rst`, `sig` | trunks of the upper part at x = -2.1 and +2.1 um, from the `shr` and `shs` switches and the crowbar, with an empty place on each side, down by met2 stubs to their bars above the array and on met2 lines under the units |
| `col` | a trunk of the upper part at x = 7.0 um with two empty places on each side, from the pixel's select device and the column source to the sampling switches |
| `vcm` | from the divider in the upper part down a met5 line over the gap between the array's unit columns to the autozero part's hold gates; in the junction it crosses to the op-amp's trunk at x = 3.5 um on met5, and `vss` goes round it on two met3 lanes |

`rules/coupling.py` (`make coupling`) gives the layout table on the extracted column of `121545e`, at tt with `az`, `rst_n` and `sel` high and the sampling switches open, as at both sampling edges. Every net is held at its level and one is driven at 1 MHz, so the junction and overlap capacitance of the devices counts with the wiring.

| coupling | limit | column |
|---|---|---|
| \|C(`inn`, `outp`) - C(`inn`, `rst`) / 2\| | 0.5 fF | 0.6318 fF (270.0591 fF and 538.8552 fF) |
| \|C(`inp`, `outn`) - C(`inp`, `sig`) / 2\| | 0.5 fF | 1.2721 fF (270.7042 fF and 538.8641 fF) |
| largest cross pair | 0.5 fF | 0.3378 fF, `inn` to `sig` |
| high nets onto `rst` | 1.8 fF | 4.1492 fF: `vdd` 2.8648 fF, inverted `shr` 0.6741 fF, inverted `amp` 0.5931 fF, inverted `shs` 0.0172 fF |
| high nets onto `sig` | 1.8 fF | 3.4318 fF: `vdd` 2.5863 fF, inverted `shs` 0.7055 fF, inverted `amp` 0.1273 fF, inverted `shr` 0.0127 fF |

Four of the five are over their limits and are listed in `signoff/pending`. The ratio parts come from the wiring, which gives C(`inp`, `outn`) 5.01 fF against 3.74 fF for half of C(`inp`, `sig`), and the `inp` riser crosses the op-amp's `outn` lanes for longer than the `inn` one crosses the `outp` lanes. Onto the plates, `vdd` includes the junctions of the PMOS switch drains on them, 0.70 fF on `rst` by hand. The hand sum of every high net onto `rst` from the extracted capacitors, the drain junctions and the overlap of the gates on high nets is 4.1285 fF, within 1 % of the script's figure (`tests/test_coupling.py`). C(`rst`, `sig`), which the table does not hold, is 5.87 fF and costs about 1 % of gain (`doc/design_review.rst`, case 51).

## Timing

A step is 1.5625 us, one period of the reference thesis' 640 kHz signal clock, and a row cycle 16 steps. The benches ramp both supplies from 0 V over 1 us under `uic` and start the cycle at 5 us. Each control rises 20 ns after the start of its first step, with 5 ns edges, and falls at the end of its last step.

| step | event |
|---|---|
| 0 to 8 | floating diffusion held in reset; op-amp in autozero; the photodiode is reset through `tx` in step 2 and integrates from the end of step 2 |
| 9 | reset released, row selected (`sel` stays high to the end of step 14), C_rst samples the reset level |
| 10 | charge transfer |
| 11 | C_sig samples the signal level |
| 12 | autozero released, 20 ns after `shs` opens |
| 13 and 14 | amplify; the output is read at the end of step 14 |
| 15 | idle |

The autozero opens 20 ns after `shs`, so the op-amp still holds the top plates while `shs` leaves its charge on C_sig, as `shr` does on C_rst. With both edges at the same instant the dark output of one sample at fast_cold moved by 20 mV with ngspice's thread count alone, so the order is fixed in the benches.

## Figures

The rows are held on the extracted column. The table gives each row's worst sample per corner from `signoff run signoff/column.toml --only spec` (signoff 1.6c) on the sources of commit `dfc0901`, whose layout is that of `121545e`, with 20 mismatch samples at each corner, beside the clean-clone run of `6c71328` on the schematic. `doc/column_rows.md` holds the same comparison with each row's margin and sample, written by `benches/rows_compare.py` from the two runs.

| row | limit | tt, schematic / extracted | slow_hot, schematic / extracted | fast_cold, schematic / extracted |
|---|---|---|---|---|
| `column_psrr`, worst sample | at least 40 dB | 48.02 / 33.79 dB | 51.82 / 35.01 dB | 43.20 / 32.90 dB |
| `column_offset`, sigma of the dark output | at most 3 mV | 1.72 / 2.16 mV | 1.98 / 2.21 mV | 1.74 / 2.33 mV |
| `sc_gain_error`, worst sample | within 1 % | +0.143 / -1.589 % | -0.118 / -1.431 % | +0.154 / -1.840 % |
| `column_current` at 1.8 V, worst sample | at most 60 uA | 44.6 / 43.2 uA | 45.2 / 43.6 uA | 43.3 / 42.1 uA |

`column_offset` and `column_current` hold at the three corners. `column_psrr` misses by 6 dB to 7 dB and `sc_gain_error` by 0.4 % to 0.8 %, at every sample, and both are listed in `signoff/pending`. The gain falls because the column-side plates of C_rst and C_sig couple by 5.87 fF, mostly inside the array, so that `sig` drags the floating `rst` plate with it. Supply rejection is covered below. Neither was mended in this release (`doc/design_review.rst`, cases 50 and 51).

The extracted column is slower to simulate. `column_tran` holds its step to at most 20 ns, which the deck's truncation tolerances shorten where the nodes move. On the extracted column of `da321f2`, `signoff sim signoff/column.toml column_tran` with 20 ns read every sample's gain error within 0.0019 % and each corner's offset sigma within 0.0006 mV of the same 60 samples at 5 ns (the clean-clone CI run of `da321f2`). The deck of tt sample 1 (three transients, one ngspice thread, signoff's start-up file, nothing else running) took 28.1 s with 20 ns against 50.1 s with 5 ns, about 9.4 s a transient against the 5 s of the CI budget. `column_psrr` keeps its 1 ns and 2 ns steps, about 179 s a sample: on fast_cold sample 7, 5 ns and 10 ns moved its error from 906.3 uV to 928.3 uV and 10 ns and 20 ns to 957.9 uV, while 2 ns and 4 ns (911.2 uV) saved too little to be worth it; none of these was timed alone. The clean-clone CI run of `2478147` took 44 min 7 s of wall time on 8 cores, inside the 60 minutes allowed and over the 30 aimed at, with 1696 s in the column's rows and 718 s in its faults, most of it the 60 faulted `column_tran` samples of `startup_removed`, which signoff runs on 2 cores. The locked list of open items has no row for the run time, so it is not in `signoff/pending`.

### On the schematic

The rows on the schematic come from `signoff run signoff/column.toml` (signoff 1.6c, inside `make check`) on the sources of commit `7eeca49`, on 2026-12-24, on the schematic with 20 mismatch samples at each corner. That schematic is the strip over the op-amp, with the T-switches. The table gives the worst sample of each corner beside the run on `29ec201`, which had one 26 um transmission gate for each autozero switch and the pixel, the column source and the `vcm` divider directly in the column. The samples are not the same dies in the two runs, because the instances of the schematic are read in another order.

| row | limit | tt, before / after | slow_hot, before / after | fast_cold, before / after |
|---|---|---|---|---|
| `column_psrr`, worst sample | at least 40 dB | 43.12 / 48.02 dB | 43.37 / 51.82 dB | 41.13 / 43.20 dB |
| `column_offset`, sigma of the dark output | at most 3 mV | 1.88 / 1.72 mV | 2.08 / 1.98 mV | 1.88 / 1.74 mV |
| `sc_gain_error`, worst sample | within 1 % | +0.104 / +0.143 % | -0.100 / -0.118 % | +0.125 / +0.154 % |
| `column_current` at 1.8 V, worst sample | at most 60 uA | 42.1 / 44.6 uA | 43.0 / 45.2 uA | 40.4 / 43.3 uA |

At ss, 1.62 V, -40 C, `signoff sim` of `column_tran` on the same schematic read at most 1.87 uV across the autozero switches as `shs` opened at 300 pA, and at most 2.02 uV in the dark in 19 of the 20 samples, so the autozero settles there with the doubled series resistance. Sample 6 misses both rows at that crossing (offset sigma 6.05 mV, gain error +1.80 %), because its 0.5 um `shs` nfet has a threshold of 1.089 V against 0.966 V of gate drive and does not pass the signal level (`doc/design_review.rst`, case 49). The miss is listed in `signoff/pending`.

The figures below, and the crossings further down, are from the run on `29ec201`.

| figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| dark output, range of 20 samples | 34.7 to 41.8 mV | 50.2 to 58.3 mV | 26.0 to 33.0 mV |
| `vin_50_mv` | 34.4 to 38.5 mV | 40.5 to 44.5 mV | 35.0 to 40.0 mV |
| `vin_300_mv` | 172.5 to 181.1 mV | 148.8 to 156.6 mV | 217.5 to 227.1 mV |
| floating-diffusion swing at 300 pA | 246.2 to 248.1 mV | 221.8 to 223.5 mV | 293.3 to 295.6 mV |
| `vcm` at the `shr` edge | 0.892 to 0.909 V | 0.802 to 0.818 V | 0.981 to 1.000 V |
| change of `vcm` from `shr` to `shs`, dark | -3.8 to -2.2 uV | -6.1 to -5.4 uV | -1.8 to +0.6 uV |
| output common mode against `vcm` during amplify, farthest, dark | -7.3 to +32.6 mV | -9.0 to +30.1 mV | -3.9 to +38.6 mV |
| output common mode against `vcm` during amplify, farthest, 300 pA | -68.6 to +126.7 mV | -42.2 to +82.4 mV | -112.9 to +197.2 mV |
| higher output during amplify, 300 pA | 1.048 to 1.209 V | 0.940 to 1.048 V | 1.183 to 1.418 V |

The common mode during amplify misses the 30 mV wanted even in the dark. Its farthest excursion comes at the edge of `amp`, where the crowbar joins the column-side plates, and at 300 pA the sense pairs of the common-mode feedback saturate (`doc/opamp.md`, Common-mode loop). The miss is listed in `signoff/pending`.

The dark output is not zero. The transfer pulse and the diode's own reset level leave about 20 mV on the column line in the dark, which CDS does not remove because it comes after the reset sample. The row holds the spread of the dark output, not its mean, and a gain calibration removes the mean. The change of `vcm` between the two samples stays below 0.1 mV at every corner.

The crossings come from `make crossings` on `29ec201` (`doc/crossings.md`), with 20 samples at each crossing of `signoff/crossings.toml` on the schematic. At 1.8 V and 85 C with the low resistor, where the bias current is highest, `column_supply` on the schematic of `29ec201` read 55.4 uA to 59.2 uA with ff devices and 56.0 uA to 59.7 uA with ss devices, and with another draw (`--seed 2`) the review of the mended op-amp found 7 of 40 samples of that schematic above 60 uA (`doc/design_review.rst`, case 39). On the extracted column, `column_current` fails the 60 uA row at ff, 1.8 V, 85 C with low R and C with the fixed seeds. The miss is listed in `signoff/pending` (`block:study:crossings`). On `b057966` the same crossing read 53.6 uA to 56.7 uA, and the second output of the common-mode mirror adds about 1.6 uA there.

| crossing | offset, sigma | gain error, range | common mode during amplify, 300 pA | higher output, 300 pA |
|---|---|---|---|---|
| ss, 1.62 V, -40 C | 2.19 mV | -0.129 % to +0.066 % | -61.9 to +115.9 mV | 0.931 to 1.075 V |
| ff, 1.62 V, 85 C, low R and C | 1.91 mV | -0.149 % to +0.090 % | -84.1 to +145.6 mV | 1.002 to 1.184 V |
| ss, 1.62 V, 85 C, low R and C | 2.15 mV | -0.105 % to +0.088 % | -80.6 to +133.4 mV | 0.999 to 1.171 V |
| ff, 1.98 V, -40 C, high R and C | 1.77 mV | -0.097 % to +0.077 % | -51.5 to +136.8 mV | 1.124 to 1.283 V |
| ff, 1.8 V, 85 C, low R and C | 1.92 mV | -0.051 % to +0.107 % | -89.9 to +151.2 mV | 1.092 to 1.284 V |

The offset and gain rows hold at every crossing. At ss, 1.62 V, -40 C the higher output stays 175 mV below the 1.25 V swing, and the 26 um autozero switches settle there, where 2 um ones would not (a trial on `ad05b3d`). `column_psrr` at the crossings reads 40.83 dB (ss, 1.62 V, 85 C, low R and C) to 50.38 dB, with the numerical floor at most 15.1 uV.

The strip made the column's transients slower. One `column_tran` sample (three transients, tt, sample 1, one ngspice thread, nothing else running) took 33.9 s on `6bd690b`, against 12.7 s on `a1b1914`. The same deck with each `vcm` half as one 122 um body took 22.9 s, and with a single 26 um gate for each autozero switch as well 18.6 s, so the resistors' 16 segments and the T-switches account for most of it. The clean-clone run of `.ci/run` on `6bd690b` took 41 min 15 s of wall time on 8 cores, with 20.8 min in the column's rows and 17.2 min in its faults, which is inside the 60 minutes but not the 30 aimed at. One `column_tran` transient took 3.6 s with one ngspice thread on the schematic (tt, sample 1, on `ad05b3d`). With the tighter tolerances of `a1b1914` the three transients of that sample took 12.7 s, about 4.2 s each, against the 5 s that the CI budget allows for the extracted column, which will be slower. Should it be, the architecture's remedy comes first: fewer steps in the short form and a larger maximum step outside the sample and amplify windows.

## Supply rejection

`column_psrr` runs one row cycle at 100 pA four times: without ripple at 1 ns and at 2 ns maximum step, then with 20 mV peak at 1 MHz on `vdd` at phase 0 and at phase 90 deg, from 0 s to the end of the cycle, with `vddpix` quiet. The errors e0 and e90 are the output differences at the end of step 14 against the clean run at 2 ns, and `psrr_db` is 20 log10(C1/C2 x 20 mV / sqrt(e0^2 + e90^2)). For a linear response the output error at ripple phase p is a cos p + b sin p, so the runs at phase 0 and 90 deg give the worst phase. ngspice holds one maximum step for a whole run, so the 2 ns step holds throughout, the sample and amplify steps included. Every control falls at the end of its last step, so the levels are read there. The controls are driven from their supplies, so `shr`, `shs`, `az` and `amp` carry the ripple in their high level. The figures below are from `signoff run signoff/column.toml` on commit `29ec201`, on the schematic with 20 mismatch samples at each corner. The path study further down was made on `3b0fe77`, before the op-amp's tail and sinks changed, when the worst sample at fast_cold read 40.81 dB.

The mended op-amp costs PSRR. On `b057966` the worst sample at fast_cold read 42.94 dB, on `3bc998b` with a 12 um cascode diode 40.43 dB, and on `29ec201` with a 10 um diode 41.13 dB, 1.13 dB above the row. The row follows the common-mode loop's gain at 1 MHz, and the trials of the common-mode feedback (`doc/design_review.rst`, case 35) traded phase margin against that gain: a loop whose sinks ran 20 % above the cascode current gave 41.5 dB but held the outputs 27 mV to 35 mV below `vcm`, and wider sense devices gave more loop gain but 40.7 dB, with more `vdd` on `vcm` through their drains. The margin left for the column's layout is small, which the next issue must watch.

| figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| `column_psrr`, worst sample (at least 40 dB) | 43.12 dB (sample 6) | 43.37 dB (sample 6) | 41.13 dB (sample 16) |
| output error e of that sample | 279.2 uV | 271.4 uV | 351.4 uV |
| `column_psrr`, best sample | 45.74 dB | 46.48 dB | 44.15 dB |
| numerical floor, largest of 20 samples (below 20 uV) | 11 uV | 10 uV | 15 uV |
| `vcm` movement from `shr` to `shs`, largest of 20 samples | 12.5 uV | 7.9 uV | 17.6 uV |

The outputs are printed to 1 uV, so the floor is known to 1 uV. With ngspice's default tolerances the floor was 703 uV in the nominal run at tt, and with `trtol=1` alone up to 259 uV in the fast_cold samples, which is why the deck sets `trtol=1` and `chgtol=1e-16` as well. Together they hold the truncation error of each step to a seventh of ngspice's default and make it count the charge of femtofarad nodes. With the defaults, the charge that the 5 ns reset edge injects into the floating diffusion came out 2.4 mV apart at 2 ns and 1 ns maximum step at tt, and with both settings four of the 20 fast_cold samples still lay 2 uV to 4 uV apart. `column_tran` and `column_sweep` take the same settings. With ngspice's defaults their outputs in fast_cold sample 11 lay 0.43 mV (dark) to 2.0 mV (300 pA) from the same run at 1 ns maximum step, and with the settings within 17 uV at 5 ns, for 37 % more time; `column_tran` now steps at up to 20 ns (Figures). One PSRR sample (four transients) takes about 44 s on one thread: `signoff sim signoff/column.toml column_psrr --schematic` on the same sources used 44 minutes of CPU time for its 60 samples. In the run above the spec check took 409 s on 8 cores for all the column's rows together.

### Which path dominates

The worst sample, fast_cold sample 11, was run again outside CI on a copy of signoff's deck and netlist in which each part of the column took its supply from its own tie, either to the rippled `vdd` or to a quiet copy. The parts were the op-amp, the inverters of the switches, the n-wells of the PMOS switches and the four readout controls. The errors add as vectors within a few microvolts:

| ripple reaches | e0 | e90 | e |
|---|---|---|---|
| everything (the bench) | -335 uV | 145 uV | 365 uV |
| the op-amp alone | -488 uV | -11 uV | 488 uV |
| the readout controls alone (`shr`, `shs`, `az`, `amp`) | 131 uV | 128 uV | 183 uV |
| the PMOS switch wells alone | 24 uV | 34 uV | 42 uV |
| the switch inverters alone | 3 uV | 2 uV | 4 uV |

The op-amp's path dominates. With the ripple on the op-amp's supply only during steps 9 to 11, the error was 500 uV. In the steps before, after autozero opened, and during amplify, it was 17 uV, 1 uV and 5 uV. In autozero each output is tied to the opposite input. The outputs' common mode then follows `vdd`: 274 uV peak in the quiet steps 4 to 8, against 23 uV on `vcm`. C_rst keeps the top plate's level at the `shr` edge and C_sig at the `shs` edge, 45 deg of the ripple later. The difference, up to 2 sin(22.5 deg) x 274 uV = 210 uV, is stored like a signal and comes out times C1/C2, about 420 uV. The simulation gave 488 uV with the op-amp alone rippled. The design review's fourth suspect of the `vcm` change, common-mode ripple from the CMFB, is this path. There it came to 4 uV to 11 uV in a half-circuit model.

The folding sources are the largest single source of it. With their sources alone on the rippled supply the outputs moved 1383 uV peak. In the bench their gate line comes from a bias diode on the same supply, and it follows `vdd` to within 153 uV of the 20 mV, which cancels most of that. Two changes were tried on the same sample outside CI, and neither is in the design. A 10 um x 10 um MIM from each PMOS bias line to `vdd` left the common-mode ripple between 268 uV and 318 uV, against 274 uV. Common-mode sense pairs four times wider made e worse, 468 uV. The margin at fast_cold was 0.8 dB on the schematic then, and is 2.9 dB since the op-amp's tail and sinks changed. Which part of the op-amp change gained it was not studied. Any coupling that the layout adds from `vdd` onto the top plates or the op-amp's outputs comes out of it. It is the first figure to check on the extracted column.

### On the extracted column

The extracted column misses the row by about 9 dB (see Figures). The paths were split on tt sample 17 outside CI, on a copy of signoff's deck with the extracted netlist of `121545e` (error 777.1 uV, 34.2 dB), by deleting groups of the extracted capacitors and keeping the devices as extracted:

| extracted capacitors kept | e | `vcm` movement |
|---|---|---|
| all | 777.1 uV | 99.1 uV |
| none | 216.6 uV | 18.7 uV |
| only those on `vbn`, the op-amp's and the strip's | 833.0 uV | 18.9 uV |
| only the strip's from `vdd` | 484.4 uV | 119.4 uV |
| only the strip's on `vcm` | 406.1 uV | 114.2 uV |
| only the strip's on C_rst's and C_sig's column-side plates | 398.7 uV | 13.7 uV |
| only the strip's on `inn`, `inp`, `outp` and `outn` | 331.0 uV | 21.4 uV |
| only the strip's on `col` | 222.7 uV | 5.4 uV |
| only the op-amp's from `vdd` | 221.6 uV | 18.7 uV |

Without wiring the extracted devices give about what the schematic gives, and zeroing every transistor's junction areas moved the error by at most 41 uV, so the wiring is the cause. The largest path is `vbn`. The op-amp's wiring puts 30.4 fF of `vdd` and 31.9 fF of the core's PMOS gate line, which follows `vdd`, onto it, against 115.8 fF to `vss`, and `vbn` sets the column source and the op-amp's NMOS currents. Next come the strip's `vdd` wiring onto `vcm` (7.1 fF in all, which moves `vcm` by about 100 uV between the samples) and onto the floating plates. The errors do not add as magnitudes, because each path has its own phase. Decoupling trials with ideal capacitors on the same sample (`doc/design_review.rst`, case 50) reached 446.8 uV with 10 pF on `vbn` and 2 pF more on `vcm`, still short of the 400 uV that 40 dB allows. The row stays open in `signoff/pending` until the op-amp's bias lanes and the strip's upper part are drawn again.

With the same ripple on `vddpix` alone (the long form, in `doc/datasheet.md`), the column rejects it poorly: 8.6 dB at tt. Half of `vddpix` reaches `vcm` through the divider's 1.8 Mohm and 22 um x 22 um of MIM, a pole near 0.35 MHz. The hand figure for `vcm` is then about 3.3 mV peak and at most 2.6 mV between the two samples. The run printed 2.57 mV, which alone gives about 5.1 mV of the 14.9 mV output error. The rest was not split by path. The row does not cover `vddpix`, and the sensor needs a quiet pixel supply.

## Datasheet

`make datasheet` writes `doc/datasheet.md` and `doc/datasheet_sweep.png` from one nominal run per corner of the long forms, `column_sweep` (0 pA and 50 pA to 300 pA in steps of 50 pA) and `column_psrr_vddpix`. `benches/datasheet.py` reads run.log of `column_sweep` at every corner of the specification and of `column_psrr` and `column_psrr_vddpix` at tt. Any missing corner, current, figure or run fails it, and it then writes nothing. The output does not rise in proportion to the photocurrent, because the input difference on `col` does not: above the dark run's 20.0 mV it is 16.6 mV at 50 pA and 157.1 mV at 300 pA at tt, 9.5 times as much for 6 times the current. That comes from the pixel, whose incomplete transfer is described under Checks by hand; its dependence on the charge was not studied here. The stage is linear in the input difference: at every corner the outputs from 50 pA to 300 pA lie within 0.002 % of their span from a straight line, and the gain from the dark run lies within 0.03 % of C1/C2 (`make datasheet` on `2e3672d`).

## Checks by hand

`analysis/column_checks.py` compares two figures at tt with hand calculations from short simulations of the schematic. On `ad05b3d`, before `column_tran`'s tolerances were tightened, the column's gain, 2.00041 between 50 pA and 300 pA, lies 0.090 % from equation 3.6 with the op-amp's simulated gain (75.04 dB), C1 = 531.38 fF, C2 = 265.69 fF and 242.3 fF on each input (1.99862), inside the 0.5 % band. `vin_50_mv` does not match its hand figure. 0.625 fC on a floating diffusion of 15.18 fF through a follower gain of 0.568 gives 23.38 mV, against 36.93 mV simulated, 37 % off and outside the 10 % band. The unpinned photodiode empties through a transfer gate that ends in weak inversion, so only about 62 % of the photocharge reaches the floating diffusion within the step, and the same tail leaves about 20 mV of dark signal on `col`. The gain row is held on the input difference and is not affected, but the pixel's conversion gain is lower than its capacitor suggests and the transfer leaves lag. The miss is written into the open item `block:cell:pixel:transfer` in `signoff/pending`.

## Faults

`guard_ring_removed` takes the guard ring away from one autozero device of the strip (`tests/faults/guard_ring_removed.patch`), and `rules/guard_ring.py` on `build/gds/column.gds` must then report an unguarded nfet. On the column it finds the four gates of that device unguarded and the other 252 devices guarded.

`startup_removed` deletes the start-up device of the op-amp's bias core from its schematic, which the layout reads, and from the layout script's bands. With both supplies ramped from 0 V the core stays off, and on the schematic `sc_gain_error` failed (-91.1 % to -89.8 % over the 60 samples in the clean-clone run of `6c71328`). On the extracted column `sc_gain_error` fails without the fault as well, so signoff counts the fault as catching nothing, and it is listed in `signoff/pending` (`column:faults:startup_removed`) until the row is met. The op-amp's own fault, `cascode_cut`, is described in `doc/opamp.md`.

A first version of the op-amp's common-mode feedback had 0.55 uA tails and sinks that copied a one-finger reference six to one. In sample 18 at fast_cold the folding sources ran 16 % high against the tail, the feedback saturated with its sinks at 4.9 uA against 3.1 uA balanced, and the outputs settled 130 mV above `vcm` during autozero. That sample's dark output then depended on ngspice's thread count (5.98 mV with signoff's single thread, 27.65 mV with the default), and the offset row read 5.27 mV. Doubling the tails and copying a two-finger reference brought the row to 1.67 mV, although the outputs still sat 38 mV to 87 mV above `vcm` at fast_cold over its 20 samples. The sinks then copied the reference four to one, a little above the cascode current, which left the outputs 14 mV to 39 mV above `vcm` there in the samples that were checked (1, 5, 11 and 18) and the row at 1.49 mV. Since the tail was cut to 17 fingers for the layout, each cascode carries about 6 uA instead of 4.4 uA, and the sinks copy the reference six to one. In a copy of `opamp_ac` that also printed the outputs' common mode, run outside CI on nominal samples, the outputs sat 4 mV above `vcm` at slow_hot and 12 mV at fast_cold.
