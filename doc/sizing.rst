Sizing the variants
===================

The array of 32 cells needs 16 cell variants, ``dca_cell_u01`` to ``dca_cell_u16``, because cells n and 33 - n carry the same step. Variant n must add n/16 of the peak step, so that the steps follow the triangle of "abode-spread architecture, The array". Every variant is the chosen cell of "Step study, The chosen cell" with its own unit count, switch and series resistor. All of them share one footprint of 468.55 um2, so the array has a uniform pitch, and all of them are clean in DRC, LVS and RC extraction.

You size them with one command, which ``make sizing`` runs::

    abode size dca --f0 100e6 --delta 0.01 --cells 32 --profile triangle

It writes design/dca.json, the xschem symbols and schematics of the flop and of every variant into xschem/, and their netlists into build/netlist. The schematic template and the layout generator read only design/dca.json. The command prints the predicted error of every variant at every corner. It refuses to write anything when one of them is past 0.08, or when the mismatch model asks for larger devices than the stage model was fitted on.

How the solver works
--------------------

The solver starts from the fitted stage model of ``abode char`` (design/char/stage.json). The model is a fit of the step of the schematic stage between real neighbours against the unit count, the series resistor, the switch and the source resistors, at each corner.

1. The model is scaled at each corner and edge to the extracted peak cell, whose steps ``abode char --extracted`` reads from the onecell runs into design/char/extracted.json. Those steps are given in the table below, and the stage model reads 3 to 7 % higher. The stage is a schematic with lumped loads in place of the neighbours' flops, and has no wiring.
2. The peak variant keeps the 8 units of the chosen cell, and its resistor is set so that the log-midpoint of the slowest slow-cold step and the fastest ff step is δ·T0 = 100 ps.
3. Every other variant gets the unit count and resistor whose worst normalised error over tt, ss, ff and slow-cold, both edges, is least. Predicted errors within 0.002 of each other count as equal, and then the resistor nearest the peak's wins.
4. The model is also corrected by the measured steps of the extracted variants (design/char/variants.json, written by ``abode char --variants``). ``--no-variants`` leaves this correction out, and ``--variants FILE`` takes it from another file. The correction is the ratio of measured to predicted step for each unit count, corner and edge, linear in the resistor between the measured lengths. A variant that was measured keeps its unit count, and only its resistor is trimmed.

The onecell runs of the peak cell were made with ``signoff sim signoff/crossings.toml onecell --corner tt,ss,ff,slow_cold --out build/sim/onecell`` on a copy of commit d011c86, the chosen cell of the step study, with the KLU and 20 ps settings of commit a78c87a.

.. list-table:: Extracted steps of the peak cell (design/char/extracted.json)
   :header-rows: 1
   :widths: 14 20

   * - Corner
     - Rising / falling step (ps)
   * - tt
     - 92.94 / 96.36
   * - ss
     - 120.08 / 124.31
   * - ff
     - 73.38 / 75.78
   * - slow-cold
     - 133.51 / 136.66

The switch is 0.25 um for each unit, as the step study chose, but never narrower than 0.3 um, the narrowest diffusion that holds a contact. One unit therefore has a 0.3 um switch. The resistor is at most 33.435 um. That is the longest that the three segments hold between the rails while the via pads on their heads keep the Metal1 space to the rails.

Odd levels need half a unit, and the solver trims the resistor instead. Variant u07, for example, holds one unit fewer than u08 and makes up its level with the longest resistor that the cell holds.

