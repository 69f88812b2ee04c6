# Ledrion channel: netlists, benches, tests and sign-off

CELLS := bias csa_core csa_load cr_pz sallen_key out_buf ctl ref_buf
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/ledrion.toml
BENCH ?= pulse
CORNER ?= tt
PYTHON ?= python3

NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlist subckt layout extracted layout-picture gate-resistance sim test signoff check demo powerup-mismatch crossings curves clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

# the same leaves as subcircuits, for a deck that includes leaves its configuration does not list
SUBCKTS := $(CELLS:%=build/subckt/%.spice)

subckt: $(SUBCKTS)

build/subckt/%.spice: build/cells/%.spice
	@mkdir -p build/subckt
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

# Magic writes the generated device cells beside the top cell, so it runs in build/layout
layout: build/layout/csa_core.mag

build/layout/csa_core.mag: layout/csa_core.tcl
	@mkdir -p build/layout
	cd build/layout && rm -f *.mag csa_core.gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/csa_core.tcl > magic.log 2>&1
	@test -s $@ || { echo "no layout from layout/csa_core.tcl, see build/layout/magic.log"; exit 1; }

# Magic's extraction of the drawn core with each device's parallel fingers merged, which the
# channel's benches simulate (about nine times faster than finger by finger)
extracted: build/extracted/csa_core.merged.spice

build/extracted/csa_core.merged.spice: build/layout/csa_core.mag build/cells/csa_core.spice meas/fingers.py
	signoff extract signoff/csa_core.toml csa_core
	$(PYTHON) -m meas.fingers build/extracted/csa_core.spice $@

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/csa_core.gds doc/csa_core_layout.png

# the input pair's poly gate resistance, which no extracted netlist carries
gate-resistance: extracted
	$(PYTHON) -m meas.gate_resistance --cell build/layout/$$(cat build/layout/pair_cell).mag

sim: netlist layout extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist subckt layout extracted
	signoff run $(CONFIG)

# what CI runs: tests, the whole sign-off of each configuration, then the open items
check: netlist subckt layout extracted test
	signoff run $(CONFIG)
	signoff run signoff/csa_core.toml
	@echo "signoff/pending:"
	@cat signoff/pending

demo: netlist layout extracted
	$(PYTHON) -m benches.demo

# power-up at ten mismatch samples, both ranges; too long for CI, recorded in doc/powerup.rst
powerup-mismatch: netlist layout extracted
	signoff sim -j 2 benches/powerup_mismatch.toml powerup --corner tt --samples 10

clean:
	rm -rf build

# each block's shortest bench at the three corner crossings; too long for CI, recorded in doc/crossings.rst
CROSSINGS := x_ff_3v0_hot x_ss_cold_rc_low x_ff_cold_rc_high
CROSSING_BENCHES := csa_loop sk_loop buf_loop ref_loop pulse powerup

# a run that fails is shown and makes the target fail at the end, after every other run
crossings: netlist subckt layout extracted
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench at $$corner"; \
	    log=build/crossings/$$bench.$$corner.log; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner > $$log 2>&1 || { status=1; echo "failed, see $$log"; }; \
	    grep -E "^$$bench |^row " $$log; \
	done; done; exit $$status

# the datasheet's curves at tt, each bench in its own folder under build/curves, then doc/*.png;
# too long for CI, described in doc/curves.rst
CURVE_BENCHES := pulses inl800 inl200 csa_loop sk_loop buf_loop ref_loop powerup xtalk leakage

# a run that fails is shown and makes the target fail at the end, after every other run and plot
curves: netlist subckt layout extracted
	@mkdir -p build/curves
	@status=0; for bench in $(CURVE_BENCHES); do \
	    echo "== $$bench at tt"; \
	    log=build/curves/$$bench.log; \
	    signoff sim -j 2 benches/datasheet.toml $$bench --corner tt --out build/curves/$$bench > $$log 2>&1 || { status=1; echo "failed, see $$log"; }; \
	    grep -E "^$$bench " $$log; \
	done; \
	$(PYTHON) -m benches.curves || status=1; \
	exit $$status
