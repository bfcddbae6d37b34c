# dumrx
VENV := .venv
# Debian's interpreter, so that every machine resolves the same pinned packages
BASE_PYTHON := /usr/bin/python3
PYTHON := $(VENV)/bin/python
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
CONFIG := signoff/lane.toml

.PHONY: all venv test unit signoff lane bench-% plots lint flow layout-plot jtol-sweep corners corners-record crossed datasheet supply-stages-doc wire2x wire2x-record clean

all: test

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# unit tests, the logic's lint, then the whole sign-off
test: unit lint signoff

unit: venv
	$(PYTHON) -m pytest -q tests

# Four runs at a time. With eight on eight cores each run's CPU seconds swelled up to 2.5 times (the
# model stage from 2.6 to 6.5 CPU minutes), which a two-core machine would not see.
SIGNOFF_JOBS ?= 4
signoff: venv
	$(RUN) signoff validate $(CONFIG)
	$(RUN) signoff run $(CONFIG) -j $(SIGNOFF_JOBS)

# The nominal lane alone at the typical corner. Without the two --at settings signoff sim also runs
# the parameter sets that other rows ask for. It prints only when it ends, so the bench's progress is
# followed in its log.
LANE_OUT := build/signoff/lane.typ
LANE_LOG := $(LANE_OUT)/spec/lane/typ_aggr_mvpp_35.0_chwire_1.0/command.log
lane: venv
	$(RUN) signoff validate $(CONFIG)
	rm -rf $(LANE_OUT)
	mkdir -p $(dir $(LANE_OUT))
	$(RUN) signoff sim $(CONFIG) lane --corner typ --at aggr_mvpp=35 --at chwire=1 --out $(LANE_OUT) \
	  > $(LANE_OUT).txt 2>&1 & sim=$$!; \
	tail --pid=$$sim -n +1 -F $(LANE_LOG) 2>/dev/null; \
	wait $$sim; status=$$?; cat $(LANE_OUT).txt; exit $$status

# one bench at one corner: make bench-pi CORNER=slow
CORNER ?= typ
bench-%: venv
	$(RUN) signoff sim $(CONFIG) $* --corner $(CORNER)

# doc/channel.png; given lane run folders, doc/eye_CORNER.png, and given a model bench run folder at
# slow, doc/bathtub_slow.png: make plots EYE_RUNS="typ=folder slow=folder" BATHTUB_RUN=folder
# PLOT_SOURCE="CI run on commit abc1234"
EYE_RUNS ?=
BATHTUB_RUN ?=
PLOT_SOURCE ?= a lane bench run
plots: venv
	$(RUN) $(PYTHON) -m dumrx.plots $(foreach run,$(EYE_RUNS),--eye $(run)) \
	  $(if $(BATHTUB_RUN),--bathtub $(BATHTUB_RUN)) --source "$(PLOT_SOURCE)"

# SJ and loop gain sweep on the model at one corner: make jtol-sweep JTOL_CORNER=slow. The model bench
# run gives the parameters and die supply, and the table goes to doc/jtol_sweep.md. signoff sim exits
# non-zero when any row misses, so the sweep goes on and fails only if the run left no jitter case.
JTOL_CORNER ?= slow
JTOL_OUT := build/jtol_sweep
jtol-sweep: venv
	rm -rf $(JTOL_OUT)
	mkdir -p $(JTOL_OUT)
	$(RUN) signoff sim $(CONFIG) model --corner $(JTOL_CORNER) --at aggr_mvpp=35 --at chwire=1 \
	  --out $(JTOL_OUT)/model > $(JTOL_OUT)/model.txt 2>&1 || grep -h '^row' $(JTOL_OUT)/model.txt
	$(RUN) $(PYTHON) -m dumrx.jtol --run $(JTOL_OUT)/model --out $(JTOL_OUT)/points --doc doc/jtol_sweep.md \
	  --command "$(JTOL_CORNER) corner, commit $$(git rev-parse --short HEAD)"

# Every deck bench at the four crossed corners of corners/crossed.toml and at the three locked ones,
# one run at a time, outside CI.
# CROSSED_PSRR=1 adds the psrr bench at ss_cold and ss_rc_low, CROSSED_MODEL=1 the model bench at the four
# crossings and CROSSED_LANE=1 the lane bench at ss_rc_low and ff_rc_high. The table goes to
# doc/crossed_corners.md.
CROSSED_PSRR ?=
CROSSED_MODEL ?=
CROSSED_LANE ?=
crossed: venv
	$(RUN) signoff validate corners/crossed.toml
	rm -rf build/crossed
	$(RUN) $(PYTHON) -m dumrx.crossed --runs build/crossed --doc doc/crossed_corners.md $(if $(CROSSED_PSRR),--psrr) \
	  $(if $(CROSSED_MODEL),--model) $(if $(CROSSED_LANE),--lane)

