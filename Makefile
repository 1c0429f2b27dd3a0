# ==============================================================================
# Makefile : build, tables, tests and sign-off of duiq
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= python3
SIGNOFF    ?= signoff
CONFIG     := signoff/duiq.toml
CONFIGS    := $(wildcard signoff/*.toml)
CORE_GDS   := build/gds/duiq_core.gds
KIT_CELLS  := build/cells/kit_extracted.spice

.PHONY: all tables run check test clean layout layout-png crossings holdoff-range shifters drift model-records plots

all: build/duiq_cal.vvp $(CORE_GDS) $(KIT_CELLS)

build/duiq_cal.vvp: rtl/duiq_cal.sv bench/duiq_cal_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# The kit's 1.8 V cells of the power bench, extracted from their layouts
$(KIT_CELLS): tools/kit_cells.py
	$(PYTHON) tools/kit_cells.py $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
layout: $(CORE_GDS)

$(CORE_GDS): layout/duiq_core.py
	$(PYTHON) layout/duiq_core.py $@

layout-png: $(CORE_GDS)
	$(PYTHON_EXE) tools/layout_png.py $(CORE_GDS) doc/duiq_core_layout.png

# ------------------------------------------------------------------------------
# Tables and records
# ------------------------------------------------------------------------------
tables:
	$(PYTHON) tools/build_tables.py

crossings: all
	$(PYTHON) tools/crossings.py

holdoff-range:
	$(PYTHON) tools/records.py holdoff_range

shifters:
	$(PYTHON) tools/records.py shifters

drift: all
	$(PYTHON) tools/drift.py

model-records: all
	$(PYTHON) tools/model_records.py

.PHONY: schematic-corners
schematic-corners:
	$(PYTHON) tools/schematic_corners.py

.PHONY: mismatch-record
mismatch-record: all
	$(PYTHON) tools/mismatch_record.py

# Quench, hold-off, energy and wiring tables into doc/records/budget_$(LABEL).rst
LABEL ?= after

.PHONY: budget
budget: all
	$(PYTHON) tools/budget.py $(LABEL)

# Datasheet curves from the committed records; the waveform plot reruns the
# function bench at tt.
plots: layout-png run
	cp build/function_tt.png doc/function_tt.png
	$(PYTHON) tools/datasheet_plots.py

# ------------------------------------------------------------------------------
# OpenROAD flow of the calibration logic
# ------------------------------------------------------------------------------
.PHONY: flow flow-netlist

flow:
	$(PYTHON) flow/run_flow.py --out build/flow

# Rewrites bench/duiq_cal_routed.spice from this run
flow-netlist:
	$(PYTHON) flow/run_flow.py --out build/flow --update

# ------------------------------------------------------------------------------
# Runs, tests and sign-off
# ------------------------------------------------------------------------------
# A row that misses at tt still leaves its waves to plot; without waves the
# plot script fails.
run: all
	$(SIGNOFF) sim $(CONFIG) function --corner tt || true
	$(PYTHON) tools/plot_waves.py build/signoff/duiq.sim.function/spec/function/tt/function_waves.txt build/function_tt.png

test: all
	$(PYTHON) -m pytest -q tests

check: test
	status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=$$?; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
