NAME    ?= buffer_2stage
CELL    ?= opamp_2stage
SPEC    := spec/$(NAME).toml
DESIGN  := design/$(NAME).sized.toml
MISMATCH := design/$(NAME).mismatch.toml
LIMITS  := signoff/$(NAME).limits.toml
BUILD   := build/$(NAME)
PYTHON  ?= python3
# The grid of six specs beside the default: spec/grid/NAME.toml, design/grid/NAME.sized.toml and
# signoff/grid/NAME.toml, each made with NAME=grid/NAME
GRID    := cl1p_40mhz cl2p_30mhz cl5p_10mhz cl10p_13mhz cl25p_8mhz cl5p_40mhz
# No sizing of these meets every need, so their design files hold the nearest miss
UNMET   := grid/cl5p_40mhz
# Signoff plants faults in a copy of the project, so the copy's own source must come first.
# An editable install would otherwise run the original tree's code.
RIOSIZE := PYTHONPATH=src $(PYTHON) -m riosize.cli

.PHONY: all install cells benches layout lut size cycle sigma signoff test pytest mc-long lock clean \
	grid grid-signoff grid-size grid-configs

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
# The mismatch and limits files are the spec's own (design/NAME.mismatch.toml, LIMITS), and
# without a mismatch file the sigmas are estimated.
size: lut
	mkdir -p $(BUILD)
	$(RIOSIZE) size $(SPEC) --vdd 1.5 --out $(DESIGN) --no-cells $(if $(filter $(NAME),$(UNMET)),--write-unmet \
		> $(BUILD)/size.out; status=$$?; cat $(BUILD)/size.out; [ $$status -eq 0 ] || \
		{ [ $$status -eq 1 ] && grep -q "^size: wrote $(DESIGN)$$" $(BUILD)/size.out; })

# Size, measure the sigmas on the design, size again, until the design repeats or for four
# rounds (riosize cycle). CI never runs it.
cycle: lut
	$(RIOSIZE) cycle $(SPEC) --vdd 1.5

# 2 devices x 5 corners x 3 temperatures, one ngspice run each. A table whose header matches is kept.
lut:
	@echo "make: the 30 lookup tables next (build/lut; about a minute on two cores, seconds when up to date)"
	$(RIOSIZE) lut --devices nfet_01v8,pfet_01v8 --out build/lut

# Mismatch sigmas for `make size`, from 30 samples of the loop bench on the schematic at every
# corner. After a re-sizing, run sigma and size again until the design file no longer changes.
# signoff sim exits 1 where a row is missed, which a sigma may still use, and riosize sigma refuses
# a printout that lacks a corner's mismatch line. CI never runs it.
sigma: cells benches
	mkdir -p $(BUILD)/sigma
	for corner in $$(sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"/\1/p}' $(LIMITS)); do \
		signoff sim signoff/$(NAME).toml loop --schematic --corner $$corner --samples 30; \
	done > $(BUILD)/sigma/loop.log || true
	$(RIOSIZE) sigma $(BUILD)/sigma/loop.log --design $(DESIGN) --out $(MISMATCH) --limits $(LIMITS) --samples 30

SIGNOFF_RUN = @echo "make: signoff run signoff/$(NAME).toml next (about 5 minutes on two cores; silent for minutes)"; \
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
	$(MAKE) grid-signoff

# THE GRID
grid:
	for name in $(GRID); do $(MAKE) --no-print-directory cells benches layout NAME=grid/$$name || exit 1; done

# Every grid design is signed off even when one fails, and the target fails if any did. A design
# with listed misses (GRID_MISSES, each a riosize row of signoff/pending, as the lock's pending
# list takes no rows of the grid's configurations) is not signed off, and expect.py fails it
# unless it fails exactly those items.
GRID_MISSES := cl5p_40mhz:spec:idd cl5p_40mhz:spec:idd_crossings
grid-signoff: grid
	status=0; for name in $(GRID); do \
		echo "make: signoff run signoff/grid/$$name.toml next (1.5 to 4 minutes on two cores)"; \
		misses=$$(for m in $(GRID_MISSES); do case $$m in $$name:*) echo $${m#$$name:};; esac; done); \
		if [ -z "$$misses" ]; then signoff run signoff/grid/$$name.toml || status=1; \
		else signoff run signoff/grid/$$name.toml; $(PYTHON) signoff/grid/expect.py $$name $$misses || status=1; fi; \
	done; exit $$status

# Rewrite the committed grid designs and configurations. CI never runs them.
grid-size: grid-configs
	for name in $(GRID); do $(MAKE) --no-print-directory size NAME=grid/$$name || exit 1; done

grid-configs:
	$(PYTHON) signoff/grid/generate.py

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
