SHELL := /bin/bash
CONFIG := signoff/tdc.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: typ tables corners mismatch check test layout extract wake datasheet

typ:
	signoff sim $(CONFIG) typ --corner tt --out build/typ

tables:
	$(PYTHON) -m bulwark.tables build/tables

corners:
	signoff sim $(CONFIG) trim conv dnl pd release --corner tt,ss,ff --out build/corners

mismatch:
	signoff sim $(CONFIG) dnl --corner tt --samples 20 --out build/mismatch

test:
	$(PYTHON) -m pytest -q tests

check: test
	mkdir -p build
	signoff run $(CONFIG) -j $$(nproc) | tee build/signoff.log; status=$${PIPESTATUS[0]}; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# the wire estimates of the schematic stand for what the layout draws, so LVS compares without them
layout:
	mkdir -p build/layout doc
	$(PYTHON) layout/ring.py build/layout/ring.gds
	grep -v '^cw_' spice/ring.spice > build/layout/ring_lvs.spice
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/ring.gds doc/ring_layout.png

extract: layout
	signoff run signoff/ring.toml --only drc,lvs
	signoff extract signoff/ring.toml ring

wake datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1
