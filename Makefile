XSCHEM_RC := xschem/xschemrc
XSCHEM := xschem --rcfile $(XSCHEM_RC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
LEAF_DIR := build/xschem
NETLIST_DIR := build/netlist
CORE_LEAVES := lna_inv lna_gma lna_gmb lna_sw

.DELETE_ON_ERROR:
.SECONDARY:
.SECONDEXPANSION:
.PHONY: netlists clean

# NETLISTS
netlists: $(NETLIST_DIR)/lna_core.spice $(NETLIST_DIR)/lna_decap.spice $(NETLIST_DIR)/lna_bias.spice

$(LEAF_DIR) $(NETLIST_DIR):
	mkdir -p $@

# CI starts with an empty HOME, so make xschem's user folder before it runs.
$(LEAF_DIR)/%.spice: xschem/%.sch $$(wildcard xschem/$$*.sym) $(XSCHEM_RC) | $(LEAF_DIR)
	mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o $(LEAF_DIR) -N $*.full.spice $<
	awk '/^\.subckt /,/^\.ends/' $(LEAF_DIR)/$*.full.spice > $@
	grep -q '^\.subckt $* ' $@
	grep -q '^[A-Za-z]' $@
	grep -q '^\.ends' $@

$(NETLIST_DIR)/lna_core.spice: netlist/lna_core.spice $(CORE_LEAVES:%=$(LEAF_DIR)/%.spice) | $(NETLIST_DIR)
	for file in $^; do cat $$file; echo; done > $@

$(NETLIST_DIR)/%.spice: $(LEAF_DIR)/%.spice | $(NETLIST_DIR)
	cp $< $@

clean:
	rm -rf build

# LAYOUT
# Magic runs in the layout folder, where the generated device cells land too.
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout
LAYOUT_SOURCES := layout/lna_core.tcl layout/lna_row.tcl layout/lna_sw.tcl
.PHONY: layout layout-png extract views

# Everything the sign-off simulates: the schematic netlists and the extracted core.
views: netlists extract

layout: $(LAYOUT_DIR)/lna_core.gds

$(LAYOUT_DIR)/lna_core.gds: $(LAYOUT_SOURCES)
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/lna_core.tcl > magic.log 2>&1 \
		|| { tail -n 20 magic.log; exit 1; }
	! grep -q "^Error parsing" $(LAYOUT_DIR)/magic.log
	test -s $@

# Extraction of capacitance only, flat, then one transistor per drawn device instead of one per finger.
CORE_PORTS := rfin outp outn lop lon pb_inv pb_a pb_b vcasn vcasp sense_a sense_b vdd vss
extract: $(LAYOUT_DIR)/lna_core_merged.spice

$(LAYOUT_DIR)/lna_core_extracted.spice: $(LAYOUT_DIR)/lna_core.gds layout/extract.tcl
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl > extract.log 2>&1 \
		|| { tail -n 20 extract.log; exit 1; }
	grep -q '^\.subckt lna_core ' $@

$(LAYOUT_DIR)/lna_core_merged.spice: $(LAYOUT_DIR)/lna_core_extracted.spice layout/merge_fingers.py
	python3 layout/merge_fingers.py $< $@ --ports "$(CORE_PORTS)"

layout-png: $(LAYOUT_DIR)/lna_core.gds
	$(PYTHON_EXE) doc/layout_png.py $< doc/lna_core_layout.png

# MODEL
# The model bench builds its own testbench in its run folder, so runs share no object files.
MODEL_BUILD ?= build/model
MODEL_SOURCES := model/lna_model.sv model/lna_model_tb.sv
.PHONY: model-testbench

model-testbench: $(MODEL_BUILD)/lna_model_tb

$(MODEL_BUILD)/lna_model_tb: $(MODEL_SOURCES)
	verilator --binary --timing -j 1 -Wall -Wno-DECLFILENAME --MAKEFLAGS OBJCACHE= \
		--Mdir $(MODEL_BUILD) --top-module lna_model_tb -o lna_model_tb $(MODEL_SOURCES)

# BENCHES AT TT
BENCHES := ac noise dc loops stability spread function supply_step burst iip2 iip2_diag iip3
.PHONY: sim test pytest signoff

# Every bench runs even where one fails, since the iip2 row is measured and missed at every corner.
sim: views
	failed=""; for bench in $(BENCHES); do \
		signoff sim signoff/lna.toml $$bench --corner tt --samples 0 || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "benches with a missed or unmeasured row:$$failed"; exit 1; fi

# CI
pytest: views
	python3 -m pytest -q tests

# Both configurations run before either verdict is judged, so one failure does not hide the other.
signoff: views
	signoff run signoff/lna_core.toml | tee build/signoff_core.log
	signoff run signoff/lna.toml | tee build/signoff.log
	@echo "== signoff/pending"
	@cat signoff/pending
	@tail -n 1 build/signoff_core.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: pytest signoff

# DIAGNOSTICS OUTSIDE SIGN-OFF
DIAGNOSTICS := diagnostics/lna_diag.toml
DIAGNOSTICS_DIR := build/diagnostics
SIGNOFF_CORNERS := tt ss_cold ff_hot sf_hot fs_cold
CROSSING_CORNERS := slow_cold fast_hot_low_supply slow_low_passives ff_hot_high_passives
CROSSING_BENCHES := ac noise dc loops stability function supply_step
RUN_DIAGNOSTICS := python3 diagnostics/run.py --config $(DIAGNOSTICS)
PAD_CAPACITANCE := 0,0.025p,0.05p,0.075p,0.1p,0.125p,0.15p,0.2p,0.5p,1p,2p
.PHONY: iip2-diag two-tone crossings extraction-compare stability-check pad-allowance model-records

iip2-diag: views
	$(RUN_DIAGNOSTICS) --benches iip2 iip2_diag_window --corners $(SIGNOFF_CORNERS) --by-corner --strict \
		--title "IIP2 with the switch V_DS at zero and held off zero" --out $(DIAGNOSTICS_DIR)/iip2_diag.md

two-tone: views
	$(RUN_DIAGNOSTICS) --benches iip2_two_tone --corners tt ss_cold --by-corner --strict \
		--title "IIP2 from two tones" --out $(DIAGNOSTICS_DIR)/two_tone.md

# The burst row runs at both supply ends only, so its crossings name the supply too.
crossings: views
	$(RUN_DIAGNOSTICS) --benches $(CROSSING_BENCHES) --corners $(CROSSING_CORNERS) --strict \
		--title "Short benches, start-up and settling at the crossings of the ranges" --out $(DIAGNOSTICS_DIR)/crossings.md
	$(RUN_DIAGNOSTICS) --benches burst --corners $(CROSSING_CORNERS) --at vdd=1.62,1.98 --strict \
		--title "Settling after a burst at the crossings of the ranges" --out $(DIAGNOSTICS_DIR)/crossings_burst.md

extraction-compare: views
	$(RUN_DIAGNOSTICS) --benches ac noise --corners $(SIGNOFF_CORNERS) ff_hot_high_passives --by-corner --strict \
		--schematic --title "Schematic of the core, no wire loads" --out $(DIAGNOSTICS_DIR)/extraction_schematic.md
	$(RUN_DIAGNOSTICS) --benches ac noise --corners $(SIGNOFF_CORNERS) ff_hot_high_passives --by-corner --strict \
		--title "Core extracted from its layout" --out $(DIAGNOSTICS_DIR)/extraction_layout.md

stability-check: views
	$(RUN_DIAGNOSTICS) --benches stability stability_schematic --corners tt --strict \
		--title "Rf loop margin of the drawn core and of the schematic core" --out $(DIAGNOSTICS_DIR)/stability_check.md

pad-allowance: views
	$(RUN_DIAGNOSTICS) --benches pad_allowance --corners $(SIGNOFF_CORNERS) ff_hot_high_passives --by-corner --strict \
		--at c_pad=$(PAD_CAPACITANCE) --jobs 3 --limits "s11_max_db<=-8" "gm_ms>=30" "nf_max_db<=4" \
		--title "Pad and ESD capacitance at rfin" --out $(DIAGNOSTICS_DIR)/pad_allowance.md

# The model bench runs at every corner first, since the worst corner for the records is its lowest IIP3.
model-records: views
	python3 diagnostics/model_records.py --corners $(SIGNOFF_CORNERS) ff_hot_high_passives \
		--model-levels=-40:-15:1 --transistor-levels=-40,-30,-25,-20,-15 \
		--work $(DIAGNOSTICS_DIR)/model_records --out $(DIAGNOSTICS_DIR)/model_records.md

# DATASHEET PLOTS
# RUN may also name several signoff sim folders that hold every corner between them.
RUN ?= build/signoff/lna
VENV := build/venv
.PHONY: datasheet-plots

$(VENV)/bin/python3:
	python3 -m venv --system-site-packages $(VENV)

datasheet-plots: $(VENV)/bin/python3
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check matplotlib
	$(VENV)/bin/python3 doc/plots.py $(RUN)

# DATASHEET
# NAMED says which runs the tables come from, for example "the CI run of commit abc1234".
DATASHEET_RUNS ?= build/signoff/lna build/signoff/lna_core
.PHONY: datasheet

datasheet:
	test -n "$(NAMED)" || { echo "make datasheet needs NAMED=\"the run that made the figures\""; exit 1; }
	python3 doc/datasheet.py $(DATASHEET_RUNS) --named "$(NAMED)" --datasheet doc/datasheet.md
