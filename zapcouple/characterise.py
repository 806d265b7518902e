# ---------------------------------------------------------------------------
# characterise.py : NLDM tables from looped ngspice decks
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import cells as cell_table
from . import measures, steps
from .runner import Deck, run_decks

TEMPLATES = measures.templates("templates")

# ---------------------------------------------------------------------------
# Index grids
# ---------------------------------------------------------------------------

SLEW_RANGE_PS = (10.0, 5000.0)
LOAD_RANGE_FF = (0.5, 300.0)
INDEX_POINTS = 9

# Parts into which each interval of the nine geometric points is cut, geometrically, so that
# every midpoint lies within 1 % or 1 ps of ngspice (midpoint study). Delay is concave in
# slew and in load, and most of all at the slowest slews, so the last slew interval is cut
# in three. The sg13g2_nor3_2 rise_transition from C bends near 30 ps, 86 ps (at ff) and
# 190 ps, so the second interval is halved and the third and fourth are cut in three.
SLEW_PARTS = (1, 2, 3, 3, 2, 2, 2, 3)
LOAD_PARTS = (1, 1, 2, 2, 2, 2, 2, 2)

START_S = 50e-12

# Uniform timing of the first library, kept as the cost benchmark's baseline
UNIFORM_SETTLE_BASE_S   = 300e-12
UNIFORM_SETTLE_PER_FF_S = 40e-12
UNIFORM_MIN_STEP_S      = 1e-12
UNIFORM_STEPS_PER_RAMP  = 1000

# Step rule. The maximum step follows the expected output transition, and the input
# ramp is cut by breakpoints, where ngspice always takes a time point, so a coarse
# step never spans a fast input ramp.
RAMP_SEGMENTS              = 8
STEPS_PER_TRANSITION       = 40
SLEW_SHARE                 = 0.1
RERUN_STEPS                = 10
RERUN_STEPS_PER_EDGE       = 20
SETTLE_CONSTANTS           = 7
REFERENCE_SETTLE_CONSTANTS = 10
REFERENCE_STEP_S           = steps.REFERENCE_STEP_PS * 1e-12

# Drive probe at the smallest slew; its window is checked by the settle measures
PROBE_LOADS_FF = (20.0, 60.0)
PROBE_WINDOW_S = 4e-9
PROBE_STEP_S   = 2e-12

# Every point: output within this share of the supply from its rail at the end of each
# run. The reference must also leave 7 time constants of its own measured edge
# (transition over the span of the slew thresholds) after its last crossing.
SETTLE_SHARE                = 0.01
REFERENCE_CHECKED_CONSTANTS = 7

def geometric(low, high, count):
    ratio = (high / low) ** (1.0 / (count - 1))
    return [round(low * ratio ** index, 4) for index in range(count)]


class TableIndexError(ValueError):
    pass


def rising_axis(name, values, unit):
    """The values of one table axis, which must be finite, positive and strictly rising."""
    values = tuple(values)
    if len(values) < 2:
        raise TableIndexError(f"the {name} index has {len(values)} points; a table needs at least 2")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise TableIndexError(f"the {name} index holds {value!r} {unit}, which is not a positive number")
    for earlier, later in zip(values, values[1:]):
        if not later > earlier:
            raise TableIndexError(f"the {name} index does not rise: {later:g} {unit} follows {earlier:g} {unit}")
    return tuple(float(value) for value in values)


@dataclass(frozen=True)
class Index:
    """Slew (ps) and load (fF) axes of the tables of one characterisation."""
    slews_ps: tuple
    loads_ff: tuple

    def __post_init__(self):
        object.__setattr__(self, "slews_ps", rising_axis("slew", self.slews_ps, "ps"))
        object.__setattr__(self, "loads_ff", rising_axis("load", self.loads_ff, "fF"))

    @property
    def points(self):
        return len(self.slews_ps) * len(self.loads_ff)

    def label(self):
        return f"{len(self.slews_ps)} slews by {len(self.loads_ff)} loads"


