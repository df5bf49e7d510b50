# Timing of representative decks

These figures come from run `timing-issue8` of `imtide bench timing` on 2026-12-20 at 03:26 UTC (the time the bench printed), with ngspice-45 at the tt corner (0.7 V, 25 C). The bench writes the same tables to `build/reports/timing-issue8/timing.md`. You can repeat the run from the project root:

```
build/cmake/bin/imtide bench timing --run <name>
```

The bench renders one deck of each kind with one point. It runs each deck alone on one worker, with `set num_threads=1` and no cache. Wall time is taken with a steady clock around `spice::run`, so it includes the ngspice start, the model load and the operating point. CPU time is that of the finished ngspice processes over the same span. The time point count is printed by the deck itself (`length(time)`). The start runs that give the ladders their terms (DC, arc and pin decks of every cell that the bench or its estimate needs) run first and are not timed.

The machine has 8 cores. Other ngspice work shared it, and `uptime` gave a load average of 6.07 at 03:25:40 UTC before the run and 5.52 at 03:26:53 UTC after it. The bench read 6.25 at the start of the timed decks and 5.52 at their end.

## Decks

Every transient used a 20 ps input slew. The ladders are built as the noise bench builds them, on M7 of `tests/cases/stacks/asap7_kit.toml`, and they take their stop time and largest step from the same function. A ladder point stops twice the driver's unloaded delay plus the aggressor's Elmore delay after the input ramp ends, plus the line edge. The input ramp starts at 10 ps and lasts the input slew over 0.8 (25 ps). The Elmore delay runs from R_th to the far end, with the coupling capacitance taken to ground and C_f at the far end. The line edge is the smaller of the input slew and the driver's unloaded output slew, and it also sets the segment count. The largest step is a twentieth of the input slew. Nothing in the bound comes from the Pade fit. The linear ladder takes the bound of the 2000 um coupled ladder, so those two rows differ in their cells only.

The terms from the BUFx4 start runs were R_th 1181 ohm, t_r 9.12 ps, t0 18.94 ps and R_d 535 ohm, with C_f 0.614 fF for the INVx1 pin and an unloaded output slew of 7.30 ps.

| Deck kind | Cell or net | Segments | Time points | Stop time (ps) | Largest step (ps) | Wall (s) | Wall per 1000 points (s) | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|
| INVx1 arc | INVx1_ASAP7_75t_R A to Y rise, 5 fF | - | 449 | 435.0 | 1.000 | 0.060 | 0.134 | 0.052 |
| 16-device cell arc | AOI22x1_ASAP7_75t_R A1 to Y rise, 5 fF (A2=1 B1=0 B2=0) | - | 449 | 435.0 | 1.000 | 0.169 | 0.377 | 0.161 |
| coupled ladder | BUFx4 to INVx1, M7 100 um, rise | 20 | 133 | 118.5 | 1.000 | 0.116 | 0.876 | 0.104 |
| coupled ladder | BUFx4 to INVx1, M7 2000 um, rise | 46 | 4022 | 4008.1 | 1.000 | 1.980 | 0.492 | 1.963 |
| linear ladder | R_th 1181 ohm, R_d 535 ohm, C_f 0.614 fF, M7 2000 um | 46 | 4022 | 4008.1 | 1.000 | 0.407 | 0.101 | 0.397 |
| coupled ladder, output-slew step | BUFx4 to INVx1, M7 2000 um, rise | 46 | 11002 | 4008.1 | 0.365 | 6.287 | 0.571 | 6.258 |
| INVx1 operating point only | INVx1_ASAP7_75t_R A to Y rise, 5 fF | - | - | - | - | 1.349 | - | 0.024 |

The last row is the INVx1 arc deck with its transient replaced by an operating point, to show the fixed cost of one ngspice process with the model loaded. Its wall time is not that cost. The bench printed "waiting for another run" for this deck, and 1.349 s of wall time against 0.024 s of CPU shows that the wait fell inside the timed span. The bench waits for other runs before it starts the clock, but it lets go of the lock before `spice::run` takes it again, and another process can take it in between. The CPU time of 0.024 s is the better figure for the fixed cost.

## Largest step on the 2000 um ladder

The noise bench takes a twentieth of the input slew (1 ps) as its largest step. The same BUFx4 point was run again with a twentieth of the driver's unloaded output slew (0.365 ps). Peak time is measured from the 50 % crossing of the aggressor driver's input.

