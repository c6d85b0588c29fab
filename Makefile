PYTHON ?= python3

.PHONY: install cells cells-z3 cells-cpsat test signoff check benchmark probe-gap clean

install:
	$(PYTHON) -m pip install -q -e ".[test]"

# The two back ends solve in parallel, one core each.
cells: install
	$(MAKE) -j2 cells-z3 cells-cpsat

cells-z3:
	shwind cells --solver z3 --out build

cells-cpsat:
	shwind cells --solver cpsat --out build/cpsat

test: install
	$(PYTHON) -m pytest -q tests

# The library runs whole. The CP-SAT cells are judged by name in the drawn checks, logic and faults
# only, because the drawn group also holds the routed check, which judges the z3 block.
CPSAT_CHECKS = drc,abutment,lvs,pex,lef,original,logic,faults

# Either run failing fails the target.
signoff: cells
	status=0; \
	signoff run signoff/shwind.toml || status=1; \
	signoff run signoff/shwind_cpsat.toml --only $(CPSAT_CHECKS) || status=1; \
	exit $$status

check: cells test signoff

# JOBS cells at once, one process each; each cell's CPU seconds are its own process's
JOBS ?= 2

benchmark: install
	$(PYTHON) -m shwind.benchmark --out build/benchmark --table doc/generation_figures.rst --jobs $(JOBS)

clean:
	rm -rf build

# The output NOR of the windmill units alone at schematic level: the probe behind its starting size
probe-gap:
	sh benches/run_probe_output_nor.sh build/probe_output_nor
