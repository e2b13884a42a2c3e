# tuplecolumn

tuplecolumn is a Python library of gdstk layout primitives for SKY130 and the column readout that is built from them. Each primitive draws its layout and writes its own SPICE subcircuit from the same parameters, so a layout that differs from its schematic shows up in LVS. The column readout follows Chapter 3 of Biomedical CMOS Image Sensor with 4T Architecture and Bootstrap Dynamic Range Improvement: a 4T pixel, correlated double sampling on C_rst and C_sig, and a fully differential folded-cascode op-amp in the switched-capacitor gain stage of its equation 3.6.

The kit draws in nfet_01v8, pfet_01v8 and cap_mim_m3_1. The primitives take a technology object, and SKY130 is the default.

## Primitives

| primitive | function | status |
|---|---|---|
| MOS row | `tuplecolumn.sky130.mos.draw_row` | built |
| MOS device | `tuplecolumn.kit.device.mos_device` | built |
| matched pair | `tuplecolumn.kit.matched_pair` | built |
| guard ring | `tuplecolumn.kit.guard_ring`, and `guarded` to put a cell inside one | built |
| cascode mirror | `tuplecolumn.kit.cascode_mirror` | built |
| shielded bus | `tuplecolumn.kit.shielded_bus` | built |
| capacitor array | `tuplecolumn.kit.capacitor_array` | built |
| poly resistor | `tuplecolumn.kit.resistor.poly_resistor` | built |
| photodiode | `tuplecolumn.kit.photodiode` | built |
| MIM capacitor | `tuplecolumn.kit.mim_capacitor` | built |
| block placement and routing | `tuplecolumn.block.Block` | built |

A primitive refuses an illegal parameter with a `ValueError` whose message ends with the rule it breaks in parentheses, such as `(pair.fingers)` or `(m3.1)`. The kit takes 10000 um as the size of a die, and a length, width or coordinate beyond it is refused with the tag of its parameter. So is a count of fingers, dummy fingers, resistor segments or bus signals above 1000, and a mirror ratio above 1000. The capacitor array refuses more than 1000 units in a group or more than 1000 dummy rings. A `tech` that is not a `Technology` gives the primitive's own tag, such as `device.tech`, `ring.tech` or `bus.tech`.

### MOS device

`mos_device(kind, width, length, fingers, dummies)` draws one nfet_01v8 or pfet_01v8 of `fingers` fingers in one row. Neighbouring fingers share their diffusion strip, so the strips run source, drain, source and so on, and a device with an odd finger count ends in a drain strip on the right. The gates are joined by one poly bar above the row and contacted on the innermost met1 track, with the drain bus beyond it. The source bus and the rail bus run below the row. The `dummies` dummy fingers at each end have their gate and outer strip tied to the rail, as in the matched pair. The rail bus is drawn even without dummies, so that every port is on met1 and `guarded` can join the rail to the ring.

| port | function |
|---|---|
| `d` | drain |
| `g` | gate |
| `s` | source |
| `vss` or `vdd` | rail and bulk |

The subcircuit holds one device line with W = width per finger x fingers and nf = fingers, followed by a line for each dummy. The name holds every parameter, with `p` for a decimal point, for example `mos_nfet_w4_l1_f4_d1` for 4 fingers of 4 um at L 1 um with one dummy at each end. Illegal parameters raise `ValueError` with the rule they break: `device.kind`, `device.width`, `device.length`, `device.fingers` or `device.dummies` for a value of the wrong type or range, and `difftap.2`, `poly.1a` or `x.1b` for a size below the rules or off the 0.005 um grid.

These sizes are signed off, each in its guard ring:

| cell | parameters |
|---|---|
| `mos_nfet_min` | nfet, 0.42 um, L 0.15 um, 1 finger, 1 dummy at each end |
| `mos_nfet_tail` | nfet, 4 um per finger, L 1 um, 4 fingers, 1 dummy at each end |
| `mos_pfet_long` | pfet, 2 um per finger, L 4 um, 2 fingers, 2 dummies at each end |
| `mos_pfet_wide` | pfet, 5 um per finger, L 0.5 um, 6 fingers, no dummies |

