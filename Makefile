# seacdac: the 10-bit design is the default target.
PYTHON ?= python3
SEACDAC = PYTHONPATH=src $(PYTHON) -m seacdac
DESIGN ?= design/sar10.toml
CELLS = comparator

.PHONY: all setup match size netlists layout plots test signoff check clean

all: match size netlists layout

setup:
	$(PYTHON) -m pip install --quiet -e ".[test]"

match:
	$(SEACDAC) match

size:
	$(SEACDAC) size --design $(DESIGN)

netlists:
	$(SEACDAC) netlist --design $(DESIGN) $(CELLS)

layout: netlists
	$(SEACDAC) layout --design $(DESIGN) $(CELLS)

# The offset histogram needs a signoff run of the offset bench first (see seacdac plot --help).
plots:
	$(SEACDAC) plot

test:
	PYTHONPATH=src $(PYTHON) -m pytest -q

signoff:
	signoff run signoff/sar_core.toml -v

check: test netlists layout signoff

clean:
	rm -rf build
