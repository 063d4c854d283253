# roapeak build
# `make` installs the Python packages that roapeak imports, builds the leaf netlists
# (xschem), the coil model and the drawn core (Magic), then runs the main job: the echo
# bench at the typical corner. `make test` runs pytest, the rule script and the sign-off.
SHELL := /bin/bash
# the kit of this IP, whatever PDK the machine sets by default
override PDK := ihp-sg13g2
export PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := tia_core sf_buffer bias alc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COIL := build/coil/roapeak_coil.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
comma := ,
space := $(subst ,, )

.PHONY: all build packages netlists coil layout layout-png plots rules echo test pytest signoff sweep-coil crossings headroom feeds records margins merged model-case clamp noise-loop blind-time ambient-bound clean

all: build echo

build: packages netlists coil layout

# Python packages from requirements.txt, installed again only when the list changes.
# The stamp records which interpreter they went to.
PACKAGES := build/packages.stamp

packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r $<
	$(PYTHON) -c 'import numpy, pytest, klayout.db, matplotlib'
	@echo "$$($(PYTHON) -c 'import sys; print(sys.executable)')" > $@

netlists: $(NETLISTS)

# xschem needs $HOME/.xschem (with an empty HOME some runs exit 1 with no netlist).
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*\b' $@ && grep -q '^X' $@ || { echo "xschem wrote no subcircuit $* with devices into $@"; rm -f $@; exit 1; }

coil: $(COIL)

$(COIL): roapeak/coil.py roapeak/coil.toml | $(PACKAGES)
	$(PYTHON) -m roapeak.coil --geometry roapeak/coil.toml --out $@

# tia_core drawn in Magic; fix_gds.py adds the EXTBlock that Magic leaves out of rppd.
# Magic exits 0 after a script error, so the GDS is removed first and must exist after.
LAYOUT_GDS := build/gds/tia_core.gds
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/tia_core.tcl layout/fix_gds.py | $(PACKAGES)
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia_core.tcl $@ </dev/null >build/gds/tia_core.magic.log 2>&1 || { tail -20 build/gds/tia_core.magic.log; exit 1; }
	@test -s $@ || { tail -20 build/gds/tia_core.magic.log; echo "magic wrote no $@"; exit 1; }
	$(PYTHON) layout/fix_gds.py $@

# The layout picture in doc/, committed with its generator.
layout-png: $(LAYOUT_GDS)
	$(PYTHON) tools/layout_png.py $(LAYOUT_GDS) doc/tia_core_layout.png

# The datasheet's plots in doc/, committed with their generator, from the folder that
# `signoff run signoff/roapeak.toml` leaves; run that first, because this target does not.
plots: packages
	$(PYTHON) tools/plots.py build/signoff/roapeak/spec --out doc

# LU.b and the wide-metal spacing rules on the drawn core, measured by the project's own script.
rules: $(LAYOUT_GDS)
	$(PYTHON) tools/rules.py $< --top tia_core

# The main job: the echo bench at the typical corner, printing its figures.
echo: build
	signoff sim signoff/roapeak.toml echo --corner tt

pytest: packages
	$(PYTHON) -m pytest -q tests

signoff: build
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$rc

test: build pytest rules signoff

# Records too long for CI (design review R2): the coil's inductance against bw_ratio
# and peaking at the typical corner; the results are recorded in the design notes, section "Coil sweep at tt".
sweep-coil: build
	$(PYTHON) tools/sweep_coil.py

# The records below run on the extracted core; SCHEMATIC=1 runs them on every cell's
# schematic instead (signoff sim --schematic), for a core whose drawing is behind its schematic.
SCHEMATIC ?=
VIEW := $(if $(SCHEMATIC),--schematic)

# Records too long for CI: the whole IP's benches once at each crossing (sweeps/crossings.toml);
# a missed row is printed and the run goes on, and the target fails at the end if any run missed
# or could not run. The results are recorded in the design notes, section "Crossings".
CROSSINGS := ss_hot_bcs ss_cold_wcs ff_hot_low_wcs ff_cold_low_bcs tt_cold tt_hot sf_hot fs_cold tt_bcs tt_wcs
CROSSING_BENCHES := ac loop echo startup ambient ambient_step echo_train overload overload_light alc_power_on
crossings: build
	@mkdir -p build; : > build/crossings.log; failed=""; \
	for c in $(CROSSINGS); do for b in $(CROSSING_BENCHES); do \
	  echo "== $$b at $$c" | tee -a build/crossings.log; \
	  signoff sim sweeps/roapeak.toml $$b --corner $$c $(VIEW) --out build/signoff/crossings 2>&1 | tee -a build/crossings.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || failed="$$failed $$b@$$c"; \
	done; done; \
	if [ -n "$$failed" ]; then echo "crossings: missed or failed:$$failed"; exit 1; fi; echo "crossings: every run met its rows"

