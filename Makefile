# roapeak build. `make` builds the leaf netlists (xschem) and the coil model (python),
# then runs the main job: the echo bench at the typical corner. `make test` runs the
# tests and the sign-off.
SHELL := /bin/bash
# the kit of this IP, whatever PDK the machine sets by default
override PDK := ihp-sg13g2
export PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := tia_core sf_buffer bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COIL := build/coil/roapeak_coil.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build netlists coil echo test pytest signoff sweep-coil headroom clean

all: build echo

build: netlists coil

netlists: $(NETLISTS)

# xschem needs $HOME/.xschem (with an empty HOME some runs exit 1 with no netlist).
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*\b' $@ && grep -q '^X' $@ || { echo "xschem wrote no subcircuit $* with devices into $@"; rm -f $@; exit 1; }

coil: $(COIL)

$(COIL): roapeak/coil.py roapeak/coil.toml
	$(PYTHON) -m roapeak.coil --geometry roapeak/coil.toml --out $@

# The main job: the echo bench at the typical corner, printing its figures.
echo: build
	signoff sim signoff/roapeak.toml echo --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$rc

test: build pytest signoff

# Records too long for CI (design review R2): the coil's inductance against bw_ratio
# and peaking at the typical corner; the results are recorded in the design notes, section "Coil sweep at tt".
sweep-coil: build
	$(PYTHON) tools/sweep_coil.py

# Records too long for CI (design review R13): M1 and M2 margins over saturation in 30
# fixed-seed mismatch samples at fast_hot and at ff 1.14 V 125 C wcs; the results are
# recorded in the design notes, section "Headroom over mismatch".
headroom: build
	signoff sim sweeps/roapeak.toml headroom --corner fast_hot,ff_hot_low_wcs --samples 30 --schematic -j 2 --out build/signoff/headroom

clean:
	rm -rf build
