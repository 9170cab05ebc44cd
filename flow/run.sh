#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow, printing its sign-off figures
set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Tools and inputs
[ -f rtl/sequencer.sv ] || fail "run from the project root"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no Makefile in $FLOW_HOME"
for tool in make python3; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
figures=$work/figures
flow=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# Clean start
# An earlier run's results would let make skip steps and leave stale reports.
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$figures"
cd "$work"

# Flow
if ! "${flow[@]}" > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    fail "the flow failed, see $work/flow.log"
fi

# Timing and DRC of the final block
if ! SEQUENCER_FIGURES="$figures" "${flow[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" \
        RUN_LOG_NAME_STEM=7_figures > figures.log 2>&1; then
    tail -n 30 figures.log >&2
    fail "the final timing failed, see $work/figures.log"
fi

# Block checks
# The sleep current rests on the kit's clock gate, and the macro keeps met4 and
# met5 above the block, so a netlist without the gate or a signal wire on those
# layers fails here.
results=$work/results/sky130hd/sequencer/base
grep -q '^ *sky130_fd_sc_hd__dlclkp_[0-9]* ' "$results/6_final.v" || fail "no clock gate in $results/6_final.v"
if sed -n '/^NETS /,/^END NETS/p' "$results/6_final.def" | grep -q -E '\<met[45]\>|M3M4|M4M5'; then
    fail "a signal net of $results/6_final.def is routed above met3"
fi

python3 "$root/flow/figures.py" "$figures" || fail "no figures from $figures"
