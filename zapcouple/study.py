# ---------------------------------------------------------------------------
# study.py : step rule against the fine reference, and its cost
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from . import cells as cell_table
from . import characterise, steps
from .folders import write_atomic

TABLE_MEASURES = ("d", "s")


# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------

@dataclass
class TableStudy:
    configuration: str
    cell: str
    rows: list
    deviations: list            # steps.Deviation of every table value, rule against reference
    capacitance: list           # (pin edge, rule pF, reference pF)
    seconds: dict               # timing -> core-seconds, probes included in the rule's
    points: int

    @property
    def misses(self):
        return [entry for entry in self.deviations if not entry.agrees]

    @property
    def worst(self):
        return steps.worst(self.deviations)


def table_values(arc, measures):
    """Delay and transition of every point, in ps, named ARC:MEASURE."""
    values = {}
    for name, value in measures.items():
        if name[:1] in TABLE_MEASURES and name[1:2] in ("r", "f") and name[2:3] == "_":
            values[f"{arc.tag}:{name}"] = value * 1e12
    if not values:
        raise steps.StepError(f"{arc.tag}: no table value was measured")
    return values


def pin_charges(arc, rule, reference, vdd):
    found = []
    for name, sign, label in (("qrise", -1, "rise"), ("qfall", 1, "fall")):
        if name in rule or name in reference:
            found.append((f"{arc.pin} {label}", sign * rule[name] / vdd * 1e12,
                          sign * reference[name] / vdd * 1e12))
    return found


def table_study(kit, configuration, cell, work_dir, rows=None, workers=None, progress=True):
    """Every point of the rows given (all by default) of every arc of one cell, at the rule
    and at the reference, with the same drive lines."""
    inputs = characterise.Inputs.of(kit, configuration)
    arcs = cell_table.arcs(cell_table.cell_spec(cell))
    drives, probe_seconds = characterise.probe_arcs(inputs, arcs, Path(work_dir) / "probe",
                                                    workers=workers, progress=progress)
    options = {"rows": rows, "drives": drives, "workers": workers, "progress": progress}
    rule = characterise.run_arcs(inputs, arcs, work_dir, "rule", **options)
    reference = characterise.run_arcs(inputs, arcs, work_dir, "reference", **options)

    deviations, capacitance = [], []
    for ruled, fine in zip(rule, reference):
        deviations += steps.compare(table_values(ruled.arc, ruled.measures),
                                    table_values(fine.arc, fine.measures))
        capacitance += pin_charges(ruled.arc, ruled.measures, fine.measures, inputs.vdd)
    seconds = {"rule": sum(probe_seconds.values()) + sum(run.core_seconds for run in rule),
               "reference": sum(run.core_seconds for run in reference)}
    chosen = list(range(len(characterise.library_index().slews_ps))) if rows is None else sorted(rows)
    return TableStudy(configuration.name, cell, chosen, deviations, capacitance, seconds,
                      sum(run.points for run in rule))


# ---------------------------------------------------------------------------
# Cost
# ---------------------------------------------------------------------------

BEFORE      = "before"
AFTER       = "after"
INDEXES     = (BEFORE, AFTER)
INDEX_NAMES = {BEFORE: "the first index", AFTER: "the library index"}


class CostError(ValueError):
    pass


@dataclass
class TableCost:
    cells: list
    points: int
    seconds: dict               # timing -> core-seconds

    def per_point(self, timing):
        return self.seconds[timing] / self.points

    @property
    def ratio(self):
        return self.seconds["uniform"] / self.seconds["rule"]


@dataclass
class CellCost:
    cell: str
    arcs: int
    table_points: dict          # index label -> points a table
    seconds: dict               # index label -> core-seconds, probes included

    def points(self, label):
        return self.arcs * self.table_points[label]

    def per_point(self, label):
        return self.seconds[label] / self.points(label)


@dataclass
class IndexCost:
    indexes: dict               # label -> characterise.Index
    cells: list                 # CellCost, in the order of the cells given
    probe_seconds: float

    @property
    def arcs(self):
        return sum(cell.arcs for cell in self.cells)

    def points(self, label):
        return sum(cell.points(label) for cell in self.cells)

    def seconds(self, label):
        return sum(cell.seconds[label] for cell in self.cells)

    def per_point(self, label):
        """Mean over every point of the library, so each cell weighs by its points."""
        return self.seconds(label) / self.points(label)


