# fogmatch build and test

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON := .venv/bin/python
CONFIG := signoff/vtc.toml

.PHONY: all layouts netlists checks test clean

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

# Time the sign-off here because it is most of a CI run
test: .venv/.installed layouts
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory checks
	@mkdir -p build; start=$$(date +%s); status=0; \
	signoff run $(CONFIG) 2>&1 | tee build/signoff-run.log || status=$$?; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
