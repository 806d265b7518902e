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

# label letter of each kind of middle in the measure names
KINDS = (("arithmetic", "m"), ("geometric", "g"))
BOTH  = "both"          # axis of a centre, the middle of a slew and of a load interval


def interval_middle(low, high, kind):
    arithmetic = (low + high) / 2
    if kind == "arithmetic":
        return arithmetic
    geometric = math.sqrt(low * high)

    # Two index points within a rounding error of each other have equal middles. The
    # geometric one is then left out, so that no place is run twice.
    return None if geometric == arithmetic else geometric


@dataclass(frozen=True)
class Middle(Spot):
    """A spot in the middle of one interval: the axis of that interval and the kind of middle."""
    axis: str
    kind: str


def midpoint_spots(index):
    """Both middles of every slew interval at each grid load, and of every load interval at
    each grid slew, and the geometric centre of every grid cell, off the grid in both axes.
    Labels m0, m1, ... name the arithmetic middle of an interval and g0, g1, ... its
    geometric one."""
    slews, loads = index.slews_ps, index.loads_ff
    spots = []
    for kind, letter in KINDS:
        slew_middles = [interval_middle(low, high, kind) for low, high in zip(slews, slews[1:])]
        load_middles = [interval_middle(low, high, kind) for low, high in zip(loads, loads[1:])]
        for row, middle in enumerate(slew_middles):
            if middle is not None:
                spots += [Middle(f"{letter}{row}", column, middle, load, "slew", kind)
                          for column, load in enumerate(loads)]
        for row, slew in enumerate(slews):
            spots += [Middle(row, f"{letter}{column}", slew, middle, "load", kind)
                      for column, middle in enumerate(load_middles) if middle is not None]

    # centres, where the interpolation leans on all four corners of a grid cell
    slew_middles = [interval_middle(low, high, "geometric") for low, high in zip(slews, slews[1:])]
    load_middles = [interval_middle(low, high, "geometric") for low, high in zip(loads, loads[1:])]
    for row, slew in enumerate(slew_middles):
        spots += [Middle(f"g{row}", f"g{column}", slew, load, BOTH, "geometric")
                  for column, load in enumerate(load_middles) if slew is not None and load is not None]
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
    axis: str               # slew or load: the axis whose interval is split; both for a centre
    kind: str               # arithmetic or geometric middle
    slew_ps: float
    load_ff: float

    bound_pct = TARGET_PCT
    bound_ps = TARGET_PS

    def line(self):
        return (f"{self.arc} {self.table} at {self.slew_ps:.4g} ps, {self.load_ff:.4g} fF "
                f"({self.kind} {'centre' if self.axis == BOTH else self.axis + ' midpoint'}): "
                f"table {self.value_ps:.3f} ps, "
                f"ngspice {self.reference_ps:.3f} ps, {self.change_ps:+.3f} ps ({self.change_pct:+.2f} %), "
                f"share {self.share:.2f}")


def midpoint(arc, table, axis, kind, slew_ps, load_ff, table_ps, spice_ps):
    return Midpoint(f"{arc}:{table}", table_ps, spice_ps, arc, table, axis, kind, slew_ps, load_ff)


def rank(entry):
    """Worst first: largest share of the allowance, ties by arc, table, place and kind."""
    return (-entry.share, entry.arc, entry.table, entry.slew_ps, entry.load_ff, entry.kind)


def ordered(midpoints):
    return sorted(midpoints, key=rank)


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
                found.append(midpoint(arc_tag, pattern.format(edge=edge), spot.axis, spot.kind, spot.slew_ps,
                                      spot.load_ff, value, spice))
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
        return self.worst_among(self.midpoints, "")

    def worst_of(self, table):
        return self.worst_among([entry for entry in self.midpoints if entry.table == table], f"{table} ")

    def worst_kind(self, kind):
        return self.worst_among([entry for entry in self.midpoints if entry.kind == kind], f"{kind} ")

    def worst_among(self, entries, what):
        if not entries:
            raise MidpointError(f"{self.cell} at {self.configuration}: no {what}midpoint was compared")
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


def kind_names():
    return [kind for kind, _ in KINDS]


def study_lines(study, count=WORST_LINES):
    kinds = ", ".join(f"{sum(1 for entry in study.midpoints if entry.kind == kind)} {kind}"
                      for kind in kind_names())
    lines = [f"{study.cell} at {study.configuration}, {study.index.label()}: {len(study.midpoints)} midpoints "
             f"({kinds}), {len(study.outside)} outside {TARGET_PCT:g} % or {TARGET_PS:g} ps, "
             f"{study.seconds:.0f} core-seconds"]
    lines += [f"  {entry.line()}" for entry in ordered(study.midpoints)[:count]]
    return lines


def outside_of(studies):
    """Every midpoint outside the target in every study, worst first."""
    found = [(study, entry) for study in studies for entry in study.outside]
    return sorted(found, key=lambda pair: (rank(pair[1]), pair[0].configuration))


def axis_text(values):
    return ", ".join(f"{value:g}" for value in values)


def place(entry):
    return f"{entry.slew_ps:.4g}, {entry.load_ff:.4g}"


