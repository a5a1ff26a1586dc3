#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_bench.sh -- one command bench at one corner, outside sign-off
# ------------------------------------------------------------------------------
# usage: run_bench.sh PROGRAM CORNER RUNDIR [ARGUMENTS...]
# Sets the environment that a command bench reads (model header, the blocks'
# netlist, supply and temperature) and runs the program in the project root.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
program=${1:?program}
corner=${2:?corner}
rundir=${3:?run folder}
shift 3

[ -x "$program" ] || { echo "run_bench.sh: $program is not built" >&2; exit 1; }
mkdir -p "$rundir"
rundir=$(cd "$rundir" && pwd)

"$root/scripts/corner_files.sh" "$corner" "$rundir"

vdd=$(sed -n 's/^\.param vdd=//p' "$rundir/header.spice")
temp=$(sed -n 's/^\.temp //p' "$rundir/header.spice")
[ -n "$vdd" ] && [ -n "$temp" ] || { echo "run_bench.sh: no supply or temperature in the header" >&2; exit 1; }

cd "$root"
SIGNOFF_CORNER=$corner SIGNOFF_HEADER=$rundir/header.spice SIGNOFF_NETLIST=$rundir/cells.spice \
SIGNOFF_DIR=$rundir SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp "$program" "$@"
