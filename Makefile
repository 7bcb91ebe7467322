SHELL := /bin/bash
CONFIG := signoff/tdc.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
JOBS ?= $(shell nproc)

.PHONY: deps typ tables corners mismatch crossings check test layout extract wake datasheet

# the python packages that the benches and tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

typ: layout
	signoff sim $(CONFIG) typ --corner tt --out build/typ

tables: deps
	$(PYTHON) -m bulwark.tables build/tables

corners: layout
	signoff sim $(CONFIG) trim conv dnl pd release stability --corner tt,ss,ff --out build/corners

mismatch: layout
	signoff sim $(CONFIG) dnl --corner tt --samples 20 --out build/mismatch
	signoff sim signoff/handover.toml handover --corner tt,ss,ff --samples 20 --out build/mismatch_handover

crossings: layout
	signoff sim benches/crossings.toml trim pd stability dac_range ring_start -j $(JOBS) --out build/crossings
	$(PYTHON) -m bulwark.crossings build/crossings doc/crossings.rst $$(git describe --always --dirty)

test: deps
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the drawn ring's after its layout is written
check: test layout
	mkdir -p build
	signoff run $(CONFIG) -j $(JOBS) | tee build/signoff.log; status=$${PIPESTATUS[0]}; \
	signoff run signoff/ring.toml -j $(JOBS) | tee build/signoff_ring.log; ring=$${PIPESTATUS[0]}; \
	signoff run signoff/handover.toml -j $(JOBS) | tee build/signoff_handover.log; handover=$${PIPESTATUS[0]}; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$(( status | ring | handover ))

layout: deps
	mkdir -p build/layout doc
	$(PYTHON) layout/ring.py build/layout/ring.gds
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/ring.gds doc/ring_layout.png

extract: layout
	signoff run signoff/ring.toml --only drc,lvs
	signoff extract signoff/ring.toml ring

wake datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1