def figures(entry):
    return (f"{entry.value_ps:.3f} | {entry.reference_ps:.3f} | {entry.change_ps:+.3f} | "
            f"{entry.change_pct:+.2f} | {entry.share:.2f}")


FIGURE_HEADS = "Table (ps) | ngspice (ps) | Difference (ps) | Difference (%) | Share"


def report(command, studies, count=REPORT_LINES):
    """Markdown report of one midpoint study run."""
    indexes = {study.index for study in studies}
    out = ["# Table values between index points against ngspice", "",
           f"Generated by `{command}`. The figures below are from that run on this machine.", "",
           "## 1 Method", "",
           "Each arc is characterised on the index below with the step rule, and then run in ngspice "
           "at the middles of every slew interval (at each index load) and of every load interval (at "
           "each index slew), with the same drive lines. Every interval is sampled at two middles, the "
           "arithmetic mean of its two index points and their geometric mean (the square root of their "
           "product). The index points are spaced geometrically, so the geometric middle is the centre "
           "of an interval on a logarithmic axis. Every grid cell is also sampled at its centre, the "
           "geometric middles of its slew and its load interval at once (axis both), where the "
           "interpolation leans on all four corners. The table value there is the bilinear interpolation of the "
           f"grid, as OpenSTA reads it. The interpolation target is {TARGET_PCT:g} % or {TARGET_PS:g} ps "
           "of ngspice, whichever is larger, and the share is the difference over that allowance. This "
           "study places the index points. It is not a gate.", ""]
    out.append("The index of this run is as follows.")
    out.append("")
    out += ["| Axis | Points | Values |", "|---|---|---|"]
    for index in sorted(indexes, key=lambda index: (index.slews_ps, index.loads_ff)):
        out.append(f"| slew (ps) | {len(index.slews_ps)} | {axis_text(index.slews_ps)} |")
        out.append(f"| load (fF) | {len(index.loads_ff)} | {axis_text(index.loads_ff)} |")

    # worst of each cell
    out += ["", "## 2 Worst midpoint of each cell", "",
            "The table below gives, for each cell and configuration, the midpoints outside the target "
            "and the worst of them. Core-seconds count the probes, the grid and the midpoints.", "",
            f"| Cell | Configuration | Midpoints | Outside | Worst table | At (ps, fF) | Middle | Axis | "
            f"{FIGURE_HEADS} | Core-seconds |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for study in studies:
        worst = study.worst
        out.append(f"| {study.cell} | {study.configuration} | {len(study.midpoints)} | {len(study.outside)} | "
                   f"{worst.table} | {place(worst)} | {worst.kind} | {worst.axis} | {figures(worst)} | "
                   f"{study.seconds:.0f} |")

    # worst of each kind of middle
    out += ["", "## 3 Worst midpoint of each kind", "",
            "The table below gives the worst arithmetic and the worst geometric midpoint of each cell.", "",
            f"| Cell | Configuration | Middle | Midpoints | Outside | Worst table | At (ps, fF) | Axis | "
            f"{FIGURE_HEADS} |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for study in studies:
        for kind in kind_names():
            entries = [entry for entry in study.midpoints if entry.kind == kind]
            worst = study.worst_kind(kind)
            outside = sum(1 for entry in entries if not entry.agrees)
            out.append(f"| {study.cell} | {study.configuration} | {kind} | {len(entries)} | {outside} | "
                       f"{worst.table} | {place(worst)} | {worst.axis} | {figures(worst)} |")

    # worst of each table
    out += ["", "## 4 Worst midpoint of each table", "",
            "The table below gives the worst midpoint of each table of each cell.", "",
            f"| Cell | Configuration | Table | Midpoints | Outside | Worst at (ps, fF) | Middle | Axis | "
            f"{FIGURE_HEADS} |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for study in studies:
        for table in table_names():
            entries = [entry for entry in study.midpoints if entry.table == table]
            worst = study.worst_of(table)
            outside = sum(1 for entry in entries if not entry.agrees)
            out.append(f"| {study.cell} | {study.configuration} | {table} | {len(entries)} | {outside} | "
                       f"{place(worst)} | {worst.kind} | {worst.axis} | {figures(worst)} |")

    # every one outside
    outside = outside_of(studies)
    out += ["", "## 5 Midpoints outside the target", ""]
    if outside:
        out += [f"The table below gives every one of the {len(outside)} midpoints outside the target, "
                "worst first.", "",
                f"| Cell | Configuration | Arc | Table | At (ps, fF) | Middle | Axis | {FIGURE_HEADS} |",
                "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for study, entry in outside:
            out.append(f"| {study.cell} | {study.configuration} | {entry.arc} | {entry.table} | {place(entry)} | "
                       f"{entry.kind} | {entry.axis} | {figures(entry)} |")
    else:
        out.append("No midpoint lies outside the target.")

    out += ["", "## 6 Worst midpoints", "",
            f"The {count} worst midpoints of each cell at each configuration follow, worst first.", ""]
    for study in studies:
        out += [f"{study.cell} at {study.configuration}:", "", "```"]
        out += [entry.line() for entry in ordered(study.midpoints)[:count]]
        out += ["```", ""]
    return "\n".join(out).rstrip() + "\n"
