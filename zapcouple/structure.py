# ---------------------------------------------------------------------------
# structure.py : two-stage structure with a coupled aggressor
# ---------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import cells, measures
from .folders import input_text

TEMPLATES = measures.templates("templates")

# ---------------------------------------------------------------------------
# Structure table
# ---------------------------------------------------------------------------

AGGRESSOR_DRIVER = "sg13g2_buf_4"
AGGRESSOR_SINK = "sg13g2_inv_1"
SEGMENTS = 10
RECEIVER_LOAD_FF = 10.0
SINK_LOAD_FF = 10.0
START_PS = 100.0
QUIET_SETTLE_PS = 3000.0

# Window past the latest STA arrival, in slews of that point, and the share of the
# supply within which the far end and the output must have settled by its end.
SETTLE_SLEWS = 5.0
SETTLE_MARGIN_PS = 500.0
SETTLE_SHARE = 0.01
DECK_MEASURES = ("quiet_delay", "quiet_slew", "quiet_path", "quiet_half", "settle_far", "settle_out")


class GridError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    cell: str
    length_um: float
    fraction: float
    slew_ps: float
    edge: str

    @property
    def name(self):
        return (f"{self.cell}_L{self.length_um:g}_f{self.fraction:g}_s{self.slew_ps:g}_{self.edge}"
                .replace(".", "p"))

    @property
    def bench(self):
        return cells.bench(self.cell)

    @property
    def pin_edge(self):
        # victim net edge at the receiver pin
        if self.bench.sense == "negative":
            return "fall" if self.edge == "rise" else "rise"
        return self.edge

    @property
    def output_edge(self):
        if self.bench.sense == "negative":
            return self.edge
        return self.pin_edge


# ---------------------------------------------------------------------------
# Grid files
# ---------------------------------------------------------------------------

GRID_KEYS = {"cells", "lengths_um", "fractions", "slews_ps", "edges"}


def finite_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def placed_cells(cases):
    """Library cells that the structures of the cases place, in the order of the cell table."""
    needed = {case.cell for case in cases} | {AGGRESSOR_DRIVER, AGGRESSOR_SINK}
    return tuple(name for name in cells.LIBRARY_CELLS if name in needed)


