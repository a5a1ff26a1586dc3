#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# corner_files.sh -- corner header and block netlist for a run folder
# ------------------------------------------------------------------------------
# usage: [SCHEMATIC=1] corner_files.sh CORNER RUNDIR
# Writes RUNDIR/header.spice and RUNDIR/cells.spice, with the drawn blocks as
# extracted (make extract), as sign-off simulates them. SCHEMATIC=1 takes
# their schematics instead, as signoff sim --schematic does.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:?corner}
rundir=${2:?run folder}

"$root/scripts/corner_header.sh" "$corner" > "$rundir/header.spice"
: > "$rundir/cells.spice"
for cell in bias ring cmos_buffer; do
  if [ -n "${SCHEMATIC:-}" ]; then
    cat "$root/spice/$cell.spice" >> "$rundir/cells.spice"
    continue
  fi
  extracted=$root/build/extracted/$cell.spice
  [ -f "$extracted" ] || { echo "corner_files.sh: no $extracted; run make extract" >&2; exit 1; }
  cat "$extracted" >> "$rundir/cells.spice"
done
for cell in pfd charge_pump loop_filter feedback_divider post_divider; do
  cat "$root/spice/$cell.spice" >> "$rundir/cells.spice"
done