def split(points, parts):
    """Each interval of points cut into its number of geometric parts."""
    if len(parts) != len(points) - 1 or any(not isinstance(count, int) or count < 1 for count in parts):
        raise TableIndexError(f"{len(points) - 1} intervals need as many whole part counts, not {parts!r}")
    found = [points[0]]
    for low, high, count in zip(points, points[1:], parts):
        found += [round(low * (high / low) ** (step / count), 4) for step in range(1, count)] + [high]
    return tuple(found)


def library_index():
    """The index of every written library: the nine geometric points of each range, with the
    points added where the bound between points needs them."""
    return Index(split(geometric(*SLEW_RANGE_PS, INDEX_POINTS), SLEW_PARTS),
                 split(geometric(*LOAD_RANGE_FF, INDEX_POINTS), LOAD_PARTS))


# The nine-by-nine geometric index of the libraries before the midpoint study, kept as the
# cost benchmark's baseline
FIRST_INDEX = Index(tuple(geometric(*SLEW_RANGE_PS, 9)), tuple(geometric(*LOAD_RANGE_FF, 9)))


def slew_index_ps():
    return list(library_index().slews_ps)


def load_index_ff():
    return list(library_index().loads_ff)


# ---------------------------------------------------------------------------
# Deck points
# ---------------------------------------------------------------------------

@dataclass
class Run:
    """One transient of a point: the input source, the stop time and the measures."""
    source: str
    stop: str
    measures: list


@dataclass
class Point:
    row: int
    column: int
    slew_s: str
    load_f: str
    start: str
    step: str
    runs: list = field(default_factory=list)
    names: list = field(default_factory=list)


# ---------------------------------------------------------------------------
# Point timing
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    """Input edge time and stop of the two runs of a point (input rising, then falling)."""
    start: float
    first_stop: float
    step: float
    second_stop: float

    @property
    def stops(self):
        return (self.first_stop, self.second_stop)


@dataclass(frozen=True)
class Line:
    """A value against load, in ps and ps per fF."""
    intercept_ps: float
    slope_ps_per_ff: float

    def at(self, load_ff):
        return self.intercept_ps + self.slope_ps_per_ff * load_ff


@dataclass(frozen=True)
class Drive:
    """Output transition and delay against load at the smallest slew, for each output edge."""
    transition: dict
    delay: dict


class TimingError(Exception):
    pass


def uniform_timing(slew_s, load_f, ramp_share):
    """The first library's timing: 1 ps or ramp/1000, and a settle time fixed per fF."""
    ramp = slew_s / ramp_share
    settle = UNIFORM_SETTLE_BASE_S + UNIFORM_SETTLE_PER_FF_S * load_f * 1e15 + ramp
    stop = START_S + ramp + settle
    return Timing(START_S, stop, max(UNIFORM_MIN_STEP_S, ramp / UNIFORM_STEPS_PER_RAMP), stop)


def time_constant_ratio(thresholds):
    # slew thresholds span this many time constants of an exponential edge
    return math.log((1.0 - thresholds.slew_lower_rise) / (1.0 - thresholds.slew_upper_rise))


def expected_transition_s(drive, edge, slew_s, load_f):
    probe = drive.transition[edge].at(load_f * 1e15)
    if not probe > 0:
        raise TimingError(f"the drive line gives a {edge} transition of {probe:.4g} ps at "
                          f"{load_f * 1e15:g} fF, so no step can be set from it")
    return SLEW_SHARE * slew_s + probe * 1e-12


def run_window_s(drive, edge, slew_s, load_f, ramp_share, ratio, constants):
    time_constant = expected_transition_s(drive, edge, slew_s, load_f) / ratio
    delay = max(0.0, drive.delay[edge].at(load_f * 1e15) * 1e-12)
    return slew_s / ramp_share + delay + constants * time_constant


def rule_timing(slew_s, load_f, thresholds, drive, edges, factor=1.0,
                constants=SETTLE_CONSTANTS, step=None):
    """Step from the faster expected output edge; each run settles its own edge."""
    ratio = time_constant_ratio(thresholds)
    ramp_share = thresholds.ramp_share
    if step is None:
        fastest = min(expected_transition_s(drive, edge, slew_s, load_f) for edge in edges)
        step = factor * fastest / STEPS_PER_TRANSITION
    first, second = (run_window_s(drive, edge, slew_s, load_f, ramp_share, ratio, constants)
                     for edge in edges)
    return Timing(START_S, START_S + first, step, START_S + second)


