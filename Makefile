# sram32x8 build

IVERILOG ?= iverilog
NGSPICE ?= ngspice
PYTHON ?= python3

KIT := $(PDK_ROOT)/ihp-sg13g2
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SPICEINIT := $(KIT)/libs.tech/ngspice/.spiceinit

RTL_IMAGE := build/rtl/sram_seq.vvp
SEQ_GATES := build/rtl/sram_seq_gates.sp
DEMO_DIR := build/seq_demo
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl seqnet layout extract stim colnet sim test unit signoff test-rtl seq-bench demo crossings plots clean

all: rtl seqnet layout

# Icarus image of the sequencer, for its RTL tests
rtl: $(RTL_IMAGE)

$(RTL_IMAGE): rtl/sram_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sram_seq -o $@ $<

# Sequencer gates on the kit's standard cells, as the transistor benches run it, and their awake state
seqnet: $(SEQ_GATES)

$(SEQ_GATES): rtl/sram_seq.sv tools/seq_netlist.py tools/seq_standby_current.py
	$(PYTHON) tools/seq_netlist.py --out $@

# Drawn column and core, from their klayout.db scripts. KLAYOUT_PYTHON must import klayout.
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
layout: build/gds/column.gds build/gds/array.gds

build/gds/column.gds: layout/column.py
	$(KLAYOUT_PYTHON) layout/column.py build/gds

build/gds/array.gds: layout/core.py layout/column.py
	$(KLAYOUT_PYTHON) layout/core.py build/gds

# Extracted core for the macro's benches: Magic's netlist with the couplings under 0.1 fF
# between two columns' own nets lumped to VSS on both nets. Those couplings hold 11 of the
# 302 fF that joins the columns, but they join the columns' blocks of the circuit matrix,
# and KLU's fill-in grew from 22,530 to 69,426 entries with them.
extract: build/extracted/array_lumped.spice

build/extracted/array_lumped.spice: build/gds/array.gds layout/core_leaves.sp tools/lump_couplings.py
	signoff extract signoff/core.toml array
	$(PYTHON) tools/lump_couplings.py build/extracted/array.spice $@

# Stimulus and array presets of the benches (generated, committed)
stim:
	$(PYTHON) tools/stimulus.py
	$(PYTHON) tools/core_preset.py

# Flat schematics of the drawn column and core (generated, committed)
colnet:
	$(PYTHON) tools/column_netlist.py

# Main simulation: the smoke bench at the typical corner, with what it read back.
# It runs the sequencer's gates and the extracted drawn column, so it builds both.
sim: seqnet layout extract
	signoff sim signoff/sram32x8.toml smoke --corner tt
	@cat build/signoff/sram32x8.sim.smoke/spec/smoke/tt/post.log

# Project tests, then the sign-off of every configuration
test: unit signoff

unit: rtl
	$(PYTHON) -m pytest -v tests

signoff: rtl seqnet layout extract
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# Sequencer testbench alone
test-rtl:
	$(PYTHON) -m pytest -v tests/test_seq_rtl.py

# Sequencer bench around the behavioural model
seq-bench:
	$(PYTHON) tools/seq_bench.py

# Plain ngspice run of the sequencer demo at the typical corner
# The copied bench drops its title line, because ngspice reads the first line
# of an included file as a device.
demo: $(SEQ_GATES)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p $(DEMO_DIR)
	cp $(SPICEINIT) $(DEMO_DIR)/.spiceinit
	cp $(SEQ_GATES) $(DEMO_DIR)/sram_seq_gates.sp
	sed -e 's|$$ROOT/build/rtl/|./|' benches/lib/sequencer.sp > $(DEMO_DIR)/sequencer.sp
	sed -e '1d' -e 's|$$ROOT/benches/lib/|./|' benches/seq_demo.sp > $(DEMO_DIR)/seq_demo_body.sp
	printf '%s\n' 'Sequencer demo at the typical corner' \
		'.lib cornerMOSlv.lib mos_tt' \
		'.include $(STDCELL_SPICE)' \
		'.param vdd=1.2' \
		'.temp 27' \
		'.options method=gear' \
		'.include seq_demo_body.sp' \
		'.end' > $(DEMO_DIR)/seq_demo_tt.sp
	cd $(DEMO_DIR) && PDK=ihp-sg13g2 $(NGSPICE) -b seq_demo_tt.sp > seq_demo_tt.log 2>&1; \
		status=$$?; cat seq_demo_tt.log; test $$status -eq 0 || exit $$status; \
		! grep -q '= *failed' seq_demo_tt.log || { echo 'a measure failed'; exit 1; }

# Corner crossings outside CI, each block's shortest bench (make -j2 crossings)
# Every run writes its log whatever its outcome, so one failure hides none of the others,
# and the table step fails on it afterwards.
CROSSING_DIR := build/crossings
SKEW_CROSSINGS := $(foreach corner,fs sf,$(foreach vdd,1.08 1.32,$(foreach temp,-40 105,$(corner)_$(vdd)_$(temp))))
END_CROSSINGS := ss_1.32_105 ff_1.08_-40
CROSSING_RUNS := $(foreach point,$(END_CROSSINGS) $(SKEW_CROSSINGS),access/$(point) column_read/$(point) core_read/$(point)) \
	$(foreach point,$(END_CROSSINGS),cell_snm/$(point) cell_wm/$(point))
CROSSING_LOGS := $(addprefix $(CROSSING_DIR)/,$(addsuffix .log,$(CROSSING_RUNS)))
crossing_bench = $(patsubst %/,%,$(dir $*))
crossing_point = $(subst _, ,$(notdir $*))
crossing_config = $(if $(filter column_read,$(crossing_bench)),signoff/column.toml,$(if $(filter core_read,$(crossing_bench)),signoff/core.toml,signoff/sram32x8.toml))

crossings: $(CROSSING_LOGS)
	$(PYTHON) tools/crossings_table.py $(CROSSING_DIR) $(CROSSING_RUNS)

$(CROSSING_DIR)/%.log: rtl seqnet layout FORCE
	@mkdir -p $(@D)
	/usr/bin/time -o $@.time -f "cpu_seconds %U %S" \
		signoff sim $(crossing_config) \
		$(crossing_bench) --corner $(word 1,$(crossing_point)) \
		--at vdd=$(word 2,$(crossing_point)) --at temp=$(word 3,$(crossing_point)) \
		--samples 0 -j 1 --out $(CROSSING_DIR)/$* > $@ 2>&1; \
		echo "signoff sim exit status $$?" >> $@; cat $@.time >> $@; rm -f $@.time; tail -n 4 $@

FORCE:

# Datasheet plots from a folder of signoff sim runs (generated, committed); needs matplotlib
PLOT_RUNS ?= runs
plots:
	$(PYTHON) tools/datasheet_plots.py $(PLOT_RUNS) --out doc/plots

clean:
	rm -rf build
