# Every step runs from the checkout's own virtual environment, so two clones never run each other's code
BASE_PYTHON ?= python3
VENV = .venv
PYTHON = $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: install cells extract characterise lib compare test signoff check benchmark sizing windmill probe-gap block clean

$(PYTHON):
	$(BASE_PYTHON) -m venv $(VENV)

install: $(PYTHON)
	$(PYTHON) -m pip install -q -e ".[test]"

# Every cell with both back ends, JOBS cells side by side, one process each, largest first
JOBS ?= 2
CELLS = shwind cells --solver both --jobs $(JOBS)

cells: install
	$(CELLS)

# Liberty at the corners of the limits file, from ngspice on the netlists that signoff extract writes.
# The tables run JOBS at once, one ngspice process each.
EXTRACT = signoff extract signoff/shwind.toml
CHARACTERISE = shwind characterise --jobs $(JOBS)

extract: cells
	$(EXTRACT)

characterise: extract
	$(CHARACTERISE)

# The committed views: LEF into lef/, Liberty into lib/, and the Verilog models with delays read back
# from it
lib: characterise
	cp build/lef/*.lef lef/
	cp build/lib/shwind_*.lib lib/
	shwind models

# The characteriser on the kit's partner cells beside the kit's Liberty, and our cells beside them:
# doc/characterisation_figures.rst
KIT_PARTNERS = sg13g2_nor2_1 sg13g2_nor2_2 sg13g2_mux2_1 sg13g2_einvn_2 sg13g2_ebufn_2 sg13g2_ebufn_4

compare: extract
	$(EXTRACT) $(KIT_PARTNERS)
	$(PYTHON) -m shwind.characterise.compare --jobs $(JOBS)

test: install
	$(PYTHON) -m pytest -q tests

# The library runs whole. The CP-SAT cells are judged by name in the drawn checks, logic and faults
# only, because the drawn group also holds the routed check, which judges the z3 block.
CPSAT_CHECKS = drc,abutment,lvs,pex,lef,original,logic,faults
SIGNOFF_Z3 = signoff run signoff/shwind.toml
SIGNOFF_CPSAT = signoff run signoff/shwind_cpsat.toml --only $(CPSAT_CHECKS)

# Either run failing fails the target.
signoff: characterise block
	status=0; $(SIGNOFF_Z3) || status=1; $(SIGNOFF_CPSAT) || status=1; exit $$status

# The steps of CI one after another, each with its wall time, for the plan's budget table. A step
# that fails stops the rest, except that both sign-off runs always run.
NOW = $$(date +%s)
check:
	@t=$(NOW) && $(MAKE) --no-print-directory install && echo "step install: $$(($(NOW) - t)) s"
	@t=$(NOW) && $(CELLS) && echo "step cells: $$(($(NOW) - t)) s"
	@t=$(NOW) && $(EXTRACT) && $(CHARACTERISE) && echo "step characterise: $$(($(NOW) - t)) s"
	@t=$(NOW) && $(BLOCK_RUN) && echo "step block: $$(($(NOW) - t)) s"
	@t=$(NOW) && $(PYTHON) -m pytest -q tests && echo "step pytest: $$(($(NOW) - t)) s"
	@status=0; \
	t=$(NOW); $(SIGNOFF_Z3) || status=1; echo "step signoff shwind.toml: $$(($(NOW) - t)) s"; \
	t=$(NOW); $(SIGNOFF_CPSAT) || status=1; echo "step signoff shwind_cpsat.toml: $$(($(NOW) - t)) s"; \
	exit $$status

benchmark: install
	$(PYTHON) -m shwind.layout.benchmark --out build/benchmark --table doc/generation_figures.rst --jobs $(JOBS)

# The sizing study (doc/sizing.rst): study cells written from the library's sizes into build/sizing,
# generated with CP-SAT, extracted by signoff and simulated beside the extracted windmill unit.
# Writes doc/sizing_figures.rst and doc/sizing_*.png.
SIZING = $(PYTHON) -m shwind.bench.sizing
sizing: extract
	$(SIZING) generate --jobs $(JOBS)
	signoff extract signoff/sizing.toml $$(cat build/sizing/generated.txt)
	$(SIZING) run --jobs $(JOBS) --run-name "on $$(date -u +%F) on the tree of $$(git describe --always --dirty)"

# The windmill of kit cells and the start-up preview of our extracted units, each 1.0 to 3.5 GHz LO at
# both corners through the divider measurements, then the 24 start-up runs at 2 and 1.5 GHz (doc/divider.rst)
KIT_WINDMILL = sg13g2_nor2_1 sg13g2_nor3_1 sg13g2_nor2_2
WINDMILL = $(PYTHON) -m shwind.bench.windmill --jobs $(JOBS)
windmill: extract
	$(EXTRACT) $(KIT_WINDMILL)
	for design in kit ours; do \
	  $(WINDMILL) --design $$design && \
	  $(WINDMILL) --design $$design --startup --startup-rate 2e9 && \
	  $(WINDMILL) --design $$design --startup --startup-rate 1.5e9 || exit 1; \
	done

# The test block through OpenROAD-flow-scripts from $FLOW_HOME, afresh in build/block on BLOCK_CORES
# threads, with the final views copied to where signoff/shwind.toml reads them (doc/block.rst)
BLOCK = build/block
BLOCK_RESULTS = $(BLOCK)/results/ihp-sg13g2/shwind_block/base
BLOCK_CORES ?= 3
BLOCK_FLOW = $(MAKE) -C "$$FLOW_HOME" DESIGN_CONFIG=$(CURDIR)/flow/block/config.mk \
	WORK_HOME=$(CURDIR)/$(BLOCK) FLOW_HOME="$$FLOW_HOME" NUM_CORES=$(BLOCK_CORES)
BLOCK_RUN = test -d "$$FLOW_HOME" || { echo "FLOW_HOME does not name the flow's folder"; exit 1; }; \
	rm -rf $(BLOCK) && t=$(NOW) && $(BLOCK_FLOW) && echo "block flow: $$(($(NOW) - t)) s" && \
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK)/ && \
	shwind block --work $(BLOCK)

block: cells
	$(BLOCK_RUN)

clean:
	rm -rf build

# The output NOR of the windmill units alone at schematic level: the probe behind its starting size
probe-gap:
	sh benches/run_probe_output_nor.sh build/probe_output_nor
