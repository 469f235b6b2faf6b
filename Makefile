# ------------------------------------------------------------------------------
# Makefile : simulation, layout, tests and signoff of the PGA core
# ------------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG     := signoff/bodpga.toml
CONFIGS    := signoff/bodpga_input.toml signoff/bodpga_output.toml \
              signoff/bodpga_matrix.toml $(CONFIG)
CROSSINGS  := sweeps/crossings.toml
CORNER     ?= tt
CODE       ?=
BENCHES    := ac bandwidth noise hd3 stability power function startup offset
CELLS      := bodpga_input bodpga_output bodpga_matrix
GDS        := $(CELLS:%=build/gds/%.gds)

# A code list such as CODE=0,7 sweeps the gain codes by hand
AT := $(if $(CODE),--at code=$(CODE))

.PHONY: sim test pytest signoff setup layout crossings picture $(BENCHES)

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

# ------------------------------------------------------------------------------
# Main jobs
# ------------------------------------------------------------------------------

sim: setup layout
	signoff sim $(CONFIG) ac --corner $(CORNER) $(AT)
	$(PYTHON) scripts/gain_table.py build/signoff/bodpga.sim.ac/spec/values.csv

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(GDS)

$(GDS) &: layout/bodpga_layout.py
	$(PYTHON_EXE) layout/bodpga_layout.py build/gds

picture: layout
	$(PYTHON_EXE) layout/layout_picture.py build/gds doc/layout.png

# ------------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# ------------------------------------------------------------------------------

crossings: setup layout
	signoff run $(CROSSINGS)

# ------------------------------------------------------------------------------
# One bench at one corner
# ------------------------------------------------------------------------------

$(BENCHES): setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(AT)