.. list-table:: The variants (design/dca.json), with the predicted error at tt / ss / ff / slow-cold and the predicted sigma of e_n
   :header-rows: 1
   :widths: 8 8 6 10 8 28 8

   * - Variant
     - Level
     - Units
     - Resistor (um)
     - Switch (um)
     - Predicted error
     - Sigma
   * - u01
     - 0.0625
     - 1
     - 8.985
     - 0.30
     - 0.0005 / 0.0051 / 0.0050 / 0.0027
     - 0.0025
   * - u02
     - 0.1250
     - 1
     - 28.170
     - 0.30
     - 0.0008 / 0.0012 / 0.0021 / 0.0021
     - 0.0030
   * - u03
     - 0.1875
     - 2
     - 20.055
     - 0.50
     - 0.0010 / 0.0059 / 0.0059 / 0.0038
     - 0.0039
   * - u04
     - 0.2500
     - 2
     - 29.655
     - 0.50
     - 0.0009 / 0.0022 / 0.0009 / 0.0022
     - 0.0045
   * - u05
     - 0.3125
     - 3
     - 21.810
     - 0.75
     - 0.0011 / 0.0061 / 0.0062 / 0.0050
     - 0.0055
   * - u06
     - 0.3750
     - 3
     - 27.825
     - 0.75
     - 0.0008 / 0.0024 / 0.0024 / 0.0013
     - 0.0061
   * - u07
     - 0.4375
     - 3
     - 33.435
     - 0.75
     - 0.0042 / 0.0064 / 0.0044 / 0.0120
     - 0.0068
   * - u08
     - 0.5000
     - 4
     - 26.520
     - 1.00
     - 0.0016 / 0.0031 / 0.0029 / 0.0008
     - 0.0076
   * - u09
     - 0.5625
     - 4
     - 31.005
     - 1.00
     - 0.0030 / 0.0017 / 0.0035 / 0.0037
     - 0.0083
   * - u10
     - 0.6250
     - 5
     - 27.225
     - 1.25
     - 0.0012 / 0.0028 / 0.0027 / 0.0016
     - 0.0090
   * - u11
     - 0.6875
     - 5
     - 30.855
     - 1.25
     - 0.0037 / 0.0008 / 0.0040 / 0.0038
     - 0.0096
   * - u12
     - 0.7500
     - 6
     - 26.415
     - 1.50
     - 0.0014 / 0.0014 / 0.0014 / 0.0012
     - 0.0104
   * - u13
     - 0.8125
     - 6
     - 29.370
     - 1.50
     - 0.0031 / 0.0007 / 0.0033 / 0.0035
     - 0.0111
   * - u14
     - 0.8750
     - 7
     - 26.115
     - 1.75
     - 0.0017 / 0.0014 / 0.0011 / 0.0008
     - 0.0118
   * - u15
     - 0.9375
     - 8
     - 23.655
     - 2.00
     - 0.0028 / 0.0031 / 0.0059 / 0.0055
     - 0.0126
   * - u16
     - 1.0000
     - 8
     - 25.770
     - 2.00
     - 0.0000 / 0.0000 / 0.0000 / 0.0000
     - 0.0132

The predicted error of u07 at slow-cold is the largest, because its resistor sits at the longest that the cell holds.

Measured profile
----------------

You measure the profile with ``make variants`` at tt, ss and ff and ``make variants_cold`` at slow-cold. Both run the onecell bench on every extracted variant, between a driving and a loading cell of its own kind, and ``abode profile`` then prints dD_n / peak against n/16 and the worst error of each corner. ``make variants`` is part of ``make test``, and fails when a corner is past the limit that the solver keeps.

This profile is an estimate, because a cell of the array has neighbours of other variants. The profile rows of the specification come with the cells bench of the array.

The figures below come from ``make variants``, ``make variants_cold`` and ``make onecell`` on a clean clone of commit a78c87a. The plot comes from ``abode profile build/sim/variants build/sim/variants_cold --corners tt,ss,ff,slow_cold --plot doc/sizing_profile.png`` on the same runs in the working tree.

