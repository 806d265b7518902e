# ---------------------------------------------------------------------------
# drift.py : bench figures of a run against a baseline
# ---------------------------------------------------------------------------

import math
import statistics
from dataclasses import dataclass
from decimal import ROUND_FLOOR, Decimal
from pathlib import Path

from .baseline import BOUND_PCT, BOUND_PS, beyond, bound
from .bench import GATED_TIMING, QUIET_PATH_LIMIT_PCT

RELATIVE = "relative"       # change in % of the magnitude of the base
ABSOLUTE = "absolute"       # change in the unit of the figure
COUNT    = "count"          # listed where it changed

MOVERS        = 10
MOST_BINS     = 12
WIDTH_STEPS   = (1, 2, 5)
LEAST_WIDTH   = -2          # decimal exponent of the narrowest bin, 0.01
LONGEST_BAR   = 50

GATED_ERRORS = ("quiet_path_error", f"{GATED_TIMING}_max_error", f"{GATED_TIMING}_min_error")


class DriftError(Exception):
    pass


@dataclass(frozen=True)
class Kind:
    name: str
    title: str
    measure: str
    unit: str               # of the change


KINDS = {kind.name: kind for kind in [
    Kind("quiet_spice",     "Quiet ngspice delays and slews",     RELATIVE, "%"),
    Kind("quiet_sta",       "Quiet STA",                          RELATIVE, "%"),
    Kind("crosstalk_spice", "Crosstalk ngspice delays and slews", RELATIVE, "%"),
    Kind("annotated_sta",   "Annotated STA",                      RELATIVE, "%"),
    Kind("glitch",          "Glitches",                           RELATIVE, "%"),
    Kind("miller",          "Miller ratios",                      RELATIVE, "%"),
    Kind("alignment",       "Alignments and offsets",             ABSOLUTE, "ps"),
    Kind("sta_error",       "STA errors",                         ABSOLUTE, "pp"),
    Kind("count",           "Counts",                             COUNT,    "count"),
]}

# Figures of a bench summary by kind. Alignments, offsets and errors sit near zero, so a
# relative change of them means nothing and they are compared in their own unit.
FIGURES = {
    "quiet_spice":     ("quiet_delay", "quiet_slew", "quiet_path", "quiet_receiver"),
    "quiet_sta":       ("sta_quiet_delay", "sta_quiet_slew", "sta_quiet_path", "sta_quiet_receiver",
                        "sta_quiet_wire"),
    "crosstalk_spice": ("delta_same", "delta_opposite", "path_same", "path_opposite",
                        "delta_same_receiver", "delta_opposite_receiver", "delta_same_slew", "delta_opposite_slew",
                        "path_same_pin_slew", "path_opposite_pin_slew", "path_same_pin_delta",
                        "path_opposite_pin_delta", "held_low_delay", "held_high_delay"),
    "annotated_sta":   ("sta_annotated_max", "sta_annotated_min", "sta_delay_only_max", "sta_delay_only_min",
                        "sta_path_aligned_max", "sta_path_aligned_min", "sta_annotated_max_receiver",
                        "sta_annotated_min_receiver"),
    "glitch":          ("glitch_peak_low", "glitch_peak_high", "glitch_out_low", "glitch_out_high",
                        "glitch_width_low", "glitch_width_high"),
    "miller":          ("miller_ratio_same", "miller_ratio_opposite"),
    "alignment":       ("delta_same_alignment", "path_same_alignment", "delta_opposite_alignment",
                        "path_opposite_alignment", "held_offset", "quiet_receiver_difference",
                        "annotated_max_receiver_difference", "annotated_min_receiver_difference"),
    "sta_error":       ("quiet_path_error", "annotated_max_error", "annotated_min_error", "delay_only_max_error",
                        "delay_only_min_error", "path_aligned_max_error", "path_aligned_min_error"),
    "count":           ("crossings", "delta_same_pin_crossings", "delta_same_out_crossings",
                        "path_same_pin_crossings", "path_same_out_crossings", "delta_opposite_pin_crossings",
                        "delta_opposite_out_crossings", "path_opposite_pin_crossings",
                        "path_opposite_out_crossings", "sweep_points_same", "sweep_points_opposite", "runs",
                        "window_edge", "propagated_noise", "outside_index"),
}

