PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk

.PHONY: setup setup-plots typical test unit gds layout-png block datasheet-plots signoff gmid gmtemp offsets process crossings modes sim clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -f "$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" || { echo "PDK_ROOT holds no sky130A"; exit 1; }

# The whole IP at typical on every drawn block's extraction, the netlist that the rows judge: f0, Q,
# Vg and supply current
typical: setup gds
	mkdir -p build/typical && rm -f build/typical/*.spice
	signoff extract signoff/vitaltrack.toml $(BLOCKS) --out build/typical/extract --to build/typical
	$(PYTHON) -m vitaltrack.typical $(foreach block,$(BLOCKS),build/typical/$(block).spice)

test: setup unit gds signoff

# every drawn block, each from its own Magic script in layout/, into build/gds; the string's
# schematic first, since its drawing reads the resistor lengths from it
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS := $(basename $(notdir $(filter-out layout/draw.tcl,$(wildcard layout/*.tcl))))
gds:
	@command -v magic >/dev/null || { echo "magic is missing"; exit 1; }
	$(PYTHON) tools/refnet.py
	mkdir -p build/gds
	@for block in $(BLOCKS); do \
		rm -f build/gds/$$block.gds; \
		timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl < /dev/null \
			> build/$$block.magic.log 2>&1 || { tail -20 build/$$block.magic.log; exit 1; }; \
		test -s build/gds/$$block.gds || { echo "layout/$$block.tcl wrote no GDS"; exit 1; }; \
	done

# one block while drawing it: make block BLOCK=erramp
block:
	mkdir -p build/gds && rm -f build/gds/$(BLOCK).gds
	timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(BLOCK).tcl < /dev/null \
		> build/$(BLOCK).magic.log 2>&1 || { tail -20 build/$(BLOCK).magic.log; exit 1; }
	@test -s build/gds/$(BLOCK).gds || { echo "layout/$(BLOCK).tcl wrote no GDS"; exit 1; }

# the README's pictures of the drawn blocks (doc/img), with the kit's KLayout colours
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-png: gds
	@for block in $(BLOCKS); do \
		$(KLAYOUT_PYTHON) tools/layoutplot.py build/gds/$$block.gds doc/img/$$block.png || exit 1; \
	done

# the datasheet's curves (doc/img): trim and model benches at the three corners, with the
# mismatch samples, on the drawn core
setup-plots: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

datasheet-plots: setup-plots gds
	signoff sim signoff/vitaltrack.toml trim model --corner tt,slow,fast --samples 30 --out build/datasheet \
		> build/datasheet.log
	$(PYTHON) tools/datasheet.py build/datasheet/spec doc/img

unit:
	$(PYTHON) -m pytest -q tests

# The drawn blocks' configurations run beside vitaltrack's, each printed when all have ended.
BLOCK_CONFIGS := $(filter-out signoff/vitaltrack.toml,$(CONFIGS))
signoff:
	@mkdir -p build; status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/vitaltrack.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# gm/ID tables of the kit's devices, into build/gmid
gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

# gm(T)/gm(27 C) of the tuning loop alone, which sets the end share of R_S
gmtemp:
	signoff sim signoff/vitaltrack.toml gmtemp --corner tt

# f0 at code 16 with the mismatch of one block at a time, tt, 27 C, 30 seeds, into build/spread/blocks
offsets:
	$(PYTHON) tools/spread.py blocks --samples 30

# the trim at 27 C over a process-and-mismatch set, tt, 64 seeds, into build/spread/process
process:
	$(PYTHON) tools/spread.py process --samples 64

# each block's shortest bench at the crossings of the specification's ranges, into build/crossings
CROSSING_BENCHES := ota margins cmfbloop tuneloop headroom startup
crossings:
	mkdir -p build && signoff sim benches/crossings/crossings.toml $(CROSSING_BENCHES) --samples 0 \
		--corner ss_cold,ff_hot_low,ss_passives_low,ff_passives_high --out build/crossings \
		| tee build/crossings.log

# the mode matrix, into build/modes: the benches whose figures a Q setting moves and that do not
# already run every setting themselves (tuneloop, margins and ota do), with QSEL held at Q = 1 and at
# Q = 4 from power-up; the common-mode loops at 1.00 MHz in every Q setting and the start-up and wake
# there; the mode-change transient; f0 and Q in every mode. Every corner and temperature. CI judges
# Q = 2 at 2.00 MHz, the settings' own loops, f0 and Q.
MODE_BENCHES := cmfbloop startup headroom supply job
modes: gds
	mkdir -p build && signoff sim signoff/vitaltrack.toml $(MODE_BENCHES) --samples 0 \
		--corner tt,slow,fast --at temp=-40,27,125 --at qmode=1,2 --out build/modes | tee build/modes.log
	signoff sim signoff/vitaltrack.toml cmfbloop --samples 0 --corner tt,slow,fast \
		--at temp=-40,27,125 --at fmode=1 --at qmode=0,1,2 --out build/modes_fsel | tee -a build/modes.log
	signoff sim signoff/vitaltrack.toml startup --samples 0 --corner tt,slow,fast \
		--at temp=-40,27,125 --at fmode=1 --out build/modes_fsel_start | tee -a build/modes.log
	signoff sim signoff/vitaltrack.toml modechange --samples 0 --corner tt,slow,fast \
		--at temp=-40,27,125 --out build/modes_change | tee -a build/modes.log
	signoff sim signoff/vitaltrack.toml trim --samples 0 --corner tt,slow,fast \
		--at temp=-40,0,27,85,125 --out build/modes_f0 | tee -a build/modes.log

# one bench at one corner while working: make sim BENCH=job CORNER=tt
sim:
	signoff sim signoff/vitaltrack.toml $(BENCH) --corner $(or $(CORNER),tt)

clean:
	rm -rf build