@dataclass
class CostStudy:
    configuration: str
    step: TableCost             # uniform against rule, at the first index
    library: IndexCost


def positive_seconds(what, seconds):
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds) \
            or seconds <= 0:
        raise CostError(f"{what} took {seconds!r} core-seconds, which is not a positive number")
    return float(seconds)


def checked_runs(where, index, runs):
    """Core-seconds of each arc run at one index; every run must hold exactly the index's points."""
    found = {}
    for run in runs:
        tag = run.arc.tag
        if tag in found:
            raise CostError(f"{tag} ran twice {where}")
        if run.points != index.points:
            raise CostError(f"{tag} ran {run.points} points {where}, which has {index.points} "
                            f"({index.label()})")
        found[tag] = positive_seconds(f"{tag} {where}", run.core_seconds)
    return found


def cell_costs(cell_names, indexes, runs, probe_seconds):
    """Points and core-seconds of every cell at each index. The probe of an arc runs once and
    is counted at every index, so the indexes compare like with like."""
    where = {label: f"at {INDEX_NAMES[label]}" for label in indexes}
    seconds = {label: checked_runs(where[label], index, runs.get(label, ())) for label, index in indexes.items()}
    costs, expected = [], set()
    for name in cell_names:
        tags = [arc.tag for arc in cell_table.arcs(cell_table.cell_spec(name))]
        expected.update(tags)
        for label in indexes:
            missing = [tag for tag in tags if tag not in seconds[label]]
            if len(missing) == len(tags):
                raise CostError(f"{name} has no run {where[label]}")
            if missing:
                raise CostError(f"{name} has no run of {', '.join(missing)} {where[label]}")
        probes = {}
        for tag in tags:
            if tag not in probe_seconds:
                raise CostError(f"{tag} has no drive probe time")
            probes[tag] = positive_seconds(f"the drive probe of {tag}", probe_seconds[tag])
        costs.append(CellCost(name, len(tags), {label: index.points for label, index in indexes.items()},
                              {label: sum(seconds[label][tag] + probes[tag] for tag in tags)
                               for label in indexes}))

    stray = sorted({tag for found in seconds.values() for tag in found} - expected)
    if stray:
        raise CostError(f"runs of {', '.join(stray)} are of no cell costed here")
    probe_total = sum(probe_seconds[tag] for tag in expected)
    return IndexCost(dict(indexes), costs, probe_total)


def step_cost(library, uniform_runs):
    """The first library's uniform decks against the rule, both at the first index."""
    index = library.indexes[BEFORE]
    uniform = checked_runs(f"with the uniform timing at {INDEX_NAMES[BEFORE]}", index, uniform_runs)
    ruled = {arc.tag for cell in library.cells for arc in cell_table.arcs(cell_table.cell_spec(cell.cell))}
    if set(uniform) != ruled:
        differing = sorted(set(uniform) ^ ruled)
        raise CostError(f"the uniform and rule runs differ in {', '.join(differing)}")
    return TableCost([cell.cell for cell in library.cells], library.points(BEFORE),
                     {"uniform": sum(uniform.values()), "rule": library.seconds(BEFORE)})


def cost_study(kit, configuration, cell_names, work_dir, workers=None, progress=True):
    """One probe of every arc, then one after the other the first library's uniform decks at
    the first index, and the rule at the first index and at the library index with the same
    drive lines."""
    inputs = characterise.Inputs.of(kit, configuration)
    arcs = [arc for name in cell_names for arc in cell_table.arcs(cell_table.cell_spec(name))]
    work_dir = Path(work_dir)
    options = {"workers": workers, "progress": progress}
    indexes = {BEFORE: characterise.FIRST_INDEX, AFTER: characterise.library_index()}

    drives, probe_seconds = characterise.probe_arcs(inputs, arcs, work_dir / "probe", **options)
    uniform = characterise.run_arcs(inputs, arcs, work_dir / BEFORE, "uniform", index=indexes[BEFORE],
                                    **options)
    runs = {label: characterise.run_arcs(inputs, arcs, work_dir / label, "rule", drives=drives,
                                         index=index, **options)
            for label, index in indexes.items()}

    library = cell_costs(cell_names, indexes, runs, probe_seconds)
    return CostStudy(configuration.name, step_cost(library, uniform), library)


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

