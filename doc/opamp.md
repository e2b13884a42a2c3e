# Op-amp

The op-amp of the column is a fully differential folded cascode with an NMOS input pair. Its schematic `blocks/opamp/opamp.spice` names the kit's primitives by their cell names, and `make` appends their subcircuits to give `build/spice/opamp.spice`. Its layout `blocks/opamp/opamp.py` places the same primitives, each in a guard ring of its own, and joins them with risers, lanes and trunks (see Layout). Its three rows are held on the extracted netlist.

| port | direction | function |
|---|---|---|
| `inp`, `inn` | input | differential input |
| `outp`, `outn` | output | differential output, `outp - outn = A (inp - inn)` |
| `vcm` | input | output common-mode reference |
| `vbn` | output | gate voltage of the bias core's NMOS diode, for the column current source |
| `vdd`, `vss` | supply | readout supply and ground |

## Design

The input pair (`Xpair`, 4 fingers of 10 um at L = 1 um a side, ABBA) runs at about 9.5 uA a side in weak inversion (9.9 uA by the mirror ratios). Its drains fold into two PMOS sources of 14 fingers of 4 um at L = 4 um (`Xfold1`, `Xfold2`), about 15.4 uA each by their mirror ratio and 14.0 uA in the simulation, so about 4.5 uA a side flows down through the PMOS cascodes (`Xcascode_p`, L = 0.5 um) to the outputs. The NMOS cascodes (`Xcascode_n`, L = 1 um) and sinks (`Xsink`, 10 fingers of 2 um at L = 0.5 um a side) carry the same current to `vss`. The tail is 18 fingers of 8 um at L = 4 um, a copy of the bias core's diode at 18 times its current.

The PMOS cascodes' gate line comes from a diode of 1 um at L = 10 um (`Xbias_pc`). Its gate voltage sets the folding nodes, and the long diode keeps the folding sources 0.11 V above saturation at tt and 0.08 V at ss, 1.62 V, -40 C in the hand model, where an 8 um diode left 0.05 V there. A folding source at the edge of saturation carries a large gate-drain capacitance on the folding node, so the longer diode raised the non-dominant pole from 84 MHz to 102 MHz at tt on the schematic and the DC gain by about 3 dB. A 12 um diode gave more (116 MHz) but cost the column 4 dB of PSRR at a crossing, and 10 um is the compromise (`doc/design_review.rst`, case 38). The tail grew from 17 to 18 fingers for the unity-gain frequency at the cold crossing (see Crossings). The history of the sizes before this release is in `doc/design_review.rst`, cases 33 to 37.

The bias core is a constant-gm (beta-multiplier) cell in weak inversion. An NMOS diode of one 8 um finger and a device of four such fingers over a res_xhigh_po of 2.85 um x 66 um share the current of a PMOS pair at L = 16 um, so the core current is n kT/q ln 4 / R, about 1.1 uA. The resistor is the kit's `res_xhigh_po_w2p85_l16p5_s4`, four segments of 16.5 um in series. Their eight heads add 358 ohm to the 47 kohm, 0.3 % more than one segment of 66 um would. The pair's gm is its current over n kT/q, so it follows 1 / R and not the process. The resistor is wide and long because its mismatch coefficient (4.64 % um) dominated the spread of a narrow one. A start-up device pulls the PMOS gate line low while the core is off. A sense device on `vbn` turns it off once the core runs, and two series PMOS of 0.5 um x 20 um hold its gate up with about 0.2 uA.

The cascodes are biased from diodes of their own (`Xbias_pc`, `Xbias_nc`), as in a wide-swing mirror, so no self-biased stack sits in the supply path. The folding sources mirror a PMOS diode that an NMOS copy of the core feeds (`Xbias_f`), which keeps the core's PMOS pair long and matched while the folding sources stay at L = 4 um for headroom.

The common-mode feedback uses two NMOS pairs on 1.1 uA tails, each comparing one output with `vcm`. The output-gated halves feed a PMOS mirror of gain 2 (`Xcm_mirror` and `Xcm_mirror2`, 2 um at L = 1 um), which drives a four-finger NMOS diode (`Xsink_ref`) that the sinks copy 2.5 to 1, so all its inner nodes are diodes and the outputs carry the only slow pole of the loop. Balanced, the sinks carry a little more than the cascode current, and with the pairs fully switched twice that. When the outputs rise, more current reaches the diode, the sinks pull harder and the outputs fall. The sinks and their reference are short (L = 0.5 um), so that their gates load `cmfb` with about 0.1 pF, and the mirror's gain of 2 doubles the reference current that drives that node. Both raise the loop's second pole, which gives 64 deg of phase margin or more after extraction at every corner and crossing, where the sinks of 4 um at L = 2 um copying a reference six to one gave 13.4 deg to 26.1 deg (`opamp_cm` on the extracted op-amp of `c54c142`, 20 samples at each corner and at the two temperature crossings). Balanced, the sinks' ratio put the outputs 3 mV to 4 mV above `vcm` at the three corners in `opamp_ac` on the schematic of `3bc998b`.

