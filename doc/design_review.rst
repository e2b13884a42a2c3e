Design review
=============

Findings 1 to 13 come from the review of the plan that was held before any design work. Its reviewers had only the requirements and the plan, worked concrete cases, some with short ngspice runs, and the plan was changed where a case failed. No limit was changed. Findings 14 to 16 come from a second review of the plan, held when ``vcm`` was moved into the supply path. Cases 17 and 18 were found later by reading the plan and the specification, without simulation. Case 18 was checked here against capm.2b in the kit's KLayout deck and capm.11 in Magic's rules, and case 17 rests on the plan's own switch figures. The changes made for them went to a reviewer of their own, whose faults are 19 to 24.

Each row gives the fault, the case that showed it, the change to the plan, and the test or run that covers it. A row whose test belongs to a part that is not built yet says so, and the part is listed in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 10 20 18

   * - #
     - Fault
     - Failing case
     - Severity
     - Change
     - Covered by
   * - 1
     - Integration lasted 15.6 us instead of 12.5 us
     - ``tx`` fell at step 0 and again at step 10, so 300 pA put 4.69 fC on 11 fF (426 mV) and each output reached 1.26 V, above the 1.25 V swing at slow_cold
     - gain margin, fails a crossing
     - photodiode reset moved to step 2, floating diffusion at least 12 fF, follower gain taken as 0.74 to 0.78
     - ``column_tran``, which prints the floating-diffusion swing at 300 pA at every corner: 221.8 mV to 295.5 mV on the schematic (``doc/column.md``); the long form with its sweep is not written yet
   * - 2
     - Supply current printed negative
     - ngspice reports about -41 uA for ``i(vdd)``, and a negative figure never meets a lone maximum, so every sample of ``column_current`` fails
     - blocks a binding row
     - ``column_supply`` prints the negated mean
     - the ``column_current`` row, met on the schematic at every corner (worst 42.0 uA), and ``tests/test_column_benches.py``, where a 50 uA resistor load reads +50 uA
   * - 3
     - Width of a multi-finger device written per finger
     - the kit's W is the total width (W 2 um nf 4 drew 18 uA, W 8 um nf 4 drew 100 uA), so ``pair_ref`` would simulate at a quarter of its size and fail LVS
     - blocks LVS of every cell
     - ``spice()`` writes W as width per finger times fingers, with nf equal to the fingers
     - ``tests/test_spice.py`` (4-finger device and ``pair_ref``), and LVS of every multi-finger cell (six pairs and four mirrors) in ``signoff run signoff/primitives.toml``
   * - 4
     - Reference parameters in ``signoff/primitives.toml``
     - signoff refuses unknown keys, generated names never equal ``pair_ref``, and no single primitive draws a pair inside a ring
     - blocks CI
     - parameters in ``tuplecolumn/kit/reference.py``, and ``make`` writes wrapper cells with the names of the limits file
     - ``signoff run signoff/primitives.toml`` in CI, which finds ``pair_ref`` by name
   * - 5
     - ``mirror_ref`` too small for its two rows
     - 2 fingers of 2 um at L 2 um and 5 uA spread the ratio by 1.7 % and left 14 of 60 samples outside 2 %, while a larger current drops the output resistance below 10 Mohm at slow_hot
     - blocks two primitive rows
     - mirror of 4 fingers of 4 um at L 8 um, benched at 5 uA
     - the ``mirror_ratio`` and ``mirror_output_resistance`` rows in ``signoff run signoff/primitives.toml``, met; the mirror's length was changed again in finding 25
   * - 6
     - The gain-error budget did not close
     - 0.5 % array ratio, -0.34 % finite gain and 0.36 % for 1 fF of coupling summed past 1 %, and 2 um sampling gates added 0.3 to 0.54 %
     - blocks ``sc_gain_error``
     - signed budget, array ratio held to 0.15 % by design, 0.5 um sampling gates, at most 0.5 fF from a virtual ground to an output or a column-side plate
     - the ``cap_ratio`` row (met, 0.0026 % at worst), the ``sc_gain_error`` row, met on the schematic (worst +0.153 %), and a coupling test on the extracted column (not written yet)
   * - 7
     - UGBW margin at slow_hot was 13 %, not 30 %
     - the high resistor at slow_hot takes gm to 0.87 of tt, and a 9 % current spread in a small bias core left 2 of 20 samples below 20 MHz
     - blocks ``opamp_ugbw``
     - pair designed for 225 uS at tt, bias core sized for at most 3 % spread
     - the ``opamp_ugbw`` row, met on the schematic (worst 29.05 MHz at slow_hot over 20 samples), and the core's spread from ``opamp_bias`` over 20 samples (1.37 % to 1.83 %), both in ``doc/opamp.md``; ``opamp_ac`` prints ``ibias_ua`` for every sample. The rows on the layout wait for the op-amp's layout
   * - 8
     - CI on 2 cores took about 89 minutes
     - 5 minutes of the 8-core estimate are serial and the rest scales by 4
     - blocks CI on a small machine
     - each column transient must take 5 s or less
     - the transient time measured on the first extracted column, in the datasheet and the CI log (not measured yet)
   * - 9
     - ``column_width`` could not reach 25 um
     - units of different groups sit 1.48 um apart (capm.2b, capm.3), so three 8 um units are 27.2 um wide
     - stretch row and the next release's pitch
     - narrow dummy strips instead of side dummy units, array two units wide; case 18 narrows the strips further
     - side strips are refused above 1.5 um (``array.strip``, ``tests/test_capacitor_array.py``), and ``cap_array_ref`` is 23.72 um wide; the ``column_width`` stretch row once the column exists
   * - 10
     - ``cascode_cut`` could pass
     - shorting an NMOS cascode over a 2 um source left 61 to 63 dB, which meets the 60 dB row
     - blocks the fault check
     - the fault shorts a PMOS cascode instead, about 44 dB by hand
     - the ``cascode_cut`` fault entry (op-amp not built yet)
   * - 11
     - The start-up circuit was never tested
     - ``.op`` finds the conducting state of a beta multiplier without any start-up, while the same circuit ramped from 0 V under ``uic`` stayed off at tt, slow_hot and slow_cold
     - blocks sign-off of a claimed function
     - every column transient ramps both supplies from 0 V under ``uic``, and the ``startup_removed`` fault must fail ``sc_gain_error``
     - the power-up runs of ``opamp_powerup`` in ``doc/opamp.md`` at the three corners and two crossings, and the ``startup_removed`` fault of ``signoff/column.toml``, which ``sc_gain_error`` catches
   * - 12
     - The autozero did not settle at slow_cold
     - a 2 um switch is 651 kohm at 0.9 V there, and the autozero loop with 1 pF on the output rang and kept about 6 % of the ``shs`` kick, about 5 % of gain
     - blocks ``sc_gain_error`` at a crossing
     - autozero, C2-clear and crowbar switches sized at slow_cold, about 26 um
     - ``column_tran`` at ss, 1.62 V, -40 C on the schematic with 20 samples: offset spread 1.56 mV, worst gain error -0.129 % (``doc/column.md``); the run on the extracted column waits for its layout
   * - 13
     - The PSRR floor check could not fail
     - a repeated ngspice run gives the same numbers, so the clean run against itself always reads 0
     - weakens the PSRR row
     - the floor is the clean run at 2 ns against 1 ns maximum step, below 20 uV
     - ``column_psrr``, which prints the floor, and a bench test that fails above 20 uV (not written yet)
   * - 14
     - ``vcm`` from a bias current and a resistor does not hold 0.9 V
     - the resistor corner cancels, but temperature and mismatch do not. It read 1.03 V at slow_hot (worst of 20 samples 1.12 V, so the 300 pA output top reached 1.37 V against a 1.32 V swing) and 0.76 V at fast_cold (worst sample 0.63 V, tail Vds 0.04 V)
     - blocks ``sc_gain_error`` at slow_hot and column rows at fast_cold, fails the slow_cold crossing
     - ``vcm`` is half of ``vddpix`` from two matched res_xhigh_po halves of about 1.8 Mohm in all, decoupled to ``vss``. ``opamp_ac`` drives ``vcm`` at half the corner's supply, and the tail is sized for 0.1 V at ss, 1.62 V, -40 C with the input at 0.81 V
     - ``opamp_ac``, which drives ``vcm`` at half the corner's supply, met on the schematic at every corner; ``opamp_bias`` reads 0.198 V on the tail at ss, 1.62 V, -40 C (``doc/opamp.md``); ``column_tran`` prints ``vcm`` at the ``shr`` edge: 0.801 V to 0.995 V over the corners (``doc/column.md``)
   * - 15
     - A 26 um crowbar couples ``vdd`` onto the floating plate of C_rst
     - its PMOS well and inverter-held gate put 7.6 fF of ``vdd`` on a plate that floats for about 3 us. 20 mV at 1 MHz gave 0.29 mV of output error, 42.8 dB at tt, and one finger gave 0.41 mV, 39.7 dB
     - blocks ``column_psrr``
     - the crowbar is about 1 um, since it passes column levels and not mid-supply, while the autozero and C2-clear switches stay near 26 um. At most 1.8 fF from ``vdd`` onto each column-side plate
     - ``column_psrr``, and a test on the extracted column that sums the capacitance from ``vdd`` onto each column-side plate (neither written yet)
   * - 16
     - A ``vcm`` fed from ``vdd`` needs 10 pF and is still settling at the first row
     - a 1.4 uA branch into 640 kohm left 2.1 mV of ripple without decoupling (22 dB). 10 pF brings it to 0.05 mV but gives 6.4 us, so after the ramp and the wait ``vcm`` still rises by about 16 mV between ``shr`` and ``shs``, about 33 mV on the first row's output
     - fails a power-up that no row sees, and costs area
     - the ``vddpix`` divider of finding 14 with about 1 pF settles in 0.45 us
     - ``column_tran``, which prints the change of ``vcm`` between the ``shr`` and ``shs`` edges in the dark run: -6.2 uV to +0.1 uV over the corners, below 0.1 mV (``doc/column.md``)

