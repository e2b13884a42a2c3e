# Op-amp

The op-amp of the column is a fully differential folded cascode with an NMOS input pair, drawn at schematic level in `blocks/opamp/opamp.spice` from the kit's primitives, which it names by their cell names. `make` appends the primitives' subcircuits to give `build/spice/opamp.spice`. The layout follows in a later release, so its three rows are held on the schematic for now.

| port | direction | function |
|---|---|---|
| `inp`, `inn` | input | differential input |
| `outp`, `outn` | output | differential output, `outp - outn = A (inp - inn)` |
| `vcm` | input | output common-mode reference |
| `vbn` | output | gate voltage of the bias core's NMOS diode, for the column current source |
| `vdd`, `vss` | supply | readout supply and ground |

## Design

The input pair (`Xpair`, 4 fingers of 10 um at L = 1 um a side, ABBA) runs at about 10 uA a side in weak inversion, which gives 225 uS at tt. Its drains fold into PMOS sources of 14 fingers of 4 um at L = 4 um (`Xfold`), about 13.5 uA each, so about 3.3 uA a side flows down through the PMOS cascodes (`Xcascode_p`, L = 0.5 um) to the outputs. The NMOS cascodes (`Xcascode_n`, L = 1 um) and sinks (`Xsink`, 8 fingers of 4 um at L = 2 um a side) carry the same current to `vss`. The tail is 20 fingers of 8 um at L = 4 um, a copy of the bias core's diode at 20 times its current, and keeps 0.16 V across it at ss, 1.62 V, -40 C (table below).

The bias core is a constant-gm (beta-multiplier) cell in weak inversion. An NMOS diode of one 8 um finger and a device of four such fingers over a res_xhigh_po of 2.85 um x 66 um share the current of a PMOS pair at L = 16 um, so the core current is n kT/q ln 4 / R, about 1.1 uA. The pair's gm is its current over n kT/q, so it follows 1 / R and not the process. The resistor is wide and long because its mismatch coefficient (4.64 % um) dominated the spread of a narrow one. A start-up device pulls the PMOS gate line low while the core is off. A sense device on `vbn` turns it off once the core runs, and two series PMOS of 0.5 um x 20 um hold its gate up with about 0.2 uA.

The cascodes are biased from diodes of their own (`Xbias_pc`, `Xbias_nc`), as in a wide-swing mirror, so no self-biased stack sits in the supply path. The folding sources mirror a PMOS diode that an NMOS copy of the core feeds (`Xbias_f`), which keeps the core's PMOS pair long and matched while the folding sources stay at L = 4 um for headroom.

The common-mode feedback uses two NMOS pairs on 1.1 uA tails, each comparing one output with `vcm`. The output-gated halves feed a PMOS mirror, which drives a two-finger NMOS diode that the sinks copy four to one, so all its inner nodes are diodes and the outputs carry the only slow pole of the loop. When the outputs rise, more current reaches the diode, the sinks pull harder and the outputs fall. Balanced, the sinks carry a little more than the cascode current, and with the pairs fully switched they carry twice that, so the loop keeps its hold when mismatch moves the folding current against the tail. A first version with half the tail current and a six-to-one copy held the outputs 40 mV to 130 mV above `vcm` at fast_cold in the column's autozero, where one sample's feedback saturated (see `doc/column.md`).

## Figures

`opamp_ac` closes the DC loop through 1 MH inductors from each output to the opposite input, so the operating point is the autozero one, and brings in the AC drive through 1 F capacitors. Each output carries 1 pF. It prints the gain between the two inputs and the two outputs, and a failed measure leaves a figure unprinted, which voids the run. `ibias_ua` is the current of one unit of the core's diode (8 um x 4 um) on `vbn` with half the supply on its drain, as the column current source will copy it, and `idd_ua` is the op-amp's supply current.

All figures below come from `signoff sim signoff/column.toml BENCH --schematic` on the sources of commit `ad05b3d`, on 2026-12-23, with 20 mismatch samples for `opamp_ac` and `opamp_bias`. The crossings were run with `--corner slow_hot --at temp=-40` and `--corner fast_cold --at vdd=1.62 --at temp=85` (and `--at vdd=1.8`).

| condition | DC gain, dB | UGBW, MHz | phase margin, deg | supply, uA |
|---|---|---|---|---|
| tt | 73.7 to 76.1 | 32.3 to 34.6 | 70.0 to 71.3 | 36.7 to 39.9 |
| slow_hot | 73.0 to 74.9 | 28.9 to 30.6 | 71.8 to 72.9 | 36.9 to 39.6 |
| fast_cold | 73.0 to 75.9 | 35.5 to 38.7 | 67.1 to 68.8 | 36.0 to 39.7 |
| ss, 1.62 V, -40 C (crossing) | 70.3 to 73.7 | 24.5 to 26.9 | 64.4 to 66.5 | 24.1 to 26.8 |
| ff, 1.62 V, 85 C, low R (crossing) | 74.8 to 76.4 | 39.1 to 41.3 | 73.4 to 74.3 | 50.9 to 54.6 |
| ff, 1.8 V, 85 C, low R | 75.7 to 77.3 | 40.0 to 42.3 | 73.5 to 74.4 | 52.2 to 55.9 |