# Records too long for CI (design review R13, R23): M1 and M2 margins over saturation in 30
# fixed-seed mismatch samples at fast_hot and at ff 1.14 V 125 C wcs, in the dark and under
# 100 uA of ambient light with the loop settled; the results are recorded in the design notes,
# sections "Headroom over mismatch" and "Records of the ambient loop and the clamp".
headroom: build
	signoff sim sweeps/roapeak.toml headroom --corner fast_hot,ff_hot_low_wcs --samples 30 --schematic -j 2 --out build/signoff/headroom

# Records outside CI (design review R30): the branch currents of tia_core's feeds at ff 1.26 V
# 125 C, in the dark and under 200 uA of ambient light; the feed table built from them is in
# the design notes, section "Feed branches".
feeds: build
	signoff sim sweeps/roapeak.toml feeds --corner ff_hot_high --schematic --out build/signoff/feeds

# Records too long for CI, from the model: the input-referred noise density from 10 kHz to
# 5 GHz and the offset of ref - out over 200 fixed-seed samples, at the five corners. The
# results are recorded in the design notes, section "Model records".
RECORD_CORNERS := tt slow_hot slow_cold fast_cold fast_hot
records: build
	@set -o pipefail; signoff sim sweeps/roapeak.toml records --corner $(subst $(space),$(comma),$(RECORD_CORNERS)) -j 2 --out build/signoff/records 2>&1 | tee build/records.log; rc=$$?; \
	for c in $(RECORD_CORNERS); do \
	  log=build/signoff/records/spec/records/$$c/command.log; \
	  echo "== model records at $$c" | tee -a build/records.log; \
	  grep '^#' $$log | tee -a build/records.log || { echo "records: no model output at $$c"; rc=1; }; \
	done; exit $$rc

# Records outside CI (design review R29): the sign-off's extraction of tia_core with each
# device's fingers merged into the kit's ng device (pre_layout=1), beside the signed-off form
# in which every finger is its own device (pre_layout=0). Both run the ac and loop benches at
# the five corners; the merged form through sweeps/merged.toml. Like make margins, a missed
# locked limit is printed and the target still exits 0; it exits non-zero only when a run
# failed or a figure is missing. The table (also in build/merged.md) goes into the design
# notes, section "Two forms of the extracted core".
EXTRACTED := build/signoff/tia_core/netlists/tia_core.spice
MERGED_NETLIST := build/merged/tia_core.spice

$(EXTRACTED): $(LAYOUT_GDS) signoff/tia_core.toml
	signoff run signoff/tia_core.toml --only pex
	@test -s $@ || { echo "signoff left no extracted netlist $@"; exit 1; }

$(MERGED_NETLIST): $(EXTRACTED) roapeak/merged.py
	$(PYTHON) -m roapeak.merged $< $@

merged: build $(MERGED_NETLIST)
	@set -o pipefail; : > build/merged.log; rc=0; \
	signoff sim signoff/roapeak.toml ac loop --corner $(subst $(space),$(comma),$(MARGIN_CORNERS)) -j 2 --out build/signoff/merged-signoff 2>&1 | tee -a build/merged.log; \
	signoff sim sweeps/merged.toml ac loop --corner $(subst $(space),$(comma),$(MARGIN_CORNERS)) -j 2 --out build/signoff/merged 2>&1 | tee -a build/merged.log; \
	cmp -s build/signoff/merged-signoff/netlists/tia_core.spice $(EXTRACTED) || { echo "merged: the sign-off run extracted another tia_core than $(EXTRACTED)"; rc=1; }; \
	$(PYTHON) -m roapeak.forms build/signoff/merged-signoff build/signoff/merged --corners $(subst $(space),$(comma),$(MARGIN_CORNERS)) \
	  --netlist $(MERGED_NETLIST) >build/merged.md || rc=1; \
	echo "== two forms of the extracted core"; cat build/merged.md; \
	[ $$rc -eq 0 ] || echo "merged: a run failed or a figure is missing (build/merged.log)"; exit $$rc

# Records outside CI (design review R22): Zt, bandwidth, peaking and phase margin at the five
# corners with the photodiode and lx cases of roapeak/margins.py, on the ac and loop decks as
# they stand. A missed locked limit is printed with its figure and the target still exits 0,
# because it gates nothing; it exits non-zero only when a run failed or a figure is missing.
# The tables it prints (also in build/margins.md) go into the design notes, section "Margins
# against the source".
# The same cases run again on the merged form of the core (sweeps/merged.toml, see make merged),
# whose tables go to build/margins-merged.md and the design notes, section "Two forms of the
# extracted core".
MARGIN_CORNERS := tt slow_hot slow_cold fast_cold fast_hot
MERGED_FORM := tia_core extracted by Magic with its fingers merged into the kit's ng devices ($(MERGED_NETLIST))
margins: build $(MERGED_NETLIST)
	@set -o pipefail; : > build/margins.log; rc=0; \
	signoff sim sweeps/roapeak.toml margins --corner $(subst $(space),$(comma),$(MARGIN_CORNERS)) -j 2 --out build/signoff/margins 2>&1 | tee -a build/margins.log || rc=1; \
	signoff sim sweeps/merged.toml margins --corner $(subst $(space),$(comma),$(MARGIN_CORNERS)) -j 2 --out build/signoff/margins-merged 2>&1 | tee -a build/margins.log || rc=1; \
	for c in $(MARGIN_CORNERS); do grep -qF '$(MERGED_NETLIST)"' build/signoff/margins-merged/spec/margins/$$c/cells.spice \
	  || { echo "margins: the merged run at $$c did not include $(MERGED_NETLIST)"; rc=1; }; done; \
	$(PYTHON) -m roapeak.margins table build/signoff/margins/spec/margins --corners $(subst $(space),$(comma),$(MARGIN_CORNERS)) >build/margins.md || rc=1; \
	$(PYTHON) -m roapeak.margins table build/signoff/margins-merged/spec/margins --corners $(subst $(space),$(comma),$(MARGIN_CORNERS)) \
	  --form "$(MERGED_FORM)" >build/margins-merged.md || rc=1; \
	echo "== margins against the source, signed-off form"; cat build/margins.md; \
	echo "== margins against the source, merged form"; cat build/margins-merged.md; \
	[ $$rc -eq 0 ] || echo "margins: a run failed or a figure is missing (build/margins.log)"; exit $$rc