Cases from a reading of the plan
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 10 20 18

   * - #
     - Fault
     - Failing case
     - Severity
     - Change
     - Covered by
   * - 17
     - The crossing check ran only the column's supply bench
     - with 2 um autozero switches the three gated corners pass, but at ss, 1.62 V, -40 C the switches are 650 kohm and about 6 % of the ``shs`` kick stays, while ``column_supply`` still reads a current under 60 uA and closes the corner
     - a broken state inside the operating range can ship
     - at every crossing ``opamp_ac``, ``column_tran``, ``column_psrr`` and ``column_supply`` run on the extracted netlist, and each figure is held to its row
     - the crossing study, listed as ``block:study:crossings`` until it runs
   * - 18
     - A column that meets the 25 um width row cannot be tiled at 25 um
     - the planned array is 24.92 um wide, so two columns at 25 um pitch leave 0.08 um between their met3 bottom plates, where capm.2b asks 1.2 um
     - the tile fails DRC and the array must be drawn again
     - side dummy strips at most 1.5 um, making the array 23.72 um wide with 1.28 um between columns
     - ``cap_array_pitch``, four reference arrays at the 25 um pitch with one column mirrored, passes DRC in ``signoff run signoff/primitives.toml``; the strip, which holds the array, passes DRC four times over at the pitch as ``strip_pitch`` in ``signoff run signoff/column.toml``

Review of the changes
---------------------

The changes for cases 17 and 18, and the drawing of the matched pair, went to one reviewer who had only the requirements and the changes. It worked cases at the worst corner, read the extracted netlists of the pair cells and made two short ngspice runs of dummy leakage. Its faults are below. Faults 19 to 21 and 24 concern parts that are not built yet, so their rules are written into the open rows named. Faults 22 and 23 concern the pair and were mended.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 10 20 18

   * - #
     - Fault
     - Failing case
     - Severity
     - Change
     - Covered by
   * - 19
     - One crossing run cannot fail the offset row
     - ``column_offset`` is a sigma over 20 samples, and one nominal ``column_tran`` at a crossing has no mismatch, so a symmetric column reads a sigma of zero whatever its spread
     - a crossing passes blind
     - 20 mismatch samples at each crossing, each row judged by its own statistic
     - ``block:study:crossings`` (not run yet)
   * - 20
     - The highest supply current lies in no corner and no crossing
     - the budget puts it at low R on a hot die, 1.33 times tt. A column at 45.5 uA at tt would draw 60.5 uA there and miss the 60 uA row, while the crossings as changed read 52.8 uA and 52.3 uA
     - a binding row can ship unmet
     - ``column_supply`` also runs at ff, 85 C, low R and C, 1.8 V
     - ``block:study:crossings`` (not run yet)
   * - 21
     - Nothing keeps a mended crossing mended
     - crossings run outside CI, so autozero switches drawn back to 2 um pass every CI row (17 kohm at slow_hot) and leave about 5 % gain error at slow_cold
     - regression goes unseen
     - a CI test runs one nominal ``column_tran`` at ss, 1.62 V, -40 C, with a planted fault of 2 um switches that it must catch
     - ``block:study:crossings`` (the test comes with the column)
   * - 22
     - ABBA with separate sources put every dummy on A's source
     - the units run A B B A, so both row ends are A. The extracted ``pair_nfet_wide`` had 8.68 um2 of source junction on ``s1`` against 7.44 um2 on ``s2``, and 5.51 fF against 3.52 fF of wiring to ``vss``. Two 2 um / 0.15 um pfet dummies with 0.9 V across leak 21 nA into A's source alone at ff, 85 C
     - unbalanced pair, no row fails
     - with separate sources every unit is parted from the next by the same dummies on each side of a rail strip, so both sources carry the same dummies
     - ``tests/test_spice.py::test_separate_sources_have_equal_dummies``, and DRC and LVS of ``pair_nfet_wide`` and ``pair_pfet_abab`` in ``signoff run signoff/primitives.toml``. After the change the extracted ``pair_nfet_wide`` has 9.92 um2 of junction and 38.41 fF of wiring on each source
   * - 23
     - With one finger a side the dummies sit on the drains
     - the strips run d1 s d2, so each dummy joins a drain to the rail (``X1 d1 vss vss vss`` in the extracted ``pair_nfet_short``), which the description of the pair did not say
     - description wrong
     - the user guide now says so. Both drains carry one dummy each, so the halves stay alike
     - ``tests/test_spice.py::test_one_finger_pair_puts_its_dummies_on_the_drains``
   * - 24
     - The width check covered one placement only
     - mirrored columns with the array a um from the cell's edge leave gaps of 2a and 2(1.28 - a), so capm.2b holds only for 0.60 <= a <= 0.68, and capm.2b_a keeps every other met3 1.2 um from a bottom plate
     - the tile fails DRC
     - the array sits 0.60 um to 0.68 um from the edge, no met3 passes the array, DRC on translated and mirrored pairs of columns
     - ``cap_array_pitch`` at 0.60 um from the edge (DRC failed at 0.55 um); the strip's array keeps 0.60 um and 0.68 um from the strip's edges, and ``strip_pitch`` passes DRC

