# ------------------------------------------------------------------------------
# Makefile : simulation, tests and signoff of the PGA core
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/bodpga.toml
CORNER  ?= tt
BENCHES := ac bandwidth noise hd3 stability power function startup offset

.PHONY: sim test pytest signoff setup $(BENCHES)

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

# ------------------------------------------------------------------------------
# Main jobs
# ------------------------------------------------------------------------------

sim: setup
	signoff sim $(CONFIG) ac --corner $(CORNER)
	$(PYTHON) scripts/gain_table.py build/signoff/bodpga.sim.ac/spec/values.csv

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# One bench at one corner
# ------------------------------------------------------------------------------

$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)
