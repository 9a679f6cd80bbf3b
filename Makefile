# ==============================================================================
# Makefile   Builds netlists, layout and logic, runs tests and sign-off
# ==============================================================================

# the machine's default kit may be another one; the cell is drawn on this one
PDK     := ihp-sg13g2
export PDK
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM  := xschem --rcfile cells/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

CELL_SCHEMATICS := $(wildcard cells/puf_cell/*.sch cells/puf_cell/*.sym)

.PHONY: all netlist layout layout-plots rtl stimulus plots attack lint test signoff row sequencer flow pin-loads crossings crossings-leaves clean

all: netlist layout rtl

# ------------------------------------------------------------------------------
# netlists from xschem
# ------------------------------------------------------------------------------
netlist: build/netlist/puf_cell.spice

build/netlist/puf_cell.spice: $(CELL_SCHEMATICS) cells/xschemrc
	mkdir -p build/netlist "$(HOME)/.xschem"
	$(XSCHEM) -o build/netlist -N puf_cell.spice cells/puf_cell/puf_cell.sch
	grep -q '^\.subckt puf_cell ' $@
	! grep -q 'IS MISSING' $@ || { rm -f $@; echo 'xschem did not find every symbol' >&2; exit 1; }

# ------------------------------------------------------------------------------
# layout of the cell and the periphery leaves, each drawn by its Magic script
# ------------------------------------------------------------------------------
LEAVES  := read_buffer chal_driver row_gate decoder_row
DRAWN   := puf_cell $(LEAVES)

layout: $(DRAWN:%=build/layout/%.gds)

.SECONDEXPANSION:
build/layout/%.gds: cells/$$*/$$*.tcl cells/paint.tcl
	mkdir -p build/layout
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	test -s $@

# committed plots of the datasheet, redrawn on request; the ratio and model
# plots read the runs of the last `make signoff` (build/signoff/citar)
SPEC_RUNS := build/signoff/citar/spec

plots: all layout-plots
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	rm -rf build/plots
	signoff sim signoff/plots/plots.toml waveform --corner tt --samples 2 --out build/plots/waveform
	$(PYTHON) doc/plot_waveform.py build/plots/waveform/spec/waveform/tt_sample_1/waveform.txt doc/read_waveform.png
	$(PYTHON) doc/plot_ratio.py $(SPEC_RUNS) doc/ratio_by_corner.png
	$(PYTHON) doc/plot_model.py $(SPEC_RUNS) doc/model_hd.png

layout-plots: layout
	for cell in $(DRAWN); do \
	    $(KLAYOUT_PYTHON) doc/plot_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# CRPs a logistic regression needs, on the model with the parameters of the
# typical corner from the last `make signoff`
attack:
	$(PYTHON) doc/model_attack.py $(SPEC_RUNS)/model/tt/model_params.txt --cells 100

# line sources of the cell and flip benches, committed in tests/cases
stimulus:
	$(PYTHON) benches/make_stimulus.py

# ------------------------------------------------------------------------------
# logic
# ------------------------------------------------------------------------------
rtl: build/row_host.vvp

build/row_host.vvp: rtl/citar_seq.sv benches/row_host.sv
	mkdir -p build
	iverilog -g2012 -Wall -s row_host -o $@ rtl/citar_seq.sv benches/row_host.sv

# sequencer testbench and reset test around the model, and the sequencer
# through the kit's OpenROAD flow
sequencer:
	mkdir -p build/sequencer
	$(PYTHON) benches/sequencer.py build/sequencer

flow:
	mkdir -p build/flow
	$(PYTHON) benches/flow.py build/flow

# load of citar_row on each pin the sequencer drives, whose copy in
# flow/constraint.sdc the flow bench checks against this deck
pin-loads: netlist
	cd benches && ngspice -b pin_loads.sp

lint:
	verilator --lint-only -Wall rtl/citar_seq.sv
	yosys -q -p 'read_slang rtl/citar_seq.sv; synth -top citar_seq; select -assert-none t:$$*latch*'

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
	$(PYTHON) benches/row_words.py build/signoff/citar.sim.row/spec/row

# shortest bench of each block at the crossings of the ranges, outside CI
CROSSINGS := ff_low_hot ff_high_cold ss_high_hot ss_low_hot sf_low_cold sf_high_hot \
             fs_low_cold fs_high_hot ss_passives_fast ff_passives_slow

crossings: all
	rm -rf build/crossings
	mkdir -p build/crossings
	$(MAKE) crossings-leaves
	for bench in cell:40 offset:0 sign:0 row:2; do \
	    for corner in $(CROSSINGS); do \
	        signoff sim signoff/crossings/crossings.toml $${bench%:*} --corner $$corner --samples $${bench#*:} \
	            -j 2 --out build/crossings/$$corner.$${bench%:*} > build/crossings/$$corner.$${bench%:*}.txt 2>&1 & \
	    done; \
	    wait; \
	done
	$(PYTHON) benches/crossings_table.py build/crossings $(CROSSINGS) | tee build/crossings/table.md

# each drawn leaf's bench at every crossing, a few seconds a run
crossings-leaves: layout
	mkdir -p build/crossings
	for leaf in $(LEAVES); do \
	    for corner in $(CROSSINGS); do \
	        signoff sim signoff/crossings/$$leaf.toml $$leaf --corner $$corner -j 1 \
	            --out build/crossings/$$corner.$$leaf > build/crossings/$$corner.$$leaf.txt 2>&1 & \
	    done; \
	    wait; \
	done
	grep -h '^row ' $(foreach leaf,$(LEAVES),$(CROSSINGS:%=build/crossings/%.$(leaf).txt)) | tee build/crossings/leaves.txt

clean:
	rm -rf build
