# ---------------------------------------------------------------------------
# bench.py : quiet structure runs, OpenSTA timing and errors
# ---------------------------------------------------------------------------

import csv
import io
import math
import os
import sys
from concurrent.futures import as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import annotate, crosstalk, hand
from . import liberty as liberty_file
from . import steps, structure
from .folders import FULL, QUIET_ONLY, write_atomic
from .runner import Deck, NgspiceError, pool, run_decks, stop_pool, worker_count
from .sta import check_indexes, point, quiet_paths
from .verdicts import CheckError

QUIET_PATH_LIMIT_PCT = 10.0        # every timed path row of the specification
CORNER_MATCH         = 1e-6        # relative, signoff corner against the configuration
FIGURES = ("quiet_delay", "quiet_slew", "quiet_path")
SUMMARY_HEADER = ["cell", "length_um", "fraction", "slew_ps", "edge", "figure", "value", "unit"]
NO_NUMBER      = "none"    # value of a figure that the run can't give

# annotated timings: label -> (SDF deltas, slews), from the figures of a case
TIMINGS = {
    "annotated":    (("delta_same", "delta_opposite"), ("delta_same_slew", "delta_opposite_slew")),
    "delay_only":   (("delta_same", "delta_opposite"), None),
    "path_aligned": (("path_same_pin_delta", "path_opposite_pin_delta"),
                     ("path_same_pin_slew", "path_opposite_pin_slew")),
}
GATED_TIMING = "annotated"
RECEIVER_KINDS = ("quiet", "max", "min")


@dataclass
class Setup:
    """Where models, cells and the library of one run come from."""
    kit: object
    configuration: object
    liberty: Path
    model_lines: str
    netlist: str
    vdd: float
    work_dir: Path
    thresholds: object = None
    wire: object = None

    def __post_init__(self):
        self.thresholds = self.thresholds or self.kit.thresholds(self.configuration.shipped_lib)
        self.wire = self.wire or self.kit.wire_values()


class BenchError(Exception):
    pass


@dataclass
class CaseResult:
    case: object
    spice: dict                 # figure -> ps, empty until simulated
    sta: dict = field(default_factory=dict)
    index_faults: list = field(default_factory=list)
    folder: Path = None
    stop_ps: float = None
    step_ps: float = None
    paths: dict = None          # quiet STA paths, (port, edge) -> points
    half_ps: float = None       # quiet half edge at the receiver pin
    crosstalk: object = None    # crosstalk.CaseCrosstalk
    annotated: dict = None      # figure -> (value, unit) of the annotated timing
    sdf: tuple = None           # (annotate.Annotation, path) of the gated SDF
    miller: dict = None         # direction -> delta over twice the Miller estimate

    @property
    def path_error_pct(self):
        return relative_error_pct(self.sta["quiet_path"], self.spice["quiet_path"])


def relative_error_pct(value, reference):
    if reference == 0:
        raise ValueError("reference value is zero")
    return (value - reference) / abs(reference) * 100.0


def standalone_setup(kit, configuration, liberty, work_dir):
    return Setup(kit, configuration, Path(liberty), configuration.model_lines(kit),
                 str(kit.cell_netlist), configuration.vdd, Path(work_dir))


