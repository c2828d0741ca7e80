# coxpump: one Makefile at the root. `make help` lists every target.
# The kit comes from $PDK_ROOT; ngspice and xschem read PDK, which must name the IHP kit
# (the machine's default is another kit).
SHELL := /bin/bash
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# Yosys' abc hangs with a long TMPDIR.
export TMPDIR := /tmp

PYTHON_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
CELL ?=
QUICK ?=
VIEW ?= schematic
KNOWN ?=
SPEC_ARGS := $(if $(QUICK),--quick,) --view $(VIEW) $(if $(KNOWN),--known $(abspath $(KNOWN)),)
# PARAM="k=v k=v": generator parameters for `make layout` / `make netlist` (a sized variant)
PARAM ?=
PARAM_ARGS := $(foreach p,$(PARAM),--param $(p))

.PHONY: all help venv pex-venv check-env sizing netlist layout drc lvs pex spec faults counter test \
        verify views picture datasheet clean

all: venv check-env sizing verify ## main job: set-up, every layout + DRC + LVS + PEX, every bench in full, spec, faults, views, datasheet
	$(MAKE) counter
	$(MAKE) spec
	$(MAKE) faults
	$(MAKE) views
	$(MAKE) picture
	$(MAKE) datasheet

help: ## one line per target
	@grep -E '^[a-z_-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/^([a-z_-]+):.*## (.*)/  make \1\t\2/' | expand -t 24

# klayout-pex (extraction) needs Python >= 3.12: its own venv. PEX_PYTHON is found on PATH
# (pyenv's shim answers with PYENV_VERSION set); override with PEX_PYTHON=... if needed.
PEX_VENV := .pex-venv
PEX_STAMP := $(PEX_VENV)/.installed
PEX_PYTHON ?= $(shell for p in python3.12 python3.13 python3.14; do \
	  v=$$(PYENV_VERSION=3.12.1 $$p -c 'import sys; print(sys.version_info >= (3, 12))' 2>/dev/null); \
	  if [ "$$v" = True ]; then echo "PYENV_VERSION=3.12.1 $$p"; break; fi; done)

$(PEX_STAMP):
	@if [ -z "$(PEX_PYTHON)" ]; then echo "error: no Python >= 3.12 found for klayout-pex (set PEX_PYTHON)" >&2; exit 2; fi
	$(PEX_PYTHON) -m venv $(PEX_VENV)
	$(PEX_VENV)/bin/pip install -q --upgrade pip
	$(PEX_VENV)/bin/pip install -q klayout-pex==0.6.12
	touch $@

pex-venv: $(PEX_STAMP) ## create .pex-venv: klayout-pex (extraction) in its own Python >= 3.12 venv

$(STAMP): pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .
	touch $@

venv: $(STAMP) ## create .venv with the project's Python dependencies (laygo2, klayout, numpy, PyYAML, matplotlib, pytest)

check-env: venv ## say in one line what is missing: $PDK_ROOT, the kit, a tool
	@$(PY) -m coxpump.check_env

sizing: venv ## hand analysis: print the specification table (row, the statement of work's figure as the limit and its wording, hand figure)
	@$(PY) -m coxpump.sizing

netlist: venv ## CELL=name: build/netlist/name.spice (simulation) and name.cdl (LVS) from its xschem schematic
	@$(PY) -m coxpump.verify.netlist $(CELL) $(PARAM_ARGS)

layout: venv ## CELL=name [PARAM="k=v ..."]: build/layout/name.gds from its generator
	@$(PY) -m coxpump.layout $(CELL) $(PARAM_ARGS)

drc: venv ## CELL=name: full kit DRC deck; prints 'DRC name: N errors'
	@$(PY) -m coxpump.verify.drc $(CELL)

lvs: venv ## CELL=name: kit LVS deck against the schematic; prints 'LVS name: match|mismatch'
	@$(PY) -m coxpump.verify.lvs $(CELL)

pex: venv pex-venv ## CELL=name: extracted netlist into build/pex/
	@$(PY) -m coxpump.verify.pex $(CELL)

verify: venv pex-venv ## every layout cell: generate, DRC, LVS, extraction
	@$(PY) -m coxpump.verify.all