.. list-table:: Measured dD_n / peak, rising / falling (extracted, onecell bench)
   :header-rows: 1
   :widths: 10 10 16 16 16 16

   * - Variant
     - Ideal
     - tt
     - ss
     - ff
     - slow-cold
   * - u01
     - 0.0625
     - 0.0617 / 0.0637
     - 0.0669 / 0.0675
     - 0.0569 / 0.0608
     - 0.0642 / 0.0649
   * - u02
     - 0.1250
     - 0.1251 / 0.1265
     - 0.1262 / 0.1260
     - 0.1259 / 0.1240
     - 0.1230 / 0.1235
   * - u03
     - 0.1875
     - 0.1869 / 0.1886
     - 0.1924 / 0.1931
     - 0.1826 / 0.1833
     - 0.1894 / 0.1915
   * - u04
     - 0.2500
     - 0.2506 / 0.2508
     - 0.2516 / 0.2524
     - 0.2497 / 0.2511
     - 0.2478 / 0.2484
   * - u05
     - 0.3125
     - 0.3114 / 0.3131
     - 0.3175 / 0.3186
     - 0.3062 / 0.3080
     - 0.3147 / 0.3175
   * - u06
     - 0.3750
     - 0.3743 / 0.3758
     - 0.3772 / 0.3774
     - 0.3726 / 0.3772
     - 0.3736 / 0.3748
   * - u07
     - 0.4375
     - 0.4337 / 0.4339
     - 0.4318 / 0.4315
     - 0.4348 / 0.4322
     - 0.4266 / 0.4260
   * - u08
     - 0.5000
     - 0.4990 / 0.5015
     - 0.5026 / 0.5031
     - 0.4970 / 0.4993
     - 0.4996 / 0.5009
   * - u09
     - 0.5625
     - 0.5651 / 0.5657
     - 0.5639 / 0.5634
     - 0.5655 / 0.5649
     - 0.5594 / 0.5587
   * - u10
     - 0.6250
     - 0.6244 / 0.6264
     - 0.6268 / 0.6278
     - 0.6221 / 0.6244
     - 0.6254 / 0.6267
   * - u11
     - 0.6875
     - 0.6901 / 0.6913
     - 0.6882 / 0.6878
     - 0.6894 / 0.6919
     - 0.6851 / 0.6837
   * - u12
     - 0.7500
     - 0.7486 / 0.7507
     - 0.7513 / 0.7514
     - 0.7484 / 0.7496
     - 0.7503 / 0.7512
   * - u13
     - 0.8125
     - 0.8156 / 0.8148
     - 0.8131 / 0.8122
     - 0.8155 / 0.8155
     - 0.8103 / 0.8088
   * - u14
     - 0.8750
     - 0.8734 / 0.8757
     - 0.8754 / 0.8764
     - 0.8737 / 0.8748
     - 0.8749 / 0.8759
   * - u15
     - 0.9375
     - 0.9348 / 0.9359
     - 0.9398 / 0.9407
     - 0.9313 / 0.9367
     - 0.9405 / 0.9430
   * - u16
     - 1.0000
     - 1.0000 / 1.0000
     - 1.0000 / 1.0000
     - 1.0000 / 1.0000
     - 1.0000 / 1.0000
   * - peak (ps)
     - 
     - 92.73 / 96.11
     - 119.82 / 124.06
     - 73.32 / 75.55
     - 133.22 / 136.38
   * - worst \|e_n\|
     - 
     - 0.0038 (u11, falling)
     - 0.0061 (u05, falling)
     - 0.0063 (u05, rising)
     - 0.0115 (u07, falling)

.. image:: sizing_profile.png
   :alt: dD_n / peak against the ideal triangle, and e_n, at tt, ss, ff and slow-cold, both edges

The centring of the peak variant, the log-midpoint of its falling step at slow-cold and its rising step at ff, is 100.0 ps. Every step of the peak row lies inside the least and greatest step of "Step study, The chosen cell". The slow-cold/ff ratio of the peak variant is 1.817 rising and 1.805 falling.

At tt the 16 variants draw 9.57 uA (u01) to 10.82 uA (u16) from their own supply, the mean of a period with Q = 0 and one with Q = 1. Two cells of each variant therefore draw 332 uA, before the buffers and the controller. Their skew (falling minus rising delay with Q = 0) lies between -6.7 ps (u01) and +0.2 ps.

Checks of the model
-------------------

A pytest case (tests/test_size.py) runs the schematic stage of u05 with its units and resistor from the table of the variants, a point that the fit did not hold, in ngspice at tt and sf, and compares the solver's model with it. At tt the model gives 31.35 / 32.03 ps and ngspice 31.39 / 32.07 ps. At sf, where the rising and falling steps lie 11 % apart, the model gives 29.69 / 33.33 ps and ngspice 29.78 / 33.31 ps. The case allows 5 % on each step at both corners, and 1.5 ps on the difference of the falling and rising steps at sf. A second case gives the solver a model that is linear in the unit count and the resistor, with a 16-unit peak, and checks that variant n gets n units and the peak's resistor.

