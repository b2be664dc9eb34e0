Step study
==========

The peak cell ``dca_cell_u16`` is the degenerated restoring stage of "abode-spread architecture, Corner study", sized and centred on its extracted layout. Its extracted step stays inside the step window, with the 2 % margin that the plan asks for at each end, at every corner from slow-cold to ff, and its current stays inside the budget at tt. Every figure in this document comes from the onecell bench on the RC-extracted cell, unless its table says otherwise. The bench (the deck that ``abode decks`` writes from abode/templates/onecell.sp.j2) places the cell between a driving and a loading cell of the same kind, so the step includes the slowing that the cell's bank causes in its neighbour.

The chosen cell
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Part
     - Size (design/cell.json)
   * - inverter 1
     - 1 / 2 um (N / P), L 0.13 um
   * - series resistor
     - rppd 0.5 um wide, 25.85 um long in three upright segments
   * - bank
     - 8 units, each a pair of cap_cmim 1.15 x 1.15 um in series
   * - switch
     - 0.25 um for each unit, 2.0 um in two fingers at 8 units
   * - inverter 2
     - 3.8 / 5.85 um in four fingers, with a 0.5 x 6.5 um rppd in each source
   * - flop
     - 0.3 / 0.3 um, clocked through two inverters from the cell output

The step is centred so that √(step_slow-cold · step_ff) = 99 ps on the rising edge (99.05 ps). You move it by the length of the series resistor. The cell is run at the corners of "abode-spread architecture, Sign-off" and at its crossings (slow-cold, fast-hot and the two crossings of passives against transistors), which signoff/crossings.toml declares.

The passive share in the table below is the step read where the cell's slow node crosses half the supply, over the whole step. The skew is the cell's falling delay minus its rising delay with Q = 0, and the duty over 32 cells is 50 % + 32 · skew / T0. The current is what the cell draws from its own supply, flop included, averaged over a period with Q = 0 and one with Q = 1. The base delay is half the delay through the cell and its loading cell with Q = 0.

.. list-table:: Extracted step of the chosen cell
   :header-rows: 1
   :widths: 14 11 11 11 12 12 12 12

   * - Corner
     - Rising step (ps)
     - Falling step (ps)
     - Passive share
     - Skew a cell (ps)
     - Duty over 32 cells
     - Current (uA)
     - Base delay a cell (ps)
   * - tt
     - 92.90
     - 96.36
     - 0.824
     - +0.17
     - 50.1 %
     - 10.81
     - 562
   * - ss
     - 120.10
     - 124.33
     - 0.786
     - -4.12
     - 48.7 %
     - 9.55
     - 703
   * - ff
     - 73.47
     - 75.78
     - 0.851
     - -0.76
     - 49.8 %
     - 12.63
     - 463
   * - slow-cold
     - 133.53
     - 136.68
     - 0.674
     - -7.96
     - 47.5 %
     - 9.21
     - 803
   * - fast-hot
     - 77.85
     - 81.13
     - 0.851
     - +0.47
     - 50.2 %
     - 11.10
     - 504
   * - ss devices, bcs passives
     - 84.96
     - 88.09
     - 0.775
     - -4.24
     - 48.6 %
     - 9.39
     - 610
   * - ff devices, wcs passives
     - 105.88
     - 109.05
     - 0.853
     - -0.92
     - 49.7 %
     - 13.01
     - 547

.. list-table:: Figures against the specification
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Chosen cell
     - Limit
   * - slow-cold/ff, rising / falling
     - 1.817 / 1.804
     - 1.92 at most, aim 1.80
   * - ss/ff, rising / falling
     - 1.635 / 1.641
     - none
   * - least step
     - ff, rising (table above)
     - 71.4 ps at least, the window's 70 ps with a margin of 2 %
   * - greatest step
     - slow-cold, falling (table above)
     - 137.2 ps at most, the window's 140 ps less a margin of 2 %
   * - mean current at tt, 100 MHz
     - table above (10.47 uA with Q = 0, 11.14 uA with Q = 1)
     - 11 uA at most
   * - bow against the unit count, tt
     - 5 units ("Bow against the unit count" below)
     - 0.03 at most
   * - σ(dD)/dD at tt, 30 samples (schematic stage)
     - scale 1 ("Mismatch" below)
     - budget 0.025