### Matched pair

The two devices A and B are drawn in one row of fingers. Fingers come in two-finger units that share their drain strip, with the source on the outer edges, so both halves have the same number of drain strips of the same shape. ABBA places the units A B B A (repeated) for a common centroid and needs a multiple of 4 fingers a side. ABAB alternates units and takes 1 or an even number of fingers a side. A's gates are contacted above the diffusion and B's below, and the buses mirror about the row: A's drain above, B's drain below, the source and the rail on both sides.

Dummy fingers at each end share the end strip of the row, which is a source strip, or a drain strip when there is one finger a side. The gate and the outer strip of each dummy are tied to the rail, which is `vss` for an nfet and `vdd` for a pfet, so a dummy is an off device from that strip to the rail. The two ends are contacted on opposite sides of the row so that the ties load the upper and lower buses alike.

With separate sources, neighbouring units do not share a source strip. They are parted by the same number of dummies on each side of a rail strip, so that every unit has the same dummies beside it and both sources see the same junctions and the same leakage to the rail. With no dummies, the units are parted by a gap in the diffusion.

| port | function |
|---|---|
| `d1`, `d2` | drains of A and B |
| `g1`, `g2` | gates of A and B |
| `s` (or `s1`, `s2`) | common source (or the two sources) |
| `vss` or `vdd` | rail and bulk |

Illegal parameters raise `ValueError` with the rule they break, for example `difftap.2` for a width below 0.42 um, `poly.1a` for a length below 0.15 um and `pair.abba` for an ABBA pair whose finger count is not a multiple of 4. A `common_source` other than `True` or `False` gives `pair.common_source`.

### Cascode mirror

`cascode_mirror(kind, mirror, cascode, ratio, style, dummies)` draws a current mirror with a cascode on each side, in two rows. The mirror devices sit in the lower row and the cascodes in the row above, each row with dummy fingers at both ends. `mirror` and `cascode` give the input side's width per finger, length and finger count, and the output side has `ratio` times the fingers. In each row the units of the input and output devices are placed as a palindrome, for example A B B A at 1:1 or B A B B A B at 1:2, so both devices share one centroid. Where both devices have an odd number of units this is not possible, and they are placed side by side.

| style | input | cascode gates |
|---|---|---|
| `self` | two stacked diodes: the cascode's gate and drain on `in`, the mirror's gate on its own drain | on `in` |
| `wide` | the mirror's gate on `in`, the top of the input stack | on the port `vcas` |

The self-biased mirror needs no bias, but its output must stay about one threshold above the mirror's gate voltage. The wide-swing style lets the output fall to two saturation voltages when `vcas` is set accordingly.

| port | function |
|---|---|
| `in` | input current, into the drain of the input cascode |
| `out` | output current, from the drain of the output cascode |
| `vcas` | cascode gate bias, wide-swing style only |
| `vss` or `vdd` | rail and bulk |

The inner nodes `x` (input mirror drain) and `y` (output mirror drain) are joined between the rows on met2 lanes at the right of the rows, together with the gate tracks.

Illegal parameters raise `ValueError`, and the message ends with the rule they break in parentheses. A kind the kit does not offer gives `mirror.kind`, as it does for the device and the pair. `mirror` or `cascode` given as anything but a tuple or list of three values gives `mirror.mirror` or `mirror.cascode`, and a value of the wrong type inside it gives `mirror.mirror width`, `mirror.cascode fingers` and so on. A wrong ratio, style or dummy count gives `mirror.ratio`, `mirror.style` or `mirror.dummies`, and a size below the rules or off the grid gives the device rule it breaks, such as `difftap.2`, `poly.1a` or `x.1b`.

### Capacitor array

