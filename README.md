# Imtide

Imtide tells the integrator of a memory or I/O macro how much coupling noise
and wire self-heating change a long net that leaves an output pin, on the
ASAP7 kit. It models a
victim and aggressor pair of parallel wires on one metal layer, driven and
received by ASAP7 cells, in two ways that are held against each other:

- an analytical RLC model after the paper "An RLC interconnect analyzable
  crosstalk model considering self-heating effect" (Section 3), whose moments
  and second-order Pade fit give the peak noise and its time;
- ngspice transistor-level runs of the same wires as a distributed RLC ladder
  with the kit's own cells as drivers and receivers.

Each driver cell enters the analytical model through its own characterisation
data, and nothing is fitted to a wire. The aggressor is the current of its
`dc_current` tables with their Miller capacitances, driving a two-branch RC
load that matches five driving-point moments of the coupled ladder, and the
victim is held by the resistance of its own output stage at the glitch level.
Every wire, layer and pair is therefore unseen by the model. The report
"Three noise models on the noise bench's points" (`reports/noise_forms.md`)
sets this model beside the same drivers in ngspice and beside the fitted
Thevenin terms of the first release. Imtide also characterises the driver
cells in ngspice and writes their Liberty per corner, which OpenSTA and Yosys
read. The method, its readings of the paper and the
measured reasons for each departure are in `doc/design_review.rst`.

## Commands

Run both from the project root.

| Command | What it does |
|---|---|
| `make run` | installs what is missing, builds, characterises BUFx4 and INVx1 at tt into `build/lib-study/` (run `char-study-tt`), runs the default study from that run's data (BUFx4 on INVx1, 1000 um of M7 at tt, INVx1 receivers), then writes the SPEF of the two wires, whose Verilog drives both nets with the aggressor's cell, and reads it into OpenSTA over that Liberty |
| `make test` | installs what is missing, builds, runs the unit tests and the tests of the mapping check, checks `signoff/pending`, characterises the CI sample of driver cells and writes their Liberty at tt, ss and ff, runs the CI noise bench on that characterisation data, maps a small design onto each library and reads SPEF pairs over it, runs `signoff run signoff/imtide.toml`, then prints `signoff/pending` |

Both default `FLOW_HOME` to `/opt/orfs/flow` and `PDK_ROOT` to `/opt/pdk`
when your shell does not set them, and `JOBS` (the core count by default)
sets the compiler jobs and the ngspice workers of every step. On a fresh clone
with an empty `HOME` and no kit variables, `make run JOBS=3` took 6 min 39 s
on three cores of this machine, the build included (run `make-run-issue20`, on
commit cf5f548). Run outside make, `build/cmake/bin/imtide` needs both variables
exported and says so when one is missing.

The command `build/cmake/bin/imtide` has these subcommands beside the ones
that the make targets call:

| Subcommand | What it does |
|---|---|
| `study` | analytical and ngspice glitch of one net between an aggressor and a victim driver, both edges, with every input and its source, the drivers taken from the characterisation run that `--characterisation` names |
| `bench noise` | the table-driven model against ngspice on every point of a sample (same-cell and mixed pairs, layers and lengths), per corner, with the drivers read from the characterisation run that `--characterisation` names |
| `bench forms` | the same points with the table-driven drivers in ngspice and with the fitted Thevenin terms of the first release, for `reports/noise_forms.md` |
| `pending` | refuses a `signoff/pending` whose rows would excuse an accuracy gate, or whose noise rows lack their check or figure |
| `wire` | the multilevel thermal profile of a line and its heated segment list |
| `characterise` | ngspice characterisation of driver cells at one corner: the data of every arc in the run folder and the Liberty in `build/lib/<corner>/` |
| `spef` | the SPEF and Verilog of a cold pair, read into OpenSTA over Imtide's own Liberty of the corner |
| `bench timing` | the cost of one deck of each kind on one core |

