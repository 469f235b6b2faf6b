# ------------------------------------------------------------------------------
# Makefile : simulation, layout, tests and signoff of the PGA core
# ------------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG     := signoff/bodpga.toml
CONFIGS    := signoff/bodpga_input.toml signoff/bodpga_output.toml \
              signoff/bodpga_matrix.toml signoff/bodpga_cmfb.toml \
              signoff/bodpga_bias.toml $(CONFIG) signoff/bodpga_iq.toml
CROSSINGS  := sweeps/crossings.toml
CORNER     ?= tt
CODE       ?=
BENCHES    := ac bandwidth noise hd3 stability power function startup offset model
CELLS      := bodpga_input bodpga_output bodpga_matrix bodpga_cmfb bodpga_bias
GDS        := $(CELLS:%=build/gds/%.gds)

# A code list such as CODE=0,7 sweeps the gain codes by hand
AT := $(if $(CODE),--at code=$(CODE))

.PHONY: sim test pytest signoff tables setup layout crossings sensitivity irr-plot curves picture $(BENCHES)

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

# Datasheet tables from the last run of the core's configuration
tables:
	$(PYTHON) scripts/datasheet_tables.py build/signoff/bodpga $(CONFIG)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(GDS)

build/gds/%.gds: layout/%.py layout/units.py
	$(PYTHON_EXE) layout/$*.py build/gds

picture: layout
	$(PYTHON_EXE) layout/layout_picture.py build/gds doc/layout.png

# ------------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# ------------------------------------------------------------------------------

crossings: setup layout
	signoff run $(CROSSINGS)

# ------------------------------------------------------------------------------
# Gain difference of the pair by device group, outside CI
# ------------------------------------------------------------------------------

sensitivity: setup
	signoff sim sweeps/sensitivity.toml sensitivity --corner tt,ss_cold

# Image rejection over the samples, from the last run of the pair
irr-plot:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/irr_plot.py build/signoff/bodpga_iq doc/irr_samples.png

# ------------------------------------------------------------------------------
# Typical curves of the datasheet, outside CI
# ------------------------------------------------------------------------------

curves: setup layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	signoff run sweeps/curves.toml
	$(PYTHON) scripts/curves.py build/signoff/curves doc/curves

# ------------------------------------------------------------------------------
# One bench at one corner
# ------------------------------------------------------------------------------

$(BENCHES): setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(AT)