| Largest step | Step (ps) | Time points | Wall (s) | Peak (mV) | Peak time (ps) |
|---|---|---|---|---|---|
| input slew / 20 | 1.000 | 4022 | 1.980 | 256.99 | 975.00 |
| unloaded output slew / 20 | 0.365 | 11002 | 6.287 | 256.99 | 974.75 |

The finer step gives 2.7 times as many time points and costs 3.2 times as long. It moves the peak by less than 0.01 mV and the peak time by 0.25 ps, well inside the 15 mV bound and the 2 ps floor of the time bound. On this point the input-slew rule holds. The peak sits near 975 ps and the stop time at 4008 ps, so the bound leaves room after the peak.

## Estimate for the noise sample

The bench also priced every single-driver ladder point of `tests/cases/noise_sample.toml` as it stood at that run, at tt (INVx1, INVx2, BUFx4, NAND2x1 and XOR2x1 drivers, M4 and M7, 8 lengths, both edges). The sample has since become nine cases on M2, M4, M7 and M9 (198 points a corner), whose bench prints its own price as `noise_time_points`: 539485, 727842 and 464516 time points at tt, ss and ff (runs `issue20-noise-tt`, `-ss` and `-ff`). These points were not run. Their stop times come from the same bound and the start runs of this run, their time points are the stop time over the largest step, and their cost is the line through the two coupled-ladder rows (0.053 s per point plus 0.479 ms per time point). The pair points of the sample are not priced.

| Driver | Layer | Points | Time points | Longest stop time (ps) | One-core seconds |
|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | M4 | 16 | 34407 | 7744.2 | 17.3 |
| INVx1_ASAP7_75t_R | M7 | 16 | 22999 | 4976.0 | 11.9 |
| INVx2_ASAP7_75t_R | M4 | 16 | 30559 | 7045.8 | 15.5 |
| INVx2_ASAP7_75t_R | M7 | 16 | 19182 | 4283.9 | 10.0 |
| BUFx4_ASAP7_75t_R | M4 | 16 | 29632 | 6784.2 | 15.0 |
| BUFx4_ASAP7_75t_R | M7 | 16 | 18150 | 4008.1 | 9.5 |
| NAND2x1_ASAP7_75t_R | M4 | 16 | 34277 | 7811.3 | 17.3 |
| NAND2x1_ASAP7_75t_R | M7 | 16 | 22814 | 5019.9 | 11.8 |
| XOR2x1_ASAP7_75t_R | M4 | 16 | 33209 | 7722.6 | 16.8 |
| XOR2x1_ASAP7_75t_R | M7 | 16 | 21727 | 4939.5 | 11.3 |
| all | | 160 | 266955 | | 136.4 |

## What this means for the CI budget

In this run a coupled ladder with cells cost about 0.5 ms per time point on one core. Its time points are set by the stop time, which grows with the line's Elmore delay and so with its length. A 100 um point took 0.12 s and a 2000 um point 2.0 s. The linear ladder with the same 46 segments, stop time and step took a fifth as long, so the cells set the cost and the segment count hardly does.

The estimate above averages 0.85 s a point at tt (136 s for 160 points). The sample also has 40 pair points a corner (two pairs on the five unseen lengths), and at the same average they add about 34 s. If ss and ff cost as much as tt, the 600 points of three corners need about 8.5 core-minutes, or 4.3 minutes on two cores.

The wall times of the arcs and the per-time-point cost of the 2000 um ladder are about half of those in run `timing-issue2`, which ran at a load average of about 12. The cost on the CI machine is not known from either run.

## What was run and what was not

Run: the seven decks in the first table, once each, at tt, on the rising edge, on M7, with BUFx4 drivers and INVx1 receivers for the ladders, on a machine with a load average of 5.5 to 6.3 on 8 cores. Not run: the ss and ff corners, the falling edge, M4, lengths other than 100 and 2000 um, INVx1, INVx2, NAND2x1 and XOR2x1 as ladder drivers, the pairs, the crosstalk stages and the paths. Each deck ran once, so the spread between repeats is not known, and the short decks are the most exposed to the machine's load. The line behind the estimate rests on the 100 um row, whose 0.116 s is short enough for the load to move it by a large fraction. In the noise bench, points of one topology share an ngspice process, so the estimate, which starts a process for every point, counts the fixed cost more often than the bench pays it.
