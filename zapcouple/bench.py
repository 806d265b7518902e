# ---------------------------------------------------------------------------
# bench.py : quiet structure runs, OpenSTA timing and errors
# ---------------------------------------------------------------------------

import csv
import os
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty as liberty_file
from . import structure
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


@dataclass
class CaseResult:
    case: object
    spice: dict                 # figure -> ps
    sta: dict = field(default_factory=dict)
    index_faults: list = field(default_factory=list)
    folder: Path = None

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


def signoff_setup(kit, configuration, liberty, environment=os.environ):
    """Models, temperature, supply and cells as signoff hands them to a bench command."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not environment.get(key):
            raise KeyError(f"{key} is not set; the bench is not running under signoff")
    model_lines = f".include {environment['SIGNOFF_HEADER']}"
    return Setup(kit, configuration, Path(liberty), model_lines, environment["SIGNOFF_NETLIST"],
                 float(environment["SIGNOFF_VDD"]), Path(environment["SIGNOFF_DIR"]) / "zapcouple")


# ---------------------------------------------------------------------------
# Case views
# ---------------------------------------------------------------------------

def write_views(setup, case):
    folder = setup.work_dir / "cases" / case.name
    folder.mkdir(parents=True, exist_ok=True)
    structure.write_verilog(case, folder / "structure.v")
    structure.write_spef(case, setup.wire, folder / "structure.spef")
    structure.write_sdc(case, folder / "structure.sdc")
    text, names = structure.write_deck(
        setup.kit, case, setup.wire, setup.thresholds, folder / "quiet.sp", setup.model_lines,
        setup.configuration.option_line(), setup.netlist, setup.vdd,
        max_step_ps=setup.configuration.max_step_ps)
    return folder, Deck(f"quiet_{case.name}", text, names)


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
    return figures, sorted(set(faults))


def run_cases(setup, cases, executor=None, workers=None, progress=True):
    ranges = liberty_file.read_indexes(setup.liberty)
    folders, decks = {}, []
    for case in cases:
        folder, deck = write_views(setup, case)
        folders[case.name] = folder
        decks.append(deck)

    simulated = run_decks(decks, setup.work_dir / "spice", setup.kit, workers=workers,
                          executor=executor, progress=progress, label="quiet")

    results = []
    for case in cases:
        measures = simulated[f"quiet_{case.name}"].measures
        spice = {name: measures[name] * 1e12 for name in FIGURES}
        sta, faults = time_case(setup, case, folders[case.name], ranges)
        results.append(CaseResult(case, spice, sta, faults, folders[case.name]))
    return results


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
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "length_um", "fraction", "slew_ps", "edge", "figure", "value", "unit"])
        for result in results:
            case = result.case
            key = [case.cell, f"{case.length_um:g}", f"{case.fraction:g}", f"{case.slew_ps:g}", case.edge]
            for name in FIGURES:
                writer.writerow(key + [name, f"{result.spice[name]:.4f}", "ps"])
            for name in FIGURES:
                writer.writerow(key + [f"sta_{name}", f"{result.sta[name]:.4f}", "ps"])
            writer.writerow(key + ["quiet_path_error", f"{result.path_error_pct:.4f}", "%"])
    return path


def table(results):
    header = (f"{'case':<44} {'delay':>8} {'slew':>8} {'path':>8} {'sta path':>9} {'error':>8}")
    lines = [header, "-" * len(header)]
    for result in results:
        lines.append(f"{result.case.name:<44} {result.spice['quiet_delay']:8.1f} "
                     f"{result.spice['quiet_slew']:8.1f} {result.spice['quiet_path']:8.1f} "
                     f"{result.sta['quiet_path']:9.1f} {result.path_error_pct:7.2f}%")
        for fault in result.index_faults:
            lines.append(f"    outside the characterised indexes: {fault}")
    return "\n".join(lines)
