# ==============================================================================
# Makefile : build, tables, tests and sign-off of duiq
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/duiq.toml

.PHONY: all tables run check test clean

all: build/duiq_cal.vvp

build/duiq_cal.vvp: rtl/duiq_cal.sv bench/duiq_cal_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

tables:
	$(PYTHON) tools/build_tables.py

run: all
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	$(PYTHON) tools/plot_waves.py build/signoff/duiq.sim.function/spec/function/tt/function_waves.txt build/function_tt.png

test: all
	$(PYTHON) -m pytest -q tests

check: test
	status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
