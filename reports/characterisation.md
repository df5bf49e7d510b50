# Characterisation of the CI sample

Imtide characterised the five driver cells of the CI sample (INVx1, INVx2,
BUFx4, NAND2x1 and XOR2x1 in the R flavour) at tt, ss and ff from its own
ngspice runs and wrote one Liberty file per corner. The method is in
`doc/characterisation.md`. Each corner has 9 input transitions by 11 loads,
the centre of every grid cell as a check point, 9 arcs with both output edges,
and the DC sweeps of each arc's channel-connected blocks, the capacitance of
each forced internal node, leakage states and pin capacitances: 3,708 ngspice
points.
The whole library of 21 cells is in `reports/liberty_full.md`.

## Accuracy

The table below was written by `tools/liberty_report` from the sign-off run
of `make test` on 2026-12-21 (`build/signoff/imtide/report.json`, runs
`char-ci-tt`, `char-ci-ss` and `char-ci-ff`, on the grid with 17.28 fF),
whose last line was `SIGNOFF PASS`. The worst error is that of the sign-off's
own ngspice runs against the written tables, at grid points, between them and
at sharp bends. A default arc is held to the largest of its side states.
The median is taken over every delay and slew entry that the kit's shipped
tables of the same corner also hold.

| Cell | Corner | Worst against ngspice | Share of 5 % or 2 ps | Where | Median against the kit |
|---|---|---|---|---|---|
| BUFx4_ASAP7_75t_R | ff | -0.21 ps (-1.40 %) | 0.10 | slew/A-Y/fall | 1.97 % |
| BUFx4_ASAP7_75t_R | ss | -0.35 ps (-0.64 %) | 0.13 | slew/A-Y/rise | 4.01 % |
| BUFx4_ASAP7_75t_R | tt | -0.24 ps (-0.81 %) | 0.12 | slew/A-Y/rise/between | 2.82 % |
| INVx1_ASAP7_75t_R | ff | -0.38 ps (-0.84 %) | 0.17 | slew/A-Y/rise | 2.32 % |
| INVx1_ASAP7_75t_R | ss | -3.04 ps (-0.44 %) | 0.09 | delay/A-Y/rise | 3.57 % |
| INVx1_ASAP7_75t_R | tt | -0.58 ps (-0.73 %) | 0.15 | slew/A-Y/rise/between | 2.73 % |
| INVx2_ASAP7_75t_R | ff | -2.24 ps (-1.78 %) | 0.36 | delay/A-Y/rise/between | 2.33 % |
| INVx2_ASAP7_75t_R | ss | -5.33 ps (-0.36 %) | 0.07 | slew/A-Y/fall/between | 3.57 % |
| INVx2_ASAP7_75t_R | tt | -0.68 ps (-2.23 %) | 0.34 | slew/A-Y/rise/between | 2.71 % |
| NAND2x1_ASAP7_75t_R | ff | -2.04 ps (-1.38 %) | 0.28 | delay/B-Y/fall/between | 2.48 % |
| NAND2x1_ASAP7_75t_R | ss | -2.53 ps (-2.01 %) | 0.40 | slew/B-Y@A/rise/between | 3.58 % |
| NAND2x1_ASAP7_75t_R | tt | -1.15 ps (-0.91 %) | 0.18 | slew/A-Y/fall/between | 2.80 % |
| XOR2x1_ASAP7_75t_R | ff | -1.12 ps (-1.15 %) | 0.23 | slew/B-Y@A/fall | 1.77 % |
| XOR2x1_ASAP7_75t_R | ss | -1.33 ps (-1.80 %) | 0.36 | slew/B-Y@A/rise/between | 3.84 % |
| XOR2x1_ASAP7_75t_R | tt | -0.36 ps (-1.52 %) | 0.18 | delay/A-Y@B/fall/between | 2.63 % |

kit_median_error_ff_plain_pct = 2.00
kit_median_error_ss_plain_pct = 3.74
kit_median_error_tt_plain_pct = 2.70

Every cell of the sample was written at every corner. The sign-off's
`liberty`, `logic`, `arcs` (396 items) and `reference` checks passed. Its
`arcs` check compares pin capacitance, leakage and energy only within a
factor of 1.35 and does not simulate the noise groups. The unit tests listed
in the guide hold those figures to second ngspice runs: INVx1 at tt for pin
capacitance, leakage and energy, one arc with a side pin of every kind for
energy, BUFx4 and INVx1 at tt for energy at 92.16 fF, and one arc of every
kind for each block's `dc_current`.

## Performance

Both runs characterised the sample at tt with the cache off (`--no-cache`),
on a machine with 8 cores and no other simulation or build running, on the
grid of 11 loads with 3,708 points.

| Run | Workers | Wall time | ngspice CPU | Wall over ngspice CPU | Points per core-second |
|---|---|---|---|---|---|
| `char-perf-j1` | 1 | 416.4 s | 407.3 s | 1.022 | 8.9 |
| `char-perf-j8` | 8 | 83.4 s | 537.3 s | 0.155 (1.24 with the wall time counted on all 8 cores) | 5.6 |

With one worker, 2.2 % of the time is spent outside ngspice: rendering, the
control loop's own start, parsing and the checks. With eight, the DC decks of
the first phase and the 18 arc decks of the second do not split evenly among
the workers, and ngspice fills 81 % of the core time. The same points took
32 % more ngspice CPU with eight workers than with one. No point stopped with
"Timestep too small" in either run. A point costs 110 ms of ngspice CPU on
average with one worker.
