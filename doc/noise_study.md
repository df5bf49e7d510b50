# Running a noise study

A noise study tells you how large a glitch a switching aggressor couples onto a
quiet victim wire, and when it peaks, for a pair of parallel wires of one
length on one ASAP7 metal layer. The same kit cell drives both wires, and an
INVx1 of the same flavour receives each far end. The victim's driver holds its
wire at the rail that the aggressor leaves, so the glitch moves toward the
middle of the supply.

Imtide gives the glitch twice: from the analytical model, and from an
ngspice run of the same segment list with the kit's transistor netlists. The model needs the driver's Thevenin terms, which the noise bench
fits to ngspice for each cell, corner and edge.

## Commands

Run every command from the project root.

| Command | Result |
|---|---|
| `build/cmake/bin/imtide study --corner tt --layer M7 --length 1000 --driver BUFx4_ASAP7_75t_R` | one net, both edges: the glitch table on standard output and in `build/reports/study/study.md` |
| `build/cmake/bin/imtide bench noise --corner tt --run ci-noise-tt` | the CI sample of `tests/cases/noise_sample.toml`: figures on standard output, the report and the driver models in `build/reports/ci-noise-tt/` |
| `make run` | characterises BUFx4 and INVx1 at tt into `build/lib-study/` (run `char-study-tt`), runs the default study above, then writes its SPEF and reads it into OpenSTA over that Liberty; `JOBS` sets the ngspice workers of every step |
| `make full` | the bench on all 21 drivers at tt, ss and ff, then `signoff run signoff/imtide_full.toml` |

Every run empties its folder under `build/reports/` before it starts, so a
run that fails leaves no report of an earlier one. The bench exits with a
non-zero status when any ngspice point fails.

The bench writes its driver models to `drivers_<corner>.json` in its own run
folder, with the sample, Pade form, input slew and stack that made them. By
default the study reads its own models in run `study-models-<corner>`. Where
that file lacks the study's driver, the study runs the bench again on the
drivers that the file held and the new one, with no pairs, and the bench
report says how the sample was cut (cached decks are not simulated again).
The first study on a fresh clone therefore builds the models of its driver,
and a second study with another driver adds that driver. With `--models RUN`
the study reads the models of another run, for example `ci-noise-tt` after
`make test`, and stops when that run has none. It never writes into a run of
another command. The study report names the models' run, the drivers they
were fitted to, the sample, the layers, and the training and unseen lengths.
A model file whose form, time scale, slew, stack or receiver differ from the
study's own is refused.

The commands read the kit from `FLOW_HOME` and `PDK_ROOT`. The make targets
set them to `/opt/orfs/flow` and `/opt/pdk` when your shell does not. When
you run `build/cmake/bin/imtide` yourself, export both first, or it stops at
once:

```
imtide: environment variable FLOW_HOME is not set: export FLOW_HOME as the OpenROAD flow folder that holds platforms/asap7 before you run imtide, or run it through make, which sets FLOW_HOME=/opt/orfs/flow and PDK_ROOT=/opt/pdk when they are unset
```

The study answers from fitted terms only, for an arc that met both bounds on
every unseen length and a net inside the layers and lengths that the run
judged (M4 and M7, 150 to 2000 um in CI). Outside that span, or for an arc
that missed, the model columns say why there is no figure and the study exits
with status 1. An edge whose ngspice point fails gives "failed" and the
ngspice message in its columns, the other edge is still reported, and the
study exits with status 1.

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
bound, and then judges the fit on 150, 250, 600, 1000 and 2000 um. The bounds
are the specification's (15 mV, and 5 % or 2 ps, whichever is larger). They
are fixed in the code, and a sample file that sets `[bounds]` is refused. An
arc (cell, corner and edge) that meets both bounds on every unseen length is
written to the driver models.

Each check of an arc or a pair that misses must stand in `signoff/pending`
under its own key, with the largest error that it may reach at the start of
its reason:

```
drivers:noise_time:INVx1_ASAP7_75t_R/ss/fall   up to 2.31 times its bound on M7 250 um ...
pairs:noise_peak:BUFx4_ASAP7_75t_R+INVx1_ASAP7_75t_R/tt/rise   up to 35.4 mV on M7 600 um ...
```

A row excuses only the check that it names (`noise_peak` or `noise_time`).
The arc is still judged on the other one, and the listed check is held to the
figure in the row, so an error that grows past it fails. The bench prints the
row that a new miss would need. A row that cannot be read (an unknown check, a
missing figure, a pair under `drivers:`) stops the bench. Rows under `draw:`
record what a random draw of lengths found and excuse nothing.

A cell with more than one input is switched through its first input, and the
other inputs hold the first state, in binary order, that lets the output
follow it. The report names the input and the state (for example
`A, B=1` for NAND2x1).

## Reading the bench report

`noise_<corner>.md` holds three parts. The first table gives each arc's start
and fitted terms. The second gives every point: ngspice peak and peak time,
the model's, the peak error in mV and the time error as a share of its bound
(1 is the bound). A point without a figure (a failed run or an unstable fit)
has empty cells and its reason in the status column, in the CSV too. Times run
from the 50 % crossing of the aggressor driver's input to the extremum of the
victim's far end. The last table gives, for each arc and pair, how each check
was judged: its worst error, and for a listed check the figure of its row.

Pairs of two different drivers use the fitted terms of the aggressor and the
holding resistance of the victim's own fit, and are judged like the arcs. The
fitted terms are fit parameters of one cell, and they combine poorly across
cells: every pair of the CI sample misses, and each check that misses stands
on the pending list.

The bench prints these figures, which `signoff/imtide.toml` holds to their
bounds:

| Figure | Bound | Meaning |
|---|---|---|
| `noise_peak_error_mv` | 15 | worst peak error over the unseen lengths of every arc and pair, less the listed peak checks |
| `noise_time_ratio` | 1 | worst peak-time error over the same points, as a share of 5 % or 2 ps, less the listed time checks |
| `noise_unstable_fits` | 0 | points whose fitted model has a pole with a real part of zero or more |
| `noise_points_failed` | 0 | ngspice points that failed |
| `noise_arcs_judged` | at least 1 | arcs of the sample that no row names |
| `noise_stale_pending` | 0 | listed checks that now meet their bound, whose rows must go |
| `noise_grown_rows` | 0 | listed checks whose error is past the figure of their row |

The two error figures cover the unseen points that have values. A point
without one is either unstable or failed, and counts in the row that holds
that count at zero. When no judged point has a value, the error figures print
as `nan` and fail.

## The pending list

`make test` runs `imtide pending` before the sign-off. It stops when a row
under the name of a sign-off configuration (`imtide`, `imtide_full`, a variant
or a pattern that covers them) names `arcs`, `reference`, or a spec, goal or
bench row of noise, stages, paths or the heated shift. A SIGNOFF OPEN verdict
exits 0, so such a row would let CI pass with an accuracy gate unmet.