def signoff_setup(kit, configuration, liberty, environment=os.environ, work_dir=None):
    """Models, temperature, supply and cells as signoff hands them to a bench command."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not environment.get(key):
            raise KeyError(f"{key} is not set; the bench is not running under signoff")

    # the corner's supply and temperature must be those of the configuration and its Liberty
    for key, unit, expected in (("SIGNOFF_VDD", "V", configuration.vdd),
                                ("SIGNOFF_TEMP", "C", configuration.temperature)):
        try:
            value = float(environment[key])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"{key} '{environment[key]}' is not a number")
        if abs(value - expected) > CORNER_MATCH * max(abs(expected), 1.0):
            raise BenchError(f"signoff corner {environment.get('SIGNOFF_CORNER', '?')} has {key} {value:g} {unit}, "
                             f"but configuration {configuration.name} is at {expected:g} {unit}")

    model_lines = f".include {environment['SIGNOFF_HEADER']}"
    work_dir = Path(work_dir) if work_dir else Path(environment["SIGNOFF_DIR"]) / "zapcouple"
    return Setup(kit, configuration, Path(liberty), model_lines, environment["SIGNOFF_NETLIST"],
                 float(environment["SIGNOFF_VDD"]), work_dir)


def check_library(liberty, cases):
    """Index ranges of the cells that the cases place, each of which must have tables.

    Other cells of the library (fillers, antenna and tie cells of a kit's file) need no
    tables, but every number of the file must be finite, because OpenSTA reads them all."""
    placed = structure.placed_cells(cases)
    ranges = liberty_file.read_indexes(liberty_file.check_numbers(liberty), placed)
    missing = [cell for cell in placed if cell not in ranges]
    if missing:
        raise liberty_file.LibertyError(f"{liberty} has no timing tables for {', '.join(missing)}")
    return ranges


# ---------------------------------------------------------------------------
# Case views and STA
# ---------------------------------------------------------------------------

def write_views(setup, case):
    folder = setup.work_dir / "cases" / case.name
    folder.mkdir(parents=True, exist_ok=True)
    structure.write_verilog(case, folder / "structure.v")
    structure.write_spef(case, setup.wire, folder / "structure.spef")
    structure.write_sdc(case, folder / "structure.sdc")
    return folder


def time_case(setup, case, folder, ranges):
    paths = quiet_paths(folder, setup.liberty, folder / "structure.v", folder / "structure.spef",
                        folder / "structure.sdc")
    victim = paths[("vin", case.edge)]
    bench = case.bench
    receiver_pin = point(victim, f"receiver/{bench.path_pin}")
    output = point(victim, "vout")
    faults = []
    for points in paths.values():
        faults += check_indexes(points, ranges)
    figures = {
        "quiet_delay": receiver_pin.arrival_ps,
        "quiet_slew": receiver_pin.slew_ps,
        "quiet_path": output.arrival_ps,
    }
    stop = structure.window_stop_ps(case, setup.thresholds, [receiver_pin, output])
    step = structure.step_ps(case, [receiver_pin, output], setup.configuration.step_factor)
    return figures, sorted(set(faults)), stop, step, paths


def prepare_cases(setup, cases, ranges=None):
    """Views, STA and the index check of every case, before any simulation."""
    ranges = ranges or check_library(setup.liberty, cases)
    results = []
    for case in cases:
        folder = write_views(setup, case)
        sta, faults, stop, step, paths = time_case(setup, case, folder, ranges)
        results.append(CaseResult(case, {}, sta, faults, folder, stop, step, paths))
    return results


def index_report(results):
    lines = []
    for result in results:
        for fault in result.index_faults:
            lines.append(f"{result.case.name}: {fault}")
    return lines


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def write_quiet_deck(setup, result, index):
    """The case's own deck in its folder, at its rule step, as it runs in a looped deck."""
    structure.write_deck(
        setup.kit, result.case, setup.wire, setup.thresholds, result.folder / "quiet.sp",
        setup.model_lines, setup.configuration.option_line(), setup.netlist, setup.vdd,
        step_ps=result.step_ps, stop_ps=result.stop_ps, index=index)


def deck_groups(results, count, step_ps=None):
    """Case indices of each deck, at most count decks a cell, balanced by the steps they take."""
    if count < 1:
        raise ValueError(f"{count} decks a cell is not a count")
    cells = {}
    for index, result in enumerate(results):
        cells.setdefault(result.case.cell, []).append(index)

    groups = []
    for indices in cells.values():
        slots = [[] for _ in range(min(count, len(indices)))]
        loads = [0.0] * len(slots)
        cost = {index: results[index].stop_ps / (step_ps or results[index].step_ps) for index in indices}
        for index in sorted(indices, key=lambda index: (-cost[index], index)):
            slot = loads.index(min(loads))
            slots[slot].append(index)
            loads[slot] += cost[index]
        groups += [sorted(slot) for slot in slots]
    return groups


def quiet_decks(setup, results, groups, label, step_ps=None):
    """One deck a group; step_ps replaces the rule step of every case when given."""
    decks, plans = [], {}
    for number, indices in enumerate(groups):
        runs = [structure.DeckRun(index, results[index].case, step_ps or results[index].step_ps,
                                  results[index].stop_ps) for index in indices]
        text, names = structure.deck_text(
            setup.kit, runs, setup.wire, setup.thresholds, setup.model_lines,
            setup.configuration.option_line(), setup.netlist, setup.vdd)
        name = f"{label}_{runs[0].case.cell}_{number}"
        decks.append(Deck(name, text, names))
        plans[name] = runs
    return decks, plans


def case_measures(plans, simulated):
    """Deck measures back to their cases: case index -> measure -> value (SI)."""
    found = {}
    for name, runs in plans.items():
        if name not in simulated:
            raise BenchError(f"deck {name} has no result")
        for run in runs:
            try:
                found[run.index] = structure.run_measures(run, simulated[name].measures)
            except KeyError as error:
                raise BenchError(f"deck {name}: {error.args[0]}") from None
    return found


@dataclass
class QuietRun:
    label: str
    measures: dict          # case index -> measure -> value (SI)
    core_seconds: float
    processes: int


def run_quiet(setup, results, label, workers=None, executor=None, progress=True, step_ps=None,
              looped=True):
    """Every case of results in ngspice, looped in few decks or one process a case."""
    count = workers or worker_count()
    groups = deck_groups(results, count, step_ps) if looped else [[index] for index in range(len(results))]
    decks, plans = quiet_decks(setup, results, groups, label, step_ps)
    try:
        simulated = run_decks(decks, setup.work_dir / "spice", setup.kit, workers=workers,
                              executor=executor, progress=progress, label=label)
    except NgspiceError as error:
        held = plans.get(Path(error.deck).stem) if error.deck else None
        if not held:
            raise
        raise BenchError(f"{error}; that deck holds cases "
                         + ", ".join(f"{run.index} ({run.case.name})" for run in held)) from None
    found = case_measures(plans, simulated)
    missing = [results[index].case.name for index in range(len(results)) if index not in found]
    if missing:
        raise BenchError(f"{label}: no deck held {', '.join(missing)}")
    seconds = sum(result.core_seconds for result in simulated.values())
    return QuietRun(label, found, seconds, len(decks))


def unsettled(setup, results, run):
    faults = []
    for index, result in enumerate(results):
        faults += [f"{result.case.name} ({run.label}): {fault}"
                   for fault in structure.settle_faults(result.case, run.measures[index], setup.vdd)]
    return faults


def figures_ps(measures):
    return {name: measures[name] * 1e12 for name in FIGURES}


def refuse_outside(results):
    outside = index_report(results)
    if outside:
        raise BenchError("outside the characterised indexes, so nothing was simulated: " + "; ".join(outside))


def simulate_cases(setup, results, executor=None, workers=None, progress=True):
    refuse_outside(results)
    for index, result in enumerate(results):
        write_quiet_deck(setup, result, index)
    run = run_quiet(setup, results, "quiet", workers=workers, executor=executor, progress=progress)

    for index, result in enumerate(results):
        result.spice = figures_ps(run.measures[index])
        result.half_ps = run.measures[index]["quiet_half"] * 1e12
    faults = unsettled(setup, results, run)
    if faults:
        raise BenchError("the window is too short: " + "; ".join(faults))
    return results


# ---------------------------------------------------------------------------
# Crosstalk
# ---------------------------------------------------------------------------

def aggressor_edge(case, direction, vdd):
    start, end = structure.aggressor_levels(case, direction, vdd)
    return "rise" if end > start else "fall"


def crosstalk_step(setup, result):
    """The quiet rule step, also held to the aggressor's far-end slews."""
    victim = result.paths[("vin", result.case.edge)]
    points = [point(victim, f"receiver/{result.case.bench.path_pin}"), point(victim, "vout")]
    points += [point(result.paths[("ain", edge)], "sink/A") for edge in ("rise", "fall")]
    return structure.step_ps(result.case, points, setup.configuration.step_factor)


def crosstalk_plan(setup, result):
    if not result.spice or result.half_ps is None:
        raise BenchError(f"{result.case.name}: the quiet run has not been made")
    quiet = dict(result.spice, quiet_half=result.half_ps)
    centres = {}
    for direction in crosstalk.DIRECTIONS:
        sink = point(result.paths[("ain", aggressor_edge(result.case, direction, setup.vdd))], "sink/A")
        centres[direction] = crosstalk.window(quiet["quiet_delay"], quiet["quiet_slew"], sink.arrival_ps,
                                              sink.slew_ps, setup.thresholds.ramp_share)
    return crosstalk.Plan(result.case, setup.thresholds, setup.vdd, crosstalk_step(setup, result),
                          result.stop_ps - structure.START_PS, quiet, centres)


def session_text(setup, case):
    return structure.session_deck(setup.kit, case, setup.wire, setup.thresholds, setup.model_lines,
                                  setup.configuration.option_line(), setup.netlist, setup.vdd)


def run_crosstalk(setup, results, workers=None, executor=None, progress=True, alignments=None):
    """Glitch runs and alignment sweeps of every case, one ngspice session a case."""
    work_dir = setup.work_dir / "crosstalk"
    work_dir.mkdir(parents=True, exist_ok=True)
    owned = executor is None
    if owned:
        executor = pool(workers)
    try:
        futures = {}
        for index, result in enumerate(results):
            plan = crosstalk_plan(setup, result)
            futures[executor.submit(crosstalk.run_case, plan, setup.kit, session_text(setup, result.case),
                                    work_dir, alignments=alignments, progress=progress)] = index
        for done, future in enumerate(as_completed(futures), 1):
            index = futures[future]
            try:
                results[index].crosstalk = future.result()
            except (NgspiceError, crosstalk.SweepError) as error:
                raise BenchError(f"{results[index].case.name}: {error}") from None
            results[index].miller = miller_ratios(setup, results[index])
            if progress:
                entry = results[index].crosstalk
                print(f"  crosstalk {done}/{len(results)}  {results[index].case.name}  {entry.runs} runs, "
                      f"{entry.core_seconds:.1f} core-s", file=sys.stderr, flush=True)
    except (KeyboardInterrupt, SystemExit):
        if owned:
            stop_pool(executor)
        raise
    finally:
        if owned:
            executor.shutdown(cancel_futures=True)
    return results


def miller_ratios(setup, result):
    """Each delta over twice the Miller estimate of its case, a study figure that gates nothing."""
    figures = result.crosstalk.figures()
    try:
        estimate = hand.miller_estimate(setup.liberty, result.case, result.folder / "structure.spef")
        return {direction: hand.miller_ratio(figures[f"delta_{direction}"], estimate[direction])
                for direction in crosstalk.DIRECTIONS}
    except (hand.HandError, CheckError, liberty_file.LibertyError) as error:
        raise BenchError(f"{result.case.name}: Miller estimate: {error}") from None


def run_cases(setup, cases, executor=None, workers=None, progress=True):
    results = prepare_cases(setup, cases)
    return simulate_cases(setup, results, executor=executor, workers=workers, progress=progress)


# ---------------------------------------------------------------------------
# Annotation
# ---------------------------------------------------------------------------

def quiet_wire(setup, result):
    victim = annotate.quiet_victim_paths(result.folder, setup.liberty, result.case)
    return annotate.quiet_interconnect(annotate.quiet_points(victim), result.case)


def case_annotation(result, quiet, deltas):
    figures = result.crosstalk.figures()
    return annotate.interconnect_annotation(result.case, quiet, figures[deltas[0]], figures[deltas[1]])


def annotate_case(setup, result):
    """SDF and slew files of a case, timed as annotated, delay-only and path-aligned."""
    if result.crosstalk is None:
        raise BenchError(f"{result.case.name}: no crosstalk figures to annotate")
    case, folder = result.case, result.folder
    figures = result.crosstalk.figures()
    quiet = quiet_wire(setup, result)
    values = {"sta_quiet_wire": (quiet[case.pin_edge], "ps")}
    timings = {}
    for label, (deltas, slews) in TIMINGS.items():
        sdf = folder / f"{'path_aligned' if label == 'path_aligned' else 'crosstalk'}.sdf"
        annotation = case_annotation(result, quiet, deltas)
        annotate.write_sdf(case, annotation, sdf)
        if label == GATED_TIMING:
            result.sdf = (annotation, sdf)
        slew_file = None
        if slews:
            slew_file = annotate.write_slews(case, setup.liberty, figures[slews[0]], figures[slews[1]],
                                             folder / f"{label}_slews.tcl")
        timing = annotate.annotated_timing(folder, setup.liberty, case, sdf, slew_file, label=label)
        timings[label] = timing
        for kind, reference in (("max", "path_opposite"), ("min", "path_same")):
            values[f"sta_{label}_{kind}"] = (timing.arrival_ps(kind), "ps")
            values[f"{label}_{kind}_error"] = (relative_error_pct(timing.arrival_ps(kind), figures[reference]), "%")
    values.update(receiver_figures(annotate.receiver_delays(timings[GATED_TIMING], result.crosstalk)))
    result.annotated = values
    return timings


def receiver_names(kind):
    """Summary figures of the receiver delay of a path kind: OpenSTA, ngspice and their difference."""
    if kind == "quiet":
        return "sta_quiet_receiver", "quiet_receiver", "quiet_receiver_difference"
    if kind not in annotate.RECEIVER_SWEEPS:
        raise ValueError(f"'{kind}' is not a receiver delay kind")
    return (f"sta_{GATED_TIMING}_{kind}_receiver", f"delta_{annotate.RECEIVER_SWEEPS[kind]}_receiver",
            f"{GATED_TIMING}_{kind}_receiver_difference")


def receiver_figures(delays):
    """Figure -> (value, unit) of annotate.ReceiverDelay values, keyed by kind. A difference that the
    run can't give (annotate.receiver_gap) is None, written as NO_NUMBER."""
    values = {}
    for kind, delay in delays.items():
        for name, value in zip(receiver_names(kind), (delay.sta_ps, delay.spice_ps, delay.difference_ps)):
            values[name] = (value, "ps")
    return values


def may_lack_number(name):
    """Figures that a summary may give as NO_NUMBER."""
    return name.endswith("_receiver_difference")


def figure_text(value):
    return NO_NUMBER if value is None else f"{value:.4f}"


def quiet_receiver(result):
    """Quiet receiver delay, vout less the receiver pin, in OpenSTA and ngspice."""
    return annotate.ReceiverDelay("quiet", result.sta["quiet_path"] - result.sta["quiet_delay"],
                                  result.spice["quiet_path"] - result.spice["quiet_delay"])


def annotate_cases(setup, results):
    for result in results:
        annotate_case(setup, result)
    return results


def worst_annotated_error(results, label, kind):
    """Largest magnitude of one annotated path error over every case; none may be missing."""
    if not results:
        raise ValueError("no case was run")
    name = f"{label}_{kind}_error"
    missing = [result.case.name for result in results if not result.annotated or name not in result.annotated]
    if missing:
        raise BenchError(f"{name} is missing for {', '.join(missing)}")
    worst = max(results, key=lambda result: abs(result.annotated[name][0]))
    return worst, abs(worst.annotated[name][0])


# ---------------------------------------------------------------------------
# Step study
# ---------------------------------------------------------------------------

@dataclass
class StudyCase:
    case: object
    step_ps: float              # rule step of the case
    rule: dict                  # figure -> ps at the rule step, looped
    reference: dict             # figure -> ps at the reference step, looped
    deviations: list            # steps.Deviation of each figure, rule against reference
    singles: dict = field(default_factory=dict)     # run label -> figures, one process a case

    @property
    def agrees(self):
        return all(entry.agrees for entry in self.deviations)


@dataclass
class Study:
    cases: list
    seconds: dict               # run label -> core-seconds, ngspice user and system time
    processes: dict             # run label -> ngspice processes

    @property
    def agrees(self):
        return all(entry.agrees for entry in self.cases)

    def per_case(self, label):
        return self.seconds[label] / len(self.cases)

    def worst(self, figure=None):
        """(case, deviation) using the largest share of its allowance, over one figure or all."""
        pairs = [(entry, deviation) for entry in self.cases for deviation in entry.deviations
                 if figure in (None, deviation.name)]
        chosen = steps.worst([deviation for _, deviation in pairs])
        return next(pair for pair in pairs if pair[1] is chosen)

    def lines(self):
        header = (f"{'case':<40} {'step':>6} {'figure':<12} {'rule':>10} {'reference':>10} "
                  f"{'ps':>8} {'%':>8} {'share':>6}")
        out = [header, "-" * len(header)]
        for entry in self.cases:
            for deviation in entry.deviations:
                out.append(f"{entry.case.name:<40} {entry.step_ps:6.3g} {deviation.name:<12} "
                           f"{deviation.value_ps:10.4f} {deviation.reference_ps:10.4f} "
                           f"{deviation.change_ps:+8.4f} {deviation.change_pct:+8.4f} {deviation.share:6.3f}")
        for figure in FIGURES:
            entry, deviation = self.worst(figure)
            out.append(f"worst {figure}: {entry.case.name}, {deviation.line()}")
        for label in self.seconds:
            out.append(f"{label}: {self.seconds[label]:.2f} core-s in {self.processes[label]} processes, "
                       f"{self.per_case(label):.3f} core-s a case")
        return out


def single_label(step):
    return f"single_{step:g}ps".replace(".", "p")


def structure_study(setup, cases, workers=None, singles=(), executor=None, progress=True):
    """Rule step against the reference step, both looped, in the window of each case.

    singles names fixed steps at which every case also runs in a process of its own,
    which gives the cost of the old way in the same run.
    """
    results = prepare_cases(setup, cases)
    refuse_outside(results)
    for index, result in enumerate(results):
        write_quiet_deck(setup, result, index)

    options = {"workers": workers, "executor": executor, "progress": progress}
    runs = [run_quiet(setup, results, "rule", **options),
            run_quiet(setup, results, "reference", step_ps=steps.REFERENCE_STEP_PS, **options)]
    for step in singles:
        runs.append(run_quiet(setup, results, single_label(step), step_ps=step, looped=False, **options))
    faults = [fault for run in runs for fault in unsettled(setup, results, run)]
    if faults:
        raise BenchError("the window is too short: " + "; ".join(faults))

    rule, reference = runs[0], runs[1]
    entries = []
    for index, result in enumerate(results):
        values, references = figures_ps(rule.measures[index]), figures_ps(reference.measures[index])
        entries.append(StudyCase(
            result.case, result.step_ps, values, references, steps.compare(values, references),
            {run.label: figures_ps(run.measures[index]) for run in runs[2:]}))
    return Study(entries, {run.label: run.core_seconds for run in runs},
                 {run.label: run.processes for run in runs})


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

def worst_path_error(results):
    """Largest magnitude of quiet path error over every case; no case may be missing."""
    if not results:
        raise ValueError("no case was run")
    worst = max(results, key=lambda result: abs(result.path_error_pct))
    return worst, abs(worst.path_error_pct)


def write_summary(results, path):
    """One row a case and figure; an unsimulated case carries its STA figures and index count.

    STA figures of a case outside the indexes are extrapolated, so its index count stands alone.
    """
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(SUMMARY_HEADER)
    for result in results:
        case = result.case
        key = [case.cell, f"{case.length_um:g}", f"{case.fraction:g}", f"{case.slew_ps:g}", case.edge]
        if result.spice:
            for name in FIGURES:
                writer.writerow(key + [name, f"{result.spice[name]:.4f}", "ps"])
        if not result.index_faults:
            for name in FIGURES:
                writer.writerow(key + [f"sta_{name}", f"{result.sta[name]:.4f}", "ps"])
        if result.spice:
            writer.writerow(key + ["quiet_path_error", f"{result.path_error_pct:.4f}", "%"])
            for name, (value, unit) in receiver_figures({"quiet": quiet_receiver(result)}).items():
                writer.writerow(key + [name, figure_text(value), unit])
        writer.writerow(key + ["outside_index", str(len(result.index_faults)), "lookups"])
        if result.crosstalk is not None:
            for name, value in result.crosstalk.figures().items():
                writer.writerow(key + [name, summary_value(name, value), crosstalk_unit(name)])
            writer.writerow(key + ["window_edge", str(len(result.crosstalk.edge_reasons)), "count"])
            writer.writerow(key + ["runs", str(result.crosstalk.runs), "count"])
        for direction, ratio in (result.miller or {}).items():
            writer.writerow(key + [f"miller_ratio_{direction}", f"{ratio:.4f}", crosstalk_unit("miller_ratio")])
        for name, (value, unit) in (result.annotated or {}).items():
            writer.writerow(key + [name, figure_text(value), unit])
    return write_atomic(path, buffer.getvalue())


def summary_figures(kind):
    """Figures that write_summary gives a simulated case inside the indexes, in its order, for a
    full or a quiet-only run."""
    if kind not in (FULL, QUIET_ONLY):
        raise ValueError(f"a {kind} run writes no bench summary")
    names = [*FIGURES, *(f"sta_{name}" for name in FIGURES), "quiet_path_error", *receiver_names("quiet"),
             "outside_index"]
    if kind == QUIET_ONLY:
        return names
    names += crosstalk.figure_names() + ["window_edge", "runs"]
    names += [f"miller_ratio_{direction}" for direction in crosstalk.DIRECTIONS]
    names.append("sta_quiet_wire")
    for label in TIMINGS:
        for path in ("max", "min"):
            names += [f"sta_{label}_{path}", f"{label}_{path}_error"]
    for path in annotate.RECEIVER_SWEEPS:
        names += receiver_names(path)
    return names


def crosstalk_unit(name):
    if name.startswith(("glitch_peak", "glitch_out")):
        return "mV"
    if name.endswith("crossings") or name.startswith("sweep_points") or name == "propagated_noise":
        return "count"
    if name.startswith("miller_ratio"):
        return "ratio"
    return "ps"


def summary_value(name, value):
    return str(value) if crosstalk_unit(name) == "count" else f"{value:.4f}"


def table(results):
    header = (f"{'case':<44} {'delay':>8} {'slew':>8} {'path':>8} {'sta path':>9} {'error':>8}")
    lines = [header, "-" * len(header)]
    for result in results:
        if result.spice:
            lines.append(f"{result.case.name:<44} {result.spice['quiet_delay']:8.1f} "
                         f"{result.spice['quiet_slew']:8.1f} {result.spice['quiet_path']:8.1f} "
                         f"{result.sta['quiet_path']:9.1f} {result.path_error_pct:7.2f}%")
        else:
            sta_path = "-" if result.index_faults else f"{result.sta['quiet_path']:.1f}"
            lines.append(f"{result.case.name:<44} {'-':>8} {'-':>8} {'-':>8} {sta_path:>9} {'-':>8}")
        for fault in result.index_faults:
            lines.append(f"    outside the characterised indexes: {fault}")
    lines.append("delay, slew and path of ngspice and the STA path in ps; error of the STA path against the "
                 "ngspice path")
    return "\n".join(lines)


def crosstalk_table(results):
    header = (f"{'case':<44} {'d_same':>8} {'d_opp':>8} {'p_same':>8} {'p_opp':>8} {'peak lo':>8} "
              f"{'peak hi':>8} {'cross':>5} {'runs':>6} {'max err':>8} {'min err':>8}")
    lines = [header, "-" * len(header)]
    for result in results:
        if result.crosstalk is None:
            lines.append(f"{result.case.name:<44} not run")
            continue
        figures = result.crosstalk.figures()
        errors = result.annotated or {}
        max_error = errors.get(f"{GATED_TIMING}_max_error", (math.nan, "%"))[0]
        min_error = errors.get(f"{GATED_TIMING}_min_error", (math.nan, "%"))[0]
        lines.append(f"{result.case.name:<44} {figures['delta_same']:8.2f} {figures['delta_opposite']:8.2f} "
                     f"{figures['path_same']:8.1f} {figures['path_opposite']:8.1f} "
                     f"{figures['glitch_peak_low']:8.1f} {figures['glitch_peak_high']:8.1f} "
                     f"{figures['crossings']:5d} {result.crosstalk.runs:6d} {max_error:7.2f}% {min_error:7.2f}%")
        for reason in result.crosstalk.edge_reasons:
            lines.append(f"    {reason}")
    lines.append("deltas and paths in ps, glitch peaks in mV; cross is the largest number of delay threshold "
                 "crossings at the receiver pin in any run of the case, runs the ngspice runs of the case; errors "
                 "of the annotated paths against path_opposite and path_same")
    return "\n".join(lines)


EXTREMES = ("delta_same", "path_same", "delta_opposite", "path_opposite")


def study_table(results):
    """Miller ratios, held runs, crossings at each extreme, alignments and errors side by side."""
    header = (f"{'case':<44} {'r_same':>6} {'r_opp':>6} {'held lo':>8} {'held hi':>8} {'offset':>6} "
              + " ".join(f"{name:>9}" for name in ("x d_same", "x p_same", "x d_opp", "x p_opp")))
    lines = [header, "-" * len(header)]
    for result in results:
        if result.crosstalk is None:
            lines.append(f"{result.case.name:<44} not run")
            continue
        figures = result.crosstalk.figures()
        crossings = [f"{figures[f'{name}_pin_crossings']}/{figures[f'{name}_out_crossings']}" for name in EXTREMES]
        ratios = [f"{result.miller[direction]:6.3f}" if result.miller else f"{'-':>6}"
                  for direction in crosstalk.DIRECTIONS]
        lines.append(f"{result.case.name:<44} {ratios[0]} {ratios[1]} {figures['held_low_delay']:8.2f} "
                     f"{figures['held_high_delay']:8.2f} {figures['held_offset']:+6.2f} "
                     + " ".join(f"{entry:>9}" for entry in crossings))
    lines.append("ratios are each delta over twice the Miller estimate; held runs in ps, victim switching with "
                 "the aggressor input held low or high; crossings pin/out at each extreme")

    header = (f"{'case':<44} " + " ".join(f"{name:>8}" for name in ("a d_same", "a p_same", "a d_opp", "a p_opp"))
              + " " + " ".join(f"{name:>8}" for name in ("ann max", "ann min", "pal max", "pal min")))
    lines += ["", header, "-" * len(header)]
    for result in results:
        if result.crosstalk is None:
            lines.append(f"{result.case.name:<44} not run")
            continue
        figures = result.crosstalk.figures()
        errors = result.annotated or {}
        cells = [f"{figures[f'{name}_alignment']:8.1f}" for name in EXTREMES]
        cells += [f"{errors[f'{label}_{kind}_error'][0]:+7.2f}%" if f"{label}_{kind}_error" in errors else f"{'-':>8}"
                  for label in (GATED_TIMING, "path_aligned") for kind in ("max", "min")]
        lines.append(f"{result.case.name:<44} " + " ".join(cells))
    lines.append("alignments of the pin and path extremes in ps; annotated and path-aligned path errors")
    return "\n".join(lines)
