Design review
=============

The design under review is the delay-cell array of "abode-spread architecture", as far as this project has built it. Its delay cell has 16 variants, ``dca_cell_u01`` to ``dca_cell_u16``, sized by ``abode size dca`` ("Sizing the variants"). The peak cell ``dca_cell_u16`` was chosen in "Step study", and the flop ``dca_flop`` holds each cell's state bit. The findings also cover ``abode char``, the onecell and clear benches (the onecell template abode/templates/onecell.sp.j2 and benches/clear.sp) with their post scripts and pytest cases, the onecell bench on every variant, the crossing corners in signoff/crossings.toml, the cmim_spacing and landed_clear faults, and CI. CI runs the onecell and clear benches on the extracted peak cell and the onecell bench on every extracted variant at tt, ss and ff with ``signoff sim``, and then ``signoff run signoff/dca.toml``.

The plan was checked by a design review before any design work. Its record, "Design review of the architecture", lists the findings R1 to R12. The findings S1 to S8 of the same record came from a second review, the first extracted cell, a review of the degenerated restoring stage and an array trial. T1 to T5 are in its section "Review of the plan after the sized variants". For each finding, the tables below give you its failing case, severity and fix, and the test or run of this project that covers it. Where that part does not exist yet, the row says so.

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
     - The cells bench flips cells whose neighbours hold (pattern 0011, which finding T1 moves to 1001) and probes from cell n's input to cell n+1's output. The onecell bench has a driving and a loading cell.
     - The onecell bench places the peak cell between a driving and a loading cell, and the stage deck of ``abode char`` places the stage between the previous cell's inverter 2 and the next cell's inverter 1 and flop clock. The cells bench probes from c_n-1 to c_n+1 (benches/cells_post.py, with the hand calculation ``tests/test_cells_post.py::test_steps_by_hand_on_a_waveform_written_by_ngspice``). peak_dd against peak_dd_edges: not built yet (modulation bench).
   * - R2
     - Centred at 99 ps at tt, the study's resistor stage reads 141.7 ps at ss, above the 140 ps limit. With real loads its ss/ff spread is 2.03 to 2.07, above the window's factor of 2, and the passives span 1.54 rather than the 1.8 the plan assumed.
     - high
     - The step is characterised between real neighbours, its ss/ff spread is held to 1.85, it is centred at √(step_ss · step_ff) = 99 ps, and the passive share is reported with every sizing. Case 1 of the second review below moves the centring to slow-cold.
     - The step study reads the spread on the centred, extracted cell and gives the passive share at every corner ("Step study, The chosen cell"). ``abode char`` characterises the stage between real neighbours. The peak_dd rows at ss and ff: not built yet (cells bench).
   * - R3
     - At 1.08 V the resistor stage is slower cold than hot (162 ps at -40 °C against 146 ps at 125 °C, ss, wcs), so the locked ss corner is not the slowest case for the step.
     - high
     - The locked ss corner stays the kit's slow library corner. Slow and cold is run as a crossing with every sizing and reported beside the ss/ff spread. A miss there becomes a new corner or is listed.
     - ``make crossings`` runs the chosen cell at slow-cold, fast-hot and the two passive crossings (signoff/crossings.toml). Slow-cold is the slowest case of the chosen cell ("Step study, The chosen cell") and is kept as a corner there. The crossings of the array: not built yet, so the pending row stays.
   * - R4
     - In a checkerboard the Johnson turn feeds cell 32 its own bit, so cell 32 is never seen in both states and its row passes on a wrong figure.
     - medium
     - The pattern starts from 0011, the counter starts one period before its top bit changes, and a cell not seen in both states gets dD = 0 and fails on its figure. Finding T1 below moves the start to 1001, and T2 voids a run in which a cell is not seen in both states.
     - ``tests/test_cells_post.py::test_a_cell_seen_in_one_state_voids_the_run`` (cells 1, 2 and 4 of a 4-cell waveform) and ``test_an_end_cell_that_never_flips_voids_the_run_although_its_error_would_pass``.
   * - R5
     - The 69-period modulation run took 15 minutes at the first measured rate, so CI needed 111 CPU minutes (56 minutes on 2 cores) before extraction.
     - medium
     - The rate was measured again on an rppd-cell array (9 minutes a run before extraction). Benches use one warm-up period and 2N + 1 measured periods, the flop is small, and an extracted run is timed as soon as the array exists.
     - A 150 ns trial of the extracted array at tt gives the rate, and the controller bench runs the extracted array at tt and ss (``make controller``). The README's CI time section gives both. The benches still to come do not fit CI yet.
   * - R6
     - With real loads the chain takes 7 to 10 ns at the slow corner. The turn flop then had 0.2 ns to capture the new Q_1, and a miss shortens Tm to 62 periods.
     - medium
     - A local divide-by-2N controller is clocked beside cell N, so no signal crosses the chain within one period. The modulation post script voids a run whose period jitter does not change sign after exactly N periods.
     - ``abode spectrum`` refuses edges whose period jitter does not change sign after exactly N periods, with pytest cases at N - 1, N and N + 1 (``tests/test_spectrum.py::test_sign_change_after_exactly_n_periods``). The modulation bench that will feed it is not written.
   * - R7
     - With the RC-extracted netlist at twice the schematic's cost, CI takes 84 minutes on 2 cores and a single run exceeds signoff's 30-minute run limit.
     - medium
     - CI targets 60 minutes on 2 cores and 25 on 8, with at most 10 CPU minutes a modulation run. The budget in "abode-spread architecture, CI time" is rebuilt from the first extracted run.
     - No test of the budget yet. Each closing note gives the CI time, and the README's CI time section gives the measured rate of the extracted array. The modulation bench is not written.
   * - R8
     - After the operating point the lower plate of an off bank sits at 0 V, and the first edge drives it below ground through the switch. That edge is 24 % slow at tt (111 ps against 88 ps), so cells that start at Q = 0 read a quarter low.
     - high
     - Every bench discards one warm-up period, and its post script voids the run unless the Q = 0 delay agrees within 1 ps on two edges. The datasheet states how the first period after a clock stop behaves.
     - The onecell post script makes this check on the two edges after the warm-up period, with pytest cases just inside and just past the limit in tests/test_onecell.py. On the extracted cell of the step study the two edges differ by 0.13, 0.27 and 0.08 ps at tt, ss and ff (``make onecell`` in .ci/run on commit 55cdf85). The datasheet is not written yet.
   * - R9
     - Under a layout fault signoff reaches only nets labelled in the top cell, so ``.ic`` on nodes inside cells is dropped. With q16_wire_cut, cell 16's floating ``d`` settles near 0.6·VDD and loads one fixed value, which a one-shift bench cannot tell from a working cell.
     - medium
     - Every chain net and state net is labelled in the top cell, ``.ic`` is set only on those, and each cell must load both a 0 and a 1.
     - The top cell labels every chain net and state net, and the q16_wire_cut fault must fail LVS of ``dca`` in ``signoff run``. The cells bench sets ``.ic`` on labelled nets only, and its post script voids a run in which a cell was not seen in both states. The fault's second entry, on the profile row, is in signoff/cells.toml and has not been run.
   * - R10
     - The resistor was budgeted as 100 ps / (0.69 × 34.7 fF) = 4.2 kΩ, which ignores the transistor share. The study's 0.5 × 6 um rppd is 3.2 kΩ, and a step near 100 ps with real loads needs about 1.4 kΩ.
     - medium
     - The resistor comes from the fitted model with real loads.
     - ``abode size dca`` sets every variant's resistor from the fitted model with real loads, scaled to the extracted peak cell and corrected by the extracted variants ("Sizing the variants, How the solver works"). A pytest case compares the solver's model for u05 with a fresh ngspice run at tt and sf, within the tolerance given in "Sizing the variants, Checks of the model".
   * - R11
     - With a fixed switch the step bows up to 0.04 above k/16 at k = 8, more than the 0.03 linearity budget.
     - low
     - The unit count or unit size is trimmed per variant, and the bow is budgeted at 0.03.
     - The 16 variants trim their resistors on the extracted steps, and each variant between neighbours of its own kind stays inside the bow budget at tt, ss, ff and slow-cold ("Sizing the variants, Measured profile", clean clone of a78c87a). The profile_error rows: not built yet (cells bench).
   * - R12
     - From ``signoff help spec`` it was read that ``signoff sim`` takes one bench and no seed.
     - rejected
     - No change, because ``signoff sim --help`` lists several benches and ``--seed``.
     - None needed.