def table_lines(study):
    worst = study.worst
    lines = [f"{study.cell} at {study.configuration}: {len(study.deviations)} values of "
             f"{study.points} points, {len(study.misses)} outside the bound",
             f"  worst {worst.line()}, {worst.share:.3f} of the allowance"]
    for entry in study.misses:
        lines.append(f"  miss {entry.line()}")
    for pin, rule, reference in study.capacitance:
        lines.append(f"  pin {pin} capacitance {rule:.6f} pF against {reference:.6f} pF "
                     f"({(rule - reference) / reference * 100:+.4f} %)")
    lines.append(f"  core-seconds: rule {study.seconds['rule']:.1f}, reference {study.seconds['reference']:.1f}")
    return lines


def step_report(command, tables, structures, rule_text):
    """Markdown report of the step study."""
    out = ["# Step rule against the 0.5 ps reference", "",
           f"Generated by `{command}`. The figures below are from that run on this machine.", "",
           "## 1 Rule", "", rule_text, "",
           "## 2 Characterisation", "",
           f"Every delay and transition of every point is compared with a run of the same point at a "
           f"{steps.REFERENCE_STEP_PS:g} ps maximum step in its own window, which must leave "
           f"{characterise.REFERENCE_CHECKED_CONSTANTS} time constants of its own measured edge after "
           f"its last crossing. The bound is {steps.AGREEMENT_PCT:g} % or {steps.AGREEMENT_PS:g} ps, "
           "whichever is larger. The share is the worst change over its allowance.", "",
           "| Cell | Configuration | Values | Outside | Worst value | Rule (ps) | Reference (ps) | Change (%) | Share |",
           "|---|---|---|---|---|---|---|---|---|"]
    for study in tables:
        worst = study.worst
        out.append(f"| {study.cell} | {study.configuration} | {len(study.deviations)} | {len(study.misses)} | "
                   f"{worst.name} | {worst.value_ps:.4f} | {worst.reference_ps:.4f} | "
                   f"{worst.change_pct:+.4f} | {worst.share:.3f} |")
    out += ["", "The pin capacitance (input charge over the swing, middle point) is not a table value "
            "and has no bound. Its change is listed for each pin.", "",
            "| Cell | Configuration | Pin and edge | Rule (pF) | Reference (pF) | Change (%) |",
            "|---|---|---|---|---|---|"]
    for study in tables:
        for pin, rule, reference in study.capacitance:
            out.append(f"| {study.cell} | {study.configuration} | {pin} | {rule:.6f} | {reference:.6f} | "
                       f"{(rule - reference) / reference * 100:+.4f} |")
    if structures is not None:
        out += ["", "## 3 Structure decks", "",
                f"The quiet figures of {len(structures.cases)} cases are compared with the same looped "
                "decks at the reference step, in the same window.", "",
                "| Figure | Worst case | Rule (ps) | Reference (ps) | Change (%) | Share |",
                "|---|---|---|---|---|---|"]
        for figure in ("quiet_delay", "quiet_slew", "quiet_path"):
            entry, deviation = structures.worst(figure)
            out.append(f"| {figure} | {entry.case.name} | {deviation.value_ps:.4f} | "
                       f"{deviation.reference_ps:.4f} | {deviation.change_pct:+.4f} | {deviation.share:.3f} |")
        misses = sum(1 for entry in structures.cases for deviation in entry.deviations if not deviation.agrees)
        out += ["", f"{misses} of {3 * len(structures.cases)} figures are outside the bound."]
    return "\n".join(out) + "\n"


def index_rows(library):
    """Cells and the whole library at both indexes: groups, points a table, points, core-s a
    point and core-s in all."""
    rows = []
    for cell in library.cells:
        rows.append((cell.cell, cell.arcs, cell.table_points, {label: cell.points(label) for label in INDEXES},
                     {label: cell.per_point(label) for label in INDEXES}, cell.seconds))
    rows.append(("whole library", library.arcs, {label: library.indexes[label].points for label in INDEXES},
                 {label: library.points(label) for label in INDEXES},
                 {label: library.per_point(label) for label in INDEXES},
                 {label: library.seconds(label) for label in INDEXES}))
    return rows