The reviewer also worked cases that held. The 1.5 um strips meet capm.1, capm.2a, capm.2b, capm.3 and capm.11, with 0.08 um to spare on capm.2b and on Magic's capm.11. The slow_cold error of finding 12 shows in ``column_tran`` at that crossing. ABBA with a common source has one centroid for gates and drains. nfet dummies tied to the rail leak 14 pA at ff, 85 C.

Change of mirror_ref
--------------------

The reference mirror of finding 5 missed its ratio row once it was drawn and extracted, so its mirror length was changed. The change went to one fresh reviewer, who had only the requirements and the change. It ran the extracted cell and the schematic with the kit's models, at the three corners, at both crossings and with 400 mismatch samples at the worst ones, and it reported five faults, rows 26 to 30. The limits stayed as they are.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 10 20 18

   * - #
     - Fault
     - Failing case
     - Severity
     - Change
     - Covered by
   * - 25
     - ``mirror_ref`` at L = 8 um misses ``mirror_ratio``
     - the extracted cell spread its ratio by 0.64 % at tt and 0.75 % at fast_cold, and sample 18 at fast_cold read -2.27 %. The kit's model gives 0.35 mV of threshold difference between the two 4-finger devices at gm/Id near 15 /V, so the plan's 0.35 % to 0.46 % does not follow from it. Eight fingers at L = 8 um read -2.29 % on the same sample
     - blocks a primitive row
     - mirror devices at L = 12 um, 4 fingers of 4 um (0.33 % to 0.44 % at the corners, worst -1.03 %, 68.6 Mohm at slow_hot)
     - the ``mirror_ratio`` and ``mirror_output_resistance`` rows in ``signoff run signoff/primitives.toml``, and the 300-sample runs in the kit page
   * - 26
     - The stacked diodes leave no room for the source that feeds them
     - at ss, 1.62 V, -40 C the extracted input sits at 1.582 V, 38 mV below ``vdd`` (1.541 V on the schematic at L = 8 um). Fed by a 1:1 pfet mirror of 16 um / 2 um set to 5 uA, the cell received 4.91 uA at tt, 4.76 uA at slow_hot and 3.83 uA at the crossing, 23 % low. The bench's ideal source hides it
     - a bias 23 % low inside the operating range, which no row sees
     - ``mirror_dc`` prints ``headroom_mv``, and the kit page gives it at the corners and crossings. The op-amp's mirrors must use the wide-swing style with their own cascode bias, which put the input at 0.74 V at the crossing in the review. ``mirror_ref`` stays self-biased, as the architecture gives it
     - ``headroom_mv`` in ``mirror_dc`` (``tests/test_mirror.py``), and the rule written into ``block:cell:opamp``
   * - 27
     - The output's compliance lies 60 mV below the test point at the cold crossing
     - at ss, 1.62 V, -40 C the output cascode keeps 76 mV against a saturation voltage of 73 mV. Output resistance is 35 Mohm at 0.81 V, 11.5 Mohm at 0.76 V, below 10 Mohm at 0.75 V and 5.5 Mohm at 0.5 V, where the current is 0.86 % low. Longer mirrors make it worse (schematic: 57, 31 and 21 Mohm at L = 8, 12 and 16 um)
     - a column line or folded-cascode sink below 0.75 V loses accuracy at the crossing
     - the compliance is given in the kit page, and the op-amp's mirrors use the wide-swing style (knee 0.37 V at the crossing in the review)
     - the crossing runs in the kit page, and the rule written into ``block:cell:opamp``
   * - 28
     - The crossing figures of the change did not come from one run
     - the change quoted 42 Mohm at the cold crossing from a schematic run with a derivative, while the bench's chord gives 30.8 Mohm on the schematic and 28.0 Mohm extracted. Only one crossing had been run, without the ratio row. The extracted netlist is the same at every corner, so the crossing of passives against transistors cannot reach the wiring
     - corners counted closed on figures from another method
     - both crossings were run on the extracted cell with 20 samples through ``signoff sim``, and the kit page quotes only those. The passives crossing does not apply to a cell without kit passives, and the wire resistance moves the ratio by -0.06 % to -0.08 %
     - the crossing rows of the ``mirror_ref`` table in the kit page
   * - 29
     - The longer mirror grows the cell by 46 %
     - the cell is 87.5 um x 16.2 um at L = 8 um and 127.5 um x 16.2 um at L = 12 um (2063 um2), about five column pitches wide, and the mirror's gate capacitance rises from 1.36 pF to 2.07 pF
     - ``column_area`` and ``column_width`` stretch rows, and the tile's pitch
     - not mended here. The mirror draws each device in one row and has no folded form yet, and the column shares its bias mirrors between columns. A folded drawing is left to the op-amp's layout
     - the ``column_area`` and ``column_width`` stretch rows (column not built yet)
   * - 30
     - The 60 samples of ``mirror_ratio`` are 20 draws
     - signoff writes ``.option seed=k`` with the same k at every corner, so sample 7 is the worst at all three (-0.866 %, -0.776 % and -1.029 %), the same offsets scaled by gm/Id, while the row's reason says every corner draws its own samples
     - weaker evidence than the row claims
     - listed in ``signoff/pending`` as ``kit:spec:mirror_ratio_draws`` with a reason that starts with ``tool:``. 300-sample runs stand in (sigma 0.372 %, 0.443 % and 0.438 % at tt, fast_cold and the cold crossing)
     - the 300-sample runs in the kit page

