#!/usr/bin/env bash
# Tests of tools/liberty_full_report
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"
cases=tests/cases/liberty_full_report
out=build/tests/liberty_full_report
rm -rf "$out"
mkdir -p "$out"
failed=0
tool=liberty_full_report
source tests/tools/expect.sh

# Run the report on one folder of inputs, later options winning
report() {
  local folder=$1
  shift
  tools/liberty_full_report --signoff "$folder/signoff" \
    --runs "$folder/runs/char-full-tt" "$folder/runs/char-full-ss" "$folder/runs/char-full-ff" \
    --plots "$out/plots-$(basename "$folder")" "$@"
}

expect_failure() {
  local name=$1 folder=$2 pattern=$3
  shift 3
  echo "liberty_full_report test $name: running"
  if report "$folder" "$@" > "$out/$name.md" 2> "$out/$name.log"; then
    echo "liberty_full_report test $name: WRONG, it passed"
    failed=$((failed + 1))
  elif [ -s "$out/$name.md" ]; then
    echo "liberty_full_report test $name: WRONG, it failed but printed a report"
    failed=$((failed + 1))
  else
    expect_text "$name" "$pattern" "$out/$name.log"
  fi
}

# Copy the good inputs into a folder of their own to be spoilt
variant() {
  rm -rf "$out/$1"
  cp -r "$cases/good" "$out/$1"
  echo "$out/$1"
}

# Run the good case
echo "liberty_full_report test good: running"
report "$cases/good" > "$out/good.md" 2> "$out/good.log" || {
  echo "liberty_full_report test good: WRONG, it failed"
  sed 's/^/    /' "$out/good.log"
  failed=$((failed + 1))
}
plots=$out/plots-good

# Status of cells, with the miss of the left-out one
expect_line status_judged "| INVx1_ASAP7_75t_R | written, judged | written, not judged | written, not judged |" "$out/good.md"
expect_line status_only_judged "| NAND2x1_ASAP7_75t_R | not characterised, judged | written, not judged | written, not judged |" "$out/good.md"
expect_line status_left_out "| MAJx2_ASAP7_75t_SL | left out, not judged | written, not judged | written, not judged |" "$out/good.md"
expect_line left_out_miss "| MAJx2_ASAP7_75t_SL | tt | MAJx2_ASAP7_75t_SL from A rise misses between grid points by up to 1.30 times 5 % or 2 ps |" "$out/good.md"

# Worst delay and slew by share, each in the other order: the delay of 0.40
# comes before that of 1.00, and the slew of 1.00 (+5 %) before that of 0.25
# (+25 %). Medians by hand: INVx1 R tt of 3, 1, 10, 5 % is 4 %, NAND2x1 R tt
# of 0 and 18 % is 9 %, INVx1 L ss of 2, 3, 1 % is 2 %.
expect_line worst_in_both_orders "| INVx1 | R | tt | -3.00 ps (-5.00 %) | 1.00 | delay/A-Y/fall | +4.00 ps (+5.00 %) | 1.00 | slew/A-Y/rise | 4.00 % |" "$out/good.md"
expect_line worst_of_l_flavour "| INVx1 | L | ss | +1.00 ps (+1.00 %) | 0.20 | delay/A-Y/rise | -1.50 ps (-7.50 %) | 0.75 | slew/A-Y/rise | 2.00 % |" "$out/good.md"

# A default arc held to its largest side state: 41 ps against 52 ps, not the
# nearer 40 ps, so -11 ps is 4.23 times the 2.6 ps bound
expect_line default_arc_largest "| NAND2x1 | R | tt | -11.00 ps (-21.15 %) | 4.23 | delay/B-Y/fall | +1.00 ps (+3.33 %) | 0.50 | slew/B-Y@A/fall | 9.00 % |" "$out/good.md"
expect_line not_judged_row "| INVx2 | R | tt | not judged |  |  | not judged |  |  | no rows |" "$out/good.md"
expect_line kit_figure "| ss | 2.00 % |" "$out/good.md"