def cost_report(command, costs, structures, workers, structure_configuration):
    step, library = costs.step, costs.library
    first, after = library.indexes[BEFORE], library.indexes[AFTER]
    out = ["# Simulation cost of the characterisation", "",
           f"Generated by `{command}`, which ran the decks below one after the other with {workers} "
           "workers on this machine. Core-seconds are the user and system time of the ngspice processes.",
           "", "## 1 Step rule", "",
           f"The step rule is compared with the timing that it replaced. The characterisation points run "
           f"at the first index ({first.label()}) so that the figures stay comparable with the runs "
           "made before the library index changed.", "",
           "| Runs | Count | Before (core-s each) | After (core-s each) | Fewer core-seconds |",
           "|---|---|---|---|---|"]
    out.append(f"| Characterisation points ({', '.join(step.cells)}, {costs.configuration}) | {step.points} | "
               f"{step.per_point('uniform'):.3f} | {step.per_point('rule'):.3f} | {step.ratio:.2f} times |")
    if structures is not None:
        before, rule = structures.per_case(SINGLE_LABEL), structures.per_case("rule")
        out.append(f"| Quiet structure cases ({structure_configuration}) | {len(structures.cases)} | "
                   f"{before:.3f} | {rule:.3f} | {before / rule:.2f} times |")
    out += ["", "Before is the first library's timing (a maximum step of 1 ps or a thousandth of the "
            "ramp, one deck a slew row looped with alterparam and reset) and one ngspice process a "
            "structure case at a 1 ps step. After is the step rule, with the drive probes counted, "
            "one deck an arc looped with alter, and the structure cases looped in as many decks as "
            "there are workers."]
    if structures is not None and structure_configuration != costs.configuration:
        out += ["", f"The structure cases run at {structure_configuration}, because their STA timing needs "
                "a written library."]
    out += ["", "## 2 Library index", "",
            f"Every library cell is characterised at {costs.configuration} with the step rule at the first "
            f"index ({first.label()}, before) and at the library index ({after.label()}, after). "
            "Both runs take the same drive lines. The drive probe runs once for each timing group, and "
            f"its core-seconds ({library.probe_seconds:.1f} in all) are counted in the figures of both "
            "indexes.", "",
            "The costs of each cell and of one characterisation of the whole library are listed below. "
            "The library's core-seconds a point are the mean over every point, so each cell weighs by "
            "its points.", "",
            "| Cell | Timing groups | Points a table before | Points a table after | Points before | "
            "Points after | Core-s a point before | Core-s a point after | Core-s before | Core-s after |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for name, arcs, table_points, points, per_point, seconds in index_rows(library):
        out.append(f"| {name} | {arcs} | {table_points[BEFORE]} | {table_points[AFTER]} | {points[BEFORE]} | "
                   f"{points[AFTER]} | {per_point[BEFORE]:.3f} | {per_point[AFTER]:.3f} | "
                   f"{seconds[BEFORE]:.1f} | {seconds[AFTER]:.1f} |")
    return "\n".join(out) + "\n"


def index_table(library):
    """The per-cell cost as printed by the command."""
    header = (f"{'cell':<16} {'groups':>6} {'table':>6} {'table':>6} {'points':>7} {'points':>7} "
              f"{'core-s/pt':>10} {'core-s/pt':>10} {'core-s':>8} {'core-s':>8}")
    labels = (f"{'':<16} {'':>6} {'before':>6} {'after':>6} {'before':>7} {'after':>7} "
              f"{'before':>10} {'after':>10} {'before':>8} {'after':>8}")
    out = [header, labels, "-" * len(header)]
    for name, arcs, table_points, points, per_point, seconds in index_rows(library):
        out.append(f"{name:<16} {arcs:>6} {table_points[BEFORE]:>6} {table_points[AFTER]:>6} "
                   f"{points[BEFORE]:>7} {points[AFTER]:>7} {per_point[BEFORE]:>10.3f} "
                   f"{per_point[AFTER]:>10.3f} {seconds[BEFORE]:>8.1f} {seconds[AFTER]:>8.1f}")
    return out


SINGLE_LABEL = "single_1ps"


def write_report(path, text):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    return write_atomic(Path(path), text)