def measured_steps(arc, measures, row, column, step, factor=1.0):
    """Faster measured output edge of a point (s) and the rule steps, before the step factor,
    that span it."""
    names = [f"s{edge[0]}_{row}_{column}" for edge in output_edges(arc)]
    missing = [name for name in names if name not in measures]
    if missing:
        raise TimingError(f"{arc.tag} point {row},{column}: transition {', '.join(missing)} is missing")
    values = [measures[name] for name in names]
    if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in values):
        raise TimingError(f"{arc.tag} point {row},{column}: transitions {values!r} are not all "
                          f"positive times")
    edge = min(values)
    return edge, edge / (step / factor)


def rerun_steps(arc, measures, spots, timing, factor=1.0):
    """The spots whose faster measured edge the rule spanned with fewer than RERUN_STEPS
    steps, each with the step of its rerun: that edge over RERUN_STEPS_PER_EDGE."""
    found = []
    for spot in spots:
        step = timing(spot.slew_ps * 1e-12, spot.load_ff * 1e-15).step
        edge, count = measured_steps(arc, measures, spot.row, spot.column, step, factor)
        if count < RERUN_STEPS:
            found.append((spot, factor * edge / RERUN_STEPS_PER_EDGE))
    return found


def reference_timing(slew_s, load_f, thresholds, drive, edges):
    return rule_timing(slew_s, load_f, thresholds, drive, edges,
                       constants=REFERENCE_SETTLE_CONSTANTS, step=REFERENCE_STEP_S)


def fit_line(first, second):
    (x1, y1), (x2, y2) = first, second
    if x1 == x2:
        raise TimingError("a line needs two different loads")
    slope = (y2 - y1) / (x2 - x1)
    return Line(y1 - slope * x1, slope)


def drive_from_probe(arc, measures):
    """Lines through the two probe loads; a transition that does not grow with load fails."""
    transition, delay = {}, {}
    for edge in output_edges(arc):
        tag = edge[0]
        points = []
        for column, load_ff in enumerate(PROBE_LOADS_FF):
            try:
                points.append((load_ff, measures[f"s{tag}_p_{column}"] * 1e12,
                               measures[f"d{tag}_p_{column}"] * 1e12))
            except KeyError as missing:
                raise TimingError(f"{arc.tag}: probe measure {missing} is missing") from None
        transition[edge] = fit_line(*[(load, slew) for load, slew, _ in points])
        delay[edge] = fit_line(*[(load, delay) for load, _, delay in points])
        if not transition[edge].slope_ps_per_ff > 0:
            raise TimingError(f"{arc.tag}: {edge} transition does not grow with load "
                              f"({points[0][1]:.4g} ps at {points[0][0]:g} fF, "
                              f"{points[1][1]:.4g} ps at {points[1][0]:g} fF)")
    return Drive(transition, delay)


def output_edges(arc):
    # input rises first, then falls
    if arc.sense == "negative_unate":
        return ("fall", "rise")
    return ("rise", "fall")


def point_measures(arc, row, column, vdd, thresholds, timing, charge=False):
    """Measure lines of each run of a point (input rising, then falling), and every name."""
    runs, names = [], []
    edges = zip((1, 2), ("rise", "fall"), output_edges(arc), timing.stops)
    for half, input_edge, output_edge, stop in edges:
        tag = output_edge[0]
        delay = f"d{tag}_{row}_{column}"
        slew = f"s{tag}_{row}_{column}"
        lines = [measures.delay(delay, "in", input_edge, "out", output_edge, thresholds, vdd),
                 measures.slew(slew, "out", output_edge, thresholds, vdd)]

        # output one step before the stop, which the last time point can miss by a rounding
        # error, and the last crossing of the final slew threshold
        settled = f"e{half}_{row}_{column}"
        final = f"x{half}_{row}_{column}"
        lines.append(f"{settled} find v(out) at={stop - timing.step:.12g}")
        lines.append(f"{final} when v(out)={measures.far_threshold(output_edge, thresholds) * vdd:.6g} "
                     f"{output_edge}=last")
        names += [delay, slew, settled, final]

        if charge:
            lines.append(f"q{input_edge} integ i(vin) from={timing.start:.12g} to={stop - timing.step:.12g}")
            names.append(f"q{input_edge}")
        runs.append(lines)
    return runs, names