Against the extracted variants of iteration 3 ("Iterations" below), the predicted worst error of every variant at every corner holds within 0.0012 of the measured one. The worst case is u07 at slow-cold in both.

Mismatch
--------

The solver predicts the sigma of each cell's normalised error from the Pelgrom fit of design/char/mismatch.json. A variant's own σ(dD)/dD is sqrt(A² / (W·L) + floor²), with the floor scaled by the bank's and the resistor's area against the peak's at once. This bounds the units' and the resistor's own mismatch from above. The sigma of e_n is the level times the root sum of squares of the variant's and the peak's σ(dD)/dD. It is largest at the peak (table of the variants), against the solver's limit of 0.02 and the specification's 0.04. The fit itself was made on the schematic stage at tt with 30 samples ("Step study, Mismatch"), not on the extracted variants.

Bad input
---------

The command stops with a message that names the option or file, and writes nothing, when

- the profile is not triangle (``--profile``),
- the cell count is odd or under 2 (``--cells``),
- δ·T0 lies outside the step window that the message gives (``--delta``),
- a characterisation file is missing or garbled, with the line of garbled JSON,
- the extracted steps or the variants' steps belong to another cell, or miss a corner,
- the kit is not ihp-sg13g2, on the command line (``--kit nokit``) or in design/cell.json.

Iterations
----------

Each iteration was built, checked in DRC, LVS and extraction, and run with ``make variants`` and ``make variants_cold`` in the working tree.

.. list-table:: Worst measured \|e_n\| at tt / ss / ff / slow-cold
   :header-rows: 1
   :widths: 10 50 30

   * - Iteration
     - Sizing
     - Worst \|e_n\|
   * - 1
     - the model scaled to the extracted peak cell, with the switch at 0.3 um at one unit
     - 0.0268 / 0.0230 / 0.0308 / 0.0240
   * - 2
     - corrected by the steps of iteration 1, every unit count free
     - 0.0032 / 0.0060 / 0.0072 / 0.0083, but u07 (3 units, 33.87 um) failed Metal1 spacing between a resistor head's via pad and the rail
   * - 3
     - corrected by the steps of iteration 2, units kept, resistors trimmed, at most the longest that the cell holds
     - the worst \|e_n\| row of the measured table above

In iteration 1 the levels from 9/16 to 15/16 came out 0.002 to 0.031 of the peak low, the levels from 3/16 to 6/16 0.002 to 0.019 low, and u07 and u08 up to 0.011 high. The pattern follows the unit count, not the level. The schematic stage of the fit has no wiring of the switched plate, and the extracted bank adds a different capacitance to the plate for each arrangement of its pairs. The extracted step therefore does not scale with the unit count as the fit does, and the correction by the measured steps takes that in. The limit on the resistor length came from the DRC failure of iteration 2, whose generator had checked the resistor's body against the rails but not the via pads on its heads.

Not done
--------

- The profile rows of the specification need the cells bench of the array, with neighbours of other variants.
- The mismatch of the variants was predicted, not run. No Monte Carlo of an extracted variant was made.
- The corrections were measured at tt, ss, ff and slow-cold only. Fast-hot and the passive crossings were not run on the variants.
- Half units (four series MIMs) were not drawn. The trimmed resistor reached the limits, so they were not needed.
- The characterisation files design/char/stage.json, inverter.json and mismatch.json come from ``make char`` on commit d1dd06e, with the switch at its least width of 0.3 um at one unit and with the passive crossings ss_bcs and ff_wcs, which ``abode char`` now always adds. ``make sizing`` on them gives the same units and resistors as before, and only the predicted sigma of u06 moves in the fifth decimal (0.00613 to 0.00612). The earlier model, on which the sizing was first solved, gave one-unit steps up to 0.60 ps (slow_cold) apart from the new one.
