# Characterisation and Liberty of the driver cells

Imtide characterises its driver cells in ngspice and writes one Liberty file
per corner, `build/lib/<corner>/imtide_asap7_<corner>.lib`. OpenSTA and Yosys
read these files in the mapping check and the SPEF reads below. Timing the
Release 2 paths with them is planned and not built yet. The noise bench's
driver model reads the characterisation data that made them: the aggressor's
`dc_current` tables with their Miller capacitances, and the victim's output
stage. No table is taken from the kit's shipped Liberty. Only the header
values (units, thresholds, nominal voltage, temperature and process, and the
operating conditions) come from the shipped file of the same corner.

You run it for one corner with

    build/cmake/bin/imtide characterise --corner tt --cells INVx1_ASAP7_75t_R NAND2x1_ASAP7_75t_R --run char-ci-tt

and `make liberty` does so for the CI sample at tt, ss and ff. The run folder
`build/reports/<run>/` receives the data file `characterisation_<corner>.json`
with every arc, table and check point, `arcs_<corner>.csv` with the worst
error of each arc and edge, and `characterisation.md` with a line per cell.

The command checks the corner, the header's units and values, the grid and
every cell name before it touches anything, and refuses a cell named twice.
It then takes a lock on the library file and one on the run folder, and a
second run that wants either stops at once with the holder's process, start
time and command line. The Liberty is written to a temporary name in its
folder and renamed over `imtide_asap7_<corner>.lib` when the run ends. Other
files in the folder are left alone. A run with a failed point writes no
Liberty, removes an older file of that name and says which file it removed,
so that no file can pass for its result. The run folder still gets the data,
the CSV and the summary. The summary counts the arc points that failed at
first, those that a shorter step recovered and those that failed every retry.

Cached results carry a SHA-256 digest of their values, and an entry whose
values no longer match it is discarded and simulated again.

## What each cell gets

| Group | How it is measured |
|---|---|
| `function` | minimal sum of products of the cell's truth table, from a switch-level evaluation of the kit netlist, or the negation of one of its complement when that is shorter |
| `area` | width times height of the cell's LEF macro |
| pin capacitance | charge that an ideal 20 ps ramp delivers into the pin over each edge, over the swing, with the other inputs at the first side state that lets the output follow the pin |
| `timing` | one arc per input and side state (`when`, with its `sdf_cond`), and a default arc that holds, at each grid point, the largest delay and the largest transition of the side states |
| `internal_power` | supply energy of the arc run less the leakage over the run and, for a rising output, the energy that the load's charge drew (C V^2 once the output has settled), with every side pin on a source of its own |
| `leakage_power` | VDD times the supply current at the operating point of every input state, each input held by a source of its own |
| `ccsn_first_stage`, `ccsn_last_stage` | one group per channel-connected block of each arc, inside the arc's timing group (see below) |

The arcs of the seven kinds:

| Kind | Arcs (input and side state) |
|---|---|
| INVx1, INVx2, BUFx4 | 1 |
| NAND2x1 | 2 |
| XOR2x1 | 4 |
| MAJx2 | 6 |
| AOI22x1 | 12 |

The side pins of an arc deck sit on sources of their own, so that the
charge which the output couples into a high side pin's gate is not booked as
supply energy. Tied to `vdd`, that charge moved energy from `rise_power` to
`fall_power`: NAND2x1_ASAP7_75t_R at ff, B when A, 40 ps and 5.76 fF, read
0.4287 and -0.0180 fJ where a second run gives 0.4951 and -0.0828 fJ.

## Channel-connected blocks

The noise groups describe each channel-connected block of an arc on its own.
A block is the set of nets that transistor channels join, the rails apart, and
its inputs are the nets on its gates. Imtide finds the blocks in the kit
netlist and names an internal net by the first of its channel terminals at
the top level of the cell (`n_m0_s` in BUFx4). An arc has one block when no
internal node on the gates of the output's block follows the pin, and two when
one does. The arcs of the seven kinds fall out as follows.

| Kind | Blocks of each arc |
|---|---|
| INVx1, INVx2, NAND2x1, AOI22x1 | one |
| BUFx4 | two, through `n_m0_s` |
| MAJx2 | two, through `n_m0_d` |
| XOR2x1 | two through `n_m0_d` while the other pin is low, one while it is high |

Each timing group with a side state, or the only timing group of a
single-input cell, holds a `ccsn_first_stage` for the block that its pin
drives and, on a two-block arc, a `ccsn_last_stage` for the block that drives
the output. The default timing groups hold none. `is_inverting` gives the
block's own sense, so both blocks of BUFx4 are inverting. This is the layout
that the shipped sky130 cell libraries with noise data on this machine use for
their inverters and buffers.

