#!/usr/bin/env bash
# ============================================================================
# run.sh
# Logic through the stock OpenROAD flow, then its figures
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

# Under signoff each run has its own folder, because both sampler variants run the
# flow at the same time in make check.
work="${SIGNOFF_DIR:-build}/flow"
: "${FLOW_HOME:?FLOW_HOME is not set}"

# A failed step leaves its log behind, and a second make takes that log for a
# finished step, so every run starts from an empty folder.
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
report=$work/reports/ihp-sg13g2/caspian_logic/base/caspian_flow.rpt

# Yosys's abc hangs where TMPDIR is long and TERM is unset
export TMPDIR=/tmp
unset MAKEFLAGS MFLAGS MAKELEVEL

# ---- Flow ----
started=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
     > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" | sed "s/^/flow.log: /"
  echo "flow failed, see $work/flow.log"
  exit 1
fi
echo "flow took $(( $(date +%s) - started )) s"

# ---- Figures ----
python3 -m caspian.flowreport "$report"
