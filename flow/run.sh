#!/usr/bin/env bash
# bigstrobe ctrl through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    build=$(realpath -m "$SIGNOFF_DIR/flow")
else
    build=$root/build/flow
fi
platform_lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
results=$build/results/ihp-sg13g2/bigstrobe_ctrl/base
reports=$build/reports/ihp-sg13g2/bigstrobe_ctrl/base
max_cells=400

# start clean
rm -rf "$build"
mkdir -p "$build"

flow_make() {
    if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$build" \
            NUM_CORES=2 "$@" >>"$build/make.log" 2>&1; then
        tail -n 30 "$build/make.log" >&2
        echo "flow: make $* failed, see $build/make.log" >&2
        exit 1
    fi
}

# synthesize and count cells
echo "flow: synthesis" >&2
flow_make synth
cells=$(awk '/[0-9]+ +cells$/ {count = $1} /Number of cells:/ {count = $NF} END {print count}' \
    "$reports/synth_stat.txt")
if [[ -z "$cells" ]]; then
    echo "flow: no cell count in $reports/synth_stat.txt" >&2
    exit 1
fi
echo "flow: $cells cells after synthesis" >&2
if (( cells > max_cells )); then
    echo "flow: $cells cells is more than the $max_cells expected of ctrl" >&2
    exit 1
fi

# Run the flow through the final report. Its own 'make lvs' fails as installed, so it is
# left out.
echo "flow: floorplan to final report" >&2
flow_make

# time the routed design one corner at a time
# The parasitics are OpenRCX's extraction of the routed design, written by the flow.
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "flow: timing at the $corner corner" >&2
    CTRL_CORNER=$corner CTRL_LIBERTY=$liberty \
    CTRL_NETLIST=$results/6_final.v CTRL_SPEF=$results/6_final.spef \
    CTRL_SDC_FILE=$root/flow/constraint.sdc CTRL_REPORT=$build/sta_$corner.rpt \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" >"$build/sta_$corner.log" 2>&1 || {
        tail -n 20 "$build/sta_$corner.log" >&2
        echo "flow: timing at the $corner corner failed" >&2
        exit 1
    }
done

echo "flow: reports in $build" >&2
