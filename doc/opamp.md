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

The PMOS cascodes' gate line comes from a diode of 1 um at L = 12 um (`Xbias_pc`). Its gate voltage sets the folding nodes, and the long diode keeps the folding sources 0.14 V above saturation at tt and 0.10 V at ss, 1.62 V, -40 C in the hand model, where an 8 um diode left 0.05 V there. A folding source at the edge of saturation carries a large gate-drain capacitance on the folding node, so the longer diode raised the non-dominant pole from 84 MHz to 116 MHz at tt on the schematic and the DC gain by about 4 dB. The tail grew from 17 to 18 fingers for the unity-gain frequency at the cold crossing (see Crossings). The history of the sizes before this release is in `doc/design_review.rst`, cases 33 to 37.

The bias core is a constant-gm (beta-multiplier) cell in weak inversion. An NMOS diode of one 8 um finger and a device of four such fingers over a res_xhigh_po of 2.85 um x 66 um share the current of a PMOS pair at L = 16 um, so the core current is n kT/q ln 4 / R, about 1.1 uA. The resistor is the kit's `res_xhigh_po_w2p85_l16p5_s4`, four segments of 16.5 um in series. Their eight heads add 358 ohm to the 47 kohm, 0.3 % more than one segment of 66 um would. The pair's gm is its current over n kT/q, so it follows 1 / R and not the process. The resistor is wide and long because its mismatch coefficient (4.64 % um) dominated the spread of a narrow one. A start-up device pulls the PMOS gate line low while the core is off. A sense device on `vbn` turns it off once the core runs, and two series PMOS of 0.5 um x 20 um hold its gate up with about 0.2 uA.

The cascodes are biased from diodes of their own (`Xbias_pc`, `Xbias_nc`), as in a wide-swing mirror, so no self-biased stack sits in the supply path. The folding sources mirror a PMOS diode that an NMOS copy of the core feeds (`Xbias_f`), which keeps the core's PMOS pair long and matched while the folding sources stay at L = 4 um for headroom.

The common-mode feedback uses two NMOS pairs on 1.1 uA tails, each comparing one output with `vcm`. The output-gated halves feed a PMOS mirror of gain 2 (`Xcm_mirror` and `Xcm_mirror2`, 2 um at L = 1 um), which drives a four-finger NMOS diode (`Xsink_ref`) that the sinks copy 2.5 to 1, so all its inner nodes are diodes and the outputs carry the only slow pole of the loop. When the outputs rise, more current reaches the diode, the sinks pull harder and the outputs fall. The sinks and their reference are short (L = 0.5 um), so that their gates load `cmfb` with about 0.1 pF, and the mirror's gain of 2 doubles the reference current that drives that node. Both raise the loop's second pole, which gives 62 deg of phase margin or more after extraction where the sinks of 4 um at L = 2 um copying a reference six to one gave 13.4 deg to 26.1 deg (`opamp_cm` on the extracted op-amp of `c54c142`, 20 samples at each corner and at the two temperature crossings). Balanced, the sinks' ratio puts the outputs 3 mV to 4 mV above `vcm` at the three corners in `opamp_ac` on the schematic.

## Layout

![op-amp layout](opamp_layout.png)

The picture is `make pictures` on `3bc998b` (`klayout -zz` with `doc/layout_picture.py`). The layout is built only from primitive instances, straps and vias. `tuplecolumn.block.Block` puts each of the 28 instances in a guard ring of its own (a p+ ring for the nfets and the resistor, an n+ ring in an n-well for the pfets), with 0.5 um of room at the row ends, and joins the instance's rail buses to the ring. The instances stand in eight bands, from the bottom:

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

