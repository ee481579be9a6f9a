# coif: views and sign-off

PYTHON ?= python3
BUILD ?= build
CONFIGS := signoff/coif.toml signoff/sh_tia.toml
SOURCES := $(shell find coif -name '*.py')
SH_TIA := blocks/sh_tia
TOOLS := ngspice magic netgen klayout signoff

.PHONY: all views deps tools test check-centroid check-rings sizes op benches full clean

all: views

# install the Python packages the generators import
deps:
	@$(PYTHON) -c "import gdstk, numpy, klayout.db" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --root-user-action=ignore gdstk numpy klayout || \
	  { echo "missing: the Python packages gdstk, numpy and klayout for $(PYTHON)"; exit 1; }

tools:
	@missing=""; for tool in $(TOOLS); do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	  if [ -n "$$missing" ]; then echo "missing on PATH:$$missing"; exit 1; fi
	@[ -n "$$PDK_ROOT" ] && [ -d "$$PDK_ROOT/sky130A" ] || { echo "missing: PDK_ROOT with sky130A"; exit 1; }

views: deps $(BUILD)/coif/.built $(BUILD)/sh_tia/.built

$(BUILD)/coif/.built: $(SOURCES)
	$(PYTHON) -m coif.library $(BUILD)/coif
	@touch $@

# sh_tia schematic netlists from the committed sizes
$(BUILD)/sh_tia/.built: $(SH_TIA)/netlist.py $(SH_TIA)/sizes.json
	$(PYTHON) $(SH_TIA)/netlist.py $(SH_TIA)/sizes.json $(BUILD)/sh_tia
	@touch $@

# sweep the kit and size sh_tia again, then write the committed sizes and netlists
sizes: deps
	$(PYTHON) $(SH_TIA)/size.py --table $(BUILD)/sh_tia/devices.json --runs $(BUILD)/sh_tia/characterize
	$(PYTHON) $(SH_TIA)/netlist.py

# operating point of sh_tia at the corners and crossings
op: deps
	$(PYTHON) $(SH_TIA)/op.py --runs $(BUILD)/sh_tia/op

# every sh_tia bench on the schematic at every corner, as the sign-off runs it
benches: views
	signoff sim signoff/sh_tia.toml thd settle loop_dm loop_cm supply drift pedestal isolation \
	  --out $(BUILD)/signoff/benches

# the long runs of the specification: THD on 256 held samples, 200 mismatch samples
full: views
	signoff sim signoff/sh_tia.toml thd --at periods=256 --out $(BUILD)/signoff/full_thd
	signoff sim signoff/sh_tia.toml pedestal --samples 200 --out $(BUILD)/signoff/full_pedestal

check-centroid: views
	$(PYTHON) -m coif.checks.centroid $(BUILD)/coif/coif_pair.gds da db
	$(PYTHON) -m coif.checks.centroid $(BUILD)/coif/coif_mirror.gds ref out
	for cell in $(BUILD)/coif/coif_v_pair_*.gds; do $(PYTHON) -m coif.checks.centroid $$cell da db || exit 1; done
	for cell in $(BUILD)/coif/coif_v_mirror_*.gds; do $(PYTHON) -m coif.checks.centroid $$cell ref out || exit 1; done

check-rings: views
	$(PYTHON) -m coif.checks.rings $(BUILD)/coif/*.gds

test: views tools
	@$(PYTHON) -c "import pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --root-user-action=ignore pytest || \
	  { echo "missing: pytest for $(PYTHON)"; exit 1; }
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)