KIND_OF = {figure: KINDS[kind] for kind, figures in FIGURES.items() for figure in figures}


def kind_of(figure):
    if figure not in KIND_OF:
        raise DriftError(f"figure {figure} has no drift kind, so it can't be compared")
    return KIND_OF[figure]


# ---------------------------------------------------------------------------
# Changes
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Change:
    case: str
    figure: str
    kind: Kind
    unit: str               # of the figure
    base: float
    value: float
    change: float           # value less base, in the unit of the figure
    relative_pct: float | None = None

    @property
    def size(self):
        return abs(self.relative_pct if self.kind.measure == RELATIVE else self.change)

    @property
    def shown(self):
        """Change in the unit of its kind."""
        return self.relative_pct if self.kind.measure == RELATIVE else self.change


def by_name(cases, label):
    named = {}
    for entry in cases:
        if entry.case.name in named:
            raise DriftError(f"{entry.source}: case {entry.case.name} is given twice in the {label}")
        named[entry.case.name] = entry
    return named


def changes(base_cases, run_cases):
    """Change of every figure of every run case against the baseline case of the same name."""
    if not run_cases:
        raise DriftError("the run holds no case to compare")
    base = by_name(base_cases, "baseline")
    out = []
    for name, entry in by_name(run_cases, "run").items():
        if name not in base:
            raise DriftError(f"{entry.source}: case {name} is not in the baseline")
        reference = base[name]

        only_base = [figure for figure in reference.figures if figure not in entry.figures]
        only_run = [figure for figure in entry.figures if figure not in reference.figures]
        if only_base:
            raise DriftError(f"{entry.source}: case {name} has no {', '.join(only_base)}, which the "
                             f"baseline {reference.source} gives")
        if only_run:
            raise DriftError(f"{entry.source}: case {name} gives {', '.join(only_run)}, which the "
                             f"baseline {reference.source} lacks")

        for figure, (value, unit) in entry.figures.items():
            kind = kind_of(figure)
            base_value, base_unit = reference.figures[figure]
            if unit != base_unit:
                raise DriftError(f"{entry.source}: case {name} gives {figure} in '{unit}', the baseline "
                                 f"{reference.source} in '{base_unit}'")
            if value is None or base_value is None:
                continue
            if kind.measure == COUNT:
                for source, number in ((reference.source, base_value), (entry.source, value)):
                    if not number.is_integer() or number < 0:
                        raise DriftError(f"{source}: case {name} gives {figure} = {number:g}, not a count")
            relative = None
            if kind.measure == RELATIVE:
                if base_value == 0:
                    raise DriftError(f"{reference.source}: case {name} gives {figure} = 0 in the baseline, "
                                     f"so it has no relative change")
                relative = 100 * (value - base_value) / abs(base_value)
            out.append(Change(name, figure, kind, unit, base_value, value, value - base_value, relative))
    return out


def ranked(change_list):
    """Largest change first; a tie goes to the earlier case name, then figure name."""
    return sorted(change_list, key=lambda entry: (-entry.size, entry.case, entry.figure))


def largest_movers(change_list, count=MOVERS):
    return ranked([entry for entry in change_list if entry.kind.measure == RELATIVE])[:count]


# ---------------------------------------------------------------------------
# Histograms
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Histogram:
    name: str
    title: str
    axis: str
    values: tuple
    marks: tuple = ()           # x of dashed lines, the limit of a gated histogram


def exact(value):
    # Bin by the shortest decimal form of each value: a value printed on an edge then lands
    # in the bin above it, where float division would put 0.3 / 0.1 below 3.
    return Decimal(repr(float(value)))


def floor_index(value, width):
    return int((value / width).to_integral_value(rounding=ROUND_FLOOR))


