# seacdac: the 10-bit design is the default target.
PYTHON ?= python3
VENV = .venv
# PYTHONPATH=src, so that a copy of the project (the sign-off plants faults in one) runs its own source.
RUN = PYTHONPATH=src $(VENV)/bin/python
PYTHON_ID = -c 'import sys; print(sys.base_prefix, sys.version)'
SEACDAC = $(RUN) -m seacdac
DESIGN ?= design/sar10.toml
PLAN ?= design/sar10.plan.toml
NETLISTS = comparator cdac sar_core
LAYOUTS = comparator
# Cores that seacdac match and pytest may use at once, each running one ngspice or Magic at a time.
JOBS ?= $(shell nproc)

.PHONY: all setup venv jobs match switch plan size netlists layout handover coverage plots test signoff check clean

all: match switch plan size netlists layout

# A virtual environment in the project, since Debian's Python refuses pip installs outside one.
# It is made anew when PYTHON names another Python than the one that made it, because venv
# over an older one mixes the two.
setup:
	@python=$$($(PYTHON) $(PYTHON_ID)) || { echo "cannot run PYTHON=$(PYTHON)" >&2; exit 1; }; \
	if [ "$$($(VENV)/bin/python $(PYTHON_ID) 2>/dev/null)" != "$$python" ]; then \
		echo "$(PYTHON) -m venv --clear $(VENV)" && $(PYTHON) -m venv --clear $(VENV); \
	fi
	$(VENV)/bin/python -m pip install --quiet -e ".[test]"

venv:
	@test -x $(VENV)/bin/python || { echo "no $(VENV) in $(CURDIR): run make setup first" >&2; exit 1; }

jobs:
	@case "$(JOBS)" in ""|0*|*[!0-9]*) echo "JOBS=$(JOBS) is not a number of cores (1 or more)" >&2; exit 1;; esac

match: venv jobs
	$(SEACDAC) match --jobs $(JOBS)

switch: venv
	$(SEACDAC) switch

# The plan judges its weights at a unit sigma of 0.5 %, about twice what the fit of seacdac match gives
# for the 2 um unit. seacdac size then judges the unit on the measurement.
# The input pair's offset target of 1.3 mV is its share of a 1.5 mV offset budget, 75 % of the
# 2.0 mV limit, with 0.6 mV for the loads and 0.4 mV for the latch. A larger pair would add input
# capacitance, kickback and decision time for no figure of the specification.
plan: venv
	$(SEACDAC) plan --unit-sigma 0.005 --offset-target-mv 1.3 --out $(PLAN)

size: venv
	$(SEACDAC) size --plan $(PLAN) --design $(DESIGN)

netlists: venv
	$(SEACDAC) netlist --design $(DESIGN) $(NETLISTS)

layout: netlists
	$(SEACDAC) layout --design $(DESIGN) $(LAYOUTS)

# The CDAC's input gates must open before its drivers engage, and close after they let go.
handover: netlists
	$(SEACDAC) handover build/netlists/cdac.spice

# The CDAC as the template built it must reach every code with the 128 at 134 LSB, the paper's case.
coverage: netlists
	$(SEACDAC) plan --from build/netlists/cdac.spice --error 128=+6 --every-code --plot build/plots/coverage.png

# Without a signoff run of the offset bench, seacdac plot draws the matching fit alone and names the
# command that makes the run.
plots: venv
	$(SEACDAC) plot

test: venv jobs
	$(RUN) -m pytest -q -n $(JOBS)

signoff:
	signoff run signoff/sar_core.toml -v

check: test netlists layout handover signoff

clean:
	rm -rf build