spec: venv ## [QUICK=1] [VIEW=schematic|pex] [KNOWN=spec/known_shortfalls.yaml]: run benches, hold figures against spec/coxpump.yaml, write build/spec_results.csv and docs/spec_report.md
	@$(PY) -m coxpump.spec.run $(SPEC_ARGS)

faults: venv ## plant every fault in a scratch copy; prints 'FAULT name: caught by X' or MISSED
	@$(PY) -m coxpump.verify.faults

views: venv ## hand-over views: LEF, Verilog-A model (OpenVAF)
	@$(PY) -m coxpump.views

picture: venv ## [CELL=name]: PNG of a layout (default coxpump_top, else charge_pump) in build/views/ for the datasheet
	@$(PY) -m coxpump.blocks._png $(CELL)

datasheet: venv ## docs/datasheet.md from the spec results
	@$(PY) -m coxpump.spec.datasheet

counter: venv ## start-up counter: Icarus bench (RTL), Yosys map to sg13g2_stdcell typ/slow/fast, gate-level bench, SPICE netlist
	@$(PY) -m coxpump.sim.counter

# make test: set-up; then side by side from the same moment, sharing the cores (at most one tool
# process per core over all of them, coxpump.env.slot): pytest's files (pytest-xdist, one file per
# worker, longest first: tests/conftest.py), the short spec and the planted faults. Every result
# is made once and read by the others from the store (coxpump.verify.cache). Spec and faults
# write their output to build/make_test/*.log, printed when pytest is done. Then the shortfall list
# and where the time went (coxpump.timing: it also fails if any simulation or deck ran twice).
# COXPUMP_T0 (set by .ci/run) is when set-up began.
TEST_LOGS := build/make_test
test: ## the CI check (short form): unit tests, DRC/LVS tests, short benches + spec check, planted faults; prints where the time went, then the whole shortfall list
	@rc=0; t0=$${COXPUMP_T0:-$$(date +%s)}; \
	$(MAKE) -s --no-print-directory venv pex-venv check-env || exit $$?; \
	rm -rf build/timing/runs.tsv $(TEST_LOGS); mkdir -p $(TEST_LOGS); t1=$$(date +%s); \
	( $(MAKE) --no-print-directory spec QUICK=1 KNOWN=spec/known_shortfalls.yaml > $(TEST_LOGS)/spec.log 2>&1; \
	  echo "$$? $$(date +%s)" > $(TEST_LOGS)/spec.end ) & \
	( $(MAKE) --no-print-directory faults > $(TEST_LOGS)/faults.log 2>&1; \
	  echo "$$? $$(date +%s)" > $(TEST_LOGS)/faults.end ) & \
	$(PY) -m pytest -q -x -n $$(nproc) --dist loadfile --no-loadscope-reorder --durations=25 tests || rc=$$?; \
	t2=$$(date +%s); echo "TIME pytest: $$(( t2 - t1 )) s"; \
	wait; \
	for part in spec faults; do \
	  echo; echo "==== make $$part (run beside pytest; $(TEST_LOGS)/$$part.log)"; cat $(TEST_LOGS)/$$part.log; \
	  read prc pend < $(TEST_LOGS)/$$part.end || { prc=4; pend=$$t2; }; \
	  echo "TIME $$part: $$(( pend - t1 )) s (exit $$prc)"; \
	  [ $$prc -eq 0 ] || rc=$$((rc ? rc : prc)); eval "t_$$part=$$(( pend - t1 ))"; \
	done; \
	echo; $(PY) -m coxpump.timing --phase setup=$$(( t1 - t0 )) --phase pytest=$$(( t2 - t1 )) \
	  --phase spec=$$t_spec --phase faults=$$t_faults --total $$(( $$(date +%s) - t0 )) || rc=$$((rc ? rc : 3)); \
	echo; $(PY) -m coxpump.spec.shortfalls || rc=$$((rc ? rc : 2)); \
	if [ $$rc -ne 0 ]; then echo "make test: FAILED (exit $$rc)"; fi; exit $$rc

release-check: venv ## fails while the one list of what is not met or not built (spec/known_shortfalls.yaml) holds an entry that is not out of reach
	@$(PY) -m coxpump.spec.shortfalls --release-check

clean: ## remove build/
	rm -rf build