The pairs of the signal path sit on the axis x = 0, and the halves that are separate instances (`Xfold1` and `Xfold2`, `Xcm_pair1` and `Xcm_pair2`, `Xcm_tail1` and `Xcm_tail2`) are mirror images about it. `tests/test_opamp_layout.py` checks that the gates of each device of one half, reflected about the axis, fall on those of its twin within one grid step (5 nm), and that the layout script's instances match the schematic's in name, cell and nets. The nets `inp`/`inn`, `outp`/`outn`, `fn`/`fp`, `sn`/`sp` and `ct1`/`ct2` run on trunks placed as mirror images too.

Each port leaves its instance on a vertical met2 riser: a strip net on one of its own strip straps carried on past the ring, a gate net from a via 0.43 um past the end strap of its track, and the resistor's pins from a via on the pin. In the channel between two bands each riser lands on a met3 lane that runs to the net's vertical met4 trunk, and the risers of one net from one side of a channel share a lane. The ports are labelled on their trunks.

| figure | value | run |
|---|---|---|
| width | 165.8 um | the drawn top cell |
| height | 132.4 um | the drawn top cell |
| area | 21957 um2 | `opamp.area_um2`, `signoff run signoff/column.toml` on `3bc998b` |
| wiring, every net | 1514 fF | `opamp.wiring_fF`, the same run |
| wiring on `fn` and `fp` | 59.4 fF and 63.0 fF | `analysis/opamp_budget.py --corners tt --netlist extracted` on `3bc998b` |
| wiring on `outn` and `outp` | 23.2 fF and 20.8 fF | the same run |
| wiring on `cmfb` and `cd` | 51.1 fF and 30.2 fF | the extracted netlist of `3bc998b`, summed as below |
| extraction | 4.3 s | `signoff extract signoff/column.toml opamp` on `b057966` |
| 60 `opamp_ac` runs on the extracted netlist | 17 s on 8 cores, 103 s with `-j 1` | `signoff sim signoff/column.toml opamp_ac --samples 20` on `b057966` |

A node's wiring is the sum of every extracted capacitor with an end on it, to any other net. Half of that sum over all nets equals signoff's own `opamp.wiring_fF` (`tests/test_opamp_budget.py`). Of the 59.4 fF on `fn`, 22.9 fF go to `vdd` and 15.1 fF to `vbpf`, most of it in the folding source's row, where the drain track runs beside the gate track over the n-well, and 6.0 fF go to `tail` and 4.3 fF to `inp` in the input pair's row. Why `fp` carries 3.6 fF more was not traced.

The op-amp does not fit the 25 um column pitch. Its width is set by the bias core's PMOS pair, 10 fingers of 16 um gate length in one row (164 um), and the next widest rows are the two folding sources (70 um each), the tail (82 um), the NMOS cascode bias's PMOS source (66 um) and the two start-up devices of 20 um gate length (62 um each). A 25 um op-amp needs these long devices turned by 90 degrees or split into several instances, and the bias core shared between columns instead of one for each. The sizes were kept, so that the schematic's figures stand. The column's width row is open in `signoff/pending`.

## Figures

`opamp_ac` closes the DC loop through 1 MH inductors from each output to the opposite input, so the operating point is the autozero one, and brings in the AC drive through 1 F capacitors. Each output carries 1 pF. It prints the gain between the two inputs and the two outputs, and a failed measure leaves a figure unprinted, which voids the run. `pole2_mhz` is where the gain's phase passes -135 deg, near the non-dominant pole since the dominant one gives 90 deg long before. `ibias_ua` is the current of one unit of the core's diode (8 um x 4 um) on `vbn` with half the supply on its drain, as the column current source will copy it, and `idd_ua` is the op-amp's supply current.

The table gives each row's range over 20 mismatch samples. The schematic figures are from `signoff sim signoff/column.toml opamp_ac --schematic --samples 20` and the extracted ones from `signoff run signoff/column.toml`, both on the sources of commit `3bc998b`, on 2026-12-24. Each row's worst sample per corner is in `doc/opamp_rows.md`, which `benches/opamp_compare.py` writes from the two runs' `values.csv`.

