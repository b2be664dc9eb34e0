# abode-spread

abode-spread designs, lays out and signs off the delay-cell array (DCA) of a spread-spectrum clock
generator, and the ring oscillator that clocks it, on IHP SG13G2 at 1.2 V. You give the array a
fixed-period clock and it returns the same clock with every edge moved by a triangle-shaped edge jitter.
The Python package `abode` characterises, sizes, draws and measures the cells.

The plan of the design is "abode-spread architecture", and the reference paper is "Spread Spectrum Clock
Generator With Delay Cell Array to Reduce Electromagnetic Interference". Both are kept in the project's
shared folder beside this repository, with the design review of the plan, and are not part of the
repository. "Design review" (under doc/) lists the findings of the reviews with the test or run that covers
each, "Step study" gives the choice of the delay cell, and "Sizing the variants" gives the sizing of the 16
variants.

## The design

### The delay cell

The array uses 16 variants of one delay cell, `dca_cell_u01` to `dca_cell_u16`, where variant n adds n/16 of
the peak step ("Sizing the variants"). `dca_cell_u16` is the peak cell, chosen by the step study ("Step study").
Inverter 1 drives a series rppd resistor, drawn in three upright segments, into the slow node `s`. A bank of 1 to
8 units, each a pair of cap_cmim in series, reaches vss from `s` through an NMOS switch gated by the cell's state
bit. The switch width follows the unit count ("Sizing the variants, How the solver works"). Each variant has
its own unit count and resistor. Inverter 2 restores the edge, with an rppd in the source of each of its devices.
A static master-slave flop with an asynchronous clear (`dca_flop`, its own xschem cell) holds the state bit. It
is clocked from the cell output through two small inverters (ckb and ck), so that the output drives one gate of
the flop. In the master, an inverter drives mb from m and a NOR of mb and clr feeds m back while ck is high. In
the slave, a NOR of sl and clr drives q. A high clr therefore forces m to 0 and mb to 1 while the master holds,
and q to 0 in either phase, so the cleared state holds when clr falls in either phase of co.

| port | function |
|---|---|
| ci | clock in |
| co | clock out, also the flop's clock |
| d | shift input, from the q of the next cell |
| q | state bit, to the switch gate and to the previous cell |
| clr | clears the flop while high |
| vdd, vss | supplies |