def bin_width(values):
    """Narrowest of 0.01, 0.02, 0.05, 0.1 and so on that covers the values in MOST_BINS bins."""
    low, high = min(values), max(values)
    exponent = LEAST_WIDTH
    while True:
        for step in WIDTH_STEPS:
            width = Decimal(step).scaleb(exponent)
            if floor_index(high, width) - floor_index(low, width) + 1 <= MOST_BINS:
                return width
        exponent += 1


def binned(values):
    """Width, index of the first bin and counts of half-open bins [low, high) at multiples of the width."""
    if not values:
        raise DriftError("no value to bin")
    numbers = [exact(value) for value in values]
    width = bin_width(numbers)
    first = floor_index(min(numbers), width)
    counts = [0] * (floor_index(max(numbers), width) - first + 1)
    for number in numbers:
        counts[floor_index(number, width) - first] += 1
    return width, first, counts


def histogram(values):
    """Edges and counts of the bins of the values."""
    width, first, counts = binned(values)
    return [float(index * width) for index in range(first, first + len(counts) + 1)], counts


def histogram_lines(values, axis):
    """One line a bin: range, count and a bar of #."""
    width, first, counts = binned(values)
    digits = max(0, -width.as_tuple().exponent)
    edges = [f"{index * width:.{digits}f}" for index in range(first, first + len(counts) + 1)]
    size = max(len(edge) for edge in edges)
    labels = [f"[{low:>{size}}, {high:>{size}})" for low, high in zip(edges, edges[1:])]
    per_mark = math.ceil(max(counts) / LONGEST_BAR)
    legend = "one # a value" if per_mark == 1 else f"one # for up to {per_mark} values"

    out = [f"{axis}, {len(values)} values, {legend}"]
    count_width = len(str(max(counts)))
    for label, count in zip(labels, counts):
        out.append(f"{label}  {count:>{count_width}}  {'#' * math.ceil(count / per_mark)}".rstrip())
    return out


def gated_errors(run_cases):
    """STA errors held to the limit, (case, figure, value) in run order; a missing one fails."""
    out = []
    for entry in run_cases:
        for figure in GATED_ERRORS:
            if figure not in entry.figures:
                raise DriftError(f"{entry.source}: case {entry.case.name} has no {figure}, so the "
                                 f"{QUIET_PATH_LIMIT_PCT:g} % limit can't be checked")
            out.append((entry.case.name, figure, entry.figures[figure][0]))
    return out


def histograms(change_list, run_cases, configuration_name):
    """Change of each relative and absolute kind, then the gated STA errors of the run."""
    out = []
    for kind in KINDS.values():
        values = tuple(entry.shown for entry in change_list if entry.kind is kind)
        if kind.measure == COUNT or not values:
            continue
        axis = "relative change (%)" if kind.measure == RELATIVE else f"change ({kind.unit})"
        out.append(Histogram(kind.name, kind.title, axis, values))
    errors = tuple(value for _, _, value in gated_errors(run_cases))
    out.append(Histogram("gated_errors", f"Gated STA errors at {configuration_name}", "error (%)", errors,
                         (-QUIET_PATH_LIMIT_PCT, QUIET_PATH_LIMIT_PCT)))
    return out


def write_images(folder, change_list, run_cases, configuration_name):
    """Histograms as PNG files, one a histogram, named after it; the paths written."""
    # Agg canvas without pyplot: no display is opened and no global backend is set.
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for entry in histograms(change_list, run_cases, configuration_name):
        edges, counts = histogram(entry.values)
        figure = Figure(figsize=(6.4, 3.6))
        FigureCanvasAgg(figure)
        axes = figure.add_subplot()
        axes.bar(edges[:-1], counts, width=[high - low for low, high in zip(edges, edges[1:])], align="edge",
                 color="#4477aa", edgecolor="black", linewidth=0.5)
        for mark in entry.marks:
            axes.axvline(mark, color="#cc3311", linestyle="--", linewidth=1)
        axes.set_title(entry.title)
        axes.set_xlabel(entry.axis)
        axes.set_ylabel("figures")
        figure.subplots_adjust(left=0.1, right=0.97, bottom=0.15, top=0.9)
        path = folder / f"{entry.name}.png"
        figure.savefig(path, format="png", metadata={"Software": None})
        paths.append(path)
    return paths


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def changed_text(entry):
    if entry.kind.measure == RELATIVE:
        return f"{entry.relative_pct:+.3f} %"
    if entry.kind.measure == COUNT:
        return f"{entry.change:+.0f}"
    return f"{entry.change:+.3f} {entry.kind.unit}"


