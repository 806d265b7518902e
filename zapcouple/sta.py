# ---------------------------------------------------------------------------
# sta.py : OpenSTA runs, path reports and index checks
# ---------------------------------------------------------------------------

import json
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import measures
from .runner import end_with_caller

STA = "sta"
TEMPLATES = measures.templates("sta")
COMPLAINT = re.compile(r"\b(warning|error)\b", re.IGNORECASE)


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


def read_path(report):
    report = Path(report)
    if not report.is_file():
        raise StaError(f"OpenSTA wrote no report {report}")
    try:
        data = json.loads(report.read_text())
        checks = data["checks"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise StaError(f"{report}: not a path report ({error})") from None
    if not isinstance(checks, list):
        raise StaError(f"{report}: not a path report (checks is not a list)")
    if len(checks) != 1:
        raise StaError(f"{report}: {len(checks)} paths where one was expected")
    points = []
    for entry in checks[0].get("source_path", []):
        try:
            points.append(PathPoint(
                pin=entry["pin"], cell=entry.get("cell", ""),
                arrival_ps=float(entry["arrival"]) * 1e12,
                slew_ps=float(entry["slew"]) * 1e12,
                capacitance_ff=float(entry["capacitance"]) * 1e15 if "capacitance" in entry else None))
        except (KeyError, TypeError, ValueError) as error:
            raise StaError(f"{report}: unreadable path point {entry} ({error})") from None
        values = [points[-1].arrival_ps, points[-1].slew_ps, points[-1].capacitance_ff or 0.0]
        if not all(math.isfinite(value) for value in values):
            raise StaError(f"{report}: path point {entry['pin']} holds a value that is not finite")
    if not points:
        raise StaError(f"{report}: the path has no points")
    return points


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
    folder = Path(folder)
    paths, reports = [], {}
    for port, end in (("vin", "vout"), ("ain", "aout")):
        for edge in ("rise", "fall"):
            report = f"{port}_{edge}.json"
            paths.append((port, end, edge, report))
            reports[(port, edge)] = folder / report
    script = folder / "quiet.tcl"
    script.write_text(TEMPLATES.get_template("quiet.tcl").render(
        liberty=Path(liberty).resolve(), verilog=Path(verilog).name, spef=Path(spef).name,
        sdc=Path(sdc).name, paths=paths))
    for report in reports.values():
        report.unlink(missing_ok=True)
    run_sta(script, folder)
    return {key: read_path(report) for key, report in reports.items()}