`dc_current` is the block's current at its output node over the voltage of
its input node (index 1) and of its output node (index 2), with the arc's side
pins held, as the Liberty Reference Manual defines the `dc_current` group of
`ccsn_first_stage`. The current is positive out of the output node. The
passages of the manual read for this give where the current is measured but
not its sense, so the sense is that of the shipped sky130 I/O and cell
libraries with noise data on this machine, whose pull-up sources a positive
current into an output held at 0 V. Both axes run from -0.3 to 1.3 VDD,
because an internal node overshoots the rails. On BUFx4_ASAP7_75t_R at tt
with a 0.7 V supply, `n_m0_s` reaches 0.718 V and -15 mV with 20 ps input
edges, and 0.730 V and -30 mV with 5 ps edges (test
`CharBuffer.InternalNodeStaysOnTheInputAxis`).

The decks force the internal node. A copy of the cell's subcircuit with the
node as one more port (`BUFx4_ASAP7_75t_R__n_m0_s`) is written beside the
converted netlist. A first block is swept from its pin with the node forced and
the output left free. A last block is swept from the node with the output
forced. Its pin is held at the level that drives the node to the same side of
half the supply, so that the first block does not fight the forced node at the
rails, and one deck is run for each side. Where the pin also gates the last
block (XOR2x1), this holds it at the level that the logic gives. A block whose
input cannot be forced is left out of the file, and its cell is listed in
`characterisation.md` and in `signoff/pending` under `ccsn:CELL/CORNER`. None
of the seven kinds has such a block.

`miller_cap_rise` and `miller_cap_fall` are the imaginary part of the current
into the forced output over 2 pi f for a small signal on the input at
f = 1 GHz, with the output held low (rise) and high (fall). The value depends
on the frequency where a stack node sits inside the block. NAND2x1_ASAP7_75t_R
at ss from A with B high gives 0.164 fF at 1 GHz and 0.421 fF at 10 MHz for
the output held high (test `CharStages.MillerCapacitanceDependsOnFrequency`).

The characterisation data also keeps the capacitance of each forced internal
node, which a driver model that chains the two blocks needs. It is the charge
that the node takes over its swing, from a 1 GHz small signal at eleven biases
from 0 to VDD with the pin and the output held at the levels that the logic
gives on each side of half the supply. Because a chained model adds the Miller
capacitance of each block on its own, the data also gives that charge less the
first block's and the last block's Miller capacitance, for a rising and a
falling node. On BUFx4_ASAP7_75t_R at tt the node takes 1.94 fF over its swing
and 0.98 fF rising after both Miller capacitances are taken off (test
`CharBuffer.TwoBlocksThroughTheInternalNode`).

## Grid and decks

The grid is in `tests/cases/liberty/grid.toml`. Index 1 is the input
transition and index 2 the total output load. It starts from the kit's 7 x 7
template, adds the loads 92.16, 184.32 and 368.64 fF to cover the effective
capacitance of a 2400 um line, and adds the transitions 120 and 240 ps, which
hold the table error between grid points below half the bound. The load
17.28 fF is there for the default arcs of XOR2x1, whose two side states
cross in delay between 11.52 and 23.04 fF (see below).

The tables end at a transition of 320 ps and a load of 368.64 fF. The Liberty
states no `max_transition` or `max_capacitance`, so OpenSTA extrapolates past
them without a warning, and such delays are not checked. The far end of the
main example of the noise study lies past the last transition: OpenSTA over
the SPEF of `make run` gives the receivers' input a transition of 1094 ps
falling and 1110 ps rising at a 20 ps input transition (run
`make-run-issue29`: `make run` on commit 1dd354b, then OpenSTA by hand over
the files it wrote).

Every arc and output edge is one ngspice process (`templates/arc_grid.sp`)
that loops over the grid points and the centre of every grid cell with
`alterparam`, so one model load serves 179 points. The input is a straight
ramp whose share between the slew thresholds equals the table's transition,
as the sign-off's own runs drive it. The deck writes it as 20 straight pieces
of the same line. ngspice lands on each corner and takes a short step after
it, so the switching inside the cell is resolved while the largest step stays
long after the edge. Delay is taken between the 50 % points and the
transition between the 10 and 90 % points of the header, divided by
`slew_derate_from_library`. The last crossing is used, so an early glitch of
the output cannot stand for its edge.

The DC decks put every input other than the swept one on a source of its
own. At each input level the output is swept from the rail that the block
drives there out to both ends of its axis, each sweep from an operating point
of its own, and `rshunt` is set to 1e11 ohm, which draws 10 pA at 1 V. One
sweep over both nodes missed operating points where the block fights the
forced output on first blocks of XOR2x1 and MAJx2, and its continuation from
one input level to the next settled on a second solution at the ends of the
output axis (MAJx2_ASAP7_75t_L at ss, 25 % off an operating point of its own).
With 1e12 ohm the sweeps of three L-flavour first blocks still missed. In
trial runs of the 21 cells at the three corners on the grid's DC axes (runs
`stage-rows-tt`, `-ss` and `-ff`) every sweep converged, and 216 entries of
XOR2x1 and MAJx2 first blocks drawn at random agreed with operating points
run alone within 0.08 %, or 0.5 nA on entries of a few nA.

