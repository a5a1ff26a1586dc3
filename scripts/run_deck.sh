#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_deck.sh -- one bench deck at one corner, outside sign-off
# ------------------------------------------------------------------------------
# usage: run_deck.sh DECK CORNER RUNDIR
# The deck keeps its title line, and the corner's models and the blocks (the
# drawn ones as extracted) go in after it, as sign-off puts them.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=${1:?deck}
corner=${2:?corner}
rundir=${3:?run folder}

[ -f "$deck" ] || { echo "run_deck.sh: no deck $deck" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "run_deck.sh: ngspice not found" >&2; exit 1; }
mkdir -p "$rundir/spice"
rundir=$(cd "$rundir" && pwd)

"$root/scripts/corner_files.sh" "$corner" "$rundir"

name=$(basename "$deck")
{
  head -n 1 "$deck"
  echo ".include $rundir/header.spice"
  echo ".include $rundir/cells.spice"
  tail -n +2 "$deck" | sed "s|\$PDK_ROOT|$PDK_ROOT|g"
} > "$rundir/$name"

# simulator settings as in sign-off: one thread, the kit's model checks off
cat > "$rundir/spice/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
INIT

cd "$rundir"
SPICE_USERINIT_DIR=$rundir/spice ngspice -b "$name" > run.log 2>&1 \
  || { tail -n 20 run.log >&2; echo "run_deck.sh: ngspice failed on $name at $corner" >&2; exit 1; }
if grep -q -E "^(Error|ERROR|Fatal)" run.log; then grep -E "^(Error|ERROR|Fatal)" run.log >&2; exit 1; fi
grep -E '^[a-z_0-9]+ += +[-+0-9.eE]+$' run.log || { echo "run_deck.sh: $name printed no figure" >&2; exit 1; }