`capacitor_array(unit, groups, columns, dummy_ring, side_strip)` draws square cap_mim_m3_1 units of side `unit` in a grid `columns` units wide, one or two, with groups given as an ordered mapping of name to unit count, for example `{"A": 4, "B": 4, "C": 2, "D": 2}`. Each row of the grid holds the units of one group, and the rows are placed as a palindrome about the centre, so each group's centroid lies within one grid step of the array's centre. `place_units` gives the placement and `check_centroid` checks it. Units of different groups sit 1.48 um apart side by side (capm.2b with two capm.3 enclosures) and 1.765 um apart between rows, where each unit's bottom-plate tab keeps 1.34 um from the capm below it.

`dummy_ring` rings of dummy units surround the array. With `side_strip` given, the dummy units at the two sides are replaced by dummy strips of that width, at most 1.5 um, so that two arrays at the 25 um column pitch keep 1.2 um between their bottom plates. Dummies have both plates on `vss`.

The top plates are the array's low-parasitic side, because in the column they sit on the op-amp's virtual grounds. Each row has one met4 lane across its own units only, the rows of a group are joined by trunks over the left side strip behind a met4 shield on `vss`, and every lane runs out to the right edge. The bottom plates drop through via2 onto met2 lines under the units, which are joined above the array. With `down` naming some groups, for example `down=("C", "D")`, those groups' lines leave below the array and are joined there, and the name ends in `_d` and the groups (`_dcd`). With `shields=True`, a met2 line on `vss` runs between every two neighbouring groups' lines through the whole ring, the lines are spread to twice their pitch, and the name ends in `_sh`. Each shield is tied by a via2 tab to the bottom plate of the dummy above the array and stops inside the ring, clear of the bars. In the split array this cuts bot_a to bot_b from 18.46 fF to 5.05 fF (`doc/kit.md`).

| port | function |
|---|---|
| `top_a`, `top_b`, ... | top plate of each group, on met4 at the right edge |
| `bot_a`, `bot_b`, ... | bottom plate of each group, on met2 above the array, or below it for a group in `down` |
| `vss` | the dummies' plates, on met4 |

The subcircuit has one sky130_fd_pr__cap_mim_m3_1 per group, top plate first, with the unit's W and L and `m` set to the unit count, and then the dummies.

With a side strip, the smallest unit is 1 um, the least capm width (capm.1). Without one, it is 2.66 um. The side dummies of each active row then take their top-plate contact from the met4 shield beside them, and the shield is broken where the row's 1 um lane passes. On each side of the lane, the unit needs 0.4 um of spacing to the lane (m4.5ab), a via3 cut of 0.2 um (via3.1) with 0.09 um of met4 beyond it (via3.5), and 0.14 um from the cut to the capm edge (capm.4), which makes 0.83 um. A smaller unit without a side strip is refused with `array.dummies`.

Illegal parameters raise `ValueError` with a rule such as `array.groups`, `array.strip`, `array.columns`, `array.dummies`, `array.name`, `array.shields` or `capm.1`. Some group sets cannot be drawn with one group to a row: an odd unit count in a two-wide array (`array.rows`), two groups with an odd number of rows of 3 or more (`array.routing`), too many one-row groups (`array.centroid`), or more trunks than the side strip holds (`array.trunks`; the reference groups need the 1.5 um strip).

### Shielded bus

`shielded_bus(signals, length, layer, width, space, shield)` runs signal lines along x on `layer`, with a grounded shield line between every two signals and one at each side. Solid planes on the metal below and the metal above cover the whole bus, and every shield is joined to both planes by a row of cuts along its full length, so each signal runs in a grounded channel of its own. Across the bus the order is shield, gap, signal, gap, shield, and so on, so the pitch is `width + 2 space + shield`.

`width`, `space` and `shield` default to the least the rules allow. On met3 that is 0.3 um, 0.3 um and 0.38 um, where the shield is set by the enclosure of the via3 cuts it carries (via3.5), and on met2 it is 0.14 um, 0.14 um and 0.37 um. The bus can be drawn on met2 (planes on met1 and met3) or met3 (planes on met2 and met4). A line or shield wider than 3 um is held to the wide-metal spacing (m3.3cd on met3).

