# Running a noise study

A noise study tells you how large a glitch a switching aggressor couples onto a
quiet victim wire, and when it peaks, for a pair of parallel wires of one
length on one ASAP7 metal layer. You choose three cells: the aggressor driver,
the victim driver and the receiver that sits at both far ends. The victim's
driver holds its wire at the rail that the aggressor leaves, so the glitch
moves toward the middle of the supply.

Imtide gives the glitch twice. The analytical model builds both drivers from
the cells' own characterisation data, and nothing in it is fitted to a wire.
The reference is an ngspice run of the same segment list with the kit's
transistor netlists of all three cells. Every wire, layer and pair is therefore
unseen by the model, and you can study any two cells of the characterised
library on any layer of the stack file.

## Studying a pair

Run every command from the project root. First characterise the three cells
at the corner into one run of your own, and give each cell once:

```
build/cmake/bin/imtide characterise --corner tt --cells NAND2x1_ASAP7_75t_R XOR2x1_ASAP7_75t_R INVx1_ASAP7_75t_R \
  --run char-pair-tt --library-folder build/lib-pair
```

The data go to `build/reports/char-pair-tt/characterisation_tt.json`. Give a
library folder so that the Liberty of these cells does not replace the CI
sample's library in `build/lib/`. Then run the study on that run:

```
build/cmake/bin/imtide study --aggressor NAND2x1_ASAP7_75t_R --victim XOR2x1_ASAP7_75t_R \
  --receiver INVx1_ASAP7_75t_R --layer M4 --length 2000 --corner tt --characterisation char-pair-tt
```

The report is printed and written to `build/reports/study/study.md`. The
study empties its own report folder before it runs, so a study that fails
leaves no report of an earlier one. It stops before that, with the file named,
when the characterisation run has no data of the corner (the message lists
the corners it holds), when the file holds another corner, or when it lacks one
of the three cells (the message lists the cells it holds).

`make run` does both steps for BUFx4 on INVx1 with INVx1 receivers, 1000 um of
M7 at tt, into run `char-study-tt` and the library folder `build/lib-study/`,
and then writes the SPEF of the two wires, whose Verilog drives both nets
with the aggressor's cell, and reads it into OpenSTA over that Liberty. Set
`STUDY_AGGRESSOR`, `STUDY_VICTIM` and `STUDY_RECEIVER` to study other cells,
and `JOBS` for the ngspice workers of every step.

| Option | Default | Meaning |
|---|---|---|
| `--aggressor` | `BUFx4_ASAP7_75t_R` | cell that drives the switching wire |
| `--victim` | the aggressor | cell that holds the quiet wire |
| `--receiver` | `INVx1_ASAP7_75t_R` | cell at both far ends |
| `--layer` | `M7` | metal layer |
| `--length` | 1000 | line length in um |
| `--corner` | `tt` | `tt`, `ss` or `ff` |
| `--characterisation` | none, required | run under `build/reports/` whose characterisation data of the corner hold the three cells |
| `--stack` | `tests/cases/stacks/asap7_kit.toml` | stack file |
| `--run` | `study` | report folder under `build/reports/` |
| `-j` | the core count | ngspice workers |

The input slew of the aggressor is the noise bench's (20 ps, 10 to 90 %, from
`tests/cases/noise_sample.toml`). The commands read the kit from `FLOW_HOME`
and `PDK_ROOT`. The make targets set them to `/opt/orfs/flow` and `/opt/pdk`
when your shell does not, and when you run `build/cmake/bin/imtide` yourself
you must export both first.

## Reading the report

The report first lists every input with its value and where it came from,
then the wire's per-unit-length values, then one row per edge of the
aggressor's output for the glitch and one for the model's own terms.

| Part | Contents |
|---|---|
| Inputs | layer width and spacing (technology LEF), thickness and dielectric height (stack file), permittivity and resistivity (stack file or the paper's values), wire temperature (the corner's), input slew, the aggressor's arc and the victim's holding arc, and the receiver's pin capacitance, each with its source |
| Wire | R, L, M, Cg and Cc per um, and M / L |
| Glitch | segment count; model and ngspice peak; peak error; model and ngspice peak time; time error; and the time of the highest sample of each |
| Model terms | stage count of the aggressor, its own delay and the load at which it was taken, the input shift, the victim's held rail, R_d and its secant steps, the near-end glitch, C_f, the two-branch load, and the integration step and step count |

Times run from the 50 % crossing of the aggressor driver's input. Errors are
the model less ngspice. The peak bound is 15 mV, and the time error is given
as a share of its bound (5 % of the ngspice time or 2 ps, whichever is
larger), so a magnitude above 1 misses it.

