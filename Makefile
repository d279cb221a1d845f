PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk

.PHONY: setup typical test unit signoff gmid gmtemp sim clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -f "$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" || { echo "PDK_ROOT holds no sky130A"; exit 1; }

# The whole IP at typical: f0, Q, Vg and supply current
typical: setup
	$(PYTHON) -m vitaltrack.typical

test: setup unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# gm/ID tables of the kit's devices, into build/gmid
gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

# gm(T)/gm(27 C) of the tuning loop alone, which sets the end share of R_S
gmtemp:
	signoff sim signoff/vitaltrack.toml gmtemp --corner tt

# one bench at one corner while working: make sim BENCH=job CORNER=tt
sim:
	signoff sim signoff/vitaltrack.toml $(BENCH) --corner $(or $(CORNER),tt)

clean:
	rm -rf build