| port | function |
|---|---|
| `b0` to `bN-1` | signal lines, `b0` lowest, each labelled on its own metal at x = 0 |
| `vss` | shields and planes |

The lines are open at both ends, and `ends` gives a square of each line at either end. A block joins a line by continuing it on the bus metal past an end, because the planes leave no room for a cut inside the bus, and its metal on the plane layers must keep the wide-metal spacing from the planes. Illegal parameters raise `ValueError` with a rule such as `bus.signals`, `bus.layer`, `m3.1`, `m3.2`, `m3.3cd`, `via3.5` or `m3.6`, and a name that is not a string without spaces gives `bus.name`.

A bus holds no device, and its subcircuit has ports only. signoff's LVS refuses such a schematic, so `tests/test_bus_nets.py` stands in for it: it extracts each bus cell with KLayout and checks that each signal is one net carrying its label at both ends, that no signal joins another or `vss`, and that the shields and planes are one net.

### Guard ring

`guard_ring(box, kind, width)` draws a closed tap ring whose hole is `box`: p+ in the substrate (`kind="p"`, port `vss`) or n+ in an n-well (`kind="n"`, port `vdd`). `guarded(cell, name)` places a cell inside the ring its devices need and joins the cell's rail buses to the ring.

Illegal parameters raise `ValueError` with the rule they break. A box that is not four numbers, or whose x1 is not above x0 or y1 not above y0, gives `ring.box`. A kind other than `p` or `n` gives `ring.kind`, and a width that is not a number gives `ring.width`. A box narrower than 0.27 um gives `difftap.3`, a width below 0.29 um gives `licon.5c`, and a corner or width off the 0.005 um grid gives `x.1b`. `guarded` refuses a cell that holds no device with `ring.inner`, and a name that is missing, blank or holds a space with `ring.name`.

### Poly resistor

`poly_resistor(width, length, segments)` draws `segments` straight res_xhigh_po bodies side by side, joined in series at alternate ends, with the ports `a` and `b` on met1 and the substrate terminal `vss`. `length` is each body's length between its contact slots, which Magic extracts as l, and `width` must be one of the kit's fixed widths (0.35, 0.69, 1.41, 2.85 and 5.73 um). The cell holds no met2, so a block may drop a via anywhere on a pin. The subcircuit holds one sky130_fd_pr__res_xhigh_po per segment. `guarded()` puts it in a p+ ring, and `res_ref` and its size cells are in `doc/kit.md`.

Illegal parameters raise `ValueError` with the rule they break. A kind the kit does not offer gives `resistor.kind`, and a width that is none of the fixed widths gives `resistor.width`. A length below 0.5 um gives `resistor.length`, a length off the 0.005 um grid gives `x.1b`, and a segment count that is not a whole number of at least 1 gives `resistor.segments`.

## Blocks

A block is a circuit built from the kit's primitives, such as the op-amp. Its schematic `blocks/NAME/NAME.spice` is written by hand and defines the subcircuit `NAME`. It instantiates each primitive by its cell name, with the ports in the primitive's order, and the PDK's devices by their own names:

```
Xtail tail vbn vss vss mos_nfet_w8_l4_f18_d1
Xpair fn fp inp inn tail vss pair_nfet_w10_l1_f4_d1_abba_cs
Xcore_r rs vss vss res_xhigh_po_w2p85_l16p5_s4
```

When a configuration lists a cell that is not a kit cell but has such a schematic, `make gds` writes `build/spice/NAME.spice`. It holds a comment line that names the schematic, the schematic itself, and the subcircuit of every primitive that the schematic instantiates and does not define, each once and children first. Instance lines may be continued on `+` lines. A block without a layout script gets no GDS, so its configuration entry leaves the layout empty (`layout = ""`).

A block's layout script `blocks/NAME/NAME.py` defines `layout()`, which returns a drawn block, and `make gds` writes its top cell to `build/gds/NAME.gds`. The script reads the schematic's instances through `tuplecolumn.spice.read`, the project's one SPICE reader, so it cannot list other cells or nets than the schematic, and places them in bands:

