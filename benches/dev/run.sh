#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh -- run one development bench at one corner
# ------------------------------------------------------------------------------
# usage: benches/dev/run.sh DECK CORNER RUNDIR [vdd] [temp]
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
corner=$2
rundir=$3
mkdir -p "$rundir"
cd "$rundir"
"$root/scripts/corner_header.sh" "$corner" "${4:-}" "${5:-}" > corner.spice
ln -sfn "$root/spice" spice
ln -sfn "$root/benches" benches
cp "$deck" bench.sp
ngspice -b bench.sp > bench.log 2>&1 || { tail -30 bench.log; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' bench.log || true
