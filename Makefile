# Avrin: ties the netlists, benches, tests and plots together. `make help` lists the targets.
SHELL := /bin/bash
ROOT  := $(abspath .)
# The kit's OpenROAD flow, where this kind of machine keeps it, unless the environment names another.
export FLOW_HOME ?= /opt/orfs/flow
BUILD := build
CELLS := pfd charge_pump loop_filter ring_stage cap_bank varactor out_buffer div2_tspc div_counter bias_cgm
NETLISTS := $(CELLS:%=$(BUILD)/netlists/%.spice)
# xschem needs a folder of its own under HOME (CI runs with an empty HOME).
XSCHEM := xschem -n -s -q -x --rcfile $(ROOT)/cells/xschemrc --tcl 'set undo_type memory'

MODEL_OSDI := $(BUILD)/model/bhv_vco.osdi $(BUILD)/model/bhv_osc.osdi

.PHONY: all netlists model help setup
all: netlists model

# Set-up: what the scripts use (scripts/setup.sh: apt and pip packages, the tools' check). The main job
# and the tests depend on it, so that each of the README's two commands does its own set-up on a fresh
# machine; the stamp keeps it to once a build folder.
setup: $(BUILD)/.setup
$(BUILD)/.setup: scripts/setup.sh
	@mkdir -p $(BUILD)
	bash scripts/setup.sh
	@touch $@

help:
	@echo "make netlists   netlist every leaf schematic with xschem into build/netlists/ (generated)"
	@echo "make model      compile the model's Verilog-A with OpenVAF into build/model/"
	@echo "make unit DECK=benches/unit/NAME.sp [CORNER=tt] [WIRE=2]   one unit bench at one corner"
	@echo "make setup      install what the scripts use (the main job and the tests do it themselves)"
	@echo "make loop       the main job: the transistor loop at typical (its log as it runs), build/plots/lock_tt.png, the rows unmet"
	@echo "make vco        the oscillator bench at typical, and the tuning-curve plot build/plots/tuning_tt.png"
	@echo "make plots      renew docs/plots/lock_tt.png from the last loop run's plot in build/plots/"
	@echo "make loop_mc    the whole loop under mismatch (5 fixed seeds of the transistor loop at tt, each from its own band and preset), a recorded sweep, not CI"
	@echo "make ratios [RATIO_RUNS=\"N:CORNER ...\"]   the transistor loop at N = 10..18 at tt and at two extreme runs, side by side: build/ratios/ratios.csv and .md, docs/datasheet.md's table (a recorded sweep, not CI)"
	@echo "make test       set-up and build, the measurement tests, then signoff run on each configuration"
	@echo "make logic      the logic's bench (cases around the loop model, reset test), as signoff runs it"
	@echo "make flow       the routed logic: the stock OpenROAD asap7 flow, its six rows, docs/plots/logic_layout.png"
	@echo "make results    the README's results table, from the last signoff run (build/signoff/avrin)"
	@echo "make datasheet RUN1_DIR=DIR RUN1=\"CI run of X\" [RUN2_DIR=\"DIR ...\" RUN2=...]   renew docs/datasheet.md's table, quantities and four plots from the run folders"
	@echo "make wire2x RUN1=\"CI run of X\"      the spec group with every wire load doubled (-D wire_scale=2, --only spec), then the datasheet's 2x column"

netlists: $(NETLISTS)

# The behavioural model's Verilog-A blocks, compiled with OpenVAF (generated, not committed).
model: $(MODEL_OSDI)
$(BUILD)/model/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@

$(BUILD)/netlists/%.spice: cells/%.sch cells/devices/nfet.sym cells/devices/pfet.sym cells/xschemrc
	@mkdir -p $(BUILD)/netlists $(HOME)/.xschem
	@rm -f $@
	$(XSCHEM) -o $(BUILD)/netlists -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -q '^?' $@ || { echo "xschem could not netlist a device of $* (a symbol it did not find?)"; exit 1; }