```python
BANDS = [[("cm_tail1", ""), ("tail", "centre"), ("cm_tail2", "mirror")], ...]
```

An instance in no band, or a band entry that the schematic does not hold, stops the build.

`Block` puts every instance inside a guard ring of its own, with room at the row ends, and joins the instance's rail buses to the ring. A band's `centre` entry is placed on the axis x = 0 and the others are packed outward, and a `mirror` entry is drawn reflected, so the two halves of a differential circuit mirror each other. Each port leaves its instance on a vertical met2 riser: a strip net on one of its own straps carried on past the ring, a gate net from a via past the end of its track, and a pin of a primitive without rows (the resistor) from a via on the pin. In the channel between two bands every riser lands on a met3 lane that runs horizontally to the net's met4 trunk, and the risers of one net on one side of a channel share a lane. Since met2 runs only vertically outside the instances, met3 only horizontally and met4 only vertically, nets cannot meet, and no shape of the block is drawn by hand. The top cell's ports are labelled on their trunks.

A `Block` can also be bounded and joined to shapes around it, which the strip uses. With `width` every ring must lie 0.7 um inside the edges at plus and minus half the width, and every trunk 0.15 um inside them. A `Terminal` brings a net in on met2 at the block's bottom or top edge, `exits` carries a net's trunk on to an edge, and `fixed` puts a net's trunk at a given x on the 0.7 um trunk pitch. After `draw()` the block gives `placed`, a record of each instance as placed (its cell, its ring and its origin), and `port_records`, the metal of each port net, so that a cell around the block can label or join them. With `labels=False` the block labels nothing itself.

The strip (`blocks/strip/strip.py`, `doc/column.md`) stacks two such blocks, the capacitor array and three MIM capacitors, and joins them by met2 and met1 stubs and by met5 lines across the array. `strip_pitch` (`blocks/strip_pitch`) places four strips at the 25 um pitch, the third mirrored, for DRC between neighbours. The column (`blocks/column/column.py`) places the strip over the op-amp, which it draws upside down so that the input pair faces the strip, and joins the two through a 5.6 um junction of met3 lanes, met4 risers and met5 jogs.

Each primitive is rebuilt from its name by `tuplecolumn.kit.names.from_name`. It reads the names of the MOS device, the matched pair, the cascode mirror, the guard ring, the capacitor array, the poly resistor, the photodiode (`diode_`) and the MIM capacitor (`mim_`), a primitive's name after `guarded_` (the primitive inside a guard ring of the default width), and the names of the reference cells. Names that begin with `sky130_fd_pr__` are left to the PDK. The build stops with an error that names the cause when a name is none of these, when it is spelled otherwise than the primitive writes it (`w4p0` for `w4`), when its parameters are illegal, when the schematic does not define `NAME`, or when the schematic ends with `.end`, which would hide the subcircuits after it.

## Example

The following draws a pfet pair in its ring and writes its GDS and SPICE.

```python
from tuplecolumn.kit import guarded, matched_pair

pair = matched_pair(kind="pfet", width=2.0, length=0.5, fingers=4, dummies=1, pattern="ABBA")
cell = guarded(pair, "my_pair")
cell.write_gds("my_pair.gds")
with open("my_pair.spice", "w") as out:
    out.write(cell.spice())
```

Every primitive returns a `KitCell`. Its `cell` is the gdstk top cell with every port labelled on met1, its `body` is the same layout without labels for placing inside a larger cell, and `spice()` gives its subcircuit after those of its children.

## Building and checking

