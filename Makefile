# ------------------------------------------------------------------------------
# Makefile : simulation, layout, tests and signoff of the PGA core
# ------------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG     := signoff/bodpga.toml
# Every configuration in signoff/ is signed off, the locked limits aside
CONFIGS    := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))
CROSSINGS  := sweeps/crossings.toml
CORNER     ?= tt
CODE       ?=
BENCHES    := ac bandwidth noise hd3 stability power function startup offset model
CELLS      := bodpga_input bodpga_output bodpga_matrix bodpga_cmfb bodpga_bias \
              bodpga_dac bodpga_cmp
GDS        := $(CELLS:%=build/gds/%.gds)

# A code list such as CODE=0,7 sweeps the gain codes by hand
AT := $(if $(CODE),--at code=$(CODE))

COSIM      := build/dcoc_cosim.vvp
TIME       := /usr/bin/time

.PHONY: sim test pytest signoff tables setup layout cosim logic flow trim \
        offset-plot crossings sensitivity irr-plot curves picture $(BENCHES)

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest matplotlib

# ------------------------------------------------------------------------------
# Main jobs
# ------------------------------------------------------------------------------

sim: setup layout
	signoff sim $(CONFIG) ac --corner $(CORNER) $(AT)
	$(PYTHON) scripts/gain_table.py build/signoff/bodpga.sim.ac/spec/values.csv

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# Each configuration prints its wall and processor time, the simulators included
signoff: setup layout cosim
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(TIME) -f "== $$config took %e s of wall time, %U s user and %S s system" \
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
# Controller
# ------------------------------------------------------------------------------

# The pair's transient benches run the controller in ngspice through d_cosim
cosim: $(COSIM)

$(COSIM): rtl/bodpga_dcoc.sv benches/logic/dcoc_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ benches/logic/dcoc_cosim.sv rtl/bodpga_dcoc.sv

logic:
	$(PYTHON) benches/logic/run_bench.py logic
	$(PYTHON) benches/logic/run_bench.py reset

flow:
	flow/run.sh

# ------------------------------------------------------------------------------
# Offset trim over corners and samples, outside CI
# ------------------------------------------------------------------------------

trim: setup layout cosim
	signoff run sweeps/trim.toml

# Residual offsets over the samples, from the last run of the trim
offset-plot: setup
	$(PYTHON) scripts/offset_plot.py build/signoff/trim doc/residual_samples.png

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
irr-plot: setup
	$(PYTHON) scripts/irr_plot.py build/signoff/bodpga_iq doc/irr_samples.png

# ------------------------------------------------------------------------------
# Typical curves of the datasheet, outside CI
# ------------------------------------------------------------------------------

curves: setup layout
	signoff run sweeps/curves.toml
	$(PYTHON) scripts/curves.py build/signoff/curves doc/curves

# ------------------------------------------------------------------------------
# One bench at one corner
# ------------------------------------------------------------------------------

$(BENCHES): setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(AT)
