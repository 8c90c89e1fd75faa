NAME    ?= buffer_2stage
CELL    ?= opamp_2stage
DESIGN  := design/$(NAME).sized.toml
BUILD   := build/$(NAME)
PYTHON  ?= python3
# Signoff plants faults in a copy of the project, so the copy's own source must come first.
# An editable install would otherwise run the original tree's code.
RIOSIZE := PYTHONPATH=src $(PYTHON) -m riosize.cli

.PHONY: all install cells benches layout lut size sigma signoff test pytest mc-long lock clean

all: install cells benches layout lut signoff

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

# Always rendered, so a fault's patched design always reaches the netlist
cells:
	$(RIOSIZE) cells $(DESIGN) --out $(BUILD)/cells/$(CELL).spice

benches:
	$(RIOSIZE) benches loop dc step psrr swing --cell $(CELL) --out $(BUILD)/benches

layout:
	$(RIOSIZE) layout $(DESIGN) --out $(BUILD)/layout

# Rewrites the committed design file. CI never runs it, and a test holds a fresh run equal to it.
size: lut
	$(RIOSIZE) hand spec/$(NAME).toml
	$(RIOSIZE) size spec/$(NAME).toml --vdd 1.5

# 2 devices x 5 corners x 3 temperatures, one ngspice run each. A table whose header matches is kept.
lut:
	@echo "make: the 30 lookup tables next (build/lut; under a minute on two cores, seconds when up to date)"
	$(RIOSIZE) lut --devices nfet_01v8,pfet_01v8 --out build/lut

# Mismatch sigmas for `make size`, from 30 samples of the loop bench on the schematic. After a
# re-sizing, run sigma and size again until the design file no longer changes. CI never runs it.
sigma: cells benches
	mkdir -p $(BUILD)/sigma
	signoff sim signoff/$(NAME).toml loop --schematic > $(BUILD)/sigma/loop.log
	$(RIOSIZE) sigma $(BUILD)/sigma/loop.log --design $(DESIGN) --out design/$(NAME).mismatch.toml

SIGNOFF_RUN = @echo "make: signoff run signoff/$(NAME).toml next (about 12 minutes on two cores; silent for minutes)"; \
	signoff run signoff/$(NAME).toml; status=$$?; \
	echo "make: figures in build/signoff/$(NAME)/spec/table.md and build/signoff/$(NAME)/report.json"; \
	exit $$status

signoff: cells benches layout
	$(SIGNOFF_RUN)

pytest:
	$(PYTHON) -m pytest -q tests

test: install
	$(MAKE) cells benches layout
	$(MAKE) lut
	$(MAKE) pytest
	$(SIGNOFF_RUN)

# 500 mismatch samples of the extracted netlist at one condition, by default sf_cold at 1.5 V, the
# crossing with the least gain and phase margin at the lock's supply. Never run in CI (about 11
# minutes on two cores). One deck of 5 extracted copies peaks at 1.2 GB (/usr/bin/time -v) and
# larger decks take longer a sample, so decks of 5 run 2 at once, under 2.5 GB in all. The
# extraction's logs go to a folder of their own, because signoff empties the one it is given.
MC_LONG_CORNER ?= sf_cold
MC_LONG_VDD    ?= 1.5
MC_LONG_CHUNK  := 5
MC_LONG_JOBS   := 2
mc-long: cells benches layout
	signoff extract signoff/$(NAME).toml --out $(BUILD)/extract
	$(RIOSIZE) mc spec/$(NAME).toml --extracted --corners $(MC_LONG_CORNER) --vdd $(MC_LONG_VDD) \
		--runs 500 --seed 1 --chunk $(MC_LONG_CHUNK) --jobs $(MC_LONG_JOBS) \
		--out $(BUILD)/mc-long/$(MC_LONG_CORNER)_$(MC_LONG_VDD)V

# Never run in CI
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