| command | does |
|---|---|
| `make` | installs the pinned Python dependencies in `.venv` and writes `build/gds/*.gds` and `build/spice/*.spice` for every cell in `signoff/primitives.toml` and `signoff/column.toml`, the layout of a block only where it has a layout script |
| `make test` | the pytest suite |
| `make rules` | the guard-ring rule on every GDS in `build/gds` |
| `make check` | `make`, prints the open items in `signoff/pending`, then pytest, `make rules`, `signoff lock`, and `signoff run` on `signoff/primitives.toml` and `signoff/column.toml` |
| `make pictures` | `doc/opamp_layout.png`, the op-amp's layout drawn by `klayout -zz` with `doc/layout_picture.py`; CI does not run it |
| `make crossings` | `benches/crossings.py`: `opamp_ac` and `opamp_cm` on the extracted op-amp and `column_tran`, `column_supply` and `column_psrr` on the schematic, with 20 samples at each corner crossing of `signoff/crossings.toml`, written to `doc/crossings.md`; it fails when the configuration lacks a crossing or defines it otherwise, gates nothing, and CI does not run it |
| `make datasheet` | the long forms of the column benches, one nominal run at each corner with `signoff sim`, written by `benches/datasheet.py` to `doc/datasheet.md` and `doc/datasheet_sweep.png`; it gates nothing and CI does not run it |

`.ci/run` calls `make check` on a clean clone.

## Guard-ring rule

`rules/guard_ring.py` checks that every MOS gate, poly resistor and photodiode of a cell lies inside a closed tap ring of its kind. It reads the GDS with KLayout's Python module and flattens the cell, so devices in child cells are checked where they are placed.

A gate is the area where poly (66/20) crosses diff (65/20). A gate under nsdm (93/44) and outside nwell (64/20) is an nfet, and it needs a p+ ring, which is tap (65/44) under psdm (94/20) outside nwell. A gate under psdm inside nwell is a pfet, and it needs an n+ ring, which is tap under nsdm inside nwell. The taps of each kind are merged, and a gate is guarded when it lies within a hole of one of the merged polygons. A ring with a gap has no hole, so it guards nothing. A gate of neither kind (for example an n+ gate in nwell) is reported and fails. A poly resistor (poly under 66/13) and a photodiode (diff under the diode marker 81/23 and nsdm, outside nwell) need a p+ ring.

You run it on one GDS at a time, with the Python of `.venv` or any other Python that has the `klayout` module:

```
.venv/bin/python rules/guard_ring.py build/gds/pair_ref.gds
.venv/bin/python rules/guard_ring.py --no-devices build/gds/bus_ref.gds
.venv/bin/python rules/guard_ring.py --top my_pair chip.gds
```

The cell checked is the single top cell of the file, or the cell that `--top` names. You state what the cell must hold. By default it must hold at least one gate, and with `--no-devices` it must hold none, so a cell that has lost its transistors cannot pass unnoticed. The rule prints one line for the cell with its counts of gates, guarded gates and closed rings, then one line for each failing gate with its kind, its box and its centre in um.

| exit code | meaning |
|---|---|
| 0 | every gate is guarded, or with `--no-devices` the cell holds no gate |
| 1 | at least one gate is unguarded or of no known kind |
| 2 | the check could not run: bad arguments, a missing or unreadable file, no such cell, or several top cells and no `--top` |
| 3 | the cell holds no gate and `--no-devices` was not given |
| 4 | `--no-devices` was given and the cell holds gates |

`make rules` runs the rule on every GDS that `make gds` writes. The reference cells that hold no device of the rule are named in `NO_DEVICES` in the Makefile (the capacitor arrays, the MIM capacitors and the buses), and they are checked with `--no-devices`. When you add a cell without transistors, you must add its name there. Every cell is checked before the target fails, and its last line names the cells that failed.

The rule looks at these layers only. It does not check that a ring is contacted or tied to its rail, or that its spacing and width meet the design rules, which DRC and LVS cover.

## Sign-off

The project needs the `signoff` command of the machine. It runs DRC on the kit's KLayout deck and Magic's full rules, LVS through Magic extraction and netgen, parasitic extraction, every row of the specification on the extracted netlists over the corners, and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and those items are not signed off.

The specification is `signoff/primitives.limits.toml` and `signoff/column.limits.toml`, copies of locked files that `signoff lock` compares. Benches are plain ngspice decks under `benches/`.

