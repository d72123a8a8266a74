# ==============================================================================
# Makefile: build, tests and sign-off of lockstrap
# ==============================================================================
SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all seq gds lef views png arrays check-arrays check-margin3 unit test signoff decode cpu crossings flow view check-view logic logic3 codes3 plots margin3-full wire-loads macro clean

all: build/requirements.stamp seq check-arrays check-margin3 check-view gds lef wire-loads macro

# ---- Python packages: requirements.txt on first use, then a stamp ----------------
build/requirements.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

seq: build/ls_seq.spice build/ls_seq.vvp

# ---- drawn blocks: GDS from their scripts (never committed) ---------------------
# paths: layout/ls_path.py CELL; row leaves: layout/ls_leaf.py CELL; others: layout/CELL.py
PATHS  := $(notdir $(basename $(wildcard ip/ls_*_path.spice)))
ROWS   := ls_sampler ls_latch
OWN    := $(filter-out ls_path ls_leaf,$(notdir $(basename $(wildcard layout/ls_*.py))))
LEAVES := $(ROWS) $(OWN)
GDS    := $(PATHS:%=build/gds/%.gds) $(LEAVES:%=build/gds/%.gds)

gds: $(GDS)
$(PATHS:%=build/gds/%.gds): build/gds/%.gds: layout/ls_path.py layout/kit.py model/weights.py ip/%.spice ip/ls_fginv_*.spice ip/arrays/*.spice
	$(PYTHON) layout/ls_path.py $*
$(ROWS:%=build/gds/%.gds): build/gds/%.gds: layout/ls_leaf.py layout/kit.py ip/%.spice
	$(PYTHON) layout/ls_leaf.py $*
$(OWN:%=build/gds/%.gds): build/gds/%.gds: layout/%.py layout/kit.py ip/%.spice
	$(PYTHON) layout/$*.py
# the core places the other leaves by reference
build/gds/ls_core.gds: $(filter-out build/gds/ls_core.gds,$(GDS))

# ---- leaf-bench line loads from the core's extraction ----------------------------
# each bench includes build/wire_loads/BENCH.inc (tools/wire_loads.py)
WL_BENCHES := sampler_residual phase_skew latch_hold msb_margin lsb_margin
WL_CELLS   := ls_core ls_sampler ls_phase ls_latch ls_msb_path ls_lsb_path
WL_INC     := $(WL_BENCHES:%=build/wire_loads/%.inc)

wire-loads: $(WL_INC)
build/extracted/ls_%.spice: build/gds/ls_%.gds ip/ls_%.spice signoff/%.toml
	signoff extract signoff/$*.toml ls_$*
$(WL_INC) &: tools/wire_loads.py ip/ls_core.spice $(WL_CELLS:%=build/extracted/%.spice) $(WL_BENCHES:%=benches/%.sp)
	$(PYTHON) tools/wire_loads.py

# ---- the macro: core and routed sequencer, layout/lockstrap.py -------------------
# the flow's final files; the bench flow of lockstrap.toml reads this run's reports
FLOW_RUN := build/flow
FLOW_RES := $(FLOW_RUN)/results/sky130hd/ls_seq/base
MACRO    := build/gds/lockstrap.gds

macro: $(MACRO) build/views/lockstrap.lef build/ls_seq_routed.spice

$(FLOW_RES)/6_final.gds $(FLOW_RES)/6_final.def $(FLOW_RES)/6_final.v &: rtl/ls_seq.sv flow/ls_seq/config.mk flow/ls_seq/constraint.sdc tools/flow.py
	$(PYTHON) tools/flow.py --run $(FLOW_RUN)

$(MACRO): layout/lockstrap.py layout/kit.py build/gds/ls_core.gds $(FLOW_RES)/6_final.gds $(FLOW_RES)/6_final.def
	$(PYTHON) layout/lockstrap.py --flow $(FLOW_RUN)

# LVS schematic of the sequencer: the flow's final Verilog through Yosys JSON
build/ls_seq_routed.json: $(FLOW_RES)/6_final.v tools/ls_seq_routed.ys
	@mkdir -p build
	yosys -q -s tools/ls_seq_routed.ys $<

build/ls_seq_routed.spice: build/ls_seq_routed.json build/ls_seq.json $(FLOW_RES)/6_final.def tools/seq2spice.py
	$(PYTHON) tools/seq2spice.py build/ls_seq_routed.json --def $(FLOW_RES)/6_final.def --ports-of build/ls_seq.json > $@.tmp
	mv $@.tmp $@

# ---- views for an integrator: GDS, LEF (Magic), extracted netlist (signoff) ----
# CELL's own configuration: signoff/<CELL without ls_>.toml
VIEWS   := build/views
LEF     := $(GDS:build/gds/%.gds=$(VIEWS)/%.lef)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

lef: $(LEF)
$(VIEWS)/%.lef: build/gds/%.gds
	@mkdir -p $(VIEWS)
	cp $< $(VIEWS)/$*.gds
	cd $(VIEWS) && printf 'gds read %s.gds\nload %s\nlef write %s.lef -hide\nquit -noprompt\n' $* $* $* \
	  | magic -dnull -noconsole -rcfile $(MAGICRC) > $*.magic.log 2>&1
	@test -s $@ || { echo "views: Magic wrote no $@ (see $(VIEWS)/$*.magic.log)" >&2; exit 1; }

# the macro first: lockstrap, signoff/macro.toml
views: $(LEF) macro
	signoff extract signoff/macro.toml lockstrap
	cp build/extracted/lockstrap.spice $(VIEWS)/lockstrap.spice
	@for c in $(PATHS) $(LEAVES); do \
	  signoff extract signoff/$${c#ls_}.toml $$c || exit 1; \
	  cp build/extracted/$$c.spice $(VIEWS)/$$c.spice || exit 1; done
	@ls -l $(VIEWS)

png: $(GDS) $(MACRO) layout/plot_gds.py
	@for c in $(PATHS) $(LEAVES) lockstrap; do $(PYTHON_EXE) layout/plot_gds.py build/gds/$$c.gds doc/$$c.png || exit 1; done

# RTL for d_cosim; kit models give the timescale
KIT_V := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
build/ls_seq.vvp: rtl/ls_seq.sv
	@mkdir -p build
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s ls_seq -o $@ $(KIT_V)/primitives.v $(KIT_V)/sky130_fd_sc_hd.v rtl/ls_seq.sv

# one Yosys run writes both: the netlist for Icarus and the JSON for SPICE
build/ls_seq.v build/ls_seq.json &: rtl/ls_seq.sv tools/ls_seq.ys
	@mkdir -p build
	yosys -q -s tools/ls_seq.ys

build/ls_seq.spice: build/ls_seq.json tools/seq2spice.py
	$(PYTHON) tools/seq2spice.py build/ls_seq.json > build/ls_seq.spice.tmp
	mv build/ls_seq.spice.tmp build/ls_seq.spice

# arrays: generated, committed, checked
arrays:
	$(PYTHON) tools/arrays.py

check-arrays:
	$(PYTHON) tools/arrays.py --check

# three-pin margin decks: generated from the weight table, checked
check-margin3:
	$(PYTHON) tools/margin3_decks.py --check

unit: all
	$(PYTHON) -m pytest -q tests

# every configuration in two lanes on every core (tools/signoff_all.sh)
signoff: all
	bash tools/signoff_all.sh

test: unit signoff

decode: all
	$(PYTHON) tools/decode_table.py

cpu: all
	$(PYTHON) tools/cpu_decode.py

# Outside CI: the short benches over the whole range, judged by signoff
# (crossings/crossings.toml); its table into doc/crossings.md, failures too.
CROSS_JOBS ?= 8
CROSS_RUN  := signoff run crossings/crossings.toml -j $(CROSS_JOBS)
crossings: all
	@mkdir -p build/crossings
	@t0=$$(date -u '+%Y-%m-%d %H:%M UTC'); \
	  tree="commit $$(git rev-parse --short HEAD)"; \
	  n=$$(git status --porcelain --untracked-files=no | wc -l); \
	  [ "$$n" -eq 0 ] || tree="$$tree, with $$n changed files"; \
	  $(CROSS_RUN) 2>&1 | tee build/crossings/run.log; rc=$${PIPESTATUS[0]}; \
	  bash tools/crossings_doc.sh "$(CROSS_RUN)" $$rc "$$t0" "$$tree" build/crossings/run.log > build/crossings/crossings.md \
	  && mv build/crossings/crossings.md doc/crossings.md && exit $$rc

# The sequencer through the stock OpenROAD flow, sky130hd, slow and fast
# Liberty, into build/flow/ on two cores (the bench flow reads its reports).
flow:
	$(PYTHON) tools/flow.py

# Verilog view: stage sums generated from the weight table, checked
view:
	$(PYTHON) tools/weights_vh.py

check-view:
	$(PYTHON) tools/weights_vh.py --check

# Icarus: the view's bench (RTL and netlist) and the reset test, into build/logic/
logic: check-view
	bash benches/logic/run.sh build/logic

# Icarus: the three-pin view's bench (RTL and netlist), into build/logic3/
logic3: check-view
	bash benches/logic/run.sh --view lockstrap3 build/logic3

# Outside CI: every three-pin code on the kit-cell benches (108 runs, about
# 55 min on 3 cores), its table into doc/codes3.md, failures too
CODES3_JOBS ?= 3
codes3: all
	$(PYTHON) tools/codes3_sweep.py -j $(CODES3_JOBS)

# doc/*.png of the datasheet, from build/signoff/lockstrap and lockstrap3 (make signoff first)
plots: png
	$(PYTHON) tools/plots.py
	$(PYTHON) tools/plots3.py

# Outside CI: three-pin margin over all 64 states, 40 mismatch samples at
# ss_cold, by signoff (sweeps/margin3_full.toml); its table in build/signoff/margin3_full
MARGIN3_JOBS ?= 8
margin3-full: all
	signoff run sweeps/margin3_full.toml -j $(MARGIN3_JOBS)

clean:
	rm -rf build
