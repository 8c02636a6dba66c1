CONFIG := signoff/baotrip.toml
DRAWN := signoff/baotrip_stage.toml signoff/baotrip_bias.toml signoff/baotrip_comparator.toml
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all sim test pytest layout signoff cases clean

all: test

# Whole detector at typical; prints its falling trip read on RESETN
sim: layout
	signoff sim $(CONFIG) system --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# Stage, bias cell and comparator into build/gds
layout:
	$(PYTHON_EXE) layout/core.py

# Every configuration runs even after one fails, and the target fails if any did.
signoff: layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(DRAWN) $(CONFIG); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

cases:
	$(PYTHON) tests/make_cases.py

clean:
	rm -rf build tests/cases/*.raw