Second review
-------------

A second review of the plan raised the case below by reading, without simulation. The case was then run on the neighbour study of "abode-spread architecture, Corner study". That study places one cell between a driving and a loading cell and takes the step from the driving cell's output to the loading cell's output.

.. list-table::
   :header-rows: 1
   :widths: 6 30 39 25

   * - Case
     - Failing case
     - What the simulation showed
     - Status
   * - 1
     - The plan centres √(step_ss · step_ff) at 99 ps, but slow-cold is slower than ss. Scaling the best studied cell (ss 160, ff 91, slow-cold 174 ps) by 99/120.7 gives slow-cold 143 ps, above the 140 ps limit, while the three locked corners pass. The suggested fix centres √(step_slow-cold · step_ff) at 99 ps and limits the slow-cold/ff spread to 1.92.
     - The cell gives the study's figures (table below). Centred as planned it reads above 140 ps at slow-cold, so the case holds, 1 ps worse than its estimate. Centred on slow-cold and ff it fits with about 1 ps to spare at each end. Shortening the resistor raises the slow-cold/ff spread, because the transistor share of the step does not scale, so the spread must be read at the centred resistor.
     - Closed by the step study, which centres the chosen cell on √(step_slow-cold · step_ff) = 99 ps and reads the spread on the centred, extracted cell (row S1).

