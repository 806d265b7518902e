# ---------------------------------------------------------------------------
# midpoints.py : table interpolation against ngspice between index points
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from . import cells as cell_table
from . import characterise, liberty, steps
from .characterise import Spot

TARGET_PCT = 1.0
TARGET_PS  = 1.0
WORST_LINES = 20
REPORT_LINES = 5

# measure prefix and Liberty name of each table, by output edge
TABLES = (("d", "cell_{edge}"), ("s", "{edge}_transition"))


class MidpointError(Exception):
    pass


# ---------------------------------------------------------------------------
# Points between the index points
# ---------------------------------------------------------------------------

def midpoint_spots(index):
    """The middle of every slew interval at each grid load, and of every load interval at
    each grid slew. Row and column labels m0, m1, ... name the interval."""
    slews, loads = index.slews_ps, index.loads_ff
    spots = []
    for row in range(len(slews) - 1):
        middle = (slews[row] + slews[row + 1]) / 2
        spots += [Spot(f"m{row}", column, middle, load) for column, load in enumerate(loads)]
    for row, slew in enumerate(slews):
        spots += [Spot(row, f"m{column}", slew, (loads[column] + loads[column + 1]) / 2)
                  for column in range(len(loads) - 1)]
    return spots


def interpolate(slews, loads, values, slew, load):
    try:
        return liberty.interpolate(slews, loads, values, slew, load, ("slew (ps)", "load (fF)"))
    except liberty.OutsideIndex as error:
        raise MidpointError(str(error)) from None


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Midpoint(steps.Deviation):
    """The table value (value_ps) against ngspice (reference_ps) in the middle of an interval."""
    arc: str
    table: str
    axis: str               # slew or load: the axis whose interval is halved
    slew_ps: float
    load_ff: float

    bound_pct = TARGET_PCT
    bound_ps = TARGET_PS

    def line(self):
        return (f"{self.arc} {self.table} at {self.slew_ps:.4g} ps, {self.load_ff:.4g} fF ({self.axis} midpoint): "
                f"table {self.value_ps:.3f} ps, ngspice {self.reference_ps:.3f} ps, "
                f"{self.change_ps:+.3f} ps ({self.change_pct:+.2f} %), share {self.share:.2f}")


def midpoint(arc, table, axis, slew_ps, load_ff, table_ps, spice_ps):
    return Midpoint(f"{arc}:{table}", table_ps, spice_ps, arc, table, axis, slew_ps, load_ff)


def ordered(midpoints):
    """Worst first: largest share of the allowance, ties by arc, table and place."""
    return sorted(midpoints, key=lambda entry: (-entry.share, entry.arc, entry.table, entry.slew_ps,
                                                entry.load_ff))


def measure_ps(measures, name, where):
    """A delay may be negative at a slow input and a small load; a transition must be positive."""
    if name not in measures:
        raise MidpointError(f"{where}: measure {name} is missing")
    value = measures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MidpointError(f"{where}: measure {name} is {value!r}, not a time")
    if name.startswith("s") and not value > 0:
        raise MidpointError(f"{where}: transition {name} is {value!r}, not a positive time")
    return value * 1e12


def grid_table(arc_tag, measures, prefix, index):
    rows = len(index.slews_ps)
    columns = len(index.loads_ff)
    return [[measure_ps(measures, f"{prefix}_{row}_{column}", f"{arc_tag} grid")
             for column in range(columns)] for row in range(rows)]


def compare(arc_tag, edges, grid, spots, between, index):
    """Every table of one arc at every spot: the interpolated grid value against ngspice."""
    found = []
    for edge in edges:
        for letter, pattern in TABLES:
            prefix = f"{letter}{edge[0]}"
            table = grid_table(arc_tag, grid, prefix, index)
            for spot in spots:
                spice = measure_ps(between, f"{prefix}_{spot.row}_{spot.column}", f"{arc_tag} midpoint")
                value = interpolate(index.slews_ps, index.loads_ff, table, spot.slew_ps, spot.load_ff)
                axis = "slew" if str(spot.row).startswith("m") else "load"
                found.append(midpoint(arc_tag, pattern.format(edge=edge), axis, spot.slew_ps, spot.load_ff,
                                      value, spice))
    return found


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@dataclass
class CellStudy:
    configuration: str
    cell: str
    index: object
    midpoints: list
    seconds: float

    @property
    def outside(self):
        return [entry for entry in self.midpoints if not entry.agrees]

    @property
    def worst(self):
        if not self.midpoints:
            raise MidpointError(f"{self.cell} at {self.configuration}: no midpoint was compared")
        return ordered(self.midpoints)[0]

    def worst_of(self, table):
        entries = [entry for entry in self.midpoints if entry.table == table]
        if not entries:
            raise MidpointError(f"{self.cell} at {self.configuration}: no {table} midpoint was compared")
        return ordered(entries)[0]