| corner | DC gain, dB | UGBW, MHz | phase margin, deg |
|---|---|---|---|
| tt, schematic | 74.6 to 76.6 | 30.9 to 33.2 | 76.2 to 77.5 |
| tt, extracted | 74.7 to 76.4 | 29.2 to 30.8 | 69.0 to 70.7 |
| slow_hot, schematic | 73.6 to 75.4 | 27.4 to 29.1 | 77.2 to 78.3 |
| slow_hot, extracted | 73.7 to 75.1 | 25.6 to 26.7 | 69.7 to 71.2 |
| fast_cold, schematic | 74.1 to 76.8 | 34.5 to 37.5 | 74.6 to 76.0 |
| fast_cold, extracted | 74.3 to 76.6 | 33.1 to 35.3 | 68.0 to 69.9 |
| ss, 1.62 V, -40 C, extracted (`opamp_ugbw_cold`) | 71.9 to 74.5 | 22.4 to 24.1 | 66.4 to 68.9 |

Every sample meets the three rows (at least 60 dB, 20 MHz and 60 deg) and `opamp_ugbw_cold` on the extracted netlist. The worst are 73.7 dB and 25.6 MHz at slow_hot, 68.0 deg at fast_cold and 22.4 MHz at the cold crossing, against the 21 MHz and 62 deg that the design aimed at. The layout costs about 2 MHz of UGBW, through 20 fF to 23 fF more on each output, and 6 deg to 7 deg of phase margin, through the folding nodes' wiring. The supply current of the op-amp is 37.2 uA to 40.4 uA over the 60 extracted runs at the three corners.

Before this release (commit `c54c142`, extracted) the worst samples were 69.4 dB, 23.0 MHz and 64.5 deg, and the cold crossing read 19.38 MHz to 21.45 MHz with 7 of 20 samples below 20 MHz. Two changes mended it. The longer cascode diode took the folding sources off the edge of saturation, which raised the non-dominant pole at the cold crossing from 36.5 MHz to 46.7 MHz (worst samples, extracted) and with it the gain left at 20 MHz, and the 18-finger tail raised gm1 by about 6 %. In a trial with the tail at 17 fingers and the new diode the cold crossing read 20.49 MHz in its worst sample, too close to the limit. Each trial of this release is listed in `doc/design_review.rst`.

`cascode_cut` shorts the PMOS cascode on the `outn` side from drain to source, in the schematic and in the layout script, so `fn` becomes `outn`. The output resistance on that side falls to the input pair's and the folding source's in parallel, and the DC gain reads 48.6 dB to 49.5 dB over the 60 extracted samples, so `opamp_dc_gain` fails and the fault is caught (`signoff run signoff/column.toml` on `3bc998b`).

## Hand calculation

`analysis/opamp_budget.py` recomputes the op-amp by hand from the sizes in the schematic's cell names and from device figures that it measures with short ngspice runs of single devices at their branch currents. It prints the branch currents, gm1, the unity-gain frequency, the DC gain, the folding node's pole, the phase margin and the headroom at tt, slow_hot and ss, 1.62 V, -40 C, and compares the tt figures with `opamp_ac`. With `--netlist extracted` it runs `signoff extract`, adds each node's extracted wiring to the folding node and the output of its hand model, and compares with `opamp_ac` on the extracted op-amp. It also gives the common-mode loop's unity-gain frequency by hand, one sense device's gm at its own current times the mirror gain and the sinks' copy ratio (5), over one output's capacitance, and compares it with `opamp_cm`. It exits non-zero when a figure falls outside its band. The figures are from its runs on `3bc998b`.

