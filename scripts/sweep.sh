#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# sweep.sh -- ten transistor loop cycles at every N and post-divide
# ------------------------------------------------------------------------------
# usage: sweep.sh CORNER OUTDIR "N..." "P..."
# Four runs at a time; each starts up to two ngspice runs of one thread. The
# figures and exit status of every run go to OUTDIR/summary.txt, and a failed
# run makes the script exit non-zero.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:?corner}
out=${2:?output folder}
divides=${3:-10 11 12 13 14 15 16 17 18 19 20}
post_divides=${4:-1 2 4}
mkdir -p "$out"
out=$(cd "$out" && pwd)

jobs=()
for n in $divides; do
  for p in $post_divides; do
    jobs+=("$n $p")
  done
done

run_one() {
  local n=$1 p=$2 root=$3 corner=$4 out=$5
  local dir=$out/n${n}_p${p}
  mkdir -p "$dir"
  "$root/scripts/run_bench.sh" "$root/build/cmake/scuclk_loop" "$corner" "$dir" cycles "$n" "$p" \
    > "$dir/bench.log" 2>&1
  echo $? > "$dir/status"
}
export -f run_one

printf '%s\n' "${jobs[@]}" | xargs -P 4 -L 1 bash -c 'run_one "$0" "$1" "'"$root"'" "'"$corner"'" "'"$out"'"'

status=0
{
  echo "ten transistor cycles at $corner (extracted ring, bias, buffers), commit $(git -C "$root" rev-parse --short HEAD 2>/dev/null || echo unknown)"
  printf '%4s %2s %5s %6s %6s %9s %9s %8s %8s %8s\n' N P exit ring_lo ring_hi out_edges expected lead_mv lag_mv power_mw
  for job in "${jobs[@]}"; do
    set -- $job
    log=$out/n${1}_p${2}/bench.log
    code=$(cat "$out/n${1}_p${2}/status" 2>/dev/null || echo missing)
    get() { sed -n "s/^$1 = \(.*\)$/\1/p" "$log" | tail -n 1; }
    printf '%4s %2s %5s %6s %6s %9s %9s %8s %8s %8s\n' "$1" "$2" "$code" \
      "$(get cycles_count_min)" "$(get cycles_count_max)" "$(get cycles_output_edges)" \
      "$(get cycles_output_expected)" "$(get lead_c1_mv)" "$(get lag_c1_mv)" "$(get power_mw)"
    [ "$code" = 0 ] || status=1
  done
} > "$out/summary.txt"
cat "$out/summary.txt"
exit $status