## Layout

![op-amp layout](opamp_layout.png)

The picture is `make pictures` on `29ec201` (`klayout -zz` with `doc/layout_picture.py`). The layout is built only from primitive instances, straps and vias. `tuplecolumn.block.Block` puts each of the 28 instances in a guard ring of its own (a p+ ring for the nfets and the resistor, an n+ ring in an n-well for the pfets), with 0.5 um of room at the row ends, and joins the instance's rail buses to the ring. The instances stand in eight bands, from the bottom:

| band | instances |
|---|---|
| 0 | `Xcm_tail1`, `Xtail` on the axis, `Xcm_tail2` reflected |
| 1 | `Xcore_n4`, `Xcm_pair1`, `Xpair` on the axis, `Xcm_pair2` reflected, `Xcore_n1`, `Xcore_r` |
| 2 | `Xfold1`, `Xfold2` reflected |
| 3 | `Xbias_nc_source`, `Xcascode_p` on the axis, `Xcm_mirror`, `Xcm_mirror2`, `Xbias_f` |
| 4 | `Xbias_nc`, `Xcascode_n` on the axis, `Xbias_pc` |
| 5 | `Xbias_pc_sink`, `Xsink_ref`, `Xsink` on the axis, `Xstart_sense`, `Xstart_kick`, `Xbias_f_sink` |
| 6 | `Xcore_p` on the axis |
| 7 | `Xstart_up1`, `Xstart_up2` |

The pairs of the signal path sit on the axis x = 0, and the halves that are separate instances (`Xfold1` and `Xfold2`, `Xcm_pair1` and `Xcm_pair2`, `Xcm_tail1` and `Xcm_tail2`) are mirror images about it. `tests/test_opamp_layout.py` checks that the gates of each device of one half, reflected about the axis, fall on those of its twin within one grid step (5 nm), and that the layout draws exactly the schematic's instances. The layout script reads the instances, their cells and their nets from `blocks/opamp/opamp.spice` with the project's SPICE reader (`tuplecolumn.spice`), and it refuses an instance of the schematic that stands in no band, or a band entry that the schematic does not hold. The nets `inp`/`inn`, `outp`/`outn`, `fn`/`fp`, `sn`/`sp` and `ct1`/`ct2` run on trunks placed as mirror images too.

Each port leaves its instance on a vertical met2 riser: a strip net on one of its own strip straps carried on past the ring, a gate net from a via 0.43 um past the end strap of its track, and the resistor's pins from a via on the pin. In the channel between two bands each riser lands on a met3 lane that runs to the net's vertical met4 trunk, and the risers of one net from one side of a channel share a lane. The ports are labelled on their trunks.

| figure | value | run |
|---|---|---|
| width | 165.8 um | the drawn top cell |
| height | 132.4 um | the drawn top cell |
| area | 21957 um2 | `opamp.area_um2`, `signoff run signoff/column.toml` on `29ec201` |
| wiring, every net | 1505 fF | `opamp.wiring_fF`, the same run |
| wiring on `fn` and `fp` | 59.4 fF and 62.7 fF | `analysis/opamp_budget.py --corners tt --netlist extracted` on `29ec201` |
| wiring on `outn` and `outp` | 23.1 fF and 20.8 fF | the same run |
| wiring on `cmfb` and `cd` | 50.1 fF and 31.1 fF | the extracted netlist of `29ec201`, summed as below |
| extraction | 4.3 s | `signoff extract signoff/column.toml opamp` on `b057966` |
| 60 `opamp_ac` runs on the extracted netlist | 17 s on 8 cores, 103 s with `-j 1` | `signoff sim signoff/column.toml opamp_ac --samples 20` on `b057966` |

