# coif: views and sign-off

PYTHON ?= python3
BUILD ?= build
CONFIGS := signoff/coif.toml signoff/sh_tia.toml
SOURCES := $(shell find coif -name '*.py')
SH_TIA := blocks/sh_tia
TOOLS := ngspice magic netgen klayout signoff

.PHONY: all views deps tools test check-centroid check-rings check-coupling sizes op benches full pictures assembled trace clean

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

views: deps $(BUILD)/coif/.built $(BUILD)/sh_tia/.built $(BUILD)/sh_tia/layout/.built

$(BUILD)/coif/.built: $(SOURCES)
	$(PYTHON) -m coif.library $(BUILD)/coif
	@touch $@

# sh_tia schematic netlists from the committed sizes
$(BUILD)/sh_tia/.built: $(SH_TIA)/netlist.py $(SH_TIA)/sizes.json
	$(PYTHON) $(SH_TIA)/netlist.py $(SH_TIA)/sizes.json $(BUILD)/sh_tia
	@touch $@

# sh_tia sub-cell layouts, and the matched rows alone with their nets labelled
$(BUILD)/sh_tia/layout/.built: $(SH_TIA)/layout.py $(SH_TIA)/netlist.py $(SH_TIA)/sizes.json $(SOURCES)
	$(PYTHON) $(SH_TIA)/layout.py $(BUILD)/sh_tia/layout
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

# every sh_tia bench on the extracted sub-cells wired by the schematic's top
# netlist, before the top cell exists: capacitance alone at the three
# corners, wire resistance at tt (pedestal without the mismatch samples
# there), each row beside the schematic; outside CI
ASSEMBLED := $(BUILD)/assembled
BENCHES := thd settle loop_dm loop_cm supply drift pedestal isolation
# cores for each signoff sim of the assembly (default: signoff's own choice)
JOBS ?=
SIM := signoff sim $(if $(JOBS),-j $(JOBS))
assembled: views
	$(PYTHON) $(SH_TIA)/assembled.py prepare $(ASSEMBLED)
	$(SIM) signoff/sh_tia.toml $(BENCHES) --schematic --out $(ASSEMBLED)/run_schematic
	$(SIM) $(ASSEMBLED)/c.toml $(BENCHES) --out $(ASSEMBLED)/run_c
	$(SIM) $(ASSEMBLED)/rc.toml $(BENCHES) --corner tt --samples 0 --out $(ASSEMBLED)/run_rc
	$(PYTHON) $(SH_TIA)/assembled.py table $(ASSEMBLED) | tee $(ASSEMBLED)/table.txt

# the drift trace: after `make assembled` (or its prepare step), one drift
# run at ff_m40c_1v98 on the capacitance-only assembly for each group, with
# the extracted capacitance of that group's nets taken out of the amplifier
# (A:B, only the capacitors between A and B); about a core-minute a group
TRACE_CORNER ?= ff_m40c_1v98
TRACE_BENCH ?= drift
TRACE ?= none= D=dp,dn G=gp,gn X=xp,xn XS=xsp,xsn CCTOP=cp,cn CCBOT=vop,von \
  CK1=ck1 CK1B=ck1b CK2=ck2 CK2B=ck2b TRK=trk TRKB=trkb DL1=dl1 VBN=vbn CK2VBN=ck2:vbn \
  NS=nsp,nsn XF=xfp,xfn VCNTL=vcntl VB4=vb4 VR=vrp,vrn SM=smp,smn N4=n4p,n4n B=bp,bn VCLAMP=vclamp
trace:
	@[ -f $(ASSEMBLED)/c.toml ] || { echo "missing: $(ASSEMBLED)/c.toml; run make assembled first"; exit 1; }
	@for group in $(TRACE); do name=$${group%%=*}; nets=$$(echo $${group#*=} | tr , ' '); \
	  out=$(ASSEMBLED)/trace/$$name; mkdir -p $$out; cp $(ASSEMBLED)/c/*.spice $$out/; \
	  if [ -n "$$nets" ]; then $(PYTHON) $(SH_TIA)/trace.py $(ASSEMBLED)/c/sh_tia_amp.spice \
	    $$out/sh_tia_amp.spice $$nets > $$out/taken.txt || exit 1; else : > $$out/taken.txt; fi; \
	  sed "s#$(ASSEMBLED)/c/#$$out/#" $(ASSEMBLED)/c.toml > $$out.toml; \
	  $(SIM) $$out.toml $(TRACE_BENCH) --corner $(TRACE_CORNER) --out $(ASSEMBLED)/trace/run_$$name \
	    > $$out/run.txt 2>&1 || { echo "$$name: the run failed, see $$out/run.txt"; exit 1; }; \
	  echo "$$name: $$(grep -o '[a-z_]*=[-0-9.e]*' $$out/run.txt | tail -1); $$(tr '\n' ' ' < $$out/taken.txt)"; \
	done

# clock coupling into the quiet nets of the amplifier that the last
# `signoff run signoff/sh_tia.toml` extracted: the halves within 0.05 fF,
# and the budget into vbn
check-coupling:
	$(PYTHON) $(SH_TIA)/coupling.py $(BUILD)/signoff/sh_tia/netlists/sh_tia_amp.spice signoff/pending

# draw a picture of each sh_tia layout
pictures: views
	$(PYTHON) $(SH_TIA)/picture.py $(BUILD)/sh_tia/layout/sh_tia_amp.gds \
	  $(BUILD)/sh_tia/layout/sh_tia_cmfb.gds $(BUILD)/sh_tia/layout/sh_tia_rnet.gds \
	  $(BUILD)/sh_tia/pictures

# Cc of each amplifier half in the extracted netlist, at nominal passives
.PHONY: cc
cc:
	$(PYTHON) $(SH_TIA)/cc_report.py $(BUILD)/signoff/sh_tia/netlists/sh_tia_amp.spice nom

check-centroid: views
	$(PYTHON) -m coif.checks.centroid $(BUILD)/coif/coif_pair.gds da db
	$(PYTHON) -m coif.checks.centroid $(BUILD)/coif/coif_mirror.gds ref out
	for cell in $(BUILD)/coif/coif_v_pair_*.gds; do $(PYTHON) -m coif.checks.centroid $$cell da db || exit 1; done
	for cell in $(BUILD)/coif/coif_v_mirror_*.gds; do $(PYTHON) -m coif.checks.centroid $$cell ref out || exit 1; done
	$(PYTHON) $(SH_TIA)/centroid_groups.py $(BUILD)/sh_tia/layout/matched signoff/pending

check-rings: views
	$(PYTHON) -m coif.checks.rings $(BUILD)/coif/*.gds $(BUILD)/sh_tia/layout/sh_tia_*.gds

test: views tools
	@$(PYTHON) -c "import pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --root-user-action=ignore pytest || \
	  { echo "missing: pytest for $(PYTHON)"; exit 1; }
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; done; \
	  echo "make check-coupling"; $(MAKE) --no-print-directory check-coupling || status=1; \
	  echo "make check-centroid"; $(MAKE) --no-print-directory check-centroid || status=1; \
	  echo "make check-rings"; $(MAKE) --no-print-directory check-rings || status=1; exit $$status

clean:
	rm -rf $(BUILD)
