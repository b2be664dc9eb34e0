# abode-spread build

PYTHON ?= python3
ABODE = $(PYTHON) -m abode.cli
CONFIGS = signoff/dca.toml

.PHONY: all netlist gds signoff onecell clear crossings char test clean

all: netlist gds signoff

# xschem needs this folder, and CI starts with an empty HOME
$(HOME)/.xschem:
	mkdir -p $@

netlist: | $(HOME)/.xschem
	$(ABODE) schematic --folder build/xschem --netlist build/netlist

gds:
	$(ABODE) layout dca

signoff: netlist gds
	$(ABODE) signoff dca

# signoff run simulates only benches that a row names, so these benches run here
onecell: netlist gds
	signoff sim signoff/dca.toml onecell --corner tt,ss,ff --out build/sim/onecell

clear: netlist gds
	signoff sim signoff/dca.toml clear --corner tt,ss,ff --out build/sim/clear

# The crossing corners of the step study, run outside CI
crossings: netlist gds
	signoff sim signoff/crossings.toml onecell --corner slow_cold,fast_hot,ss_bcs,ff_wcs --out build/sim/crossings

# The full characterisation, run outside CI; it rewrites design/char
char:
	$(ABODE) char --corners tt,ss,ff,sf,fs,sc,fh --vdd 1.08,1.2,1.32 --samples 30 --seed 11

test: netlist gds
	$(PYTHON) -m pytest -q
	signoff lock
	@status=0; \
	$(MAKE) --no-print-directory onecell || status=1; \
	$(MAKE) --no-print-directory clear || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
