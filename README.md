# zapcouple

zapcouple is a regression bench for crosstalk timing on IHP SG13G2. It builds the two-stage calibration structure of the OpenROAD-Utilities timer calibration scripts (a driver cell, an RC wire and a receiver cell, as the Timer Calibration read-me describes it) and runs an aggressor wire beside the victim through coupling capacitance. The structure is simulated at transistor level in ngspice, written as Verilog, SPEF and SDC, and timed in OpenSTA with a Liberty that the bench characterises itself from the same models and netlists. The two sets of numbers are compared case by case.

Every number comes from the project's own ngspice runs of the kit's transistor netlists. The kit's shipped Liberty is read for its header and thresholds only, and `signoff` uses its tables as the independent reference.

## 1 Commands

The two commands below are run from a clone, with `PDK_ROOT` naming the folder that holds `ihp-sg13g2`. The first sets up and runs the main job: it characterises the built cells at tt, runs the CI sample (quiet runs, alignment sweeps, glitch runs and annotated timing) and prints tables of figures and errors. The second sets up and passes the tests, and `.ci/run` calls it.

```sh
python3 -m venv .venv && .venv/bin/pip install -e . && .venv/bin/zapcouple run
```

```sh
python3 -m venv .venv && .venv/bin/pip install -q -e ".[test]" && .venv/bin/zapcouple characterise && .venv/bin/zapcouple --build build/corners characterise --config ss ff sf fs tt_cold tt_hot --grid tests/cases/corner_sample.toml && .venv/bin/python -m pytest -q -p no:cacheprovider
```

`.ci/run` runs on a clean clone with two cores. It checks that the tools are on `PATH` and runs the second command: install, `zapcouple characterise` at tt, the three cells of the corner sample at ss, ff, sf, fs, tt_cold and tt_hot under `build/corners` (section 5.6), then every test. It then runs `signoff run signoff/zapcouple.toml` and `signoff run signoff/zapcouple_corners.toml` whole, prints `signoff/pending`, and fails when either `signoff` run fails or an accuracy check stands on the pending list. The first `signoff` run also holds every figure of the CI sample to the committed tt baseline (section 5.7). The tests include the step rule rows of section 5.3 at tt, ss and ff, the kill tests of section 1, every check of section 7 on the CI rise case, and the hand-written quiet deck of section 5.6 at ss. A run on a clean clone of commit 6f37bc3 with an empty HOME, held to two cores with `taskset` while other studies ran on the other cores of the machine, took 2460 s (its last line, `CI took 2460 s, status 0`), against the 60 min limit. Section 5.5 gives the steps.

The subcommands are listed in the following table.

