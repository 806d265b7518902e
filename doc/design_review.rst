Design Review
=============

1 Scope
-------

Before design work, reviewers who had no part in the architecture, and were given only the user's request and
the architecture, worked concrete cases through it with short ngspice and OpenSTA runs on the kit. The architecture
was fixed where a case failed. A second set of cases came from reading the fixed architecture and the specification,
without simulating, and is entered in section 3. This document keeps the result. Where the part that a finding
concerns is not built yet, the row says so, and the part stands in ``signoff/pending``.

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
     - Wire values: ``tests/test_kit.py``. Last-crossing measures: ``tests/test_structure.py``. Sweeps, noise
       events and the window-edge rule belong to the crosstalk issue and are not built yet.
   * - 2
     - The same case with the aggressor switching with the victim. SDF moves the receiver-pin arrival but not its
       slew, so the SDF minimum path is 16 % to 58 % above path_same.
     - high
     - The annotation is the SDF plus a Tcl file of ``set_assigned_transition -min`` and ``-max`` at the receiver
       pin. The delay-only result is a study figure and is not gated.
     - Not built yet. The annotation belongs to the crosstalk issue.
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
       ``alterparam`` and ``reset``. The CI time of each landing is printed by ``.ci/run``. Sweeps and faults are
       not built yet.
   * - 5
     - Faults 2 and 3 against the quiet path limit. Coupling times 1000 makes the measures find no crossing, and
       the receiver pin swap on sg13g2_nand2_1 moves the quiet path by only 0.5 % to 2.7 %.
     - high
     - The catchers are value checks. The SPEF total check catches fault 2, and the deck connection check and the
       baseline regression catch fault 3.
     - Both checks are built and fail on the faulted values in ``tests/test_checks.py``. The ``[[fault]]`` entries
       are not built yet.
   * - 6
     - The Miller estimate as the independent value for delta_opposite. The measured delta is 1.9 to 2.9 times the
       estimate, so any tolerance that passes it also passes a halved figure.
     - medium
     - A hand-written deck of one structure, run at the reported worst alignment, within 5 % or 2 ps. The Miller
       estimate checks the sign only.
     - Not built yet. It belongs to the crosstalk issue (see also case 4 of section 3).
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
     - Not built yet. It belongs to the crosstalk issue.
   * - 10
     - sg13g2_nor3_2 at 1000 um in the ss configuration. The receiver-pin slew is about 3 ns, beyond the 2.5 ns
       top of the slew index, so OpenSTA extrapolates.
     - low
     - The longest wire is 600 um, the slew index reaches 5 ns, and a case whose lookups fall outside the indexes
       fails.
     - ``sta.check_indexes`` on every cell of both paths, ``tests/test_sta.py``, and the ``quiet_outside_index``
       row of ``signoff/zapcouple.toml``.

3 Second review
---------------

The cases of the second review are listed below with their outcome. The quiet bench is the only part built so
far, so the rule of each case that concerns a later part is written into its pending row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 16 46

   * - No.
     - Case
     - Outcome
     - Fix and cover
   * - 1
     - A timed-path row that drops the cases that miss it can never fail.
     - fixed for the quiet row, not built yet for the annotated rows
     - The quiet path row is the worst error over every case of the CI sample, and a case that fails to simulate
       or to time makes the bench exit non-zero. The ``quiet_cases`` row fails when a case is missing. The rule
       stands in the pending row of the annotated path rows.
   * - 2
     - The alignment refinement cannot reach a worst point close to the next coarse point.
     - not built yet
     - Each refinement round must span the whole interval on both sides of the current worst, for the pin and
       output extremes separately. The rule stands in the pending row of the sweeps.
   * - 3
     - The SDF written at the alignment of the worst path does not carry the worst crosstalk delta.
     - not built yet
     - The SDF carries delta_same and delta_opposite with the pin slews of their own alignments, and the
       path-aligned annotation becomes a study. The rule stands in the pending row of the annotation.
   * - 4
     - With the aggressor inverted, both catchers can agree with the fault near zero delta.
     - not built yet
     - The generated and hand-written decks run at one fixed alignment where the correct delta is large and
       compare signed values, and the sign check needs a least magnitude. The rule stands in the pending row of
       the hand-written deck.
   * - 5
     - No step maps a design with Yosys, so a wrong Liberty function could ship.
     - fixed
     - ``tests/test_yosys.py`` maps ``tests/cases/yosys_small.v`` with every written library, fails on any
       warning, and proves the mapped netlist equal to the source with the Liberty functions and with the kit's
       cell Verilog. A library with a wrong sg13g2_nand2_1 function fails the proof in the same file.
