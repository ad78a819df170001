# Makefile — Ablo: duty-cycled 2.4 GHz LC oscillator on IHP SG13G2.
# `make` produces the datasheet (docs/datasheet.md); `make test` runs the CI short form.
# `make help` lists every target.
PDK      := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT
SHELL    := /bin/bash
PYTHON   ?= python3
VENV     := .venv
BUILD    := build
REFS_SRC ?= ../shared/refs
TOOLS    := ngspice xschem magic netgen klayout tclsh

.DEFAULT_GOAL := all
.PHONY: all help datasheet test tools venv refs spiral spiral-model spiral-bench spiral-layout layout postlayout-seq postlayout-bias mc-bias postlayout-bank layout-top postlayout-top layout-png top faults signoff clean

all: tools venv ## the main job: top layout sign-off, post-layout benches, full-matrix datasheet, sign-off report (~2 h on 8 cores)
	@t0=$$(date +%s); rc=0; \
	echo "== main job 1 of 4: layout sign-off of ablo_top (make layout-top)"; tclsh scripts/signoff_top.tcl || rc=1; \
	echo "== main job 2 of 4: post-layout benches, short set (scripts/postlayout_top.tcl)"; tclsh scripts/postlayout_top.tcl -form short -pre 0 -j $$(nproc) || rc=1; \
	echo "== main job 3 of 4: full-matrix datasheet (scripts/make_datasheet.tcl)"; tclsh scripts/make_datasheet.tcl || rc=1; \
	echo "== main job 4 of 4: sign-off report (scripts/make_signoff.tcl)"; tclsh scripts/make_signoff.tcl -results "build/top/full/results.tsv build/top/cace/results.tsv build/noise_short/results.tsv build/cace/results.tsv" -post build/postlayout_top/results.tsv || rc=1; \
	echo "main job: $$(( $$(date +%s) - t0 )) s; exit $$rc (non-zero: a step failed or a spec row fails, see docs/datasheet.md and docs/signoff.md)"; exit $$rc

help: ## list the targets
	@grep -E '^[a-zA-Z_-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  %-15s %s\n", $$1, $$2}'

tools: ## check that ngspice, xschem, magic, netgen, klayout, tclsh and the IHP kit are installed
	@miss=0; for t in $(TOOLS); do \
	  if command -v $$t >/dev/null; then echo "found   $$t: $$(command -v $$t)"; \
	  else echo "MISSING $$t: install it (see README, 'Tools')"; miss=1; fi; done; \
	if [ -d "$(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models" ]; then echo "found   kit: $(PDK_ROOT)/$(PDK)"; \
	else echo "MISSING kit: $(PDK_ROOT)/$(PDK) (set PDK_ROOT)"; miss=1; fi; \
	exit $$miss

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@
venv: $(VENV)/.done ## make the project venv with CACE 2.13.0 (pinned in requirements.txt)