The falling step is 3 to 4 % longer than the rising step at every corner, so the greatest step is the falling one at slow-cold. It sits 0.4 % inside the margin.

The tt, ss and ff rows come from ``make onecell`` in a run of .ci/run on a clean clone of commit 55cdf85, and the other four from ``make crossings`` on commit c0bb269.

Bow against the unit count
--------------------------

The profile of the array needs steps in proportion to the unit count. To measure the bow, every unit count from 1 to 8 was drawn by the same generator at the footprint of the peak cell, extracted and run at tt. The runs used ``signoff sim signoff/crossings.toml onecell --corner tt`` on a copy of the working tree of commit d064c4b, with the unit count changed in design/dca.json.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 14 14

   * - Units
     - Rising step (ps)
     - Falling step (ps)
     - Rising / peak - k/8
     - Falling / peak - k/8
   * - 1
     - 11.06
     - 11.52
     - -0.006
     - -0.005
   * - 2
     - 20.88
     - 21.74
     - -0.025
     - -0.024
   * - 3
     - 32.80
     - 34.15
     - -0.022
     - -0.021
   * - 4
     - 45.41
     - 47.18
     - -0.011
     - -0.010
   * - 5
     - 55.60
     - 57.83
     - -0.027
     - -0.025
   * - 6
     - 68.31
     - 70.90
     - -0.015
     - -0.014
   * - 7
     - 80.35
     - 83.47
     - -0.010
     - -0.009
   * - 8
     - the chosen cell at tt
     - the chosen cell at tt
     - 0
     - 0


The switch scales with the bank, but the wiring of the switched plate has a fixed part (its bar on TopMetal1, the stack down to its track and the track itself). With the switch off, that fixed part holds the bank away from ground. Any fixed capacitance on the plate makes the step of a small bank fall below its share, as a fixed switch does (finding S4 in "Design review"). The bank generator therefore fills its columns from the bar outwards, both rows of a column in turn, and draws the plate's strips only over the pairs that exist. Most of the plate's wiring then grows with the bank. Two earlier fillings of the same generator gave larger bows.

.. list-table::
   :header-rows: 1
   :widths: 50 15

   * - Bank generator
     - Worst bow, rising
   * - lower row first from the landing side, both plate strips over all four columns
     - 0.060 (at 2 units)
   * - lower row first from the bar, plate strips over the pairs drawn
     - 0.033 (at 5 units)
   * - both rows of a column in turn from the bar, plate strips over the pairs drawn (chosen)
     - the table above

The variants below the peak follow the triangle with their own unit counts and trimmed resistors, which ``abode size dca`` sets ("Sizing the variants").

Characterisation
----------------

You characterise the stage with ``abode char --corners tt,ss,ff,sf,fs --vdd 1.08,1.2,1.32``. It sweeps one inverter (delay against W, L and load) and one switched-load stage between real neighbours. The previous cell's degenerated inverter 2 drives the stage, and the next cell's inverter 1 and the flop's clock inverters load it. The command always adds the crossings slow-cold, fast-hot and the two passive crossings (``slow_cold``, ``fast_hot``, ``ss_bcs`` and ``ff_wcs``), each at its own supply, because the sizing centres the step on slow-cold and ff. The stage is swept one variable at a time around design/dca.json, over the unit count from 1 to the peak, the series resistor, the switch width a unit and both source resistors of inverter 2. Each run discards its first period. The fits, their data and a judgement of the nominal stage are written to design/char/ (stage.json, inverter.json and mismatch.json), and the plots of step against unit count and against corner to build/char.

The stage model is dD = k · n · (r0 + R) · (1 + g · √Rs) · n / (n + a · AD + b · W), with n units, R the series resistor, Rs a source resistor, AD the switch drain area and W the switch width. It is fitted at each corner and supply. The base delay and the inverter delay have polynomial fits.

The recorded run is ``make char`` on commit d1dd06e. It covered tt, ss, ff, sf and fs on the three supplies and the four crossings at their own, with ``--samples 30 --seed 11``. It made 1153 ngspice runs (912 for the sweeps and 241 for the mismatch) in 336 s on 8 workers. The earlier run on commit c0bb269, before the switch got its least width of 0.3 um, gave the same mismatch figures to the digits below and stage figures within 0.003 ps except at the one-unit point.

