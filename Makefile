# inrush-nibble: build every view from source into build/ and sign it off.
#   make          build, then `signoff run signoff/slices.toml` (its last line decides)
#   make build    only the views under build/
#   make test     pytest (builds first)
#   make views    copy the built views to their committed paths (tech/, lef/)
#   make signoff  only the sign-off run
# Every generator writes only under build/; nothing here rewrites a tracked
# file but `make views`.

PY      ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3.11)
CELLS   := tap_slice fill_slice cnt_tspc
LAYOUT  := layout/draw.py layout/frame.py layout/route.py layout/template_check.py tech/slice_template.toml
export PDK_ROOT ?= /opt/pdk

.PHONY: all build views test test-rules signoff clean
.DELETE_ON_ERROR:

all: build signoff

build: build/tech/sg13g2_lclayout.py $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef)

build/rules.json build/tech/sg13g2_lclayout.py &: rules/rule_table.py
	$(PY) rules/rule_table.py --pdk-root $(PDK_ROOT) --out build

# One generator process per cell, each writing only its own files.
define cell_rules
build/gds/$(1).gds: cells/$(1)/$(1).py $(LAYOUT) build/rules.json
	$$(PY) cells/$(1)/$(1).py $$@
build/lef/$(1).lef: build/gds/$(1).gds layout/lef.py cells/$(1)/$(1).spice cells/$(1)/$(1).v tech/slice_template.toml
	$$(PY) layout/lef.py $(1) $$< $$@
endef
$(foreach c,$(CELLS),$(eval $(call cell_rules,$(c))))

views: build
	cp build/tech/sg13g2_lclayout.py tech/sg13g2_lclayout.py
	mkdir -p lef
	cp $(CELLS:%=build/lef/%.lef) lef/

test: build
	$(PY) -m pytest -q tests

# the rule-table test alone (signoff's [[fault]] rule_value_changed runs it)
test-rules: build/rules.json
	$(PY) -m pytest -q tests/test_rule_table.py

signoff:
	signoff run signoff/slices.toml

clean:
	rm -rf build