| bench | cell | prints |
|---|---|---|
| `pair_ac` | `pair_ref` | the drain and gate capacitance of each half, and `balance_pct`, the larger mismatch by magnitude with its sign |
| `cap_ac` | `cap_array_ref` | each group's capacitance from top plate to bottom plate at 1 MHz, `cross_ff`, and from `cap_ratio.py` `ratio_error_pct` (A over C against 2) |
| `bus_ac` | `bus_ref` | the aggressor and victim voltages at 10 MHz, and from `bus_isolation.py` `isolation_db` |
| `mirror_dc` | `mirror_ref` | the output current at half the supply with 5 uA in, its rise over 100 mV, and from `mirror_figures.py` `ratio_error_pct`, `rout_mohm` and `headroom_mv` |
| `opamp_ac` | `opamp` | `dc_gain_db`, `ugbw_mhz` and `phase_margin_deg` of the open-loop differential gain with 1 pF on each output, `pole2_mhz` where its phase passes -135 deg (near the non-dominant pole), the bias unit's current `ibias_ua` and the supply current `idd_ua` |
| `opamp_cm` | `opamp` | the loop gain of the common-mode feedback, opened at the sinks' gate: `cm_ugbw_mhz`, `cm_phase_margin_deg` and `cm_gain_1mhz_db`, the loop gain at 1 MHz. It is a script bench (`benches/opamp_cm.py`) that copies the netlist under test as `opamp_open`, moves the sinks' gates onto a net of their own and joins the two sides through a source in `benches/opamp_cm.sp`, so both sides keep their loading. Two AC runs, one with a voltage and one with a current injected there, give the loop gain by Middlebrook's method. The run fails when the netlist has no `opamp`, no `cmfb` or no sink to open, or when the loop is not a negative feedback at 100 Hz |
| `opamp_powerup` | `opamp` | the bias line and its unit current 5 us after both supplies ramp up from 0 V under `uic`, and when it settled; no row reads it |
| `opamp_bias` | `opamp` | the bias core's current and the op-amp's inner headroom, on the schematic only; no row reads it |
| `column_tran` | `column` | one row cycle after power-up at 0, 50 and 300 pA, and from `column_figures.py` `offset_mv`, `gain_error_pct` and the floating-diffusion swing; it also prints `vin_50_mv`, `vin_300_mv`, `vcm` at the `shr` edge and its change up to the `shs` edge, and for each photocurrent the output common mode's farthest excursion from `vcm` during amplify (`cm_300_mv`), the higher output's peak there (`top_300_v`) and the larger voltage left across the two autozero switches as `shs` opens (`az_left_300_uv`) |
| `column_psrr` | `column` | one row cycle at 100 pA without ripple at 1 ns and 2 ns maximum step, and with 20 mV at 1 MHz on `vdd` at phase 0 and 90 deg; from `psrr_figures.py` `psrr_db`, `error_uv`, the numerical floor `floor_uv` (which must stay below 20 uV, or the run fails) and `vcm_move_uv`, the larger change of `vcm` between the `shr` and `shs` edges of the two ripple runs |
| `column_supply` | `column` | `idd_ua`, the mean current of `vdd` and `vddpix` over one row cycle in the dark |
| `column_sweep` | `column` | the long form of `column_tran`: the dark run and 50 pA to 300 pA in steps of 50 pA; no row reads it |
| `column_psrr_vddpix` | `column` | the long form of `column_psrr`: the same ripple on `vddpix` alone; no row reads it |

The column decks share `benches/column_cycle.inc` (the supplies, the row timing and the control waves) and take their runs from `column_tran.inc` or `column_psrr.inc`, which signoff writes into each run's deck. Each control is a wave of 0 and 1 times the supply of its driver, `vddpix` for `rst_n`, `tx` and `sel` and `vdd` for `az`, `shr`, `shs` and `amp`, so that a control's high level follows its supply's ripple. `column_psrr` sets `reltol=1e-4`, `trtol=1` and `chgtol=1e-16`; why is in the deck.