The reviewer also worked cases that held. With 400 extracted samples the ratio's sigma was 0.468 % at fast_cold and 0.451 % at the cold crossing, 4.1 and 4.2 sigma to the limit. The sigma that the model predicts from gm/Id matched the measured one within 0.02 % at each corner. The mirror settles to 0.1 % in 0.39 us and has 5.3 MHz of bandwidth at tt, which is enough for a static bias.

Cases from the PSRR bench
-------------------------

These cases were found while building ``column_psrr``, by runs on the schematic, and not by a reviewer. Neither changes the architecture: the first is the bench's own numerics, and the second is a path that the review of the ``vcm`` change set aside, now measured. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 10 20 18

   * - #
     - Case
     - Failing case
     - Severity
     - Change
     - Covered by
   * - 31
     - The numerical floor of finding 13 failed with ngspice's default tolerances
     - with ``reltol=1e-4`` alone the clean outputs at 2 ns and 1 ns maximum step lay 703 uV apart at tt, because the charge that the 5 ns reset edge injects into the floating diffusion came out 2.4 mV apart. With ``trtol=1`` added, 32 of the 60 samples still had a floor above 20 uV (up to 259 uV at fast_cold), and two more runs stopped with a time step too small
     - voids the PSRR row
     - the deck sets ``trtol=1`` and ``chgtol=1e-16`` as well; the largest floor of the 60 samples is now 13 uV, and the one sample timed both ways (fast_cold sample 4) took 8 % longer. ``column_tran`` and ``column_sweep`` take the same settings since ``a1b1914``: with the defaults their outputs lay 0.43 mV to 2.0 mV from the same run at 1 ns maximum step in fast_cold sample 11, and with them within 17 uV at 5 ns
     - ``psrr_figures.py`` fails a run whose floor is 20 uV or more (``tests/test_column_psrr.py``), and ``column_psrr`` in ``signoff run signoff/column.toml``
   * - 32
     - The op-amp's output common mode follows ``vdd`` during autozero, and the two samples store it
     - fast_cold sample 11, rippled in parts outside CI: the op-amp alone gives 488 uV of output error (the whole column 365 uV), all of it from ripple during steps 9 to 11. The outputs' common mode carries 274 uV peak of the 20 mV, and C_rst and C_sig keep it 45 deg of the ripple apart. The review of the ``vcm`` change put this path at 4 uV to 11 uV in a half-circuit model
     - leaves 0.8 dB of margin on ``column_psrr`` at fast_cold on the schematic (40.81 dB)
     - not mended. The row is met on the schematic at every corner. Wider common-mode sense pairs made it worse, and MIM from the PMOS bias lines to ``vdd`` did not help. The layout must add no coupling from ``vdd`` onto the top plates or the op-amp's outputs, and the extracted column is the first place to check it
     - ``column_psrr`` at every corner with 20 samples; the path study in the column page

Cases from the op-amp layout
----------------------------

This case was found while laying out the op-amp, by signoff's runs on its extracted netlist, and not by a reviewer. The change it led to moves the op-amp away from the plan's currents, so it went to a reviewer of its own, whose faults follow it. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 10 20 18

   * - #
     - Case
     - Failing case
     - Severity
     - Change
     - Covered by
   * - 33
     - The folding nodes' wiring took the phase margin below 60 deg
     - the first layout, with the folding sources as one 130 um pair, put 80 fF of wiring on ``fn`` and ``fp``, most of it between the drain track and its neighbours in that row. The non-dominant pole fell from 82 MHz to 47 MHz and the phase margin to 58.4 deg to 61.4 deg over 20 samples at tt, where the schematic gave 70.5 deg
     - blocks ``opamp_phase_margin``
     - the folding sources are two single devices of 14 fingers, and the tail is 17 fingers instead of 20, so each PMOS cascode carries about 6 uA instead of 4.4 uA at the same supply current; the sinks copy the common-mode reference six to one to match. The worst sample is now 64.5 deg at fast_cold on the extracted netlist, and the worst UGBW fell from 28.9 MHz to 23.0 MHz
     - ``opamp_phase_margin`` and ``opamp_ugbw`` on the extracted netlist at every corner with 20 samples in ``signoff run signoff/column.toml``, and ``analysis/opamp_budget.py --netlist extracted``, whose hand pole with the extracted wiring lies within its band of ``opamp_ac``

Review of the op-amp change
---------------------------

One fresh reviewer got the specification, the plan's budgets and crossings, and the change of case 33. It worked the corners and crossings with runs on the extracted op-amp and on the schematic column, and on a second copy with the three changes undone, on the same seeds. It reported four faults. None was mended in that release, because each fix changes the op-amp again and needs its layout and its column runs repeated. Cases 34 to 36 were mended in the next one, and the rows below say how. Every row of the specification is still met at the three corners. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 10 20 18

   * - #
     - Fault
     - Failing case
     - Severity
     - Change
     - Covered by
   * - 34
     - The smaller tail takes the UGBW below 20 MHz at the cold crossing
     - ss, 1.62 V, -40 C, extracted: 19.38 MHz to 21.45 MHz over 20 samples, 7 below 20 MHz (``signoff sim signoff/column.toml opamp_ac --corner slow_hot --at temp=-40 --samples 20``, repeated here on ``3b3a296``). On the schematic the worst sample there fell from 24.23 MHz to 21.42 MHz, and gm1 is 154 uS to 169 uS against the 151 uS that the plan needs
     - fails a crossing
     - mended: the PMOS cascode diode is 10 um long instead of 8 um (case 36), which raises the non-dominant pole, and the tail has 18 fingers. On `29ec201` the cold crossing reads 21.91 MHz to 24.16 MHz extracted, and every corner and crossing keeps at least 64.8 deg. On ``3bc998b`` a 12 um diode gave 22.41 MHz there but cost PSRR (case 38), and a tail of 17 fingers with it gave 20.49 MHz in a trial
     - the ``opamp_ugbw_cold`` row of ``signoff/column.toml`` (the ``opamp_ugbw`` figure at slow_hot with ``at = {temp = -40}``, 20 samples), and ``make crossings`` (``doc/crossings.md``)
   * - 35
     - The 6:1 sink copy halves the common-mode loop's phase margin
     - loop broken at the common-mode pairs' gates: 17.2 deg to 29.0 deg on the schematic and 12.1 deg to 25.7 deg extracted (ff, 85 C, 1.8 V, sample 15), against 32.6 deg to 46.9 deg before the change. At tt the common-mode kick when autozero opens rings +7.1, -3.4, +1.7 mV, against +4.8, -1.2, +0.4 mV
     - no row fails, weakens the common-mode loop
     - mended on ``3bc998b`` and kept since: the sinks are 2 um at L = 0.5 um (10 fingers a side) and copy a four-finger reference, and the common-mode mirror has a gain of 2, so the node ``cmfb`` carries a fifth of its gate capacitance and twice the current. On `29ec201` the loop reads 64.2 deg to 80.9 deg extracted at every corner and crossing. The trials are listed below the table
     - ``opamp_cm``, which opens the loop at the sinks' gate, and the project's own row ``opamp_phase_margin_cm`` (at least 45 deg, 20 samples at each corner); ``tests/test_opamp_cm.py`` reads a two-pole stand-in loop within 0.01 deg of its hand margin
   * - 36
     - The folding sources have less room above saturation
     - their Vsd minus Vdsat is 23 mV to 45 mV at ss, 1.62 V, -40 C (39 mV to 56 mV before) and 45 mV to 67 mV at tt; the worst DC gain on the schematic fell from 73.3 dB to 69.8 dB at tt
     - gain margin
     - mended with the 10 um PMOS cascode diode: by hand the folding sources keep 0.109 V above saturation at tt and 0.078 V at ss, 1.62 V, -40 C. On `29ec201` the worst extracted DC gain is 72.4 dB, against 69.4 dB before
     - ``opamp_dc_gain``, and the headroom that ``analysis/opamp_budget.py`` prints
   * - 37
     - The common-mode sense pairs saturate during amplify
     - at 300 pA the output common mode at read time sits -43 mV to +130 mV from ``vcm`` (fast_cold sample 18); near full swing at ss, 1.62 V, -40 C one output reaches 1.188 V (1.219 V before the change in another sample) against the 1.25 V swing, where the plan expected 1.06 V. It was there before the change
     - swing margin at a crossing
     - not mended. Source-degenerated sense pairs with a 20 um triode nfet between the halves were tried on the schematic and rejected (see below). The swing part holds: at ss, 1.62 V, -40 C the higher output reaches at most 1.075 V at 300 pA, 175 mV below the 1.25 V swing. On `29ec201` the common mode during amplify at 300 pA lies -112.9 mV to +197.2 mV from ``vcm`` at the three corners and -89.9 mV to +151.2 mV at the crossings, against the 30 mV wanted
     - ``column_tran``, which prints ``cm_300_mv`` and ``top_300_v``; the miss is listed in ``block:study:crossings`` in ``signoff/pending``