The run time of each point is bounded by count. The stop time is six output
time constants after the ramp, with the drive resistance read from the DC
sweep at half swing. The largest step is a tenth of that time constant, a
fifth of the ramp and 10 ps at most. ngspice stalls now and then on an XOR2x1
or NAND2x1 point with "Timestep too small", so a failed point is run again
alone with half the step, at most three times, and the report gives the count.
A point that still fails, or whose output has not come within 2 % of its rail
at the stop time, leaves its cell out of the Liberty with the point named.

The supply's charge is read from a meter in the deck, a current-controlled
source that drives the supply current into a 1 pF capacitor. ngspice
integrates it with the same method and steps as every capacitor of the cell
and the load, so the meter holds the load's C V exactly and only the cell's
own charge carries an integration error, which the ramp's pieces keep small.
A trapezoid sum of i(vdd) over the time points (`meas integ`) does not follow
that integration where the steps are long, and at large loads its error is a
large share of the entry, because the internal energy is under 2 % of the
supply energy there. The
energy of a rising output is VDD times the supply's charge less VDD times
the charge that the load took over the run, so an output a little short of
its rail at the stop time leaves the entry as it is.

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
points. On XOR2x1_ASAP7_75t_SL at ss, A to Y rising, such a table built from
the state tables of run `char-full-ss` reads 59.4 ps at 140 ps and 4.32 fF,
where that run's own simulations of the two states there give 51.3 and
79.9 ps.

The default delay has a kink where two side states cross, and a grid cell
that holds the crossing reads high in its middle. The XOR2x1 arcs cross
between 11.52 and 23.04 fF, where the default arc from A falling on
XOR2x1_ASAP7_75t_SL at ss reads 3.2 ps (1.02 of the bound) over the slower
state at 60 ps and 17.28 fF on a grid without that load (run
`char-xor2-ten-loads-ss`). The grid therefore holds 17.28 fF as well.

## What the sign-off leaves to the project

The sign-off does not simulate the noise groups, and compares pin
capacitance, leakage and energy only within a factor of 1.35. These unit
tests hold them to second ngspice runs written in the test:

| Figure | Test | Second run | Bound |
|---|---|---|---|
| `dc_current` of INVx1, both senses | `CharInverter.DcCurrentMatchesASlowRamp` | transient with a 100 ns ramp on the output, input at each rail | 2 % |
| `dc_current` of one arc of every kind, each block, both senses, read from the written Liberty | `Tt/CharKindBlocks.*` | operating points of a copy of the subcircuit, the internal node brought out by the test | 0.5 % |
| both blocks of BUFx4 | `CharBuffer.*BlockMatchesAnOperatingPoint` | operating points with the node forced, and the table held away from the current through both blocks | 0.1 % at the rails |
| internal node capacitance of BUFx4 | `CharBuffer.NodeCapacitanceMatchesItsCharge` | slow ramps of the node up and down, half the difference of the charges | 3 %, and not within 3 % of twice the charge or without the Miller capacitances |
| leakage of each input state | `CharInverter.LeakageMatchesAnOperatingPoint` | operating point with the input on its own source | 1 % |
| rise energy of INVx1 | `CharInverter.RiseEnergyMatchesSupplyCharge` | transient of the same arc, less C V^2 and leakage | 3 %, and not within 3 % with C V^2 left in or of the fall entry |
| rise energy at 92.16 fF of BUFx4 at 80 ps and INVx1 at 40 ps at tt, on the Liberty grid, read from the written Liberty | `Tt/CharLargeLoadEnergy.*` | transient with `meas integ` of i(vdd) at a largest step of 0.2 ps and again at 0.1 ps, the output settled within 0.01 % of VDD, less the load's charge and leakage | 3 %, the two steps within 0.3 % of each other, and not within 3 % with C V^2 left in or of the fall entry |
| rise and fall energy of NAND2x1 from B with A high at ff, and of one arc of every other kind but INVx1 at tt | `CharSideEnergy.*`, `Tt/CharSideEnergyKinds.*` | transient with every side pin on its own source | 3 % of the rise, and 3 % of the larger entry for the fall |
| pin capacitance | `CharInverter.PinCapacitanceMatchesInputCharge` | slower edges of 50 ps, whose charge depends only on the end states | 1 % |
| delay and transition | `CharInverter.RiseDelayAndTransitionMatchATransient` | transient with a 0.5 ps step | 2 % |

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