The op-amp, the strip and the column are laid out, so `signoff run signoff/column.toml` checks the DRC, LVS and extraction of `opamp`, `strip`, `strip_pitch` and `column`. The strip's `vdd` is in two labelled pieces, which `joined` in the configuration states, and the column joins them by a line beside the strip. It holds the op-amp's rows on the extracted op-amp: the three of the specification, `opamp_ugbw_cold` (the `opamp_ugbw` figure at slow_hot with the die at -40 C, the slow corner's cold crossing) and the project's own `opamp_phase_margin_cm` (at least 45 deg, from `opamp_cm`). It holds the column's rows on the extracted column. The column labels the inner nets that the benches probe (`vcm`, `inp`, `inn` and the floating diffusion as `xstrip_xpixel_fd`), so that their names survive a faulty layout whose netlist does not match. The faults `cascode_cut` (which must fail `opamp_dc_gain`) and `startup_removed` (which must fail `sc_gain_error` on the column) patch the op-amp's schematic and layout, and `guard_ring_removed` takes the ring off one device of the strip, which `rules/guard_ring.py` must then find in the column. While you design, `signoff sim signoff/column.toml opamp_ac --schematic` runs the bench at every corner with 20 samples, and without `--schematic` on the extracted op-amp.

`make coupling`, inside `make check`, extracts the column (`signoff extract signoff/column.toml column`) and runs `rules/coupling.py` on `build/extracted/column.spice`. The script holds the coupling limits of the column's layout: the part of C(`inn`, `outp`) that breaks the array's ratio and its twin on `inp` (0.5 fF each), the largest cross pair (0.5 fF) and the sum of every high net onto each column-side plate (1.8 fF each). It finds the operating point with `az`, `rst_n` and `sel` high and the sampling switches open, holds every net at its level, drives one net at a time at 1 MHz and reads the current in each other net's source, so the devices' junction and overlap capacitance count with the wiring. It fails on a figure over its limit, a missing or unreadable netlist, a missing net and an ngspice error. A figure that is over its limit and listed in `signoff/pending` as `block:cell:column:NAME` is printed as open, and a listed figure that is within its limit fails, so the row must go.

`benches/rows_compare.py` writes the table of one cell's rows on the schematic against the extracted netlist, per corner, from the `values.csv` of two runs, and fails when a row, a corner or a sample is missing. With `--cell opamp` it gives each row's worst sample and writes `doc/opamp_rows.md`. With `--cell column` it writes `doc/column_rows.md`. That table gives `column_offset`'s sigma at each corner in place of a worst sample, and reads `column_current` at its own 1.8 V supply. Once you have both runs, you write it with:

    .venv/bin/python benches/rows_compare.py --cell column --limits signoff/column.limits.toml \
        --schematic SCHEMATIC_VALUES --extracted EXTRACTED_VALUES \
        --run-schematic "SCHEMATIC_RUN_WORDS" --run-extracted "EXTRACTED_RUN_WORDS" --out doc/column_rows.md

Each run is given as its signoff folder or its `spec/values.csv`, and the words name its command and commit. Every signoff run empties `build/signoff/column/` first, so copy the first run's `values.csv` elsewhere before you start the second.

## Analysis

| script | does |
|---|---|
| `analysis/equation_3_6.py` | derives the gain of the C_rst, C_sig and C2 stage from charge conservation in sympy, with finite op-amp gain and an input parasitic, shows that it reduces to the thesis' equation 3.6, and compares it with an ngspice run of the stage around a controlled source |
| `analysis/opamp_budget.py` | the op-amp's hand calculation from its sizes and measured device figures, compared with `opamp_ac` at tt; with `--netlist extracted` it adds the extracted wiring capacitance of `fn` and `outn` to its nodes and compares with `opamp_ac` on the extracted op-amp. It also gives the common-mode loop's unity-gain frequency by hand, one sense device's gm times the mirror gain and the sinks' copy ratio over an output's capacitance, and compares it with `opamp_cm` within a ratio of 0.55 to 1.8 |

Both exit non-zero when a check fails, and pytest runs them.

The figures of the reference cells are in `doc/kit.md`, the op-amp's in `doc/opamp.md`, the column's in `doc/column.md`, and the design review table is in `doc/design_review.rst`.
