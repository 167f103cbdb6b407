# ==============================================================================
# Makefile    Wake-up timer build, trim and tests
# ==============================================================================

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
CONFIG  := signoff/timer.toml
comma   := ,

# Simulations that one bench keeps going at once (BENCH_SIMULATIONS). signoff
# runs a job a core, so under signoff run every bench runs one at a time. A
# target that runs a bench by itself shares its cores among its jobs.
CORES   := $(shell nproc)
jobs     = $(shell n=$(1); echo $$(( n < $(CORES) ? n : $(CORES) )))
share    = $(shell n=$$(( $(CORES) / $(call jobs,$(1)) )); echo $$(( n > 0 ? n : 1 )))

.PHONY: all check-tools layout trim production-trim plots test measure-tests signoff release unit unit-corners jitter trimmed-codes crossings logic flow model-params allan clean

all: test

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

check-tools:
	@for tool in ngspice iverilog vvp openroad yosys $(SIGNOFF) $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@[ -f "$(FLOW_HOME)/Makefile" ] || { echo "missing OpenROAD flow scripts: FLOW_HOME=$(FLOW_HOME)" >&2; exit 1; }
	@$(PYTHON) -c "import pytest" 2>/dev/null || { echo "missing Python package: pytest" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: build/gds/ring.gds

build/gds/ring.gds: layout/ring.py
	$(KLAYOUT_PYTHON) layout/ring.py $@

# ------------------------------------------------------------------------------
# Main job at the typical corner
# ------------------------------------------------------------------------------

trim: check-tools layout
	BENCH_SIMULATIONS=$(CORES) $(SIGNOFF) sim $(CONFIG) trim --corner tt

unit: check-tools layout
	$(SIGNOFF) sim $(CONFIG) unit --corner tt

# charging-path gating figures at every corner; no row judges them
unit-corners: check-tools layout
	for corner in tt ss_cold ff_hot sf fs; do \
	  $(SIGNOFF) sim $(CONFIG) unit --corner $$corner || exit 1; \
	done

jitter: check-tools layout
	$(SIGNOFF) sim $(CONFIG) jitter --corner tt

# The jitter bench's codes: the trim bench at every corner, and the codes it
# chose at each process written to benches/trimmed_codes.toml. signoff's
# verdict does not stop the table, whose writer checks each search itself.
TRIMMED := build/trimmed

trimmed-codes: check-tools layout
	-BENCH_SIMULATIONS=$(call share,5) $(SIGNOFF) sim -j $(call jobs,5) --out $(TRIMMED) $(CONFIG) trim --corner tt,ss_cold,ff_hot,sf,fs
	$(PYTHON) benches/trimmed_codes.py $(TRIMMED) benches/trimmed_codes.toml

# ------------------------------------------------------------------------------
# Trim engine
# ------------------------------------------------------------------------------

logic: check-tools
	$(SIGNOFF) sim --out build/sim/logic $(CONFIG) logic --corner tt

flow: check-tools
	$(SIGNOFF) sim --out build/sim/flow $(CONFIG) flow --corner tt

# The crossings that the specification's ranges allow, outside CI: the
# shortest bench of the ring (array) and of the handoff, start-up and output
# buffer (startup), at ff 70 C 1.71 V and with the passives opposite to the
# transistors. ss 0 C 1.71 V is the ss_cold corner, which CI runs.
CROSSINGS := benches/crossings.toml

crossings: check-tools layout
	for bench in array startup; do \
	  $(SIGNOFF) sim -j 3 --out build/crossings/$$bench $(CROSSINGS) $$bench --corner ss_cold_rc_low,ff_hot_rc_high || exit 1; \
	  $(SIGNOFF) sim --out build/crossings/$$bench-ff-1v71 $(CROSSINGS) $$bench --corner ff_hot --at vdd=1.71 || exit 1; \
	done

# ------------------------------------------------------------------------------
# Production trim, outside CI
# ------------------------------------------------------------------------------

PRODUCTION := benches/production.toml
PRODUCTION_JOBS ?= 4

# The stamp is written beside the run folder, which signoff sim empties. The
# table is written even when a corner misses, and the target still fails.
production-trim: check-tools layout
	mkdir -p build
	printf 'commit %s\ndate %s\n' "$$(git describe --always --dirty --abbrev=7)" "$$(date -u +%Y-%m-%d)" > build/production.stamp
	status=0; \
	BENCH_SIMULATIONS=$(call share,$(PRODUCTION_JOBS)) $(SIGNOFF) sim -j $(call jobs,$(PRODUCTION_JOBS)) --out build/production $(PRODUCTION) production --corner tt,ss_cold,ff_hot,sf,fs || status=$$?; \
	$(PYTHON) doc/production_table.py build/production doc/production_trim.rst build/production.stamp || exit 1; \
	exit $$status

# ------------------------------------------------------------------------------
# Datasheet plots from CI's own results
# ------------------------------------------------------------------------------

plots:
	$(PYTHON) doc/plots.py build/signoff/timer doc

# ------------------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------------------

MODEL_CORNERS := tt,ss_cold,ff_hot,sf,fs
MODEL_RUN     := build/model
MODEL_JOBS    ?= 3

# The model bench at every corner, three at a time, then its fitted
# parameters copied into model/params. A missed agreement row still leaves
# the parameters, so signoff's verdict does not stop the copy.
model-params: check-tools layout
	-BENCH_SIMULATIONS=$(call share,$(MODEL_JOBS)) $(SIGNOFF) sim -j $(call jobs,$(MODEL_JOBS)) --out $(MODEL_RUN) $(CONFIG) model --corner $(MODEL_CORNERS)
	mkdir -p model/params
	for corner in $(subst $(comma), ,$(MODEL_CORNERS)); do \
	  fitted=$(MODEL_RUN)/spec/model/$$corner/timer_params.txt; \
	  test -f $$fitted || { echo "no fitted parameters at $$corner ($$fitted)" >&2; exit 1; }; \
	  { echo "# Generated by make model-params from $$fitted"; \
	    echo "# (signoff sim $(CONFIG) model --corner $$corner; the bench names its revision below)"; \
	    cat $$fitted; } > model/params/$$corner.txt; \
	done

# Allan deviation of the model at tt, recorded in doc/allan.rst and doc/allan.png
allan: check-tools
	$(PYTHON) model/allan.py

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

measure-tests: check-tools
	$(PYTHON) -m pytest -q tests

signoff: check-tools layout
	BENCH_SIMULATIONS=1 $(SIGNOFF) run $(CONFIG)
	BENCH_SIMULATIONS=1 $(SIGNOFF) run signoff/ring.toml

# The release bars on each configuration. The timer ends OPEN while drift
# stands out of reach, so the ring's verdict is still taken after it.
release: check-tools layout
	status=0; \
	BENCH_SIMULATIONS=1 $(SIGNOFF) run --release $(CONFIG) || status=$$?; \
	BENCH_SIMULATIONS=1 $(SIGNOFF) run --release signoff/ring.toml || status=$$?; \
	exit $$status

test: measure-tests signoff

clean:
	rm -rf build .pytest_cache