| Command | Does |
|---|---|
| `zapcouple run` | `characterise` at tt, then `bench` on the CI sample, compared with `baselines/tt_ci_sample.csv` |
| `zapcouple characterise --config NAME ...` | writes the whole library `build/lib/NAME/zapcouple_NAME.lib` and its sample `zapcouple_NAME_sample.lib` beside it (sg13g2_nand2_1 with the aggressor's sg13g2_buf_4 and sg13g2_inv_1, which every structure places), for each configuration in turn |
| `zapcouple characterise --config NAME --grid FILE` | the same with only the cells that the structures of a grid file place, and no sample when they place no sg13g2_nand2_1 |
| `zapcouple bench --grid FILE` | runs the cases of a grid file and writes `build/bench/CONFIG/GRID/summary.csv` |
| `zapcouple bench --signoff` | the same under `signoff`, with its corner, models and cells |
| `zapcouple bench --report FILE` | also writes the crosstalk figures and path errors as a Markdown report |
| `zapcouple bench --quiet-only` | the quiet half alone, with no sweep, glitch run or annotation, in `build/bench/CONFIG/GRID_quiet/` |
| `zapcouple bench --liberty FILE` | times the cases with another Liberty, such as the kit's own (section 8); only the cells that the cases place need tables, and its thresholds must be those of the configuration's header |
| `zapcouple bench --baseline FILE` | also compares every figure of each case with a baseline, and fails past the bound (section 5.7) |
| `zapcouple baseline SUMMARY [--out FILE]` | writes `baselines/CONFIG_GRID.csv` from the summary of a full run; the only command that writes a baseline |
| `zapcouple drift --config NAME [--grid FILE]` | runs the bench at another configuration and writes its drift against the tt baseline to `reports/drift_NAME_GRID.md`, with images under `build/drift/NAME/GRID/` |
| `zapcouple drift --config NAME --summary FILE` | the same from the summary of an earlier run at NAME, simulating nothing |
| `zapcouple report SUMMARY [--out FILE]` | rebuilds the crosstalk report from the summary of a full run and its folder record, simulating nothing |
| `zapcouple check --grid FILE` | the independent checks (section 7) on the first case of a grid |
| `zapcouple check --checks NAME ...` | the same, with only the named checks judged for the exit status |
| `zapcouple steps` | the step rule against the 0.5 ps reference (section 5.3) |
| `zapcouple midpoints` | every table of the library cells between index points against ngspice (section 5.4) |
| `zapcouple cost` | core-seconds of the step rule, and of a point of each library cell at the first and the library index (section 5.3) |

The summary holds one row for each case and figure (cell, length, coupled fraction, slew, edge, figure, value, unit), quiet and crosstalk, with the number of runs of each case, and no waveform. Grid files are TOML with the keys `cells`, `lengths_um`, `fractions`, `slews_ps` and `edges`. `tests/cases/ci_sample.toml` is the CI sample (the six cells at 300 um, coupled fraction 0.5, 40 ps and both edges, 12 cases), `tests/cases/corner_sample.toml` its two sg13g2_nand2_1 cases, which also run at ss, ff and the drift corners (section 5.6), `tests/cases/full_grid.toml` is the full grid of 144 cases, which runs on demand, and `tests/cases/nand2_1_grid.toml` is its sg13g2_nand2_1 part. A user can pass a grid file of its own.

Each bench run writes its summary in a folder named from its configuration and the grid file's name (GRID above), or in the folder given with `--out`. The folder records its kind (full, quiet-only or check), configuration and grid in `folder.toml`. A run into a folder whose record differs in any of them, or into a folder that holds files and no record, is refused before anything is written there. The summary is written to a temporary file and renamed when complete, with the mode of an ordinary file under the user's umask, and the report path is checked by writing a probe file before the first simulation. An existing file at the report path is replaced only when it is a report that zapcouple wrote (its 'Generated by' line names a zapcouple command). Every run starts from an empty `run/` folder inside its own folder, which holds the views of each case and one folder for each ngspice worker.

A folder is held by one run at a time through a POSIX record lock, which the forked pool workers do not hold. The workers, and every ngspice and OpenSTA process, get a parent-death signal, so they end with the main process, and SIGTERM unwinds like Ctrl-C. A run that is interrupted or killed (SIGINT, SIGTERM or SIGKILL) therefore leaves the last complete summary as it was and no lock behind, and the same command can be run again at once. A run killed during the rename of its summary can leave a temporary `.summary.csv.*` file beside it.

Every command checks its configuration, grid file, Liberty, report path and tools before the first simulation, and `steps --grid` and `cost` also time every case of the grid in OpenSTA and check its indexes first. A grid file that states a value twice, `--workers` below 1 or above the cores that the process may run on, an option of the main command given after the subcommand (`--workers` and `--build` go before it), a file that is a folder or not UTF-8 text, a summary in which a case lacks a figure that its kind of run writes, and a Liberty that holds a value that is not finite (NaN or inf, anywhere in the file) or a numeric simple attribute that does not read as a number are refused. `run --out` checks its folder before it characterises. Bad input ends on one line naming the cause, with no traceback. Ctrl-C ends with exit status 130 and one line that says whether the summary is unchanged, also when the signal reaches an ngspice session first. A run that fails or is interrupted removes the run folder, record, lock file and folders that it created, and nothing else, but keeps a run folder whose deck or log the error names. Every configuration of section 5.7 is accepted, but `characterise` refuses one that changes only ngspice's options, because it has no Liberty of its own.

## 2 Tools

The bench needs the tools below on `PATH`, and the kit under `$PDK_ROOT`.

| Tool | Used for |
|---|---|
| ngspice | every simulation, one thread a process |
| OpenSTA (`sta`) | timing the structures and writing the path deck |
| Yosys | mapping a small design with each library that `characterise` writes and each committed sample |
| `signoff` | sign-off of the libraries and the bench |

`signoff` is the project's sign-off and is needed to sign anything off. CI runs `signoff run signoff/zapcouple.toml` and `signoff run signoff/zapcouple_corners.toml` whole. The baseline regression of section 5.7 is the project's own check, and `signoff` gates the count that the bench prints. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`, and it is not a sign-off.

The Python packages (Jinja2 for the deck, SPEF and Tcl templates, liberty-parser for reading every Liberty, Matplotlib for the drift histograms, pytest for the tests) are installed from the registry, which serves all four.

## 3 Structure

The driver and the receiver are the same cell. The victim wire joins the driver output to the receiver's path pin, and the side inputs are tied so that the path pin controls the output. The aggressor wire runs from the aggressor driver to the aggressor sink. It is as long as the victim wire and has the same ground capacitance per um over its whole length, but it runs beside the victim at minimum Metal2 spacing only over the centred coupled share (the coupled fraction of the case), so coupling capacitance is placed only there. The aggressor input ramp has the input slew of the victim. Both wires are split into the same number of pi segments. The receiver output (vout) and the sink output (aout) each carry a fixed load, and the SDC sets the same loads on those ports. The structure values are given in the following table.

| Value | Setting |
|---|---|
| Segments per wire | 10 |
| Receiver output load | 10 fF |
| Sink output load | 10 fF |
| Aggressor driver | sg13g2_buf_4 |
| Aggressor sink | sg13g2_inv_1 |

The structures of the six bench cells are listed below.

| Cell | Path pin | Side inputs | Output | Sense |
|---|---|---|---|---|
| sg13g2_nand2_1 | A | B = 1 | Y | negative |
| sg13g2_a21oi_2 | A1 | A2 = 1, B1 = 0 | Y | negative |
| sg13g2_mux2_1 | A0 | A1 = 0, S = 0 | X | positive |
| sg13g2_xor2_1 | A | B = 0 | X | positive |
| sg13g2_nor3_2 | A | B = 0, C = 0 | Y | negative |
| sg13g2_buf_8 | A | none | X | positive |

Wire values are read from the kit's OpenRCX rules, for Metal2 at minimum width over Metal1 and under Metal3. The resistance is checked against the ITF sheet resistance over the width.

| Value | Per um |
|---|---|
| Resistance | 0.44 ohm |
| Coupling at 0.21 um | 0.1149 fF |
| Ground | 0.1045 fF |

## 4 Figures

Delays and slews use the thresholds of the kit's shipped Liberty header (50 % for delay, 20 % and 80 % for slew). An arrival is the last crossing of the threshold in the transient window. The quiet figures of one case are given below.

| Figure | Definition | Unit |
|---|---|---|
| quiet_delay | victim input to the receiver input pin, aggressor input held low | ps |
| quiet_slew | 20 % to 80 % at the receiver input pin | ps |
| quiet_path | victim input to the receiver output | ps |

The quiet STA path is held to the quiet_path of ngspice within 10 % on every case of the CI sample.

Every case is timed in OpenSTA before ngspice runs. When the input slew or output load of any cell on a path falls outside the characterised indexes, the run fails without simulating anything, prints the pin, the value and the index, and marks the case in the summary (`outside_index`, the number of lookups outside). Such a case carries no STA figure in the summary, because OpenSTA would have extrapolated it. At coupled fraction 0.5 the longest sg13g2_nand2_1 wire inside the indexes is 1828 um, where the driver and aggressor loads come within 0.1 fF of the 300 fF top of the load index. That case runs with `zapcouple bench --grid tests/cases/longest_inside.toml`, and 1829 um (`tests/cases/just_past_index.toml`) fails.

The transient window of a case ends five slews after the later of its STA arrivals at the receiver pin and at the output, plus 500 ps, rounded up to a whole picosecond. It never ends less than 3 ns after the input ramp, which is the window of a short wire. A `find` at an end such as 5047.14 ps fell outside the run that ended there, which whole picoseconds avoid. The far end and the output must lie within 1 % of the supply from their final rail at the end of the window, or the run fails.

The crosstalk figures of a case are given in the following table. Each comes from `.measure` statements of its run.

| Figure | Definition | Unit |
|---|---|---|
| delta_same | most negative change of the receiver pin arrival over the sweep with the aggressor switching with the victim net | ps |
| delta_opposite | most positive change of the receiver pin arrival over the sweep with the aggressor switching against it | ps |
| path_same, path_opposite | least and greatest output arrival over each sweep, with the pin delta and pin slew at that alignment | ps |
| delta and path alignments | aggressor input 50 % time minus victim input 50 % time at each extreme | ps |
| pin slew | final-edge slew at the receiver pin at the alignment of each extreme | ps |
| crossings | largest number of delay threshold crossings at the receiver pin in any run of the case | count |
| delta_same_pin_crossings, delta_same_out_crossings (and for path_same, delta_opposite, path_opposite) | delay threshold crossings at the receiver pin and at the receiver output in the run at that extreme | count |
| propagated_noise | extremes, of those four, with more than one crossing at the receiver output | count |
| held_low_delay, held_high_delay | victim input to the receiver pin with the aggressor input held low or high, run in the crosstalk session | ps |
| held_offset | held_high_delay minus held_low_delay | ps |
| miller_ratio_same, miller_ratio_opposite | each delta over twice the Miller estimate (section 7), a study figure that gates nothing | ratio |
| sta_quiet_receiver, quiet_receiver, quiet_receiver_difference | receiver delay (output less receiver pin) of the quiet path in OpenSTA and in ngspice (quiet_path less quiet_delay), and OpenSTA less ngspice, a study figure | ps |
| sta_annotated_max_receiver, delta_opposite_receiver, annotated_max_receiver_difference (and min, delta_same) | receiver delay of the annotated max (min) path in OpenSTA, ngspice's at the delta_opposite (delta_same) alignment, and OpenSTA less ngspice, a study figure | ps |
| glitch_peak_low, glitch_peak_high | largest excursion from the held rail at the receiver pin, victim held low (aggressor rising) or high (aggressor falling) | mV |
| glitch_width_low, glitch_width_high | time that the pin stays beyond half of glitch_peak | ps |
| glitch_out_low, glitch_out_high | largest excursion of the receiver output toward its other rail | mV |

The sg13g2_buf_4 aggressor driver is positive, so a same-direction sweep moves the aggressor input in the direction of the victim net at the receiver pin. The sweep window is centred where the aggressor's far-end delay crossing meets the victim's quiet one, from the quiet pin arrival of ngspice and the STA arrival at the aggressor sink. Its half span is the sum of both full transitions (slew / 0.6). The points of a sweep are set as in the following table.

| Step | Points |
|---|---|
| Coarse | 21, evenly over the window |
| Widening | 10 more coarse steps, once, on the side of a worst point that lies on the window edge |
| Pin round 1 | 3 on each side of the worst coarse pin arrival, a quarter of the coarse step apart |
| Pin round 2 | 3 on each side of the worst pin arrival so far, a sixteenth of the coarse step apart |
| Path rounds 1 and 2 | the same for the output arrival |

A point already run is not run again, so a sweep takes at most 45 points, or 55 when widened. The bench prints a line on the terminal after each round. A worst point that is still on the window edge after widening is reported with the reason 'window edge', and the bench lists such cases. More than one crossing at the receiver pin is a noise event. The case keeps its last-crossing figures, and the bench lists the cases with a noise event. More than one crossing at the receiver output in the run of an extreme is a propagated noise event, because the pulse reached the next stage. The path figure at that extreme is then the last output crossing, and the bench lists the case.

The pin slew of a crosstalk run is taken on its final edge. The half of the edge beyond the delay threshold (the last 50 % crossing to the first 20 % crossing after it, for a falling pin) is scaled by the quiet run's slew over the same half of the quiet edge. A clean edge gives the quiet slew. A bump that stays between the thresholds is not counted, whereas a slew between the last 20 % and 80 % crossings would span it.

The bench prints three tables on the terminal. The quiet table gives the ngspice delay, slew and path and the STA path of each case in ps, and the error of the STA path in %. The crosstalk table gives the deltas and paths in ps, the glitch peaks in mV, `cross` (the crossings figure above), `runs` (the ngspice runs of the case) and the annotated errors in %. The study table gives the Miller ratios, the held runs, the crossings at each extreme and the alignments of the extremes beside the annotated and path-aligned errors.

Both deltas are measured against quiet_delay of the quiet deck, whose aggressor input is held low, at the rule step of the case. The crosstalk session also runs the victim edge with the aggressor input held low and held high, at its own step. The two arrivals differ (held_offset, from -0.22 ps to -6.44 ps over the sg13g2_nand2_1 grid), although the coupling capacitors are linear. The sg13g2_buf_4 aggressor driver holds its net more weakly through its pull-up than through its pull-down, so a victim edge lifts the held-high aggressor net further (20.5 mV against 11.5 mV at the driver end on the CI rise case), less charge crosses the coupling, and the victim arrives earlier. With the aggressor net held by an ideal source in place of sg13g2_buf_4, the offset of the CI rise case vanishes (`tests/test_crosstalk.py::test_held_offset_vanishes_with_ideal_aggressor`, within 0.01 ps, against -1.00 ps with the cell). OpenSTA grounds the coupling at full value and does not model this hold, so a delta near a held aggressor contains up to the offset.

The glitch runs hold the victim input so that the victim net stays low, with the aggressor rising, or high, with it falling. Every sweep point and glitch run must settle within 1 % of the supply at the receiver pin and the output by the end of its window, or the case fails.

## 5 Simulation

Every deck runs in batch ngspice with one thread, in a worker folder that holds a copy of the kit's `.spiceinit`. The maximum step and the window of each run are set from the transitions expected at that run, and a study checks them against runs at a 0.5 ps step.

### 5.1 Characterisation

The library holds the six bench cells and the helper cells sg13g2_buf_4 and sg13g2_inv_1. Each arc is characterised at every side-input state that sensitises it, which gives the 23 timing groups of the following table. An arc with several states gets one group for each, with its `when`, its `sdf_cond` and the sense of that state. OpenSTA disables a group whose `when` is false under a tied input, so each structure is timed on the group of its own state.

| Cell | Groups | Arcs with several states |
|---|---|---|
| sg13g2_nand2_1 | 2 | none |
| sg13g2_a21oi_2 | 5 | B1 at A1 A2 = 00, 01 and 10 |
| sg13g2_mux2_1 | 6 | A0 at A1 = 0 and 1 (S = 0), A1 at A0 = 0 and 1 (S = 1), S positive at A0 A1 = 01 and negative at 10 |
| sg13g2_xor2_1 | 4 | A positive at B = 0 and negative at B = 1, and B in the same way |
| sg13g2_nor3_2 | 3 | none |
| sg13g2_buf_8, sg13g2_buf_4, sg13g2_inv_1 | 1 each | none |

The written library takes its header from the kit's shipped Liberty of the configuration, whose units must be 1 ns and 1 pF because the tables are written in them. Every input pin carries `max_transition` and the library `default_max_transition` at the top of the slew index (5 ns), and every output pin `max_capacitance` at the top of the load index (300 fF), so OpenSTA's `report_check_types -max_slew` flags an input slew past the tables (`tests/test_liberty.py` sets one 1 ps past the top and one 1 ps inside). The bench does not rely on them, because it refuses a case outside the indexes before any simulation.

Each output edge of a point runs in a transient of its own, which starts from the DC operating point with the input at its level before the edge (low for the input rise, high for the input fall) and the side inputs at their state. An internal node of a transistor stack therefore starts at the charge of a long idle time, not at the charge that the other edge of the point left. `tests/test_stack_history.py` runs sg13g2_nor3_2 A to Y and sg13g2_xor2_1 B to X (A = 1) at 10 ps and 0.5 fF, and at the middle of the first slew and load intervals, in a deck written apart with a 0.1 ps step, and holds cell_rise and rise_transition within 5 % or 2 ps. `signoff` also runs an arc after other inputs have switched first, which leaves such a node at another charge, and it reports the range of its runs (section 8).

Each arc is first probed at the configuration being characterised, at the smallest slew and at two loads (20 fF and 60 fF). A straight line through the two output transitions, and one through the two delays, give the drive of each output edge at any load. The expected output transition of a table point is a tenth of its input slew plus the probe transition at its load. That estimate suits an output edge that grows with the input slew, as in sg13g2_nand2_1 and sg13g2_inv_1, but a buffered output keeps its edge sharp at any input slew. sg13g2_mux2_1 S to X at A0 = 1 and A1 = 0 gives a 27 ps edge at 5000 ps and 0.5 fF, where 527 ps is expected, so the 12.8 ps step of the expected edge spans it about twice and its rise_transition read 29.18 ps against 26.78 ps. A point whose faster measured edge spans fewer than 10 maximum steps is therefore run again in the same windows, at a step of that measured transition over 20, and the run fails when the edge of the rerun spans fewer than 10 of its own steps. At tt 139 of the 6,555 points of the library are run again (sg13g2_mux2_1 112, sg13g2_xor2_1 19 and sg13g2_buf_8 8), all at slews from 717 ps and loads up to 40.6 fF, and 554 of the 26,220 table values differ from those of the rule without the rerun, by at most 2.37 ps (`zapcouple --workers 6 characterise`, compared value by value with the library written before the rerun). The values of the rule are given in the following table.

| Value | Setting |
|---|---|
| Maximum step | expected transition of the faster output edge / 40 |
| Rerun | a point whose faster measured edge spans fewer than 10 maximum steps, at that measured transition / 20 |
| Window of each run, from its input edge | input ramp + probe delay + 7 expected time constants |
| Expected time constant | expected transition / ln 4 (the 20 % to 80 % span of an exponential edge) |
| Input ramp | straight, cut into 8 collinear segments |
| Settle check, every point | output within 1 % of the supply from its rail at the end of each run |

The ramp is cut into segments because ngspice takes a time point at every breakpoint, so a coarse step never spans a fast input ramp. All points of one arc run in one ngspice process, which changes the load and the source between runs with `alter` and reloads nothing. The window times are written at full precision, because a breakpoint that falls within rounding of an earlier time point of the settled output makes ngspice abort with 'timestep too small'.

The reference runs the same point at a 0.5 ps maximum step with 10 expected time constants in each run. Its own measured edge must leave 7 time constants (measured transition / ln 4) between its last crossing and the end of its run, or the reference run fails.

### 5.2 Structure decks

The cases of a run are simulated in a few looped ngspice decks. The cases of one cell are shared among at most as many decks as there are workers, balanced by the number of steps that each case takes. A deck states the wire, coupling, source level and ramp values of its first case as `.param` lines. Every later case restates all of them with `alterparam`, is reset and runs its own transient. Measure names carry the index of the case in the run (`quiet_delay_3`), so every name is unique within a deck and each result is mapped back to its case. Coupling capacitors are written at every node, at zero value where no coupled span falls, so that the decks of one cell share one netlist.

Each case folder also holds `quiet.sp`, the deck of that case alone, written by the same function with that case's values. It runs on its own and is the deck that the independent checks read. Those checks resolve a capacitor value given as a `.param` name, and an unknown name fails.

The maximum step of a case is set from its fastest transition, which is the least of its input slew and the STA slews at the receiver pin and the output. The rule is given in the following table.

| Value | Setting |
|---|---|
| Steps per fastest transition | 8 |
| Floor | 1 ps |
| Ceiling | 6 ps |

The write_path_spice deck of `zapcouple check` runs at the step and in the window of the bench deck of its case, and its receiver pin and output are held to the same 1 % settle rule.

Every ngspice log is read for an aborted analysis ('Timestep too small', 'simulation(s) aborted'). An abort fails the run with the ngspice message, the deck and the log, ahead of any measure that it broke.

The glitch runs and both sweeps of a case run in one ngspice session (`ngspice -p`), which the bench feeds one block of commands at a time and reads back at an end mark, because each refinement round depends on the round before. Each point restates the source values with `alterparam`, is reset and runs its own transient. The session leaves a replay deck in its worker folder under `crosstalk/`, which holds every command sent in its control block, so `ngspice -b` on it repeats the session, and the log of the whole session beside it. A crosstalk run steps at the rule of its case, also held to an eighth of the STA slews at the aggressor sink. Its window is that of the quiet run, moved by the victim ramp's later start when the aggressor leads and lengthened by the alignment past the window centre. Each window ends on a whole picosecond, because a `find ... at=` on an end time written to 12 digits fell outside the run.

### 5.3 Study, step factor and cost

The step factor of the configuration multiplies every maximum step. It is 5 for tt_step and 1 for every other configuration.

`zapcouple steps` runs every point of one cell at the rule and at the reference, at each configuration given, and with `--grid` the quiet figures of every case of a grid file at tt. Every table value and every quiet figure must lie within 0.2 % or 0.5 ps of its reference, whichever is larger, and the command exits 1 when one does not. `reports/step_rule.md` was written by it before points were run again on their measured edge (section 5.1). Its description of the rule therefore leaves the rerun out, but its figures stand, because no point of sg13g2_nand2_1 is run again at tt, ss or ff (`zapcouple characterise` at each).

`tests/test_step_rule.py` holds rows to the same bound: sg13g2_inv_1 at the fastest slew and sg13g2_nand2_1 at the slowest, at tt, ss and ff, and the sg13g2_mux2_1 S to X group at A0 = 1 and A1 = 0 at the slowest slew at tt, whose ten smallest loads are run again on their measured edge. That row uses at worst 0.60 of its allowance (fall_transition at 60.6 fF, 195.74 ps against 195.44 ps, a point that the rule spans with 11 steps and does not run again). Without the rerun, 18 of its 60 values lay outside, up to 4.83 times the allowance (`pytest -rP tests/test_step_rule.py`, before and after the rerun was added).

`zapcouple cost --config NAME` probes each arc of the library cells once at the configuration, and then runs, one after the other, the first library's timing (1 ps or a thousandth of the ramp, with windows fixed per fF, one deck a slew row) and the rule on the first index, and the rule on the library index. It also runs the cases of a grid file (the sg13g2_nand2_1 grid by default, always at tt, whose library is whole) in one process a case at 1 ps and looped at the rule. It prints the core-seconds (user and system time of ngspice) of a point and of a case before and after the rule, and of a point of each library cell at each index, with the probes counted at both. It is a benchmark, and no test holds it to a time. `reports/simulation_cost.md` was written by it.

### 5.4 Index and midpoint study

Every table of a library has the same index, the nine geometric points of each range with intervals cut into geometric parts where the midpoint study needs them. Delay and transition are concave in slew and in load, so a table reads short between its points, and most of all at the slowest slews. The axes are given in the following table.

| Axis | Range | Parts of each of the eight geometric intervals | Points |
|---|---|---|---|
| input_net_transition | 10 to 5000 ps | 1, 2, 3, 3, 2, 2, 2, 3 | 19 |
| total_output_net_capacitance | 0.5 to 300 fF | 1, 1, 2, 2, 2, 2, 2, 2 | 15 |

`zapcouple midpoints --configs tt ss ff` characterises each library cell on the index and runs it in ngspice at the arithmetic and the geometric middle of every slew interval (at each index load) and of every load interval (at each index slew), and at the geometric centre of every grid cell (both middles at once), with the same drive lines. Because the index is geometric, the geometric middle is the centre of an interval on a logarithmic axis. It compares every table value there, interpolated bilinearly as OpenSTA reads it, with ngspice, prints the worst first, and lists in its report every point outside the target with its figures. The target is 1 % or 1 ps of ngspice, whichever is larger. `--index first` runs the first nine-by-nine index, and `--slews` and `--loads` any other, as comma lists in ps and fF. The study places the index points and is not a gate. `reports/midpoints.md` was written by it for sg13g2_nand2_1, sg13g2_buf_4 and sg13g2_inv_1 at tt, ss and ff, `reports/midpoints_bench_cells.md` for the other five cells at tt, and `reports/midpoints_nor3_2.md` for sg13g2_nor3_2 at ss and ff, each with every kind of middle. `reports/midpoints_first_index.md` was written by an earlier version, with the arithmetic middles alone, for the three cells on the first index. Earlier indexes of 16 and 18 slews left middles of the sg13g2_nor3_2 rise_transition from C outside the target at tt and at ff, so the second interval was halved and the third and fourth cut in three. Those runs were made before each table edge ran from the operating point and have not been repeated, so their figures are withdrawn. No middle of a single interval of the 19 slews lies outside at tt, where every cell was run, nor at ss and ff, where sg13g2_nor3_2 was also run (section 8). The centres of the grid cells are another matter: 509 of 31,248 lie outside in the two committed studies, at worst 1.26 of the allowance, and 126 of 18,912 of sg13g2_nor3_2 at ss and ff, at worst 1.36, all at slews from 196.5 ps to 4393 ps and most at 1284 ps and 1893 ps, so the slew index needs more points above 1 ns to meet the target there (`brief:characterise:index_centres`).

### 5.5 Budget

The CI budget is recomputed here from the point costs of `zapcouple --workers 3 cost --config tt` and `zapcouple --workers 2 cost --config ss` (and ff) on the library index (285 points a table), with every table edge run from the operating point. The reports are `reports/simulation_cost.md`, `reports/simulation_cost_ss.md` and `reports/simulation_cost_ff.md`. These three runs shared the machine with other studies, and the ss and ff runs ran side by side with more ngspice processes than free cores, which raises their costs. Runs of earlier versions gave from 0.165 to 0.294 core-seconds a point on the first index at tt against 0.228 here, so the costs move by up to a factor of 1.8 between runs and machines, and the table gives the runs whose reports are committed. These runs were made before points were run again on their measured edge (section 5.1), so the table leaves the reruns out. At tt the reruns took 195 s of ngspice run time, summed over the rerun decks that `zapcouple --workers 6 characterise` printed, against 1,532 s for its probes and first runs, and all of it falls on sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_buf_8. The cost of each cell is given in the following table, in core-seconds.

| Cell | Timing groups | A point at tt | A point at ss | A point at ff | Table set at tt | At ss | At ff |
|---|---|---|---|---|---|---|---|
| sg13g2_nand2_1 | 2 | 0.093 | 0.113 | 0.139 | 53.1 | 64.5 | 79.3 |
| sg13g2_a21oi_2 | 5 | 0.152 | 0.198 | 0.199 | 216.0 | 281.7 | 284.2 |
| sg13g2_mux2_1 | 6 | 0.271 | 0.362 | 0.402 | 463.2 | 618.2 | 687.9 |
| sg13g2_xor2_1 | 4 | 0.211 | 0.265 | 0.297 | 240.0 | 301.6 | 339.1 |
| sg13g2_nor3_2 | 3 | 0.176 | 0.208 | 0.227 | 150.8 | 177.9 | 194.4 |
| sg13g2_buf_8 | 1 | 0.108 | 0.160 | 0.158 | 30.8 | 45.5 | 45.0 |
| sg13g2_buf_4 | 1 | 0.101 | 0.130 | 0.165 | 28.8 | 37.0 | 47.0 |
| sg13g2_inv_1 | 1 | 0.058 | 0.085 | 0.086 | 16.4 | 24.1 | 24.4 |
| Whole library | 23 | 0.183 | 0.237 | 0.260 | 1199.1 | 1550.5 | 1701.2 |

CI characterises the whole library at tt (about 10 min of two cores at these costs) and the three cells of the corner sample at the six other corners (4 timing groups, 125.6 and 150.7 core-seconds at ss and ff, about 1 to 1.5 min each). The whole library at another corner by command costs as much as at tt. The steps of a CI run on two cores are given below.

| Step | Run of 6f37bc3 | Run of ce9c56c |
|---|---|---|
| Install and characterise tt | about 35 s to install, then 699 s for the characterisation of the whole library | about 34 s, then 795 s with the reruns of section 5.1 |
| Characterise the corner sample cells | 57 s at ss, 64 s at ff, 57 s at sf, 70 s at fs, 85 s at tt_cold and 82 s at tt_hot (422 s) | 62 s, 66 s, 55 s, 53 s, 56 s and 47 s (339 s) |
| Tests | 722 s (2103 passed, 4 listed misses) | 654 s (2130 passed, 2 listed misses, 1 failed) |
| `signoff/zapcouple.toml` | about 460 s: model checks about 25 s, the bench of 12 cases with the baseline regression 343 s, the five faults 108 s | about 415 s: about 25 s, 299 s and 90 s |
| `signoff/zapcouple_corners.toml` | about 125 s, its checks and the bench of 2 cases at six corners running side by side | about 110 s |
| Total | 2460 s, against the 60 min limit | 2347 s |

The first measured column is the clean-clone run of commit 6f37bc3 named in section 1, with the step times taken from its log and the times of its files. The second is the clean-clone run of commit ce9c56c, which added the reruns of section 5.1 and the step rule row of sg13g2_mux2_1, held to two cores while studies ran on the six others, with the step times taken from its log. One kill test failed in it (`tests/test_kill.py::test_sigint_to_a_batch_run`, the deck ran to its end after the SIGINT), because that run was started as a background job of a non-interactive shell, which starts with SIGINT ignored, and ngspice inherits the setting. Started in the foreground, the same test passes. Another clean-clone run, of commit c13b4ad (README, reports and `signoff/pending` changed since 6f37bc3), took 3310 s on the same two cores with nothing else running: 890 s to characterise tt, 979 s of tests, the bench 449 s and the faults 180 s, so runs of the same code differ by a third. Earlier clean-clone runs of the code before each table edge ran from the operating point took 3046 s to 3445 s on this machine (895 s to 997 s to characterise tt), and the step rows of the two versions cost about the same in a characterisation run (26 min 6 s of user time for the tt library from `zapcouple --workers 3 characterise` against 25 min 31 s from `--workers 6` before, both on a loaded machine), so the spread between runs, not the change, sets the difference. The reruns of section 5.1 add about 195 core-seconds to the characterisation at tt, and the new step rule row takes 112 s of the tests on two cores (`pytest --durations`), so on a run as slow as that of c13b4ad the margin to the 60 min limit may be under 2 min. The four drift corners add about 8 min to CI (their sample characterisations, the longer second `signoff` run and their tests), and the two baseline faults about 1 min. The whole libraries of the drift corners are built only by command (`brief:corners:whole_library`), because each costs as much as tt.

### 5.6 Corners

The library is characterised at every section of the kit's cornerMOSlv models and at two temperatures beside tt. Each configuration takes its thresholds, units and operating conditions from the kit's shipped Liberty of the same supply and temperature, read with liberty-parser, so a comment, a quoted name or a line break in a header cannot be taken for a value. Before any simulation, the nominal voltage and temperature of that header, and the voltage and temperature of the operating conditions that it names as default, must equal those of the configuration within 1e-6 relative, and every threshold must be present, or the command stops on one line naming the file and the attribute. The corners are given in the following table.

| Configuration | Section | Supply | Temperature | Shipped header | Characterised in CI | Judged by |
|---|---|---|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 C | typ_1p20V_25C | the whole library | `signoff/zapcouple.toml` |
| ss | mos_ss | 1.08 V | 125 C | slow_1p08V_125C | sg13g2_nand2_1, sg13g2_buf_4, sg13g2_inv_1 | `signoff/zapcouple_corners.toml` |
| ff | mos_ff | 1.32 V | -40 C | fast_1p32V_m40C | sg13g2_nand2_1, sg13g2_buf_4, sg13g2_inv_1 | `signoff/zapcouple_corners.toml` |
| sf | mos_sf | 1.20 V | 25 C | typ_1p20V_25C | sg13g2_nand2_1, sg13g2_buf_4, sg13g2_inv_1 | `signoff/zapcouple_corners.toml`, `unlike_kit` |
| fs | mos_fs | 1.20 V | 25 C | typ_1p20V_25C | sg13g2_nand2_1, sg13g2_buf_4, sg13g2_inv_1 | `signoff/zapcouple_corners.toml`, `unlike_kit` |
| tt_cold | mos_tt | 1.20 V | -40 C | typ_1p20V_25C, own conditions | sg13g2_nand2_1, sg13g2_buf_4, sg13g2_inv_1 | `signoff/zapcouple_corners.toml`, `unlike_kit` |
| tt_hot | mos_tt | 1.20 V | 125 C | typ_1p20V_25C, own conditions | sg13g2_nand2_1, sg13g2_buf_4, sg13g2_inv_1 | `signoff/zapcouple_corners.toml`, `unlike_kit` |

The kit ships no Liberty of mos_sf or mos_fs, and none at 1.20 V away from 25 C, so these four corners set `unlike_kit` and are not held to the kit's tables. tt_cold and tt_hot take thresholds, units and supply from the typ 1.20 V header, which must still state 1.20 V, and write their own nominal temperature and an operating conditions group of their own name (`zapcouple_tt_cold_1p20V_m40C`, `zapcouple_tt_hot_1p20V_125C`), so no kit corner is claimed.

At every corner but tt, CI characterises only the cells that the structures of the corner sample place, with `zapcouple --build build/corners characterise --config ss ff sf fs tt_cold tt_hot --grid tests/cases/corner_sample.toml`. The corner sample holds both edges of sg13g2_nand2_1 at 300 um, coupled fraction 0.5 and 40 ps. `signoff` judges every cell of a library at every corner of one configuration, and fails a library that holds a cell that the configuration does not list, so the sample libraries are written under `build/corners` and are the corners of a second configuration, `signoff/zapcouple_corners.toml`. It lists the three cells and runs the bench on the corner sample at each corner. Both configurations include the timed path rows of `signoff/structures.limits.toml`, and each holds its own count of cases.

The whole library of ss or any other corner is written to `build/lib/ss/` by `zapcouple characterise --config ss`, and `signoff run signoff/zapcouple_library_corners.toml` judges the six whole libraries, with no bench. CI runs neither, because of the budget of section 5.5 (`brief:corners:whole_library`).

Under `signoff`, the bench takes its configuration from `SIGNOFF_CORNER` and refuses a corner whose `SIGNOFF_VDD` or `SIGNOFF_TEMP` differs from that configuration. Standalone, `zapcouple bench --config ss --grid FILE` runs any grid at ss with `build/lib/ss/zapcouple_ss.lib`, and `--build build/corners` takes the sample library of CI. The wire values are those of the OpenRCX rules at every corner.

Every library has the index of section 5.4 at every corner. It covers every case of the full grid at ss and ff, so no point was added for a slow-corner structure. The three slew points that the index gained over the earlier 16 came from the midpoint target.

The quiet deck `tests/cases/nand2_1_L300_f0p5_s40_rise_ss_quiet_hand.sp` is written element by element for the CI rise case and is not made by the deck generator. Its model lines, supply, maximum step and stop time are markers. `tests/test_corner_hand.py` writes the ss model lines out in the test, takes the step and stop time of the bench's own deck of that case, runs both, and holds quiet_delay, quiet_slew and quiet_path within 1 ps of the bench, at ss and again at tt.

### 5.7 Baselines and drift

A configuration names the cornerMOSlv section, the supply, the temperature and ngspice's options. The configurations are given in the following table. One that changes the models or the temperature is timed with a Liberty of its own, and one that changes only ngspice's options is timed with the tt Liberty, because only the transistor-level reference moved.

| Configuration | Section | Supply | Temperature | Options | Liberty |
|---|---|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 C | trap, reltol 1e-3, the step rule | tt |
| ss, ff | mos_ss, mos_ff | 1.08 V, 1.32 V | 125 C, -40 C | as tt | own |
| sf, fs | mos_sf, mos_fs | 1.20 V | 25 C | as tt | own |
| tt_cold, tt_hot | mos_tt | 1.20 V | -40 C, 125 C | as tt | own |
| tt_gear | mos_tt | 1.20 V | 25 C | method gear | tt |
| tt_reltol | mos_tt | 1.20 V | 25 C | reltol 1e-4 | tt |
| tt_step | mos_tt | 1.20 V | 25 C | every maximum step 5 times that of the step rule | tt |

The baseline `baselines/tt_ci_sample.csv` holds every row of the summary of the CI sample at tt (12 cases, 69 figures each), and no waveform. Its first line names the command that wrote it, and the next two its configuration and grid. It was written by `zapcouple baseline build/bench/tt/ci_sample/summary.csv`, and the summary of the bench that `signoff run signoff/zapcouple.toml` ran with the same code and Liberty was identical to that summary byte for byte. Only `zapcouple baseline` writes a baseline, and only from the summary of a full run whose every case was simulated, so a failing run never replaces one.

`zapcouple bench --baseline FILE` compares every figure of every case with the baseline after the summary is written. A figure may move by 0.5 % of its baseline value or 0.2 ps, whichever is larger. An error in % takes the 0.2 ps on the path it is taken against (0.052 percentage points on the 384.66 ps quiet path of the CI rise case), a figure in mV or as a ratio has the 0.5 % alone, and a count must not change. A case that the baseline lacks, or a figure on one side only, fails. Before the first simulation, a run at another configuration or with a case that the baseline lacks is refused, and a run of the baseline's own grid must hold every case of it, so the CI sample can lose no case. A run of another grid is compared case by case, which lets a fault command run one case. Each figure past its bound is printed on one line naming the case, the figure and both values, and the bench prints `baseline_regressions = N`. Under `signoff` the `baseline_regressions` row of `signoff/zapcouple.toml` holds N at 0, and standalone the bench exits with status 1.

`zapcouple drift --config NAME` runs the bench at NAME with that configuration's Liberty (the tt Liberty for tt_gear, tt_reltol and tt_step), and compares its summary with the tt baseline of the same grid. The drift libraries of the CI sample are the whole libraries, written by `zapcouple --workers 2 characterise --config sf` (and fs, tt_cold and tt_hot). The report, `reports/drift_NAME_GRID.md`, names the command, the baseline and the command in its first line, the configuration and the Liberty that timed it (the step factor of tt_step is printed there), and then gives, for each kind of figure, how many figures moved past the regression bound and the largest change, the gated STA errors of every case at tt and at NAME against the 10 % limit, the 10 largest relative movers, a text histogram of each kind, and the counts that changed. Delays, slews, glitches and Miller ratios are compared as a relative change, while alignments, offsets and receiver differences (in ps) and STA errors (in percentage points) sit near zero and are compared as a plain change. The same histograms are drawn with Matplotlib in `build/drift/NAME/GRID/`. Bins have a round width (1, 2 or 5 times a power of ten) chosen for at most 12 bins, and are closed below. `tests/test_drift.py` recomputes one relative change and one bin count from the two summaries with its own arithmetic and finds both in the report.

## 6 Annotation and timing

The crosstalk figures are handed to OpenSTA over the quiet views of each case (Verilog, SPEF and SDC). The SDF carries one `INTERCONNECT` from the driver output to the receiver pin, and a Tcl file of `set_assigned_transition` carries the pin slews. Min analysis takes the same-direction figures and max analysis the opposite ones. OpenSTA reads the Liberty, the views, the SDF with `read_sdf` and the slew file, and reports the path from vin to vout with `report_checks -path_delay min_max`. Any warning or error in its log fails the case. The SDF content is given in the following table.

| Entry | Content |
|---|---|
| Header | `SDFVERSION "3.0"`, `DESIGN "structure"`, `PROGRAM "zapcouple"`, `DIVIDER /`, `TIMESCALE 1ps` |
| Triple of the case's pin edge | min = quiet + delta_same, typ = quiet, max = quiet + delta_opposite |
| Triple of the other edge | its own quiet wire delay three times |
| Quiet wire delay | receiver pin arrival minus driver output arrival in OpenSTA's quiet path |
| Values | ps with four decimals, a negative minimum written as measured |

Every OpenSTA script of the project (quiet, annotated, delay-only, path-aligned, `write_path_spice`, and the timing of `steps --grid` and `cost`) disables, after the constants are set, each timing edge of the structure's cells whose `is_disabled_constant` is true (`zapcouple/sta/tied.tcl`). OpenSTA 3.1.0 skips such a timing group in its arrival search, but its delay calculator still merges the group's slew into the output pin, the largest on a max path and the least on a min path. The step disables the same edges that the search already skips, so no path is hidden, and it moves path arrivals only through the slew at the next pin. On the sg13g2_xor2_1 fall case of the CI sample it moves the OpenSTA receiver pin slew from 318.32 ps to 174.82 ps (177.91 ps in ngspice) and the quiet path from 417.77 ps to 387.77 ps (393.47 ps in ngspice), so that the quiet path error goes from 6.18 % to -1.45 %. Against the baseline written before the step, 13 figures of 3 cases moved past the regression bound, all of them quiet or delay-only figures of sg13g2_xor2_1 and sg13g2_mux2_1 (`zapcouple --workers 2 bench`). The annotated timings assign the pin slew themselves and did not move. `tests/test_arc_selection.py` holds the output slew and the arrival through two chained cells of the tied group on both paths, and the merged slew that OpenSTA gives without the step, so a newer OpenSTA that fixes its delay calculator is noticed.

The slew file sets `-min` to the pin slew at the delta_same alignment and `-max` to that at the delta_opposite alignment, for the pin edge of the case, in the time unit of the Liberty header. The SDF replaces the computed wire delay only, so the driver keeps its SPEF load.

Three timings are made of each case, as listed below. Only the first is held to a limit.

| Timing | SDF deltas | Slew file | Use |
|---|---|---|---|
| annotated | delta_same, delta_opposite | pin slews at their alignments | `annotated_max_path_error` and `annotated_min_path_error` rows, at most 10 % on every case of the CI sample |
| delay_only | delta_same, delta_opposite | none | study figure, gates nothing, because SDF holds no slew and the receiver is then timed at its quiet input slew |
| path_aligned | pin deltas at the alignments of path_same and path_opposite | pin slews there | study figure, gates nothing |

The errors are the STA max path against path_opposite and the STA min path against path_same. OpenSTA's paths, quiet and annotated, are read from text reports with six decimals in ns by one reader, because its JSON format prints four significant digits whatever `-digits` says, which is 0.1 ps at a few hundred ps.

## 7 Independent checks and faults

`zapcouple check` runs the first case of a grid through the whole bench and holds its figures to values made another way. The checks of the crosstalk half need the hand-written deck `tests/cases/nand2_1_L300_f0p5_s40_rise_hand.sp`, which is written element by element for the CI rise case at tt and states its own measures, so on any other case they fail as not run. The deck is filled in with the bench's step and two alignments, and runs the quiet, same, opposite and both held states in one process. The checks are listed in the following table.

| Check | Compares | Limit |
|---|---|---|
| spef_totals | SPEF totals against the per-um values times length and coupled fraction | 0.1 % |
| deck_connections | pins of the Verilog and SPEF against the deck's instance lines, port loads against the SDC | exact, 0.1 % |
| path_spice_quiet_delay, path_spice_quiet_slew | quiet figures against OpenSTA's `write_path_spice` deck run in ngspice | 2 % or 1 ps |
| hand_delta_same, hand_delta_opposite | reported deltas against the hand-written deck at the reported alignments | 5 % or 2 ps |
| fixed_delta_same, fixed_delta_opposite | the bench's deck writer against the hand-written deck at 0 ps, where the deltas are about -120 ps and +135 ps | 5 % or 2 ps |
| fixed_path_same, fixed_path_opposite | output arrivals of the same two runs | 5 % or 2 ps |
| hand_glitch_peak, hand_glitch_width | glitch figures against the held runs of the hand-written deck | 5 % or 10 mV, 5 % or 2 ps |
| hand_glitch_out | output glitch against the hand-written deck | 5 % or 0.5 mV |
| miller_same, miller_opposite | each delta over twice the Miller estimate, the driver's delay slope in the Liberty times the SPEF coupling | 0.6 to 1.5 |
| sdf_readback | net delay per edge in OpenSTA's min and max paths after `read_sdf` against the values written, on a case whose rise and fall differ | 0.01 ps |
| receiver_delay | STA receiver delay at the assigned slews against ngspice at those alignments | 2 ps |

When the SPEF totals fail, no deck is simulated and every later check fails as not run. The receiver delay check misses its limit on the CI rise case and stands in `signoff/pending` with its figures. The bench makes the same comparison, by the same function, on every case of a full run, and the crosstalk report gives it as a study table with the quiet receiver delay beside it. A run in which vout crossed before the last crossing of a pin bump that the receiver filtered has no receiver delay, so the report shows it and leaves it out of the worst. The output glitch is taken toward the other rail because the overshoot beyond the output's own rail, through the receiver's gate to drain capacitance, is larger and is not passed on.

The planted faults are patches in `tests/faults/`, which `signoff` applies to a copy of the project. Each is a `[[fault]]` with a `zapcouple check` command on the CI rise case that judges only the checks that catch it. They are listed below.

| Fault | Planted in | Caught by |
|---|---|---|
| Aggressor direction inverted | `structure.aggressor_levels` | fixed_delta_opposite and miller_opposite |
| Coupling capacitance scaled by 1000 | `structure.network` | spef_totals, before any simulation |
| Receiver path pin swapped with its first side pin (A and B of sg13g2_nand2_1, 3.749 fF and 3.653 fF) | `structure.deck_instances` | deck_connections, which names both pins and their nets |

The pin swap moves the quiet path of the CI rise case from 384.66 ps to 394.47 ps (+2.55 %), and the quiet path error from 0.90 % to -1.61 %, so the quiet path row cannot see it (`zapcouple --workers 1 bench --quiet-only --grid tests/cases/nand2_1_300um_rise.toml` on a plain and a patched copy). The baseline regression is its second catcher. Two more `[[fault]]` entries, the pin swap again and the doubled receiver load of `tests/cases/mutants/`, run the whole bench on the CI rise case alone against `baselines/tt_ci_sample.csv`, so only that case is compared, and are caught when the bench prints `FAIL  baseline`. They are listed below, with the figures of `signoff run signoff/zapcouple.toml --only faults`.

| Fault | Patch | Figures past the bound | quiet_path |
|---|---|---|---|
| receiver_pin_swap_baseline | `tests/faults/receiver_pin_swap.patch` | 25 of 69 | 394.47 ps against 384.66 ps, bound 1.92 ps |
| receiver_load_doubled | `tests/cases/mutants/receiver_load_doubled.patch` (20 fF at vout) | 38 of 69 | 435.93 ps against 384.66 ps |

## 8 Results

The results below come from the runs named in each row, on this kit at tt unless the row names another configuration. The `signoff` figures are read from its `report.json`, and an arc error is the distance of the table value from the range of `signoff`'s ngspice runs over that range.

| Figure | Value | Run |
|---|---|---|
| Worst quiet path error, CI sample (12 cases) | -3.70 % (sg13g2_buf_8, rise), sg13g2_nor3_2 -0.29 % (rise) and +0.95 % (fall), sg13g2_nand2_1 -1.21 % (fall) | `zapcouple --workers 2 bench` on the 19 by 15 index with every table edge run from the operating point, report rebuilt by `zapcouple report build/bench/tt/ci_sample/summary.csv --out reports/crosstalk_ci_sample.md`; on the library with the rerun of section 5.1, `zapcouple --workers 4 bench --baseline baselines/tt_ci_sample.csv` gave the same 828 figures, and the baseline rewritten from it is unchanged |
| Worst quiet path error, full grid (144 cases) | -3.70 % (sg13g2_buf_8, 300 um, 0.5, 40 ps, rise), none past 10 %; sg13g2_nor3_2 -0.29 % to +2.27 %, the twelve sg13g2_xor2_1 fall cases -0.77 % to +1.27 % | `zapcouple --workers 5 bench --grid tests/cases/full_grid.toml` on the 19 by 15 index with every table edge run from the operating point, report rebuilt by `zapcouple report build/bench/tt/full_grid/summary.csv --out reports/crosstalk_full_grid.md`; on the library with the rerun of section 5.1, `zapcouple --workers 4 bench --grid tests/cases/full_grid.toml` gave a report identical to it |
| Worst quiet path error, sg13g2_nand2_1 grid (24 cases) | -3.66 % (100 um, 0.5, 40 ps, fall) | `zapcouple --workers 2 bench --grid tests/cases/nand2_1_grid.toml --report reports/crosstalk_nand2_1_grid.md` on the 19 by 15 index with every table edge run from the operating point, not run again, because the rerun of section 5.1 left the tables of its three cells unchanged |
| Timing groups of the library | 23 in eight cells, 13 of them with a `when` | `zapcouple characterise` |
| Baseline regression, CI sample at tt | 0 of 828 figures past the bound, against the baseline rewritten with every table edge run from the operating point | the `baseline_regressions` row of `signoff run signoff/zapcouple.toml` in the clean-clone CI run of 6f37bc3 |
| Baseline faults on the CI rise case | receiver_pin_swap_baseline 24 figures past the bound, receiver_load_doubled 38 (quiet_path 394.47 ps and 435.93 ps against 384.66 ps) | `signoff run signoff/zapcouple.toml`, against the baseline rewritten with every table edge run from the operating point |
| Drift of the CI sample at sf | 644 of 828 figures past the regression bound; largest relative change +46.51 % (sg13g2_xor2_1 rise, delta_opposite_receiver, 163.19 to 239.09 ps); quiet_path at most -6.14 % (sg13g2_nor3_2 fall); worst gated STA error -4.15 % (sg13g2_buf_8 rise, annotated max), none past 10 % | `zapcouple --workers 2 drift --config sf`, which wrote `reports/drift_sf_ci_sample.md`, against the baseline rebuilt with every table edge run from the operating point; run again on the whole sf library with the rerun of section 5.1, it wrote the same report |
| Drift at fs | 613 of 827 figures past the regression bound; largest -100.89 % (the same figure, 163.19 to -1.46 ps, a noise event whose output crossed before the last pin crossing, so its receiver difference has no number at fs and is listed apart); quiet_path at most +5.09 % (sg13g2_nor3_2 fall); worst gated +3.59 % (sg13g2_nor3_2 fall, annotated max), none past 10 % | `zapcouple --workers 2 drift --config fs`, which wrote `reports/drift_fs_ci_sample.md`, against the baseline rebuilt with every table edge run from the operating point; run again on the whole fs library with the rerun of section 5.1, it wrote the same report |
| Drift at tt_cold | 559 of 828 figures past the regression bound; largest +25.07 % (the same figure); quiet_path at most -1.59 % (sg13g2_mux2_1 rise); worst gated -4.42 % (sg13g2_buf_8 rise, annotated max), none past 10 % | `zapcouple --workers 2 drift --config tt_cold`, which wrote `reports/drift_tt_cold_ci_sample.md`, against the baseline rebuilt with every table edge run from the operating point; run again on the whole tt_cold library with the rerun of section 5.1, it wrote the same report |
| Drift at tt_hot | 599 of 828 figures past the regression bound; largest -19.29 % (the same figure); quiet_path at most +3.73 % (sg13g2_nand2_1 rise); worst gated -3.14 % (sg13g2_buf_8 rise, quiet), none past 10 % | `zapcouple --workers 2 drift --config tt_hot`, which wrote `reports/drift_tt_hot_ci_sample.md`, against the baseline rebuilt with every table edge run from the operating point; run again on the whole tt_hot library with the rerun of section 5.1, it wrote the same report |
| Drift at tt_gear | 36 of 828 figures past the regression bound; largest -1.21 % (sg13g2_xor2_1 fall, glitch_out_low of 0.20 mV); quiet_path at most -0.06 %; worst gated -3.72 % (sg13g2_buf_8 rise, quiet), none past 10 % | `zapcouple --workers 2 drift --config tt_gear`, which wrote `reports/drift_tt_gear_ci_sample.md`, against the baseline rebuilt with every table edge run from the operating point |
| Drift at tt_reltol | 11 of 828 figures past the regression bound; largest +1.08 % (sg13g2_buf_8 rise, path_same_pin_delta of -6.09 ps); quiet_path at most 0.001 %; worst gated -3.70 % (as at tt), none past 10 % | `zapcouple --workers 2 drift --config tt_reltol`, which wrote `reports/drift_tt_reltol_ci_sample.md`, against the baseline rebuilt with every table edge run from the operating point |
| Drift at tt_step (every maximum step 5 times) | 303 of 828 figures past the regression bound; largest +17.91 % (sg13g2_xor2_1 rise, delta_opposite_receiver); quiet_path at most -0.52 % (sg13g2_a21oi_2 fall), past the 0.5 % regression bound; worst gated -4.01 % (sg13g2_buf_8 rise, quiet), none past 10 % | `zapcouple --workers 2 drift --config tt_step`, which wrote `reports/drift_tt_step_ci_sample.md`, against the baseline rebuilt with every table edge run from the operating point |
| Worst arc error of the corner sample cells at sf, fs, tt_cold and tt_hot | 0.68 % (sg13g2_buf_4 A to X rise slew between points at sf), 1.27 % (sg13g2_inv_1 fall slew between points at fs, 7.13 ps), 1.44 % (sg13g2_nand2_1 B to Y rise slew between points at tt_cold), 1.15 % (the same arc at tt_hot, 15.9 ps at 3419 ps and 168 fF); the kit's tables are not compared there (`unlike_kit`) | `signoff run signoff/zapcouple_corners.toml` |
| Quiet and annotated path errors of the corner sample at sf, fs, tt_cold and tt_hot | worst quiet 2.43 % (sf, fall), worst annotated max 1.89 % (fs, fall), worst annotated min 1.77 % (sf, fall); limit 10 % | the `structures` rows of the same run |
| Whole library at sf, fs, tt_cold and tt_hot | `signoff` passes all four; worst arcs 0.22 of their 5 % or 2 ps at sf (-1.12 %, sg13g2_a21oi_2 B1 to Y rise slew between points), 0.25 at fs (-1.27 %, sg13g2_inv_1 fall slew between points), 0.29 at tt_cold (-1.44 %, sg13g2_nand2_1 B to Y rise slew between points, 408 ps and 1.793 fF), where the sg13g2_mux2_1 S to X point at A0 & !A1 (rise slew at 4430 ps and 4.598 fF) that stood at 0.71 before the rerun of section 5.1 reads 37.17 ps against 37.38 ps (0.11), and 0.23 at tt_hot (-15.9 ps, sg13g2_nand2_1 B to Y rise slew between points); `brief:corners:whole_library` | `zapcouple --workers 2 characterise --config NAME` with every table edge run from the operating point and the rerun of section 5.1, then `signoff run signoff/zapcouple_library_corners.toml` |
| Worst arc error against fresh ngspice runs | -15.2 ps or -1.54 %, 0.31 of its 5 % or 2 ps (sg13g2_inv_1 A to Y fall slew between grid points, 3419 ps and 112.6 fF, 970.7 ps in the table against 985.9 ps); sg13g2_mux2_1 S to X at A0 & !A1 rise slew between grid points (4430 ps, 6.858 fF) 47.51 ps in the table against 47.7 ps, 0.08 of its allowance, where the table read 48.8 ps (0.46) before points were run again on their measured edge (section 5.1); sg13g2_nor3_2 B to Y rise delay between grid points (70.32 ps, 4.598 fF) 90.12 ps in the table and in ngspice; sg13g2_nand2_1 alone -1.24 % (A to Y rise slew between grid points, 3419 ps and 75.51 fF) | `signoff run signoff/zapcouple.toml` in the clean-clone CI run of ce9c56c |
| Kit median error of the library | 3.62 % over the eight cells (at most 25 %), the same before and after the rerun | the same run |
| Worst arc error and kit median at ss, corner sample cells | 0.95 % or 5.82 ps (sg13g2_nand2_1 B to Y fall slew between points, 3419 ps and 15.26 fF), kit median 5.33 % | `signoff run signoff/zapcouple_corners.toml` on the corner samples with every table edge run from the operating point |
| Worst arc error and kit median at ff, corner sample cells | 1.19 % or 2.96 ps (sg13g2_nand2_1 B to Y rise slew between points, 601.6 ps and 50.63 fF), kit median 6.24 % | the same run |
| Quiet, annotated max and annotated min path errors at ss, corner sample (2 cases) | quiet 0.88 % (rise) and -1.59 % (fall); annotated 1.12 % and 1.05 % (rise), -0.07 % and -1.07 % (fall); limit 10 % | the `structures` rows of the same run |
| Quiet, annotated max and annotated min path errors at ff, corner sample (2 cases) | quiet 1.19 % (rise) and -0.96 % (fall); annotated 1.64 % and 2.02 % (rise), 0.50 % and 0.10 % (fall) | the same run |
| delta_same and delta_opposite of sg13g2_nand2_1 at ss and ff | ss -228.80 ps and +237.35 ps (rise), -135.32 ps and +159.56 ps (fall); ff -93.56 ps and +98.07 ps (rise), -54.96 ps and +64.43 ps (fall); glitch_peak 207.9 mV and 212.0 mV at ss, 260.7 mV and 259.5 mV at ff | the same run |
| Hand-written quiet deck against the bench, CI rise case at ss and tt | ss: quiet_delay 393.4539 against 393.4542 ps, quiet_slew 492.3295 against 492.3298 ps, quiet_path 634.5359 against 634.5363 ps; tt within 0.0003 ps of 243.99, 300.78 and 384.66 ps; limit 1 ps | `pytest -s tests/test_corner_hand.py` |
| Quiet half of the full grid at ss and ff, with the whole library of each (144 cases) | every case inside the tt index at both corners; worst quiet path error -4.06 % at ss (sg13g2_nand2_1, 100 um, 0.5, 40 ps, fall) and -3.20 % at ff (sg13g2_buf_8, 600 um, 0.5, 40 ps, rise); sg13g2_nor3_2 at worst +1.80 % at ss and +2.75 % at ff, sg13g2_xor2_1 +1.15 % and +1.70 % (both 600 um, 1.0, 40 ps) | `zapcouple --workers 3 bench --config ss --quiet-only --grid tests/cases/full_grid.toml`, and `--config ff`, with every table edge run from the operating point, and again with `--workers 2` on the libraries with the rerun of section 5.1, which gave the same figures |
| Whole library at ss and ff | `signoff` passes both; kit median 3.23 % at ss and 3.75 % at ff; worst arc 0.31 of its 5 % or 2 ps at ss (sg13g2_a21oi_2 B1 to Y at !A1 & A2 fall slew between points, 4430 ps and 112.6 fF, 1116 ps in the table against 1134 ps, -1.55 %) and 0.24 at ff (sg13g2_nand2_1 B to Y rise slew between points, -1.19 %) | `zapcouple --workers 2 characterise --config ss` and `--config ff` with the rerun of section 5.1, then `signoff run signoff/zapcouple_library_corners.toml` |
| OpenSTA delay under a tied side input, sg13g2_xor2_1 (B = 0 and 1) and sg13g2_mux2_1 (S = 0, A1 = 0 and 1) | the delay and output slew of the tied state's tables within 0.002 ps at 170 ps and 15 fF and at 4200 ps and 250 fF, both edges, on the min and the max path, and the arrival through two chained cells within 0.002 ps of the tied tables; without the tied-input step the output slew is merged over both groups (1788.049 ps against 776.641 ps at 4200 ps and 250 fF, sg13g2_xor2_1 at B = 0, fall) | `pytest tests/test_arc_selection.py` |
| Cells in the Yosys mapping of `tests/cases/yosys_small.v` | with each whole library, sg13g2_nand2_1 17, sg13g2_inv_1 10, sg13g2_xor2_1 6, sg13g2_mux2_1 2, sg13g2_a21oi_2 1, sg13g2_nor3_2 1, and sg13g2_buf_4 1 from `insbuf`; sg13g2_buf_8 is not chosen; with each sample and each library of the corner sample, sg13g2_nand2_1 46, sg13g2_inv_1 19 and sg13g2_buf_4 1 from `insbuf` | `pytest -rP tests/test_yosys.py` on 27 libraries: the whole library of each of the seven configurations and the tt sample under `build/lib`, the library and sample of the corner sample at six corners under `build/corners/lib`, and the seven samples under `lib/` |
| quiet_delay against the write_path_spice deck | 243.99 ps and 245.49 ps | `zapcouple check` |
| quiet_slew against the write_path_spice deck | 300.78 ps and 299.97 ps | `zapcouple check` |
| Table values at the step rule against 0.5 ps, sg13g2_nand2_1 at tt, ss and ff | 6,840 values of the 19 by 15 index, each edge run from the operating point, none outside, worst +0.27 ps (0.39 of its allowance, B to Y fall transition at ff, 5000 ps, 1.1 fF) | `zapcouple --workers 3 steps --cell sg13g2_nand2_1 --configs tt ss ff --grid tests/cases/nand2_1_grid.toml --report reports/step_rule.md` |
| Quiet figures at the step rule against 0.5 ps, sg13g2_nand2_1 grid | 72 figures, none outside, worst quiet_slew +0.12 ps (0.24 of its allowance, 100 um, 0.5, 200 ps, fall) | the same run |
| delta_same and delta_opposite, CI sample | -194.31 ps (sg13g2_xor2_1, rise) to -6.57 ps (sg13g2_buf_8, rise), and +5.54 ps (sg13g2_buf_8, fall) to +226.16 ps (sg13g2_xor2_1, rise); sg13g2_nand2_1 -137.29 ps and +141.50 ps (rise) | the CI sample run of the first row |
| glitch_peak, CI sample | 41.1 mV (sg13g2_buf_8, held low) to 280.2 mV (sg13g2_xor2_1, held high); sg13g2_nand2_1 227.3 mV held low and 241.9 mV held high, with glitch_width 180.7 ps and 144.1 ps and glitch_out 2.69 mV and 3.88 mV | the same run |
| Crossings and runs a case, CI sample | noise events in 6 of 12 cases (3 crossings), no propagated noise event, 74 to 91 runs a case | the same run |
| Miller ratios, CI sample | 0.477 (sg13g2_buf_8, fall, opposite) to 1.142 (sg13g2_xor2_1, rise, opposite); sg13g2_nand2_1 0.979 and 1.009 (rise), 0.912 and 1.083 (fall) | the same run |
| held_offset, CI sample | -1.00 ps (sg13g2_nand2_1, rise) to -0.27 ps (sg13g2_buf_8, rise) | the same run |
| Worst annotated max and min path errors, CI sample | -3.67 % and -2.70 % (sg13g2_buf_8, rise), limit 10 %; sg13g2_nand2_1 1.04 % and 1.19 % (both rise) | the same run, and the `structures` rows of `signoff run signoff/zapcouple.toml` |
| Worst delay-only max and min path errors, CI sample (study) | -5.49 % (sg13g2_buf_8, rise) and +1.85 % (sg13g2_a21oi_2, fall) | the same run |
| Worst annotated max and min path errors, full grid | 12.32 % (sg13g2_xor2_1, 600 um, 1.0, 40 ps, rise) and 13.66 % (sg13g2_nor3_2, 600 um, 1.0, 40 ps, fall); 11 rows of 7 cases past 10 %, all at 600 um and coupled fraction 1.0, each listed in `signoff/pending` | the full grid run |
| Worst delay-only and path-aligned path errors, full grid (study) | 12.04 % and 17.67 %, -3.34 % and 13.63 % (max and min) | the same run |
| Noise events, propagated noise events and window-edge worsts, full grid | 75, 4 and 0 of 144 cases, 70 to 94 runs a case; the 4 propagated ones are sg13g2_xor2_1 rise and sg13g2_nor3_2 fall at 600 um and 1.0, and their annotated max paths are the 4 max rows past 10 %, whose path-aligned errors are 1.35 % to 1.62 % | the same run |
| Miller ratios, full grid | 0.459 to 1.349 (same), 0.422 to 1.441 (opposite); sg13g2_buf_8 lies below 0.63 throughout, because the wire resistance, not the strong driver, sets its delta | the same run |
| held_offset, full grid | -6.62 ps (sg13g2_mux2_1, 600 um, 1.0, 200 ps, fall) to -0.08 ps (sg13g2_buf_8, 100 um, 0.5, 200 ps, rise) | the same run |
| Receiver delay, OpenSTA less ngspice, full grid (study) | quiet -10.50 ps (sg13g2_nand2_1, 100 um, 1.0, 40 ps, fall) to +1.37 ps (sg13g2_nor3_2, 100 um, 0.5, 200 ps, rise); annotated max -9.15 to +101.90 ps (sg13g2_xor2_1, 100 um, 1.0, 40 ps, rise), with 28 rows of no ngspice receiver delay (vout crossed first), which the summary gives as none; annotated min -10.77 to +34.18 ps | the same run |
| delta_same and delta_opposite, sg13g2_nand2_1 grid | -536.02 ps to -29.23 ps and +32.52 ps to +622.13 ps | the same run as the grid row above |
| Worst annotated max and min path errors, sg13g2_nand2_1 grid | 8.30 % (600 um, 1.0, 40 ps, fall) and 12.27 % (600 um, 1.0, 40 ps, rise), two min paths past 10 % and listed in `signoff/pending` | the same run |
| Worst delay-only and path-aligned path errors, sg13g2_nand2_1 grid (study) | 7.51 % and 14.79 %, 2.54 % and 12.30 % (max and min) | the same run |
| Noise events, propagated noise events and window-edge worsts, sg13g2_nand2_1 grid | 21, 0 and 0 of 24 cases, 71 to 89 runs a case | the same run |
| Miller ratios, sg13g2_nand2_1 grid | 0.827 to 1.325 (same), 0.971 to 1.318 (opposite) | the same run |
| held_offset, sg13g2_nand2_1 grid | -6.44 ps (600 um, 1.0, 200 ps, rise) to -0.22 ps (100 um, 0.5, 200 ps, fall) | the same run |
| Hand-written deck against the bench, CI rise case | every delta, path and glitch figure within 0.01 ps or 0.01 mV | `zapcouple check` |
| STA receiver delay at the assigned slews against ngspice, CI rise case | 139.87 ps against 139.99 ps (max), 137.74 ps against 140.75 ps (min, past the 2 ps of the check and listed in `signoff/pending`) | `zapcouple check` |
| Receiver delay, OpenSTA less ngspice, sg13g2_nand2_1 grid (study) | quiet -10.50 to -0.57 ps, annotated max -9.15 to +9.41 ps and min -10.77 to +9.36 ps; 8 max rows have no ngspice receiver delay, because vout crossed before the last crossing of a filtered pin bump, and the summary gives them as none | `zapcouple --workers 2 bench --grid tests/cases/nand2_1_grid.toml --report reports/crosstalk_nand2_1_grid.md` |
| Midpoints outside 1 % or 1 ps, sg13g2_nand2_1, sg13g2_buf_4 and sg13g2_inv_1 at tt, ss and ff | 334 of 63,552, every one a geometric centre of a grid cell (`brief:characterise:index_centres`), at worst 1.26 of the allowance (sg13g2_inv_1 cell_rise at tt, 1893 ps, 1.659 fF, -1.49 ps); no arithmetic or geometric middle of a single interval outside, at worst 0.78 (sg13g2_nand2_1 cell_rise at ff, 1929 ps, 5.505 fF, arithmetic) | `zapcouple --workers 4 midpoints --cells sg13g2_nand2_1 sg13g2_buf_4 sg13g2_inv_1 --configs tt ss ff --report reports/midpoints.md`, with the rerun of section 5.1, which gave the same figures as the run before it |
| Midpoints outside 1 % or 1 ps, the other five cells at tt | 175 of 100,624, every one a geometric centre (sg13g2_a21oi_2 112, sg13g2_nor3_2 63), at worst 1.14 (sg13g2_nor3_2 C to Y cell_fall at 1893 ps and 110.4 fF, -8.03 ps); sg13g2_xor2_1 at the centre (271.5 ps, 1.659 fF) of A to X at B = 0, cell_fall, lies inside; no middle of a single interval outside | `zapcouple --workers 4 midpoints --cells sg13g2_a21oi_2 sg13g2_mux2_1 sg13g2_xor2_1 sg13g2_nor3_2 sg13g2_buf_8 --configs tt --report reports/midpoints_bench_cells.md`, with the rerun of section 5.1, which gave the same counts and worst points as the run before it |
| Midpoints outside 1 % or 1 ps, sg13g2_nor3_2 at ss and ff | no middle of a single interval outside, at worst 0.83 at ss (C to Y rise_transition, arithmetic, 276.7 ps and 3.691 fF) and 0.86 at ff (C to Y cell_fall, arithmetic, 1929 ps and 8.211 fF); 45 of 9,456 geometric points at ss and 81 at ff outside, every one a centre of a grid cell, at worst 1.36 (C to Y rise_transition at ss, 271.5 ps and 4.508 fF, -1.74 ps, `brief:characterise:index_centres`); the five other cells were not run at ss or ff | `zapcouple --workers 4 midpoints --cells sg13g2_nor3_2 --configs ss ff --report reports/midpoints_nor3_2.md` on the 19 by 15 index with every table edge run from the operating point |
| Midpoints outside 1 % or 1 ps on the nine-by-nine index, sg13g2_nand2_1, sg13g2_buf_4 and sg13g2_inv_1 at tt, ss and ff | 2,080 of 6,912 arithmetic middles, at worst 4.11 times the allowance (sg13g2_nand2_1 cell_rise at ff, 3650 ps, 5.5 fF, -4.11 %); the same on the tables with every edge run from the operating point, and 5,670 of 19,008 with the geometric middles and centres, at worst 5.65 times (sg13g2_nand2_1 cell_rise at ff, centre at 3391 ps and 8.211 fF) | `zapcouple --workers 4 midpoints --configs tt ss ff --index first --report reports/midpoints_first_index.md` with the arithmetic middles alone; the rerun `zapcouple --workers 2 midpoints --cells sg13g2_nand2_1 sg13g2_buf_4 sg13g2_inv_1 --configs tt ss ff --index first`, whose report of 5,900 lines is not committed |
| ngspice core-seconds a characterisation point, before and after the rule, first index | 1.007 and 0.228 at tt (4.42 times fewer, 1,863 points of the eight cells), 1.015 and 0.259 at ss (3.92), 1.001 and 0.290 at ff (3.45), on a loaded machine | `zapcouple --workers 3 cost --config tt --report reports/simulation_cost.md`, and `--workers 2 cost --config ss` and `--config ff` with the reports of section 5.5 |
| ngspice core-seconds a quiet structure case at tt, before and after the rule | 1.208 and 0.210 (5.75 times fewer, 24 cases) | the tt run of the row above |
| ngspice core-seconds a point at the first and the library index | the library at tt 0.228 and 0.183 (424.9 and 1199.1 core-seconds for 1,863 and 6,555 points), with the probes; each cell and corner in section 5.5 | the same runs |

The kit's shipped tt Liberty can time the same structures in place of the project's (`bench --liberty`). The quiet errors of the CI sample with both libraries are given below in %, each OpenSTA figure against the ngspice run of the same case: the quiet path, and the arrival and slew at the receiver pin. The project's column is the CI sample run of the first row above (`zapcouple --workers 2 bench`), the kit's column `zapcouple --workers 2 bench --quiet-only --liberty $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib --out build/bench/kit_typ/ci_sample_quiet`. The kit's tables put every receiver pin late, by 2.26 % to 15.61 %, and its sg13g2_buf_8 paths 12.10 % (rise) and 11.47 % (fall) long, past the 10 % that the specification sets for the project's own library, where the project's library stays within 3.70 % on the path and 3.67 % on the pin arrival.

| Case | Quiet path, project | Quiet path, kit | Pin arrival, project | Pin arrival, kit | Pin slew, project | Pin slew, kit |
|---|---|---|---|---|---|---|
| sg13g2_nand2_1 rise | +0.90 | -2.58 | +2.44 | +4.01 | -0.59 | -1.16 |
| sg13g2_nand2_1 fall | -1.21 | -3.53 | +2.51 | +4.34 | -2.01 | -2.70 |
| sg13g2_a21oi_2 rise | +0.90 | +4.38 | +3.44 | +9.78 | -2.10 | +0.41 |
| sg13g2_a21oi_2 fall | +0.41 | +1.29 | +2.83 | +6.18 | -2.42 | -0.88 |
| sg13g2_mux2_1 rise | -0.78 | -0.35 | +1.85 | +3.28 | -3.01 | -2.80 |
| sg13g2_mux2_1 fall | -0.51 | -0.93 | +1.58 | +2.26 | -0.50 | -0.02 |
| sg13g2_xor2_1 rise | +0.18 | +1.10 | +1.27 | +3.80 | -2.53 | -0.76 |
| sg13g2_xor2_1 fall | -0.24 | +0.32 | +1.43 | +3.56 | -1.67 | +1.35 |
| sg13g2_nor3_2 rise | -0.29 | +7.23 | +3.67 | +12.99 | -1.92 | +2.78 |
| sg13g2_nor3_2 fall | +0.95 | +1.23 | +2.39 | +4.93 | -3.80 | -2.33 |
| sg13g2_buf_8 rise | -3.70 | +12.10 | +2.75 | +15.61 | -3.47 | +7.25 |
| sg13g2_buf_8 fall | -1.68 | +11.47 | +2.28 | +12.38 | -0.14 | +9.55 |

OpenSTA's `write_path_spice` leaves out the load that the SDC sets on the end port, so the check places that load at `vout` in the written deck. Without it the receiver pin slew of the 100 um case is 6 % slow.

## 9 Layout

The repository is laid out as below.

| Path | Holds |
|---|---|
| `zapcouple/` | the Python package |
| `zapcouple/templates/` | SPICE deck, Verilog, SPEF and SDC templates |
| `zapcouple/sta/` | Tcl templates for OpenSTA |
| `signoff/` | the `signoff` configurations (tt, the corner sample at the other six corners, and the whole library at those corners), their shared path rows and the pending list |
| `lib/` | committed samples (sg13g2_nand2_1, sg13g2_buf_4 and sg13g2_inv_1) of the Liberty of every configuration with a library of its own, rebuilt and compared in CI |
| `baselines/` | the committed tt baseline of the CI sample (section 5.7) |
| `doc/` | the design review |
| `reports/` | short generated reports, each naming the command that wrote it, the drift reports of the CI sample among them |
| `tests/` | pytest tests, `tests/cases/` for inputs written here (grids, the hand-written decks, a small Liberty header, a small library of placed and unused cells, the Yosys design and the mutant patches of `tests/cases/mutants/`), `tests/faults/` for the fault patches, `tests/fixtures/` for files taken from elsewhere |