def liberty_text(configuration):
    if configuration.timed_with:
        return (f"It is timed with the {configuration.timed_with} Liberty, because only the transistor-level "
                f"reference moved.")
    text = f"It is timed with its own {configuration.name} Liberty"
    if configuration.own_conditions:
        return (f"{text}, whose thresholds and units are those of the kit's {configuration.shipped_lib} header "
                f"and whose temperature and operating conditions are its own, because the kit ships no Liberty "
                f"at {configuration.vdd:.2f} V and {configuration.temperature:g} C.")
    return f"{text}."


def unnumbered(base_cases, run_cases):
    """(case, figure, baseline value, run value) of figures that have a number on one side only."""
    base = by_name(base_cases, "baseline")
    out = []
    for entry in run_cases:
        reference = base.get(entry.case.name)
        if reference is None:
            continue
        for figure, (value, _) in entry.figures.items():
            base_value = reference.figures.get(figure, (None, None))[0]
            if figure in reference.figures and (value is None) != (base_value is None):
                out.append((entry.case.name, figure, base_value, value))
    return out


def past_regression_bound(change_list, base_cases):
    """Changes that a run at the baseline's own configuration would fail on."""
    base = by_name(base_cases, "baseline")
    return [entry for entry in change_list
            if beyond(entry.change, bound(base[entry.case], entry.figure), entry.base)]


def summary_rows(change_list, base_cases, past, name):
    compared = len({entry.case for entry in change_list})
    moved = past_regression_bound(change_list, base_cases)
    out = ["## 1. Summary", "",
           f"The run holds {compared} of the {len(base_cases)} baseline cases, and {len(change_list)} figures "
           f"were compared, of which {len(moved)} moved past the regression bound ({BOUND_PCT:g} % or "
           f"{BOUND_PS:g} ps, whichever is larger, counts unchanged). The largest change of each kind is given "
           f"below.", "",
           "| Kind | Figures | Past the regression bound | Largest change | Case | Figure |",
           "|---|---|---|---|---|---|"]
    for kind in KINDS.values():
        members = [entry for entry in change_list if entry.kind is kind]
        if not members:
            continue
        count = sum(1 for entry in moved if entry.kind is kind)
        top = ranked(members)[0]
        if top.change == 0:
            out.append(f"| {kind.title} | {len(members)} | {count} | none changed | | |")
            continue
        out.append(f"| {kind.title} | {len(members)} | {count} | {changed_text(top)} | {top.case} | {top.figure} |")

    if past:
        listed = "; ".join(f"{case} ({figure} {value:+.2f} %)" for case, figure, value in past)
        out += ["", f"Gated STA errors at {name} past the {QUIET_PATH_LIMIT_PCT:g} % limit: {listed}."]
    else:
        out += ["", f"No gated STA error at {name} is past the {QUIET_PATH_LIMIT_PCT:g} % limit."]
    return out


def error_rows(change_list, run_cases, base_name, name):
    found = {(entry.case, entry.figure): entry for entry in change_list if entry.figure in GATED_ERRORS}
    header = " | ".join(f"{figure} {label}" for figure in GATED_ERRORS for label in (base_name, name))
    out = ["## 2. STA errors", "",
           f"The gated STA errors of each case at {base_name} and at {name}, in %, are given below.", "",
           f"| Case | {header} |", "|---|" + "---|" * (2 * len(GATED_ERRORS))]
    for entry in run_cases:
        cells = []
        for figure in GATED_ERRORS:
            pair = found[(entry.case.name, figure)]
            cells += [f"{pair.base:+.2f}", f"{pair.value:+.2f}"]
        out.append(f"| {entry.case.name} | " + " | ".join(cells) + " |")
    return out