# ---- Unit benches while designing: `make unit DECK=benches/unit/NAME.sp [CORNER=tt] [WIRE=1]` ----
# The deck .includes build/corner.spice (models, temperature, vdd, rscale, cscale, cwire of the corner)
# and the netlists it needs from build/netlists/ (make build/netlists/CELL.spice first). It runs in build/unit/NAME-CORNER/, one thread.
CORNER ?= tt
WIRE ?= 1
.PHONY: unit
unit:
	@test -n "$(DECK)" || { echo "give DECK=benches/unit/NAME.sp"; exit 1; }
	@dir=$(BUILD)/unit/$(basename $(notdir $(DECK)))-$(CORNER); mkdir -p $$dir; \
	python3 scripts/corner_header.py $(CORNER) $(WIRE) > $$dir/corner.spice; \
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$${PDK_ROOT:-/opt/pdk}" > $$dir/.spiceinit; \
	sed -e "s|\$$ROOT|$(ROOT)|g" $(DECK) > $$dir/deck.sp; \
	cd $$dir && ngspice -b deck.sp > run.log 2>&1; status=$$?; \
	grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' run.log | grep -v '^ *[a-z]*[0-9]*\.' ; \
	if [ $$status -ne 0 ] || grep -qE '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted' run.log; then \
	  echo "ngspice failed: see $$dir/run.log"; exit 1; fi

# ---- Tests: the project's own measurement tests, then sign-off whole on each configuration ----
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
.PHONY: test test-unit signoff signoff-configs
test: setup all test-unit signoff

test-unit:
	tclsh tests/run_all.tcl

# A sign-off of nothing is no pass: with no configuration in signoff/ the target fails, before the build.
signoff-configs:
	@test -n "$(strip $(CONFIGS))" || { echo "make signoff: signoff/ holds no configuration (a signoff/NAME.toml other than NAME.limits.toml): there is nothing to sign off"; exit 1; }

signoff: signoff-configs netlists
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# ---- The main job: the loop at typical, with its plot and what is unmet ----
# scripts/main_job.tcl runs `signoff sim ... loop --corner tt`, prints the bench's log as it grows (each
# line prefixed "loop: ", and a still-running line after each silent minute), draws build/plots/lock_tt.png
# (the run's name in build/plots/lock_tt.txt) and lists the bench's rows not met; it fails only where the
# bench could not run to its figures. `make vco` draws build/plots/tuning_tt.png likewise. Neither writes
# docs/plots: `make plots` copies the last runs' plots there, and says from which run each one is.
.PHONY: loop vco plots docs-plots
loop: setup all
	tclsh scripts/main_job.tcl

VCO_RUN := $(BUILD)/signoff/avrin.sim.vco/spec/vco/tt
vco: setup netlists
	@mkdir -p $(BUILD)/plots; rm -f $(BUILD)/plots/tuning_tt.png $(BUILD)/plots/tuning_tt.txt; \
	commit=$$(git rev-parse --short HEAD 2>/dev/null || echo unknown); \
	git diff --quiet HEAD 2>/dev/null || commit="$$commit with uncommitted changes"; \
	echo "signoff sim signoff/avrin.toml vco --corner tt"; \
	signoff sim signoff/avrin.toml vco --corner tt || exit 1; \
	python3 scripts/plot_tuning.py $(VCO_RUN)/vco_bands.csv $(BUILD)/plots/tuning_tt.png || exit 1; \
	echo "drawn from $(VCO_RUN) (signoff sim at tt on commit $$commit, $$(date -u '+%Y-%m-%d %H:%M UTC'); transistors)" > $(BUILD)/plots/tuning_tt.txt; \
	echo "make vco: tuning plot drawn, $(BUILD)/plots/tuning_tt.png (build/plots only: docs/plots holds no tuning plot)"

