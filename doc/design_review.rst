Design Review
=============

1 Scope
-------

Before design work, reviewers who had no part in the architecture, and were given only the user's request and
the architecture, worked concrete cases through it with short ngspice and OpenSTA runs on the kit. The architecture
was fixed where a case failed. A second set of cases came from reading the fixed architecture and the specification,
without simulating, and is entered in section 3. After the first slice landed, the cost figures, the step rule,
the drift configurations and the annotation slews of the architecture were changed. A third round was made on
those parts by one reviewer with no part in the changes, with short ngspice runs of the CI case at tt, and is
entered in section 4. A fourth round, on the parts changed after the crosstalk landing, is entered in section 5,
and a fifth, on the linear playback and the handling of tied side inputs in OpenSTA, in section 6.
Findings are numbered 1 to 32 as in the Design Review of the Architecture. This document
keeps the result. Where the part that a finding concerns is not built yet, the row says so, and the part stands
in ``signoff/pending``.

2 First review
--------------

The findings of the first review are listed below, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - sg13g2_nand2_1, 300 um, 40 ps, tt, full-length coupling at minimum spacing over substrate. The coupling ratio
       is 0.64, a quiet victim glitches to 0.5 to 0.68 V, an opposite aggressor makes the receiver pin cross 50 %
       three times, and both alignment searches end on the window edge.
     - high
     - Wire values come from the Metal2 over Metal1 under Metal3 pattern, and the grid has coupled fractions 0.5
       and 1.0. An arrival is the last crossing in the window. Extra crossings are a noise figure, and a window-edge
       worst is a listed miss with its reason.
     - Wire values: ``tests/test_kit.py``. Last-crossing measures: ``tests/test_structure.py``. Sweeps, the
       crossing count and the window-edge rule: ``tests/test_crosstalk.py``, with the output crossings at each
       extreme counted in ngspice on made-up waveforms of one and three crossings. The bench prints the cases
       with a noise event, those with a propagated noise event and those with a window-edge worst.
   * - 2
     - The same case with the aggressor switching with the victim. SDF moves the receiver-pin arrival but not its
       slew, so the SDF minimum path is 16 % to 58 % above path_same.
     - high
     - The annotation is the SDF plus a Tcl file of ``set_assigned_transition -min`` and ``-max`` at the receiver
       pin. The delay-only result is a study figure and is not gated.
     - ``zapcouple/annotate.py`` and ``tests/test_annotate.py``. The ``annotated_max_path_error`` and
       ``annotated_min_path_error`` rows of ``signoff/zapcouple.toml``. On this kit the delay-only minimum path of
       the CI sample is 0.03 % off, because the final-edge slew stays near the quiet slew there, and 13.6 % off on
       the worst case of the sg13g2_nand2_1 grid (zapcouple read-me, section 8).
   * - 3
     - ngspice 45 starts two OpenMP threads and ``OMP_NUM_THREADS=1`` does not reach it. Two decks on two cores took
       84 s each instead of 1 s.
     - high
     - Every deck sets ``num_threads`` to 1 in its control block before the analysis, and the pool is sized from
       the cores granted.
     - ``runner.check_deck`` refuses a deck without it. ``tests/test_runner.py`` runs one deck and holds user CPU
       time between 0.7 and 1.1 of wall time.
   * - 4
     - The CI budget. A structure point costs about 1 s, the bench ran twice and each fault reran the bench at
       three corners, about 112 min against 60 min.
     - high
     - Sweeps loop in one ngspice process, windows come from the quiet run, ``signoff`` runs the CI sample itself,
       and each fault is one case at tt.
     - The CI sample runs once, under ``signoff``. Characterisation decks loop over their table with
       ``alterparam`` and ``reset``. The sweeps and glitch runs of a case share one ngspice session, and each
       fault is a ``zapcouple check`` command on the CI rise case. The CI time of each landing is printed by
       ``.ci/run``.
   * - 5
     - Faults 2 and 3 against the quiet path limit. Coupling times 1000 makes the measures find no crossing, and
       the receiver pin swap on sg13g2_nand2_1 moves the quiet path by only 0.5 % to 2.7 %.
     - high
     - The catchers are value checks. The SPEF total check catches fault 2, and the deck connection check and the
       baseline regression catch fault 3.
     - Both checks are built and fail on the faulted values in ``tests/test_checks.py``. Fault 2 is the
       ``coupling_x1000`` ``[[fault]]`` of ``signoff/zapcouple.toml`` (``tests/faults/coupling_x1000.patch``),
       caught by the SPEF total check before any deck runs. Fault 3 is the ``receiver_pin_swap`` ``[[fault]]``
       (``tests/faults/receiver_pin_swap.patch``), which swaps the receiver's path pin with its first side pin
       in the deck writer. The deck connection check names both pins and their nets, and the swap moves the
       quiet path of the CI rise case by 9.81 ps (2.55 %). Its second catcher is the baseline regression. The
       ``receiver_pin_swap_baseline`` ``[[fault]]`` runs the bench on the CI rise case against
       ``baselines/tt_ci_sample.csv``, which fails on 25 figures, quiet_path among them (394.47 ps against
       384.66 ps, bound 1.92 ps).
   * - 6
     - The Miller estimate as the independent value for delta_opposite. The measured delta is 1.9 to 2.9 times the
       estimate, so any tolerance that passes it also passes a halved figure.
     - medium
     - A hand-written deck of one structure, run at the reported worst alignment, within 5 % or 2 ps. The Miller
       estimate checks the sign only.
     - ``tests/cases/nand2_1_L300_f0p5_s40_rise_hand.sp`` run by ``zapcouple check`` at the reported worst
       alignments and at a fixed alignment (``tests/test_crosstalk_checks.py``, ``tests/test_hand.py``). Each
       delta over twice the Miller estimate must lie within 0.6 to 1.5 on the CI rise case, which catches half and
       double the delta there (``hand.miller_check``, ``tests/test_hand.py::test_miller_check``).
   * - 7
     - Reading the OpenRCX rules. The resistance column under OVER is half the RESOVER and ITF value, coupling is
       given only at 0.21 um, and the ITF plate estimate is far from the rules.
     - medium
     - The rows used are stated, the resistance is checked against the ITF sheet value, and the capacitances are
       taken from the rules file alone.
     - ``kit.wire_values`` and ``tests/test_kit.py``, including a sheet value just past 1 %.
   * - 8
     - Under ``signoff`` the kit's ``.spiceinit`` beside each deck shadows the one that ``signoff`` provides, and
       the machine's default PDK is another kit.
     - medium
     - ``PDK`` is set in every ngspice process, and each deck sets in its control block what it needs.
     - ``runner.run_deck`` and ``tests/test_runner.py`` (the copied ``.spiceinit`` is byte-equal to the kit's).
       The bench under ``signoff`` runs in CI.
   * - 9
     - ``report_annotated_delay`` prints only counts, so it cannot catch swapped rise and fall triples or an SDF
       in the wrong time unit.
     - medium
     - The check reads back the net delay per edge that OpenSTA reports after ``read_sdf``, on a case whose rise
       and fall differ.
     - ``annotate.sdf_readback`` in ``zapcouple check``, with swapped triples, an SDF in ns and equal rise and
       fall values failing in ``tests/test_annotate.py``.
   * - 10
     - sg13g2_nor3_2 at 1000 um in the ss configuration. The receiver-pin slew is about 3 ns, beyond the 2.5 ns
       top of the slew index, so OpenSTA extrapolates.
     - low
     - The longest wire is 600 um, the slew index reaches 5 ns, and a case whose lookups fall outside the indexes
       fails.
     - ``sta.check_indexes`` on every cell of both paths, ``tests/test_sta.py``, and the ``quiet_outside_index``
       row of ``signoff/zapcouple.toml``. The check runs on the STA of every case before ngspice starts, and a
       case outside fails the run with nothing simulated
       (``tests/test_bench.py::test_outside_index_fails_before_simulation``, at 1829, 2000 and 3000 um).

3 Second review
---------------

The cases of the second review are listed below with their outcome.

.. list-table::
   :header-rows: 1
   :widths: 4 34 16 46

   * - No.
     - Case
     - Outcome
     - Fix and cover
   * - 11
     - A timed-path row that drops the cases that miss it can never fail.
     - fixed
     - Each path row is the worst error over every case of the CI sample, noise events and window-edge cases
       included, and a case that fails to simulate or to time makes the bench exit non-zero. The ``quiet_cases``
       and ``crosstalk_cases`` rows fail when a case is missing (``bench.worst_annotated_error``,
       ``tests/test_bench.py``).
   * - 12
     - The alignment refinement cannot reach a worst point close to the next coarse point.
     - fixed
     - Each refinement round spans the interval on both sides of the current worst, for the pin and output
       extremes separately. ``tests/test_crosstalk.py`` reaches a peak 0.9 of a coarse step past a coarse point.
   * - 13
     - The SDF written at the alignment of the worst path does not carry the worst crosstalk delta.
     - fixed
     - The SDF carries delta_same and delta_opposite with the pin slews of their own alignments, and the
       path-aligned annotation is a study figure (``bench.TIMINGS``).
   * - 14
     - With the aggressor inverted, both catchers can agree with the fault near zero delta.
     - fixed
     - The generated and hand-written decks run at 0 ps, where the deltas of the CI rise case are -120 ps and
       +135 ps, and compare signed values. The Miller check needs each delta over twice the estimate within 0.6
       to 1.5. The
       ``aggressor_inverted`` ``[[fault]]`` is caught by ``fixed_delta_opposite`` and ``miller_opposite``.
   * - 15
     - No step maps a design with Yosys, so a wrong Liberty function could ship.
     - fixed
     - ``tests/test_yosys.py`` maps ``tests/cases/yosys_small.v`` with every written library, fails on any
       warning, and proves the mapped netlist equal to the source with the Liberty functions and with the kit's
       cell Verilog. A library with a wrong sg13g2_nand2_1 function fails the proof in the same file. With the
       eight library cells the mapping uses sg13g2_a21oi_2, sg13g2_mux2_1, sg13g2_nand2_1, sg13g2_nor3_2,
       sg13g2_xor2_1 and sg13g2_inv_1, and a mux table with an inverted select fails the proof. The kit's
       sg13g2_mux2_1 model is a UDP, which neither Verilog reader takes, so the test turns its table into an
       assignment and fails on a table that it cannot read.

4 Review of the changed parts
-----------------------------

The findings of the third round are listed below. The rule of each finding that is not built yet is written
into the ``signoff/pending`` row named in its last column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - On the CI rise case, a receiver-pin slew measured between the last 20 % and 80 % crossings takes in the
       recrossing bump, 445.6 ps at the worst opposite alignment against 300.8 ps quiet. The Liberty then adds
       28 ps of receiver delay that ngspice does not show, and the annotated rows are 5.4 % and 5.8 % off where
       the right slew gives 0.1 % and 0.6 %.
     - medium
     - ``set_assigned_transition`` takes the slew of the final edge at the receiver pin. At one point the STA
       receiver delay at the assigned slew must agree with the ngspice receiver delay at the same alignment
       within 2 ps.
     - ``crosstalk.final_edge_slew`` (``tests/test_crosstalk.py``). The receiver delay check of
       ``zapcouple check`` missed its 2 ps by 3.6 ps and 6.2 ps on the CI rise case with the nine-by-nine
       index. With the 19 by 15 index (finding 25) the max path holds (0.12 ps) and the min path misses by
       2.99 ps, a listed miss in ``brief:crosstalk:receiver_delay``. The same comparison on every case of a
       bench run is a study table of the crosstalk report (``annotate.receiver_delays``).
   * - 17
     - tt_step was stated once as a 5 ps step and once as five times the step of the rule. The step rule already
       runs near 6 ps, so a 5 ps step is no coarser than tt and shows no drift.
     - medium
     - Every maximum step of tt_step is five times that of the step rule. The factor is printed in the drift
       report and tested at one point.
     - The factor is built for characterisation and structure decks and tested at one point in
       ``tests/test_characterise.py::test_rule_step_factor`` and ``tests/test_looped.py``. The drift report
       prints it in its configuration line (``reports/drift_tt_step_ci_sample.md``), which
       ``tests/test_drift.py`` checks.
   * - 18
     - The kit ships no 1.20 V Liberty at -40 C or 125 C. A tt_hot library that copies the typ header states
       25 C, so it fails its own header test and the liberty check of ``signoff``.
     - medium
     - Thresholds and units are taken from the typ 1.20 V header. Temperature, voltage and operating conditions
       are written from the configuration.
     - ``liberty.header_lines`` writes the typ header with the configuration's nominal temperature and an
       operating conditions group of its own name (``zapcouple_tt_cold_1p20V_m40C``), and the supply is still
       held to the header. ``tests/test_corners.py`` compares the rest of the header line for line with that of
       tt. The tt_cold and tt_hot libraries of the corner sample are ``[[corner]]`` entries of
       ``signoff/zapcouple_corners.toml`` with ``unlike_kit``, and its liberty check passes both.
   * - 19
     - A fault command runs a single case. A regression that fails any run lacking baseline cases also fails the
       clean copy, and the fault proves nothing. The tolerance stated as 0.2 ps was in effect 0.5 % of about
       385 ps, near 1.9 ps.
     - medium
     - Each case of a run is compared with its own baseline rows, a case that the baseline lacks fails, and the
       CI run must cover every case of the baseline. The bound is 0.5 % or 0.2 ps, whichever is larger.
     - ``zapcouple/baseline.py``. The committed ``baselines/tt_ci_sample.csv`` names its grid, and a run of
       that grid must hold every case of it, while a run of another grid, such as the one-case fault commands,
       is compared case by case. The bound takes 0.2 ps on the path of an error in %, and counts must not
       change. ``tests/test_baseline.py`` holds each bound just inside and just past in both directions, a
       case or figure on one side only, and garbled baselines.
   * - 20
     - A step rule tuned at tt, checked against a reference run in the same window, leaves a point at ss with
       300 fF only 4.2 output time constants. Its cell_rise comes out about 20 ps (1.5 %) short, and the reference
       does not show it.
     - medium
     - The expected transition is computed at the configuration being characterised, the reference run has its
       own window of 7 output time constants, and the agreement test runs at tt, ss and ff.
     - ``tests/test_step_rule.py::test_row_agrees_with_reference`` (sg13g2_inv_1 at the fastest slew and
       sg13g2_nand2_1 at the slowest, at tt, ss and ff) and the study of every sg13g2_nand2_1 point in
       ``reports/step_rule.md``. A planted tt drive at ss is not caught on the row tested, a listed miss in
       ``brief:characterise:tt_drive_at_ss``.
   * - 21
     - Taken literally, refinement rounds that each cover the whole coarse interval at a sixteenth of the step
       come to as many as 81 points a sweep and 164 runs a case.
     - low
     - A round spans only the interval around the worst point of the round before and adds 6 points, so a sweep
       takes at most 45 points and a case at most 93 runs. The CI budget counts these.
     - ``tests/test_crosstalk.py`` counts 45 points a sweep with the pin and path extremes apart. The two held
       runs of the held-level offset add 2 runs a case, so a case takes at most 95. The runs of each case are
       printed by the bench, 71 to 88 on the sg13g2_nand2_1 grid
       (``zapcouple --workers 4 bench --grid tests/cases/nand2_1_grid.toml``).
   * - 22
     - The hand-written ss deck was held to 1 ps, tighter than the 0.2 % of the step rule itself (about 1.2 ps
       at ss).
     - low
     - The hand-written deck runs with the same steps as the bench.
     - The crosstalk hand-written deck runs at the step of the bench case. The quiet deck of the CI rise case at
       ss (``tests/cases/nand2_1_L300_f0p5_s40_rise_ss_quiet_hand.sp``) takes the maximum step and stop time of
       the bench's own deck of that case, and ``tests/test_corner_hand.py`` holds its three quiet figures within
       1 ps of the bench at ss and at tt (0.0004 ps apart at most when it was written).
   * - 23
     - With the summary folder named from the grid alone, tt, ss and drift runs of one grid overwrite each other.
     - low
     - The summary is written to ``build/bench/CONFIG/GRID/`` (or the folder given with ``--out``) through a
       temporary file that is renamed when complete. Each run starts from an empty run folder of its own.
     - ``tests/test_bench.py::test_summaries_of_two_grids_in_turn`` and
       ``tests/test_bench.py::test_summaries_of_two_grids_at_once``.

5 Review of the parts changed after the crosstalk landing
---------------------------------------------------------

After the crosstalk slice landed, the aggressor length, the output crossings, the index target, the delta-size
band, the handling of killed and reused runs and the budget of the architecture were changed. A fourth round was
made on those parts by one reviewer with no part in the changes, with short ngspice runs at tt. Its findings are
listed below. The rule of each finding that is not built yet is written into the ``signoff/pending`` row named in
its last column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The budget took the point cost of sg13g2_nand2_1, sg13g2_buf_4 and sg13g2_inv_1 for every cell. Looped
       points of sg13g2_a21oi_2, sg13g2_xor2_1 and sg13g2_mux2_1 cost 0.209 s, 0.334 s and 0.376 s, so the whole
       library costs about 1.9 times as much a point, and with four drift libraries CI reaches about 80 min.
     - high
     - CI characterises the whole library at tt only, and the bench cells at the other configurations, judged by
       a second ``signoff`` configuration. The budget is recomputed from the cost of each cell.
     - ``zapcouple cost`` gives the core-seconds a point of each library cell at the first and the library
       index, and the README recomputes the budget from them (section 5.5), at tt, ss and ff. ``tests/test_cost.py``
       holds the arithmetic. CI characterises the whole library of eight cells and 23 timing groups at tt, and
       sg13g2_nand2_1, sg13g2_buf_4 and sg13g2_inv_1 at ss and ff, which ``signoff/zapcouple_corners.toml``
       judges with the bench on the corner sample. The whole library at ss and ff is built by command
       (``brief:corners:whole_library``). The same three cells are characterised and judged at sf, fs, tt_cold
       and tt_hot, and the drift runs of the CI sample characterise the whole library there by command. The
       clean-clone CI run of commit 78a6aa0, with the four drift corners, took 3051 s on two cores.
   * - 25
     - Nine loads cannot meet the target of 1 % or 1 ps at every midpoint. At 5000 ps the load midpoints of
       sg13g2_nand2_1 A to Y are 2.2 % short (2263.6 ps against 2316.5 ps at 217.4 fF), and rise_transition is
       1.65 % long at 1057 ps.
     - medium
     - The index gets about 16 slews and 12 loads, placed by a midpoint study, and the budget counts 192 points a
       table.
     - Built with 19 slews and 15 loads, the nine geometric points of each range with intervals cut in two
       or three (``characterise.SLEW_PARTS`` and ``LOAD_PARTS``). There are 15 loads rather than the 12 of the
       estimate, because every load interval of the first index above 2.5 fF reached 1.2 to 2.3 times the
       target, so each was halved. There are 19 slews rather than 16, because the rise_transition of
       sg13g2_nor3_2 from C missed the target at 34.52 ps and 187.6 ps at tt and at 86.28 ps at ff, so the
       second slew interval was halved and the third and fourth cut in three. The
       midpoint study (``zapcouple midpoints``, ``reports/midpoints.md``) put every arithmetic middle of
       sg13g2_nand2_1, sg13g2_buf_4 and sg13g2_inv_1 at tt, ss and ff within 1 % or 1 ps, at worst 0.78 of
       the allowance, where the first index had 395 of 1,152 outside on sg13g2_nand2_1 at tt
       (``reports/midpoints_first_index.md``). For the other five cells at tt none of 40,736 lies outside,
       at worst 0.87 (``reports/midpoints_bench_cells.md``). The study now also samples the geometric
       middle of every interval and the geometric centre of every grid cell. No middle of a single interval
       lies outside, but 509 of 31,248 centres do, at worst 1.26 of the allowance, all at slews from 271.5 ps
       to 4393 ps (``brief:characterise:index_centres``). sg13g2_nor3_2 was also run at ff on the 19 slews
       and at ss on the 18 before the last cut, none outside. The other four cells were not run at ss or ff.
       ``tests/test_midpoints.py`` holds the interpolation, the pick of the worst and one midpoint against a
       deck written out in the test.
   * - 26
     - A bench run killed by SIGTERM or SIGKILL leaves its forked workers alive, still holding the folder lock and
       writing into ``run/``. The next run is refused, and once they are gone it deletes the files they left.
     - medium
     - The folder lock is a record lock that forked workers do not share, the workers and their ngspice
       processes end with the main process, and SIGTERM unwinds like Ctrl-C.
     - ``tests/test_kill.py`` kills a one-case bench run with SIGTERM and with SIGKILL during its crosstalk
       session, checks by process id that no worker or ngspice process of it survives, that the earlier summary
       is unchanged byte for byte, and that the same command then runs to completion.
       ``tests/test_lifetime.py`` and ``tests/test_folders.py`` hold the parent-death signal and the record
       lock.
   * - 27
     - The gated maximum row times the path with the worst pin delta, but the worst output arrival can lie at
       another alignment when the receiver filters the recrossing bump. On a case outside the grid the pin was
       368 ps late where the output was 5.7 ps early.
     - medium
     - Not changed, because the SDF carries the worst pin delta as the user's request asks (finding 13). The
       report gives for every case the alignments of the pin and path extremes and the annotated and
       path-aligned errors side by side, so a miss shows its cause, and a case of the CI sample past 10 % fails
       CI.
     - The alignment table of the crosstalk report (``zapcouple/summary.py``, ``tests/test_summary.py``), the
       study table that the bench prints, and the ``annotated_max_path_error`` row of
       ``signoff/zapcouple.toml``. On the full grid of the six cells, the 4 max rows past 10 % (sg13g2_xor2_1
       rise and sg13g2_nor3_2 fall at 600 um and coupled fraction 1.0, up to 12.32 %) are of this kind, with
       path-aligned errors of 1.02 % to 1.62 %, and stand in ``signoff/pending``.
   * - 28
     - ``--out`` was refused only for another grid, so an ss run into the tt folder of the same grid would replace
       tt figures, and a quiet-only run would cut a full summary.
     - medium
     - A bench folder records its configuration, grid and kind, and ``--out`` into a folder that differs in any of
       them, or is no bench folder, is refused. A quiet-only run writes a folder of its own kind.
     - ``tests/test_out_folders.py`` (another configuration, grid or kind, and a folder of other files, each
       refused with the folder left unchanged) and ``tests/test_kill.py::test_quiet_only_writes_a_folder_of_its_own``.

6 Review of the playback and the tied-input step
------------------------------------------------

After the six bench cells landed, the linear playback, the later steps and the handling of tied side inputs in
OpenSTA were added to the architecture. One reviewer with no part in them worked cases through them with linear
ngspice decks and OpenSTA runs on the written tt Liberty. The playback is not built yet, so the rules of findings
29 to 31 are written into the ``brief:playback:coupled_rc`` row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - A Thevenin source fitted only to the table delay and transition has three unknowns and two equations. At
       the CI fall point of sg13g2_nand2_1 (40 ps, 52.3 fF lumped) every resistance from 0 to 4.10 kohm
       reproduces both values, and on the 300 um coupled wire delta_opposite then ranges from 68.2 ps to
       146.5 ps. Taking the resistance from the delay slope leaves no solution.
     - high
     - The source resistance is taken first, from the slope of the transition table against load at the case's
       input slew, divided by ln 4. The ramp start and duration are then fitted at the effective capacitance. A
       case with no solution fails with that reason, and no other source stands in.
     - Not built. ``brief:playback:coupled_rc``.
   * - 30
     - A one-point check of the fitted source (the quiet CI rise pin arrival within 5 % or 2 ps) passes
       resistances a factor of 2 apart, whose quiet arrivals differ by 1.2 ps.
     - medium
     - The test computes the resistance from two table values in its own code, within 1 %, and the fitted
       source driving its effective capacitance in ngspice must give the table's delay and transition within
       1 % or 0.5 ps, which separates R from 2R and a rise from a fall.
     - Not built. ``brief:playback:coupled_rc``.
   * - 31
     - The comparison at the transistor-level extreme alignment sits on the cliff of the last crossing. On the
       linear CI fall deck the pin arrival drops from 341.2 ps to 256.7 ps between alignments of 250 ps and
       252 ps, and two equally good fits move the cliff by 34 ps, so a nearly right model can miss by the whole
       delta.
     - medium
     - The deltas are compared worst against worst. A comparison at one alignment is held to the limit only
       where the transistor-level pin crosses once and moves by less than the limit between the neighbouring
       points of the last refinement round, and is a study figure elsewhere.
     - Not built. ``brief:playback:coupled_rc``.
   * - 32
     - The plan said that disabling the edges which the tied constants disable changes no arrival. On two
       sg13g2_xor2_1 cells in a chain with B = 0, 50 fF and 40 ps, the pin fall slew moves from 326.4 ps to
       179.3 ps and the fall path from 420.5 ps to 389.6 ps, so quiet figures move.
     - low
     - Path arrivals move through the slew at the next pin. Every STA script disables, after the constants
       are set, the timing edges whose ``is_disabled_constant`` is true (``zapcouple/sta/tied.tcl``), the
       tests hold the path arrival as well as the slew, and the quiet figures and the baseline were rebuilt
       after the step.
     - ``tests/test_arc_selection.py``: the output slew of the tied group on the max and the min path for
       sg13g2_xor2_1 at B = 0 and B = 1 and sg13g2_mux2_1 at both states of A1, at two points whose groups
       differ; the arrival through two tied cells in a chain against the tied group's tables; and the merged
       slew that OpenSTA 3.1.0 gives without the step. With the step the sg13g2_xor2_1 fall case of the CI
       sample is timed at 174.82 ps at the receiver pin against 177.91 ps in ngspice (318.32 ps before), its
       quiet path error moved from 6.18 % to -1.45 %, and ``baselines/tt_ci_sample.csv`` was rewritten from
       that run. The twelve sg13g2_xor2_1 fall cases of the full grid moved from +3.38 % to +7.31 % to
       -2.34 % to +0.50 %, and no annotated error past 10 % changed.

7 Faults found after landing
----------------------------

A fault found in landed code is entered below with its fix.

.. list-table::
   :header-rows: 1
   :widths: 38 8 28 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Both edges of a point shared one transient, so sg13g2_nor3_2 A to Y cell_rise (10 ps, 0.5 fF) read
       49.43 ps against 57.91 ps from the operating point.
     - high
     - Each edge runs alone from the operating point.
     - ``tests/test_stack_history.py``
   * - Yosys stopped on every one-cell sg13g2_nand2_1 sample Liberty, since ABC cannot map with one cell
       class.
     - medium
     - The sample also holds sg13g2_buf_4 and sg13g2_inv_1.
     - ``tests/test_yosys.py``
   * - The rule stepped sg13g2_mux2_1 S to X at 12.8 ps on a 27 ps edge (rise_transition 29.18 ps,
       not 26.78 ps).
     - high
     - A point whose edge spans under 10 steps runs again at a twentieth of it.
     - ``tests/test_step_rule.py``, ``tests/test_stack_history.py``