The reviewer also worked cases that held. The op-amp rows held at ff with high R and C, ss with low R and C and ff, 1.62 V, 85 C (UGBW at least 21.44 MHz, gain at least 68.0 dB, phase margin at least 64.6 deg, extracted). The column on the schematic drew 53.6 uA to 56.7 uA at ff, 85 C, low R, 1.8 V, kept its offset sigma between 1.67 mV and 2.09 mV and its gain error between -0.20 % and +0.09 % at eight corners and crossings, and read 48.9 dB to 54.8 dB of PSRR at ss, 1.62 V, -40 C. It measured the outputs' common mode in ``opamp_ac`` at -8.4 mV to +28.9 mV from ``vcm`` on the extracted netlist, wider than the 4 mV to 12 mV of the nominal runs in ``doc/column.md``.

Mending cases 34 to 37
----------------------

Cases 34 to 36 were mended on ``3bc998b``, with the cascode diode shortened to 10 um later for case 38, and case 37 was not. Each trial ran ``opamp_ac`` and ``opamp_cm`` with 20 samples at the three corners and the two temperature crossings, most of them on the extracted op-amp, and the common-mode designs also ran ``column_psrr`` with 20 samples at fast_cold on the schematic, its worst corner. The PSRR figure is that worst sample.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Trial
     - Result
     - Kept
   * - sinks of 4 um at L = 1 um (6 fingers a side) copying a two-finger reference, mirror of gain 2
     - common-mode margin 44.6 deg to 63.3 deg extracted, PSRR 42.1 dB
     - no, below 45 deg at tt and at ff, 1.62 V, 85 C
   * - degenerated sense pairs: each half on its own 0.55 uA tail, a 0.42 um x 20 um nfet with its gate on ``vdd`` between the sources
     - margin 84 deg on the schematic, but loop gain 10.4 dB at 1 MHz, PSRR 26.4 dB, the amplify common mode still -21 mV to +134 mV at fast_cold, and the operating point did not converge at slow_hot
     - no
   * - the first trial with sense devices of 2 um x 4 um
     - margin 46 deg to 60 deg, loop gain 1.5 dB lower at 1 MHz, PSRR 40.2 dB
     - no
   * - sinks of 2 um at L = 0.5 um copying a two-finger reference three to one
     - margin 60 deg to 80 deg, PSRR 41.5 dB, but the outputs 27 mV to 35 mV below ``vcm`` in ``opamp_ac``
     - no, for the common mode
   * - the same with sense devices of 4 um x 1 um
     - margin 55 deg to 76 deg, PSRR 40.7 dB, outputs 30 mV below ``vcm``
     - no
   * - sinks of 2 um at L = 0.5 um, 8 fingers a side, over a three-finger reference
     - the schematic's three-finger reference (W = 6 um, nf = 3) stops ngspice at slow_hot with a negative Pclm in its model bin
     - no
   * - sinks of 2 um at L = 0.5 um, 10 fingers a side, over a four-finger reference
     - margin 62.1 deg to 81.4 deg extracted, outputs 3 mV to 4 mV above ``vcm``, PSRR 40.4 dB with the 12 um cascode diode and 41.1 dB with the 10 um one
     - yes

No limit was changed.

Review of the mended op-amp
---------------------------

The mending of cases 34 to 37 went to one fresh reviewer, who got the requirements, the crossings and the change of ``3bc998b``, and worked the corners and crossings with runs on the extracted op-amp and on the column's schematic, on a copy of the project. It reported two faults, both at crossings. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 10 20 18

   * - #
     - Fault
     - Failing case
     - Severity
     - Change
     - Covered by
   * - 38
     - The mended op-amp lowers the column's PSRR by about 4.4 dB
     - ``column_psrr`` on the schematic at ss, 1.62 V, 85 C with low R and C (the crossing ``slow_low_rc``): 39.52 dB in sample 6 and four more samples below 40 dB, where the parent commit ``138195b`` gave 43.94 dB in the same sample. fast_hot_low read 40.12 dB
     - fails a crossing
     - partly mended on `29ec201`: the PMOS cascode diode is 10 um long instead of 12 um. On samples 1 to 6 at that crossing the 12 um diode gave 39.52 dB to 41.00 dB, 8 um 41.82 dB to 42.98 dB and 10 um 40.83 dB to 42.00 dB, and the common-mode feedback of ``138195b`` with the 12 um diode 41.03 dB to 42.08 dB. A 4 um x 4 um pfet of two fingers from the cascode gate line to ``vdd`` made it worse (38.34 dB to 39.51 dB). The 10 um diode keeps the cold crossing's UGBW at 21.9 MHz or more. With 20 samples the crossings now read 40.83 dB to 50.38 dB, 40.83 dB at slow_low_rc (`29ec201`, 20 samples)
     - ``make crossings``, which runs ``column_psrr`` at every crossing (``doc/crossings.md``), and the ``column_psrr`` row at the three corners
   * - 39
     - The column's current at the hot crossing with the low resistor has almost no margin
     - ``column_supply`` on the schematic at 1.8 V: 59.82 uA at ss, 85 C, low R and C (sample 8) with the fixed seeds, and with ``--seed 2`` 62.97 uA, 7 of 40 samples over 60 uA at that crossing and at ff, 85 C, low R and C. The op-amp alone draws 52.5 uA to 55.6 uA at ff, 1.62 V, 85 C, and the second output of the common-mode mirror adds about 1.6 uA there
     - fails a crossing
     - not mended, since the mirror's gain of 2 holds the common-mode loop's margin (without it 47.2 deg at tt in a trial) and the bias current is set by the constant-gm core. On the schematic of ``29ec201`` the three hot crossings with the low resistor (ss or ff, 85 C, 1.8 V) read 55.4 uA to 59.7 uA with the fixed seeds. On the extracted column, ``column_current`` fails the 60 uA row at ff, 1.8 V, 85 C with low R and C with the fixed seeds
     - ``make crossings``, which runs ``column_supply`` at every crossing; listed in ``block:study:crossings`` in ``signoff/pending``

