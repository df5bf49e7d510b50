# Running a noise study

A noise study tells you how large a glitch a switching aggressor couples onto a
quiet victim wire, and when it peaks, for a pair of parallel wires of one
length on one ASAP7 metal layer. The same kit cell drives both wires, and an
INVx1 of the same flavour receives each far end. The victim's driver holds its
wire at the rail that the aggressor leaves, so the glitch moves toward the
middle of the supply.

Imtide gives the glitch twice: from the analytical model, in microseconds, and
from an ngspice run of the same segment list with the kit's transistor
netlists. The model needs the driver's Thevenin terms, which the noise bench
fits to ngspice for each cell, corner and edge.

## Commands

Run every command from the project root.

| Command | Result |
|---|---|
| `build/cmake/bin/imtide study --corner tt --layer M7 --length 1000 --driver BUFx4_ASAP7_75t_R` | one net, both edges: `build/reports/study/study.md` |
| `build/cmake/bin/imtide bench noise --corner tt` | the CI sample of `tests/cases/noise_sample.toml`: figures on standard output, the report in `build/reports/noise/`, fitted terms in `build/models/drivers_tt.json` |
| `make run` | the default study above |
| `make full` | the bench on all 21 drivers at tt, ss and ff, then `signoff run signoff/imtide_full.toml` |

The study takes fitted terms from `build/models/drivers_<corner>.json` when the
bench has written that driver's arc and the net lies inside the layers and
lengths that the bench judged (M4 and M7, 150 to 2000 um in CI). Otherwise it
takes the start values from the cell's own runs. Its report says which.

## Inputs

Every report lists each input with its value and where it came from.

| Input | Source |
|---|---|
| Wire width and spacing | the ASAP7 technology LEF |
| Thickness and dielectric height | the stack file, `tests/cases/stacks/asap7_kit.toml` (t = h = 2w) |
| Permittivity, resistivity at 0 C, temperature coefficient | the paper's values (Table 1 and Section 2) unless the stack file sets them |
| Supply, temperature, delay and slew thresholds | the header of the corner's shipped Liberty file |
| Wire temperature | the corner's temperature, unless one is stated |
| Input slew of the aggressor driver | the sample file (20 ps, 10 to 90 %) |
| Receiver pin capacitance | charge over swing of the receiver's input, from its own ngspice run |

The wire is cut into n equal RLC segments, where n is the least count that
keeps each segment's delay, sqrt(L C) with C = Cg + 2 Cc, under a tenth of the
fastest edge on the net, and never fewer than 20.

## Driver terms

| Term | Meaning | Start value |
|---|---|---|
| R_th | output resistance of the aggressor driver | VDD/2 over the cell's DC output current at VDD/2 |
| t_r | ramp time at the driver output | unloaded 10 to 90 % slew over 0.8 |
| t0 | input threshold to ramp start | unloaded delay less half of t_r |
| R_d | holding resistance of the victim driver | a 1 % step at the quiet output over the current it draws |
| kappa | scale of the Pade peak time | 0 |

The bench fits the five terms by Levenberg-Marquardt to the ngspice peak and
peak time on 100, 400 and 1600 um of M4 and M7, each residual weighed by its
bound, and then judges the fit on 150, 250, 600, 1000 and 2000 um. An arc
(cell, corner and edge) that meets 15 mV and 5 % or 2 ps on every unseen
length is written to the driver models. An arc that misses is left out, and
it must stand in `signoff/pending` by name with its measured error, or the
bench's figures fail the sign-off.

A cell with more than one input is switched through its first input, and the
other inputs hold the first state, in binary order, that lets the output
follow it. The report names the input and the state (for example
`A, B=1` for NAND2x1).

## Reading the bench report

`noise_<corner>.md` holds three parts. The first table gives each arc's start
and fitted terms. The second gives every point: ngspice peak and peak time,
the model's, the peak error in mV and the time error as a share of its bound
(1 is the bound). Times run from the 50 % crossing of the aggressor driver's
input to the extremum of the victim's far end. The last lines say, for each
arc, whether it meets the bounds, misses with its worst errors, or is listed in
the pending list and not judged. Pairs of two different drivers use the fitted
terms of the aggressor and the holding resistance of the victim's own fit, and
are reported but not judged. The fitted terms are fit parameters of one cell,
and they combine poorly across cells: every pair of the CI sample misses, and
each stands on the pending list.

The bench prints these figures, which `signoff/imtide.toml` holds to their
bounds:

| Figure | Bound | Meaning |
|---|---|---|
| `noise_peak_error_mv` | 15 | worst peak error over the unseen lengths of every judged arc |
| `noise_time_ratio` | 1 | worst peak-time error over the same points, as a share of 5 % or 2 ps |
| `noise_unstable_fits` | 0 | points whose fitted model has a pole with a real part of zero or more |
| `noise_points_failed` | 0 | ngspice points that failed |
| `noise_arcs_judged` | at least 1 | arcs of the sample not named in the pending list |
| `noise_stale_pending` | 0 | listed arcs and pairs that now meet the bounds, whose rows must go |
| `noise_unlisted_pairs` | 0 | pairs that miss the bounds and stand on no row of the pending list |

The two error figures cover the unseen points that have values. A point
without one is either unstable or failed, and counts in the row that holds
that count at zero. When no judged point has a value, the error figures print
as `nan` and fail.
