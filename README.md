# abode-spread

abode-spread designs, lays out and signs off the delay-cell array (DCA) of a spread-spectrum clock
generator, and the ring oscillator that clocks it, on IHP SG13G2 at 1.2 V. The Python package `abode`
characterises, sizes, draws and measures the cells. The design is described in the abode-spread
architecture, and the design review table is in doc/design_review.rst.

## Set-up

On a fresh machine with the tools below, two commands build and check everything:

    make          # builds every netlist and GDS from source and runs abode signoff dca
    make test     # builds, runs pytest and the onecell bench, runs signoff run on every configuration, prints signoff/pending

`.ci/run` installs the Python packages and calls `make test`.

## Tools the project needs

| tool | used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS and RC extraction of every cell, the benches on the extracted netlists, the planted faults |
| ngspice 45 | simulation, with the kit's `.spiceinit` beside each deck and `PDK=ihp-sg13g2` |
| xschem | netlists the generated schematics in batch |
| KLayout (Python module `klayout`) | the layout generators |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |
| Python 3.10 or newer | numpy, scipy, sympy, jinja2, matplotlib, klayout, pytest |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item is listed in signoff/pending, which CI prints. No release is cut while that list holds a row.

## Layout of the repository

| path | contents |
|---|---|
| abode/ | the package: command line, kit, sizing file, schematic rendering, layout primitives and cell generators |
| abode/templates/ | jinja2 templates of the xschem schematics and symbols |
| design/dca.json | the sizes that the schematic template and the layout generator both read |
| xschem/ | generated schematics and symbols, and the project's xschemrc |
| benches/ | the signoff benches and their post scripts |
| signoff/ | dca.toml, ring.toml, the locked limits and the pending list |
| tests/ | pytest cases, and faults/ for the planted faults |
| doc/ | the design review table |

## Commands

| command | does |
|---|---|
| abode layout dca | writes the GDS of every delay cell variant in design/dca.json to build/gds |
| abode schematic | renders the xschem schematics and symbols into xschem/ (add `--folder build/xschem --netlist build/netlist` to netlist them, as make does) |
| abode signoff dca | runs `signoff run signoff/dca.toml` |
| make onecell | runs the onecell bench on the extracted peak cell at tt, ss and ff with `signoff sim` |

`abode char`, `abode size`, `abode bench`, `abode spectrum` and `abode views` are not written yet. They exit
with a message that says so.

Every command takes `--kit`, which accepts only `ihp-sg13g2`. A missing or garbled input stops a command
with a message that names the file and line.

## The delay cell

`dca_cell_u16` is the peak cell of the array. Inverter 1 drives a series rppd resistor into the slow node,
where a bank of 16 cap_cmim units reaches vss through an NMOS switch gated by the cell's state bit. Inverter
2 restores the edge, and a static master-slave flop with an asynchronous clear, clocked by the cell output,
holds the state bit.

| port | function |
|---|---|
| ci | clock in |
| co | clock out, also the flop's clock |
| d | shift input, from the q of the next cell |
| q | state bit, to the switch gate and to the previous cell |
| clr | clears the flop while high |
| vdd, vss | supplies |

The onecell bench (benches/onecell.sp) places the cell between a driving and a loading cell of the
same kind, discards one warm-up period, loads the flop with 0 and then with 1, and prints dd_ps, the change
of the delay from the cell's input to the loading cell's output. Its post script voids a run when an edge
is missing or when the Q = 0 delay moves by more than 1 ps over the two edges after the warm-up. It also
prints dd_slow_ps, the same step read at the slow node's 50 % crossing, and passive_share, their ratio.
`signoff run` simulates only benches that a specification row names, so `make test` runs this bench
through `signoff sim`.

The layout generator takes the unit count from the sizing file, so a variant with fewer units needs only
a new entry under `cells`.
