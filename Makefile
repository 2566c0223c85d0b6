# inrush-nibble: build every view from source into build/ and sign it off.
#   make          set up .venv if missing, build, then `signoff run signoff/slices.toml`
#   make build    only the views under build/
#   make test     pytest (builds first)
#   make views    copy the built views to their committed paths (tech/, lef/)
#   make signoff  only the sign-off run
#   make setup    only the Python venv (.venv, from pyproject.toml)
# Every generator writes only under build/; nothing here rewrites a tracked
# file but `make views`.

PYTHON311 ?= python3.11
VENV    := .venv
PY      ?= $(VENV)/bin/python
# The venv is made and filled from pyproject.toml when PY is its python
# (with an empty HOME, pip keeps no cache).
SETUP   := $(if $(filter $(VENV)/bin/python,$(PY)),$(VENV)/installed)
CELLS   := tap_slice fill_slice cnt_tspc
LAYOUT  := $(wildcard layout/*.py) tech/slice_template.toml
RULES   := $(wildcard rules/*.py) layout/template.py layout/kit.py layout/errors.py tech/slice_template.toml
export PDK_ROOT ?= /opt/pdk
# The checkout's own packages (layout/, rules/) come first, also in a copy.
export PYTHONPATH := $(CURDIR)

# The kit files that the rule table reads (rules/kit_rules.py); a missing one
# is reported by the rule table itself, with its name.
KIT_FILES := $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/*.json \
               $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/*.drc \
               $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/*/*.drc \
               $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/*.drc \
               $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
               $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef)

.PHONY: all build views test test-rules signoff setup clean FORCE
.DELETE_ON_ERROR:

all: build signoff

setup: $(SETUP)

$(VENV)/installed: pyproject.toml
	@echo "== setting up $(VENV): $(PYTHON311) -m venv, then pip install -e '.[test]' (pyproject.toml)"
	@command -v $(PYTHON311) >/dev/null || { echo "error: $(PYTHON311) is not on PATH (README.md, 'What it needs')"; exit 1; }
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install --disable-pip-version-check --progress-bar off $(if $(HOME),,--no-cache-dir) -e '.[test]'
	touch $@

build: build/tech/sg13g2_lclayout.py $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef)

# PDK_ROOT as a file: it changes when the kit's place changes, so that the
# rule table is read again from the new place.
build/pdk_root.stamp: FORCE
	@mkdir -p build
	@echo '$(PDK_ROOT)' | cmp -s - $@ || echo '$(PDK_ROOT)' > $@

build/rules.json build/tech/sg13g2_lclayout.py &: $(RULES) $(KIT_FILES) build/pdk_root.stamp | $(SETUP)
	$(PY) -m rules.rule_table --pdk-root $(PDK_ROOT) --out build

# One generator process per cell, each writing only its own files.
define cell_rules
build/gds/$(1).gds: cells/$(1)/$(1).py $(LAYOUT) build/rules.json | $(SETUP)
	$$(PY) cells/$(1)/$(1).py $$@
build/lef/$(1).lef: build/gds/$(1).gds $(LAYOUT) cells/$(1)/$(1).spice cells/$(1)/$(1).v | $(SETUP)
	$$(PY) -m layout.lef $(1) $$< $$@
endef
$(foreach c,$(CELLS),$(eval $(call cell_rules,$(c))))

views: build
	cp build/tech/sg13g2_lclayout.py tech/sg13g2_lclayout.py
	mkdir -p lef
	cp $(CELLS:%=build/lef/%.lef) lef/

test: build
	$(PY) -m pytest tests

# the rule-table test alone (signoff's [[fault]] rule_value_changed runs it)
test-rules: build/rules.json
	$(PY) -m pytest tests/test_rule_table.py

signoff: build
	signoff run signoff/slices.toml

clean:
	rm -rf build
