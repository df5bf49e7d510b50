Design review
=============

Each row below is a fault in the plan, shown with a concrete case worked with
the kit's numbers or a short ngspice run, with its fix and the test or run that
covers it. Rows 1 to 12 come from the review of the plan before any design
work, rows 13 to 17 from a second review of the plan, rows 29 to 45 from a
read of the Release 1 spine as a new user would use it, and the other rows
from the project's own measurements, each naming the run that showed it.
Rows 46 to 50 come from building the driver cells' Liberty, rows 51 and
52 from running it on the whole library, and rows 53 to 56 from holding the
written Liberty to second ngspice decks and from a probe of the characterise
command. Rows 57 and 58 come from a run of ``make run`` as a new user would
make it and from a second random draw of lengths, rows 59 to 64 from
building the table-driven driver model, and row 65 from holding large-load
energy to converged runs.

A part that is not built yet is marked so, and its case stands on
``signoff/pending`` until the part lands with its covering test.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - With the paper's thickness on ASAP7 widths, equation 15 gives a mutual
       inductance above the self inductance on every layer (M/L is 1.06 on M4
       and 1.18 on M7 at 1000 um). The inductance matrix is not passive and
       ngspice stops with "Timestep too small".
     - serious
     - ``check_passive`` stops every net whose L - M is not positive and names
       the layer and (w + t)/(w + s). ASAP7 studies read the stack file
       ``tests/cases/stacks/asap7_kit.toml`` (t = h = 2 w), where M/L is 0.86
       to 0.91.
     - ``WirePassive.*`` (the paper's defaults stop on every layer and name
       the source of the thickness on M7 at 100 um, the stack file passes on
       M1 to M9 at 100 and 2000 um, and the check stops at L = M and passes
       just under it)
   * - 2
     - In a ``.control`` loop a point with k = 1.17 printed "Timestep too
       small" and "aborted", then a peak from the cut waveform. The next point
       ran and ngspice exited 0, so a rule based on the exit status kept the
       value.
     - serious
     - Each point is framed by tagged echo lines and echoes its last time
       point. A point fails on "aborted" inside its block, on stopping short
       of its stop time, on an error line, on a missing or non-numeric
       measure, or on a non-zero exit.
     - ``SpiceRunner.AbortedPointInsideLoopFails`` and the other runner tests
   * - 3
     - Opposite-direction crosstalk on 1000 um of M7 with INVx1 drivers: a
       late aggressor pulls the settled victim back through 50 %, so the
       stage delay grows with skew without end and the SDF max is set by
       where the sweep stops.
     - serious
     - Not built yet (crosstalk stages). The rule is fixed: the glitch is
       checked first, and a crossing of the receiver threshold is a functional
       noise failure with no delay. The stack file lowers Cc/Cg from about 100
       to 2.8.
     - not built yet
   * - 4
     - Grounding Cc with factor 2 (max) or 0 (min) and a pin-to-pin SDF missed
       whole stages by 14 to 32 % (max) and 18 to 84 % (min), because the
       Miller shift at the driver pin was lost.
     - serious
     - Not built yet. The SDF will carry the driver's IOPATH and the
       INTERCONNECT delay, both as (min::max) from the same stage runs, the
       receiver slew goes in with ``set_assigned_transition``, and the SPEF is
       read with factor 1.
     - not built yet (path bench, 10 % on every path)
   * - 5
     - A transposed Pade matrix makes every fit unstable, so every point fails
       with no value and a sign-off that counts a crash as no catch would not
       see the fault.
     - serious
     - The noise bench prints the count of unstable fits as a figure, and the
       sign-off holds it to zero.
     - ``noise_unstable_fits`` row and the ``pade_transposed`` fault of
       ``signoff/imtide.toml``
   * - 6
     - If INVx1 misses its bound and is left out, Yosys cannot map and the
       path netlists name a missing cell.
     - serious
     - INVx2 joins the library. The mapping check fails a library that Yosys
       cannot map: abc 0.69 needs an inverter, a buffer and three kinds of
       cell, so a library left with INVx1, INVx2 and BUFx4 alone fails too.
       Path netlists built from the cells written are not built yet (Release
       2).
     - ``tests/synth/run_tests.sh`` (cases ``no_inverter``, ``no_buffer``,
       ``two_kinds``); ``make mapping`` on each written library
   * - 7
     - A coupled point with cells costs about 0.5 ms of one core per time
       point, so its cost follows its stop time and largest step. BUFx4 on
       INVx1 on M7 with a 1 ps step took 0.12 s at 100 um and 2.0 s at
       2000 um, and 6.3 s at 2000 um with a 0.365 ps step (run
       ``timing-issue8``).
     - serious
     - A noise transient is bounded by count (row 21), its largest step is
       a twentieth of the input edge (row 20), n uses the driver's unloaded
       edge, and CI runs a fixed sample.
     - ``reports/timing.md`` (run ``timing-issue8``); CI time on two cores
   * - 8
     - The Liberty stage was priced at the kit's 7 x 7 grid and 0.05 s a
       point, but one AOI22x1 arc point took 0.16 s of ngspice CPU (run
       ``timing-issue8``), and the whole library took 16560 s of ngspice CPU
       for 100017 points, 0.17 s a point (runs ``char-full-tt``, ``-ss`` and
       ``-ff``).
     - serious
     - CI characterises a fixed sample of five cells at three corners, with
       one ngspice process for every arc and edge and one model load for its
       179 points. ``make full`` characterises all 21 cells and signs them
       off with ``signoff/imtide_full.toml``.
     - ``reports/characterisation.md`` and ``reports/liberty_full.md``
       (points per core-second and the overhead ratio); CI time on two cores
   * - 9
     - A fault's copied CMake folder still built into the original folder, so
       the patched copy ran unpatched code.
     - serious
     - The CMake folder is ``build/cmake``. A fault build removes it and
       configures afresh in its copy, with ccache (``CCACHE_BASEDIR`` is the
       project root). Deck hashes use root-relative paths, so the copy reads
       the same simulation cache.
     - ``SpiceCache.KeyIgnoresProjectRootAndFollowsIncludes``; the sign-off
       ``faults`` check (``cc_dropped``, ``pade_transposed``)
   * - 10
     - At the paper's current density the heated-versus-cold peak noise moves
       by 0.1 to 0.3 mV on a 2000 um line, under the 1 mV floor.
     - serious
     - The thermal profile of equations 1 to 12, the heated segment list of
       equations 19 to 21, ``imtide wire`` and the heated ladders of the
       paper's Table 2 bench are built. The study and the noise bench still
       build cold ladders, and the density list (row 17) and the
       heated-versus-cold proof are not built yet.
     - ``ThermalProfile.*``, ``HeatedSplit.*`` and ``HeatedSegments.*``; the
       ``tavg_tmax`` fault; the ``sow:release3:heated_ladders``,
       ``review:density_list`` and ``sow:release3:proof`` rows
   * - 11
     - Exchanging T_avg and T_max on a 2000 um line changes each segment
       resistance by only 1.5e-5 relative.
     - minor
     - A unit test checks R1 < R2 on the heated line and every segment
       against a hand calculation of equations 19 to 21 at 1e-9. With the
       project's readings the two temperatures differ by 9.0e-5 K on that
       line (R2/R1 - 1 = 2.7e-7), not the 0.005 K that the plan gives, and
       the test still sees the exchange.
     - ``HeatedSegments.EveryResistanceByHand``; the ``tavg_tmax`` fault
   * - 12
     - A MAJx2 deck that needed ``noopiter`` to find its operating point ran
       for over 10 minutes.
     - minor
     - Every deck sets its operating point with ``.nodeset`` from the logic
       state of each node, found by switch-level evaluation of the kit
       netlist, and bounds its transient by count.
     - ``LogicOperatingPoint.EveryCellKind``
   * - 13
     - Second review, case 1. The aggressor skew window starts at the quiet
       victim's far-end 10 % point, so a leading aggressor that gives the
       least same-direction delay is never tried and the SDF min is too long
       for hold.
     - serious
     - Not built yet. The rule: the sweep starts at least one glitch peak
       time before the victim's far-end 10 % point, and is extended whenever
       the extreme delay falls on its first or last skew.
     - not built yet
   * - 14
     - Second review, case 2. With opposite switching the victim crosses 50 %
       more than once, and a first-crossing measure hides the crosstalk.
     - serious
     - Not built yet. The rule: maximum delay is the last 50 % crossing and
       minimum delay the first, at the receiver pin and at the path endpoint,
       in the stage and the path decks.
     - not built yet
   * - 15
     - Second review, case 3. Wires stayed at the 105 C substrate temperature
       in every corner, so at ff (0 C) a cold line's resistance was 1.45 times
       its 0 C value.
     - serious
     - A cold wire takes the corner's temperature from its Liberty header
       unless one is stated, and the report names the value and its source.
       The paper's Table 2 re-run keeps 105 C.
     - ``Noise.WireTemperatureFollowsCorner``; the noise report header
   * - 16
     - Second review, case 4. The noise gate took the worst error over the
       driver models written, and a model is written only when it passes, so
       the gate could not fail. A refit under the dropped-Cc fault would list
       every cell and pass.
     - serious
     - The bench judges every arc (cell, corner and edge) of the sample
       except those that the committed pending list names, fails when none is
       left, and counts a listed arc that now meets the bounds as a stale row
       (bound 0). No run writes the pending list.
     - ``noise_judged_arcs`` and ``noise_stale_rows`` rows
   * - 17
     - Second review, case 5. The noise shift grows with J squared, so the
       highest listed density, 4e10 A/m^2, gives about 1.6 mV on the 2000 um
       M4 line, under five times the 1 mV floor. The noise half of the proof
       is never judged.
     - serious
     - The density list and its judged shifts are not built yet. The rule:
       the density list reaches 8e10 A/m^2 (about 6.5 mV on that line), the
       runaway check stands, and each layer class needs one judged noise
       shift and one judged delay shift.
     - the ``review:density_list`` row; ``ThermalRunaway.*`` for the runaway
       check
   * - 18
     - The plan's noise model, the paper's Pade fit of equation 28 with four
       fitted Thevenin terms, meets no arc of the CI sample at any corner:
       worst peak-time errors of 1.2 to 3.3 times the 5 % or 2 ps bound on
       the unseen lengths, and peaks up to 17.7 mV off (runs
       ``forms-paper-0-tt``, ``-ss`` and ``-ff``). Against a linear ladder
       the paper's form alone is 6.5 % low and 7.3 % late on 1000 um of M4.
     - serious
     - The bench no longer fits anything. Each aggressor is its own
       ``dc_current`` tables with their Miller capacitances, each victim the
       holding resistance of its own output stage, and the far end takes the
       delayed form, which follows a linear ladder within 1 %. The fitted
       Thevenin terms stay only as a comparison column of
       ``reports/noise_forms.md``.
     - ``reports/noise_forms.md``; ``Linear.PadePeakAgainstNgspice``;
       ``noise_peak_time`` row
   * - 19
     - The kit's extracted netlists hold 10 uohm shorts. With them the
       operating point of NAND2x1 (A = B = 0) and of MAJx2 (A = B = 0, C = 1)
       fails in Newton, gmin and source stepping alike, nodesets or not, and
       ngspice falls back to a transient operating point.
     - serious
     - The conversion raises every resistance below 1 mohm to 1 mohm, and
       every run sets ``optran 1 1 1 0 0 0`` so that an operating point that
       still fails ends the point at once. With the floor, the 38 operating
       points of the seven kinds (R flavour, tt, every input vector) solve
       without gmin or source stepping and match each cell's logic function.
     - ``LogicOperatingPoint.EveryCellKind``; ``KitNetlist.TinyResistorsRaised``
   * - 20
     - A largest step of a twentieth of the driver's unloaded output slew
       (0.365 ps for BUFx4 at tt) gives a 2000 um M7 point 11002 time points
       and 6.3 s.
     - minor
     - The largest step is a twentieth of the input slew (1 ps): 4022 time
       points and 2.0 s, with the peak unchanged to 0.01 mV and its time to
       0.25 ps.
     - ``reports/timing.md`` (run ``timing-issue8``)
   * - 21
     - A stop time of three analytical peak times ties every deck to the
       model under test. A fault build that patches the stamps or the Pade
       fit changes every stop time, misses the simulation cache and runs the
       whole bench again, and a transposed Pade matrix leaves no stop time at
       all, so the bench stops and the fault counts as no catch.
     - serious
     - A noise point stops twice the driver's unloaded delay plus the
       aggressor's Elmore delay after the input ramp, plus the edge. The bound
       comes from the segment list and the start runs alone. When it came in
       (commit cd9139e), it gave the same ngspice peaks and times as the old
       rule on all 64 tt points of the two-cell sample of that time (run
       ``dev-elmore-tt`` against ``forms-paper-1-tt``). The old rule is gone
       and neither run's folder is kept, so the comparison cannot be
       repeated.
     - ``Bound.ElmoreDelayByHand``; the ``faults`` check
   * - 22
     - OpenSTA 3.1 parses a SPEF ``*INDUC`` section with no warning but drops
       its values, rejects mutual inductance with a syntax error, and, given
       the deck's series R and L with their middle node, silently cuts the
       net open (wire capacitance 0).
     - minor
     - The SPEF leaves inductance out and says so in a comment line and in
       its result. Each segment is one resistor from node k-1 to node k, with
       Cg and Cc at node k, and every coupling is written in both nets'
       sections, because OpenSTA adds it only to the net whose section holds
       it.
     - ``Spef.*`` tests (totals against equations 16 and 17, OpenSTA read
       with no warning)
   * - 23
     - On a long line equation 19 gives n* = 1 (the 2000 um M4 line of the
       stack file has n = 20 and L_D = 1.5 um), so "at the two ends" cannot
       hold: one varying segment is all there is.
     - minor
     - The single varying segment goes to the driver end (ceil(n*/2)); from
       n* = 2 on, the far end has its share.
     - ``HeatedSplit.*``
   * - 24
     - On the paper's own 65 nm global lines (M7 to M10 of Table 1 at 800 to
       2000 um) the victim's far end first swings 86 to 108 mV below its rail
       and then rises to its peak. The paper's form gives peaks 42 to 51 %
       under both the paper's analytical column and a linear ngspice ladder,
       and the delayed form has no stable fit (skew 2.07 to 2.62).
     - minor
     - None, because the table is compared and not gated, and the ASAP7 lines
       of the studies are resistive and glitch one way. The report states it
       with the chosen R_d (192 ohm) and lengths (each layer's heat-model
       length).
     - ``reports/paper_table2.md`` (run ``paper-table2``)
   * - 25
     - Second review of the changed design. The driver models were applied
       to any layer and length, though only M4 and M7 at 150 to 2000 um are
       judged, so a study of INVx1_R on 300 um of M9 at tt gave model figures
       that no bench had judged.
     - serious
     - Nothing is fitted to a wire, so no length or layer is a training
       one. The CI bench judges M2, M4, M7 and M9 at 250, 1000 and 2400 um
       (M2 to 1000 um), and ``make full`` every layer M2 to M9 at six
       lengths, whose run is not made yet and stands on the pending list
       (``sow:release1:full_layers``).
     - ``noise_judged_arcs`` row; runs ``issue20-noise-tt``, ``-ss`` and
       ``-ff``
   * - 26
     - Second review of the changed design. Pairs of two drivers, built from
       the fitted terms of both, miss by up to 35.3 mV (BUFx4 on INVx1, M7,
       600 um, tt) and 3.48 times the time bound, and were listed nowhere.
     - serious
     - Each cell of a pair is its own characterisation data (row 18), and
       the worst pair peak error of the CI sample is now 11.97 mV (runs
       ``issue20-noise-*``). Every pair check that misses stands on the
       pending list with its figure, pairs count in the bench's worst
       figures like arcs (row 30), and a listed check that meets its bound
       is stale.
     - ``noise_peak_error``, ``noise_peak_time``, ``noise_grown_rows`` and
       ``noise_stale_rows`` rows; ``Judge.UnlistedPairCounts``
   * - 27
     - Second review of the changed design. ``max_at`` returns a sample time,
       so with a 1 ps step the ngspice peak time can be off by 0.5 ps, a
       quarter of the 2 ps floor. NAND2x1_R at tt (falling, M7, 150 um)
       reads 45.0 ps against the model's 42.5 ps and misses at 1.10 times its
       bound (run ``ci-noise-tt``), where a reading 0.25 ps earlier would
       meet it.
     - minor
     - Open. The arc stays listed. A refinement of the extremum between
       samples is not built yet.
     - the NAND2x1_R row of ``signoff/pending``
   * - 28
     - Second review of the changed design. A study of XOR2x1_R on 2500 um of
       M2 at tt stops on the falling edge with "Timestep too small" at
       0.012 ps, before anything switches (node a60, the aggressor's far end,
       M/L 0.908). The rising edge runs, and the falling deck runs with the
       coupling coefficient lowered to 0.5 (run ``review-m2-2500``).
     - minor
     - Open. The study reports the failed edge with the deck, the point and
       the ngspice message beside the rising edge's figures, and exits 1.
       The bench's lengths and layers do not reach the case.
     - the ``tests:study_timestep:XOR2x1_ASAP7_75t_R/M2/2500um`` row; runs
       ``review-m2-2500`` and ``review-m2-2500-issue19``
   * - 29
     - The sign-off configurations set the kind, the kit, the corners and the
       bounds themselves, so an edit of either file could loosen a bound of
       the specification with nothing to notice it.
     - serious
     - Both configurations include ``signoff/imtide.limits.toml``, an equal
       copy of the locked specification, and set none of its keys.
     - ``signoff lock`` and the ``lock`` and ``goals`` checks of
       ``signoff run``; ``Noise.SignoffCornersMatchHeaders`` reads the corners
       from the limits file
   * - 30
     - A pending row excused a driver arc from every check, and pairs were
       never judged. A change that raises the peak error of
       INVx1_ASAP7_75t_R/ss/fall from 8.5 mV to 40 mV passed, because its row
       names a peak-time miss.
     - serious
     - Each row names the one check it excuses (``drivers:noise_peak``,
       ``drivers:noise_time``, and ``pairs:`` alike) and begins its reason
       with the largest error it allows. The other check is judged, the
       listed one is held to its row (``noise_grown_rows``, bound 0), and
       pairs count in the worst figures like arcs, which retires
       ``noise_unlisted_pairs``. A row that cannot be read stops the bench.
     - ``Judge.ListedArcIsJudgedOnItsOtherCheck`` (the 40 mV case);
       ``Judge.GrownAndStaleRows``; ``Judge.UnlistedPairCounts``;
       ``Pending.RefusesBadRows``
   * - 31
     - A row under the configuration's own name, such as
       ``imtide:spec:noise_peak_error``, excuses a whole spec row, and a
       SIGNOFF OPEN verdict exits 0, so CI passes with an accuracy gate unmet.
     - serious
     - ``imtide pending`` runs before the sign-off in ``make test`` and
       ``make full``. It stops on a row whose name covers ``imtide`` or
       ``imtide_full`` (patterns and variants too) and that names ``arcs``,
       ``reference``, or a spec, goal or bench row of noise, stages, paths or
       the heated shift.
     - ``Pending.AccuracyRowsUnderTheConfigurations`` (eight such rows
       refused, ``signoff/pending`` accepted)
   * - 32
     - The peak-time bound came from ``[bounds]`` of the sample file, which
       nothing checked. ``time_fraction = 0.10`` passed CI with a 10 % bound.
     - serious
     - The bounds are constants of ``NoiseBounds`` (15 mV, 5 % or 2 ps) and a
       sample that sets ``[bounds]`` is refused, even with equal values.
     - ``NoiseSample.BoundsAreRefused`` (each value just past its bound, and
       0.10); ``PassRule.JustPastEachBound``
   * - 33
     - The driver models recorded a judged span of 100 to 2000 um, training
       and unseen lengths together. ``imtide study --layer M4 --length 120``
       used fitted terms on a length that nothing judged.
     - moderate
     - The span was made that of the unseen lengths alone. Since nothing is
       fitted now (row 18), the driver figures hold no span and every length
       is unseen, and a sample that sets training lengths is refused.
     - ``NoiseSample.FitSettingsAreRefused``
   * - 34
     - ``build/models/drivers_<corner>.json`` was rewritten by every bench
       run. A run of a one-driver sample shrank it from five drivers to one,
       and a later study applied terms of another form as "fitted".
     - serious
     - The bench writes its driver figures to its own run folder with the
       characterisation run, sample, slew and stack that made them. The study
       reads no bench file, only the characterisation run that
       ``--characterisation`` names, and refuses one of another corner or
       one that lacks its cells (row 57).
     - ``NoiseRun.RefusesCharacterisationData``; ``StudyData.*``
   * - 35
     - The header check ignored unknown cards, and ``.param vdd=abc`` ended
       in "internal error: stod" (exit 3).
     - moderate
     - Every card other than the corner's model ``.include``, ``.option
       seed``, ``.temp`` and ``.param vdd`` is refused, and a bad number is
       named with its file and line.
     - ``Header.RefusesEveryOtherCard``
   * - 36
     - A stack file that left out ``height_um`` or ``thickness_um`` of a layer
       took the paper's value for it (exit 0), and a missing M7 thickness
       ended in "metal is too thick for its pitch" with no file or key.
     - moderate
     - A layer table must give ``thickness_um``, ``height_um`` and
       ``heat_length_um``, or the read stops naming the file, the line, the
       layer and the key. The generated stack file writes the paper's
       heat-model lengths, and the passivity message names the source of the
       thickness it used.
     - ``WireStack.BadFilesAreRefused`` (``bad_missing_height.toml``,
       ``bad_missing_thickness.toml``); ``WirePassive.PaperDefaultsStopOnM7``
   * - 37
     - On SIGTERM the bench exited and left its ngspice children running
       under pid 1.
     - moderate
     - Each child asks the kernel for SIGKILL when its worker thread ends
       (``PR_SET_PDEATHSIG``) and exits at once if its parent has already
       gone, so the children end on SIGINT, SIGTERM or any other death.
     - ``SpiceRunner.ChildrenEndOnSigterm`` and ``ChildrenEndOnSigint``, which
       found ngspice still running after the signal before the repair
   * - 38
     - A failed point wrote 0.0000 into the peak and error columns of the
       CSV, a value that a reader takes for a measurement.
     - moderate
     - A figure that a point lacks is left empty, in the CSV and the report,
       and the status column gives the reason.
     - ``NoiseReport.FailedPointHasNoFigures``
   * - 39
     - A failed run left the report of an earlier run in its folder with
       nothing to mark it as old.
     - minor
     - The noise bench, the study, the paper table bench, the timing bench
       and the wire command empty their report folder when they start. A run
       name must be one plain name.
     - ``NoiseReport.FreshFolder``
   * - 40
     - ``bench noise`` exited 0 when points failed, against the sign-off's
       command contract.
     - moderate
     - The bench exits 1 when any point or start run failed, after printing
       its figures.
     - ``NoiseReport.ExitStatus``
   * - 41
     - About twenty expected temperatures of the thermal tests came from an
       evaluation outside the tree, which nobody could repeat.
     - minor
     - ``tools/thermal_hand_values`` evaluates equations 1 to 12 in 40 digits
       from the LEF, the stack file and the paper's constants, and the test
       names it. Every value agrees within the test's own tolerance.
     - ``ThermalProfile.KitStackByHand`` and the other thermal tests
   * - 42
     - ``reports/timing.md`` and its test described the old stop time of
       three analytical peak times, and the test could not tell it from the
       bound that the noise bench uses.
     - minor
     - The timing bench builds its ladders with ``bounded_case``, the test
       holds the stop time to a hand sum of the bound, and the report was
       written again from a new run.
     - ``Timing.LadderStopTimeIsTheNoiseBenchBound``; ``reports/timing.md``
       (run ``timing-issue8``)
   * - 43
     - ``make run`` answered differently on a fresh clone than after ``make
       test``. With no driver models it took start terms, which no bench had
       judged, and it stopped with "FLOW_HOME is not set" in a shell without
       the kit variables.
     - serious
     - The study reads the characterisation data of its aggressor, victim
       and receiver from the run that ``--characterisation`` names, which
       ``make run`` makes first (row 57), so there are no models to lack. An
       edge whose model or ngspice point fails gives exit status 1. The
       Makefile defaults ``FLOW_HOME`` and ``PDK_ROOT`` as ``.ci/run`` does,
       the command says what to export when either is unset, and the glitch
       table goes to standard output as well as the report.
     - ``StudyData.*``, ``StudyRun.FixtureNetSucceeds``;
       ``KitOpen.UnsetVariablesFail``
   * - 44
     - The stack file's capacitance was never compared with the platform.
       ``setRC.tcl`` gives 0.147 to 0.189 fF/um on M2 to M7, and Cg + Cc of
       the stack file, for a wire with one ground plane and one neighbour, is
       0.073 fF/um (50 to 62 % low).
     - moderate
     - None in this change, and the stack is not changed. Equation 16 counts
       one ground plane under the wire and equation 17 one neighbour, while a
       routed ASAP7 wire has a layer above and below it and a neighbour on
       each side. Twice Cg + Cc is 0.146 fF/um, which is still 21 % under
       ``setRC.tcl`` on M2, 23 % on M4, 17 % on M6 and 15 % on M5, and
       within 6 % on M3 and M7. The stack file's geometry does not explain
       that remainder. Each layer that misses on the one-neighbour comparison
       stands on the pending list with both figures.
     - ``WireStack.CapacitanceAgainstPlatform``; the
       ``tests:stack_capacitance`` rows
   * - 45
     - Two random draws of lengths (seeds 20261220 and 20261221, log-uniform
       in 120 to 2400 um) found checks that miss on lengths the committed
       sample lacks. On the table-driven model the time error of a case
       peaks between 250 and 1000 um on M4 and M7 (for INVx1 falling at tt,
       2.03 times the bound on 636 um of M4 against 1.82 on the CI lengths).
     - moderate
     - None to the model in this change. Each draw is kept as a sample under
       ``tests/cases/draw/`` (``noise_draw_20261220.toml`` and
       ``noise_draw_20261221.toml``) with its generator, and each miss
       stands as a ``draw:noise:SEED:`` row with its figures, 71 in all.
       Such rows excuse nothing, and CI does not run the draw.
     - runs ``draw-20261220-issue20-tt``, ``-ss`` and ``-ff``, and
       ``draw-20261221-issue20-tt``, ``-ss`` and ``-ff``
   * - 46
     - Arc decks with a largest step of a twentieth of the input ramp, up to
       10 ps, gave BUFx4 too long a fall slew at 160 ps and 0.72 fF. A slow
       ramp into a small load switches the output in a few ps, so the
       sign-off's ``arcs`` check failed at that grid point.
     - serious
     - The largest step is a fifth of the output time constant (the drive
       resistance at half swing from the DC sweep times the load plus 2 fF),
       a fifth of the ramp and 10 ps at most. The same point then gives
       14.75 ps at tt (run ``char-ci-tt``).
     - sign-off ``arcs`` at grid and between points; runs ``char-ci-tt``,
       ``-ss`` and ``-ff``
   * - 47
     - XOR2x1 and NAND2x1 arc points stop with "Timestep too small" at
       steps above a third of the ramp, and now and then at shorter ones
       (XOR2x1 at 20 ps and 23 fF stops with a 4 ps step and runs with
       2 ps). ngspice then exits 1, which fails every point of its deck.
     - moderate
     - A failed point is run again in a deck of its own with half the
       largest step, at most three times. The report gives the count of such
       points, and a point that still fails leaves its cell out.
     - ``characterisation.md`` of each run (0 to 3 points a corner in runs
       ``char-ci-tt``, ``-ss`` and ``-ff``)
   * - 48
     - ``ccsn_last_stage`` describes the stage that drives the output. In
       BUFx4, XOR2x1 and MAJx2 that stage is driven from an internal node,
       which the kit's netlist does not bring out.
     - moderate
     - The table over the input pin that first stood here described both
       stages with no delay between them, and row 55 replaces it. The
       internal node is forced in a copy of the subcircuit with the node as a
       port, and each channel-connected block gets its own group. OpenSTA,
       Yosys and abc accept even a malformed noise group without a word, and
       the sign-off does not simulate it, so the project's own tests are the
       only guard.
     - ``CharBuffer.*``; ``Tt/CharKindBlocks.*``
   * - 49
     - Over the ss Liberty OpenSTA prints a net's wire capacitance as a
       range (72.883438-72.883446), which the SPEF read took for a garbled
       line.
     - minor
     - Both ends are read, and each must match the written total.
     - ``Spef.AnnotationOfSta``; ``make spef-reads``
   * - 50
     - The mapping design's module was named ``small``, a Verilog keyword,
       which Yosys writes out escaped.
     - minor
     - The module is ``small_logic``.
     - ``make mapping``
   * - 51
     - The default arc took, at each grid point, the side state with the
       largest delay and that state's transition. The two states of XOR2x1
       are close in delay and far apart in transition, so the slowest state
       changed between grid points and the transition table mixed the two.
       On XOR2x1_ASAP7_75t_SL at ss, A to Y rising, such a table built from
       the state tables of run ``char-full-ss`` reads 59.4 ps at 140 ps and
       4.32 fF, where that run's own simulations of the two states give 51.3
       and 79.9 ps.
     - moderate
     - The default transition is the largest of the side states at each
       grid point, and the delay stays that of the slowest state. A default
       arc is judged at every grid-cell centre against the worst state there
       and leaves its cell out when it misses.
     - ``CharDefaultArc.*`` (a default arc just past and just under the
       bound); the default rows of ``arcs_<corner>.csv``
   * - 52
     - The default delay has a kink where two side states cross. The XOR2x1
       states cross between 11.52 and 23.04 fF, and the default arc from A
       falling on XOR2x1_ASAP7_75t_SL at ss read 3.2 ps high at 60 ps and
       17.28 fF, 1.02 of 5 % or 2 ps, on a grid without that load. The other
       flavours and corners reached 0.77 to 0.98 in that grid cell (runs
       ``char-xor2-ten-loads-tt``, ``-ss`` and ``-ff``). The sign-off's
       ``arcs`` check simulates one point between grid points per table and
       does not reach that centre.
     - serious
     - The grid holds 17.28 fF as well, which costs 10 % more points. The
       worst default arc of the 21 cells is then 0.79, on
       XOR2x1_ASAP7_75t_SL at ff between 23.04 and 46.08 fF, where its
       states cross at that corner.
     - runs ``char-full-tt``, ``-ss`` and ``-ff`` with the load and
       ``char-xor2-ten-loads-*`` without it
       (``tests/cases/liberty/grid_without_17p28.toml``);
       ``CharGrid.CommittedGridReads``
   * - 53
     - The arc decks tied a high side pin to the ``vdd`` whose charge they
       count, so the charge that the output couples into the side pin's gate
       was booked as supply energy and moved from ``rise_power`` to
       ``fall_power``. NAND2x1_R at ff, B when A, 40 ps and 5.76 fF, read
       0.4287 and -0.0180 fJ where a second run gives 0.4951 and -0.0828 fJ,
       and AOI22x1_SL at tt gave a fall energy of the wrong sign. The sum
       agreed, and each rise entry lay within the sign-off's factor of 1.35.
     - serious
     - Every side pin of an arc deck is on a source of its own. NAND2x1_R at
       ff then reads 0.4953 and -0.0827 fJ (run ``char-full-ff``).
     - ``CharSideEnergy.*`` (fails on the old bookkeeping, on swapped edges
       and axes and on C V^2 left in); ``Tt/CharSideEnergyKinds.*`` (one arc
       with a side pin of each kind)
   * - 54
     - ``dc_current`` was written positive into the output pin. The shipped
       sky130 I/O and cell libraries with noise data on this machine give the
       other sense: with the pull-up on and the output held at 0 V the
       current is positive. A noise tool would read every holding current
       with the wrong sign.
     - serious
     - The current is positive out of the block's output node. The file's
       header and ``doc/characterisation.md`` say so and cite the Liberty
       Reference Manual's ``dc_current`` group of ``ccsn_first_stage``, whose
       text read here gives where the current is measured but not its sense.
     - ``CharInverter.DcCurrentMatchesASlowRamp`` (both senses against
       slow ramps); ``Tt/CharKindBlocks.*`` (both senses of every block)
   * - 55
     - BUFx4, XOR2x1 (while the other pin is low) and MAJx2 carried one
       ``ccsn_last_stage`` over the cell's input pin through two blocks. For
       BUFx4 at tt the current through both blocks is 0.0734 mA at 0.35 V in
       and out, where the last block alone gives -0.0044 mA, and the last
       block's own Miller capacitance of 0.75 to 0.78 fF was missing. A noise
       tool would apply two blocks' gain with no delay between them. The
       input axis stopped at the rails, while the internal node of BUFx4
       reaches 0.730 V and -30 mV with 5 ps edges at tt. The Miller
       capacitance depends on the frequency (NAND2x1_R at ss from A, 0.421 fF
       at 10 MHz and 0.164 fF at 1 GHz), and the file did not say which.
       Figures from the tests named in the last column.
     - serious
     - The kit netlist is split into channel-connected blocks, and each arc
       gets a ``ccsn_first_stage`` for the block its pin drives and, where
       an internal node follows the pin into the output's block, a
       ``ccsn_last_stage`` for the block that drives the output, both inside
       the arc's timing group with ``is_inverting`` of the block. The
       internal node is forced through a copy of the subcircuit with the node
       as a port. Both axes run from -0.3 to 1.3 VDD, and the grid reader
       refuses less. The data keeps each forced node's capacitance, less the
       Miller capacitance of both blocks. The frequency, 1 GHz, is written in
       the Liberty header and the guide. A block that cannot be forced is
       left out and listed.
     - ``CharBuffer.*``; ``Tt/CharKindBlocks.*``; ``CharStages.*``;
       ``KitBlocks.*``; ``KitExpose.*``; ``CharGrid.*``
   * - 56
     - A probe of the characterise command on a built clone, with fake and
       real ngspice: a run whose ngspice fails on every point replaced a good
       Liberty with a file of no cells; a header with an unknown time unit
       deleted the old Liberty and wrote nothing; two runs into one library
       folder or one run folder both ran, and the last to finish won; a
       saved ``x.lib`` beside the library was deleted; an unknown cell was
       refused only after its run folder was emptied; a cell named twice was
       written twice; ``--cells`` took the next option as a cell;
       ``slew_derate_from_library : 0`` gave 358 lines of "TSTEP is invalid"
       and never named the header; a cache entry edited by hand to 1000 times
       the supply current gave a leakage 1000 times too large; NaN in a delay
       table passed the mapping check; and two points that failed every retry
       were reported as "0 points failed at first".
     - serious
     - Every argument and input is checked before anything is removed. The
       library file and the run folder are locked, and a second run stops
       with the holder named. The Liberty is written to a temporary name and
       renamed over its own name only. A failed run writes none and removes
       the older file of that name, saying so. The header reader refuses a
       derate outside (0, 1] and thresholds out of order, naming the file
       and the key. Cache entries carry a digest of their values. The writer
       refuses a value that is not finite, and ``check_mapping`` fails on
       one with the file, line and group named. The summary counts points
       failed at first, recovered and failed every retry. The sign-off
       configurations read the library file by its name.
     - ``CharacteriseCommand.*``; ``CharacteriseCommandNgspice.*``;
       ``CacheDigest.*``; ``LibertyHeaderValues.*``;
       ``LibertyWriterFinite.*``; the ``nan_*`` and ``inf_*`` cases of
       ``tests/synth/run_tests.sh``
   * - 57
     - On a fresh clone with an empty ``HOME`` and no kit variables, ``make
       run JOBS=3`` characterised the five CI cells at tt, ss and ff where the
       study needs two cells at tt, and fitted with eight ngspice workers
       because ``-j`` was not passed. It wrote a one-driver fit under the CI
       bench's run ``ci-noise-tt``, whose report still named
       ``tests/cases/noise_sample.toml``, so a second study with INVx2 stopped
       with "the sample of run ci-noise-tt does not hold INVx2_ASAP7_75t_R".
     - serious
     - ``make run`` characterises the study's aggressor, victim and
       receiver at tt into ``build/lib-study/`` (run ``char-study-tt``) and
       passes ``-j $(JOBS)`` to every step. The study takes no models, only
       that run's data, and refuses a run of another corner or one that lacks
       a cell, naming it.
     - ``StudyData.CellTheDataLackFails``, ``StudyData.OtherCornerFails``
   * - 58
     - A second random draw (seed 20261221) found misses whose cell, corner
       and edge were those of rows of the first draw, so seven new rows would
       have had the keys of old ones, and the check for rows listed twice
       covered only ``drivers:`` and ``pairs:``.
     - minor
     - Every ``draw:`` key holds its seed (``draw:noise:SEED:ITEM``), and the
       pending reader refuses any key listed twice and a draw key without a
       seed, naming the line of each.
     - ``Pending.RefusesBadRows`` (cases ``pending_twice_draw``,
       ``pending_twice_project`` and ``pending_draw_no_seed``); runs
       ``draw-20261221-tt``, ``-ss`` and ``-ff``
   * - 59
     - The victim's near-end glitch, which sets R_d, has no stable low-order
       fit. Its cumulants put the delayed form's delay below zero on every
       CI line (-4 ps on 250 um of M9 to -0.88 ns on 2400 um of M4), and the
       plain and the [1/2] Pade forms have a pole in the right half plane on
       most lines of 1000 um and longer.
     - serious
     - The near end takes no fit. The linear ladder itself is stepped by the
       trapezoidal rule on the integration's own step, with the aggressor's
       near end forced by the model's waveform, and R_d is read at the
       extremum of that glitch. The far end keeps the delayed form, whose
       unstable fits are counted.
     - ``TableDriverFixture.PredictsOneInverterPoint``;
       ``noise_unstable_fits`` and ``noise_model_failures`` rows
   * - 60
     - The model's peak time runs late against the transistor deck by a
       median of 8.0 % on M2, 5.3 % on M4, 3.9 % on M7 and 2.8 % on M9 at tt,
       on 195 of the 198 points, while every peak lies within 12 mV (run
       ``issue20-noise-tt``). With the receivers at both far
       ends replaced by their pin capacitance, the transistor deck of INVx1
       on itself, rising, on 1000 um of M2 moves its window midpoint from
       845.3 ps to 903.3 ps, where the model gives 912.7 ps and the same
       table-driven driver into the full ladder in ngspice 903.1 ps (run
       ``forms-issue20-tt``). The
       receiver's own Miller feedback pulls the flat top of the glitch down
       early, which a millivolt window magnifies.
     - serious
     - None to the model in this change, whose receiver is its pin
       capacitance. Each miss stands on the pending list with its figure, and
       a row names one case in one layer class, so that the case stays judged
       in the classes where it is met and the count of judged arcs counts an
       arc once in each class.
     - ``Judge.LayerClassRowsExcuseTheirClass``; ``reports/noise_forms.md``;
       hand runs of the study deck (not kept)
   * - 61
     - The two-branch Foster load puts its direct capacitance (4.81 fF for
       BUFx4 on 1000 um of M7) on the near end, which the ladder holds behind
       its first 595 ohm segment, so the model's near end crosses 10 % and
       50 % 2.2 and 2.0 ps late against the same driver into the full ladder.
     - moderate
     - None, because the load is the design's. The near-end test stands as a
       listed miss with its figures, and the same driver into the Foster load
       in ngspice meets the integration within 0.2 fs.
     - ``Behavioural.NearEndOfTheBufferAgainstTheLadder`` (row
       ``tests:near_end:``), ``Behavioural.DriverIntoItsFosterLoad``
   * - 62
     - The ``dc_current`` tables step their output axis by a tenth of VDD, so
       R_d is the chord of the first interval for any glitch under 70 mV at
       tt, and the secant settles in two steps there. At 0.1 V the table's
       R_d is 2.3 % above the cell's own V / I held low and 2.0 % above it
       held high.
     - minor
     - None in this change. A finer output axis near the rails belongs to
       the characterisation.
     - ``Behavioural.HoldingResistanceAgainstTheCell``
   * - 63
     - ngspice writes six digits of a vector into a ``meas`` line through
       ``$&``, a level error of 3e-7 V on the window's edge, and XOR2x1 on
       INVx2 at ff on 1000 um of M2 stopped with "Timestep too small" at
       2e-14 s from the first step that a print step equal to the largest
       step gave.
     - moderate
     - The window's level is taken from ``vecmax`` or ``vecmin`` at full
       precision and its edges are the crossings of the excess over it, and
       every coupled-ladder point prints at a tenth of its largest step.
     - ``NoiseWindow.*``; run ``issue20-noise-ff`` (no failed point)
   * - 64
     - The design expects the two-branch load to stay within 0.75 mV and 0.11
       of the time bound of the same drivers into the full ladder. On the CI
       sample the table model and that ngspice run differ by up to 1.76 mV
       and 0.71 of the time bound, the largest on BUFx4 falling on 1000 um
       of M9, so the table model meets 110, 163 and 76 of 198 points at tt,
       ss and ff where the behavioural run meets 138, 173 and 108.
     - moderate
     - None in this change. The gap is measured at every point of every
       corner, and part of it is the near-end capacitance of row 61.
     - ``reports/noise_forms.md`` (runs ``forms-issue20-tt``, ``-ss`` and
       ``-ff``)
   * - 65
     - BUFx4_R ``rise_power`` at 80 ps and 92.16 fF read 0.611 fJ, not
       0.774 fJ, from ``meas integ`` over 10 ps steps.
     - serious
     - Supply charge meter, load charge from its swing, input ramp in 20
       pieces.
     - ``Tt/CharLargeLoadEnergy.*``