.. list-table:: Worst residual of the step fit, rising / falling (ps), from the same run of make char
   :header-rows: 1
   :widths: 12 20 20 20

   * - Corner
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - tt
     - 0.71 / 0.63
     - 0.67 / 0.58
     - 0.78 / 0.64
   * - ss
     - 0.99 / 0.91
     - 0.97 / 0.87
     - 1.02 / 0.90
   * - ff
     - 0.44 / 0.39
     - 0.52 / 0.41
     - 0.60 / 0.48
   * - sf
     - 0.72 / 0.56
     - 0.66 / 0.53
     - 0.78 / 0.61
   * - fs
     - 0.69 / 0.68
     - 0.66 / 0.61
     - 0.74 / 0.68
   * - slow_cold
     - 1.28 / 1.41
     - not run
     - not run
   * - fast_hot
     - 0.56 / 0.44
     - not run
     - not run

The worst residual of the base delay is 2.6 to 4.4 ps (under 1 % of it), and that of the inverter fit 0.4 to 0.7 ps.

The characterisation is a schematic of the stage, with loads in place of the neighbours' flops, so its steps differ from the extracted cell's. Its judgement of the nominal stage is a check of the model, not of the cell. A pytest case compares the fit at a point it was not fitted on (5 units and 1.25 times the chosen cell's resistor) with a fresh ngspice run of that point.

Mismatch
--------

``abode char --samples 30 --seed 11`` runs 30 mismatch samples of the stage at tt between real neighbours, at four scales of the area of inverter 2 and the switch. The stage is the schematic, with the kit's mismatch libraries of the devices, the rppd and the cap_cmim. Each sample has its own seed, and both states of the bit draw the same mismatch. A Pelgrom law σ(dD)/dD = √((A / √(W·L))² + floor²) is fitted against the area of inverter 2's NMOS.

.. list-table:: Mismatch of the stage at tt, 30 samples a scale
   :header-rows: 1
   :widths: 12 22 18 18

   * - Scale
     - Area of inverter 2's NMOS (um²)
     - σ(dD)/dD rising
     - σ(dD)/dD falling
   * - 1 (chosen)
     - 0.494
     - 0.0093
     - 0.0097
   * - 1.5
     - 1.111
     - 0.0077
     - 0.0079
   * - 2
     - 1.976
     - 0.0071
     - 0.0076
   * - 3
     - 4.446
     - 0.0074
     - 0.0091

The fit gives A = 0.0043 um with a floor of 0.0067 for the rising step (worst residual 0.0003), and A = 0.0035 um with a floor of 0.0079 for the falling step (worst residual 0.0010). These figures come from the recorded run of ``make char`` ("Characterisation" above) and are stored in design/char/mismatch.json.

The floor does not scale with the transistors, so it is most likely the mismatch of the series resistor and of the units. With 30 samples each σ is uncertain by about 13 %, so A is known only roughly. The mismatch of the extracted cell was not run.

Attempts
--------

Each attempt was run on its extracted layout at tt, ss, ff, slow-cold and fast-hot with ``signoff sim signoff/crossings.toml onecell`` on the working tree of that attempt, before commit d064c4b. Attempts 1 to 3 are not centred, because each one's ratio or current already ruled it out. The σ(dD)/dD of an attempt is the value that the Pelgrom fit of the chosen stage gives at its inverter 2, and was not run.

.. list-table:: Design variables
   :header-rows: 1
   :widths: 8 62

   * - Attempt
     - Design variables (the bank, inverter 1, the source rppds and the switch of the chosen cell in every attempt)
   * - 1
     - inverter 2 4/6 um, flop 0.3/0.6 um clocked from co, rppd 24 um; bank and resistors right of the logic
   * - 2
     - as 1, with inverter 2 beside the flop, the resistors between inverter 2 and inverter 1, and the bank over them
   * - 3
     - as 2, with the flop clocked through two inverters, so that co drives one gate of the flop
   * - 4
     - as 3, with flop PMOS 0.3 um, the slave NOR moved away from the clock nets, inverter 2 4/6.15 um and the chosen cell's rppd length
   * - 5 (chosen)
     - as 4, with inverter 2 narrowed to the chosen cell's size

.. list-table:: Extracted figures of the attempts
   :header-rows: 1
   :widths: 8 28 28 9 9 8 8 8

   * - Attempt
     - Rising step tt / ss / ff / slow-cold / fast-hot (ps)
     - Falling step tt / ss / ff / slow-cold / fast-hot (ps)
     - slow-cold/ff rising / falling
     - ss/ff rising
     - Passive share tt
     - Current tt (uA)
     - σ(dD)/dD
   * - 1
     - 87.4 / 115.8 / 67.3 / 128.3 / 72.5
     - 89.1 / 116.6 / 68.8 / 127.7 / 74.2
     - 1.908 / 1.855
     - 1.722
     - 0.874
     - 11.34
     - 0.0090 (fit)
   * - 2
     - 90.7 / 119.9 / 70.1 / 134.5 / 75.1
     - 89.0 / 117.0 / 67.9 / 130.6 / 72.9
     - 1.919 / 1.924
     - 1.710
     - 0.797
     - 10.75
     - 0.0090 (fit)
   * - 3
     - 88.0 / 114.2 / 69.5 / 126.8 / 74.0
     - 91.1 / 117.9 / 71.5 / 129.7 / 76.7
     - 1.826 / 1.815
     - 1.644
     - 0.820
     - 11.24
     - 0.0090 (fit)
   * - 4
     - 92.8 / not run / 73.4 / 132.9 / not run
     - 96.2 / not run / 75.7 / 135.8 / not run
     - 1.810 / 1.794
     - not run
     - 0.827
     - 11.00
     - 0.0090 (fit)

.. list-table:: Skew of the attempts (ps a cell)
   :header-rows: 1
   :widths: 8 10 10 10 10 10

   * - Attempt
     - tt
     - ss
     - ff
     - slow-cold
     - fast-hot
   * - 1
     - -8.5
     - -15.5
     - -8.8
     - -15.4
     - -10.4
   * - 2
     - -2.5
     - -8.5
     - -3.3
     - -7.7
     - -5.2
   * - 3
     - -3.2
     - -8.5
     - -3.6
     - -12.0
     - -3.3
   * - 4
     - +0.1
     - not run
     - -0.7
     - -8.9
     - not run

Attempt 5 is the chosen cell, whose figures are given in "The chosen cell" above. The bow against the unit count was run on the bank generator of the chosen cell only. Attempts 1 to 4 used the first of the bank generators in "Bow against the unit count".

Each attempt showed the following.

1. The study's schematic cell read slow-cold/ff 1.81, but drawn with the real flop on its output its ratio neared the limit and its current passed it. The output net ran the whole width of the flop, and the slow node ran from inverter 2 to a landing at the far end of the bank.
2. Placing inverter 2 beside the flop and the resistors and bank beside inverter 2 shortened both nets and cut the current, but the ratio stayed at its limit.
3. Clocking the flop through two small inverters left inverter 2 with one gate of the flop, a short net and the next cell's inverter 1. The ratio fell, because inverter 2 now drives a light load with the same overdrive. The current rose, because the two clock nets now cross the flop.
4. Smaller flop PMOS devices, the slave NOR moved away from the clock nets and a wider inverter 2 PMOS balanced the skew at tt and lowered the ratio further, with the current on its limit.
5. Inverter 2 narrowed by 5 % with its P/N ratio kept brought the current under the limit at nearly the same ratio. The skew stayed balanced, and the step was centred without changing the resistor.

Two runs on the schematic of attempt 2 (``signoff sim ... --schematic``) read the ratio at 1.882 and the current at 6.4 uA, so the wiring of the layout costs about 0.04 of ratio and 4 uA. A schematic screening of attempt 2 chose the directions of attempts 3 and 4. It read the ratio with inverter 2 at 5/7.5 um (1.841), with flop PMOS at 0.3 um (1.864) and with source rppds of 9.3 um (1.903).

Not done
--------

- The mismatch was run on the schematic stage only, not on the extracted cell, and σ(dD)/dD of attempts 1 to 4 is predicted by the fit, not run.
- Attempt 4 was run at tt, ff and slow-cold only.
- The crossings were run on the peak cell only, not on the array, whose corners they are meant to close, so the pending row of the crossings stays.
