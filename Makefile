# gastrel build, test and sign-off targets
CONFIG := signoff/gastrel.toml
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python
BASE_PYTHON ?= python3
# Benches run python3 from PATH, so the environment's python3 goes first
IN_VENV := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

.PHONY: test venv pytest blocks-lint signoff bench loop model flow plots tables clean logic logic-synth quad-sens \
	margins crossings rows stage-study

# Measurement and model tests, netlist rules
test: pytest blocks-lint

# Install requirements.txt only where missing, so pip needs no network on a second run. No pip cache is
# written, so an empty HOME serves.
venv:
	@if [ ! -x $(PYTHON) ]; then echo "== making $(VENV) with $(BASE_PYTHON)"; $(BASE_PYTHON) -m venv $(VENV); fi
	@$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt

pytest: venv
	$(IN_VENV) $(PYTHON) -m pytest -q -p no:cacheprovider tests

# Blocks hold transistors, ideal R and C and instances only
blocks-lint: venv
	$(PYTHON) tests/check_blocks.py blocks

# Whole sign-off, about 40 minutes
signoff: venv
	$(IN_VENV) signoff run $(CONFIG)

# One bench at one corner, e.g. make bench B=dline CORNER=tt
bench: venv
	$(IN_VENV) signoff sim $(CONFIG) $(B) --corner $(CORNER)

# Model calibration and transistor loop at one corner. signoff keeps the bench's output in its log, so the
# log is followed while the bench runs.
LOOP_OUT = build/loop/$(CORNER)
loop: venv
	@[ -n "$$PDK_ROOT" ] || { echo "make loop: set PDK_ROOT to the folder that holds the kit (asap7/)" >&2; exit 2; }
	@mkdir -p build/loop
	@echo "== bench loop at $(CORNER), GASTREL_JOBS=$${GASTREL_JOBS:-2}, run folder $(LOOP_OUT)"
	@$(IN_VENV) signoff sim $(CONFIG) loop --corner $(CORNER) --out $(LOOP_OUT) > $(LOOP_OUT).log 2>&1 & \
	pid=$$!; start=$$(date +%s); \
	tail -n +1 -F --pid=$$pid $(LOOP_OUT)/spec/loop/$(CORNER)/command.log 2>/dev/null; \
	wait $$pid; status=$$?; \
	cat $(LOOP_OUT).log; \
	echo "== make loop: $$(( $$(date +%s) - start )) s wall, exit $$status"; \
	exit $$status

# Fitted behavioural model at one corner
model: venv
	$(IN_VENV) signoff sim $(CONFIG) model --corner $(CORNER)

# Committed plots from their benches' runs
plots: venv
	$(PYTHON) -m benches.plot_dline
	$(PYTHON) -m benches.plot_loop
	$(PYTHON) -m benches.plot_noise
	$(PYTHON) -m benches.plot_strike
	$(PYTHON) -m benches.plot_rx_code

# Sizing tables, about 8 minutes on one core
tables: venv
	$(IN_VENV) $(PYTHON) -m benches.tables

clean:
	rm -rf build

# Logic bench and synthesis check
logic: venv
	$(IN_VENV) bash benches/logic.sh

# read_slang elaborates ctrl_cosim as the top unless told otherwise
logic-synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang --top ctrl rtl/*.sv; synth -top ctrl; stat"

# Each device's share of the quadrature spread
quad-sens: venv
	$(IN_VENV) QUAD_SENS=1 signoff sim $(CONFIG) quad --corner $(CORNER) --out build/quad-sens

# A candidate line stage alone: tuning, each device's offset, drift (benches/stage/NAME.sp), e.g.
# make stage-study STAGE=a CORNER=ss STUDY_ARGS="--modes sens,drift --bands 0,15"
STAGE ?= a
STUDY_ARGS ?=
stage-study: venv
	$(IN_VENV) $(PYTHON) -m benches.stage_study --cand $(STAGE) --corner $(CORNER) $(STUDY_ARGS)

# Doubled wire loads and crossings into doc/margins_tables.md. BASE_RUN names a whole sign-off run's folder
# whose figures serve as the 1x base, and MARGIN_ARGS narrows a run (--benches, --cases, --table-only).
BASE_RUN ?=
BASE_LABEL ?= whole sign-off run
MARGIN_ARGS ?=
MARGIN_BASE = $(if $(BASE_RUN),--base-run $(BASE_RUN) --base-label "$(BASE_LABEL)")

margins: venv
	$(IN_VENV) $(PYTHON) -m gastrel.margins margins --jobs 2 $(MARGIN_BASE) --doc doc/margins_tables.md $(MARGIN_ARGS)

# The passives' cases run each deck through a copy that names rscale and cscale, because signoff refuses
# them for a deck that never names them. Both tables are written before make reports a failure.
crossings: venv
	$(IN_VENV) $(PYTHON) -m gastrel.margins crossings --jobs 2 $(MARGIN_BASE) --doc doc/margins_tables.md $(MARGIN_ARGS); \
	status=$$?; \
	$(IN_VENV) $(PYTHON) -m gastrel.margins passives --jobs 2 $(MARGIN_BASE) --doc doc/margins_tables.md $(MARGIN_ARGS) && exit $$status

# The logic through the kit's stock OpenROAD flow (bench flow, about 5.5 minutes on 2 cores): routed slack
# at the kit's slow and fast corners and route violations. The layout plot needs the klayout module:
# $PYTHON_EXE benches/plot_layout.py RUN_FOLDER.
flow:
	bash benches/flow.sh

# Rows table of the datasheet, e.g. make rows RUN=build/signoff/gastrel RUN_NAME="whole sign-off run of fceefa2"
RUN ?= build/signoff/gastrel
RUN_NAME ?=
rows: venv
	@[ -n "$(RUN_NAME)" ] || { echo 'make rows: give RUN_NAME, e.g. RUN_NAME="whole sign-off run of fceefa2"' >&2; exit 2; }
	$(PYTHON) -m gastrel.datasheet $(RUN) --name "$(RUN_NAME)" --out doc/rows.md