The reviewer also found that the crossing study ran neither ``column_psrr`` nor ``column_supply``, which ``signoff/pending`` asked for, and both now run in it. It worked cases that held: at the four crossings of ``signoff/crossings.toml`` the extracted op-amp kept at least 71.92 dB, 22.41 MHz and 66.41 deg, and its common-mode loop at least 62.08 deg (all on ``3bc998b``). It checked ``opamp_cm`` on fast_hot_low sample 7 against the voltage-injection and current-injection gains printed alone (8.41 MHz and 67.2 deg, against 7.71 MHz and 74.5 deg from the voltage injection alone), and ``column_psrr`` at ff, 1.98 V, -40 C with high R and C read at least 43.78 dB.

Review of the column layout plan
--------------------------------

The plan gained a section on the column's layout, measured CI times and a tile with one op-amp in every column, and one fresh reviewer worked it against the extracted primitives and op-amp of ``c54c142``. Its four faults are the shared review's findings 17 to 20, numbered 40 to 43 here. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 10 20 18

   * - #
     - Fault
     - Failing case
     - Severity
     - Change
     - Covered by
   * - 40
     - The autozero switches bridge C2 after layout
     - each autozero gate joins a virtual ground to the opposite output. The extracted ``mos_nfet_tail`` carries 1.45 fF and ``mos_pfet_wide`` 4.41 fF from drain to source (0.09 fF to 0.15 fF per um of width), so two 26 um devices put about 5 fF to 8 fF across a 0.28 pF C2 and take the gain 1.7 % to 2.7 % low
     - blocks ``sc_gain_error`` on the extracted column
     - each autozero switch is a T-switch whose middle node a small gate holds at ``vcm`` while ``az`` is low. The halves are 26 um each, not the 52 um the plan asked for (case 44)
     - the four column rows on the schematic with the T-switches (this release); ``sc_gain_error`` on the extracted column and the coupling script's ratio lines (``make coupling``), both missed and open (cases 51 and 53)
   * - 41
     - A raw 0.5 fF limit on every virtual-ground pair fails a perfect column or hides case 40
     - in the extracted ``cap_array_ref`` a top plate couples to its own bottom plate by 7.23 fF (C1) and 3.61 fF (C2), which are the designed ``inn`` to ``rst`` and ``inn`` to ``outp`` pairs, and leaving them out hides the 5 fF of case 40
     - blocks CI, or lets the gain row fail with no diagnosis
     - the coupling script holds the part that breaks the 2:1 ratio, \|C(``inn``, ``outp``) - C(``inn``, ``rst``) / 2\|, and every cross pair below 0.5 fF, and fails on a missing net or an unread line
     - ``tests/test_coupling.py``: a value just past each limit, the largest cross pair in both orders, and a missing, a garbled and a short netlist
   * - 42
     - The 1.8 fF sum on a floating plate reads the wrong capacitances
     - ``az`` is at ``vdd`` with its ripple when C_rst's plate starts to float and at 0 V when it is read, about 70 uV of output error per fF, and it was not in the list. The 1 um crowbar and the 0.5 um ``shr`` pfet put about 0.44 fF of junction and overlap on the plate, which the netlist carries as device parameters, so 1.7 fF of wiring passed while the plate carried 2.1 fF
     - the check passes layouts that break the PSRR budget
     - ``az`` and every net that is high at a plate's sampling edge are summed, and device capacitance is counted by an AC run of the extracted column
     - ``rules/coupling.py``, which drives every high net and counts the devices; its sum onto ``rst`` agrees within 1 % with a hand sum of the extracted wiring, the PMOS drain junctions and the gate overlaps (``tests/test_coupling.py``)
   * - 43
     - A shared ``vcm`` in the tile multiplies the common-mode kick by 16
     - one column's feedback moves ``vcm`` by about 15 uV between ``shr`` and ``shs`` at fast_cold. Sixteen columns in phase on one 1 pF give about 240 uV and 480 uV at the output, 38.4 dB from this path alone, while 16 pF on the 450 kohm divider settles in 7.2 us and brings back finding 16
     - blocks ``column_psrr`` in the tile
     - every strip keeps its own 1 pF of ``vcm`` decoupling (the strip of this release has 22 um x 22 um), and the tile's shared divider has 1/16 of the resistance
     - the tile's PSRR bench with all 16 columns reading one row, which belongs to the next release (``release:tile16``)

Cases from the strip
--------------------

This case was found while drawing the strip, by runs of the column's schematic, and not by a reviewer. It changes the plan's switch sizes, so it went to the review below.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 10 20 18

   * - #
     - Fault
     - Failing case
     - Severity
     - Change
     - Covered by
   * - 44
     - T-switch halves twice as wide cost the PSRR row
     - with halves of 52 um (8 fingers of 6.5 um), ``column_psrr`` on the schematic read 38.46 dB at fast_cold sample 11 and 10 of 60 samples below 40 dB (``signoff run`` on a copy of ``dd7e730`` with the T-switches). On that sample, a quiet gate line for the nfets gave 41.14 dB, quiet wells for the pfets 41.09 dB, 26 um pfets 39.94 dB, 39 um nfets 41.41 dB, 26 um nfets 44.80 dB and 26 um halves of both 45.16 dB. The wide nfets carry the ripple of ``az`` into the switch and the wide pfets that of ``vdd`` through their wells, both onto the top plates while C_rst and C_sig sample
     - blocks ``column_psrr``
     - halves of 26 um, as wide as the single gate they replace. The series resistance then doubles, so the autozero must still settle at ss, 1.62 V, -40 C. With 26 um halves the worst samples were 46.45 dB, 50.22 dB and 42.16 dB at the three corners, the offset's sigma 2.19 mV, 2.33 mV and 2.29 mV, the gain error -0.142 % to +0.127 % and the current at most 44.42 uA (``signoff run --only spec`` on the same copy, 20 samples)
     - the ``column_psrr`` row at the three corners. At ss, 1.62 V, -40 C ``signoff sim`` of ``column_tran`` with 20 samples read at most 1.23 uV across the autozero switches as ``shs`` opened at 300 pA (``az_left_300_uv``), a gain error of -0.225 % to +0.084 % and an offset sigma of 2.25 mV on the column schematic of that copy, so the autozero settles there. On the strip's schematic of ``7eeca49`` the same run read at most 1.87 uV at 300 pA, with sample 6 failing for the reason of case 49 A CI test at that crossing is open in ``block:study:crossings``