# Performance by hand: 2964 / (36.4 x 8) = 10.18, 36.4 / 229.5 = 0.159 and
# 291.2 / 229.5 = 1.27. The whole library sums 6964 points, 106.4 s wall,
# 649.5 s CPU and 291.2 + 400 + 80 = 771.2 core-seconds (ff has 4 workers),
# so 9.03, 0.164 and 1.19.
expect_line performance_tt "| tt | 8 | 36.4 s | 229.5 s | 2964 | 0 | 3 | 12 | 0 | 10.18 | 0.159 | 1.27 |" "$out/good.md"
expect_line performance_ff "| ff | 4 | 20.0 s | 120.0 s | 1000 | 1 | 1 | 6 | 0 | 12.50 | 0.167 | 0.67 |" "$out/good.md"
expect_line performance_whole "| whole library | 8, 8, 4 | 106.4 s | 649.5 s | 6964 | 1 | 4 | 32 | 2 | 9.03 | 0.164 | 1.19 |" "$out/good.md"

# Histogram bins by hand. The ngspice errors run from -7.5 % to +25 %, so the
# range is -8 % to the clip at 20 %, and +25 % (slew 2.5 ps against 2.0 ps) is
# counted in the last bin. +2 % lies on an edge and goes in the bin above it,
# 2 to 3 %. The kit errors run from -5 % to +30 %: +3 % goes in 3 to 4 %, and
# +30 % in the last bin.
expect_line ngspice_r_on_edge "2,3,1" "$plots/ngspice_flavour_R.csv"
expect_line ngspice_r_below_edge "1,2,0" "$plots/ngspice_flavour_R.csv"
expect_line ngspice_r_clipped "19,20,1" "$plots/ngspice_flavour_R.csv"
expect_line ngspice_r_lowest "-5,-4,1" "$plots/ngspice_flavour_R.csv"
expect_line ngspice_r_near_zero "-1,0,1" "$plots/ngspice_flavour_R.csv"
expect_line ngspice_ss_first_bin "-8,-7,1" "$plots/ngspice_corner_ss.csv"
expect_text ngspice_r_says_clipped "values at or above 20 % in the last bin (1 of them)" "$plots/ngspice_flavour_R.csv"
expect_line kit_tt_on_edge "3,4,1" "$plots/kit_corner_tt.csv"
expect_line kit_tt_below_edge "2,3,0" "$plots/kit_corner_tt.csv"
expect_line kit_tt_zero "0,1,1" "$plots/kit_corner_tt.csv"
expect_line kit_tt_first_bin "-5,-4,1" "$plots/kit_corner_tt.csv"
expect_line kit_ff_clipped "19,20,1" "$plots/kit_corner_ff.csv"
expect_line kit_ff_low "-4,-3,1" "$plots/kit_corner_ff.csv"
expect_line kit_l_rows "1,2,1" "$plots/kit_flavour_L.csv"
expect_line csv_first_line "# Generated by tools/liberty_full_report from $cases/good/signoff and $cases/good/runs/char-full-tt, $cases/good/runs/char-full-ss, $cases/good/runs/char-full-ff" <(head -n 1 "$plots/kit_flavour_SL.csv")
expect_line script_first_line "# Generated by tools/liberty_full_report" <(head -n 1 "$plots/ngspice_corner_ff.gp")