# Verilator and Yosys on the logic; any warning fails. ABC's note that a network is combinational
# comes from its register-correspondence pass on every design, after Yosys has taken the flip-flops
# out, and is not a Yosys warning.
RTL := $(sort $(wildcard rtl/*.sv))
LINT_LOG := build/lint/yosys.log
lint:
	verilator --lint-only -Wall --top-module dumrx_logic $(RTL)
	mkdir -p $(dir $(LINT_LOG))
	yosys -q -e '.*' -l $(LINT_LOG) -p 'read_slang $(RTL); synth -top dumrx_logic' > /dev/null
	@if grep -i 'warning' $(LINT_LOG) | grep -v -e 'ABC: Warning: The network is combinational' \
	    -e ' 0 warnings'; then echo "lint: warnings in $(LINT_LOG)" >&2; exit 1; fi
	@echo "lint: no warnings"

# The logic through the kit's OpenROAD flow into build/flow, with the bench's figures on stdout
flow:
	$(BASE_PYTHON) -m dumrx.flow --out build/flow

# doc/logic_layout.png from the routed layout of make flow, drawn by KLayout's Python module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-plot:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layout-plot: set KLAYOUT_PYTHON to a Python with klayout" >&2; exit 1; }
	$(KLAYOUT_PYTHON) -m dumrx.layout_plot --gds build/flow/orfs/results/asap7/dumrx_logic/base/6_final.gds \
	  --out doc/logic_layout.png

# The whole table at every locked corner, recorded in doc/corners.md. signoff run exits 0 while every
# row that fails stands in signoff/pending. corners-record writes the page from a run made elsewhere,
# such as CI's: make corners-record CORNERS_RUN=<clone>/build/signoff/lane CORNERS_COMMAND="..."
CORNERS_RUN ?= build/signoff/lane
CORNERS_COMMAND ?= signoff run on commit $$(git rev-parse --short HEAD)
corners: signoff corners-record

corners-record: venv
	$(PYTHON) -m dumrx.corners --run $(CORNERS_RUN) --out doc/corners.md --command "$(CORNERS_COMMAND)"

# doc/supply_stages.md from per-block supply bench runs, each a sign-off output folder with a heading and
# the run's name: make supply-stages-doc SUPPLY_RUNS='"Before" build/signoff/lane "CI run on commit abc1234"'
SUPPLY_RUNS ?=
supply-stages-doc: venv
	@test -n '$(SUPPLY_RUNS)' || { echo "supply-stages-doc: set SUPPLY_RUNS" >&2; exit 1; }
	eval 'set -- $(SUPPLY_RUNS)'; args=""; \
	while [ $$# -ge 3 ]; do args="$$args --run \"$$1\" \"$$2\" \"$$3\""; shift 3; done; \
	[ $$# -eq 0 ] || { echo "supply-stages-doc: SUPPLY_RUNS takes heading, folder and name in threes" >&2; exit 1; }; \
	eval "$(PYTHON) -m dumrx.supply_doc $$args --out doc/supply_stages.md"

# The datasheet's results table from a sign-off run, written between its markers in doc/datasheet.md:
# make datasheet DATASHEET_RUN=<clone>/build/signoff/lane DATASHEET_COMMAND="CI run on commit abc1234"
DATASHEET_RUN ?= build/signoff/lane
DATASHEET_COMMAND ?= signoff run on commit $$(git rev-parse --short HEAD)
datasheet: venv
	$(PYTHON) -m dumrx.datasheet --run $(DATASHEET_RUN) --command "$(DATASHEET_COMMAND)"

# Every bench whose netlist names chwire, at chwire = 2 at the corners its rows are judged at, two runs at a
# time, then the afe and model benches at slow over chwire 1 to 3. The page doc/wire_loads.md compares each
# row with a sign-off run's values.csv and doc/wire_margin.png plots the scan. WIRE2X_ONLY="--benches afe
# --corners slow" reruns some benches in place and writes the page again. wire2x-record only writes the page
# and the plot from existing runs.
WIRE2X_RUNS ?= build/wire2x/set
WIRE2X_SCAN ?= build/wire2x/scan
WIRE2X_BASE ?= build/signoff/lane/spec/values.csv
WIRE2X_BASE_NAME ?= the sign-off run whose values are in $(WIRE2X_BASE)
WIRE2X_COMMAND ?= make $@ on commit $$(git rev-parse --short HEAD)
WIRE2X_ONLY ?=
WIRE2X_OPTIONS = --runs $(WIRE2X_RUNS) --scan-runs $(WIRE2X_SCAN) --base $(WIRE2X_BASE) \
  --base-name "$(WIRE2X_BASE_NAME)" --command "$(WIRE2X_COMMAND)" --doc doc/wire_loads.md --plot doc/wire_margin.png
wire2x: venv
	$(RUN) signoff validate $(CONFIG)
	$(if $(WIRE2X_ONLY),,rm -rf $(WIRE2X_RUNS) $(WIRE2X_SCAN))
	$(RUN) $(PYTHON) -m dumrx.wire2x $(WIRE2X_OPTIONS) $(WIRE2X_ONLY)

wire2x-record: venv
	$(PYTHON) -m dumrx.wire2x --no-runs $(WIRE2X_OPTIONS)

clean:
	rm -rf build spec
