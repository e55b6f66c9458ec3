#!/usr/bin/env bash
# Band selection through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/band_select_flow
liberty_dir=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx_dir=${PDK_ROOT:-}/sky130A/libs.tech/openlane
threads=2

fail() {
    echo "band_select_flow: $*" >&2
    exit 1
}

# Check the kit and the tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
[ -d "$liberty_dir" ] && [ -d "$rcx_dir" ] || fail "PDK_ROOT does not hold sky130A"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done

# Drop the settings of any make that called this script. Under `make -j` the stock
# flow would inherit the job count and run its stages' steps out of order.
unset MAKEFLAGS MFLAGS MAKELEVEL

# Start from an empty work folder, so that no earlier result is read
rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$(date +%s)

# Run the flow, one stage at a time. Its lvs target is left out: as installed,
# KLayout stops on a pin-count mismatch in the platform's CDL before comparing.
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=$threads)
for stage in synth floorplan place cts route finish; do
    echo "band_select_flow: $stage"
    if ! "${flow[@]}" "$stage" >>"$work/flow.log" 2>&1; then
        tail -n 30 "$work/flow.log" >&2
        fail "$stage failed, see $work/flow.log"
    fi
done

results=$work/results/sky130hd/band_select/base
logs=$work/logs/sky130hd/band_select/base
[ -f "$results/6_final.odb" ] || fail "the flow wrote no 6_final.odb"

# Time the routed design at each corner, one Liberty at a time
for corner in slow fast; do
    case $corner in
        slow) liberty=sky130_fd_sc_hd__ss_100C_1v60.lib rcx=max ;;
        fast) liberty=sky130_fd_sc_hd__ff_n40C_1v95.lib rcx=min ;;
    esac
    echo "band_select_flow: timing at $corner"
    if ! CORNER=$corner TIMING_REPORT="$work/timing_$corner.rpt" FINAL_ODB="$results/6_final.odb" \
         CORNER_LIBERTY="$liberty_dir/$liberty" CORNER_RCX="$rcx_dir/rules.openrcx.sky130A.$rcx.calibre" \
         BAND_SELECT_SDC="$root/flow/band_select.sdc" \
         openroad -exit -no_init -no_splash -threads $threads "$root/flow/corner_timing.tcl" \
         >"$work/timing_$corner.log" 2>&1; then
        tail -n 30 "$work/timing_$corner.log" >&2
        fail "timing at $corner failed"
    fi
done
echo "band_select_flow: finished in $(( $(date +%s) - start )) s"

# Print the figures
python3 "$root/scripts/flow_figures.py" --route-log "$logs/5_2_route.log" \
    "$work/timing_slow.rpt" "$work/timing_fast.rpt"