The onecell bench (the template abode/templates/onecell.sp.j2, written out by `abode decks`) places the peak cell between a driving and a loading cell of the
same kind, discards one warm-up period, loads the flop with 0 and then with 1, and prints dd_ps, the change
of the delay from the cell's input to the loading cell's output. Its post script voids a run when an edge
is missing, when the Q = 0 delay moves by more than 1 ps over the two edges after the warm-up, when an input edge lies
outside its period or the output edge more than half a period after it, and when the step is 0.02 ps or less,
the rounding of the logged times. It also prints dd_fall_ps for the falling edge, dd_slow_ps (the step read at
the slow node's 50 % crossing),
passive_share (their ratio), skew_ps (the cell's falling delay minus its rising delay with Q = 0), and the
current that the peak cell draws from its own supply with Q = 0, with Q = 1 and their mean (current_ua).

Most runs of this bench print "WARNING: V(i1,c) voltage is greater than specified by vmax" and the same for
i2, for some rppd devices. Every such line lies between ngspice's "Starting dynamic gmin stepping" and
"Dynamic gmin stepping completed", so it comes from a Newton iterate of the operating-point search, and none
is printed during the transient. An earlier cell's run was traced to one rejected iterate of a gmin step
(4.95e10 V against the model's default vmax of 9.9e9 V), while its accepted solution put at most 1.24 V
across the pair.

The clear bench (benches/clear.sp) drives two chains of a driving cell, the cell and a loading cell from one
clock. Chain a releases clr in the middle of a high phase of the cell's output and chain b in the middle of a
low phase, with d held at 0. Its post script fails the run when q of either cell rises above 10 % of the
supply before the next load edge, when a release lies within 1 ns of an edge of its phase, or when q does not
load the 1 that d offers afterwards. An edge measure that failed or is absent also fails the run, with the edge
named, whether or not a check reads it. It prints q_max_high_mv, q_max_low_mv, the release margins and the
clock-to-q delays. The landed_clear fault puts the earlier master back, a NOR of m and clr that forces mb to
0, and the bench must then fail.

`make variants` runs the deck of each variant, which `abode decks` writes from the same template, through
signoff/variants.toml. The benches run with KLU and a 20 ps time-step limit, set in signoff's `[spice]` table
and in the deck. These settings were chosen before the variants were sized, on onecell runs of the peak cell
at tt, ss, ff and slow-cold. They gave the steps of the earlier 5 ps runs without KLU within 0.1 ps, and the
tt run took 14 s against 92 s.

`signoff run` simulates only benches that a specification row names, so `make test` runs these benches
through `signoff sim`.

The layout generator takes each variant's unit count and resistor from design/dca.json. Every variant has the
footprint of the peak cell, and the generator refuses a bank of more than 8 pairs and a resistor longer than the
cell holds.

### The array

The top cell `dca` places one row, from left to right: the input cell `dca_in`, a dummy, cells 1 to N, a second
dummy, the controller `dca_ctrl` and the output cell `dca_out`. Cell n uses variant min(n, N + 1 - n), and both
dummies use `dca_cell_u01`, the variant of the end cells. Every delay cell has the same footprint and the cells
abut at a pitch of 33.83 um, so every cell sees the same neighbours. The row is 1306.04 um long and 13.85 um high,
and with the vss band below it (see below) the top cell takes 1306.04 x 15.25 um, 19,917 um2 in `signoff run`,
against the 20,000 um2 of the area row.

| port | function |
|---|---|
| clk_in | fixed-period clock |
| en | spreading is enabled while high, and low clears every flop of the array and the controller |
| clk_out | spread clock, buffered for a 20 fF load |
| vdd, vss | supplies, on the Metal1 rails of the row |

`dca_in` buffers clk_in into c_0 with two inverters (0.5/1 um, then 1/2 um) and inverts en into clr (1/2 um).
`dca_out` buffers c_N into clk_out with an inverter of 0.5/1 um and one of 1/2 um in two fingers. Both are drawn on
the delay cell's row, as the controller is.

The cells connect on lines above and below the row, each net on its own line, so that the cells themselves stay
as they were signed off. No line of the top cell runs under, over or beside a bank, because metal near the Metal5
islands of a bank loads the floating middle plates of its series pairs and shrinks the cell's step.

| nets | line (um above the vss rail) | taps |
|---|---|---|
| c_0 .. c_N, even n | Metal3 at 12.45, above the banks | a Metal4 drop from the co track; the ci track extended on Metal3 to 0.23 um short of the cell's right edge, right of the bank, and a Metal4 drop there |
| c_1 .. c_N-1, odd n | Metal3 at 12.9 | as above |
| q_2 .. q_N, from cell n + 1's q to cell n's d | Metal4 at -0.8, below the row | Metal4 drops from the d track and the q track |
| ctrl_out, into cell N's d | Metal4 at -0.8 | Metal4 drops from the d track and the controller's out |
| clr | Metal4 at -1.25 | a Metal4 drop from every cell's clr track and dca_in's, and a Metal5 drop from the controller's, across ctrl_out |

c_N runs on its line from cell N over the second dummy and the controller to the controller's clk and to dca_out.
The drops cross the chain lines on Metal4, and the state segments never overlap, so one line holds them all. The
lines still couple to the islands through their fringe field. In cell 16 of the extracted array the lines and the
vss band add 0.09 fF to each pair's middle plate over dca_cell_u16 extracted alone, where the lines inside the row
added 0.36 fF (signoff's "rc" extraction in `make cells`, before and after this wiring).

Every chain net c_0 .. c_N is labelled on its Metal3 line and every state net q_2 .. q_N on its Metal4 line in the
top cell, and q_1, ctrl_out, the counter's bits count_0 .. count_5 and the ports are labelled on Metal3 in the top
cell, because benches and faults reach only the nets that the top cell labels. The top cell also joins the NWell
of every pair of neighbours, which would otherwise lie 0.19 um apart, inside the NWell space.

Each dummy has its ci and d tied to the vss rail through a Metal5 drop, and its clr tied to the vdd rail through a
Metal4 drop, so its flop is held clear. Its co and q are left open.

`abode dummies` reads the delay-cell instances (dca_cell_u01 to dca_cell_u16) that the top cell `dca` places
directly. They must lie in one row at one pitch, exactly on the 5 nm grid, and there must be at least three.
The first and the last must be dummies, which means that their `ci` label on Metal3 reaches a `vss` label of the
top cell's own Metal1 through Metal1 to TopMetal1 and their vias, and no other cell's `ci` may reach it. Both
dummies must have the bounding box size of the inner cells. The command prints every cell it found and each
problem with the GDS named. It does not check that a dummy's flop is held clear.

The supply reaches the row at the `vdd` and `vss` labels at its left end, and a 0.6 um Metal1 rail alone would put
about 200 ohm between that end and the controller. The top cell therefore straps both rails along the whole row.
`vss` runs on Metal1 to Metal3 in a band of 1.4 um below the row, joined by a via stack every 10 um. `vdd` runs on a
TopMetal2 strap over the top 2 um of the row, where the banks leave Metal5 and TopMetal1 free, fed from the rail by
a via stack in every delay cell, left of its bank. No strap runs under or beside a bank, because metal there would
load the floating middle plates of the series pairs and shrink every step.

The q16_wire_cut fault leaves out the Via3 and the Metal4 drop that join q_17 to cell 16's d track, so that d floats. LVS of `dca` must
fail, and so must the profile row of the cells bench, whose run is void with a message that names cell 16.

### The cells bench

The cells bench (the template abode/templates/cells.sp.j2, written out by `abode decks` as build/bench/cells.sp)
runs the extracted array from a set state. The state nets start from the pattern 1001 (q_1 = 1, q_2 = 0, q_3 = 0,
q_4 = 1, repeated) and the counter from N - 1, both set with `.ic` on nets that the top cell labels. The first
rising edge is a warm-up edge. Rising edges 1 to 3 and falling edges 0 to 2 then see two shifts, and in each shift
half of the cells flip while both neighbours of every flipping cell hold. The controller feeds cell N a 1 and then
0s, which continues the pattern. The run lasts 64 ns, until rising edge 3 has left the array at ss.

The post script (benches/cells_post.py) follows every edge from c_0 through c_N to clk_out and reads each cell's
state bit as the edge enters it. dD_n is the change of the delay from c_n-1 to c_n+1 (to clk_out for cell N)
between the two edges around the shift in which cell n flips while both its neighbours hold. It prints dd_01 ..
dd_N, peak_ps (the largest dD_n), profile_error (the largest |e_n|, with e_n = dD_n / peak - ideal_n) and error_01
.. error_N, the same figures of the falling edges with `_fall` in their names, warmup_ps and margin_ns. It voids
the run when a cell was not seen flipping with both neighbours holding (naming the cell), when an edge is missing
or the run ended before the last edge left the array, when a state bit reads between 20 % and 80 % of the supply,
when cell 1's Q = 0 delay moves by more than 1 ps between rising edges 1 and 2 (or falling edges 0 and 1), and on
an unparsed line.

`abode proof` compares the cells bench's peak_ps and peak_fall_ps with the onecell bench's dd_ps and dd_fall_ps at
tt, ss and ff, within 10 %, and `make cells` runs it after the bench. The cells bench and its faults are declared in
signoff/cells.toml, which includes dca.toml, and run outside CI, because its 33 runs take about 3.7 CPU hours
(CI time below), so CI's `signoff run` leaves the cells rows open. You run the whole of it with
`signoff run signoff/cells.toml`, which took 56 minutes on 8 cores.

| figure, rising edges | tt | ss | ff |
|---|---|---|---|
| peak_ps (70 to 140 ps) | 90.05 | 117.41 | 70.60 |
| profile_error (at most 0.08) | 0.0845 | 0.0689 | 0.0355 |
| peak against the onecell bench (within 10 %) | -2.9 % | -2.0 % | -3.7 % |

The figures come from `signoff run signoff/cells.toml` and `make cells` on commit daaf158. Over the 30 mismatch
samples at tt the largest sigma of e_n is 0.0097 (cell 15), against 0.04. The profile row is missed at tt by cell 4,
whose step is 14.9 ps while cell 29 of the same variant reads 20.5 ps. The two cells of a variant flip in opposite
directions in this bench, with their neighbours in different states, and the variants are sized between
neighbours of their own kind (finding U5 of the review record). The two profile faults show their catch (the
wire cut voids every run and names cell 16, the halved peak cell reads a profile error of 0.49 to 0.50), but
signoff credits neither while the clean array misses the profile row at tt.

On the output, the falling edges miss the profile row at ss, in the periods where four to six counter bits
toggle (signoff/pending). The array misses the supply current row at tt (signoff/pending).

### The controller

The controller `dca_ctrl` sits beside the last cell and feeds its `d`. It is a synchronous binary counter of
k = log2(2N) bits (6 in the 32-cell array), clocked by the last cell's `co`, and its output is the inverse of the
top bit, so `out` is 1 for N periods and 0 for the next N. A high `clr` clears every flop, so the first N periods
after the clear give 1. Each bit is a `dca_flop`, the same cell as in the delay cells. Bit 0 toggles through an
inverter. Every further bit toggles when all lower bits are 1. A NAND and an inverter form the carry into the next
bit, and the bit's next value is a NOR of that carry and of the NOR of the bit and its incoming carry, which is
the bit XOR its incoming carry. Every gate uses the flop's device sizes. The counter needs N to be a power of two,
and `abode schematic` and `abode layout dca` stop with a message on any other cell count and write nothing.

| port | function |
|---|---|
| clk | clock, the last cell's `co` |
| clr | clears every flop while high |
| out | the last cell's `d`, the inverse of the top count bit |
| count_0 .. count_k-1 | the flops' q, for the top cell to label the counter's state |
| vdd, vss | supplies |

The layout uses the delay cell's row (rails, height, tap rows and wells), so that it abuts the cells in one row, and
places the same `dca_flop` cell once for every bit with its gates to its right. It uses Metal1 to Metal3 only, so
that the top cell can route over it on Metal4. Every port except the supplies is labelled on its own Metal3 track,
and `clr` runs at the height of the delay cell's `clr` track.

`make controller` on commit 0ffccb3, with the top cell's lines below the row, passes at tt (ctrl_out high for 32
periods and low for 32, no shift error). At ss its post script voids the run, because ctrl_out reads 1 for 31
periods and then 0 for 32. The cause has not been found yet.

## Set-up

You need the tools below on your PATH and the kit under `$PDK_ROOT/ihp-sg13g2`. Get the `abode` command of
this checkout with an editable install, from the checkout's root:

    python3 -m pip install -e .

`python3 -m abode` runs the same command without an install, when you start it in the checkout's root, and
the Makefile calls it that way, so `make` and `make test` work on a fresh clone. If the `abode` on your PATH
belongs to another checkout, it refuses to run inside this one and tells you to install this one.

Every command takes its default paths from the checkout's root, wherever you start it, and a path that you
give on the command line as you give it. Two commands build and check everything:

    make          # builds every netlist and GDS from source and runs abode signoff dca
    make test     # builds, runs pytest, the onecell, clear and variant benches and signoff run, prints signoff/pending

`.ci/run` installs the Debian and Python packages, and calls `make test`.

| tool | used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS and RC extraction of every cell, the benches on the extracted netlists, the planted faults |
| ngspice 45 | simulation, with the kit's `.spiceinit` beside each deck and `PDK=ihp-sg13g2` |
| xschem | netlists the generated schematics in batch |
| KLayout (Python module `klayout`) | the layout generators, the kit's DRC deck that signoff runs, and `abode spacing` |
| Magic | RC extraction in signoff |
| Netgen | LVS in signoff |
| patch | applies the planted faults in tests/faults to a copy |
| make, sed | the Makefile |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |
| Python 3.10 or newer | numpy, scipy, sympy, jinja2, matplotlib, klayout, pytest |

The kit's DRC deck, which signoff runs, reports a space under the wide-line rules M1.e, M1.f, Mn.e, Mn.f and
TM2.bR only where one of the two lines is narrow. It misses the space between two wide lines, such as the Metal5
islands of a bank. `abode spacing` checks these rules on every built cell in pytest, and the planted fault
island_space shows that it catches islands at the narrow-line space of 0.21 um.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item is listed in signoff/pending, which CI prints. No release is cut while that list holds a row.

## Commands

Every command takes `--kit`, before or after the subcommand, which accepts only `ihp-sg13g2`, and `--help`
shows each option with its default. A missing or garbled input stops a command with a message that names the
file and line, and an output that cannot be written stops it with a message that names the path. Either way the
command exits with 2 and puts nothing in place, because it renders every output into a scratch folder first.
The table gives the commands in the order of the design flow. `make` runs the steps from `abode schematic`
on, and the characterisation and sizing steps rewrite committed files under design/ and xschem/, so run them
only when you change the cell.

| command | does |
|---|---|
| abode char --corners tt,ss,ff,sf,fs --vdd 1.08,1.2,1.32 | sweeps one inverter and one switched-load stage of design/cell.json between real neighbours at these corners and supplies and at the crossings (slow_cold, fast_hot, ss_bcs and ff_wcs, always added), fits their delay with scipy, writes design/char/ and plots into build/char; `--samples 30 --seed 11` adds the Monte Carlo and the Pelgrom fit. It writes nothing when `abode size` would refuse the result, and it exits with 1 after writing its files when the nominal design fails the judge, naming the figure that failed. The committed design/char/stage.json fails the judge, because the schematic stage's slow_cold steps (141.3 ps rising and 142.7 ps falling) lie above the judged window |
| abode char --extracted build/sim/onecell build/sim/crossings | reads the extracted peak cell's steps at tt, ss, ff and slow_cold into design/char/extracted.json, from the runs of `make onecell` (tt, ss and ff) and `make crossings` (slow_cold). It names a missing corner and writes nothing |
| abode char --variants build/sim/variants build/sim/variants_cold | reads every extracted variant's steps at tt, ss, ff and slow_cold into design/char/variants.json, from the runs of `make variants` (tt, ss and ff) and `make variants_cold` (slow_cold). It names a missing run and writes nothing |
| abode size dca --f0 100e6 --delta 0.01 --cells 32 --profile triangle | solves every variant's units, switch and resistor for the triangle, corrected by the extracted variants' steps in design/char/variants.json, prints the predicted error of each at every corner, and writes design/dca.json, the schematics and symbols in xschem/ and the netlists in build/netlist ("Sizing the variants"). It removes the views and netlists of variants that the new sizing does not name, and it refuses a cell count other than the one that signoff/dca.toml lists variants for (32). `--no-variants` sizes from the fitted model alone, and a peak step that the cell cannot centre is refused with the range that it can |
| abode schematic | renders the xschem schematics and symbols into xschem/ (add `--folder build/xschem --netlist build/netlist` to netlist them, as make does), and stops naming PDK_ROOT when the kit is missing |
| abode layout dca | writes the GDS of every delay cell variant in design/dca.json, of the controller and of the array `dca` to build/gds |
| abode decks | writes the onecell bench deck of every variant in design/dca.json to build/bench (onecell_u01.sp to onecell_u16.sp), the peak cell's as onecell.sp, and the cells bench of the array as cells.sp |
| abode dummies [GDS] | checks the dummy cells of the array's top cell `dca` in build/gds/dca.gds or the GDS you name, and exits with 1 when a check fails and 2 when the GDS is missing or cannot be read |
| abode spacing [GDS...] | checks the kit's wide-line space rules (M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR, with the values of the kit's rule file) on every GDS in build/gds, or on the GDS files and folders you name. It prints each broken rule with its count and first three places, and exits with 1 when a rule is broken and 2 when a GDS or the rule file is missing or cannot be read |
| abode profile RUNS... --corners tt,ss,ff | reads the variants' onecell runs, prints dD_n / peak and the worst error of each corner, and fails past the profile limit that `abode size dca` keeps ("Sizing the variants"); `--plot FILE` draws it. It refuses a variant and corner that two run folders hold, as `abode char --extracted` and `--variants` do |
| abode bench dca --mc 30 --seed 11 | runs `signoff sim signoff/cells.toml cells --schematic --samples 30 --seed 11` on the schematic netlists, with the benches of the specification's rows that exist, and prints signoff's table; `--corner` narrows the corners |
| abode proof | compares the peak step of the cells bench of `make cells` with the onecell bench of `make onecell` at tt, ss and ff, within 10 %, and exits with 1 past it |
| abode spectrum tests/cases/spectrum/triangle_100ps.csv --harmonic 5 | reads the output edges of one run from a CSV, prints the attenuation at the 5th harmonic from the zero-RBW line spectrum beside eq. (1), and exits with 1 when its FFT cross-check differs by more than 0.1 dB; `--plot FILE` draws the lines ("The spectrum of output edges" below) |
| abode signoff dca | runs `signoff run signoff/dca.toml` |
| make sizing | runs `abode size dca` with the committed corrections, as design/dca.json names it |
| make char | the full characterisation with the Monte Carlo, run outside CI ("Step study, Characterisation" gives the time of its recorded run) |
| make dummies | builds the GDS and runs `abode dummies` on the array |
| make spacing | builds the GDS and runs `abode spacing` on every cell |
| make onecell | runs the onecell bench on the extracted peak cell at tt, ss and ff with `signoff sim` |
| make clear | runs the clear bench on the extracted peak cell at tt, ss and ff with `signoff sim` |
| make variants | runs the onecell bench on every extracted variant at tt, ss and ff, between neighbours of its own kind, and `abode profile` on the runs |
| make variants_cold | the same at slow-cold (outside CI) |
| make crossings | runs the onecell bench on the extracted peak cell and the cells bench on the extracted array at slow-cold, fast-hot and the two passive crossings (outside CI) |
| make cells | runs the cells bench on the extracted array at tt, ss and ff with `signoff sim`, and `abode proof` on its runs (outside CI) |
| make cells_mc | runs the cells bench's 30 mismatch samples at tt (outside CI) |
| make controller | runs the controller bench on the extracted array at tt and ss (outside CI, about an hour a corner) |

`abode size ring` and `abode views` are not written yet. They exit with a message that says so.

### The spectrum of output edges

`abode spectrum` is the post-processing of the modulation bench, and you can run it on any edge file without a
simulation or the kit. The file is a CSV with a header line, one row an edge in time order, and lines that start
with `#` are skipped.

| column | contents |
|---|---|
| time_s | the 50 % crossing of the output, in seconds |
| edge | `rise` or `fall` |
| phase | `fixed` for the unmodulated clock, `spread` for one whole modulation period |

The fixed rows must hold at least two whole periods, each within 0.1 % of 1/f0, and T0 is their mean period.
The spread rows must hold exactly 2N rising and 2N falling edges, so their modulation period is Tm = 2N·T0 and
fm = 1/Tm. Both phases start with a rising edge, and in each of them rising and falling edges take turns.
`--f0` (100e6) and `--cells` (32) give f0 and N.

Each phase is a waveform of levels 0 and 1, and its lines are the Fourier coefficients |c_k| over one period of
that phase, computed in closed form from the edge times. The fixed clock's lines lie at multiples of f0 and the
spread clock's at multiples of fm, so the resolution bandwidth is zero and no window is applied. The command
also samples the spread waveform over Tm with at least 4096 samples in its shortest high or low time, rounded up
to a power of two, and takes numpy's FFT of it. It prints these figures as `name = number` lines after a
`reading` line that names the file:

| figure | meaning |
|---|---|
| attenuation_db | 20·log10 of the fixed line at n·f0 over the largest spread line from (n - 0.5)·f0 to (n + 0.5)·f0, both ends included |
| attenuation_fft_db | the same with the spread lines from the FFT |
| eq1_db | eq. (1) of the reference paper, 10·log10(δ·n·f0 / fm), evaluated by sympy, and left out when δ = 0 |
| delta | δ, the largest period jitter of the spread rows' rising edges over T0 |
| fm_hz | the modulation frequency fm |
| largest_line_hz | the frequency of the largest spread line in the band |
| fft_samples | the FFT's sample count over Tm |

On the committed ideal triangle of 100 ps peak the command prints:

    $ python3 -m abode spectrum tests/cases/spectrum/triangle_100ps.csv --harmonic 5
    reading tests/cases/spectrum/triangle_100ps.csv
    attenuation_db = 6.8455
    attenuation_fft_db = 6.8452
    eq1_db = 5.0515
    delta = 0.010000
    fm_hz = 1562500.0
    largest_line_hz = 498437500.0
    fft_samples = 1048576

The command exits with 1 when attenuation_db and attenuation_fft_db differ by more than 0.1 dB. It stops with a
message that names the file and line (or the option), exits with 2 and writes nothing on a bad edge file, on a
harmonic below 1, and on a fixed clock without a line at n·f0 (a 40 % duty clock has none at the 5th harmonic). It also stops when
the period jitter of the spread rows' rising edges does not keep one sign for exactly N periods and take the
other sign for the next N, where the last period ends on the first rising edge plus Tm. A spread phase without
any period jitter passes. `--plot FILE` draws the spread lines and the fixed line around n·f0 in dB relative to
the fixed line, with eq. (1) marked and the edge file named.

The edge files under tests/cases/spectrum/ are written by generate.py beside them from the edges of eq. (9):
ideal triangles of 0, 35, 70, 100 and 140 ps peak, the 100 ps triangle with cell 16's step halved, and the
100 ps triangle at 40 % duty. A falling edge carries the edge jitter of the rising edge after it, because the
bits shift on the rising edge.


## The repository

| path | contents |
|---|---|
| abode/ | the package, one module for each step (table below) |
| abode/templates/ | jinja2 templates of the characterisation decks, the onecell bench deck, and the xschem schematics and symbols |
| design/cell.json | the chosen cell of the step study, which `abode char` characterises and `abode size dca` starts from |
| design/dca.json | the sizes of every variant, written by `abode size dca`; the schematic template and the layout generator read only this file |
| design/char/ | the characterisation data and fits that `abode char` writes, and the extracted steps that `abode char --extracted` and `--variants` write |
| xschem/ | generated schematics and symbols of the flop, the variants, the controller and the array, and the project's xschemrc |
| benches/ | the clear and controller benches, the post scripts of the benches and their shared log reader |
| signoff/ | dca.toml (the variants, the array and the ring), crossings.toml (the crossing corners of the step study), variants.toml (the onecell bench on every variant), the locked limits and the pending list |
| tests/ | pytest cases, and faults/ for the planted faults |
| doc/ | the design review table, the step study and the sizing of the variants |

The package's modules follow the command line, and none imports another in a cycle.

| module | contents |
|---|---|
| cli.py | the command line |
| files.py | the project's root, from which default paths are taken, and outputs put in place together |
| corners.py | the corner table, with signoff's names (tt, ss, ff, sf, fs, slow_cold, fast_hot, ss_bcs, ff_wcs) |
| spice.py | deck rendering from the templates, the ngspice runner (one thread a run, one folder a worker) and its progress line |
| runs.py | the one reader of signoff run folders and bench logs, and the profile error |
| model.py | the fitted stage model (variables, nominal point, prediction) and the judge of the nominal stage |
| char.py | the sweeps and fits of `abode char`, and their plots |
| mismatch.py | the Monte Carlo and the Pelgrom fit |
| size.py | the solver of `abode size` |
| design.py | reading and checking the sizing and characterisation files under design/ |
| schematic.py | xschem symbols, schematics and netlists |
| profile.py | `abode profile` |
| spectrum.py | `abode spectrum`, the zero-RBW spectrum of output edges |
| dummies.py | `abode dummies`, the check of the dummy cells in the array's GDS |
| spacing.py | `abode spacing`, the check of the kit's wide-line space rules on built GDS files |
| layout/ | primitives.py and one generator for each cell: dca_flop.py, dca_cell.py, dca_ctrl.py and dca.py for the array |

## CI time

`.ci/run` on a clean clone of commit 9abd512, with an empty HOME and `CI=true`, pinned to two cores, took 18 min 47 s
of wall time and 31.1 CPU minutes.

| step | time |
|---|---|
| pytest, 815 cases | 211 s |
| drc, lvs and rc extraction of the 16 variants, the controller and the array | 44, 38 and 70 s |
| faults: cmim_spacing, island_space, landed_clear and q16_wire_cut | 215 s |

The rest of the run, about 9 minutes, went to the install, the builds and the onecell, clear and variant benches.

The cells bench, the controller bench and the crossings are not run in CI. One run of the cells bench on the
extracted array of commit daaf158, timed with `/usr/bin/time -v` on one ngspice thread, four runs side by side
on eight cores, took the figures below.

| run | CPU time | peak memory |
|---|---|---|
| tt | 422 s | 207 MB |
| ss | 303 s | 220 MB |
| ff | 436 s | 207 MB |
| one mismatch sample at tt | 407 s | 208 MB |

The specification's rows ask for 33 such runs (tt, ss, ff and 30 samples at tt), about 223 CPU minutes, and the
two profile faults add six runs and their builds, about 45 more. With the 31 minutes above that is more than
twice the 120 CPU minutes that CI has on two cores, so no row, corner or sample was dropped and the cells rows stay
open in CI. `signoff run signoff/cells.toml` on daaf158 took 55 min 38 s of wall time and 260 CPU minutes on eight
cores. Two levers of the plan were tried on the extracted array:

| lever | measured on | before | after |
|---|---|---|---|
| abstol=1e-9 in signoff's `[spice]` (it was 1e-10), in place | 25 ns of the controller bench at tt | 6.5 Newton iterations a timepoint, 159 s | 3.1, 75 s, output edges within 0.06 ps |
| the operating point without gmin stepping (`optran 1 0 1`), withdrawn | the cells bench | about 150 s | about 35 s at tt, but at slow_cold the set state was lost and the run was void |

Gmin stepping fails on the array with its state set, then source stepping fails, and the transient start that
follows finds the operating point. Without gmin stepping the steps at ff moved by up to 0.69 ps and the profile
error from 0.097 to 0.088, because the floating plates of the banks keep whatever voltage the operating point
leaves them. A bench length that follows the corner was not built, because the last edge leaves the array 10.7 ns
before the end of the run at tt (margin_ns), so it could save at most a sixth of each sample's transient, about
30 CPU minutes. The controller bench was last run with abstol=1e-10 and has not been
repeated at 1e-9.
