# ==============================================================================
# Makefile   Builds netlists and logic, runs tests and sign-off
# ==============================================================================

# the machine's default kit may be another one; the cell is drawn on this one
PDK     := ihp-sg13g2
export PDK
PYTHON  ?= python3
XSCHEM  := xschem --rcfile cells/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

CELL_SCHEMATICS := $(wildcard cells/puf_cell/*.sch cells/puf_cell/*.sym)

.PHONY: all netlist rtl schematics netlists stimulus lint test signoff row clean

all: netlist rtl

# ------------------------------------------------------------------------------
# netlists from xschem
# ------------------------------------------------------------------------------
netlist: build/netlist/puf_cell.spice

build/netlist/puf_cell.spice: $(CELL_SCHEMATICS) cells/xschemrc
	mkdir -p build/netlist "$(HOME)/.xschem"
	$(XSCHEM) -o build/netlist -N puf_cell.spice cells/puf_cell/puf_cell.sch
	grep -q '^\.subckt puf_cell ' $@
	! grep -q 'IS MISSING' $@ || { rm -f $@; echo 'xschem did not find every symbol' >&2; exit 1; }

# regenerate the committed schematics, netlists and line sources
schematics:
	$(PYTHON) cells/puf_cell/make_schematic.py

netlists:
	for generator in spice/generators/make_*.py; do $(PYTHON) $$generator || exit 1; done

stimulus:
	$(PYTHON) benches/make_stimulus.py

# ------------------------------------------------------------------------------
# logic
# ------------------------------------------------------------------------------
rtl: build/row_host.vvp

build/row_host.vvp: rtl/citar_seq.sv benches/row_host.sv
	mkdir -p build
	iverilog -g2012 -Wall -s row_host -o $@ rtl/citar_seq.sv benches/row_host.sv

lint:
	verilator --lint-only -Wall rtl/citar_seq.sv
	yosys -q -p 'read_verilog -sv rtl/citar_seq.sv; synth -top citar_seq; select -assert-none t:$$*latch*'

# ------------------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/citar.toml

# one whole row at typical, with the sequencer acting, printing the responses
row: all
	signoff sim signoff/citar.toml row --corner tt --samples 2

clean:
	rm -rf build