A node's wiring is the sum of every extracted capacitor with an end on it, to any other net. Half of that sum over all nets equals signoff's own `opamp.wiring_fF` (`tests/test_opamp_budget.py`). Of the 59.4 fF on `fn`, 22.9 fF go to `vdd` and 15.1 fF to `vbpf`, most of it in the folding source's row, where the drain track runs beside the gate track over the n-well, and 6.0 fF go to `tail` and 4.3 fF to `inp` in the input pair's row. Why `fp` carries 3.3 fF more was not traced.

The op-amp does not fit the 25 um column pitch. Its width is set by the bias core's PMOS pair, 10 fingers of 16 um gate length in one row (164 um), and the next widest rows are the two folding sources (70 um each), the tail (82 um), the NMOS cascode bias's PMOS source (66 um) and the two start-up devices of 20 um gate length (62 um each). A 25 um op-amp needs these long devices turned by 90 degrees or split into several instances, and the bias core shared between columns instead of one for each. The sizes were kept, so that the schematic's figures stand. The column's width row is open in `signoff/pending`.

## Figures

`opamp_ac` closes the DC loop through 1 MH inductors from each output to the opposite input, so the operating point is the autozero one, and brings in the AC drive through 1 F capacitors. Each output carries 1 pF. It prints the gain between the two inputs and the two outputs, and a failed measure leaves a figure unprinted, which voids the run. `pole2_mhz` is where the gain's phase passes -135 deg, near the non-dominant pole since the dominant one gives 90 deg long before. `ibias_ua` is the current of one unit of the core's diode (8 um x 4 um) on `vbn` with half the supply on its drain, as the column current source will copy it, and `idd_ua` is the op-amp's supply current.

The table gives each row's range over 20 mismatch samples. The schematic figures are from `signoff sim signoff/column.toml opamp_ac --schematic --samples 20` and the extracted ones from `signoff run signoff/column.toml`, both on the sources of commit `29ec201`, on 2026-12-24. Each row's worst sample per corner is in `doc/opamp_rows.md`, which `benches/rows_compare.py --cell opamp` writes from the two runs' `values.csv`.

| corner | DC gain, dB | UGBW, MHz | phase margin, deg |
|---|---|---|---|
| tt, schematic | 73.3 to 75.8 | 30.5 to 32.7 | 74.6 to 75.8 |
| tt, extracted | 73.2 to 75.0 | 28.8 to 31.0 | 68.0 to 69.0 |
| slow_hot, schematic | 72.4 to 74.6 | 27.1 to 28.8 | 75.9 to 76.9 |
| slow_hot, extracted | 72.4 to 73.9 | 25.3 to 27.0 | 68.9 to 69.9 |
| fast_cold, schematic | 72.6 to 75.8 | 33.8 to 36.8 | 72.4 to 73.8 |
| fast_cold, extracted | 72.6 to 74.9 | 32.5 to 35.6 | 66.5 to 67.7 |
| ss, 1.62 V, -40 C, schematic | 70.1 to 73.8 | 23.7 to 25.8 | 70.0 to 71.9 |
| ss, 1.62 V, -40 C, extracted (`opamp_ugbw_cold`) | 69.9 to 72.5 | 21.9 to 24.2 | 64.8 to 66.3 |

Every sample meets the three rows (at least 60 dB, 20 MHz and 60 deg) and `opamp_ugbw_cold` on the extracted netlist. The worst are 72.4 dB and 25.3 MHz at slow_hot, 66.5 deg at fast_cold and 21.9 MHz at the cold crossing, against the 21 MHz and 62 deg that the design aimed at. The layout costs about 2 MHz of UGBW, through 20 fF to 23 fF more on each output, and 6 deg to 7 deg of phase margin, through the folding nodes' wiring.

Before this release (commit `c54c142`, extracted) the worst samples were 69.4 dB, 23.0 MHz and 64.5 deg, and the cold crossing read 19.38 MHz to 21.45 MHz with 7 of 20 samples below 20 MHz. Two changes mended it. The longer cascode diode took the folding sources off the edge of saturation, which raised the non-dominant pole at the cold crossing and with it the gain left at 20 MHz, and the 18-finger tail raised gm1 by about 6 %. In a trial with the tail at 17 fingers and the new diode the cold crossing read 20.49 MHz in its worst sample, too close to the limit. Each trial of this release is listed in `doc/design_review.rst`.

`cascode_cut` shorts the PMOS cascode on the `outn` side from drain to source in the schematic, which the layout reads, so `fn` becomes `outn` and leaves the layout script's mirrored net pairs. The output resistance on that side falls to the input pair's and the folding source's in parallel, and the DC gain reads 48.7 dB to 49.6 dB over the 60 extracted samples, so `opamp_dc_gain` fails and the fault is caught (`signoff run signoff/column.toml` on `29ec201`).