def mover_rows(change_list, base_name, name, count):
    movers = [entry for entry in largest_movers(change_list, count) if entry.change != 0]
    out = ["## 3. Largest movers", ""]
    if not movers:
        return out + ["No figure of a relative kind changed."]
    out += [f"The {len(movers)} figures with the largest relative change are given below.", "",
            f"| Case | Figure | Kind | {base_name} | {name} | Unit | Change |", "|---|---|---|---|---|---|---|"]
    for entry in movers:
        out.append(f"| {entry.case} | {entry.figure} | {entry.kind.title} | {entry.base:.4f} | {entry.value:.4f} | "
                   f"{entry.unit} | {entry.relative_pct:+.3f} % |")
    return out


def kind_rows(change_list, run_cases, name):
    out = ["## 4. Changes by kind", "",
           "The change of each kind is given below, relative in % of the baseline value, or in ps or "
           "percentage points (pp) for the kinds that sit near zero.", "",
           "| Kind | Figures | Unit | Median | Smallest | Largest |", "|---|---|---|---|---|---|"]
    for kind in KINDS.values():
        values = [entry.shown for entry in change_list if entry.kind is kind]
        if kind.measure == COUNT or not values:
            continue
        out.append(f"| {kind.title} | {len(values)} | {kind.unit} | {statistics.median(values):+.3f} | "
                   f"{min(values):+.3f} | {max(values):+.3f} |")

    for number, entry in enumerate(histograms(change_list, run_cases, name), 1):
        out += ["", f"### 4.{number} {entry.title}", "",
                f"The {entry.axis} of each figure is binned below.", "", "```"]
        out += histogram_lines(entry.values, entry.axis) + ["```"]
    return out


def count_rows(change_list, base_name, name):
    moved = [entry for entry in change_list if entry.kind.measure == COUNT and entry.change != 0]
    out = ["## 5. Changed counts", ""]
    if not moved:
        return out + ["No count changed."]
    out += ["The counts that changed are given below.", "",
            f"| Case | Figure | {base_name} | {name} | Change |", "|---|---|---|---|---|"]
    for entry in moved:
        out.append(f"| {entry.case} | {entry.figure} | {entry.base:.0f} | {entry.value:.0f} | {entry.change:+.0f} |")
    return out


def report(line, *, grid, configuration, base_name, baseline, baseline_command, base_cases, run_cases,
           image_paths, movers=MOVERS):
    """Markdown report of a run against the baseline.

    configuration needs name, timed_with and describe(); baseline_command is the command that the
    first line of the baseline file names.
    """
    change_list = changes(base_cases, run_cases)
    name = configuration.name
    past = [(case, figure, value) for case, figure, value in gated_errors(run_cases)
            if abs(value) > QUIET_PATH_LIMIT_PCT]

    out = [f"# Drift: {Path(grid).name} at {name} against the {base_name} baseline", "",
           f"Generated by `{line}`. The baseline is {baseline}, written by `{baseline_command}`. "
           f"The {name} configuration is {configuration.describe()}. {liberty_text(configuration)}", ""]
    out += summary_rows(change_list, base_cases, past, name) + [""]
    one_sided = unnumbered(base_cases, run_cases)
    if one_sided:
        listed = "; ".join(f"{case} {figure} ({'none' if base is None else f'{base:.4f}'} in the baseline, "
                           f"{'none' if value is None else f'{value:.4f}'} here)"
                           for case, figure, base, value in one_sided)
        out += [f"Figures with a number on one side only, which are not compared: {listed}.", ""]
    out += error_rows(change_list, run_cases, base_name, name) + [""]
    out += mover_rows(change_list, base_name, name, movers) + [""]
    out += kind_rows(change_list, run_cases, name) + [""]
    out += count_rows(change_list, base_name, name) + [""]
    out += ["## 6. Images", ""]
    if image_paths:
        out += ["The histograms of section 4 are drawn in these files:", ""]
        out += [f"- {path}" for path in image_paths]
    else:
        out += ["No image was written."]
    out.append("")
    return "\n".join(out)
