# riosize: the flow for the default spec (architecture, section 1). `make` builds what is built
# so far end to end; `make test` installs, builds from source, runs the tests and signs off.
NAME    ?= buffer_2stage
CELL    ?= opamp_2stage
DESIGN  := design/$(NAME).sized.toml
BUILD   := build/$(NAME)
PYTHON  ?= python3
# The copy's own source first: signoff plants faults in a copy of the project, and an editable
# install would otherwise run the original tree's code.
RIOSIZE := PYTHONPATH=src $(PYTHON) -m riosize.cli

.PHONY: all install cells benches layout lut size sigma signoff test pytest lock clean

all: install cells benches layout lut signoff

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

# Always rendered (it takes well under a second), so a fault's patched design always reaches it.
cells:
	$(RIOSIZE) cells $(DESIGN) --out $(BUILD)/cells/$(CELL).spice

benches:
	$(RIOSIZE) benches loop dc --cell $(CELL) --out $(BUILD)/benches

layout:
	$(RIOSIZE) layout $(DESIGN) --out $(BUILD)/layout

# The sizing, from the hand flow and the tables: rewrites the committed design file (CI never
# runs it; a test holds a fresh run equal to the committed file).
size: lut
	$(RIOSIZE) hand spec/$(NAME).toml
	$(RIOSIZE) size spec/$(NAME).toml --vdd 1.5

# The 30 lookup tables (architecture section 4): 2 devices x 5 corners x 3 temperatures, one
# ngspice run each on every core; a table whose header matches is kept (doc/performance.md, part 6).
lut:
	$(RIOSIZE) lut --devices nfet_01v8,pfet_01v8 --out build/lut

# The mismatch sigmas of gain, GBW and PM at each corner that `make size` holds its margins by:
# 30 samples of the loop bench on the committed design's schematic. Rerun after a re-sizing and
# size again until the design file no longer changes (CI never runs it).
sigma: cells benches
	mkdir -p $(BUILD)/sigma
	signoff sim signoff/$(NAME).toml loop --schematic > $(BUILD)/sigma/loop.log
	$(RIOSIZE) sigma $(BUILD)/sigma/loop.log --design $(DESIGN) --out design/$(NAME).mismatch.toml

signoff: cells benches layout
	signoff run signoff/$(NAME).toml

pytest:
	$(PYTHON) -m pytest -q tests

# The README's test command: set-up, every netlist, layout and lookup table from source, tests,
# sign-off.
test: install
	$(MAKE) cells benches layout
	$(MAKE) lut
	$(MAKE) pytest
	signoff run signoff/$(NAME).toml

# Copies the locked specification into the project; never run in CI.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