refs: ## copy the reference documents from ../shared/refs into tests/fixtures/refs (cp, unchanged)
	@if [ -d "$(REFS_SRC)" ]; then mkdir -p tests/fixtures/refs && cp $(REFS_SRC)/*.txt $(REFS_SRC)/INDEX.md tests/fixtures/refs/ && echo "refs copied from $(REFS_SRC)"; \
	else echo "refs: $(REFS_SRC) not present, keeping the committed copies in tests/fixtures/refs"; fi

spiral-model: tools ## print the spiral model's figures for geometry/spiral.tcl and emit its pi-model
	tclsh scripts/spiral_model.tcl geometry/spiral.tcl --segments --subckt $(BUILD)/spiral/spiral_pi.spice

spiral-bench: tools ## Y11 bench of the spiral at -40/27/85 C -> build/spiral/results.tsv
	tclsh scripts/spiral_bench.tcl geometry/spiral.tcl

spiral-layout: tools ## generate the tapped spiral GDS (cell spiral_ct), run both DRCs, the layout check, LVS (inductor3) and extraction
	tclsh blocks/spiral/layout/spiral_gen.tcl -geometry geometry/spiral.tcl -out $(BUILD)/spiral/spiral_ct.gds
	tclsh scripts/drc_klayout.tcl -gds $(BUILD)/spiral/spiral_ct.gds -topcell spiral_ct
	tclsh scripts/drc_magic.tcl -gds $(BUILD)/spiral/spiral_ct.gds -topcell spiral_ct
	tclsh scripts/layout_check_spiral.tcl -gds $(BUILD)/spiral/spiral_ct.gds -geometry geometry/spiral.tcl
	tclsh scripts/lvs_klayout.tcl -gds $(BUILD)/spiral/spiral_ct.gds -topcell spiral_ct -netlist blocks/spiral/xschem/spiral_ct_lvs.spice
	tclsh scripts/extract_spiral.tcl -gds $(BUILD)/spiral/spiral_ct.gds -topcell spiral_ct
	tclsh scripts/spiral_ct_cost.tcl geometry/spiral.tcl

BLOCK ?= seq
layout: tools ## lay out BLOCK (default seq) and sign it off: GDS, KLayout+Magic DRC, KLayout+Netgen LVS, R/C extraction -> build/BLOCK/
	tclsh scripts/signoff_block.tcl -block $(BLOCK)

postlayout-seq: tools ## sequencer pre-charge delay before vs after layout (typ + 2 extremes; needs make layout BLOCK=seq)
	tclsh scripts/postlayout_seq.tcl

postlayout-bias: tools ## bias I_tail/IBIAS_OUT/settle/off current before vs after layout (typ + 85 C window ends; needs make layout BLOCK=bias)
	tclsh scripts/postlayout_bias.tcl

mc-bias: tools ## bias mismatch Monte Carlo on the schematic, 5 seeds at typ and the 85 C window ends
	tclsh scripts/mc_bias.tcl

postlayout-bank: tools ## cap bank before vs after layout: Q, per-bit R, tank bench f/Vpp at typ + band extremes (~40 min; needs make layout BLOCK=bank)
	tclsh scripts/postlayout_bank.tcl

layout-top: tools ## lay out the whole oscillator (ablo_top) and sign it off: blocks, GDS, both DRCs, KLayout+Netgen LVS, PEX, area -> build/ablo_top/
	tclsh scripts/signoff_top.tcl

postlayout-top: tools ## top benches of record on the extracted ablo_top, pre and post, typ + extremes + short MC -> build/postlayout_top/results.tsv (~30 min; needs make layout-top)
	tclsh scripts/postlayout_top.tcl -pre 1
	tclsh scripts/check_spec.tcl build/postlayout_top/results.tsv

layout-png: ## render docs/ablo_top_layout.png from build/ablo_top/ablo_top.gds with KLayout in batch (marker layers hidden: IND 27/*, nofill */23, NoRCX 148/*; they would cover the turns) (needs make layout-top)
	klayout -zz -r scripts/render_layout.py -rd gds=$(BUILD)/ablo_top/ablo_top.gds -rd out=docs/ablo_top_layout.png -rd hide='27/*,*/23,148/*'

top: tools ## ablo_top benches of record, short set, plain ngspice -> build/top/short/results.tsv
	tclsh scripts/run_top_benches.tcl --short

datasheet: tools venv ## the main job: run every bench of record and write docs/datasheet.md
	tclsh scripts/make_datasheet.tcl

signoff: tools ## layout sign-off of every block + planted faults -> docs/signoff.md (RESULTS=/POST= results files for the spec rows)
	tclsh scripts/make_signoff.tcl -results "$(RESULTS)" -post "$(POST)"

test: tools venv refs ## CI short form: every test, ends with "N passed, N failed"
	tclsh tests/run_tests.tcl

faults: tools ## plant every fault in faults/ and require each to be caught by its check
	tclsh faults/run_faults.tcl

clean: ## remove generated output (build/), keep the venv
	rm -rf $(BUILD)
