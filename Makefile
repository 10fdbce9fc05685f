SHELL := /bin/bash
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS = $(CELLS:%=build/cells/%.spice)
RTL = $(wildcard rtl/*.sv)
PYTHON ?= python3

.PHONY: all tools netlists rtl main model demo check test times pending clean

all: netlists rtl main

tools:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "error: no ihp-sg13g2 under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@for tool in xschem ngspice iverilog signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; done

netlists: tools $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
# a leaf may place its own child cells, whose symbols sit beside it in cells/
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym cells/*.sch) | tools
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(CURDIR)/build/cells -N $*.spice $< >build/cells/$*.log 2>&1 || { cat build/cells/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; exit 1; }

rtl: tools build/rtl/haavi_logic.vvp build/rtl/haavi_logic_cosim.vvp

build/rtl/haavi_logic.vvp: $(RTL)
	@mkdir -p build/rtl
	@test -n "$(RTL)" || { echo "error: no SystemVerilog in rtl/"; exit 1; }
	iverilog -g2012 -Wall -o $@ $(RTL)

# d_cosim loads the wrapper as the top level, and ngspice lowers the case of its path
build/rtl/haavi_logic_cosim.vvp: $(RTL) tb/haavi_logic_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s haavi_logic_cosim -o $@ $(RTL) tb/haavi_logic_cosim.sv

# key figures from a few short runs, the full benches being left to make check
main: netlists rtl demo model

# the logic's cold start around the model's plant, on the committed tt parameters
model: rtl
	$(PYTHON) benches/model_bench.py --parameters tests/cases/model_tt.json

# key figures of the analog blocks from a few short runs at tt, about two CPU minutes
demo: netlists rtl
	signoff sim signoff/haavi.toml demo --corner tt
	@grep -E '^[a-z0-9_]+ = ' build/signoff/haavi.sim.demo/spec/demo/tt/command.log

test:
	$(PYTHON) -m pytest -q tests

check: netlists rtl test
	signoff run signoff/haavi.toml
	@$(MAKE) --no-print-directory times pending

times:
	@echo "bench CPU time (s):"
	@total=0; for log in build/signoff/haavi/spec/*/*/command.log; do \
	  run=$${log#build/signoff/haavi/spec/}; \
	  cpu=$$(grep -h '^cpu_s = ' $$log | tail -n 1 | cut -d' ' -f3); \
	  echo "  $${run%/command.log}: $${cpu:-none printed}"; \
	  total=$$(awk -v a=$$total -v b=$${cpu:-0} 'BEGIN { print a + b }'); done; \
	echo "  sum: $$total"

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
