# The paper's Table 2 on its own inputs

This report re-runs Table 2 (Section 4) of "An RLC interconnect analyzable crosstalk model considering self-heating effect" on the paper's 65 nm stack with Imtide's own code and ngspice. It is compared, not gated. The figures come from run `paper-table2` of `imtide bench paper --run paper-table2`, which writes `build/reports/paper-table2/paper_table2.md` and `.csv`. The paper's columns are read from `tests/fixtures/paper_table2.csv`, which `tools/extract_paper_table2` writes from the text copy of the paper.

## Set-up

Each layer from M4 to M10 is a coupled pair on the ten-layer stack of Table 1 (`wire::paper_stack()`). The thermal profile of equations 1 to 12 is solved for the whole stack, and the line is split by equations 19 to 21 over the table's own partition number n, not over Imtide's segment rule. One set of far-end moments then gives the analytical glitch in two forms. The paper form folds the ramp into the moments (equations 25 and 26) and takes the poles of equation 28. The delayed form fits equation 28 to the step glitch after a delay and applies the ramp exactly. The same segment list is rendered as a linear ngspice ladder (`templates/linear_ladder.sp`) with an ideal ramp source, so ngspice and the model see exactly the same circuit.

| Input | Value | Source |
|---|---|---|
| Aggressor ramp | 1.1 V, 10 ps from 0 to 100 % | paper, Section 4 |
| Source resistance R_th | 192 ohm | paper, Section 4 |
| Load C_f at each far end | 52 fF | paper, Section 4 |
| Partition number n | 20 on M4 to M6, 30 on M7 to M10 | paper, Table 2 |
| Current density, substrate | 9.95e9 A/m^2, 105 C | paper, Section 2 |
| Stack | Table 1 cross-sections, h = 0.20 um, relative permittivity 2.2 | paper, Table 1 |
| Via resistivity | 2.2e-8 ohm m (the copper value) | not given in the paper |
| Victim holding resistance R_d | 192 ohm | chosen, see below |
| Line length | 80, 200, 400, 800, 1000, 1500, 2000 um on M4 to M10 | chosen, see below |

The paper gives neither a victim holding resistance nor a line length for Table 2, so two values were chosen:

- R_d is 192 ohm because Section 4 names one driver, and the same driver is taken to hold the victim.
- The line length of each layer is its heat-model length in Section 2, because that list is the only length per layer that the paper names. The victim's length then equals the length that the heat model already uses on its layer, so one thermal profile serves all seven rows.

With these lengths M/L lies between 0.851 (M4) and 0.892 (M10), and T_avg rises from 113.1 C on M4 to 140.1 C on M10.

## Results

Peaks are in mV and times in ps from the start of the aggressor ramp. The ngspice step is at most 0.5 ps, so its peak time is resolved to that step. The ladder runs to five times the paper form's peak time plus the ramp.

| Layer | Paper form | Delayed form | ngspice | ngspice against HSPICE | Paper's model | Paper's HSPICE | Paper's error | Paper's time |
|---|---|---|---|---|---|---|---|---|
| M4 | 21.0 at 23.2 | 30.4 at 23.6 | 29.9 at 22.8 | +0.0 % | 30.1 | 29.9 | 0.669 % | 22.4 |
| M5 | 47.9 at 29.1 | 61.4 at 28.9 | 61.3 at 28.8 | +2.0 % | 63.8 | 60.1 | 6.16 % | 28.8 |
| M6 | 84.6 at 39.8 | 98.7 at 39.1 | 98.7 at 38.8 | +3.1 % | 102.3 | 95.7 | 6.45 % | 36.8 |
| M7 | 54.6 at 53.5 | unstable | 107.1 at 44.8 | -4.3 % | 111.9 | 112 | -0.089 % | 40.1 |
| M8 | 61.3 at 61.0 | unstable | 116.2 at 48.3 | -6.3 % | 121.9 | 124 | -1.69 % | 44.5 |
| M9 | 73.9 at 79.9 | unstable | 134.3 at 57.2 | -4.1 % | 136.8 | 140 | -2.29 % | 54.3 |
| M10 | 83.2 at 99.4 | unstable | 143.6 at 68.2 | -6.8 % | 144.2 | 154 | -6.36 % | 65.7 |

Every ngspice run completed. The delayed form is unstable on M7 to M10 because the skew of the step glitch is 2.07 to 2.62, above the limit of 2 that a stable two-pole pair can match. Those fits are listed as unstable and given no value.

## What agrees and what does not

The linear ngspice ladder lands close to the paper's HSPICE column. Its peaks are within 3.1 % on M4 to M6 and 4.1 % to 6.8 % low on M7 to M10, and its peak times are within 0.1 ps to 4.6 ps of the paper's time column. That agreement suggests that the two chosen values are near what the paper used, but it does not prove them. The analytical model in the paper form does not reproduce the paper's analytical column. Its peaks are 17 % to 30 % below that column on M4 to M6 and 42 % to 51 % below it on M7 to M10, and its peak time trails ngspice by 1 % to 3 % on M4 to M6 and by 20 % to 46 % on M7 to M10. The delayed form follows ngspice within 1.5 % in peak and 3.6 % in time on M4 to M6, but it cannot fit the global lines. On M7 to M10 the victim's far end first swings 86 mV to 108 mV below its rail (14.8 ps to 31.3 ps after the ramp starts) and only then rises to the positive peak, and no two-pole response can follow a glitch of both signs. Note also that the paper's printed M6 error is (102.3 - 95.7) / 102.3, while every other row divides by the HSPICE value, which would give 6.90 % on M6.

## What was and was not run

Run `paper-table2` solved the thermal profile, both analytical forms and one linear ngspice ladder per layer for M4 to M10. The following were not run: HSPICE, any transistor-level driver or receiver, the cold (unheated) lines, other values of R_d or of the line length, a check of the ladder's convergence in n, and the current-density, conductivity and dielectric sweeps of the paper's Figs. 7 to 9. Table 2 has no rows for M1 to M3, so those layers enter only the thermal profile.
