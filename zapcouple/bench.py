# ---------------------------------------------------------------------------
# bench.py : quiet structure runs, OpenSTA timing and errors
# ---------------------------------------------------------------------------

import csv
import io
import os
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty as liberty_file
from . import structure
from .folders import write_atomic
from .runner import Deck, run_decks
from .sta import check_indexes, point, quiet_paths

QUIET_PATH_LIMIT_PCT = 10.0
FIGURES = ("quiet_delay", "quiet_slew", "quiet_path")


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
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not environment.get(key):
            raise KeyError(f"{key} is not set; the bench is not running under signoff")
    model_lines = f".include {environment['SIGNOFF_HEADER']}"
    work_dir = Path(work_dir) if work_dir else Path(environment["SIGNOFF_DIR"]) / "zapcouple"
    return Setup(kit, configuration, Path(liberty), model_lines, environment["SIGNOFF_NETLIST"],
                 float(environment["SIGNOFF_VDD"]), work_dir)


def check_library(liberty, cases):
    """Index ranges of the library, which must hold every cell that the cases place."""
    ranges = liberty_file.read_indexes(Path(liberty))
    needed = {case.cell for case in cases} | {structure.AGGRESSOR_DRIVER, structure.AGGRESSOR_SINK}
    missing = sorted(needed - set(ranges))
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
    return figures, sorted(set(faults)), stop


def prepare_cases(setup, cases, ranges=None):
    """Views, STA and the index check of every case, before any simulation."""
    ranges = ranges or check_library(setup.liberty, cases)
    results = []
    for case in cases:
        folder = write_views(setup, case)
        sta, faults, stop = time_case(setup, case, folder, ranges)
        results.append(CaseResult(case, {}, sta, faults, folder, stop))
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

def write_quiet_deck(setup, result):
    case = result.case
    text, names = structure.write_deck(
        setup.kit, case, setup.wire, setup.thresholds, result.folder / "quiet.sp", setup.model_lines,
        setup.configuration.option_line(), setup.netlist, setup.vdd,
        max_step_ps=setup.configuration.max_step_ps, stop_ps=result.stop_ps)
    return Deck(f"quiet_{case.name}", text, names)


def simulate_cases(setup, results, executor=None, workers=None, progress=True):
    outside = index_report(results)
    if outside:
        raise BenchError("outside the characterised indexes, so nothing was simulated: " + "; ".join(outside))
    decks = [write_quiet_deck(setup, result) for result in results]
    simulated = run_decks(decks, setup.work_dir / "spice", setup.kit, workers=workers,
                          executor=executor, progress=progress, label="quiet")

    unsettled = []
    for result in results:
        measures = simulated[f"quiet_{result.case.name}"].measures
        result.spice = {name: measures[name] * 1e12 for name in FIGURES}
        unsettled += [f"{result.case.name}: {fault}"
                      for fault in structure.settle_faults(result.case, measures, setup.vdd)]
    if unsettled:
        raise BenchError("the window is too short: " + "; ".join(unsettled))
    return results


def run_cases(setup, cases, executor=None, workers=None, progress=True):
    results = prepare_cases(setup, cases)
    return simulate_cases(setup, results, executor=executor, workers=workers, progress=progress)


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
    """One row a case and figure; an unsimulated case carries its STA figures and index count."""
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["cell", "length_um", "fraction", "slew_ps", "edge", "figure", "value", "unit"])
    for result in results:
        case = result.case
        key = [case.cell, f"{case.length_um:g}", f"{case.fraction:g}", f"{case.slew_ps:g}", case.edge]
        if result.spice:
            for name in FIGURES:
                writer.writerow(key + [name, f"{result.spice[name]:.4f}", "ps"])
        for name in FIGURES:
            writer.writerow(key + [f"sta_{name}", f"{result.sta[name]:.4f}", "ps"])
        if result.spice:
            writer.writerow(key + ["quiet_path_error", f"{result.path_error_pct:.4f}", "%"])
        writer.writerow(key + ["outside_index", str(len(result.index_faults)), "lookups"])
    return write_atomic(path, buffer.getvalue())


def table(results):
    header = (f"{'case':<44} {'delay':>8} {'slew':>8} {'path':>8} {'sta path':>9} {'error':>8}")
    lines = [header, "-" * len(header)]
    for result in results:
        if result.spice:
            lines.append(f"{result.case.name:<44} {result.spice['quiet_delay']:8.1f} "
                         f"{result.spice['quiet_slew']:8.1f} {result.spice['quiet_path']:8.1f} "
                         f"{result.sta['quiet_path']:9.1f} {result.path_error_pct:7.2f}%")
        else:
            lines.append(f"{result.case.name:<44} {'-':>8} {'-':>8} {'-':>8} "
                         f"{result.sta['quiet_path']:9.1f} {'-':>8}")
        for fault in result.index_faults:
            lines.append(f"    outside the characterised indexes: {fault}")
    return "\n".join(lines)
