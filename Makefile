# ======================================================================
# Makefile  Builds, simulates and signs off the Navela regulator
# ======================================================================

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
PDK         ?= sky130A
XSCHEMRC    := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON      ?= python3
BUILD       := build

# The drawn cells nv_ea and nv_gmz have hand-drawn schematics; the others are typed out of their
# SPICE sources in cells/src
TYPED_CELLS := nv_bias nv_ref nv_ss nv_pass nv_div nv_pg nv_ls
LEAF_CELLS  := $(TYPED_CELLS) nv_ea nv_gmz
SCHEMATICS  := $(TYPED_CELLS:%=cells/%.sch)
NETLISTS    := $(LEAF_CELLS:%=$(BUILD)/cells/%.spice)

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
KIT_CELLS       := $(BUILD)/kit/sky130_fd_sc_hd.spice

.PHONY: all cells schematics seq kit layout sim plots crossings test clean
.PRECIOUS: cells/%.sch cells/%.sym
all: cells seq kit layout

include mk/seq.mk
include mk/layout.mk
include mk/flow.mk

# ----------------------------------------------------------------------
# Leaf cells: source to schematic, schematic to netlist
# ----------------------------------------------------------------------
schematics: $(SCHEMATICS)

cells/%.sch cells/%.sym: cells/src/%.spice tools/schematic.py
	$(PYTHON) tools/schematic.py $< cells

cells: $(NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(BUILD)/cells/xschem $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(BUILD)/cells/xschem) $*.sch > $(abspath $(BUILD)/cells/$*.xschem.log) 2>&1
	@grep -q '^\*\*\.subckt $* ' $(BUILD)/cells/xschem/$*.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(BUILD)/cells/xschem/$*.spice > $@

# ----------------------------------------------------------------------
# Kit logic cells, linked for the benches
# ----------------------------------------------------------------------
kit: $(KIT_CELLS)

$(KIT_CELLS):
	@mkdir -p $(dir $@)
	ln -sf $(SEQ_CELLS) $@

# ----------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------
# Whole regulator waking at the typical corner
sim: all
	signoff sim signoff/navela.toml wake --corner tt

# Datasheet plots from the loop gain, Gm(s), load step, wake, PSRR and noise benches at tt, and the drawn cells
SIM_RUNS    := $(BUILD)/signoff/navela.sim
# PSRR runs at 2.4 V through its rows' at
PSRR_CORNER := tt_vdd_2.4

# A missed row does not stop the drawing; a run that wrote no data stops it in plots.py
plots: all
	-signoff sim signoff/navela.toml loopgain --corner tt --samples 0
	-signoff sim signoff/navela.toml gmz --corner tt --samples 0
	-signoff sim signoff/navela.toml loadstep --corner tt --samples 0
	-signoff sim signoff/navela.toml wake --corner tt --samples 0
	-signoff sim signoff/navela.toml psrr --corner tt --samples 0
	-signoff sim signoff/navela.toml noise --corner tt --samples 0
	$(PYTHON) tools/plots.py loop $(SIM_RUNS).loopgain/spec/loopgain/tt/loopgain.dat doc/loop_gain.png
	$(PYTHON) tools/plots.py gmz $(SIM_RUNS).gmz/spec/gmz/tt/gmz_response.dat doc/gmz_response.png
	$(PYTHON) tools/plots.py loadstep $(SIM_RUNS).loadstep/spec/loadstep/tt/loadstep.dat doc/load_step.png
	$(PYTHON) tools/plots.py wake $(SIM_RUNS).wake/spec/wake/tt/wake.dat doc/wake.png
	$(PYTHON) tools/plots.py psrr $(SIM_RUNS).psrr/spec/psrr/$(PSRR_CORNER)/psrr.dat doc/psrr.png
	$(PYTHON) tools/plots.py noise $(SIM_RUNS).noise/spec/noise/tt/noise.dat doc/noise.png
	$(foreach cell,$(DRAWN_CELLS),$(PYTHON) tools/layout_plot.py $(LAYOUT_BUILD)/$(cell).gds doc/$(cell)_layout.png --width 900;)

# ----------------------------------------------------------------------
# Range crossings, outside CI
# ----------------------------------------------------------------------
# Each block's shortest bench, and the wake, at the five crossings of process, supply, temperature
# and passives that the three locked corners leave out. The table lands in build/crossings.
CROSSINGS        := ss_hot,ff_low_hot,ff_low_cold,ss_passive_low,ff_passive_high
CROSSING_BENCHES := bias bias_line ss ea gmz aux pg ls seq dropout iq stb loadstep psrr noise pd wake

crossings: all
	set -o pipefail; signoff sim crossings/navela_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	    --samples 0 -j $(shell nproc) --out $(BUILD)/crossings | tee $(BUILD)/crossings.log
	@echo "table: $(BUILD)/crossings/spec/table.md"

# Every configuration runs side by side into its own log, and the verdicts print in order
SIGNOFF_RUNS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

test: all
	$(PYTHON) -m pytest -q tests
	@for config in $(SIGNOFF_RUNS); do \
	    signoff run $$config > $(BUILD)/signoff.$$(basename $$config .toml).log 2>&1 & \
	done; wait; \
	passed=0; failed=0; \
	for config in $(SIGNOFF_RUNS); do \
	    log=$(BUILD)/signoff.$$(basename $$config .toml).log; \
	    echo "== signoff run $$config"; \
	    cat $$log; \
	    verdict=$$(tail -n 1 $$log); \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) passed=$$((passed + 1)) ;; \
	        *) failed=$$((failed + 1)) ;; \
	    esac; \
	done; \
	echo "== open items in signoff/pending"; \
	grep -v -e '^#' -e '^[[:space:]]*$$' signoff/pending; \
	echo "signoff: $$passed passed, $$failed failed"; \
	test $$failed -eq 0

clean:
	rm -rf $(BUILD)
