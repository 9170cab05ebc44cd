#!/usr/bin/env bash
# The macro's Liberty views against the routed sequencer at each view's own corner
set -euo pipefail

fail() {
    echo "views: $*" >&2
    exit 1
}

# Tools and inputs
[ -f flow/config.mk ] || fail "run from the project root"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no Makefile in $FLOW_HOME"
for tool in make python3; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
# the routed sequencer and the views that make all builds from it
results=build/flow/results/sky130hd/sequencer/base
for input in "$results/6_final.odb" "$results/6_final.spef" build/views/burstpixelcolumn_slow.lib \
        build/views/burstpixelcolumn_fast.lib; do
    [ -f "$input" ] || fail "no $input, run make all first"
done

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/views_check}")
flow=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$root/build/flow")
# the load that the sequencer's constraints put on every output
load=0.02

# The flow's run target pipes OpenROAD through tee, which hides its exit status, so each corner's
# folder starts empty and every report must exist after.
mkdir -p "$work"
for corner in slow fast; do
    rm -rf "${work:?}/$corner"
    if ! VIEWS_CORNER=$corner VIEWS_REPORTS="$work/$corner" VIEWS_LOAD_PF=$load "${flow[@]}" run \
            RUN_SCRIPT="$root/flow/views/arrivals.tcl" RUN_LOG_NAME_STEM=8_views_$corner \
            > "$work/$corner.log" 2>&1; then
        tail -n 30 "$work/$corner.log" >&2
        fail "the $corner corner's timing failed, see $work/$corner.log"
    fi
done

python3 "$root/flow/views/compare.py" build/views "$work" "$load"
