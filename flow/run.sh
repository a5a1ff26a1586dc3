#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh -- controller through the kit's stock OpenROAD flow
# ------------------------------------------------------------------------------
set -u -o pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
report="$root/build/cmake/scuclk_flow"

fail() {
  echo "flow: $*" >&2
  exit 1
}

# ==============================================================================
# Tools and work folder
# ==============================================================================
for tool in make yosys openroad; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
[ -x "$report" ] || fail "$report is not built"

work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work" || fail "cannot make $work"
work="$(cd "$work" && pwd)"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

# ==============================================================================
# Synthesis to detailed routing and the final report
# ==============================================================================
# Two threads: the flow shares the machine with the benches.
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    SCUCLK_ROOT="$root" \
    WORK_HOME="$work" \
    POST_FINAL_REPORT_TCL="$root/flow/corner_slack.tcl" \
    NUM_CORES=2 \
    > "$work/flow.log" 2>&1 \
  || { tail -n 40 "$work/flow.log" >&2; fail "the flow stopped (log: $work/flow.log)"; }

"$report" "$work"
status=$?

# ==============================================================================
# Processor time
# ==============================================================================
# Two lines of user and system time: this shell's, then its tools' together.
echo "processor time of the flow and its tools:"
times
exit $status
