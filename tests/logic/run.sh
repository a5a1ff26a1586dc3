#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh -- logic bench: Icarus reset test and the self-checking loop bench
# ------------------------------------------------------------------------------
set -u -o pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
bench="$root/build/cmake/scuclk_logic"

fail() {
  echo "logic bench: $*" >&2
  exit 1
}

# Figure from a log, or nothing when the line is missing or not a number
figure() {
  sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1
}

# ==============================================================================
# Tools and work folder
# ==============================================================================
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done

work="${SIGNOFF_DIR:-}"
if [ -z "$work" ]; then
  work="$(mktemp -d)" || fail "no temporary folder"
  trap 'rm -rf "$work"' EXIT
fi
mkdir -p "$work" || fail "cannot make $work"

shopt -s nullglob
sources=("$root"/rtl/*.sv)
[ ${#sources[@]} -gt 0 ] || fail "no RTL under $root/rtl"

# ==============================================================================
# Reset test
# ==============================================================================
iverilog -g2012 -o "$work/reset.vvp" -s reset_tb "${sources[@]}" \
    "$root/tests/logic/reset_tb.sv" > "$work/reset_compile.log" 2>&1 \
  || { cat "$work/reset_compile.log" >&2; fail "reset test does not compile"; }

vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1 \
  || { cat "$work/reset.log" >&2; fail "reset test did not run to its end"; }
grep '^unknown output bit' "$work/reset.log" || true

unknown="$(figure unknown_outputs "$work/reset.log")"
[ -n "$unknown" ] || { cat "$work/reset.log" >&2; fail "reset test printed no unknown_outputs"; }
echo "unknown_outputs = $unknown"

# ==============================================================================
# Directed cases around a behavioural ring
# ==============================================================================
iverilog -g2012 -o "$work/sequence.vvp" -s sequence_tb "${sources[@]}" \
    "$root/tests/logic/sequence_tb.sv" > "$work/sequence_compile.log" 2>&1 \
  || { cat "$work/sequence_compile.log" >&2; fail "directed cases do not compile"; }

vvp -n "$work/sequence.vvp" > "$work/sequence.log" 2>&1 \
  || { cat "$work/sequence.log" >&2; fail "directed cases did not run to their end"; }
grep -v -e '^directed_failures = ' -e '\$finish called' "$work/sequence.log" || true

directed="$(figure directed_failures "$work/sequence.log")"
[ -n "$directed" ] || { cat "$work/sequence.log" >&2; fail "directed cases printed no directed_failures"; }
echo "directed_failures = $directed"

# ==============================================================================
# Pump code and window check over every pair of counts
# ==============================================================================
iverilog -g2012 -o "$work/gain_code.vvp" -s gain_code_tb "$root/rtl/scuclk_gain_code.sv" \
    "$root/tests/logic/gain_code_tb.sv" > "$work/gain_code_compile.log" 2>&1 \
  || { cat "$work/gain_code_compile.log" >&2; fail "gain code test does not compile"; }

vvp -n "$work/gain_code.vvp" > "$work/gain_code.log" 2>&1 \
  || { cat "$work/gain_code.log" >&2; fail "gain code test did not run to its end"; }
grep '^delta ' "$work/gain_code.log"

mismatches="$(figure gain_code_mismatches "$work/gain_code.log")"
[ -n "$mismatches" ] || { cat "$work/gain_code.log" >&2; fail "gain code test printed no gain_code_mismatches"; }
echo "gain_code_mismatches = $mismatches"

# ==============================================================================
# Self-checking bench around the loop model
# ==============================================================================
[ -x "$bench" ] || fail "$bench is not built (cmake --build build/cmake --target scuclk_logic)"

(cd "$work" && "$bench") > "$work/bench.log" 2>&1
status=$?
grep -v '^failures = ' "$work/bench.log"
[ $status -eq 0 ] || fail "scuclk_logic exited with status $status"
bench_failures="$(figure failures "$work/bench.log")"
[ -n "$bench_failures" ] || { cat "$work/bench.log" >&2; fail "scuclk_logic printed no failures figure"; }

# The logic_bench row reads this one figure, so the directed cases and the
# gain code's mismatches are counted in it with the loop bench's own.
echo "failures = $((bench_failures + directed + mismatches))"

# ==============================================================================
# Processor time
# ==============================================================================
# Two lines of user and system time: this shell's, then its tools' together.
echo "processor time of the logic bench and its tools:"
times