# Every image written as a PNG
pngs=0
for image in "$plots"/*.png; do
  [ "$(head -c 4 "$image" | tail -c 3)" = PNG ] && pngs=$((pngs + 1))
done
if [ "$pngs" -eq 12 ]; then
  echo "liberty_full_report test png_written: ok"
else
  echo "liberty_full_report test png_written: WRONG, $pngs PNG files, not 12"
  failed=$((failed + 1))
fi

# Links to the histograms from a report in another folder
expect_line image_link_plain "![Liberty against the sign-off's ngspice, flavour R at tt, ss, ff](ngspice_flavour_R.png)" "$out/good.md"
echo "liberty_full_report test links: running"
if report "$cases/good" --links liberty_full/ > "$out/links.md" 2> "$out/links.log"; then
  expect_line image_link_prefixed "![Liberty against the sign-off's ngspice, flavour R at tt, ss, ff](liberty_full/ngspice_flavour_R.png)" "$out/links.md"
  expect_line csv_link_prefixed "| [kit_corner_ss](liberty_full/kit_corner_ss.csv) | 3 | -5 % to 20 % | 0 | 0 |" "$out/links.md"
else
  echo "liberty_full_report test links: WRONG, it failed"
  failed=$((failed + 1))
fi

# Missing and garbled sign-off inputs
expect_failure missing_signoff "$cases/good" "report.json is missing" --signoff "$cases/absent"
folder=$(variant garbled_report)
cp "$cases/garbled.json" "$folder/signoff/report.json"
expect_failure garbled_report "$folder" "report.json does not read"
folder=$(variant missing_reference)
rm "$folder/signoff/models/reference.ss.csv"
expect_failure missing_reference "$folder" "reference.ss.csv is missing"
folder=$(variant garbled_reference)
cp "$cases/garbled.csv" "$folder/signoff/models/reference.ss.csv"
expect_failure garbled_reference "$folder" "reference.ss.csv line 2 does not read"
folder=$(variant no_table_value)
sed -i 's|"name": "INVx1_ASAP7_75t_L/ss/delay/A-Y/rise", "table_ps": 101.0,|"name": "INVx1_ASAP7_75t_L/ss/delay/A-Y/rise",|' "$folder/signoff/report.json"
expect_failure no_table_value "$folder" "arcs item INVx1_ASAP7_75t_L/ss/delay/A-Y/rise has no table_ps or ngspice_ps"
folder=$(variant signoff_without_ff)
sed -i '/\/ff\//d' "$folder/signoff/report.json"
expect_failure signoff_without_ff "$folder" "has no arcs items at ff"
folder=$(variant no_kit_figure)
sed -i 's/"kit_median_error_ss_plain_pct": 2.0, //' "$folder/signoff/report.json"
expect_failure no_kit_figure "$folder" "has no figure kit_median_error_ss_plain_pct"

# Missing and garbled characterisation inputs
expect_failure missing_run_folder "$cases/good" "run folder $cases/absent is missing" \
  --runs "$cases/good/runs/char-full-tt" "$cases/good/runs/char-full-ss" "$cases/absent"
expect_failure missing_corner "$cases/good" "no run folder at corner ff" \
  --runs "$cases/good/runs/char-full-tt" "$cases/good/runs/char-full-ss"
folder=$(variant missing_data)
rm "$folder/runs/char-full-tt/characterisation_tt.json"
expect_failure missing_data "$folder" "holds 0 characterisation_CORNER.json files"
folder=$(variant garbled_data)
cp "$cases/garbled.json" "$folder/runs/char-full-ss/characterisation_ss.json"
expect_failure garbled_data "$folder" "characterisation_ss.json does not read"
folder=$(variant missing_figures)
rm "$folder/runs/char-full-ff/figures_ff.txt"
expect_failure missing_figures "$folder" "figures_ff.txt is missing"
folder=$(variant garbled_figures)
cp "$cases/figures_garbled.txt" "$folder/runs/char-full-tt/figures_tt.txt"
expect_failure garbled_figures "$folder" "figures_tt.txt line 7 does not read as name = value"
folder=$(variant figure_absent)
sed -i '/^characterise_workers/d' "$folder/runs/char-full-ss/figures_ss.txt"
expect_failure figure_absent "$folder" "figures_ss.txt has no characterise_workers"
folder=$(variant bad_cell_name)
sed -i 's/INVx2_ASAP7_75t_L/INVx2_nokit_L/' "$folder/runs/char-full-ss/characterisation_ss.json"
expect_failure bad_cell_name "$folder" "cell name 'INVx2_nokit_L' does not parse into kind and flavour"

# A cell of the 21 dropped from every corner's data and not in the sign-off
folder=$(variant absent_cell)
for corner in tt ss ff; do
  sed -i '/"XOR2x1_ASAP7_75t_L"/d' "$folder/runs/char-full-$corner/characterisation_$corner.json"
done
expect_failure absent_cell "$folder" "XOR2x1_ASAP7_75t_L at tt is in neither"

# gnuplot absent, failing, or writing no image
expect_failure gnuplot_absent "$cases/good" "is not found" --gnuplot "$cases/absent_gnuplot"
expect_failure gnuplot_fails "$cases/good" "false failed listing its terminals" --gnuplot false
expect_failure gnuplot_no_image "$cases/good" "gnuplot did not write" --gnuplot "$cases/silent_gnuplot"

echo "liberty_full_report: $failed wrong"
exit $((failed > 0))
