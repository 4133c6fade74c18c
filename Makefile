# fogmatch build and test

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON := .venv/bin/python
CONFIG := signoff/vtc.toml

FIGURES := build/signoff/vtc/spec/values.csv

.PHONY: all layouts netlists checks budget test crossings chain-study clean

all: layouts netlists
	@echo
	@echo "Layouts:             build/gds/"
	@echo "Schematic netlists:  cells/"
	@echo "Extracted netlists:  build/extracted/"

.venv/.installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir -e '.[test]'
	touch $@

layouts: .venv/.installed
	$(PYTHON) -m vtc.build

netlists: layouts
	signoff extract $(CONFIG)

# Run the library's own layout checks on every built cell
checks: layouts
	$(PYTHON) -m fogmatch.check guard-ring build/gds/vtc_ramp.gds vtc_ramp
	$(PYTHON) -m fogmatch.check centroid build/gds/vtc_ramp.gds vtc_ramp --gate IBIAS \
		drain=nr:4 drain=ns:20 drain=np:4 drain=nc:4 drain=nb:4
	$(PYTHON) -m fogmatch.check centroid build/gds/vtc_ramp.gds vtc_ramp --gate pgate drain=pr:4 drain=ps:20 drain=pn:4
	$(PYTHON) -m fogmatch.check centroid build/gds/vtc_hold.gds vtc_hold BP:11 BN:11
	$(PYTHON) -m fogmatch.check dummy-ring build/gds/vtc_hold.gds vtc_hold
	$(PYTHON) -m fogmatch.check guard-ring build/gds/vtc_comparator.gds vtc_comparator
	$(PYTHON) -m fogmatch.check centroid build/gds/vtc_comparator.gds vtc_comparator gate=INP:20 gate=INN:20
	$(PYTHON) -m fogmatch.check centroid build/gds/vtc_comparator.gds vtc_comparator --gate a drain=a:4 drain=o1:4
	$(PYTHON) -m fogmatch.check centroid build/gds/vtc_comparator.gds vtc_comparator --gate ICMP \
		drain=ICMP:4 drain=tail:40 drain=o2:12
	$(PYTHON) -m fogmatch.check guard-ring build/gds/vtc_switch.gds vtc_switch
	$(PYTHON) -m fogmatch.check guard-ring build/gds/vtc_bias.gds vtc_bias
	$(PYTHON) -m fogmatch.check centroid build/gds/vtc_bias.gds vtc_bias --gate IBOUT drain=IBOUT:4 drain=IDLY:4

# Print the sizing budget from the specification, the kit and the schematics
budget: .venv/.installed
	$(PYTHON) -m vtc.budget

# Time the sign-off and each of its benches here because they are most of a
# CI run, then hold the budget's mismatch sigma against the run's 30 samples,
# with the extracted wiring across C_H in its range, window and settling lines
test: .venv/.installed layouts
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory checks
	@mkdir -p build; start=$$(date +%s); status=0; \
	signoff run $(CONFIG) 2>&1 | tee build/signoff-run.log || status=$$?; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; exit $$status
	$(PYTHON) -m vtc.run_times
	signoff extract $(CONFIG) vtc_hold
	$(PYTHON) -m vtc.budget --figures $(FIGURES)

# Run each cell's shortest bench once at the crossings beyond the locked corners
CROSSINGS := ff_hot_low ss_low_rc ff_high_rc
CROSSING_BENCHES := ramp slope offset delay switch_ron track steer

# Run them all before failing, so that one missed row hides no other
crossings: netlists
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		echo "signoff sim signoff/crossings.toml $$bench --corner $$corner --samples 0"; \
		signoff sim signoff/crossings.toml $$bench --corner $$corner --samples 0 \
			| tee build/crossings/$$bench-$$corner.txt || status=1; \
	done; done; exit $$status

# Run the chain at one corner as it is and with each part made ideal in turn,
# to find the largest source of distortion
CHAIN_STUDY := chain chain_ideal_switch chain_ideal_ramp chain_ideal_comparator
CHAIN_CORNER := tt

chain-study: netlists
	$(PYTHON) benches/chain_study.py
	@status=0; for bench in $(CHAIN_STUDY); do \
		echo "signoff sim signoff/chain_study.toml $$bench --corner $(CHAIN_CORNER)"; \
		signoff sim signoff/chain_study.toml $$bench --corner $(CHAIN_CORNER) \
			--out build/chain_study/$$bench-$(CHAIN_CORNER) \
			| tee build/chain_study/$$bench-$(CHAIN_CORNER).txt || status=1; \
	done; exit $$status

clean:
	rm -rf build