Review of the T-switch and the strip
------------------------------------

The T-switch of case 40 with the halves of case 44, and the strip with its split array, its met5 lines across the array and its ``vdd`` in two pieces, went to one fresh reviewer, who got the requirements and the change. It ran ``column_tran`` and ``column_supply`` on the schematic at the three corners and at ss, 1.62 V, -40 C with 20 samples, extracted the strip as it was drawn on ``a8a0ee5``, and ran a copy of the column in which the extracted strip replaced its schematic over the schematic op-amp, deleting single capacitors from one sample's deck to find causes. It reported five faults, four of them in the strip's wiring, which only show once the column runs extracted. The rows below say what was mended. The extracted figures come from Magic's extraction of the flattened strip, wiring only, before the column is laid out. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 10 20 18

   * - #
     - Fault
     - Failing case
     - Severity
     - Change
     - Covered by
   * - 45
     - The column line's trunk runs beside the photodiode's
     - in the upper part ``col`` and ``pd`` ran 0.36 um apart for about 42 um, 4.56 fF. When ``sel`` lifts ``col`` from 0 to 0.86 V, ``pd`` jumps 93 mV, above the transfer gate's channel, and most of the charge stays on ``pd``: ``fd_300_mv`` read 29.3 mV at tt sample 1 against 247 mV on the schematic, and at fast_cold samples 1 and 2 ``column_figures`` gave no value
     - blocks ``sc_gain_error`` and ``column_offset`` on the extracted column
     - mended: a block can keep empty trunk places beside chosen nets, and the strip keeps two beside ``col``, ``vcm``, ``inn`` and ``inp`` and one beside ``pd``, the floating diffusion and the plates. C(``col``, ``pd``) is now 0.08 fF
     - the strip's extraction, and ``column_tran`` on the extracted column in ``signoff run signoff/column.toml``
   * - 46
     - The bottom-plate lines of C_rst and C_sig couple inside the array
     - C(``rst``, ``sig``) was 19.3 fF, 18.46 fF of it inside ``cap_array_split``, whose A and B lines run side by side under the units. ``sig`` is driven to the signal level while ``rst`` floats, and deleting that capacitor moved the gain error of tt sample 1 from -5.22 % to -2.04 %, about 0.165 % per fF. The plan's layout table has no row for this pair
     - blocks ``sc_gain_error`` on the extracted column
     - partly mended: the array can draw a vss shield on met2 between neighbouring groups' lines (``shields=True``, names ending in ``_sh``), and the column uses ``cap_array_u8_a4b4c2d2_c2_r1_s1p5_dcd_sh``. In the extracted array bot_a to bot_b fell to 5.05 fF and the other pairs of different groups to 1.50 fF to 2.03 fF, what is left coming from each line passing under other groups' units. By the reviewer's 0.165 % per fF that is about 0.8 % of gain, which leaves little of the 1 % row
     - ``cap_array_split_shielded`` in ``signoff/primitives.toml`` and its extraction; the gain row on the extracted column, which misses by what is left (case 51)
   * - 47
     - The outputs' trunks ran beside the virtual grounds' in the autozero part
     - ``outp`` at x = -3.50 um beside ``inn`` at -4.20 um and ``outn`` beside ``inp``, 0.36 um apart for 49 um: \|C(``inn``, ``outp``) - C(``inn``, ``rst``) / 2\| = 5.36 fF against 0.5 fF, worth 1.9 % of gain at tt sample 1, which is the bridge across C2 that the T-switch was meant to remove. The cross pairs ``inn`` to ``sig``, ``inp`` to ``rst`` and ``inp`` to ``outp`` were 0.74 fF to 0.78 fF, from met5 lines over other groups' units
     - blocks ``sc_gain_error`` on the extracted column
     - mended: the halves on the virtual grounds stand in the autozero part's top band and those on the outputs in its bottom band, the outputs' trunks are fixed at 2.1 um either side of the axis, and the top plates' met5 lines run over the array's side strips, where they cross no other group's unit. The two ratio parts are now 0.20 fF and 0.19 fF, and the six cross pairs 0.07 fF to 0.35 fF
     - the strip's extraction and ``make coupling`` on the extracted column
   * - 48
     - ``vcm`` picks up ``vdd`` ripple in the strip
     - ``vcm``'s trunk ran between ``az`` and ``az_b`` in the autozero part and between ``vdd`` and ``col`` in the upper part: 5.22 fF from ``az``, 5.21 fF from ``vdd``, 4.67 fF from ``az_b`` and 7.95 fF from ``col``. ``column_psrr`` on the extracted strip at fast_cold read 36.97 dB to 38.28 dB with 12 samples, and ``col`` kicked ``vcm`` by -292 uV between the samples at tt
     - blocks ``column_psrr`` and ``vcm_step_ok`` on the extracted column
     - partly mended with the kept places of case 45: ``az`` 0.71 fF, ``col`` 0.37 fF, ``az_b`` below Magic's threshold, ``vdd`` 3.37 fF, and the met5 line of ``vcm`` no longer crosses the autozero part. With 20 samples at fast_cold on the extracted strip of ``243fcf3`` (before the shields and that last change) ``column_psrr`` read 39.01 dB to 40.89 dB, 13 samples below 40 dB, and ``vcm`` moved 78 uV to 85 uV between the samples in the ripple runs, against at most 18 uV on the schematic. Not mended: where the remaining ``vdd`` coupling sits was not found
     - ``column_psrr`` on the extracted column, which misses (case 50)
   * - 49
     - The 0.5 um ``shs`` gate does not pass the signal level at the cold crossing
     - ss, 1.62 V, -40 C, sample 6 of the strip's schematic: the ``shs`` nfet's threshold is 1.089 V against 0.966 V of gate drive at ``col`` = 0.654 V and the pfet is off, so ``sig`` is still 10.0 mV from ``col`` when ``shs`` opens. The offset's sigma reads 6.05 mV (limit 3 mV) and the gain error +1.80 % (limit 1 %). The flat schematic before the strip passed that crossing, because the same seeds then drew another die
     - fails a crossing
     - not mended, since a wider or longer-held sampling gate changes the charge budget of the gain-error table. Listed in ``block:study:crossings``
     - ``column_tran`` at ss, 1.62 V, -40 C (``make crossings``), and the CI test at that crossing that ``block:study:crossings`` lists