def settle_faults(arc, measures, row, column, vdd, timing=None, ratio=None):
    """Output near its rail at the end of each run; given the timing, also 7 time constants
    of the measured edge between its last crossing and that end."""
    faults = []
    where = f"{arc.tag} point {row},{column}"
    ends = timing.stops if timing else (None, None)
    for half, edge, end in zip((1, 2), output_edges(arc), ends):
        tag = edge[0]
        names = [f"e{half}_{row}_{column}", f"x{half}_{row}_{column}", f"s{tag}_{row}_{column}"]
        missing = [name for name in names if name not in measures]
        if missing:
            raise TimingError(f"{where}: settle measure {', '.join(missing)} is missing")
        level, crossing, transition = (measures[name] for name in names)
        rail = vdd if edge == "rise" else 0.0
        residual = abs(level - rail)
        if not residual <= SETTLE_SHARE * vdd:
            faults.append(f"{where}: output {residual * 1000:.3g} mV from the {edge} rail at the end "
                          f"of its run (limit {SETTLE_SHARE * vdd * 1000:.3g} mV)")
        if timing is not None:
            needed = REFERENCE_CHECKED_CONSTANTS * transition / ratio
            if not end - crossing >= needed:
                faults.append(f"{where}: {(end - crossing) * 1e12:.1f} ps after the last {edge} crossing, "
                              f"less than {REFERENCE_CHECKED_CONSTANTS} time constants "
                              f"({needed * 1e12:.1f} ps)")
    return faults


def dut_nodes(kit, arc):
    nodes = []
    for port in kit.subckt_ports(arc.cell):
        if port == arc.pin:
            nodes.append("in")
        elif port == arc.output:
            nodes.append("out")
        elif port == "VDD":
            nodes.append("vdd")
        elif port == "VSS":
            nodes.append("vss")
        elif port in arc.side_dict:
            nodes.append(f"side_{port.lower()}")
        else:
            raise ValueError(f"{arc.cell}: port {port} has no node in the characterisation deck")
    return " ".join(nodes)


def ramp_source(vdd, ramp, start, input_edge, segments=RAMP_SEGMENTS):
    """One straight edge at start, cut into equal collinear segments, held before it at
    the level from which it starts."""
    low, high = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    pairs = [(0.0, low), (start, low)]
    for index in range(1, segments + 1):
        share = index / segments
        pairs.append((start + ramp * share, low + (high - low) * share))
    return " ".join(f"{time:.12g} {level:.6g}" for time, level in pairs)


def deck_point(arc, row, column, slew_s, load_f, timing, vdd, thresholds, charge=False):
    # Each edge runs in a transient of its own, from the operating point with the input at
    # its level before the edge. Run after an earlier edge, the internal node of a stack
    # still holds that edge's charge, and input-fall delays of stacked arcs came out up to
    # 15 % short. Times go out at full precision, because a breakpoint within rounding of a
    # time point of the settled output makes ngspice abort with 'timestep too small'.
    lines, names = point_measures(arc, row, column, vdd, thresholds, timing, charge)
    ramp = slew_s / thresholds.ramp_share
    runs = [Run(ramp_source(vdd, ramp, timing.start, edge), f"{stop:.12g}", run_lines)
            for edge, stop, run_lines in zip(("rise", "fall"), timing.stops, lines)]
    return Point(row, column, f"{slew_s:.6g}", f"{load_f:.6g}", f"{timing.start:.12g}",
                 f"{timing.step:.6g}", runs, names)


