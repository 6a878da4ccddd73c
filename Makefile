# gastrel: build, test and sign-off entry points.
PYTHON ?= python3
CONFIG := signoff/gastrel.toml
CORNER ?= tt

.PHONY: test pytest blocks-lint signoff bench model plots tables clean logic logic-synth quad-sens

# The project's test command (README, .ci/run): measurement-code tests and the netlist rules.
test: pytest blocks-lint

pytest:
	$(PYTHON) -m pytest -q tests

# Blocks hold transistors, ideal R and C and instances only: no behavioural source, controlled source,
# ideal switch or transmission line may stand in or between the analog blocks.
blocks-lint:
	$(PYTHON) tests/check_blocks.py blocks

# Whole sign-off, as CI runs it (minutes: run it in the background while working).
signoff:
	signoff run $(CONFIG)

# One bench at one corner while designing: make bench B=dline CORNER=tt
bench:
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

# The fitted behavioural model at one corner: block decks, fits, cold starts (bench model).
model:
	signoff sim $(CONFIG) model --corner $(CORNER)

# Committed plots, each from a run of its bench (schematic): dline, loop and strike at tt, noise at ss; see doc/.
plots:
	$(PYTHON) benches/plot_dline.py
	$(PYTHON) benches/plot_loop.py
	$(PYTHON) benches/plot_noise.py
	$(PYTHON) benches/plot_strike.py

# Sizing tables (doc/tables/, doc/sizing.md): gm/ID of every device flavour in blocks/, the line stage's and
# the inverter's delay, at tt, ss and ff from ngspice sweeps (about 5 minutes on one core).
tables:
	$(PYTHON) benches/tables.py

clean:
	rm -rf build

# The control logic: its bench (Verilator cases around the behavioural loop, Icarus reset test) and a
# synthesis check. read_slang elaborates ctrl_cosim as the top unless told otherwise.
logic:
	bash benches/logic.sh

logic-synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang --top ctrl rtl/*.sv; synth -top ctrl; stat"

# Each device of one line stage and one regenerator moved by +1 sigma alone, at 3.2 GHz: which devices set
# the quadrature spread (bench quad's deck; prints no row).
quad-sens:
	QUAD_SENS=1 signoff sim $(CONFIG) quad --corner $(CORNER) --out build/quad-sens
