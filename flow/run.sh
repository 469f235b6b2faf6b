#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh : stock OpenROAD flow of the controller, with its figures
# ------------------------------------------------------------------------------

set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$ROOT/build/flow
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
RESULTS=$WORK/results/sky130hd/bodpga_dcoc/base
REPORTS=$WORK/reports/sky130hd/bodpga_dcoc/base
LOGS=$WORK/logs/sky130hd/bodpga_dcoc/base
LIBERTY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

export BODPGA_ROOT=$ROOT
export NUM_CORES=2

fail() {
    echo "error: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# Each run starts empty, so no stage of an older run is reused.
rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"

flow() {
    make --no-print-directory -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" "$@" >> flow.log 2>&1 \
        || { tail -n 40 flow.log >&2; fail "make $* failed, see $WORK/flow.log"; }
}

flow finish
flow drc

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Slack of each corner alone, on the final database and its extraction
cat > figures.tcl <<TCL
read_db $RESULTS/6_final.odb
define_corners slow fast
read_liberty -corner slow $LIBERTY/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $LIBERTY/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_sdc  $RESULTS/6_final.sdc
read_spef $RESULTS/6_final.spef
set_propagated_clock [all_clocks]

proc worst_slack {delay corner} {
    set paths [find_timing_paths -path_delay \$delay -scenes \$corner -group_path_count 1]
    if {[llength \$paths] == 0} {
        error "no \$delay path at corner \$corner"
    }
    set worst [get_property [lindex \$paths 0] slack]
    foreach path \$paths {
        set worst [expr {min(\$worst, [get_property \$path slack])}]
    }
    return \$worst
}

foreach corner {slow fast} {
    puts [format "setup_slack_%s_ns = %.3f" \$corner [worst_slack max \$corner]]
    puts [format "hold_slack_%s_ns = %.3f"  \$corner [worst_slack min \$corner]]
}
puts [format "cell_area_um2 = %.1f" [expr {[rsz::design_area] * 1e12}]]
TCL

openroad -exit -no_init -threads "$NUM_CORES" figures.tcl > figures.log 2>&1 \
    || { cat figures.log >&2; fail "openroad could not read the final design"; }
grep -E '^[a-z_0-9]+ = -?[0-9.]+$' figures.log > figures.txt
[ "$(wc -l < figures.txt)" -eq 5 ] || { cat figures.log >&2; fail "timing figures missing"; }

# Detailed router's violations after its last pass, and KLayout's DRC count
routing=$(python3 -c 'import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$LOGS/5_2_route.json") || fail "no routing violation count in 5_2_route.json"
drc=$(cat "$REPORTS/6_drc_count.rpt" 2>/dev/null) || fail "no DRC count"
[[ $drc =~ ^[0-9]+$ ]] || fail "DRC count '$drc' is not a number"

cat figures.txt
echo "routing_violations = $routing"
echo "drc_violations = $drc"
