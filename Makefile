PYTHON ?= python3

.PHONY: install cells test signoff check clean

install:
	$(PYTHON) -m pip install -q -e ".[test]"

cells: install
	shwind cells --solver z3

test: install
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/shwind.toml

check: cells test signoff

clean:
	rm -rf build
