#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# lint.sh -- Verilator lint and Yosys mapping of the controller
# ------------------------------------------------------------------------------
set -u -o pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="$(mktemp -d)" || exit 1
trap 'rm -rf "$work"' EXIT

fail() {
  echo "lint: $*" >&2
  exit 1
}

for tool in verilator yosys; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done

# ==============================================================================
# Verilator, every warning on
# ==============================================================================
verilator --lint-only -Wall --top-module scuclk_ctrl "$root"/rtl/*.sv > "$work/verilator.log" 2>&1 \
  || { cat "$work/verilator.log"; fail "verilator warnings"; }
echo "verilator: clean"

# ==============================================================================
# Yosys generic mapping; any latch fails
# ==============================================================================
TMPDIR=/tmp yosys -p "read_slang $root/rtl/*.sv --top scuclk_ctrl; synth -top scuclk_ctrl; \
    select -assert-none t:\$dlatch t:\$_DLATCH_* t:\$adlatch t:\$dlatchsr; stat" \
    > "$work/yosys.log" 2>&1 \
  || { tail -n 40 "$work/yosys.log"; fail "yosys failed or found a latch"; }
grep -q 'Found and reported 0 problems' "$work/yosys.log" || { grep -A20 'CHECK pass' "$work/yosys.log"; fail "yosys check reported problems"; }

# Figures from the last statistics block
flops="$(awk '/Printing statistics/ {n = 0} /\$_(S?DFF|DFFE)/ {n += $1} END {print n + 0}' "$work/yosys.log")"
cells="$(awk '/Printing statistics/ {c = 0} / cells$/ && !c {c = $1} END {print c + 0}' "$work/yosys.log")"
echo "yosys: no latch, $cells cells, $flops flip-flops"
