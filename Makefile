# inrush-nibble: build every view into build/, then sign off
# Targets are listed in README.md. Only `make views` writes tracked files.

PYTHON311 ?= python3.11
VENV    := .venv
PY      ?= $(VENV)/bin/python
# The venv is made and filled from pyproject.toml when PY is its python
# (with an empty HOME, pip keeps no cache).
SETUP   := $(if $(filter $(VENV)/bin/python,$(PY)),$(VENV)/installed)
CELLS   := tap_slice fill_slice cnt_tspc cnt_sh col_tbuf
LAYOUT  := $(wildcard layout/*.py) tech/slice_template.toml
RULES   := $(wildcard rules/*.py) layout/template.py layout/kit.py layout/errors.py tech/slice_template.toml
# What the Liberty is made from (char/README.md); specify, datasheet and the
# grid check read it and have their own rules.
CHAR    := $(addprefix char/,characterise.py corners.py deck.py spice.py toggle.py pulse.py \
             leakage.py liberty.py errors.py sequence.py shift.py setup_hold.py tbuf.py cells.toml) \
           signoff/slices.limits.toml
# Liberty of each corner of the specification (signoff/slices.limits.toml)
LIBS    := build/lib/slices_tt_1p20V_25C.lib build/lib/slices_ss_1p08V_125C.lib
TYPICAL := build/lib/slices_tt_1p20V_25C.lib
# ngspice runs at a time in characterisation, one thread each
CHAR_JOBS ?= $(shell nproc)
# pytest workers
TEST_JOBS ?= $(shell nproc)
# Trial grid replacing char/cells.toml's, for a throwaway tree only. make does
# not rebuild the Liberty when it is unset again.
CHAR_GRID ?=
CHAR_GRID_ARG := $(if $(CHAR_GRID),--grid $(CHAR_GRID))
export PDK_ROOT ?= /opt/pdk
# The checkout's own packages (layout/, rules/, char/) come first, also in a copy.
export PYTHONPATH := $(CURDIR)

# The kit files that the rule table reads (rules/kit_rules.py); a missing one
# is reported by the rule table itself, with its name.
KIT_FILES := $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/*.json \
               $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/*.drc \
               $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/*/*.drc \
               $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/*.drc \
               $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
               $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef)

.PHONY: all build views test test-rules check-template test-benches signoff rate mode-state pictures setup clean FORCE
.DELETE_ON_ERROR:

all: build signoff

setup: $(SETUP)

$(VENV)/installed: pyproject.toml
	@echo "== setting up $(VENV): $(PYTHON311) -m venv, then pip install -e '.[test]' (pyproject.toml)"
	@command -v $(PYTHON311) >/dev/null || { echo "error: $(PYTHON311) is not on PATH (README.md, 'What it needs')"; exit 1; }
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install --disable-pip-version-check --progress-bar off $(if $(HOME),,--no-cache-dir) -e '.[test]'
	touch $@

build: build/tech/sg13g2_lclayout.py $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef) \
       $(LIBS) build/char/grid_check.stamp $(CELLS:%=build/verilog/%.v) build/doc/datasheet.md

# PDK_ROOT as a file: it changes when the kit's place changes, so that the
# rule table is read again from the new place.
build/pdk_root.stamp: FORCE
	@mkdir -p build
	@echo '$(PDK_ROOT)' | cmp -s - $@ || echo '$(PDK_ROOT)' > $@

build/rules.json build/tech/sg13g2_lclayout.py &: $(RULES) $(KIT_FILES) build/pdk_root.stamp | $(SETUP)
	$(PY) -m rules.rule_table --pdk-root $(PDK_ROOT) --out build

# A LEF or netlist made again with the same bytes keeps its old time (make
# reads the time again after a recipe), so that the Liberty is not
# characterised again for a view that did not change.
SAVE_OLD = if [ -f $@ ]; then cp -p $@ $@.old; fi
KEEP_OLD = if [ -f $@.old ] && cmp -s $@ $@.old; then mv $@.old $@; else rm -f $@.old; fi

# One generator process per cell, each writing only its own files.
define cell_rules
build/gds/$(1).gds: cells/$(1)/$(1).py $(LAYOUT) build/rules.json | $(SETUP)
	$$(PY) cells/$(1)/$(1).py $$@
build/lef/$(1).lef: build/gds/$(1).gds $(LAYOUT) cells/$(1)/$(1).spice cells/$(1)/$(1).v | $(SETUP)
	@$$(SAVE_OLD)
	$$(PY) -m layout.lef $(1) $$< $$@
	@$$(KEEP_OLD)
# the netlist that signoff simulates, which characterisation must use
# (`signoff help drawn`: characterise this netlist), and the Verilog model
# with specify delays from the typical Liberty
build/extracted/$(1).spice: build/gds/$(1).gds build/lef/$(1).lef cells/$(1)/$(1).spice signoff/slices.toml
	@$$(SAVE_OLD)
	signoff extract signoff/slices.toml $(1)
	@$$(KEEP_OLD)
build/verilog/$(1).v: cells/$(1)/$(1).v $(TYPICAL) char/specify.py char/liberty_read.py | $(SETUP)
	$$(PY) -m char.specify $(TYPICAL) $(1) $$@
endef
$(foreach c,$(CELLS),$(eval $(call cell_rules,$(c))))

# Characterisation (char/): every corner in one pool of ngspice runs.
$(LIBS) &: $(CHAR) $(CHAR_GRID) $(CELLS:%=build/extracted/%.spice) $(CELLS:%=build/lef/%.lef) | $(SETUP)
	$(PY) -m char.characterise --jobs $(CHAR_JOBS) $(CHAR_GRID_ARG)

# cnt_sh's mode-change timing diagram, from schematic runs of a 4-bit column
# (benches/mode_sh4.sp); the datasheet takes it in.
build/doc/mode_diagram.md: benches/mode_diagram.py benches/mode_sh4.sp cells/cnt_sh/cnt_sh.spice \
    char/spice.py char/corners.py signoff/slices.limits.toml | $(SETUP)
	$(PY) benches/mode_diagram.py $@

# The datasheet's tables, from our Liberty and the kit's, and the chains' rates
# that `make rate` recorded.
build/doc/datasheet.md: $(LIBS) build/doc/mode_diagram.md char/datasheet.py char/liberty_read.py \
    char/grid_check.py doc/chain_rates.toml doc/mode_state.toml signoff/slices.limits.toml signoff/slices.toml | $(SETUP)
	$(PY) -m char.datasheet $@

# The tables between their grid points, against fresh runs.
build/char/grid_check.stamp: $(LIBS) char/grid_check.py char/liberty_read.py | $(SETUP)
	$(PY) -m char.grid_check --jobs $(CHAR_JOBS) $(CHAR_GRID_ARG)
	touch $@

# Highest count rate and energy per hit of 16-bit ripple chains of cnt_tspc,
# cnt_sh and the kit's sg13g2_dfrbp_1 (benches/README.md); about an hour at
# RATE_JOBS=4. RATE_AS=before or after copies the result into
# doc/chain_rates.toml as that run; RATE_CELLS runs only those chains and
# puts them into the recorded run as it stands. Not part of build, test or
# signoff.
RATE_JOBS ?= 4
RATE_AS ?=
RATE_CELLS ?=
KIT_CHAIN := sg13g2_dfrbp_1
KIT_STDCELL := $$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell

rate: build/extracted/cnt_tspc.spice build/extracted/cnt_sh.spice build/extracted/$(KIT_CHAIN).spice \
      build/lef/cnt_tspc.lef build/lef/cnt_sh.lef | $(SETUP)
	$(PY) benches/chain.py run --jobs $(RATE_JOBS) $(if $(RATE_CELLS),--cells $(RATE_CELLS))
	$(if $(RATE_AS),$(PY) benches/chain.py record $(RATE_AS) $(if $(RATE_CELLS),--cells $(RATE_CELLS)))

# cnt_sh's state node at LOAD's edges at ss (signoff's mode4 runs), recorded in
# doc/mode_state.toml for the datasheet. Not part of build, test or signoff.
mode-state: $(CELLS:%=build/extracted/%.spice) | $(SETUP)
	$(PY) benches/mode_state.py --corner ss

# The kit's flip-flop extracted as our cells are, from the kit's GDS and CDL.
build/rate/kit_extract.toml: Makefile
	@mkdir -p $(@D)
	printf '%s\n' 'kind = "cells"' 'kit = "ihp-sg13g2"' '[library]' 'cells = ["$(KIT_CHAIN)"]' \
	  'layout = "$(KIT_STDCELL)/gds/sg13g2_stdcell.gds"' \
	  'schematic = "$(KIT_STDCELL)/cdl/sg13g2_stdcell.cdl"' > $@
build/extracted/$(KIT_CHAIN).spice: build/rate/kit_extract.toml build/pdk_root.stamp
	signoff extract build/rate/kit_extract.toml $(KIT_CHAIN)

# cnt_sh's layout as its README shows it
build/doc/cnt_sh.png: build/gds/cnt_sh.gds layout/picture.py | $(SETUP)
	$(PY) -m layout.picture $< $@

pictures: build/doc/cnt_sh.png

views: build build/doc/cnt_sh.png
	cp build/tech/sg13g2_lclayout.py tech/sg13g2_lclayout.py
	mkdir -p lef lib verilog
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp $(LIBS) lib/
	cp $(CELLS:%=build/verilog/%.v) verilog/
	cp build/doc/datasheet.md doc/datasheet.md
	cp build/doc/cnt_sh.png cells/cnt_sh/cnt_sh.png

# tests/test_chain.py reads the kit flip-flop's netlist too
test: build build/extracted/sg13g2_dfrbp_1.spice
	$(PY) -m pytest -n $(TEST_JOBS) tests

# the rule-table test alone (signoff's [[fault]] rule_value_changed runs it)
test-rules: build/rules.json
	$(PY) -m pytest tests/test_rule_table.py

# the slice template against the kit's rules (signoff's [[fault]] band_below_nwc runs it)
check-template: build/rules.json
	$(PY) -m layout.template_check

# the hold benches' bit comparisons (signoff's [[fault]] hold_compare_unfirable)
test-benches: | $(SETUP)
	$(PY) -m pytest tests/test_hold_compare.py

signoff: build
	signoff run signoff/slices.toml

clean:
	rm -rf build
