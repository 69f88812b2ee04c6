# Ledrion channel: netlists, benches, tests and sign-off

CELLS := bias csa_core csa_load cr_pz sallen_key out_buf ctl
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/ledrion.toml
BENCH ?= pulse
CORNER ?= tt
PYTHON ?= python3

NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlist sim test signoff check demo powerup-mismatch clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

# what CI runs: tests, the whole sign-off, then the open items
check: netlist test
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

demo: netlist
	$(PYTHON) -m benches.demo

# power-up at ten mismatch samples, both ranges; too long for CI, recorded in doc/powerup.rst
powerup-mismatch: netlist
	signoff sim -j 2 benches/powerup_mismatch.toml powerup --corner tt --samples 10

clean:
	rm -rf build
