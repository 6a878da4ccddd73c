# gastrel build, test and sign-off targets
CONFIG := signoff/gastrel.toml
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python
BASE_PYTHON ?= python3
# Benches run python3 from PATH, so the environment's python3 goes first
IN_VENV := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

.PHONY: test venv pytest blocks-lint signoff bench loop model plots tables clean logic logic-synth quad-sens \
	margins crossings rows

# Tests of the measurement and model code, and the netlist rules
test: pytest blocks-lint

# Make the environment once and install requirements.txt where it is missing (pip needs no network then).
# No pip cache is written, so an empty HOME serves.
venv:
	@if [ ! -x $(PYTHON) ]; then echo "== making $(VENV) with $(BASE_PYTHON)"; $(BASE_PYTHON) -m venv $(VENV); fi
	@$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt

pytest: venv
	$(IN_VENV) $(PYTHON) -m pytest -q -p no:cacheprovider tests

# Blocks hold transistors, ideal R and C and instances only: no behavioural source, controlled source,
# ideal switch or transmission line may stand in or between the analog blocks.
blocks-lint: venv
	$(PYTHON) tests/check_blocks.py blocks

# Whole sign-off, as CI runs it (minutes: run it in the background while working).
signoff: venv
	$(IN_VENV) signoff run $(CONFIG)

# One bench at one corner while designing: make bench B=dline CORNER=tt
bench: venv
	$(IN_VENV) signoff sim $(CONFIG) $(B) --corner $(CORNER)

# The main job: the model's calibration and the transistor loop at one corner (bench loop, 20-30 minutes at
# tt with GASTREL_JOBS=2). signoff keeps the bench's output in its log, so the log is followed while it runs.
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

# The fitted behavioural model at one corner: block decks, fits, cold starts (bench model).
model: venv
	$(IN_VENV) signoff sim $(CONFIG) model --corner $(CORNER)

# Committed plots, each from a run of its bench (schematic): dline, loop and strike at tt, noise at ss; see doc/.
plots: venv
	$(PYTHON) -m benches.plot_dline
	$(PYTHON) -m benches.plot_loop
	$(PYTHON) -m benches.plot_noise
	$(PYTHON) -m benches.plot_strike

# Sizing tables (doc/tables/, doc/sizing.md): gm/ID of every device flavour in blocks/, the line stage's and
# the inverter's delay, at tt, ss and ff from ngspice sweeps (about 5 minutes on one core).
tables: venv
	$(IN_VENV) $(PYTHON) -m benches.tables

clean:
	rm -rf build

# The control logic: its bench (Verilator cases around the behavioural loop, Icarus reset test) and a
# synthesis check. read_slang elaborates ctrl_cosim as the top unless told otherwise.
logic: venv
	$(IN_VENV) bash benches/logic.sh

logic-synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang --top ctrl rtl/*.sv; synth -top ctrl; stat"

# Each device of one line stage and one regenerator moved by +1 sigma alone, at 3.2 GHz: which devices set
# the quadrature spread (bench quad's deck; prints no row).
quad-sens: venv
	$(IN_VENV) QUAD_SENS=1 signoff sim $(CONFIG) quad --corner $(CORNER) --out build/quad-sens

# Margins (doc/margins.md): every bench with every wire load doubled (wscale = 2) at tt, ss and ff, and each
# block's shortest bench at the crossings, each figure against its 1x run and its row. Two ngspice processes
# at once. BASE_RUN names a whole sign-off run's folder (build/signoff/gastrel) whose figures serve as the 1x
# base where it ran the bench; without it every base is run here. MARGIN_ARGS narrows a run, e.g.
# MARGIN_ARGS="--benches regen,div --cases tt_w2"; --table-only rewrites the tables from the run folders.
BASE_RUN ?=
BASE_LABEL ?= whole sign-off run
MARGIN_ARGS ?=
MARGIN_BASE = $(if $(BASE_RUN),--base-run $(BASE_RUN) --base-label "$(BASE_LABEL)")

margins: venv
	$(IN_VENV) $(PYTHON) -m gastrel.margins margins --jobs 2 $(MARGIN_BASE) --doc doc/margins.md $(MARGIN_ARGS)

# The passives' cases run every deck through a copy that names rscale and cscale, which signoff refuses to
# apply to a deck that never names them; both tables are written before make reports a failure.
crossings: venv
	$(IN_VENV) $(PYTHON) -m gastrel.margins crossings --jobs 2 $(MARGIN_BASE) --doc doc/margins.md $(MARGIN_ARGS); \
	status=$$?; \
	$(IN_VENV) $(PYTHON) -m gastrel.margins passives --jobs 2 $(MARGIN_BASE) --doc doc/margins.md $(MARGIN_ARGS) && exit $$status

# The datasheet's rows table (doc/rows.md) from a whole sign-off run's folder, named in words:
# make rows RUN=build/signoff/gastrel RUN_NAME="whole sign-off run of fceefa2"
RUN ?= build/signoff/gastrel
RUN_NAME ?=
rows: venv
	@[ -n "$(RUN_NAME)" ] || { echo 'make rows: give RUN_NAME, e.g. RUN_NAME="whole sign-off run of fceefa2"' >&2; exit 2; }
	$(PYTHON) -m gastrel.datasheet $(RUN) --name "$(RUN_NAME)" --out doc/rows.md