def load_grid(path):
    path = Path(path)
    try:
        grid = tomllib.loads(input_text(path, "grid file", GridError))
    except tomllib.TOMLDecodeError as error:
        raise GridError(f"{path}: {error}") from None
    unknown = set(grid) - GRID_KEYS
    missing = GRID_KEYS - set(grid)
    if unknown or missing:
        raise GridError(f"{path}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
    for key in GRID_KEYS:
        if not isinstance(grid[key], list) or not grid[key]:
            raise GridError(f"{path}: {key} must be a list that is not empty")
    for cell in grid["cells"]:
        if cell not in cells.BENCH_CELLS:
            raise GridError(f"{path}: cell {cell} has no structure (built: {', '.join(cells.BENCH_CELLS)})")
    for edge in grid["edges"]:
        if edge not in ("rise", "fall"):
            raise GridError(f"{path}: edge '{edge}' is neither rise nor fall")
    for key in ("lengths_um", "slews_ps"):
        for value in grid[key]:
            if not finite_number(value) or value <= 0:
                raise GridError(f"{path}: {key} value {value!r} is not a positive number")
    for value in grid["fractions"]:
        if not finite_number(value) or not 0 < value <= 1:
            raise GridError(f"{path}: coupled fraction {value!r} is not in (0, 1]")

    # repeated values, compared as the case name writes them
    for key in sorted(GRID_KEYS):
        seen = {}
        for value in grid[key]:
            label = value if isinstance(value, str) else f"{value:g}"
            if label in seen:
                repeat = (f"repeats {value!r}" if seen[label] == value else
                          f"holds {seen[label]!r} and {value!r}, which give the same case names")
                raise GridError(f"{path}: {key} {repeat}, so those cases would run twice")
            seen[label] = value
    return [Case(cell, float(length), float(fraction), float(slew), edge)
            for cell in grid["cells"] for length in grid["lengths_um"]
            for fraction in grid["fractions"] for slew in grid["slews_ps"] for edge in grid["edges"]]


# ---------------------------------------------------------------------------
# Wire network
# ---------------------------------------------------------------------------

@dataclass
class Network:
    victim_ground: list      # fF at nodes 0..N
    aggressor_ground: list
    coupling: list           # fF between victim and aggressor node k
    resistance: float        # ohm per segment
    segments: int


def coupled_overlap(segment, segments, fraction):
    low, high = 0.5 - fraction / 2, 0.5 + fraction / 2
    start, end = segment / segments, (segment + 1) / segments
    return max(0.0, min(high, end) - max(low, start)) * segments


def network(case, wire, segments=SEGMENTS):
    length = case.length_um / segments
    victim = [0.0] * (segments + 1)
    aggressor = [0.0] * (segments + 1)
    coupling = [0.0] * (segments + 1)
    for segment in range(segments):
        ground = wire.ground_ff_per_um * length
        shared = wire.coupling_ff_per_um * length * coupled_overlap(segment, segments, case.fraction)
        # pi segment: half of each capacitor at either end
        for node in (segment, segment + 1):
            victim[node] += ground / 2
            aggressor[node] += ground / 2
            coupling[node] += shared / 2
    return Network(victim, aggressor, coupling, wire.resistance_ohm_per_um * length, segments)


# ---------------------------------------------------------------------------
# Netlist views
# ---------------------------------------------------------------------------

def instances(case):
    """Instance name -> (cell, {pin: net}) of the structure."""
    bench = case.bench
    driver = {bench.path_pin: "vin", bench.output: "victim"}
    receiver = {bench.path_pin: "victim", bench.output: "vout"}
    for pin, level in bench.side:
        driver[pin] = f"1'b{level}"
        receiver[pin] = f"1'b{level}"
    return {
        "driver": (case.cell, driver),
        "receiver": (case.cell, receiver),
        "aggressor": (AGGRESSOR_DRIVER, {"A": "ain", "X": "aggr"}),
        "sink": (AGGRESSOR_SINK, {"A": "aggr", "Y": "aout"}),
    }


def wire_ends(case):
    bench = case.bench
    return {
        "victim": (("driver", bench.output), ("receiver", bench.path_pin)),
        "aggr": (("aggressor", "X"), ("sink", "A")),
    }


def quiet_stop_ps(case, thresholds):
    return START_PS + case.slew_ps / thresholds.ramp_share + QUIET_SETTLE_PS


def whole_ps(stop):
    # A find at a window end such as 5047.14p fell outside the run that ended there, so
    # every window ends on a whole picosecond.
    return float(math.ceil(stop - 1e-9))


def window_stop_ps(case, thresholds, points):
    """End of the transient window from the STA arrivals and slews of the path.

    The shortest window stays that of a short wire, so a case that fits it keeps
    its figures, and a long wire gets time for its far end and output to settle.
    """
    if not points:
        raise ValueError(f"{case.name}: no path point to size the window from")
    latest = max(entry.arrival_ps + SETTLE_SLEWS * entry.slew_ps for entry in points)
    ramp = case.slew_ps / thresholds.ramp_share
    return whole_ps(max(quiet_stop_ps(case, thresholds), START_PS + ramp + latest + SETTLE_MARGIN_PS))


def write_verilog(case, path):
    text = TEMPLATES.get_template("structure.v.j2").render(instances=instances(case))
    Path(path).write_text(text)
    return path


def write_spef(case, wire, path, segments=SEGMENTS):
    net = network(case, wire, segments)
    ends = wire_ends(case)
    nets = []
    for name, ground in (("victim", net.victim_ground), ("aggr", net.aggressor_ground)):
        other = "aggr" if name == "victim" else "victim"
        (source, source_pin), (sink, sink_pin) = ends[name]
        nodes = [f"{source}:{source_pin}"] + [f"{name}:{k}" for k in range(1, segments)] \
            + [f"{sink}:{sink_pin}"]
        other_nodes = [f"{ends[other][0][0]}:{ends[other][0][1]}"] \
            + [f"{other}:{k}" for k in range(1, segments)] + [f"{ends[other][1][0]}:{ends[other][1][1]}"]
        couplings = [(nodes[k], other_nodes[k], net.coupling[k]) for k in range(segments + 1)
                     if net.coupling[k] > 0]
        total = sum(ground) + sum(value for _, _, value in couplings)
        nets.append({
            "name": name, "total": total,
            "driver": f"{source}:{source_pin}", "load": f"{sink}:{sink_pin}",
            "internal": nodes[1:-1],
            "ground": list(zip(nodes, ground)),
            "coupling": couplings,
            "resistors": [(nodes[k], nodes[k + 1], net.resistance) for k in range(segments)],
        })
    text = TEMPLATES.get_template("structure.spef.j2").render(nets=nets, design=case.name)
    Path(path).write_text(text)
    return path


def write_sdc(case, path, input_slew_ps=None):
    slew = case.slew_ps if input_slew_ps is None else input_slew_ps
    text = TEMPLATES.get_template("structure.sdc.j2").render(
        slew_ns=slew / 1000, aggressor_slew_ns=case.slew_ps / 1000,
        load_pf=RECEIVER_LOAD_FF / 1000, sink_load_pf=SINK_LOAD_FF / 1000)
    Path(path).write_text(text)
    return path


# ---------------------------------------------------------------------------
# SPICE deck
# ---------------------------------------------------------------------------

def node_name(net, k):
    return f"{net}_{k}"


def deck_instances(kit, case):
    """Instance lines of the deck: name, cell and node list in subckt port order."""
    lines = []
    ends = wire_ends(case)
    for instance, (cell, pins) in instances(case).items():
        nodes = []
        for port in kit.subckt_ports(cell):
            if port == "VDD":
                nodes.append("vdd")
            elif port == "VSS":
                nodes.append("vss")
            elif port not in pins:
                raise ValueError(f"{cell}: port {port} is not connected in the structure")
            else:
                net = pins[port]
                if net.startswith("1'b"):
                    nodes.append("vdd" if net.endswith("1") else "vss")
                elif net in ends:
                    source, sink = ends[net]
                    nodes.append(node_name(net, 0) if (instance, port) == source else node_name(net, SEGMENTS))
                else:
                    nodes.append(net)
        lines.append((f"x{instance}", cell, nodes))
    return lines


def settle_limit_v(vdd):
    return SETTLE_SHARE * vdd


# ---------------------------------------------------------------------------
# Step rule
# ---------------------------------------------------------------------------

# The fastest transition of a case is the least of its input slew and the STA
# slews at the receiver pin and the output. The ceiling is held at 6 ps because the
# pin slew of a 100 um wire at a 200 ps input used half its allowance at 8 ps. The
# floor is the 1 ps at which every case ran before, so no case costs more than that.
STEPS_PER_TRANSITION = 8.0
STEP_FLOOR_PS        = 1.0
STEP_CEILING_PS      = 6.0


def step_ps(case, points, factor=1.0):
    """Maximum step of a case from its fastest transition, times the configuration's factor."""
    transitions = [case.slew_ps] + [entry.slew_ps for entry in points]
    if not points or not all(finite_number(value) and value > 0 for value in transitions):
        raise ValueError(f"{case.name}: transitions {transitions} cannot size the step")
    if not finite_number(factor) or factor <= 0:
        raise ValueError(f"{case.name}: step factor {factor!r} is not a positive number")
    rule = min(max(min(transitions) / STEPS_PER_TRANSITION, STEP_FLOOR_PS), STEP_CEILING_PS)
    return rule * factor


# ---------------------------------------------------------------------------
# Looped decks
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class DeckRun:
    """One case of a deck, with its index in the run, its maximum step and its window end."""
    index: int
    case: Case
    step_ps: float
    stop_ps: float


def deck_parameters(case, wire, thresholds, vdd, segments=SEGMENTS):
    """Wire, coupling, source level and ramp values of a case, as the deck states them.

    The aggressor input is held low, which is the quiet run.
    """
    net = network(case, wire, segments)
    rise = case.edge == "rise"
    values = {"rseg": f"{net.resistance:.6g}"}
    for prefix, column in (("cv", net.victim_ground), ("ca", net.aggressor_ground), ("cc", net.coupling)):
        values.update({f"{prefix}{k}": f"{value:.6g}f" for k, value in enumerate(column)})
    values["vfrom"] = f"{0.0 if rise else vdd:g}"
    values["vto"] = f"{vdd if rise else 0.0:g}"
    values["tstart"] = f"{START_PS:.6g}p"
    values["tend"] = f"{START_PS + case.slew_ps / thresholds.ramp_share:.6g}p"
    values.update(afrom="0", ato="0", astart=values["tstart"], aend=values["tend"])
    return values


def aggressor_levels(case, direction, vdd):
    """Aggressor input levels (from, to) of a sweep.

    The aggressor driver is a buffer, so its net follows its input. A same-direction
    aggressor moves with the victim net at the receiver pin, an opposite one against it.
    """
    if direction not in ("same", "opposite"):
        raise ValueError(f"aggressor direction '{direction}' is neither same nor opposite")
    rises = case.pin_edge == "rise"
    if direction == "opposite":
        rises = not rises
    return (0.0, vdd) if rises else (vdd, 0.0)


def held_levels(case, held, vdd):
    """Victim input level and aggressor input levels (from, to) of a glitch run.

    A victim held low sees the aggressor rise, and one held high sees it fall.
    """
    if held not in ("low", "high"):
        raise ValueError(f"held state '{held}' is neither low nor high")
    victim_high = held == "high"
    input_high = victim_high if case.bench.sense == "positive" else not victim_high
    aggressor = (vdd, 0.0) if victim_high else (0.0, vdd)
    return (vdd if input_high else 0.0), aggressor


def parameter_groups(values):
    # one .param line a quantity, the nodes of a wire together
    groups = {}
    for name, value in values.items():
        groups.setdefault(name.rstrip("0123456789"), []).append(f"{name}={value}")
    return list(groups.values())


def deck_measures(run, thresholds, vdd, segments=SEGMENTS):
    """Measure lines of one case, their names tagged with its index."""
    case, tag = run.case, f"_{run.index}"
    far = node_name("victim", segments)
    stop = f"{run.stop_ps:.6g}p"
    lines = [
        measures.delay(f"quiet_delay{tag}", "vin", case.edge, far, case.pin_edge, thresholds, vdd),
        measures.slew(f"quiet_slew{tag}", far, case.pin_edge, thresholds, vdd),
        measures.delay(f"quiet_path{tag}", "vin", case.edge, "vout", case.output_edge, thresholds, vdd),
        measures.half_edge(f"quiet_half{tag}", far, case.pin_edge, thresholds, vdd),
        f"settle_far{tag} find v({far}) at={stop}",
        f"settle_out{tag} find v(vout) at={stop}",
    ]
    return lines, [name + tag for name in DECK_MEASURES]


def deck_text(kit, runs, wire, thresholds, model_lines, option_line, netlist, vdd, segments=SEGMENTS):
    """Deck of one or more cases of a cell.

    The netlist holds the values of the first case as .param lines. Each later case
    restates every value with alterparam and resets before its own tran, so a deck
    of one case is the single-case deck of that case.
    """
    if not runs:
        raise ValueError("a deck needs at least one case")
    cell_names = {run.case.cell for run in runs}
    if len(cell_names) != 1:
        raise ValueError(f"one deck holds one cell, not {', '.join(sorted(cell_names))}")
    indices = [run.index for run in runs]
    if len(set(indices)) != len(indices):
        raise ValueError(f"case indices {indices} repeat within a deck")

    blocks = []
    names = []
    for run in runs:
        ramp_end = START_PS + run.case.slew_ps / thresholds.ramp_share
        if run.stop_ps <= ramp_end:
            raise ValueError(f"{run.case.name}: window of {run.stop_ps:g} ps ends before the input ramp does")
        if not finite_number(run.step_ps) or run.step_ps <= 0:
            raise ValueError(f"{run.case.name}: step {run.step_ps!r} ps is not a positive number")
        lines, tagged = deck_measures(run, thresholds, vdd, segments)
        blocks.append({
            "index": run.index, "name": run.case.name,
            "parameters": deck_parameters(run.case, wire, thresholds, vdd, segments),
            "step": f"{run.step_ps:.6g}p", "stop": f"{run.stop_ps:.6g}p", "measures": lines,
        })
        names += tagged

    first = runs[0].case
    text = render_deck(kit, first, blocks[0]["parameters"], runs[0].index, blocks, model_lines,
                       option_line, netlist, vdd, segments,
                       first.name if len(runs) == 1 else f"{first.cell}, {len(runs)} cases")
    return text, names


def render_deck(kit, case, parameters, index, blocks, model_lines, option_line, netlist, vdd, segments,
                title):
    return TEMPLATES.get_template("structure.sp.j2").render(
        title=title, model_lines=model_lines, option_line=option_line, netlist=netlist, vdd=f"{vdd:g}",
        instances=deck_instances(kit, case), segments=segments,
        parameters=parameter_groups(parameters), first_index=index,
        receiver_load_ff=RECEIVER_LOAD_FF, sink_load_ff=SINK_LOAD_FF, blocks=blocks)


def session_deck(kit, case, wire, thresholds, model_lines, option_line, netlist, vdd, segments=SEGMENTS):
    """Netlist of one case with no analysis, for a session that sends its runs one by one."""
    parameters = deck_parameters(case, wire, thresholds, vdd, segments)
    return render_deck(kit, case, parameters, 0, [], model_lines, option_line, netlist, vdd, segments,
                       f"{case.name}, crosstalk session")


def write_deck(kit, case, wire, thresholds, path, model_lines, option_line, netlist, vdd,
               step_ps=1.0, stop_ps=None, index=0, segments=SEGMENTS):
    """Single-case deck of a case, as it stands in a looped deck."""
    stop = quiet_stop_ps(case, thresholds) if stop_ps is None else stop_ps
    run = DeckRun(index, case, step_ps, stop)
    text, names = deck_text(kit, [run], wire, thresholds, model_lines, option_line, netlist, vdd, segments)
    Path(path).write_text(text)
    return text, names


def run_measures(run, measures):
    """Measures of one case of a deck, under their plain names."""
    values = {}
    for name in DECK_MEASURES:
        tagged = f"{name}_{run.index}"
        if tagged not in measures:
            raise KeyError(f"{run.case.name}: {tagged} was not measured")
        values[name] = measures[tagged]
    return values


def settle_faults(case, values, vdd, far=None):
    """Far end and output must sit within the settle limit of their final rail at the window's end.

    far names the far-end node in the messages, for a deck that is not the bench's own.
    """
    faults = []
    limit = settle_limit_v(vdd)
    for name, node, edge in (("settle_far", far or node_name("victim", SEGMENTS), case.pin_edge),
                             ("settle_out", "vout", case.output_edge)):
        if name not in values:
            raise KeyError(f"{case.name}: {name} was not measured")
        rail = vdd if edge == "rise" else 0.0
        if not abs(values[name] - rail) <= limit:
            faults.append(f"{node} is at {values[name]:.4g} V at the end of the window, "
                          f"more than {limit * 1000:.3g} mV from {rail:g} V")
    return faults
