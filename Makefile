# ---------------------------------------------------------------------------
# Makefile    Katabatic-clock build, benches and tests
# ---------------------------------------------------------------------------

SHELL     := /bin/bash
CONFIG    := signoff/katabatic.toml
JOBS      ?= $(shell nproc)
export TMPDIR ?= /tmp

CELLS     := $(basename $(notdir $(wildcard cells/kc_*.sch)))
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
KIT_CELLS := INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L INVx4_ASAP7_75t_L
VA        := $(wildcard model/*.va)
OSDI      := $(VA:model/%.va=build/model/%.osdi)

.PHONY: all netlists kit model lock test signoff clean

all: netlists kit model

# Netlists
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/netlist.tcl cells/xschemrc
	tclsh cells/netlist.tcl $< $@

kit: build/kit/kitcells.spice

build/kit/kitcells.spice: spice/kitcells.tcl
	tclsh spice/kitcells.tcl $@ $(KIT_CELLS)

# Verilog-A
model: $(OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	openvaf -o $@ $<

# Main job: the loop locking at the typical corner
lock: all
	signoff sim $(CONFIG) loop --corner tt -j $(JOBS)
	gnuplot -e "trace='$$(ls build/signoff/katabatic/spec/loop/tt*/lock.txt | head -1)'; output='doc/plots/lock.png'" benches/plot_lock.gp

# Tests
test: all
	tclsh tests/all.tcl
	signoff run $(CONFIG) -j $(JOBS)

signoff: all
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