The table below gives the rising step of the cell in ps, at the study's 20 ps print step.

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
     - √(slow-cold · ff) = 99.3
     - 94.6
     - 126.9
     - 70.9
     - 139.0
     - 1.79
     - 1.96

The falling step at slow-cold is 140.2 ps in the last row. With a 5 ps print step the ff figures of the last two rows move by 0.3 and 0.5 ps, and every other rising figure by 0.1 ps or less. The resistor was found by bisection. Before the second row, centred for ss and ff, rl was run at 14, 17, 15.5, 16.25, 15.875 and 15.688 um. Before the last row, centred for slow-cold and ff, it was run at 14.5, 15.25 and 14.875 um. Each run used two workers and one ngspice thread. The rows above came from these commands, with the kit's PDK_ROOT set and WORK pointing to a scratch folder:

.. code-block:: sh

   PDK=ihp-sg13g2 ./run_neighbours.py '{"best": {"k": 16, "series": true, "sw": "4u", "rl": "20u", "wn1": "2u", "wp1": "4u", "wn2": "4u", "wp2": "8u"}}'
   PDK=ihp-sg13g2 ./run_neighbours.py '{"rl15p781": {"k": 16, "series": true, "sw": "4u", "rl": "15.781u", "wn1": "2u", "wp1": "4u", "wn2": "4u", "wp2": "8u"}}'
   PDK=ihp-sg13g2 ./run_neighbours.py '{"rl15p062": {"k": 16, "series": true, "sw": "4u", "rl": "15.062u", "wn1": "2u", "wp1": "4u", "wn2": "4u", "wp2": "8u"}}'

Findings S1 to S8
-----------------

