# ==============================================================================
# Makefile    Wake-up timer build, trim and tests
# ==============================================================================

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
CONFIG  := signoff/timer.toml

.PHONY: all check-tools layout trim production-trim plots test measure-tests signoff unit unit-corners jitter crossings logic flow clean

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
	$(SIGNOFF) sim $(CONFIG) trim --corner tt

unit: check-tools layout
	$(SIGNOFF) sim $(CONFIG) unit --corner tt

# charging-path gating figures at every corner; no row judges them
unit-corners: check-tools layout
	for corner in tt ss_cold ff_hot sf fs; do \
	  $(SIGNOFF) sim $(CONFIG) unit --corner $$corner || exit 1; \
	done

jitter: check-tools layout
	$(SIGNOFF) sim $(CONFIG) jitter --corner tt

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

# The stamp is written beside the run folder, which signoff sim empties. The
# table is written even when a corner misses, and the target still fails.
production-trim: check-tools layout
	mkdir -p build
	printf 'commit %s\ndate %s\n' "$$(git describe --always --dirty --abbrev=7)" "$$(date -u +%Y-%m-%d)" > build/production.stamp
	status=0; \
	$(SIGNOFF) sim -j 4 --out build/production $(PRODUCTION) production --corner tt,ss_cold,ff_hot,sf,fs || status=$$?; \
	$(PYTHON) doc/production_table.py build/production doc/production_trim.rst build/production.stamp || exit 1; \
	exit $$status

# ------------------------------------------------------------------------------
# Datasheet plots from CI's own results
# ------------------------------------------------------------------------------

plots:
	$(PYTHON) doc/plots.py build/signoff/timer doc

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

measure-tests: check-tools
	$(PYTHON) -m pytest -q tests

# signoff 1.6c stops its spec check at the drift row (signoff/pending), so
# the stand-in judges the rows and the fault that it leaves unjudged.
signoff: check-tools layout
	$(SIGNOFF) run $(CONFIG)
	$(PYTHON) signoff/standin.py $(CONFIG) build/signoff/timer signoff/pending
	$(SIGNOFF) run signoff/ring.toml

test: measure-tests signoff

clean:
	rm -rf build .pytest_cache
