# ---------------------------------------------------------------------------
# study.py : step rule against the fine reference, and its cost
# ---------------------------------------------------------------------------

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


def table_cost(kit, configuration, cell_names, work_dir, workers=None, progress=True):
    """Core-seconds of the first library's uniform decks and of the rule, probes included,
    for every point of the cells, in one run."""
    inputs = characterise.Inputs.of(kit, configuration)
    arcs = [arc for name in cell_names for arc in cell_table.arcs(cell_table.cell_spec(name))]
    seconds, points = {}, {}
    for timing in ("uniform", "rule"):
        runs = characterise.run_arcs(inputs, arcs, Path(work_dir) / timing, timing,
                                     workers=workers, progress=progress)
        seconds[timing] = sum(run.core_seconds for run in runs)
        points[timing] = sum(run.points for run in runs)
    if points["uniform"] != points["rule"]:
        raise steps.StepError(f"the uniform run has {points['uniform']} points and the rule "
                              f"{points['rule']}")
    return TableCost(list(cell_names), points["rule"], seconds)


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


def cost_report(command, tables, structures, workers):
    out = ["# Simulation cost of the step rule", "",
           f"Generated by `{command}`, which ran the old and the new decks one after the other "
           f"with {workers} workers on this machine. Core-seconds are the user and system time of "
           "the ngspice processes.", "",
           "| Runs | Count | Before (core-s each) | After (core-s each) | Fewer core-seconds |",
           "|---|---|---|---|---|"]
    out.append(f"| Characterisation points ({', '.join(tables.cells)}, tt) | {tables.points} | "
               f"{tables.per_point('uniform'):.3f} | {tables.per_point('rule'):.3f} | {tables.ratio:.2f} times |")
    if structures is not None:
        before, after = structures.per_case(SINGLE_LABEL), structures.per_case("rule")
        out.append(f"| Quiet structure cases | {len(structures.cases)} | {before:.3f} | {after:.3f} | "
                   f"{before / after:.2f} times |")
    out += ["", "Before is the first library's timing (a maximum step of 1 ps or a thousandth of the "
            "ramp, one deck a slew row looped with alterparam and reset) and one ngspice process a "
            "structure case at a 1 ps step. After is the step rule, with the drive probes counted, "
            "one deck an arc looped with alter, and the structure cases looped in as many decks as "
            "there are workers."]
    return "\n".join(out) + "\n"


SINGLE_LABEL = "single_1ps"


def write_report(path, text):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    return write_atomic(Path(path), text)