.. list-table::
   :header-rows: 1
   :widths: 8 31 8 29 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Centring √(step_ss · step_ff) at 99 ps puts the best studied cell above 140 ps at slow-cold, and the slow-cold/ff spread rises as the resistor is shortened (case 1 above).
     - high
     - Centre √(step_slow-cold · step_ff) at 99 ps and read slow-cold/ff on the centred, extracted cell, at 1.92 or less.
     - The step study centres √(step_slow-cold · step_ff) at 99 ps on the extracted cell and reads slow-cold/ff there, inside the limit on both edges. Every step at tt, ss, ff, slow-cold and fast-hot lies inside the window less 2 % ("Step study, The chosen cell").
   * - S2
     - The first extracted 16-unit cell reads 149, 213 and 106 ps at tt, ss and ff (ss/ff 2.02), with 114 ps of base delay added by the wiring.
     - high
     - The step study works on the extracted cell and keeps the slow node and inverter 2's load short.
     - The step study worked on the extracted cell. Its layout places inverter 2 beside the flop's clock inverters and the resistors, so the slow node runs only from inverter 2 to the bank, and the flop is clocked through two inverters, so inverter 2 drives one gate of the flop (attempts 2 and 3). ``make onecell`` runs the cell at tt, ss and ff in CI, and ``make crossings`` at slow-cold outside CI.
   * - S3
     - Both rows that blamed signoff came from the configuration. The undrawn ``dca`` with a layout path left an error item in the clean run, so the cmim_spacing catch was not credited, and a configuration of stretch rows alone (the ring's) measured no binding row.
     - medium
     - Undrawn cells get ``layout = ""``, and the ring is a cell of signoff/dca.toml, whose limits now hold its two rows.
     - ``signoff run signoff/dca.toml`` in CI credits both faults, and signoff/pending holds no 'tool:' row.
   * - S4
     - With a fixed 2 um switch the step of a small bank falls up to 0.088 of the peak below k/8.
     - high
     - Switch width 0.25 um a pair, and half units or a trimmed resistor for the odd levels.
     - The switch scales with the bank down to a least width ("Sizing the variants, How the solver works"), and the bank generator lets the wiring of the switched plate grow with the bank. The odd levels use a trimmed resistor. ``make variants`` runs every extracted variant in CI, and its worst errors are given in "Sizing the variants, Measured profile". Half units were not needed.
   * - S5
     - The 32-cell chain takes 13.7 to 22.6 ns, so a modulation bench with en low for two periods sees no settled output edge, and a 5-period cells bench ends too early at ss.
     - high
     - Benches are sized by output edges and find the first modulated edge from the data.
     - With the chosen cell's base delay at tt and slow-cold ("Step study, The chosen cell"), 32 cells take about 18.0 and 25.7 ns. The controller bench holds en low for almost five periods and checks every cell in its own clock's frame (the controller bench, benches/controller.sp). The cells and modulation benches: not built yet.
   * - S6
     - The degenerated stage's falling delay is 39.4 ps longer than its rising delay at tt, which gives 62.6 % output duty over 32 cells.
     - medium
     - Balance inverter 2's rising and falling delays at tt in the step study.
     - The onecell bench prints skew_ps, the cell's falling delay minus its rising delay. The chosen cell is balanced at tt, and its skew and the duty over 32 cells at every corner are given in "Step study, The chosen cell". The duty row of the modulation bench: not built yet.
   * - S7
     - The first edge after a clock stop is 42.5 ps slow per cell.
     - low
     - Covered by S5, because the reference and the warm-up take only settled edges.
     - The warm-up check of the onecell post script (row R8).
   * - S8
     - Released while ``co`` is high, the flop's clear left q = 1 with d = 0. The slave was transparent and took mb, which the master's NOR had forced to 0, so q = NOR(0, 0) = 1 once clr fell.
     - high
     - The master's feedback is a NOR of mb and clr, clocked like the feedback inverter it replaces, and an inverter drives mb from m. A high clr forces m to 0 and mb to 1 whenever the master holds, and the slave's NOR forces q to 0 in either phase. While co is low the master is transparent and mb follows d, as in normal operation. The step study later clocked the flop through a second clock inverter (ck), so it has 25 transistors.
     - The clear bench releases clr in the middle of a high phase and of a low phase of the cell output, on the extracted cell at tt, ss and ff (``make clear`` in CI). Its post script fails the run when q rises before the next load edge, and checks that q loads a 1 afterwards. The landed_clear fault puts the landed master back, and ``signoff run`` credits it only when the bench fails.

The clear bench gave the figures below on the extracted cell of the step study. The repaired cell's figures are from ``make clear`` in .ci/run on a clean clone of commit 55cdf85, and the landed master's from ``make clear`` on a clone of commit 392ee62 with tests/faults/landed_clear.patch applied. The post script stops at the first chain that fails, so the landed master released while co is low was not read.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - q_max after the release
     - tt
     - ss
     - ff
   * - repaired, released while co is high
     - 33.95 mV
     - 41.23 mV
     - 29.64 mV
   * - repaired, released while co is low
     - 33.96 mV
     - 41.23 mV
     - 29.64 mV
   * - landed master, released while co is high
     - 1.280 V
     - 1.158 V
     - 1.399 V

Findings T1 to T5
-----------------

Findings T1 to T5 come from an independent review of the specification and the plan, with the parts changed after the step study and the sizing named. The review was made by reading, without simulation, and each case was checked against the plan's own numbers before the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 8 31 8 29 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - From the pattern 0011, cell 1 holds Q = 0 only on the warm-up edge and on edge 1, so the warm-up check finds one settled Q = 0 edge and voids every run. Read from cell N instead (1100), cell 32 needs d = 1, 1, 0, a top bit that changes after two periods. With the planned start one period before the change, cell 30 either never flips (e_30 = -0.1875) or flips with cell 31 (e_30 = -0.125).
     - high
     - The pattern starts from 1001, with the counter one period before its top bit changes. Cell 1 then holds Q = 0 on edges 1 and 2, and cell N receives 1, 0, 0, which continues the pattern.
     - The cells bench (``tests/test_cells_deck.py::test_the_state_starts_from_1001_and_the_counter_one_period_before_its_top_bit_changes``), with the post-script cases ``tests/test_cells_post.py::test_a_cell_seen_in_one_state_voids_the_run`` and ``test_warm_up_limit``. The extracted runs of ``make cells`` on d5f8918 settle within 0.17 ps on rising edges 1 and 2 and within 0.50 ps on falling edges 0 and 1, at tt, ss and ff.
   * - T2
     - Under q16_wire_cut the ``.ic`` on the counter's unlabelled bits is dropped, so the profile row fails in the fault copy whatever the cut does, and the entry is credited without showing that the cut is seen. A cell never seen in both states scores e = -ideal_n, which is -0.0625 for cells 1 and 32, inside the profile limit.
     - medium
     - The counter's state nets are labelled in the top cell. A run in which any cell is not seen in both states is void, with a message that names the cell, and the fault entry's ``says`` holds that message.
     - The counter's bits count_0 .. count_5 are labelled in the top cell, and the void message names the cells (``tests/test_cells_post.py::test_a_cell_seen_in_one_state_voids_the_run``). The q16_wire_cut_profile entry of signoff/cells.toml, whose ``says`` holds "cell 16 not seen flipping", has not been run.
   * - T3
     - The CI estimate already holds the shortest bench lengths, so those levers are spent. Three faulted copies and six cells runs take 20 to 25 CPU minutes, not 15, which brings the total to about 165. On 8 cores the floor is the build, the extraction of dca and one single-thread modulation run of about 20 minutes, so CI takes about 24 to 27 minutes against the target on 8 cores of row R7.
     - high
     - The CI time table is rebuilt from the timed run of the array. The remaining levers are the netlist's size, a cells bench whose length follows the corner, and, for the longest run, fill and drain modulation runs that start from labelled states and join. No row, corner or sample is dropped.
     - The controller bench on the extracted array at tt and ss (``make controller``) and the CI time table in the README. Two levers are in place (U4), and the cells bench still does not fit CI's 120 CPU minutes.
   * - T4
     - The package's corner table lacked sf and fs, which ``abode char --corners tt,ss,ff,sf,fs`` names, so the command as written would stop. The passive crossings cannot be reached with ``signoff sim --at``, and as corners of signoff/dca.toml they would add four modulation runs (about 80 CPU minutes) to CI.
     - medium
     - sf and fs are characterisation corners of the package's corner table. The crossings stay in a configuration of their own, which includes signoff/dca.toml, as signoff/crossings.toml already does.
     - The pytest case ``tests/test_char.py::test_the_specification_command_finds_every_corner`` checks that ``abode char --corners tt,ss,ff,sf,fs --vdd 1.08,1.2,1.32``, as the specification writes it, finds every corner it names. ``make crossings`` runs the crossings with signoff/crossings.toml.
   * - T5
     - One bias branch (an rppd into a diode-connected NMOS) gives no voltage for the PMOS sources, so the rising half of each stage is not set by the bias current, and V_SG = vdd - V_GSn moves with the supply.
     - low
     - An NMOS mirror feeds a diode-connected PMOS, which biases the PMOS sources. Both branches count in the ring's 100 uA row.
     - The ring bench at tt, ss and ff: not built yet.

Findings of the cells bench
---------------------------

Findings U1 to U5 come from the runs of the cells bench on the extracted array, from commit a4f438d to daaf158. They are failing cases measured in simulation, not a review of the plan. The plan was changed for U1 after the review below.

.. list-table::
   :header-rows: 1
   :widths: 8 31 8 29 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The top cell's Metal4 lines run under the banks, and the Metal5 jogs to the ci tracks run beside them, so they load the floating middle plates of the series pairs. The array's steps are 12.1, 13.5 and 11.7 % below the onecell bench at tt, ss and ff (``make cells`` on d5f8918), the peak at ff is 64.8 ps, below 70 ps, and the two cells of one variant differ by 4 to 5 ps with the height of their chain line (cells 16 and 17, u16, 81.6 and 77.9 ps at tt on a4f438d). The same bench on the schematic array reads a peak of 98.7 ps and a profile error of 0.042 at tt (``abode bench dca --corner tt``).
     - high
     - The top cell's lines leave the banks (README, The array), after the review of that change below (V1 to V5). The chain lines run on Metal3 above the row, the state and clear lines on Metal4 below it, and each ci track is reached right of its bank. On commit daaf158 ``make cells`` reads a peak of 90.05, 117.41 and 70.60 ps at tt, ss and ff, 2.9, 2.0 and 3.7 % below the onecell bench, and a profile error of 0.0845, 0.0688 and 0.0356.
     - ``tests/test_array.py::test_the_top_cells_wiring_keeps_clear_of_every_island``, and ``make cells`` on daaf158.
   * - U2
     - The row's supply came in on 0.6 um Metal1 rails from the left end, about 200 ohm to the far end. The profile error at tt was 0.194 before the straps, and 0.057 in a trial with every rail resistor of the extracted netlist scaled by 0.01. Straps on Metal2 to Metal5 inside the row, under the banks, gave 0.089 with a peak of 66.0 ps, and Metal4 and Metal5 in a band below the row, beside the banks' lowest plates, gave 0.063 with 75.1 ps, for the reason of U1 (runs at tt on the working tree before a4f438d).
     - high
     - vss runs on Metal1 to Metal3 in a band of 1.4 um below the row, and vdd on TopMetal2 over the top 2 um of the row, neither under nor beside a bank (README, The array). The area is 19,917 um2.
     - DRC, LVS and RC extraction of ``dca`` in CI, and ``make cells`` on d5f8918: 0.054, 0.099 and 0.097 at tt, ss and ff.
   * - U3
     - The floating plates of the banks keep whatever voltage the operating point leaves them, and the solver reaches the operating point of the array with its state set only through a transient start after gmin and source stepping fail. Without gmin stepping the steps at ff moved by up to 0.69 ps and the profile error from 0.097 to 0.088, and at slow_cold the set state was lost, so the run was void. Two runs of the same deck on the same layout at tt, on the working tree before a4f438d and on d5f8918, read a peak of 81.60 and 81.46 ps and a profile error of 0.0553 and 0.0541.
     - medium
     - Not fixed. The bench keeps gmin stepping. Its figures at ff depend on how the operating point is found.
     - The README's CI time section, and the void run at slow_cold in ``make crossings`` on a4f438d.
   * - U4
     - The rows of the cells bench need 33 runs of about 4 CPU minutes each and two faults of three runs, about 170 CPU minutes beyond the 14 that CI takes today.
     - high
     - abstol=1e-9 halves the Newton iterations. Skipping gmin stepping cut the operating point from about 150 s to 35 s but lost the set state at slow_cold (U3), so it was withdrawn. The cells bench and its faults are declared in signoff/cells.toml and run outside CI, so their rows stay pending.
     - The README's CI time section.
   * - U5
     - With the wiring of U1 fixed, the profile row is missed at tt by cell 4 alone (``make cells`` on daaf158). Its step is 14.9 ps, e = -0.084, while cell 29 of the same variant u04 reads 20.5 ps. The two cells of a variant are measured in opposite directions. Cells 4k and 4k + 3 turn their bank off between their two edges, with cell n - 1 on and cell n + 1 off, as in the emptying half of a modulation period. Cells 4k + 1 and 4k + 2 turn it on, with cell n - 1 off and cell n + 1 on, as in the filling half. The neighbouring variants are also mirrored, u03 drives cell 4 and u05 loads it, and cell 29 sees the reverse. Split into single cells at tt, cell 4's own delay changes by 17.1 ps and cell 5's by -2.2 ps, and cell 29's own delay by 19.6 ps and cell 30's by +1.1 ps. At ss the same cause gives e = +0.069 at cell 10 against -0.006 at cell 23 (u10), and -0.063 at cell 22 against +0.019 at cell 11 (u11).
     - high
     - Not fixed. The variants are sized from the onecell bench, between neighbours of their own kind with the flop loaded both ways, so the sizing sees neither the direction of the flip nor the neighbours' variants. ``abode size dca --variants`` with a scratch file that held each variant's mean step over its two cells (``make cells`` and ``make crossings`` on daaf158) in place of the onecell steps predicted a worst error of 0.059 for the mean of a variant (u07 at tt), to which the split of up to 0.03 either way between the two cells of a variant adds, so that sizing was not built.
     - The pending row of profile_error, and ``make cells`` on daaf158.

Review of the top cell's wiring
-------------------------------

The fix of U1 changes the plan of "The array" in the README, so it was reviewed before the layout was changed. The reviewer had no part in the change and was given the plan, the current generator and the coupling figures of U1. The reviewer drew the proposal in a scratch copy and checked it with the kit's DRC deck, a connectivity extraction of Metal1 to TopMetal1 and Magic's capacitance extraction of two windows of the row. The proposal had the chain lines on Metal4 at 12.55 and 13.05 um with Metal5 bridges, and the state and clear lines on Metal4 at -0.50 and -1.05 um. The reviewer did not run LVS or any simulation of the changed array.

.. list-table::
   :header-rows: 1
   :widths: 8 31 8 29 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The vdd rail is centred at 13.41 um, so the Metal4 pad of each vdd via stack spans 13.31 to 13.51 um. The odd chain line at 13.05 um leaves 0.16 um to it against M4.b (0.21 um), in cells 2, 4, .. 32 (16 markers of the kit's deck).
     - high
     - The chain lines lie at 12.45 and 12.9 um, on Metal3, which leaves 0.31 um to the stack's pads.
     - DRC of ``dca`` in ``signoff run``.
   * - V2
     - The controller's clr track lies under the whole ctrl_out line at -0.50 um, so a Metal4 drop from it to the clear line joins clr and ctrl_out into one net.
     - high
     - The controller's clr drop is on Metal5, across the ctrl_out line.
     - LVS of ``dca`` in ``signoff run``.
   * - V3
     - The q16_wire_cut patch removes the line of the d tap, which the change rewrites, so ``patch --dry-run`` fails and neither fault entry could be credited.
     - medium
     - The patch was written again against the new generator. For cell 16 it leaves out the whole d tap (the Via3 and its Metal4 drop).
     - ``tests/test_faults.py``, which applies every patch to a clean copy, and the q16_wire_cut fault (LVS) in ``signoff run``.
   * - V4
     - The lines still couple to the islands through their fringe field. On cell 16 the state line at -0.50 um adds 0.23 fF, the even chain line about 0.20 fF and the Metal5 rise from co about 0.10 fF. The labelled nets give 1.02 fF on its islands, against 0.45 fF for dca_cell_u16 alone and 2.26 fF before the change.
     - medium
     - The state and clear lines moved to -0.80 and -1.25 um, and the chain lines to Metal3 with Metal4 drops and no Metal5. In the netlist of ``make cells`` on daaf158, cell 16's islands carry 0.332 fF of the chain nets, 0.493 fF of the state nets and 0.022 fF of clr, against 0.135, 0.316 and none on dca_cell_u16 alone. With vss and vdd that is 0.09 fF more on each pair's middle plate, where the lines inside the row added 0.36 fF. The vss band's Metal3 still ends 0.27 um below the lowest islands.
     - ``tests/test_array.py::test_the_top_cells_wiring_keeps_clear_of_every_island``, and the steps of ``make cells`` on daaf158 (U1).
   * - V5
     - The constant of the chain lines also placed the Metal3 tracks of dca_in and dca_out, so moving the lines would have moved those tracks into the vdd rail.
     - low
     - The buffers' tracks have their own values (4.46, 5.46 and 8.96 um).
     - DRC and LVS of ``dca`` in ``signoff run``.

