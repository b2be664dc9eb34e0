Design review
=============

The plan in "abode-spread architecture" was checked by a design review before any design work, and its findings R1 to R12 are listed in "Design review of the architecture". The table below gives each finding with the test or run in this project that covers it. The project so far has the layout of dca_cell_u16, the onecell bench (benches/onecell.sp) with its post script and pytest cases, the cmim_spacing fault, and CI, which runs the onecell bench on the extracted cell at tt, ss and ff with ``signoff sim`` and then ``signoff run`` on every configuration. Where a finding needs a part that does not exist yet, its row says so.

Findings R1 to R12
------------------

.. list-table::
   :header-rows: 1
   :widths: 8 31 8 29 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A cells bench that probes each cell alone reads its own step minus the slowing caused by the bank of cell n-1 (137 ps at tt). The period jitter reads the own step plus the slowing it causes in cell n+1 (156 ps). The two peak rows then have no common sizing.
     - high
     - The cells bench flips cells whose neighbours hold (pattern 0011) and probes from cell n's input to cell n+1's output. The onecell bench has a driving and a loading cell.
     - The onecell bench places the peak cell between a driving and a loading cell. No test yet for peak_dd against peak_dd_edges. The cells bench and the modulation bench are not written.
   * - R2
     - Centred at 99 ps at tt, the study's resistor stage reads 141.7 ps at ss, above the 140 ps limit. With real loads its ss/ff spread is 2.03 to 2.07, above the window's factor of 2, and the passives span 1.54 rather than the 1.8 the plan assumed.
     - high
     - The step is characterised between real neighbours, its ss/ff spread is held to 1.85, it is centred at √(step_ss · step_ff) = 99 ps, and the passive share is reported with every sizing. Case 1 of the second review below moves the centring to slow-cold.
     - No test yet. abode char and the cells bench are not written, so neither the spread study nor the peak_dd rows at ss and ff exist.
   * - R3
     - At 1.08 V the resistor stage is slower cold than hot (162 ps at -40 °C against 146 ps at 125 °C, ss, wcs), so the locked ss corner is not the slowest case for the step.
     - high
     - The locked ss corner stays the kit's slow library corner. Slow and cold is run as a crossing with every sizing and reported beside the ss/ff spread. A miss there becomes a new corner or is listed.
     - No run yet. The crossing runs are not done and stay on the pending list. Case 1 below reads slow-cold for one cell only.
   * - R4
     - In a checkerboard the Johnson turn feeds cell 32 its own bit, so cell 32 is never seen in both states and its row passes on a wrong figure.
     - medium
     - The pattern starts from 0011, the counter starts one period before its top bit changes, and a cell not seen in both states gets dD = 0 and fails on its figure.
     - No test yet. The cells bench and its test case with one cell held are not written.
   * - R5
     - The 69-period modulation run took 15 minutes at the first measured rate, so CI needed 111 CPU minutes (56 minutes on 2 cores) before extraction.
     - medium
     - The rate was measured again on an rppd-cell array (9 minutes a run before extraction). Benches use one warm-up period and 2N + 1 measured periods, the flop is small, and an extracted run is timed as soon as the array exists.
     - No run yet. The array is not drawn, so there is no timed extracted run.
   * - R6
     - With real loads the chain takes 7 to 10 ns at the slow corner. The turn flop then had 0.2 ns to capture the new Q_1, and a miss shortens Tm to 62 periods.
     - medium
     - A local divide-by-2N controller is clocked beside cell N, so no signal crosses the chain within one period. The modulation post script voids a run whose period jitter does not change sign after exactly N periods.
     - No test yet. The modulation bench is not written.
   * - R7
     - With the RC-extracted netlist at twice the schematic's cost, CI takes 84 minutes on 2 cores and a single run exceeds signoff's 30-minute run limit.
     - medium
     - CI targets 60 minutes on 2 cores and 25 on 8, with at most 10 CPU minutes a modulation run. The budget in "abode-spread architecture, CI time" is rebuilt from the first extracted run.
     - No test of the budget yet. CI runs three onecell runs and one planted fault, and each closing note gives the CI time. The array and the modulation bench are not written.
   * - R8
     - After the operating point the lower plate of an off bank sits at 0 V, and the first edge drives it below ground through the switch. That edge is 24 % slow at tt (111 ps against 88 ps), so cells that start at Q = 0 read a quarter low.
     - high
     - Every bench discards one warm-up period, and its post script voids the run unless the Q = 0 delay agrees within 1 ps on two edges. The datasheet states how the first period after a clock stop behaves.
     - The onecell post script voids a run when the Q = 0 delay differs by more than 1 ps on the two edges after the warm-up period, with pytest cases just inside and just past 1 ps in tests/test_onecell.py. On the extracted cell the two edges differ by 0.12, 0.34 and 0.05 ps at tt, ss and ff (``signoff sim signoff/dca.toml onecell --corner tt,ss,ff``). The datasheet is not written yet.
   * - R9
     - Under a layout fault signoff reaches only nets labelled in the top cell, so ``.ic`` on nodes inside cells is dropped. With q16_wire_cut, cell 16's floating ``d`` settles near 0.6·VDD and loads one fixed value, which a one-shift bench cannot tell from a working cell.
     - medium
     - Every chain net and state net is labelled in the top cell, ``.ic`` is set only on those, and each cell must load both a 0 and a 1.
     - No test yet. The array layout, the cells bench and the q16_wire_cut fault entries are not written.
   * - R10
     - The resistor was budgeted as 100 ps / (0.69 × 34.7 fF) = 4.2 kΩ, which ignores the transistor share. The study's 0.5 × 6 um rppd is 3.2 kΩ, and a step near 100 ps with real loads needs about 1.4 kΩ.
     - medium
     - The resistor comes from the fitted model with real loads.
     - No test yet. abode size dca and its tests against a second simulation are not written.
   * - R11
     - With a fixed switch the step bows up to 0.04 above k/16 at k = 8, more than the 0.03 linearity budget.
     - low
     - The unit count or unit size is trimmed per variant, and the bow is budgeted at 0.03.
     - No test yet. The cells bench and its profile_error rows are not written.
   * - R12
     - From ``signoff help spec`` it was read that ``signoff sim`` takes one bench and no seed.
     - rejected
     - No change, because ``signoff sim --help`` lists several benches and ``--seed``.
     - None needed.

