# Timing of representative decks

These figures come from run `timing-issue2` of `imtide bench timing` on 2026-12-19 at 22:16 UTC, with ngspice-45 at the tt corner (0.7 V, 25 C). The bench writes the same tables to `build/reports/timing-issue2/timing.md`. You can repeat the run from the project root:

```
build/cmake/bin/imtide bench timing --run <name>
```

The bench renders one deck of each kind with one point. It runs each deck alone on one worker, with `set num_threads=1` and no cache. Wall time is taken with a steady clock around `spice::run`, so it includes the ngspice start, the model load and the operating point. CPU time is that of the finished ngspice processes over the same span. The time point count is printed by the deck itself (`length(time)`). The start runs that give the ladders their terms (BUFx4 and INVx1, DC, arc and pin decks) run first and are not timed.

The machine has 8 cores. Other work kept its load average at 12.1 to 12.3 for the whole run, so the figures are those of a busy machine.

## Decks

Every transient used a 20 ps input slew. The ladders are built as the noise bench builds them, on M7 of `tests/cases/stacks/asap7_kit.toml`. The stop time is three analytical peak times plus the edge, and the largest step is a twentieth of the input slew. The terms from the BUFx4 start runs were R_th 1181 ohm, t_r 9.12 ps, t0 18.94 ps and R_d 535 ohm, with C_f 0.614 fF for the INVx1 pin and an unloaded output slew of 7.30 ps.

| Deck kind | Cell or net | Segments | Time points | Stop time (ps) | Largest step (ps) | Wall (s) | Wall per 1000 points (s) | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|
| INVx1 arc | INVx1_ASAP7_75t_R A to Y rise, 5 fF | - | 449 | 435.0 | 1.000 | 0.129 | 0.288 | 0.071 |
| 16-device cell arc | AOI22x1_ASAP7_75t_R A1 to Y rise, 5 fF (A2=1 B1=0 B2=0) | - | 449 | 435.0 | 1.000 | 0.300 | 0.669 | 0.260 |
| coupled ladder | BUFx4 to INVx1, M7 100 um, rise | 20 | 158 | 139.1 | 1.000 | 0.515 | 3.260 | 0.338 |
| coupled ladder | BUFx4 to INVx1, M7 2000 um, rise | 46 | 3392 | 3377.9 | 1.000 | 3.448 | 1.017 | 3.332 |
| linear ladder | R_th 1181 ohm, R_d 535 ohm, C_f 0.614 fF, M7 2000 um | 46 | 3312 | 3297.9 | 1.000 | 0.561 | 0.169 | 0.510 |
| coupled ladder, output-slew step | BUFx4 to INVx1, M7 2000 um, rise | 46 | 9275 | 3377.9 | 0.365 | 9.429 | 1.017 | 8.607 |
| INVx1 operating point only | INVx1_ASAP7_75t_R A to Y rise, 5 fF | - | - | - | - | 0.067 | - | 0.028 |

The last row is the INVx1 arc deck with its transient replaced by an operating point. It shows the fixed cost of one ngspice process with the model loaded.

## Largest step on the 2000 um ladder

The noise bench takes a twentieth of the input slew (1 ps) as its largest step. The same BUFx4 point was run again with a twentieth of the driver's unloaded output slew (0.365 ps). Peak time is measured from the 50 % crossing of the aggressor driver's input.

| Largest step | Step (ps) | Time points | Wall (s) | Peak (mV) | Peak time (ps) |
|---|---|---|---|---|---|
| input slew / 20 | 1.000 | 3392 | 3.448 | 256.99 | 975.00 |
| unloaded output slew / 20 | 0.365 | 9275 | 9.429 | 256.99 | 974.75 |

The finer step costs 2.7 times as long and moves the peak by less than 0.01 mV and the peak time by 0.25 ps, well inside the 15 mV and 2 ps bounds. On this point the input-slew rule holds.

## Estimate for the noise sample

The bench also prices every ladder point of `tests/cases/noise_sample.toml` at tt (INVx1 and BUFx4 drivers, M4 and M7, 8 lengths, both edges). These points were not run. Their stop times come from the same rule and the start terms of this run, their time points are the stop time over the largest step, and their cost is the line through the two coupled-ladder rows (0.372 s per point plus 0.907 ms per time point).

| Driver | Layer | Points | Time points | Longest stop time (ps) | One-core seconds |
|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | M4 | 16 | 28530 | 6373.0 | 31.8 |
| INVx1_ASAP7_75t_R | M7 | 16 | 18754 | 4013.5 | 23.0 |
| BUFx4_ASAP7_75t_R | M4 | 16 | 25565 | 5706.2 | 29.1 |
| BUFx4_ASAP7_75t_R | M7 | 16 | 15880 | 3377.9 | 20.4 |
| all | | 64 | 88729 | | 104.3 |

## What this means for the CI budget

A coupled ladder with cells costs about 1 ms per time point on one core, and its time points are set by the stop time, which grows with the line's length. A 100 um point takes 0.5 s and a 2000 um point 3.4 s. The linear ladder with the same 46 segments costs a sixth as much per time point, so the cells set the cost and the segment count hardly does. The noise stage of "Budgets" allows 4 minutes on two cores for about 480 points, which is 1 core-second a point. The estimate above averages 1.6 s a point at tt (104 s for 64 points). If ss and ff cost as much as tt, the two-cell sample of 192 points needs about 5 core-minutes, or 2.6 minutes on two cores. The five-cell sample of 480 points needs about 13 core-minutes, or 6.5 minutes on two cores, which is 2.5 minutes over its line and comes out of the 17-minute margin. The cell arcs are also slower than the figures in "Budgets": the INVx1 arc took 0.13 s for 449 time points, of which 0.07 s is the process start and operating point alone, and the AOI22x1 arc took 0.30 s. The 10 minutes of the Liberty stage should therefore be checked against its own grid before the CI sample is fixed.

## What was run and what was not

Run: the seven decks in the first table, once each, at tt, on the rising edge, on M7, with BUFx4 drivers and INVx1 receivers for the ladders, on a machine with a load average of about 12 on 8 cores. Not run: the ss and ff corners, the falling edge, M4, lengths other than 100 and 2000 um, INVx1 as a ladder driver, the other cells of the CI sample (INVx2, NAND2x1, XOR2x1), the crosstalk stages and the paths. Each deck ran once, so the spread between repeats is not known, and the short decks are the most exposed to the machine's load. In the noise bench, points of one topology share an ngspice process, so the estimate, which starts a process for every point, counts the fixed cost more often than the bench pays it.
