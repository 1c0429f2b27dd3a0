# ==============================================================================
# Makefile : build, tables, tests and sign-off of duiq
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/duiq.toml

.PHONY: all tables test logic-test signoff plot clean

all: build/duiq_cal.vvp

build/duiq_cal.vvp: rtl/duiq_cal.sv bench/duiq_cal_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

tables:
	$(PYTHON) tools/build_tables.py

logic-test: rtl/duiq_cal.sv tests/cases/tb_duiq_cal.sv
	mkdir -p build
	iverilog -g2012 -o build/tb_duiq_cal.vvp $^
	vvp -n build/tb_duiq_cal.vvp

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
