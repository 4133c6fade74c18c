# fogmatch build and test

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON := .venv/bin/python
CONFIG := signoff/vtc.toml

FIGURES := build/signoff/vtc/spec/values.csv

.PHONY: all layouts netlists checks budget test clean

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
	$(PYTHON) -m fogmatch.check centroid build/gds/vtc_hold.gds vtc_hold BP:11 BN:11
	$(PYTHON) -m fogmatch.check dummy-ring build/gds/vtc_hold.gds vtc_hold

# Print the sizing budget from the specification, the kit and the schematics
budget: .venv/.installed
	$(PYTHON) -m vtc.budget

# Time the sign-off here because it is most of a CI run, then hold the
# budget's mismatch sigma against the run's 30 samples
test: .venv/.installed layouts
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory checks
	@mkdir -p build; start=$$(date +%s); status=0; \
	signoff run $(CONFIG) 2>&1 | tee build/signoff-run.log || status=$$?; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; exit $$status
	$(PYTHON) -m vtc.budget --figures $(FIGURES)

clean:
	rm -rf build