def cell_study(kit, configuration, cell, index, work_dir, workers=None, progress=True):
    """The grid of every arc of one cell and every midpoint, with the step rule and the same
    drive lines."""
    inputs = characterise.Inputs.of(kit, configuration)
    arcs = cell_table.arcs(cell_table.cell_spec(cell))
    drives, probe_seconds = characterise.probe_arcs(inputs, arcs, Path(work_dir) / "probe",
                                                    workers=workers, progress=progress)
    spots = midpoint_spots(index)
    grid = characterise.run_arcs(inputs, arcs, Path(work_dir) / "grid", "rule", drives=drives,
                                 workers=workers, progress=progress, index=index)
    between = characterise.run_arcs(inputs, arcs, Path(work_dir) / "midpoints", "rule", drives=drives,
                                    workers=workers, progress=progress, index=index, spots=spots)
    found = []
    for on_grid, off_grid in zip(grid, between):
        found += compare(on_grid.arc.tag, characterise.output_edges(on_grid.arc), on_grid.measures,
                         spots, off_grid.measures, index)
    seconds = sum(probe_seconds.values()) + sum(run.core_seconds for run in grid + between)
    return CellStudy(configuration.name, cell, index, found, seconds)


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

def table_names():
    return [pattern.format(edge=edge) for edge in ("rise", "fall") for _, pattern in TABLES]


def study_lines(study, count=WORST_LINES):
    lines = [f"{study.cell} at {study.configuration}, {study.index.label()}: {len(study.midpoints)} midpoints, "
             f"{len(study.outside)} outside {TARGET_PCT:g} % or {TARGET_PS:g} ps, "
             f"{study.seconds:.0f} core-seconds"]
    lines += [f"  {entry.line()}" for entry in ordered(study.midpoints)[:count]]
    return lines


def axis_text(values):
    return ", ".join(f"{value:g}" for value in values)


def report(command, studies, count=REPORT_LINES):
    """Markdown report of one midpoint study run."""
    indexes = {study.index for study in studies}
    out = ["# Table values between index points against ngspice", "",
           f"Generated by `{command}`. The figures below are from that run on this machine.", "",
           "## 1 Method", "",
           "Each arc is characterised on the index below with the step rule, and then run in ngspice "
           "at the middle of every slew interval (at each index load) and of every load interval (at "
           "each index slew), with the same drive lines. The middle is the arithmetic mean of the two "
           "index points. The table value there is the bilinear interpolation of the grid, as OpenSTA "
           f"reads it. The interpolation target is {TARGET_PCT:g} % or {TARGET_PS:g} ps of ngspice, "
           "whichever is larger, and the share is the difference over that allowance. This study places "
           "the index points. It is not a gate.", ""]
    out.append("The index of this run is as follows.")
    out.append("")
    out += ["| Axis | Points | Values |", "|---|---|---|"]
    for index in sorted(indexes, key=lambda index: (index.slews_ps, index.loads_ff)):
        out.append(f"| slew (ps) | {len(index.slews_ps)} | {axis_text(index.slews_ps)} |")
        out.append(f"| load (fF) | {len(index.loads_ff)} | {axis_text(index.loads_ff)} |")
    out += ["", "## 2 Worst midpoint of each cell", "",
            "The table below gives, for each cell and configuration, the midpoints outside the target "
            "and the worst of them. Core-seconds count the probes, the grid and the midpoints.", "",
            "| Cell | Configuration | Midpoints | Outside | Worst table | At (ps, fF) | Axis | Table (ps) | "
            "ngspice (ps) | Difference (ps) | Difference (%) | Share | Core-seconds |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for study in studies:
        worst = study.worst
        out.append(f"| {study.cell} | {study.configuration} | {len(study.midpoints)} | {len(study.outside)} | "
                   f"{worst.table} | {worst.slew_ps:.4g}, {worst.load_ff:.4g} | {worst.axis} | "
                   f"{worst.value_ps:.3f} | {worst.reference_ps:.3f} | {worst.change_ps:+.3f} | "
                   f"{worst.change_pct:+.2f} | {worst.share:.2f} | {study.seconds:.0f} |")
    out += ["", "## 3 Worst midpoint of each table", "",
            "The table below gives the worst midpoint of each table of each cell.", "",
            "| Cell | Configuration | Table | Midpoints | Outside | Worst at (ps, fF) | Axis | Table (ps) | "
            "ngspice (ps) | Difference (ps) | Difference (%) | Share |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for study in studies:
        for table in table_names():
            entries = [entry for entry in study.midpoints if entry.table == table]
            worst = study.worst_of(table)
            outside = sum(1 for entry in entries if not entry.agrees)
            out.append(f"| {study.cell} | {study.configuration} | {table} | {len(entries)} | {outside} | "
                       f"{worst.slew_ps:.4g}, {worst.load_ff:.4g} | {worst.axis} | {worst.value_ps:.3f} | "
                       f"{worst.reference_ps:.3f} | {worst.change_ps:+.3f} | {worst.change_pct:+.2f} | "
                       f"{worst.share:.2f} |")
    out += ["", "## 4 Worst midpoints", "",
            f"The {count} worst midpoints of each cell at each configuration follow, worst first.", ""]
    for study in studies:
        out += [f"{study.cell} at {study.configuration}:", "", "```"]
        out += [entry.line() for entry in ordered(study.midpoints)[:count]]
        out += ["```", ""]
    return "\n".join(out).rstrip() + "\n"
