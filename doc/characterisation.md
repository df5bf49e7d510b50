# Characterisation and Liberty of the driver cells

Imtide characterises its driver cells in ngspice and writes one Liberty file
per corner, `build/lib/<corner>/imtide_asap7_<corner>.lib`. OpenSTA and Yosys
read these files, the Release 2 paths are timed with them, and the driver
model of the noise bench reads the characterisation data that made them. No
table is taken from the kit's shipped Liberty. Only the header values (units,
thresholds, nominal voltage, temperature and process, and the operating
conditions) come from the shipped file of the same corner.

You run it for one corner with

    build/cmake/bin/imtide characterise --corner tt --cells INVx1_ASAP7_75t_R NAND2x1_ASAP7_75t_R --run char-ci-tt

and `make liberty` does so for the CI sample at tt, ss and ff. The run folder
`build/reports/<run>/` receives the data file `characterisation_<corner>.json`
with every arc, table and check point, `arcs_<corner>.csv` with the worst
error of each arc and edge, and `characterisation.md` with a line per cell.

## What each cell gets

| Group | How it is measured |
|---|---|
| `function` | minimal sum of products of the cell's truth table, from a switch-level evaluation of the kit netlist, or the negation of one of its complement when that is shorter |
| `area` | width times height of the cell's LEF macro |
| pin capacitance | charge that an ideal 20 ps ramp delivers into the pin over each edge, over the swing, with the other inputs at the first side state that lets the output follow the pin |
| `timing` | one arc per input and side state (`when`, with its `sdf_cond`), and a default arc that holds, at each grid point, the largest delay and the largest transition of the side states |
| `internal_power` | supply energy of the arc run less the leakage over the run and, for a rising output, the load's C V^2 |
| `leakage_power` | VDD times the supply current at the operating point of every input state, each input held by a source of its own |
| `ccsn_last_stage` | `dc_current` over the related input pin's voltage (0 to VDD) and the forced output voltage (-0.3 to 1.3 VDD), with the side pins held; positive into the output pin; `miller_cap_rise` and `miller_cap_fall` from a 1 GHz small signal on the input with the output held low and high |

The arcs of the seven kinds:

| Kind | Arcs (input and side state) |
|---|---|
| INVx1, INVx2, BUFx4 | 1 |
| NAND2x1 | 2 |
| XOR2x1 | 4 |
| MAJx2 | 6 |
| AOI22x1 | 12 |

In BUFx4, XOR2x1 and MAJx2 the stage that drives the output sits behind an
internal node that the kit netlist does not bring out, so their `dc_current`
table is taken from the cell's input pin. At the input rails, where the noise
model reads the holding state, the internal node is at its rail as well, and
the rows agree with those of the last stage alone.

## Grid and decks

The grid is in `tests/cases/liberty/grid.toml`. Index 1 is the input
transition and index 2 the total output load. It starts from the kit's 7 x 7
template, adds the loads 92.16, 184.32 and 368.64 fF to cover the effective
capacitance of a 2400 um line, and adds the transitions 120 and 240 ps, which
hold the table error between grid points below half the bound. The load
17.28 fF is there for the default arcs of XOR2x1, whose two side states
cross in delay between 11.52 and 23.04 fF (see below).

Every arc and output edge is one ngspice process (`templates/arc_grid.sp`)
that loops over the grid points and the centre of every grid cell with
`alterparam`, so one model load serves 179 points. The input is a straight
ramp whose share between the slew thresholds equals the table's transition,
as the sign-off's own runs drive it. Delay is taken between the 50 % points
and the transition between the 10 and 90 % points of the header, divided by
`slew_derate_from_library`. The last crossing is used, so an early glitch of
the output cannot stand for its edge.

The run time of each point is bounded by count. The stop time is six output
time constants after the ramp, with the drive resistance read from the DC
sweep at half swing. The largest step is a tenth of that time constant, a
fifth of the ramp and 10 ps at most. ngspice stalls now and then on an XOR2x1
or NAND2x1 point with "Timestep too small", so a failed point is run again
alone with half the step, at most three times, and the report gives the count.
A point that still fails, or whose output has not come within 2 % of its rail
at the stop time, leaves its cell out of the Liberty with the point named.

