#!/usr/bin/env bash
# Tests of tools/liberty_report
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"
cases=tests/cases/liberty_report
out=build/tests/liberty_report
rm -rf "$out"
mkdir -p "$out"
failed=0
tool=liberty_report
source tests/tools/expect.sh

expect_failure() {
  local name=$1 folder=$2 pattern=$3
  if tools/liberty_report "$folder" > "$out/$name.log" 2>&1; then
    echo "liberty_report test $name: WRONG, it passed"
    failed=$((failed + 1))
  else
    expect_text "$name" "$pattern" "$out/$name.log"
  fi
}

# Worst of each cell, the larger share winning whichever comes first, and a
# default arc held to its largest side state (50.5 ps, not 40 ps)
tools/liberty_report $cases/good > "$out/good.md" || { echo "liberty_report test good: WRONG, it failed"; failed=$((failed + 1)); }
expect_text cell_a_worst_is_the_slew "| CELLA | tt | -1.00 ps (-9.09 %) | 0.50 | slew/A-Y/rise | 5.00 % |" "$out/good.md"
expect_text cell_b_worst_is_the_slew "| CELLB | tt | +10.00 ps (+5.26 %) | 1.05 | slew/A-Y/fall | 10.00 % |" "$out/good.md"
expect_text kit_figure "kit_median_error_tt_plain_pct = 4.00" "$out/good.md"

# Missing and garbled inputs
expect_failure missing_folder "$cases/absent" "report.json is missing"
expect_failure no_arcs "$cases/no_arcs" "no arcs or reference check"
expect_failure no_reference_csv "$cases/no_reference" "reference.tt.csv is missing"
cp "$cases/garbled.json" "$out/report.json"
expect_failure garbled "$out" "does not read"

echo "liberty_report: $failed wrong"
exit $((failed > 0))
