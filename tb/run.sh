#!/usr/bin/env bash
# ============================================================================
# run.sh
# Icarus runs of the logic bench and reset test
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

cells="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
work="${SIGNOFF_DIR:-build/tb}"
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# ---- one bench: compile, run, and pass on its figure ------------------------------
# A bench that fails to compile or run, or ends without its figure line, fails the
# script, so the figure is never left to a default.
simulate() {
  local top=$1 figure=$2
  local log="$work/$top.log"

  # The kit's models are libraries, so only the cells in use are elaborated. Their
  # timing checks and specify paths draw warnings that do not bear on a zero-delay
  # run, so only the lines about the project's own files are shown.
  iverilog -g2012 -Wall -Wno-timescale -o "$work/$top.vvp" -s "$top" \
    "tb/$top.sv" rtl/caspian_ctrl.sv rtl/caspian_ready.sv \
    -l "$cells/sg13g2_stdcell.v" -l "$cells/sg13g2_udp.v" > "$work/$top.compile.log" 2>&1 \
    || { cat "$work/$top.compile.log" >&2; echo "$top: iverilog failed" >&2; exit 1; }
  grep -v "^$cells/" "$work/$top.compile.log" >&2 || true

  vvp -n "$work/$top.vvp" > "$log" 2>&1 || { cat "$log" >&2; echo "$top: vvp failed" >&2; exit 1; }

  grep -E '^(FAIL|UNKNOWN) ' "$log" >&2 || true
  local line
  line=$(grep -E "^$figure = [0-9]+$" "$log") || { cat "$log" >&2; echo "$top: no $figure line" >&2; exit 1; }
  echo "$line"
}

simulate caspian_logic_tb failures
simulate caspian_reset_tb unknown_outputs
