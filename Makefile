# 5 V LCD source-driver output channel (SKY130): build, simulate, sign off.
# `make help` lists the targets. Everything is built under build/ from the sources.

SHELL      := /bin/bash
CELLS      := iref bias buffer ls ls_hi tgate
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG     ?= signoff/channel.toml
BENCH      ?= line
CORNER     ?= tt
PYTHON     ?= python3
XSCHEM_HOME := $(or $(HOME),/tmp)
NETLISTS   := $(CELLS:%=build/netlist/%.spice)
COSIM      := build/cosim/slot_seq_cosim.vvp
LAYOUT     := build/layout/buffer.gds
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: help netlists cosim layout sim signoff test pytest pending crossings model-line flow seq clean

help:  ## this list
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | expand -t 14

netlists: $(NETLISTS)  ## xschem leaf cells -> build/netlist/CELL.spice

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	cd xschem && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschemrc -o ../build/netlist $*.sch
	@grep -q '^.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

cosim: $(COSIM)  ## slot sequencer + d_cosim wrapper -> build/cosim (Icarus; ngspice loads its ivlng library at run time)

$(COSIM): rtl/slot_seq.sv rtl/slot_seq_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ rtl/slot_seq_cosim.sv rtl/slot_seq.sv

layout: $(LAYOUT)  ## the buffer's drawn core: Magic runs layout/buffer.tcl -> build/layout/buffer.gds (.mag beside it)

$(LAYOUT): layout/buffer.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/buffer.tcl </dev/null >magic.log 2>&1 \
	 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@; the end of build/layout/magic.log:"; tail -20 build/layout/magic.log; exit 1; }

sim: netlists cosim  ## one bench at one corner: make sim BENCH=line CORNER=tt
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists cosim layout  ## signoff run on every configuration in signoff/
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; exit $$rc

crossings: netlists cosim layout  ## outside CI: shortest benches at the crossings and the power-up runs (R8, R9) -> doc/crossings.rst
	$(PYTHON) crossings/run.py --workers $(or $(WORKERS),2)

flow:  ## the sequencer through ORFS sky130hd at 25 MHz (flow/run.py) -> build/flow: slacks slow/fast, route violations
	$(PYTHON) flow/run.py --out build/flow

seq: netlists cosim layout  ## the sequencer's reset test and self-checking bench around the model, at tt (signoff sim -> build/signoff/seq_reset, seq_bench)
	signoff sim $(CONFIG) seq_reset --corner tt --out build/signoff/seq_reset
	signoff sim $(CONFIG) seq_bench --corner tt --out build/signoff/seq_bench

model-line: netlists cosim layout  ## outside CI: the model bench at tt, ss_cold, ff_hot, then every code through the model -> doc/model_line.rst
	$(PYTHON) model/line.py --workers $(or $(WORKERS),2)

pytest:  ## the project's own tests (measurements, trim search, sequencer)
	$(PYTHON) -m pytest -q tests

pending:  ## print what is not met or not built yet
	@echo "---- signoff/pending ----"; cat signoff/pending

test: netlists cosim layout  ## what CI runs: signoff run on each configuration, own tests, then the pending list
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; \
	 $(PYTHON) -m pytest -q tests || rc=1; \
	 echo "---- signoff/pending ----"; cat signoff/pending; exit $$rc

clean:  ## remove build/
	rm -rf build
