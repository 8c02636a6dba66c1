CONFIG := signoff/baotrip.toml
DRAWN := signoff/baotrip_stage.toml signoff/baotrip_bias.toml signoff/baotrip_comparator.toml signoff/baotrip_divider.toml signoff/baotrip_output.toml
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
JOBS ?= 3

.PHONY: all setup sim test pytest logic layout signoff testctl flow crossings trimmed-mismatch model-report dly-change sel5-change branch-grids cases clean

all: test

# Python packages of the extractor, the model, the plots and the tests
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Whole detector at typical; prints its falling trip read on RESETN
sim: layout
	signoff sim $(CONFIG) system --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# Test-mode controller bench and reset test in Icarus, run in build/logic
logic:
	PYTHONPATH=. $(PYTHON) benches/logic.py

# Drawn blocks into build/gds, one script a block
BLOCKS := divider stage bias comparator output

layout:
	for block in $(BLOCKS); do $(PYTHON_EXE) layout/$$block.py || exit 1; done

# The configurations run side by side, each into its own log, which is printed in turn once
# all have ended. The target fails if any did.
signoff: layout testctl
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build/logs
	@status=0; pids=; \
	for config in $(DRAWN) $(CONFIG); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(DRAWN) $(CONFIG); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

test: pytest signoff

# TEST-MODE CONTROLLER
# The flow's own synthesis step, its netlist as kit cells in one ngspice subcircuit. The flow
# runs in a clean environment, so that this make's variables and flags do not reach it.
testctl:
	rm -rf build/testctl
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp make -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/testctl synth
	$(PYTHON) -m baotrip.netlist build/testctl/results/sky130hd/baotrip_testctl/base/1_2_yosys.v \
	  build/testctl/baotrip_testctl.spice --ports "tclk test rst_n test_mode"

# Whole stock flow into build/flow; prints violations and the worst slacks
flow:
	$(PYTHON) flow/flow.py build/flow

# RECORDS OUTSIDE CI
# Block benches at the crossings of the ranges, recorded in build/crossings.txt
crossings: layout
	@mkdir -p build
	@status=0; signoff sim benches/crossings/baotrip_crossings.toml startup stage comparator response system powerup hold \
	  response_5v powerup_5v untrimmed_5v hold_5v \
	  -j $(JOBS) --out build/crossings > build/crossings.txt 2>&1 || status=1; cat build/crossings.txt; exit $$status

# Forty mismatch samples in each threshold mode, each trimmed at 27 C and measured at -40 and
# 125 C, recorded in build/trimmed_mismatch.txt and build/trimmed_mismatch_5v.txt, which also
# gives each sample's 5 V trip at the code that trims 2.70 V. The summaries are written even
# when a sample misses its row.
trimmed-mismatch: layout
	@mkdir -p build
	@status=0; signoff sim benches/mismatch/baotrip_mismatch.toml mismatch mismatch_5v --samples 40 -j $(JOBS) \
	  --out build/mismatch || status=1; \
	PYTHONPATH=. $(PYTHON) benches/mismatch.py build/mismatch build/trimmed_mismatch.txt || status=1; \
	PYTHONPATH=. $(PYTHON) benches/mismatch.py 5v build/mismatch build/trimmed_mismatch_5v.txt || status=1; exit $$status

# Model parameters at twelve temperatures on each corner, drawn as the datasheet's model curves,
# with the trimmed box of each corner in build/model_report.txt
model-report: layout
	@mkdir -p build
	@status=0; signoff sim benches/model/baotrip_model.toml report -j $(JOBS) --out build/model_report \
	  > build/model_report.txt 2>&1 || status=1; \
	$(PYTHON) doc/model_report.py build/model_report/spec/report >> build/model_report.txt 2>&1 || status=1; \
	cat build/model_report.txt; exit $$status

# DLY raised while the detector runs, lowered during a delay and raised again, at typical,
# recorded in build/dly_change.txt
dly-change: layout
	@mkdir -p build
	@status=0; signoff sim benches/delay/baotrip_dly_change.toml change --out build/dly_change \
	  > build/dly_change.txt 2>&1 || status=1; cat build/dly_change.txt; exit $$status

# SEL5 raised and lowered on a 5.0 V rail and on a 3.6 V rail, at typical, recorded in
# build/sel5_change.txt
sel5-change: layout
	@mkdir -p build
	@status=0; signoff sim benches/sel5/baotrip_sel5_change.toml change --out build/sel5_change \
	  > build/sel5_change.txt 2>&1 || status=1; cat build/sel5_change.txt; exit $$status

# The false-branch power-up case with its first step moved by 0 to 23 mV, at typical,
# recorded in build/branch_grids.txt
branch-grids: layout
	@mkdir -p build
	@status=0; signoff sim benches/branch/baotrip_branch.toml grids --out build/branch \
	  > build/branch_grids.txt 2>&1 || status=1; cat build/branch_grids.txt; exit $$status

cases:
	$(PYTHON) tests/make_cases.py

clean:
	rm -rf build tests/cases/*.raw
