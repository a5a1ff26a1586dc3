#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# crossings.sh -- each block's shortest bench at the range crossings
# ------------------------------------------------------------------------------
# usage: [BENCHES="..."] [JOBS=N] [SCHEMATIC=1] crossings.sh OUTDIR [CORNER...]
# BENCHES defaults to each block's shortest bench (osc divider postdiv pump
# park), JOBS to three runs at a time, one ngspice thread each (the divider
# runs two, the loop three). SCHEMATIC=1 simulates the drawn blocks'
# schematics. Every run's figures and exit status go to OUTDIR/summary.txt;
# a failed run is listed there and makes the script exit non-zero.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:?output folder}
shift
[ $# -gt 0 ] && corners=("$@") || corners=(ssc ffh ssl ffp)
read -r -a benches <<< "${BENCHES:-osc divider postdiv pump park}"
parallel=${JOBS:-3}
mkdir -p "$out"
out=$(cd "$out" && pwd)

jobs=()
for corner in "${corners[@]}"; do
  for bench in "${benches[@]}"; do
    jobs+=("$corner $bench")
  done
done

run_one() {
  local corner=$1 bench=$2 root=$3 out=$4
  local dir=$out/$corner/$bench
  mkdir -p "$dir"
  case $bench in
    pump|park) "$root/scripts/run_deck.sh" "$root/benches/$bench.sp" "$corner" "$dir" ;;
    *)         "$root/scripts/run_bench.sh" "$root/build/cmake/scuclk_$bench" "$corner" "$dir" ;;
  esac > "$dir/bench.log" 2>&1
  echo $? > "$dir/status"
}
export -f run_one

printf '%s\n' "${jobs[@]}" | xargs -P "$parallel" -L 1 bash -c 'run_one "$0" "$1" "'"$root"'" "'"$out"'"'

status=0
{
  [ -n "${SCHEMATIC:-}" ] && drawn="drawn blocks as schematics" || drawn="drawn blocks extracted"
  echo "crossing runs of $(git -C "$root" rev-parse --short HEAD 2>/dev/null || echo unknown) (transistors, $drawn)"
  for job in "${jobs[@]}"; do
    set -- $job
    dir=$out/$1/$2
    code=$(cat "$dir/status" 2>/dev/null || echo missing)
    echo "== $1 $2: exit $code"
    grep -E '^[a-z_0-9]+ += +[-+0-9.eE]+( [a-z ]+)?$' "$dir/bench.log" || echo "(no figure)"
    [ "$code" = 0 ] || { status=1; tail -n 5 "$dir/bench.log"; }
  done
} > "$out/summary.txt"
cat "$out/summary.txt"
exit $status