## Common-mode loop

`opamp_cm` measures the loop gain of the common-mode feedback with the same bias and loads as `opamp_ac`. It is a script bench: `benches/opamp_cm.py` copies the netlist under test, schematic or extracted, as `opamp_open`, moves the gates of the sinks (every device with a terminal on `cmfb` and one on `sn` or `sp`) onto a net of their own and brings both nets out as ports. The deck `benches/opamp_cm.sp` joins them through a source of 0 V, so the DC loop stays closed, and runs two AC analyses, one with 1 V injected in series there and one with 1 A injected into the reference's side. Middlebrook's combination of the two, T = (Tv Ti - 1) / (Tv + Ti + 2), keeps the loading of both sides, which matters here because the sinks' gates are a large capacitance on a diode-loaded node. The bench prints the unity-gain frequency `cm_ugbw_mhz`, the phase margin `cm_phase_margin_deg` and the loop gain at 1 MHz `cm_gain_1mhz_db`, and fails when there is nothing to open or when the loop is not a negative feedback at 100 Hz. `tests/test_opamp_cm.py` runs it on a stand-in loop of two poles with 60 fF of gate capacitance on the opened side and reads 58.936 deg against 58.937 deg solved by hand.

| condition, extracted, 20 samples on `29ec201` | phase margin | unity-gain frequency | loop gain at 1 MHz |
|---|---|---|---|
| tt | 65.8 to 75.8 deg | 5.76 to 7.97 MHz | 15.1 to 18.2 dB |
| slow_hot | 66.3 to 75.2 deg | 5.43 to 7.19 MHz | 14.4 to 17.1 dB |
| fast_cold | 67.0 to 78.4 deg | 5.82 to 8.78 MHz | 15.1 to 19.0 dB |
| ss, 1.62 V, -40 C | 68.9 to 80.9 deg | 3.96 to 6.16 MHz | 11.6 to 15.7 dB |
| ff, 1.62 V, 85 C, low R and C | 65.1 to 73.5 deg | 7.54 to 9.71 MHz | 17.3 to 19.7 dB |
| ss, 1.62 V, 85 C, low R and C | 65.8 to 74.3 deg | 7.51 to 9.64 MHz | 17.1 to 19.5 dB |
| ff, 1.98 V, -40 C, high R and C | 68.3 to 80.3 deg | 4.08 to 6.50 MHz | 12.0 to 16.4 dB |
| ff, 1.8 V, 85 C, low R and C | 64.2 to 72.6 deg | 7.69 to 9.89 MHz | 17.6 to 20.1 dB |

The row `opamp_phase_margin_cm` holds at least 45 deg at the three corners, and the crossings come from `make crossings` (`doc/crossings.md`). The loop gain at 1 MHz matters beyond stability: the column's PSRR follows it, because the output common mode during autozero is what C_rst and C_sig store 45 deg of the ripple apart (`doc/column.md`).

During amplify the outputs swing 0.25 V each way from `vcm` at 300 pA, far past the range of a sense pair in weak inversion. Each pair then switches fully to one side, the loop loses its gain, and the output common mode drifts until one pair comes back into range. `column_tran` prints the farthest excursion of the common mode from `vcm` during amplify (`cm_300_mv`) and the higher output's peak (`top_300_v`). The common mode stays within -112.9 mV to +197.2 mV of `vcm` at the three corners and -89.9 mV to +151.2 mV at the crossings, against the 30 mV wanted, and this miss is listed in `signoff/pending`. Source-degenerated sense pairs, tried on the schematic, widened the range but took the loop gain at 1 MHz from 18 dB to 10 dB and the PSRR at fast_cold to 26.4 dB, so they were not kept (`doc/design_review.rst`). The swing holds at the cold crossing, where the higher output reaches at most 1.075 V against the 1.25 V swing.

## Hand calculation

`analysis/opamp_budget.py` recomputes the op-amp by hand from the sizes in the schematic's cell names and from device figures that it measures with short ngspice runs of single devices at their branch currents. It prints the branch currents, gm1, the unity-gain frequency, the DC gain, the folding node's pole, the phase margin and the headroom at tt, slow_hot and ss, 1.62 V, -40 C, and compares the tt figures with `opamp_ac`. With `--netlist extracted` it runs `signoff extract`, adds each node's extracted wiring to the folding node and the output of its hand model, and compares with `opamp_ac` on the extracted op-amp. It also gives the common-mode loop's unity-gain frequency by hand, one sense device's gm at its own current times the mirror gain and the sinks' copy ratio (5), over one output's capacitance, and compares it with `opamp_cm`. It exits non-zero when a figure falls outside its band. The figures are from its runs on `29ec201`.