| figure at tt | hand, schematic | `opamp_ac`, schematic | hand with wiring | `opamp_ac`, extracted | band |
|---|---|---|---|---|---|
| unity-gain frequency | 33.64 MHz | 31.56 MHz | 32.89 MHz | 30.06 MHz | ratio 0.7 to 1.4 |
| DC gain | 75.49 dB | 75.43 dB | 75.49 dB | 75.43 dB | 6 dB |
| non-dominant pole | 186.3 MHz | 115.9 MHz | 99.4 MHz | 72.5 MHz | ratio 0.7 to 1.4 |
| phase margin | 79.8 deg | 77.0 deg | 71.7 deg | 69.7 deg | 10 deg |
| supply current | 39.95 uA | 39.23 uA | 39.95 uA | 39.23 uA | ratio 0.7 to 1.4 |
| common-mode unity-gain frequency | 8.97 MHz | 7.29 MHz (`opamp_cm`) | 8.77 MHz | 6.99 MHz (`opamp_cm`) | ratio 0.55 to 1.8 |

The hand unity-gain frequency runs 7 % to 9 % high, because it leaves out the gain that the folding node's pole takes away at the unity-gain frequency, and its mirror ratios ignore the drain voltages. The hand pole runs 37 % high with the wiring, inside its band, but 61 % high on the schematic, outside it. It is the cascode's gm over the folding node's capacitance alone, without the other poles and zeros that shift the -135 deg point the bench reads. Since the folding sources left the edge of saturation the node is small (68 fF by hand), and what else sets the -135 deg point near 116 MHz was not found. The schematic comparison of the pole is a listed miss in `tests/test_opamp_budget.py`. The hand common-mode figure runs 23 % to 25 % high. The core current n kT/q ln 4 / R agrees within 1 %.

## Power-up

The figures below come from `signoff sim signoff/column.toml opamp_powerup --samples 0` on the extracted op-amp of `3bc998b`, one nominal run at each condition.

`opamp_powerup` ramps `vdd` and `vcm` from 0 V over 1 us under `uic`, with the op-amp in unity feedback as in autozero, and reads the bias until 5 us, when the column benches start the row cycle. `settle_us` is the last time `vbn` was more than 1 mV from its value at 5 us.

| condition | `vbn` at 5 us | unit current at 1.5 us | unit current at 5 us | settled by |
|---|---|---|---|---|
| tt | 0.584 V | 5.40 uA | 1.19 uA | 4.26 us |
| slow_hot | 0.564 V | 0.92 uA | 1.19 uA | 4.54 us |
| fast_cold | 0.613 V | 4.40 uA | 1.20 uA | 3.88 us |
| ss, 1.62 V, -40 C | 0.629 V | 0.22 uA | 0.84 uA | 4.51 us |
| ff, 1.62 V, 85 C, low R | 0.552 V | 3.98 uA | 1.63 uA | 4.24 us |

On `ad05b3d`, with the same bias core, `vbn` settled by 4.13 us to 4.42 us and the unit current at 1.5 us was 3.1 uA to 4.5 uA at every condition. The start-up is now slower at the two slow conditions, where the unit current at 1.5 us is 0.92 uA and 0.22 uA, and settles 0.5 us before the row cycle starts. Why the op-amp's new loading slows it there was not studied.

The start-up overshoots at the fast conditions while its device still pulls the gate line down. On `ad05b3d` the same decks with the start-up device (`Xstart_kick`) commented out of the netlist, run with ngspice on copies of the tt, slow_hot and fast_cold runs, left `vbn` at 19 mV to 20 mV and the unit current at 2 pA to 12 pA: the core stays off without it, although `.op` finds its conducting state. The `startup_removed` fault holds this on the column.

## Checks of the benches

`tests/test_opamp_ac.py` runs the decks on stand-ins with known answers. A two-pole gain of 70 dB with poles at 10 kHz and 80 MHz reads its DC gain within 0.01 dB, its unity-gain frequency within 1 % and its phase margin within 0.5 deg of the values solved by hand. Its -135 deg point reads 80.04 MHz against 80.02 MHz solved by hand. A gain that never reaches unity prints no unity-gain frequency and no phase margin, and a bias line that steps at 2 us reads a settling time of 2 us.