def render_deck(inputs, arc, rows, points, template="characterise.sp.j2"):
    return TEMPLATES.get_template(template).render(
        arc=arc, rows=rows, row=rows, points=points, model_lines=inputs.model_lines,
        option_line=inputs.configuration.option_line(), netlist=inputs.netlist, vdd=f"{inputs.vdd:g}",
        ramp_share=f"{inputs.thresholds.ramp_share:.6g}", ramp_segments=RAMP_SEGMENTS,
        dut_nodes=dut_nodes(inputs.kit, arc))


@dataclass(frozen=True)
class Spot:
    """One point of a deck: its labels in the measure names, its slew (ps) and load (fF)."""
    row: object
    column: object
    slew_ps: float
    load_ff: float


def grid_spots(index, rows):
    return [Spot(row, column, index.slews_ps[row], load_ff)
            for row in rows for column, load_ff in enumerate(index.loads_ff)]


def middle_of(index):
    """The grid point at which the pin charge is measured."""
    return (len(index.slews_ps) // 2, len(index.loads_ff) // 2)


def spot_points(inputs, arc, timing, spots, charge_at=None):
    points = []
    for spot in spots:
        slew_s, load_f = spot.slew_ps * 1e-12, spot.load_ff * 1e-15
        points.append(deck_point(arc, spot.row, spot.column, slew_s, load_f, timing(slew_s, load_f),
                                 inputs.vdd, inputs.thresholds, charge=(spot.row, spot.column) == charge_at))
    return points


def table_points(inputs, arc, timing, row, index=None):
    index = index or library_index()
    return spot_points(inputs, arc, timing, grid_spots(index, [row]), middle_of(index))


def arc_deck(inputs, arc, timing, rows=None, suffix="", index=None):
    """Every point of the rows given (all by default) in one deck, looped with alter."""
    index = index or library_index()
    rows = list(range(len(index.slews_ps))) if rows is None else sorted(rows)
    points = [point for row in rows for point in table_points(inputs, arc, timing, row, index)]
    text = render_deck(inputs, arc, " ".join(str(row) for row in rows), points)
    return Deck(f"char_{arc.tag}{suffix}", text, [name for point in points for name in point.names])


def reference_decks(inputs, arc, timing, rows, index):
    """The reference's points in decks of REFERENCE_POINTS_PER_DECK, to spread its long runs
    over the workers."""
    decks = []
    for row in rows:
        spots = grid_spots(index, [row])
        for start in range(0, len(spots), REFERENCE_POINTS_PER_DECK):
            points = spot_points(inputs, arc, timing, spots[start:start + REFERENCE_POINTS_PER_DECK],
                                 middle_of(index))
            text = render_deck(inputs, arc, f"{row}, loads {start} on", points)
            decks.append(Deck(f"char_{arc.tag}_reference_s{row}_{start}", text,
                              [name for point in points for name in point.names]))
    return decks


def spot_deck(inputs, arc, timing, spots, name):
    """Points off the grid, looped with alter like a table's; no pin charge is measured."""
    points = spot_points(inputs, arc, timing, spots)
    text = render_deck(inputs, arc, f"at {len(spots)} points off the grid", points)
    return Deck(name, text, [name for point in points for name in point.names])


def rerun_deck(inputs, arc, timing, reruns, name, charge_at=None):
    """Points run again in the rule's windows, each at the step given with it."""
    points = []
    for spot, step in reruns:
        slew_s, load_f = spot.slew_ps * 1e-12, spot.load_ff * 1e-15
        points.append(deck_point(arc, spot.row, spot.column, slew_s, load_f,
                                 replace(timing(slew_s, load_f), step=step), inputs.vdd, inputs.thresholds,
                                 charge=(spot.row, spot.column) == charge_at))
    text = render_deck(inputs, arc, f"rerun at {len(points)} points on their measured edges", points)
    return Deck(name, text, [name for point in points for name in point.names])


def uniform_decks(inputs, arc, rows=None, suffix="", index=None):
    """The first library's decks: one a slew row, looped with alterparam and reset."""
    index = index or library_index()
    timing = lambda slew_s, load_f: uniform_timing(slew_s, load_f, inputs.thresholds.ramp_share)
    decks = []
    for row in range(len(index.slews_ps)):
        if rows is not None and row not in rows:
            continue
        points = table_points(inputs, arc, timing, row, index)
        text = render_deck(inputs, arc, row, points, "characterise_uniform.sp.j2")
        decks.append(Deck(f"char_{arc.tag}_s{row}{suffix}", text,
                          [name for point in points for name in point.names]))
    return decks


def probe_deck(inputs, arc):
    """Two loads at the smallest slew, in a fixed window, for the drive lines of the arc."""
    slew_s = SLEW_RANGE_PS[0] * 1e-12
    ramp = slew_s / inputs.thresholds.ramp_share
    stop = START_S + ramp + PROBE_WINDOW_S
    timing = Timing(START_S, stop, PROBE_STEP_S, stop)
    points = [deck_point(arc, "p", column, slew_s, load_ff * 1e-15, timing, inputs.vdd, inputs.thresholds)
              for column, load_ff in enumerate(PROBE_LOADS_FF)]
    text = render_deck(inputs, arc, "probe", points)
    return Deck(f"probe_{arc.tag}", text, [name for point in points for name in point.names])


def read_probe(arc, measures, vdd):
    faults = []
    for column in range(len(PROBE_LOADS_FF)):
        faults += settle_faults(arc, measures, "p", column, vdd)
    if faults:
        raise TimingError("the drive probe window is too short: " + "; ".join(faults))
    return drive_from_probe(arc, measures)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

@dataclass
class ArcTables:
    arc: object
    slews_ps: list
    loads_ff: list
    delay: dict          # edge -> rows of ns
    transition: dict     # edge -> rows of ns


@dataclass
class CellTables:
    cell: str
    arcs: list
    capacitance: dict    # pin -> (rise pF, fall pF)
    reruns: int = 0      # points run again on their measured edge


def collect(arc, measures, vdd, index=None):
    """Tables and pin capacitance of one arc from the measures of all its points."""
    index = index or library_index()
    slews, loads = list(index.slews_ps), list(index.loads_ff)
    delay = {"rise": [], "fall": []}
    transition = {"rise": [], "fall": []}
    for row in range(len(slews)):
        for edge in ("rise", "fall"):
            tag = edge[0]
            delay[edge].append([measures[f"d{tag}_{row}_{column}"] * 1e9 for column in range(len(loads))])
            transition[edge].append([measures[f"s{tag}_{row}_{column}"] * 1e9 for column in range(len(loads))])
    if "qrise" not in measures or "qfall" not in measures:
        raise ValueError(f"{arc.tag}: no input charge was measured")
    charge = (measures["qrise"], measures["qfall"])
    for edge in ("rise", "fall"):
        for row in transition[edge]:
            if min(row) <= 0:
                raise ValueError(f"{arc.tag}: a {edge} transition is not positive")
    # the source sinks the charge that the rising pin takes
    rise_cap = -charge[0] / vdd * 1e12
    fall_cap = charge[1] / vdd * 1e12
    if rise_cap <= 0 or fall_cap <= 0:
        raise ValueError(f"{arc.tag}: input charge has the wrong sign ({charge})")
    return ArcTables(arc, slews, loads, delay, transition), (rise_cap, fall_cap)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

TIMINGS = ("rule", "reference", "uniform")


@dataclass
class Inputs:
    """Models, cells, supply and thresholds of one characterisation."""
    kit: object
    configuration: object
    thresholds: object
    model_lines: str
    netlist: str
    vdd: float

    @classmethod
    def of(cls, kit, configuration, model_lines=None, netlist=None, vdd=None):
        return cls(kit, configuration, kit.thresholds(configuration.shipped_lib),
                   model_lines or configuration.model_lines(kit), netlist or str(kit.cell_netlist),
                   configuration.vdd if vdd is None else vdd)


@dataclass
class ArcRun:
    arc: object
    drive: Drive
    measures: dict           # measure name -> value, every deck of the arc
    core_seconds: float
    points: int
    reruns: int = 0          # points run again on their measured edge


def probe_arcs(inputs, arcs, work_dir, executor=None, workers=None, progress=True):
    decks = [probe_deck(inputs, arc) for arc in arcs]
    results = run_decks(decks, work_dir, inputs.kit, workers=workers, executor=executor,
                        progress=progress, label="probe")
    drives = {arc.tag: read_probe(arc, results[f"probe_{arc.tag}"].measures, inputs.vdd) for arc in arcs}
    seconds = {arc.tag: results[f"probe_{arc.tag}"].core_seconds for arc in arcs}
    return drives, seconds


def timing_of(mode, inputs, arc, drive):
    edges = output_edges(arc)
    if mode == "rule":
        return lambda slew_s, load_f: rule_timing(slew_s, load_f, inputs.thresholds, drive, edges,
                                                  factor=inputs.configuration.step_factor)
    if mode == "reference":
        return lambda slew_s, load_f: reference_timing(slew_s, load_f, inputs.thresholds, drive, edges)
    raise TimingError(f"timing '{mode}' is not one of {', '.join(TIMINGS[:2])}")


def merged(results, names):
    measures = {}
    for name in names:
        for key, value in results[name].measures.items():
            if key in measures:
                raise TimingError(f"measure {key} comes from two decks")
            measures[key] = value
    return measures


SPOTS_PER_DECK             = 24
RERUNS_PER_DECK            = 8
REFERENCE_POINTS_PER_DECK  = 5


def run_arcs(inputs, arcs, work_dir, mode="rule", rows=None, drives=None, executor=None,
             workers=None, progress=True, index=None, spots=None):
    """Probe (unless drives are given, or the timing is the uniform one), then the decks of
    every arc in one pool, and the settle check of every point. The points are the rows
    given (all by default) of the index, or else the spots given, the same for every arc,
    in decks of SPOTS_PER_DECK."""
    if mode not in TIMINGS:
        raise TimingError(f"timing '{mode}' is not one of {', '.join(TIMINGS)}")
    index = index or library_index()
    if spots is not None and (mode == "uniform" or rows is not None):
        raise TimingError("points off the grid run with the rule or the reference timing, and take no rows")
    probe_seconds = {arc.tag: 0.0 for arc in arcs}
    if drives is None and mode != "uniform":
        drives, probe_seconds = probe_arcs(inputs, arcs, Path(work_dir) / "probe", executor,
                                           workers, progress)
    drives = drives or {}
    suffix = "" if mode == "rule" else f"_{mode}"
    selected = list(range(len(index.slews_ps))) if rows is None else sorted(rows)
    plan = {}
    for arc in arcs:
        if mode == "uniform":
            plan[arc.tag] = uniform_decks(inputs, arc, rows, suffix, index)
        elif spots is not None:
            timing = timing_of(mode, inputs, arc, drives[arc.tag])
            chunks = [spots[start:start + SPOTS_PER_DECK] for start in range(0, len(spots), SPOTS_PER_DECK)]
            plan[arc.tag] = [spot_deck(inputs, arc, timing, chunk, f"spots_{arc.tag}{suffix}_{number}")
                             for number, chunk in enumerate(chunks)]
        elif mode == "reference":
            timing = timing_of(mode, inputs, arc, drives[arc.tag])
            plan[arc.tag] = reference_decks(inputs, arc, timing, selected, index)
        else:
            timing = timing_of(mode, inputs, arc, drives[arc.tag])
            plan[arc.tag] = [arc_deck(inputs, arc, timing, selected, suffix, index)]
    decks = [deck for group in plan.values() for deck in group]
    results = run_decks(decks, Path(work_dir) / mode, inputs.kit, workers=workers, executor=executor,
                        progress=progress, label=mode)

    checked = spots if spots is not None else grid_spots(index, selected)
    measures = {arc.tag: merged(results, [deck.name for deck in plan[arc.tag]]) for arc in arcs}
    seconds = {arc.tag: probe_seconds[arc.tag] + sum(results[deck.name].core_seconds for deck in plan[arc.tag])
               for arc in arcs}
    reruns = {}
    if mode == "rule":
        reruns, rerun_seconds = rerun_points(inputs, arcs, work_dir, drives, checked, measures,
                                             None if spots is not None else middle_of(index),
                                             executor, workers, progress)
        for arc in arcs:
            seconds[arc.tag] += rerun_seconds[arc.tag]

    runs = []
    ratio = time_constant_ratio(inputs.thresholds)
    for arc in arcs:
        timing = timing_of(mode, inputs, arc, drives[arc.tag]) if mode == "reference" else None
        faults = []
        for spot in checked:
            given = timing(spot.slew_ps * 1e-12, spot.load_ff * 1e-15) if timing else None
            faults += settle_faults(arc, measures[arc.tag], spot.row, spot.column, inputs.vdd, given, ratio)
        if faults:
            raise TimingError(f"{len(faults)} points of {arc.tag} did not settle: " + "; ".join(faults[:4]))
        runs.append(ArcRun(arc, drives.get(arc.tag), measures[arc.tag], seconds[arc.tag], len(checked),
                           len(reruns.get(arc.tag, []))))
    return runs


def rerun_points(inputs, arcs, work_dir, drives, spots, measures, charge_at, executor, workers, progress):
    """Run again every point whose faster measured edge the rule stepped too coarsely, at a
    step from that edge, and put its measures in place of the first run's. A rerun edge
    that still spans fewer than RERUN_STEPS steps fails."""
    factor = inputs.configuration.step_factor
    reruns, plan = {}, {}
    for arc in arcs:
        timing = timing_of("rule", inputs, arc, drives[arc.tag])
        found = rerun_steps(arc, measures[arc.tag], spots, timing, factor)
        if found:
            reruns[arc.tag] = found
            chunks = [found[start:start + RERUNS_PER_DECK] for start in range(0, len(found), RERUNS_PER_DECK)]
            plan[arc.tag] = [rerun_deck(inputs, arc, timing, chunk, f"rerun_{arc.tag}_{number}", charge_at)
                             for number, chunk in enumerate(chunks)]
    seconds = {arc.tag: 0.0 for arc in arcs}
    if not plan:
        return reruns, seconds
    decks = [deck for group in plan.values() for deck in group]
    results = run_decks(decks, Path(work_dir) / "rerun", inputs.kit, workers=workers, executor=executor,
                        progress=progress, label="rerun")

    for arc in arcs:
        if arc.tag not in reruns:
            continue
        again = merged(results, [deck.name for deck in plan[arc.tag]])
        for spot, step in reruns[arc.tag]:
            edge, count = measured_steps(arc, again, spot.row, spot.column, step, factor)
            if count < RERUN_STEPS:
                raise TimingError(f"{arc.tag} point {spot.row},{spot.column}: the rerun edge of "
                                  f"{edge * 1e12:.4g} ps spans {count:.3g} steps of {step * 1e12:.4g} ps, "
                                  f"fewer than {RERUN_STEPS}")
        measures[arc.tag].update(again)
        seconds[arc.tag] = sum(results[deck.name].core_seconds for deck in plan[arc.tag])
    return reruns, seconds


def characterise(kit, configuration, cell_names, work_dir, model_lines=None, netlist=None,
                 vdd=None, executor=None, workers=None, progress=True, mode="rule", index=None):
    index = index or library_index()
    inputs = Inputs.of(kit, configuration, model_lines, netlist, vdd)
    arcs = [arc for name in cell_names for arc in cell_table.arcs(cell_table.cell_spec(name))]
    runs = run_arcs(inputs, arcs, work_dir, mode, executor=executor, workers=workers,
                    progress=progress, index=index)

    tables = {}
    for run in runs:
        arc_tables, capacitance = collect(run.arc, run.measures, inputs.vdd, index)
        entry = tables.setdefault(run.arc.cell, CellTables(run.arc.cell, [], {}))
        entry.arcs.append(arc_tables)
        entry.capacitance.setdefault(run.arc.pin, capacitance)
        entry.reruns += run.reruns
    return [tables[name] for name in cell_names], inputs.thresholds