## Checks between grid points

At the centre of every grid cell the arc is simulated again and compared with
the bilinear value of its tables. The worst error, as a share of 5 % or 2 ps,
is kept with each arc in the data file. A default arc is judged at the same
centres against the slowest side state there, and against the largest
transition. An arc or default arc over 1 leaves its cell out of the Liberty
with its error, and the cell then stands in `signoff/pending` as
`imtide:liberty:CELL/CORNER/present` (or `imtide_full:` for `make full`).
The sign-off's `arcs` check simulates the written tables again on its own, at
one grid point, one point between them and each sharp bend of every table.

The default arc's transition is the largest of the side states, not the
transition of the slowest state. Where two states are close in delay but far
apart in transition, the slowest state changes from one grid point to the
next, and a table of that state's transition mixes the two between grid
points. On XOR2x1_ASAP7_75t_SL at ss, A to Y rising, such a table gave
59.4 ps at 140 ps and 4.32 fF, where the sign-off's runs of the two states
gave 51.2 and 80.2 ps.

The default delay has a kink where two side states cross, and a grid cell
that holds the crossing reads high in its middle. The XOR2x1 arcs cross
between 11.52 and 23.04 fF, where the default arc from A falling on
XOR2x1_ASAP7_75t_SL at ss read 3.2 ps (1.02 of the bound) over the slower
state at 60 ps and 17.28 fF. The grid therefore holds 17.28 fF as well.

## What the sign-off leaves to the project

The sign-off does not simulate `ccsn_last_stage`, and compares pin
capacitance, leakage and energy only within a factor of 1.35. The unit tests
`CharInverter.*` hold INVx1 at tt to second ngspice runs written in the test:

| Figure | Second run | Bound |
|---|---|---|
| one `dc_current` entry | transient with a 100 ns ramp on the output | 2 %, with both signs checked |
| leakage of each input state | operating point with the input on its own source | 1 % |
| one rise energy entry | transient of the same arc, less C V^2 and leakage | 3 %, and not within 3 % with C V^2 left in or of the fall entry |
| pin capacitance | slower edges of 50 ps, whose charge depends only on the end states | 1 % |
| delay and transition | transient with a 0.5 ps step | 2 % |

## Mapping and SPEF reads

`make mapping` runs `synth/check_mapping` on every written library. Yosys maps
`tests/cases/synth/small.v` with `abc -liberty` onto that library alone, and
OpenSTA times the mapped netlist with it. A warning from either tool, a cell
from outside the library or no reported path fails the check. abc needs an
inverter, a buffer and three kinds of cell, so a library that loses too many
cells fails here. `make spef-reads` writes the SPEF of NAND2x1 and XOR2x1
pairs and reads it into OpenSTA over Imtide's own Liberty at each corner.

## The whole library

`make full` characterises the seven kinds in the R, L and SL flavours at tt,
ss and ff (runs `char-full-<corner>`) and writes one Liberty of 21 cells per
corner to `build/lib-full/<corner>/`, apart from the CI sample's files. It then
maps the small design onto each of the three libraries, reads SPEF pairs of
NAND2x1, XOR2x1 and MAJx2 in every flavour over them, and runs
`signoff run signoff/imtide_full.toml`, whose `[library] cells` names all 21.
A cell that the characteriser leaves out stands in `signoff/pending` as
`imtide_full:liberty:CELL/CORNER/present` with its error.

`make full-report` then writes `build/reports/liberty_full.md` and the
histograms under `build/reports/liberty_full/` with
`tools/liberty_full_report`. The report gives every cell's state at every
corner, the worst delay and transition of each kind, flavour and corner
against the sign-off's ngspice runs with the median against the kit's tables,
and the run time. The histograms show the signed error per flavour and per
corner, against ngspice and against the kit. The committed copy of the last
run is `reports/liberty_full.md`.