`make full` characterises all 21 driver cells at the three corners into
`build/lib-full/<corner>/`, maps the small design onto each of those libraries,
reads SPEF pairs of NAND2x1, XOR2x1 and MAJx2 in every flavour over them, runs
the noise bench on the 21 cells, then `signoff run signoff/imtide_full.toml`,
and last writes the error tables and histograms of the whole library to
`build/reports/liberty_full.md` and `build/reports/liberty_full/`. The
committed copy of the last run is `reports/liberty_full.md`, where it took
54 minutes on 8 cores from a clean clone. `.ci/run` calls `make test`. The study's report is written to
`build/reports/study/study.md`, and each bench run writes Markdown and CSV to
`build/reports/<run>/`. How the cells are characterised and what their Liberty
holds is in `doc/characterisation.md`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). `make test` runs `signoff run signoff/imtide.toml` whole on
what it has just built. Only a run whose last line is `SIGNOFF PASS` is signed
off. Its `liberty`, `logic`, `arcs` and `reference` checks read the written
Liberty of the CI sample and simulate it again. Open items, with their measured errors and reasons, stand in
`signoff/pending`, and no release is cut while it holds a row. The
specification's kind, kit, corners and bounds are in
`signoff/imtide.limits.toml`, an equal copy of the locked file, which both
configurations include and which is never edited. A row under the name of a
configuration may never name an accuracy row, `arcs` or `reference`, and
`make test` stops when one does. A noise row excuses one check (`noise_peak`
or `noise_time`) of one case in one layer class, for example
`drivers:noise_time:INVx1_ASAP7_75t_R/tt/rise/M2-M3` or
`pairs:noise_peak:BUFx4_ASAP7_75t_R+INVx1_ASAP7_75t_R/ss/fall/M6-M7`, and its
reason begins with "up to X mV" or "up to X times its bound", the largest
error that the row allows.

## What you need

| Item | Where it comes from |
|---|---|
| ngspice 45 with the BSIM-CMG OSDI model | the machine (`$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi`) |
| ASAP7 platform and kit | `$FLOW_HOME/platforms/asap7` and `$PDK_ROOT/asap7`; `.ci/run` defaults them to `/opt/orfs/flow` and `/opt/pdk` |
| `signoff` | the machine |
| Yosys 0.69 with `yosys-abc`, OpenSTA 3.1.0 (`sta`) | the machine; the mapping check and the SPEF reads call them |
| C++17 compiler, CMake, Eigen, toml++, nlohmann-json, CLI11, fmt, GoogleTest, zlib, OpenSSL, ccache, gnuplot, Python 3 | Debian packages, installed by `make deps` (gnuplot comes as `gnuplot-nox`) |

Every package named for the project was served by Debian.

## Layout

| Folder | Contents |
|---|---|
| `src/kit` | tech LEF, shipped Liberty headers, cell resolver, netlist conversion, logic states for `.nodeset` |
| `src/wire` | equations 14 to 17, the L - M check, the segment rule, stack files, the multilevel heat equation and the temperature split |
| `src/spice` | deck rendering, the ngspice worker pool and its cache |
| `src/deck` | corner settings, cell uses and instance lines, run folders, and the coupled and linear ladder decks |
| `src/char` | characterisation of the driver cells: arcs, pin capacitance, tables, DC sweeps, power, the checks between grid points and the data file |
| `src/model` | equations 22 to 29 and the driver models: ladder moments, Pade fits, the table-driven driver with its Foster load and R_d iteration, its behavioural ngspice deck, and the Thevenin terms of the first release with their start runs and fit |
| `src/bench` | the noise bench, the comparison of noise models, the single-net study, the paper's Table 2 bench, the deck cost bench and the pending-list reader |
| `src/format` | SPEF and Verilog of a coupled pair, and the Liberty writer |
| `synth/` | Yosys script and the mapping check of each written library |
| `sta/` | OpenSTA scripts: the SPEF read and the timing of the mapped design |
| `templates/` | SPICE deck templates |
| `tools/` | generators of committed inputs (the ASAP7 stack file, the thermal hand values, the paper's Table 2 fixture and the random draw of lengths) and of the Liberty error reports (`liberty_report` for the CI sample and `liberty_full_report` for the whole library, which share `liberty_errors.py`) |
| `tests/unit/` | GoogleTest sources |
| `tests/tools/` | tests of the Liberty error reports on the made-up sign-off runs in `tests/cases/liberty_report` and `tests/cases/liberty_full_report` |
| `tests/cases/` | inputs that the project writes (stack file, bench lengths and sample, the random draw of lengths, test decks, the Liberty grid, the mapping design and the test libraries of the mapping check) |
| `signoff/` | `imtide.toml`, `imtide_full.toml`, `imtide.limits.toml` (locked copy) and `pending` |
| `doc/` | user guides (`noise_study.md`, `characterisation.md`) and design review table |
| `reports/` | short committed reports, each naming its run |