# Records outside CI (design review R28, R38): the input clamp's own share of a 20 and a 100 uA
# echo, against a copy of the core's netlist without the clamp that roapeak/clamp.py writes, the
# stage's own 100 uA compression and the clamp's idle leakage from each input, at the five corners
# and the crossings. Misses of the clamp's budgets are printed and the target still exits 0; it
# exits non-zero only when a run failed or a figure is missing. The table (also in build/clamp.md)
# goes into the design notes, section "Records of the ambient loop and the clamp".
CLAMP_CORNERS := $(MARGIN_CORNERS) $(CROSSINGS)
clamp: build
	@set -o pipefail; rc=0; \
	signoff sim sweeps/roapeak.toml clamp --corner $(subst $(space),$(comma),$(CLAMP_CORNERS)) $(VIEW) -j 2 --out build/signoff/clamp 2>&1 | tee build/clamp.log || rc=1; \
	$(PYTHON) -m roapeak.clamp table build/signoff/clamp/spec/clamp --corners $(subst $(space),$(comma),$(CLAMP_CORNERS)) >build/clamp.md || rc=1; \
	echo "== the clamp's share and leakage"; cat build/clamp.md; \
	[ $$rc -eq 0 ] || echo "clamp: a run failed or a figure is missing (build/clamp.log)"; exit $$rc

# Records outside CI (design review R40): the input-referred noise with the ambient loop on
# against alc_en low, in the dark, at the five corners, against a budget of 5%. The table (also in
# build/noise-loop.md) goes into the design notes, section "Records of the ambient loop and the clamp".
noise-loop: build
	@set -o pipefail; rc=0; \
	signoff sim sweeps/roapeak.toml noise noise_alc_off --corner $(subst $(space),$(comma),$(MARGIN_CORNERS)) $(VIEW) -j 2 --out build/signoff/noise-loop 2>&1 | tee build/noise-loop.log || rc=1; \
	$(PYTHON) -m roapeak.compare build/signoff/noise-loop/spec noise noise_alc_off --figure in_rms_na \
	  --corners $(subst $(space),$(comma),$(MARGIN_CORNERS)) --budget-pct 5 >build/noise-loop.md || rc=1; \
	echo "== noise with the loop on against alc_en low"; cat build/noise-loop.md; exit $$rc

# Records outside CI: the blind time after 500 uA of ambient light for 30 us, beyond the sink's
# range, at the five corners; recorded in the design notes, section "Records of the ambient loop
# and the clamp".
blind-time: build
	signoff sim sweeps/roapeak.toml blind_time --corner $(subst $(space),$(comma),$(MARGIN_CORNERS)) $(VIEW) -j 2 --out build/signoff/blind-time

# Records outside CI (design review R34): the datasheet's ambient-light bound, the largest DC
# photocurrent up to which every M1 and M2 stays above saturation in each of 10 fixed-seed samples
# at ff 1.14 V 125 C wcs, with the loop on and with alc_en low (the least of bound_on_ua and
# bound_off_ua over the samples). It probes devices by their schematic names, so it needs --schematic.
ambient-bound: build
	signoff sim sweeps/roapeak.toml ambient_bound --corner ff_hot_low_wcs --samples 10 --schematic -j 2 --out build/signoff/ambient-bound

# The frozen block results that tests/test_model.py reads: the model bench's own runs at tt,
# copied with the coil model that they go with. The test's known figures must follow by hand.
# The drawn core in build/gds predates the sinks and clamps (no vk or vcl), so the case is
# taken on the schematic core until the drawing follows.
MODEL_CASE := tests/cases/model_tt
model-case: build
	signoff sim signoff/roapeak.toml model --corner tt --schematic --out build/signoff/model-case
	@mkdir -p $(MODEL_CASE)
	cd build/signoff/model-case/spec/model/tt && cp y_*.data noise_out_*.data noise_in_*.data follower_*.data noise_follower.data \
	  bias_1.data alc_*.data sink.txt ambient.spice offset.txt length.txt $(CURDIR)/$(MODEL_CASE)/
	cp $(COIL) $(MODEL_CASE)/

clean:
	rm -rf build
