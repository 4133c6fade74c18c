# fogmatch build and test

PYTHON := .venv/bin/python
CONFIG := signoff/vtc.toml

.PHONY: all layouts netlists test clean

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

# Time the sign-off here because it is most of a CI run
test: .venv/.installed layouts
	$(PYTHON) -m pytest -q
	@start=$$(date +%s); status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
