# abode-spread build

PYTHON ?= python3
ABODE = $(PYTHON) -m abode
CONFIGS = signoff/dca.toml

VARIANTS = $(shell seq -f 'u%02g' 1 16)

.PHONY: all netlist gds decks dummies spacing signoff onecell clear cells cells_mc controller crossings variants variants_cold sizing char test clean

all: netlist gds signoff

# xschem needs this folder, and CI starts with an empty HOME
$(HOME)/.xschem:
	mkdir -p $@

netlist: | $(HOME)/.xschem
	$(ABODE) schematic --folder build/xschem --netlist build/netlist

gds:
	$(ABODE) layout dca

# The dummy cells of the array
dummies: gds
	$(ABODE) dummies build/gds/dca.gds

# The kit's wide-line space rules on every built GDS
spacing: gds
	$(ABODE) spacing

# The onecell deck of every variant and of the peak cell, and the cells bench of the array
decks:
	$(ABODE) decks --out build/bench

signoff: netlist gds decks
	$(ABODE) signoff dca

# signoff run simulates only benches that a row names, so these benches run here
onecell: netlist gds decks
	signoff sim signoff/dca.toml onecell --corner tt,ss,ff --out build/sim/onecell

clear: netlist gds
	signoff sim signoff/dca.toml clear --corner tt,ss,ff --out build/sim/clear

# The cells bench on the extracted array at tt, ss and ff, run outside CI, and its peak against the onecell bench
cells: netlist gds decks
	@status=0; \
	signoff sim signoff/cells.toml cells --corner tt,ss,ff --samples 0 --out build/sim/cells || status=1; \
	$(ABODE) proof || status=1; \
	exit $$status

# The cells bench's 30 mismatch samples at tt, run outside CI
cells_mc: netlist gds decks
	signoff sim signoff/cells.toml cells --corner tt --samples 30 --out build/sim/cells_mc

# The extracted array from the clear through one modulation period, at tt and ss, run outside CI
controller: netlist gds
	signoff sim signoff/dca.toml controller --corner tt,ss --out build/sim/controller

# The crossing corners, on the peak cell and on the array, run outside CI; the mismatch samples stay at tt
crossings: netlist gds decks
	signoff sim signoff/crossings.toml onecell cells --corner slow_cold,fast_hot,ss_bcs,ff_wcs --samples 0 --out build/sim/crossings

# The onecell bench on every variant, between neighbours of its own kind
variants: netlist gds decks
	signoff sim signoff/variants.toml $(VARIANTS:%=onecell_%) --corner tt,ss,ff --out build/sim/variants
	$(ABODE) profile build/sim/variants --corners tt,ss,ff --plot build/sim/variants/profile.png

# The same at slow-cold, run outside CI
variants_cold: netlist gds decks
	signoff sim signoff/variants.toml $(VARIANTS:%=onecell_%) --corner slow_cold --out build/sim/variants_cold
	$(ABODE) profile build/sim/variants_cold --corners slow_cold

# The variants' sizes, schematics and netlists from the characterisation and the committed corrections of the
# extracted variants; it rewrites design/dca.json and xschem
sizing: | $(HOME)/.xschem
	$(ABODE) size dca --f0 100e6 --delta 0.01 --cells 32 --profile triangle

# The full characterisation, run outside CI; it rewrites design/char
char:
	$(ABODE) char --corners tt,ss,ff,sf,fs --vdd 1.08,1.2,1.32 --samples 30 --seed 11

test: netlist gds decks
	$(PYTHON) -m pytest -v
	signoff lock
	$(ABODE) dummies build/gds/dca.gds
	$(ABODE) spacing
	@status=0; \
	$(MAKE) --no-print-directory onecell || status=1; \
	$(MAKE) --no-print-directory clear || status=1; \
	$(MAKE) --no-print-directory variants || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