An edge whose model fails gives "failed" and the reason below the table, and
an edge whose ngspice point fails gives "failed" with the deck, the point and
the ngspice message. The other edge is still reported, and the study exits
with status 1. A failed figure never takes a default.

## How the model is built

The aggressor is switched through its first input, and the other inputs hold
the first state, in binary order, that lets the output follow it. The report
names the arc (for example `A, B=1` for NAND2x1). The output current of each
channel-connected block is read from its `dc_current` table, bilinear in input
and output voltage, with the Miller capacitance of the block's own output
edge. A single-stage cell is one such block. BUFx4 and the two-stage arcs of
XOR2x1 chain the first block into the internal node, which carries its own
capacitance from the characterisation data, and the last block into the
output. The input ramp has the bench's slew and is shifted so that the
table-driven cell meets its own delay from the delay table at the smallest
grid load. A voltage outside a table's grid stops the net with the cell, the
axis and the value named.

The aggressor drives a two-branch RC load in Foster form that matches the
first five driving-point moments of the coupled ladder, with the victim held by
R_d and both far ends loaded by C_f. A match whose elements are not all
positive fails the edge. The near-end waveform is integrated against that load
by the trapezoidal rule at a fixed step of a thousandth of the expected
near-end transition, with at most 400,000 steps. The waveform is then written
as a sum of ramps and carried to the victim's far end by the delayed Pade form
of the ladder's transfer from a forced aggressor near end. An unstable fit
fails the edge, and no other form stands in for it.

R_d is read from the `dc_current` table of the victim's output stage in its
holding state, as the excursion from the held rail over the current that the
stage sinks against it, at the predicted near-end glitch level. That glitch
comes from the linear ladder itself, stepped by the trapezoidal rule with the
aggressor's near end forced by the model's waveform, because low-order fits of
the near-end transfer are unstable on long lines. Because the glitch depends on
R_d, the two are iterated by secant steps until R_d moves by less than 1e-9
relative, at most 20 times. The output axis of the tables steps by a tenth of
VDD, so below that excursion R_d is the chord of the first interval. C_f is the pin capacitance of the
receiver's switching input from the same data, rising on a rising aggressor
and falling on a falling one.

The peak is the largest excursion of the victim's far end from its rail. On
long lines that extremum is flat, so the peak time is the midpoint of the two
times at which the excursion lies within 1 mV of it, interpolated between time
points, in the model and in ngspice alike.

## The ngspice reference

The transistor deck is the noise bench's coupled ladder with the three cells'
netlists. The wire is cut into n equal RLC segments, where n is the least
count that keeps each segment's delay, sqrt(L C) with C = Cg + 2 Cc, under a
tenth of the fastest edge on the net, and never fewer than 20. The fastest edge
is the input slew or the aggressor's unloaded output slew, whichever is
smaller. Each segment is a series R and L with its Cg and Cc at its far node,
the form of the SPEF, and the bounds are held against this ladder. The stop
time and the largest step are set by count from the aggressor's own start runs
(its unloaded delay and slew and its output current) and take nothing from the
model. A point whose peak falls at its stop time, or whose far end still lies
inside its 1 mV window there, fails.

Both receivers' outputs are left open. A load on a receiver's output moves the
far-end peak time, and with 1.44 fF on each output the example below misses its
peak-time bound on both edges, by 1.08 of it rising and 1.27 falling (run
`receiver-load-tt`: the two transistor decks that `make run` wrote on commit
1dd354b, each with the capacitors added, run by hand in ngspice).

## Example

`make run JOBS=3` on a fresh clone of commit cf5f548 gave these figures in run
`study` on characterisation run `char-study-tt` (BUFx4 on INVx1 with INVx1
receivers, 1000 um of M7 at tt, run `make-run-issue20`):

| Edge | Model peak (mV) | ngspice peak (mV) | Model time (ps) | ngspice time (ps) | Time error (share of bound) | R_d (ohm) | Secant steps |
|---|---|---|---|---|---|---|---|
| rise | 281.98 | 279.47 | 323.8 | 311.9 | +0.761 | 2285.7 | 5 |
| fall | 299.12 | 297.59 | 331.0 | 327.7 | +0.203 | 3203.2 | 5 |

The whole of `make run`, the build included, took 6 min 39 s on three cores.

## The pending list

`make test` runs `imtide pending` before the sign-off. It stops when a row
under the name of a sign-off configuration (`imtide`, `imtide_full`, a variant
or a pattern that covers them) names `arcs`, `reference`, or a spec, goal or
bench row of noise, stages, paths or the heated shift. A SIGNOFF OPEN verdict
exits 0, so such a row would let CI pass with an accuracy gate unmet.
