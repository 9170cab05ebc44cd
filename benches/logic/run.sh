#!/usr/bin/env bash
# Sequencer benches in Icarus, printing failures and reset_unknowns
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

sources=("$root/rtl/sequencer.sv" "$root/model/burstpixelcolumn.sv")

# One bench, its messages shown and its figure line kept for the end. A bench that stops before
# its figure line or prints it twice fails the script.
run_bench() {
  local top=$1 figure=$2
  local log=$work/$top.log

  iverilog -g2012 -I "$root/model" -s "$top" -o "$work/$top.vvp" "${sources[@]}" "$root/benches/logic/$top.sv"
  vvp -n "$work/$top.vvp" > "$log"

  grep -v -E "^$figure = " "$log" || true
  if [[ $(grep -c -E "^$figure = [0-9]+$" "$log") -ne 1 ]]; then
    echo "$top did not print exactly one $figure line" >&2
    exit 1
  fi
  figures+=("$(grep -E "^$figure = [0-9]+$" "$log")")
}

figures=()
run_bench sequencer_tb failures
run_bench reset_tb reset_unknowns
printf '%s\n' "${figures[@]}"
