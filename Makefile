CONFIG := signoff/baotrip.toml
PYTHON ?= python3

.PHONY: all sim test pytest signoff cases clean

all: test

# Whole detector at typical; prints its falling trip read on RESETN
sim:
	signoff sim $(CONFIG) system --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

test: pytest signoff

cases:
	$(PYTHON) tests/make_cases.py

clean:
	rm -rf build tests/cases/*.raw
