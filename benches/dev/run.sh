#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh -- run one development bench at one corner
# ------------------------------------------------------------------------------
# usage: benches/dev/run.sh DECK CORNER|HEADER RUNDIR [vdd] [temp]
# A HEADER file (a model header written elsewhere) takes the place of a
# corner, for the passive crossings that corner_header.sh does not write.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
corner=$2
[ -f "$corner" ] && corner=$(cd "$(dirname "$corner")" && pwd)/$(basename "$corner")
rundir=$3
mkdir -p "$rundir"
cd "$rundir"
if [ -f "$corner" ]; then
  cp "$corner" corner.spice
else
  "$root/scripts/corner_header.sh" "$corner" "${4:-}" "${5:-}" > corner.spice
fi

# ngspice does not expand environment variables in .include, so the kit's
# standard cells are reached through a file written here.
cells=${PDK_ROOT:?PDK_ROOT must name the kit folder}/${PDK:-sky130A}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
[ -f "$cells" ] || { echo "run.sh: no standard cells at $cells" >&2; exit 1; }
echo ".include $cells" > stdcells.spice
ln -sfn "$root/spice" spice
ln -sfn "$root/benches" benches
cp "$deck" bench.sp
ngspice -b bench.sp > bench.log 2>&1 || { tail -30 bench.log; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' bench.log || true