Every sample meets the three rows (at least 60 dB, 20 MHz and 60 deg). The lowest UGBW of the three corners is 28.9 MHz at slow_hot, where the high resistor takes gm to 0.88 of tt, and the lowest phase margin is 67.1 deg at fast_cold. The supply current is highest at ff, 85 C with the low resistor, where the core runs at 1.4 times tt (n kT/q over a resistor 15 % low on a hot die). The whole column drew 54.9 uA to 57.7 uA there at 1.8 V (`doc/column.md`), under the 60 uA row but with little to spare.

`opamp_bias` reads the core's diode current on the schematic (it probes the device by name). Its spread over 20 samples is 1.54 % at tt, 1.37 % at slow_hot and 1.83 % at fast_cold (one sigma), against the 3 % that the UGBW margin allows. The same bench prints the headroom inside the op-amp with its inputs at its own output level.

| condition | tail node | folding source, source to drain | sink drain |
|---|---|---|---|
| tt | 0.275 V | 0.236 V | 0.169 V |
| slow_hot | 0.216 V | 0.263 V | 0.200 V |
| fast_cold | 0.329 V | 0.198 V | 0.133 V |
| ss, 1.62 V, -40 C | 0.162 V | 0.167 V | 0.128 V |

In unity feedback the common-mode feedback holds the outputs 17 mV above `vcm` at tt, 15 mV at slow_hot and 22 mV at fast_cold (`opamp_bias` at commit `ad05b3d`, with the inputs' level printed from its run decks). This comes out of the swing's margin at the top.

## Hand calculation

`analysis/opamp_budget.py` recomputes the op-amp by hand from the sizes in the schematic's cell names and from device figures that it measures with short ngspice runs of single devices at their branch currents. It prints the branch currents, gm1, the unity-gain frequency, the DC gain, the folding node's pole, the phase margin and the headroom at tt, slow_hot and ss, 1.62 V, -40 C, and compares the tt figures with `opamp_ac`. It exits non-zero when a figure falls outside its band.

| figure at tt | hand | `opamp_ac` | band |
|---|---|---|---|
| unity-gain frequency | 37.05 MHz | 33.00 MHz | ratio 0.7 to 1.4 |
| DC gain | 75.43 dB | 75.04 dB | 6 dB |
| phase margin | 71.1 deg | 70.5 deg | 10 deg |
| supply current | 38.96 uA | 37.86 uA | ratio 0.7 to 1.4 |

The hand unity-gain frequency runs 12 % high at tt and about 19 % high at ss, 1.62 V, -40 C, because it leaves out the gain that the folding node's pole takes away at the unity-gain frequency, and its mirror ratios ignore the drain voltages. The core current n kT/q ln 4 / R agrees within 1 %. The figures are from the script's run on the sources of commit `ad05b3d`.

## Power-up

`opamp_powerup` ramps `vdd` and `vcm` from 0 V over 1 us under `uic`, with the op-amp in unity feedback as in autozero, and reads the bias until 5 us, when the column benches start the row cycle. `settle_us` is the last time `vbn` was more than 1 mV from its value at 5 us.

| condition | `vbn` at 5 us | unit current at 1.5 us | unit current at 5 us | settled by |
|---|---|---|---|---|
| tt | 0.584 V | 4.47 uA | 1.19 uA | 4.13 us |
| slow_hot | 0.564 V | 3.21 uA | 1.19 uA | 4.42 us |
| fast_cold | 0.613 V | 3.57 uA | 1.20 uA | 3.76 us |
| ss, 1.62 V, -40 C | 0.629 V | 3.11 uA | 0.84 uA | 4.40 us |
| ff, 1.62 V, 85 C, low R | 0.552 V | 3.71 uA | 1.62 uA | 4.09 us |

The start-up overshoots while its device still pulls the gate line down, and `vbn` settles within 1 mV by 4.5 us. The same decks with the start-up device (`Xstart_kick`) commented out of the netlist, run with ngspice on copies of the tt, slow_hot and fast_cold runs, left `vbn` at 19 mV to 20 mV and the unit current at 2 pA to 12 pA: the core stays off without it, although `.op` finds its conducting state. The `startup_removed` fault will hold this on the column.

## Checks of the benches

`tests/test_opamp_ac.py` runs the decks on stand-ins with known answers. A two-pole gain of 70 dB with poles at 10 kHz and 80 MHz reads its DC gain within 0.01 dB, its unity-gain frequency within 1 % and its phase margin within 0.5 deg of the values solved by hand. A gain that never reaches unity prints no unity-gain frequency and no phase margin, and a bias line that steps at 2 us reads a settling time of 2 us.