# docs/plots/NAME.png from $(BUILD)/plots/NAME.png, where the last run drew it, with its run line (NAME.txt)
# beside it, which the datasheet's quantities list.
DOC_PLOTS := lock_tt:loop
plots docs-plots:
	@renewed=0; for entry in $(DOC_PLOTS); do name=$${entry%%:*}; target=$${entry#*:}; \
	  if [ -f $(BUILD)/plots/$$name.png ] && [ -f $(BUILD)/plots/$$name.txt ]; then \
	    cp $(BUILD)/plots/$$name.png docs/plots/$$name.png || exit 1; cp $(BUILD)/plots/$$name.txt docs/plots/$$name.txt || exit 1; \
	    renewed=$$((renewed + 1)); \
	    echo "make plots: renews docs/plots/$$name.png from $(BUILD)/plots/$$name.png, $$(cat $(BUILD)/plots/$$name.txt)"; \
	  else echo "make plots: docs/plots/$$name.png kept: no plot of a finished run in $(BUILD)/plots/ (make $$target draws it)"; fi; \
	done; \
	test $$renewed -gt 0 || { echo "make plots: nothing renewed"; exit 1; }; \
	echo "make plots: $$renewed renewed; where the README lists the plots, name the run each is from"

# ---- The whole loop under mismatch: the loop_mc bench alone at tt (a recorded sweep, not CI: benches/loop_mc.toml says why) ----
# Its entry is appended to a copy of the configuration; the results land in build/signoff/avrin_mc.sim.loop_mc/.
.PHONY: loop_mc
loop_mc: setup all
	cat signoff/avrin.toml benches/loop_mc.toml > $(BUILD)/avrin_mc.toml
	signoff sim $(BUILD)/avrin_mc.toml loop_mc --corner tt

# ---- The loop at every ratio: the loop bench at each N:CORNER of RATIO_RUNS (a recorded sweep, not CI) ----
# benches/ratios.toml's entries (loop_n10 .. loop_n18: the loop bench with its ratio as its argument) are
# appended to a copy of the configuration (build/avrin_ratios.toml); every run starts at once, each in
# its own folder build/ratios/nN_CORNER (signoff sim --out, -j 1), its signoff output in nN_CORNER.log,
# its exit code in nN_CORNER.status and its wall and CPU (/usr/bin/time) in nN_CORNER.time beside it.
# Each bench runs its fixture's decks one at a time (AVRIN_FIXTURE_SLOTS=1: the same decks in the same
# order), so each run holds one ngspice at a time, one thread; the machine's slots
# (benches/lib/ngspice.tcl) cap the whole at nproc. Then scripts/ratios_table.py collects every run's
# figures, or that it failed and what its log said, into build/ratios/ratios.csv and ratios.md (with
# the commit, the start and each run's cost) and writes the table into docs/datasheet.md's marked block
# (section "The loop at every ratio"); the target fails where a run left nothing to read, after the table
# (a failed run is a row of it, never left out). A sweep that came in parts (make ratios RATIO_RUNS=...
# RATIOS_OUT=DIR, one folder each): `python3 scripts/ratios_table.py --dir DIR_A --dir DIR_B --runs "..."
# --write docs/datasheet.md`, each run from the first folder that holds it, each row with its commit.
# RATIO_EXTREMES: the ratio at ss_hot and at ff_cold whose lock point lies nearest its band's end, with
# the band the loop's own search picks (the fixture's held runs at vmid, the rule of rtl/avrin_params.svh),
# from the oscillator bench's band ends (its curves at 0.15 V and vdd - 0.15 V) and lock points on
# 00db2ad (rtl/README.md, "Margins"): ss_hot N = 12, band 9 at 0.432 V, 3.7 % below its top (the least
# margin of every ratio and corner); ff_cold N = 10, band 0 at 0.335 V, 9.6 % above its bottom (the
# least at ff_cold; the next, N = 12 and 14, 13.3 %). ss_hot N = 14 (band 11 at 0.419 V, 4.5 % below its
# top, where the pump's up current is 7 % under its N = 16 value: cells/charge_pump.md) runs as well.
# Pick them again when the band plan moves. Cost: eight loop runs of 1,100 to 1,400 CPU-s each (N = 10
# and 18 at tt: 1,135 and 1,248 CPU-s, 19 and 21 minutes of wall, side by side on a shared machine,
# 92f3142), about 10,000 CPU-s, 25 to 45 minutes of wall with 8 cores free.
RATIO_EXTREMES ?= 12:ss_hot 14:ss_hot 10:ff_cold
RATIO_RUNS ?= 10:tt 12:tt 14:tt 16:tt 18:tt $(RATIO_EXTREMES)
RATIOS_OUT := $(BUILD)/ratios
.PHONY: ratios
ratios: setup all
	@mkdir -p $(RATIOS_OUT); cat signoff/avrin.toml benches/ratios.toml > $(BUILD)/avrin_ratios.toml; \
	commit=$$(git rev-parse --short HEAD 2>/dev/null || echo unknown); \
	git diff --quiet HEAD 2>/dev/null || commit="$$commit with uncommitted changes"; \
	started=$$(date -u '+%Y-%m-%d %H:%M UTC'); \
	printf 'commit = %s\nstarted = %s\nruns = %s\n' "$$commit" "$$started" "$(strip $(RATIO_RUNS))" > $(RATIOS_OUT)/sweep.txt; \
	for run in $(RATIO_RUNS); do n=$${run%%:*}; c=$${run#*:}; tag=n$${n}_$$c; \
	  rm -f $(RATIOS_OUT)/$$tag.status $(RATIOS_OUT)/$$tag.time; \
	  echo "make ratios: signoff sim $(BUILD)/avrin_ratios.toml loop_n$$n --corner $$c --out $(RATIOS_OUT)/$$tag (log $(RATIOS_OUT)/$$tag.log)"; \
	  ( AVRIN_FIXTURE_SLOTS=1 /usr/bin/time -f '%e %U %S' -o $(RATIOS_OUT)/$$tag.time \
	      signoff sim $(BUILD)/avrin_ratios.toml loop_n$$n --corner $$c -j 1 --out $(RATIOS_OUT)/$$tag > $(RATIOS_OUT)/$$tag.log 2>&1; \
	    echo $$? > $(RATIOS_OUT)/$$tag.status ) & \
	done; wait; \
	echo "make ratios: every run ended; collecting"; \
	python3 scripts/ratios_table.py --dir $(RATIOS_OUT) --runs "$(strip $(RATIO_RUNS))" \
	  --csv $(RATIOS_OUT)/ratios.csv --md $(RATIOS_OUT)/ratios.md --write docs/datasheet.md

# ---- The logic's bench: its cases around the real-number loop model and the Icarus reset test ----
.PHONY: logic
logic: setup
	tclsh tb/run_logic.tcl

# ---- The routed layout: the stock OpenROAD flow on the logic, its six rows and its picture ----
# signoff sim runs the bench (no corners) in build/signoff/avrin.sim.flow/spec/flow/tt/.
FLOW_ODB := build/signoff/avrin.sim.flow/spec/flow/tt/orfs/results/asap7/avrin_ctrl/base/6_final.odb
.PHONY: flow
flow: setup
	signoff sim signoff/avrin.toml flow --corner tt -j 1
	AVRIN_ODB=$(FLOW_ODB) AVRIN_PNG=docs/plots/logic_layout.png openroad -no_init -exit scripts/plot_layout.tcl
	python3 scripts/png_palette.py docs/plots/logic_layout.png

# ---- The README's results table, from the last sign-off run ----
.PHONY: results
results:
	python3 scripts/results_table.py build/signoff/avrin

# ---- The datasheet (docs/datasheet.md): its generated parts from sign-off runs ----
# `make datasheet RUN1_DIR=DIR RUN1="CI run of abc1234" [RUN2_DIR=DIR RUN2="..."]` renews, from the 1x run
# RUN1_DIR (build/signoff/avrin unless named; RUN1 names it, or else its datasheet_run.txt), the four
# plots (docs/plots/tuning_corners.png, lock_tt.png, phase_noise_tt.png, logic_layout.png, each with
# its NAME.txt line naming the run), then the table (scripts/datasheet_table.py) and the quantities
# behind it (scripts/datasheet_quantities.py), each in its marked block of docs/datasheet.md, with the
# 2x columns from RUN2_DIR: build/signoff/avrin-wire2x where `make wire2x` has left a run there, or
# "not yet run". A 2x run that came in parts: RUN2_DIR="DIR_A DIR_B DIR_C" (space-separated), each
# bench's 2x figures at each corner from the first of them that holds its figures at that corner
# (scripts/datasheet_table.py's head gives the rule), each folder named by its datasheet_run.txt (RUN2
# names a lone 2x folder only; for several unnamed ones call scripts/datasheet.tcl with a --label2
# after each --run2); a folder that
# `signoff sim` left (values.csv, no report.json) serves. scripts/datasheet.tcl does it: a part that
# fails keeps its old plot or block, every part is still tried, and the target fails (exit 1) naming
# each failed part; an unnamed run or a folder with no run stops it before anything is written.
# `make datasheet-text` writes the two blocks alone (the plots as they are).
# `make wire2x` runs the sign-off's spec group with every wire load doubled (-D wire_scale=2) into its
# own folder (the faults test the benches, not the margins, so they stay out: --only spec), names the
# run in its datasheet_run.txt (commit, start, signoff's exit code, wall and CPU of the whole run by
# /usr/bin/time), then writes the 2x columns of both blocks where the 1x run is there (else it says
# what to run). A row missed at 2x is a result, shown in the table and its list; the target fails only
# where the run left no values.csv or report.json.
WIRE2X_OUT := $(BUILD)/signoff/avrin-wire2x
# the 1x run: the last sign-off run of this tree, unless RUN1_DIR names another folder
RUN1_DIR ?= $(BUILD)/signoff/avrin
RUN1 ?=
# the 2x run: make wire2x's folder where it holds a run, unless RUN2_DIR names another
RUN2_DIR ?= $(if $(wildcard $(WIRE2X_OUT)/spec/values.csv),$(WIRE2X_OUT))
RUN2 ?=
DATASHEET_ARGS = --run1 $(RUN1_DIR) $(if $(RUN1),--label1 "$(RUN1)") $(foreach d,$(RUN2_DIR),--run2 $(d)) \
  $(if $(RUN2),$(if $(word 2,$(RUN2_DIR)),$(error RUN2 names one 2x folder, RUN2_DIR holds several: name each in its datasheet_run.txt),--label2 "$(RUN2)"))
.PHONY: datasheet datasheet-text wire2x
datasheet:
	tclsh scripts/datasheet.tcl $(DATASHEET_ARGS)

datasheet-text:
	tclsh scripts/datasheet.tcl $(DATASHEET_ARGS) --text-only

wire2x: setup all
	@commit=$$(git rev-parse --short HEAD 2>/dev/null || echo unknown); \
	git diff --quiet HEAD 2>/dev/null || commit="$$commit with uncommitted changes"; \
	started=$$(date -u '+%Y-%m-%d %H:%M UTC'); \
	/usr/bin/time -f '%e %U %S' -o $(BUILD)/wire2x.time \
	  signoff run signoff/avrin.toml --only spec -D wire_scale=2 --out $(WIRE2X_OUT); status=$$?; \
	mkdir -p $(WIRE2X_OUT); \
	read wall user sys < <(tail -n 1 $(BUILD)/wire2x.time) || { echo "make wire2x: no time record"; exit 1; }; \
	cpu=$$(awk -v u=$$user -v s=$$sys 'BEGIN { printf "%.0f", u + s }'); \
	echo "make wire2x on commit $$commit, started $$started, signoff exit $$status, wall $${wall%.*} s, CPU $$cpu s" > $(WIRE2X_OUT)/datasheet_run.txt; \
	cat $(WIRE2X_OUT)/datasheet_run.txt; \
	echo "signoff run --only spec -D wire_scale=2 exited $$status; its verdict is in $(WIRE2X_OUT)/report.json"
	@test -f $(WIRE2X_OUT)/report.json || { echo "make wire2x: the run left no $(WIRE2X_OUT)/report.json"; exit 1; }
	@if [ -f $(RUN1_DIR)/spec/values.csv ]; then \
	  tclsh scripts/datasheet.tcl --run1 $(RUN1_DIR) $(if $(RUN1),--label1 "$(RUN1)") --run2 $(WIRE2X_OUT) --text-only; \
	else echo "make wire2x: no 1x run in $(RUN1_DIR): the 2x columns wait for it (make datasheet RUN1_DIR=... RUN1=\"...\" RUN2_DIR=$(WIRE2X_OUT))"; fi
