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

.PHONY: all deps netlists kit model lock tuning test signoff cpu_table clean

all: deps netlists kit model

# Debian packages; ngspice, xschem, OpenVAF, signoff and the kit come with
# the machine image and are only checked
PACKAGES := make tcl tcllib gnuplot-nox
TOOLS    := ngspice xschem openvaf iverilog vvp signoff tclsh gnuplot

deps: build/.deps

build/.deps:
	@missing=$$(for p in $(PACKAGES); do dpkg -s $$p >/dev/null 2>&1 || echo $$p; done); \
	if [ -n "$$missing" ]; then \
	    DEBIAN_FRONTEND=noninteractive apt-get update -qq && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@[ -d "$$PDK_ROOT/asap7" ] || { echo "PDK_ROOT has no asap7" >&2; exit 1; }
	@mkdir -p build && touch $@

# Netlists
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/netlist.tcl cells/xschemrc
	tclsh cells/netlist.tcl $< $@

build/netlist/kc_div.spice: $(wildcard cells/sub/div_*)

kit: build/kit/kitcells.spice

build/kit/kitcells.spice: spice/kitcells.tcl
	tclsh spice/kitcells.tcl $@ $(KIT_CELLS)

# Verilog-A
model: $(OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	openvaf -o $@ $<

# Main job: the loop locking at the typical corner
# The bench's own log is shown as it grows, because the run takes half an hour
lock: all
	tclsh benches/follow.tcl 'build/signoff/katabatic.sim.loop/spec/loop/tt*/command.log' \
	    signoff sim $(CONFIG) loop --corner tt -j $(JOBS)
	gnuplot -e "trace='$$(ls build/signoff/katabatic.sim.loop/spec/loop/tt*/lock.txt | head -1)'; output='doc/plots/lock.png'" benches/plot_lock.gp

# Tuning curves at the typical corner
tuning: all
	signoff sim $(CONFIG) vco --corner tt --at temp=25 -j $(JOBS)
	tclsh benches/plot_tuning.tcl $$(ls build/signoff/katabatic.sim.vco/spec/vco/tt*/tuning.txt | head -1) doc/plots/tuning.png

# Tests
test: all
	tclsh tests/all.tcl
	signoff run $(CONFIG) -j $(JOBS)

signoff: all
	signoff run $(CONFIG) -j $(JOBS)

# CPU of every bench and fault run of the last sign-off run
cpu_table:
	tclsh benches/cpu_table.tcl build/signoff/katabatic

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------

.PHONY: logic

# Icarus tests of the logic, then its bench around the loop model
logic: all
	tclsh tests/test_rtl.tcl
	signoff sim $(CONFIG) logic --corner tt

# ---------------------------------------------------------------------------
# Model bench plots
# ---------------------------------------------------------------------------

.PHONY: phase_noise selftest_plot

# The model bench at the typical corner, then its phase noise by source
phase_noise: all
	signoff sim $(CONFIG) model --corner tt -j $(JOBS)
	gnuplot -e "table='$$(ls build/signoff/katabatic.sim.model/spec/model/tt*/phase_noise.txt | head -1)'; output='doc/plots/phase_noise.png'" benches/plot_noise.gp

# Self-test readings of the model bench at every corner of the last full run
selftest_plot:
	tclsh benches/plot_selftest.tcl doc/plots/selftest.png $(wildcard build/signoff/katabatic/spec/model/*/command.log)

# ---------------------------------------------------------------------------
# Logic flow
# ---------------------------------------------------------------------------

.PHONY: flow

# The kit's OpenROAD flow on kc_logic in build/flow, as the flow bench of
# the sign-off run does it, then the layout picture. flow_png draws the
# picture from the layout that the last run left.
flow: all
	tclsh flow/flow.tcl
	$(MAKE) flow_png

.PHONY: flow_png
flow_png:
	$(PYTHON_EXE) flow/layout_png.py build/flow/results/asap7/kc_logic/base/6_final.gds doc/plots/flow.png

# ---------------------------------------------------------------------------
# Corner studies
# ---------------------------------------------------------------------------

.PHONY: crossings crossings_doc wire_loads wire_loads_doc

STUDY_JOBS ?= 2

# Shortest bench of each block at the crossings, run once outside CI. The
# document takes the hand-written account of its failures at its end.
CROSSINGS_DOC := -doc doc/crossings.rst -notes doc/crossings_notes.rst

crossings: all
	tclsh benches/study.tcl crossings -jobs $(STUDY_JOBS)
	tclsh benches/study.tcl crossings_doc $(CROSSINGS_DOC)

crossings_doc:
	tclsh benches/study.tcl crossings_doc $(CROSSINGS_DOC)

# Every bench at every corner with the wire load doubled. The base side is
# run beside it (SIDES) or taken from a sign-off run's values.csv (BASE,
# made on BASE_COMMIT). BENCHES and CORNERS narrow it.
BENCHES     ?= pump_codes shot div pump testpump vco arm lock model logic loop
CORNERS     ?= tt ss ff
SIDES       ?= base doubled
BASE        ?=
BASE_COMMIT ?=

wire_loads: all
	tclsh benches/study.tcl wire_loads -benches "$(BENCHES)" -corners "$(CORNERS)" -sides "$(SIDES)" -jobs $(STUDY_JOBS)
	tclsh benches/study.tcl wire_loads_doc -base "$(BASE)" -base_commit "$(BASE_COMMIT)"

wire_loads_doc:
	tclsh benches/study.tcl wire_loads_doc -base "$(BASE)" -base_commit "$(BASE_COMMIT)"

# ---------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------

.PHONY: characteristics

VALUES ?= build/signoff/katabatic/spec/values.csv
RUN    ?= the last signoff run in build/signoff/katabatic

# Electrical characteristics table of the datasheet from a sign-off run
characteristics:
	tclsh benches/datasheet.tcl $(CONFIG) signoff/pending $(VALUES) "$(RUN)" doc/characteristics.rst