Second review
-------------

A second review of the plan raised the case below without simulating it. It was run here on the neighbour study of "abode-spread architecture, Corner study", which places one cell between a driving and a loading cell and takes the step from the driving cell's output to the loading cell's output.

.. list-table::
   :header-rows: 1
   :widths: 6 30 39 25

   * - Case
     - Failing case
     - What the simulation showed
     - Status
   * - 1
     - The plan centres √(step_ss · step_ff) at 99 ps, but slow-cold is slower than ss. Scaling the best studied cell (ss 160, ff 91, slow-cold 174 ps) by 99/120.7 gives slow-cold 143 ps, above the 140 ps limit, while the three locked corners pass. The suggested fix centres √(step_sc · step_ff) at 99 ps and limits the slow-cold/ff spread to 1.92.
     - The cell gives the study's figures. Centred as planned (rl 15.781 um) it reads 144.1 ps at slow-cold, so the case holds, 1 ps worse than its estimate. Centred on slow-cold and ff (rl 15.062 um) it spans 70.9 to 139.0 ps and fits with about 1 ps to spare at each end. Shortening the resistor raises the slow-cold/ff spread from 1.90 to 1.96, because the transistor share of the step does not scale, so the spread must be read at the centred resistor.
     - Open. The step study that would apply the fix is not built yet. The rule (centre √(step_sc · step_ff) at 99 ps and read the spread on the centred cell) stands in the pending rows of abode char and of the crossing runs until the study applies it.

The rising step of the cell is given below in ps, at the study's 20 ps print step.

.. list-table::
   :header-rows: 1
   :widths: 12 20 9 9 9 10 9 12

   * - rl
     - centring
     - tt
     - ss
     - ff
     - slow-cold
     - ss/ff
     - slow-cold/ff
   * - 20 um
     - as in the study
     - 120.5
     - 159.7
     - 91.4
     - 174.0
     - 1.75
     - 1.90
   * - 15.781 um
     - √(ss · ff) = 99.1
     - 98.6
     - 131.6
     - 74.6
     - 144.1
     - 1.76
     - 1.93
   * - 15.062 um
     - √(sc · ff) = 99.3
     - 94.6
     - 126.9
     - 70.9
     - 139.0
     - 1.79
     - 1.96

The falling step at slow-cold is 140.2 ps in the last row. With a 5 ps print step the ff figures of the last two rows move by 0.3 and 0.5 ps, and every other rising figure by 0.1 ps or less. The resistor was found by bisection (rl 14, 17, 15.5, 16.25, 15.875, 15.688 and 15.781 um for ss and ff, then 14.5, 15.25, 14.875 and 15.062 um for slow-cold and ff). Each run used two workers and one ngspice thread. The rows above came from these commands, with the kit's PDK_ROOT set and WORK pointing to a scratch folder:

.. code-block:: sh

   PDK=ihp-sg13g2 ./run_neighbours.py '{"best": {"k": 16, "series": true, "sw": "4u", "rl": "20u", "wn1": "2u", "wp1": "4u", "wn2": "4u", "wp2": "8u"}}'
   PDK=ihp-sg13g2 ./run_neighbours.py '{"rl15p781": {"k": 16, "series": true, "sw": "4u", "rl": "15.781u", "wn1": "2u", "wp1": "4u", "wn2": "4u", "wp2": "8u"}}'
   PDK=ihp-sg13g2 ./run_neighbours.py '{"rl15p062": {"k": 16, "series": true, "sw": "4u", "rl": "15.062u", "wn1": "2u", "wp1": "4u", "wn2": "4u", "wp2": "8u"}}'
