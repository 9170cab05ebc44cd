#!/usr/bin/env bash
# Chip top with the burstpixelcolumn macro through the stock OpenROAD flow
set -euo pipefail

fail() {
    echo "chip_top: $*" >&2
    exit 1
}

# Tools and inputs
[ -f flow/chip_top/config.mk ] || fail "run from the project root"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no Makefile in $FLOW_HOME"
for tool in make python3; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
for view in build/views/burstpixelcolumn.lef build/views/burstpixelcolumn_slow.lib \
        build/views/burstpixelcolumn_fast.lib build/gds/burstpixelcolumn.gds; do
    [ -f "$view" ] || fail "no $view, run make all first"
done

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-${CHIP_TOP_DIR:-build/chip_top}}")
figures=$work/figures
flow=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/chip_top/config.mk" WORK_HOME="$work")

# Clean start
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$figures"
cd "$work"

# Flow
start=$(date +%s)
if ! "${flow[@]}" > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    fail "the flow failed, see $work/flow.log"
fi
echo "chip_top: flow took $(( $(date +%s) - start )) s"

# Timing, routing and supply checks of the final top
# The flow's run target pipes OpenROAD through tee, which hides its exit
# status, so the figures folder starts empty and every file must exist after.
if ! CHIP_TOP_FIGURES="$figures" "${flow[@]}" run RUN_SCRIPT="$root/flow/chip_top/figures.tcl" \
        RUN_LOG_NAME_STEM=7_figures > figures.log 2>&1; then
    tail -n 30 figures.log >&2
    fail "the final checks failed, see $work/figures.log"
fi

results=$work/results/sky130hd/chip_top/base
python3 "$root/flow/chip_top/chip_figures.py" "$figures" "$results/6_final.def" "$results/6_final.gds" ||
    fail "the chip top misses a limit, see $figures"