The reviewer also worked cases that held. At ss, 1.62 V, -40 C the autozero settled in 19 of 20 samples with at most 2.02 uV across the switches, and the loop did not ring: the ``shs`` kick of -6.85 mV was -25 uV after 500 ns and -0.5 uV after 1 us. At the three corners the offset's sigma was 1.72 mV to 1.98 mV and the gain error -0.118 % to +0.154 %, so the charge of the T-switch halves and the hold gates does not hurt the rows. When ``az`` opens ``vcm`` drops 22 mV at the cold crossing and is back by step 13.5. ``column_supply`` read 37.3 uA to 45.2 uA.

Cases from the extracted column
-------------------------------

These cases were found when the strip and the op-amp were joined into the cell ``column`` and its rows were run on the extracted netlist, by signoff's runs and by trials outside CI on copies of one sample's deck, and not by a reviewer. The layout follows the plan's column layout section, so none of them changes the architecture. The trials in cases 50 and 51 ran ``column_psrr`` or ``column_tran`` at tt sample 17 with one ngspice thread, on a copy of signoff's deck and of the extracted netlist, edited as the row says. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 10 20 18

   * - #
     - Fault
     - Failing case
     - Severity
     - Change
     - Covered by
   * - 50
     - The column's supply rejection falls below the row after extraction
     - ``column_psrr`` on the extracted column of ``fbda913`` read 30.74 dB at worst (fast_cold sample 11), 31.70 dB to 33.21 dB at tt and 33.46 dB to 35.28 dB at slow_hot, against 48.02 dB, 51.82 dB and 43.20 dB at worst on the schematic. At tt sample 17 the error was 1040.6 uV, and ``vcm`` moved 99.8 uV between the samples, against 12.5 uV at most on the schematic. On the layout of ``121545e`` (case 52 mended) the error there was 777.1 uV. With every extracted capacitor deleted it was 216.6 uV, so the devices as extracted are not the cause, and zeroing the junction areas of every transistor moved it by at most 41 uV. Adding groups of the extracted capacitors back alone, the error rose to 833.0 uV with those on ``vbn`` (30.4 fF to ``vdd`` and 31.9 fF to the core's PMOS gate line, which follows ``vdd``), 484.4 uV with the strip's to ``vdd``, 406.1 uV with the strip's on ``vcm``, 398.7 uV with those on C_rst's and C_sig's column-side plates and 331.0 uV with those on ``inn``, ``inp``, ``outp`` and ``outn``
     - blocks ``column_psrr``
     - not mended. Attempt 1, in the design: the op-amp's ``vdd`` trunk ran 20 um beside the ``inn`` extension, and a side ``vdd`` line ran along an ``inn`` lane and 5.5 um from the array (case 52). With both moved the error at tt sample 17 fell to 777.1 uV (34.2 dB). Attempt 2, a trial with ideal capacitors: 1 pF from each of the PMOS bias lines (``vbpf``, ``vbp``, ``vbpc``) to ``vdd``, 1 pF from ``vbnc`` and 2 pF from ``vbn`` to ``vss`` gave 742.2 uV, 803.3 uV, 1038.5 uV, 746.4 uV and 591.0 uV alone, and 667.0 uV together. Attempt 3, a trial: 10 pF from ``vbn`` to ``vss`` gave 561.1 uV (5 pF 517.6 uV), and with 2 pF more on ``vcm`` 446.8 uV (39.0 dB), still short of the 400 uV that 40 dB allows, at tt and with ideal parts. The paths that remain are the op-amp's own wiring on ``vbn`` and the strip's wiring from ``vdd`` onto the plates and ``vcm``, and mending them means drawing the op-amp's bias lanes and the strip's upper part again
     - ``column_psrr`` in ``signoff run signoff/column.toml``, listed in ``signoff/pending``
   * - 51
     - The gain falls 1.2 % to 1.8 % low after extraction
     - ``sc_gain_error`` on the extracted column of ``fbda913`` read -1.803 % at worst (fast_cold sample 11) and -1.2331 % at best, every one of the 60 samples outside 1 %, against -0.118 % to +0.154 % on the schematic. At tt sample 17 on the later layout the error was -1.379 %. Deleting the extracted capacitors between C_rst's and C_sig's column-side plates (5.87 fF, 5.05 fF of it inside the array, where each plate's line passes under the other group's units) gave -0.406 %, and deleting every capacitor among ``inn``, ``inp``, ``outp``, ``outn`` and the two plates gave -0.084 %. ``sig`` is driven to the signal level while C_rst's plate floats, so the coupling takes about C(``rst``, ``sig``) / C1 = 1.1 % of the signal. The rest is the ratio parts of case 53
     - blocks ``sc_gain_error``
     - not mended. It needs the array's bottom-plate lines to leave their units without passing under another group's units, for example under the dummy strips at the array's sides, which is a change of the kit's array and of every array cell. The review of the strip (case 46) had estimated 0.8 %
     - ``sc_gain_error`` in ``signoff run signoff/column.toml``, listed in ``signoff/pending``
   * - 52
     - The column's ``vdd`` ran beside ``inn``
     - the first column layout took the op-amp's ``vdd`` trunk up into the junction 1.06 um from the ``inn`` extension, and the side line that joins the strip's upper ``vdd`` piece ran its met5 jog along an ``inn`` lane in the op-amp and then 5.5 um from the array. ``vdd`` to ``inn`` was 4.15 fF against 0.98 fF to ``inp``, and Magic's extraction of the side line alone gave it 1.28 fF to ``inn``, 0.73 fF of it along the array
     - mended: the op-amp's ``vdd`` trunk stays inside the op-amp, and the side line runs 17.5 um left of the strip and joins that trunk by met5 at 97 um, over the gap between the folding sources and the input pair, where no met3 lane and no device lies under it. ``vdd`` to ``inn`` is 1.41 fF, against 1.17 fF in the strip and the op-amp extracted alone
     - the coupling script's sums, and ``column_psrr``
   * - 53
     - The column misses four of the five coupling limits
     - ``rules/coupling.py`` on the extracted column of ``121545e`` (tt, az high and the sampling switches open): the ratio parts are 0.6318 fF on ``inn`` and 1.2721 fF on ``inp`` (limit 0.5 fF), the wiring alone giving C(``inp``, ``outn``) 5.014 fF against C(``inp``, ``sig``) / 2 = 3.742 fF. The ``inp`` extension runs 47 um up through the op-amp, crossing the ``outn`` lanes, and the ``inn`` one 21 um. The high nets put 4.1492 fF onto C_rst's plate and 3.4318 fF onto C_sig's (limit 1.8 fF), ``vdd`` 2.86 fF and 2.59 fF of it with the PMOS drain junctions, and the inverted ``shr``, ``shs`` and ``amp`` lines the rest. The largest cross pair, ``inn`` to ``sig``, is 0.3378 fF and passes
     - blocks ``sc_gain_error`` and ``column_psrr``
     - not mended, for the reasons of cases 50 and 51. Each figure is listed in ``signoff/pending`` under ``block:cell:column``, which the script reads, so a figure that comes within its limit fails until its row goes
     - ``make coupling`` inside ``make check``