| figure at tt | hand, schematic | `opamp_ac`, schematic | hand with wiring | `opamp_ac`, extracted | band |
|---|---|---|---|---|---|
| unity-gain frequency | 33.62 MHz | 31.14 MHz | 32.88 MHz | 29.59 MHz | ratio 0.7 to 1.4 |
| DC gain | 74.39 dB | 74.34 dB | 74.39 dB | 74.34 dB | 6 dB |
| non-dominant pole | 154.6 MHz | 102.3 MHz | 89.6 MHz | 67.3 MHz | ratio 0.7 to 1.4 |
| phase margin | 77.7 deg | 75.4 deg | 69.9 deg | 68.4 deg | 10 deg |
| supply current | 39.95 uA | 39.11 uA | 39.95 uA | 39.11 uA | ratio 0.7 to 1.4 |
| common-mode unity-gain frequency | 8.97 MHz | 7.30 MHz (`opamp_cm`) | 8.77 MHz | 7.00 MHz (`opamp_cm`) | ratio 0.55 to 1.8 |

The hand unity-gain frequency runs 8 % to 11 % high, because it leaves out the gain that the folding node's pole takes away at the unity-gain frequency, and its mirror ratios ignore the drain voltages. The hand pole runs 33 % high with the wiring, inside its band, but 51 % high on the schematic, outside it. It is the cascode's gm over the folding node's capacitance alone, without the other poles and zeros that shift the -135 deg point the bench reads. Since the folding sources left the edge of saturation the node is small (82 fF by hand), and what else sets the -135 deg point near 102 MHz was not found. The schematic comparison of the pole is a listed miss in `tests/test_opamp_budget.py`. The hand common-mode figure runs 23 % to 25 % high. The core current n kT/q ln 4 / R agrees within 1 %.

## Power-up

The figures below come from `signoff sim signoff/column.toml opamp_powerup --samples 0` on the extracted op-amp of `29ec201`, one nominal run at each condition.

`opamp_powerup` ramps `vdd` and `vcm` from 0 V over 1 us under `uic`, with the op-amp in unity feedback as in autozero, and reads the bias until 5 us, when the column benches start the row cycle. `settle_us` is the last time `vbn` was more than 1 mV from its value at 5 us.

| condition | `vbn` at 5 us | unit current at 1.5 us | unit current at 5 us | settled by |
|---|---|---|---|---|
| tt | 0.584 V | 5.41 uA | 1.19 uA | 4.26 us |
| slow_hot | 0.564 V | 0.92 uA | 1.19 uA | 4.54 us |
| fast_cold | 0.613 V | 4.42 uA | 1.20 uA | 3.88 us |
| ss, 1.62 V, -40 C | 0.629 V | 0.22 uA | 0.84 uA | 4.51 us |
| ff, 1.62 V, 85 C, low R | 0.552 V | 4.00 uA | 1.63 uA | 4.23 us |

On `ad05b3d`, with the same bias core, `vbn` settled by 4.13 us to 4.42 us and the unit current at 1.5 us was 3.1 uA to 4.5 uA at every condition. The start-up is now slower at the two slow conditions, where the unit current at 1.5 us is 0.92 uA and 0.22 uA, and settles 0.5 us before the row cycle starts. Why the op-amp's new loading slows it there was not studied.

The start-up overshoots at the fast conditions while its device still pulls the gate line down. On `ad05b3d` the same decks with the start-up device (`Xstart_kick`) commented out of the netlist, run with ngspice on copies of the tt, slow_hot and fast_cold runs, left `vbn` at 19 mV to 20 mV and the unit current at 2 pA to 12 pA: the core stays off without it, although `.op` finds its conducting state. The `startup_removed` fault holds this on the column.

## Checks of the benches

`tests/test_opamp_ac.py` runs the decks on stand-ins with known answers. A two-pole gain of 70 dB with poles at 10 kHz and 80 MHz reads its DC gain within 0.01 dB, its unity-gain frequency within 1 % and its phase margin within 0.5 deg of the values solved by hand. Its -135 deg point reads 80.04 MHz against 80.02 MHz solved by hand. A gain that never reaches unity prints no unity-gain frequency and no phase margin, and a bias line that steps at 2 us reads a settling time of 2 us.
