# ---------------------------------------------------------------------------
# sta.py : OpenSTA runs, path reports and index checks
# ---------------------------------------------------------------------------

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import measures
from .liberty import read_units
from .runner import end_with_caller

STA = "sta"
TEMPLATES = measures.templates("sta")
COMPLAINT = re.compile(r"\b(warning|error)\b", re.IGNORECASE)

# Text reports at six decimals in the Liberty's time unit, 0.001 ps in ns. The JSON
# format prints four significant digits whatever -digits says, 0.1 ps at a few hundred ps.
REPORT_DIGITS = 6
DESIGN        = "structure"


class StaError(Exception):
    pass


@dataclass
class PathPoint:
    pin: str
    cell: str
    arrival_ps: float
    slew_ps: float
    capacitance_ff: float


def run_sta(script, folder):
    folder = Path(folder)
    log = folder / "sta.log"
    with open(log, "w") as handle:
        process = subprocess.run([STA, "-no_init", "-no_splash", "-exit", Path(script).name], cwd=folder,
                                 stdout=handle, stderr=subprocess.STDOUT, preexec_fn=end_with_caller())
    text = log.read_text(errors="replace")
    complaints = [line for line in text.splitlines() if COMPLAINT.search(line)]
    if process.returncode != 0 or complaints:
        first = complaints[0] if complaints else f"exit status {process.returncode}"
        raise StaError(f"OpenSTA complained in {log}: {first}")
    return text


# ---------------------------------------------------------------------------
# Text path reports
# ---------------------------------------------------------------------------

@dataclass
class TimedPath:
    kind: str               # min or max
    points: list            # PathPoint from the start port to the end port
    edges: list             # rise or fall at each point
    arrival_ps: float       # data arrival time of the report

    def edge(self, pin):
        for entry, edge in zip(self.points, self.edges):
            if entry.pin == pin:
                return edge
        raise StaError(f"pin {pin} is not on the {self.kind} path")


NUMBER   = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
POINT    = re.compile(rf"((?:{NUMBER}\s+){{2,4}})([\^v])\s+(\S+)\s+\(([^)]*)\)")
EXTERNAL = re.compile(rf"(?:{NUMBER}\s+){{2}}[\^v]\s+input external delay")
ARRIVAL  = re.compile(rf"({NUMBER})\s+data arrival time")
COLUMNS  = ["Cap", "Slew", "Delay", "Time", "Description"]


def read_report(report, time_ps, load_ff, kinds=("min", "max")):
    """Paths of a report_checks text report with cap, slew and input pin fields, by path type.

    Every kind asked for must be there once, and no other.
    """
    report = Path(report)
    if not report.is_file():
        raise StaError(f"OpenSTA wrote no report {report}")
    paths = []
    current = None
    for number, line in enumerate(report.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        where = f"{report}:{number}"
        if not text or set(text) == {"-"} or text == "(Path is unconstrained)":
            continue
        if text == "No paths found.":
            raise StaError(f"{where}: OpenSTA found no path")
        if text.startswith("Startpoint:"):
            current = {"kind": None, "columns": False, "points": [], "edges": [], "arrival": None}
            paths.append(current)
            continue
        if current is None:
            raise StaError(f"{where}: unparsed line '{text}' before the first path")
        if text.startswith(("Endpoint:", "Path Group:")):
            continue
        kind = re.fullmatch(r"Path Type:\s*(min|max)", text)
        if kind:
            current["kind"] = kind.group(1)
            continue
        if text.split() == COLUMNS:
            current["columns"] = True
            continue
        if EXTERNAL.fullmatch(text):
            continue
        arrival = ARRIVAL.fullmatch(text)
        if arrival:
            current["arrival"] = float(arrival.group(1)) * time_ps
            continue
        entry = POINT.fullmatch(text)
        if not entry or not current["columns"]:
            raise StaError(f"{where}: unparsed line '{text}'")
        values = [float(value) for value in entry.group(1).split()]
        if len(values) == 2:
            raise StaError(f"{where}: no slew on '{text}'")
        capacitance = values[0] * load_ff if len(values) == 4 else None
        slew, arrival_time = values[-3] * time_ps, values[-1] * time_ps
        cell = entry.group(4) if "/" in entry.group(3) else DESIGN
        current["points"].append(PathPoint(entry.group(3), cell, arrival_time, slew, capacitance))
        current["edges"].append("rise" if entry.group(2) == "^" else "fall")

    found = {}
    for path in paths:
        if path["kind"] is None or not path["points"] or path["arrival"] is None:
            raise StaError(f"{report}: a path lacks its type, points or data arrival time")
        if path["kind"] in found:
            raise StaError(f"{report}: two {path['kind']} paths where one was expected")
        if path["kind"] not in kinds:
            raise StaError(f"{report}: a {path['kind']} path where only {' and '.join(kinds)} was asked for")
        if abs(path["arrival"] - path["points"][-1].arrival_ps) > 10 ** -REPORT_DIGITS * time_ps:
            raise StaError(f"{report}: data arrival time {path['arrival']:.3f} ps is not the arrival "
                           f"{path['points'][-1].arrival_ps:.3f} ps of the last point")
        found[path["kind"]] = TimedPath(path["kind"], path["points"], path["edges"], path["arrival"])
    for kind in kinds:
        if kind not in found:
            raise StaError(f"{report}: no {kind} path")
    return found


def point(points, pin):
    for entry in points:
        if entry.pin == pin:
            return entry
    raise StaError(f"pin {pin} is not on the reported path")


def check_indexes(points, ranges):
    """Every cell's input slew and output load lie inside its characterised indexes."""
    faults = []
    for entry in points:
        if "/" not in entry.pin:
            continue
        if entry.cell not in ranges:
            faults.append(f"{entry.pin}: cell {entry.cell} has no characterised table")
            continue
        slew_low, slew_high, load_low, load_high = ranges[entry.cell]
        if entry.capacitance_ff is None:
            if not slew_low <= entry.slew_ps <= slew_high:
                faults.append(f"{entry.pin}: input slew {entry.slew_ps:.4g} ps is outside the slew "
                              f"index of {entry.cell}, {slew_low:g} to {slew_high:g} ps")
        elif not load_low <= entry.capacitance_ff <= load_high:
            faults.append(f"{entry.pin}: load {entry.capacitance_ff:.4g} fF is outside the load "
                          f"index of {entry.cell}, {load_low:g} to {load_high:g} fF")
    return faults


def quiet_paths(folder, liberty, verilog, spef, sdc):
    """Max path points of the victim and aggressor, both edges, to the report's 0.001 ps."""
    folder = Path(folder)
    time_ps, load_ff = read_units(liberty)
    paths, reports = [], {}
    for port, end in (("vin", "vout"), ("ain", "aout")):
        for edge in ("rise", "fall"):
            report = f"{port}_{edge}.rpt"
            paths.append((port, end, edge, report))
            reports[(port, edge)] = folder / report
    script = folder / "quiet.tcl"
    script.write_text(TEMPLATES.get_template("quiet.tcl").render(
        liberty=Path(liberty).resolve(), verilog=Path(verilog).name, spef=Path(spef).name,
        sdc=Path(sdc).name, paths=paths, digits=REPORT_DIGITS))
    for report in reports.values():
        report.unlink(missing_ok=True)
    run_sta(script, folder)
    return {key: read_report(report, time_ps, load_ff, ("max",))["max"].points for key, report in reports.items()}
