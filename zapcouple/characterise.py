# ---------------------------------------------------------------------------
# characterise.py : NLDM tables from looped ngspice decks
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

from . import cells as cell_table
from . import measures
from .runner import Deck, run_decks

TEMPLATES = measures.templates("templates")

# ---------------------------------------------------------------------------
# Index grids
# ---------------------------------------------------------------------------

SLEW_RANGE_PS = (10.0, 5000.0)
LOAD_RANGE_FF = (0.5, 300.0)
INDEX_POINTS = 9
# Points added where the bound between grid points needs them (none so far).
EXTRA_SLEWS_PS = ()
EXTRA_LOADS_FF = ()

START_S = 50e-12
SETTLE_BASE_S = 300e-12
SETTLE_PER_FF_S = 40e-12
MIN_STEP_S = 1e-12
STEPS_PER_RAMP = 1000


def geometric(low, high, count):
    ratio = (high / low) ** (1.0 / (count - 1))
    return [round(low * ratio ** index, 4) for index in range(count)]


def slew_index_ps():
    return sorted(set(geometric(*SLEW_RANGE_PS, INDEX_POINTS)) | set(EXTRA_SLEWS_PS))


def load_index_ff():
    return sorted(set(geometric(*LOAD_RANGE_FF, INDEX_POINTS)) | set(EXTRA_LOADS_FF))


# ---------------------------------------------------------------------------
# Deck points
# ---------------------------------------------------------------------------

@dataclass
class Point:
    row: int
    column: int
    slew_s: float
    load_f: float
    t1: float
    t2: float
    step: float
    stop: float
    measures: list = field(default_factory=list)
    names: list = field(default_factory=list)


def max_step(slew_s, ramp_share):
    return max(MIN_STEP_S, slew_s / ramp_share / STEPS_PER_RAMP)


def point_timing(slew_s, load_f, ramp_share):
    ramp = slew_s / ramp_share
    settle = SETTLE_BASE_S + SETTLE_PER_FF_S * load_f * 1e15 + ramp
    t1 = START_S
    t2 = t1 + ramp + settle
    stop = t2 + ramp + settle
    return t1, t2, max_step(slew_s, ramp_share), stop


def output_edges(arc):
    # input rises first, then falls
    if arc.sense == "negative_unate":
        return ("fall", "rise")
    return ("rise", "fall")


def point_measures(arc, row, column, vdd, thresholds, charge_window=None):
    lines, names = [], []
    for input_edge, output_edge in zip(("rise", "fall"), output_edges(arc)):
        tag = output_edge[0]
        delay = f"d{tag}_{row}_{column}"
        slew = f"s{tag}_{row}_{column}"
        lines.append(measures.delay(delay, "in", input_edge, "out", output_edge, thresholds, vdd))
        lines.append(measures.slew(slew, "out", output_edge, thresholds, vdd))
        names += [delay, slew]
    if charge_window:
        t1, t2, stop = charge_window
        lines.append(f"qrise integ i(vin) from={t1:.6g} to={t2:.6g}")
        lines.append(f"qfall integ i(vin) from={t2:.6g} to={stop:.6g}")
        names += ["qrise", "qfall"]
    return lines, names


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


def arc_decks(kit, arc, configuration, thresholds, model_lines, netlist, vdd):
    slews = slew_index_ps()
    loads = load_index_ff()
    middle = (len(slews) // 2, len(loads) // 2)
    decks = []
    for row, slew_ps in enumerate(slews):
        points = []
        for column, load_ff in enumerate(loads):
            slew_s, load_f = slew_ps * 1e-12, load_ff * 1e-15
            t1, t2, step, stop = point_timing(slew_s, load_f, thresholds.ramp_share)
            window = (t1, t2, stop) if (row, column) == middle else None
            measures, names = point_measures(arc, row, column, vdd, thresholds, window)
            points.append(Point(row, column, f"{slew_s:.6g}", f"{load_f:.6g}",
                                f"{t1:.6g}", f"{t2:.6g}", f"{step:.4g}", f"{stop:.6g}",
                                measures, names))
        text = TEMPLATES.get_template("characterise.sp.j2").render(
            arc=arc, row=row, points=points, model_lines=model_lines,
            option_line=configuration.option_line(), netlist=netlist, vdd=f"{vdd:g}",
            ramp_share=f"{thresholds.ramp_share:.6g}", dut_nodes=dut_nodes(kit, arc))
        names = [name for point in points for name in point.names]
        decks.append(Deck(f"char_{arc.tag}_s{row}", text, names))
    return decks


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


def collect(arc, results, vdd):
    slews, loads = slew_index_ps(), load_index_ff()
    delay = {"rise": [], "fall": []}
    transition = {"rise": [], "fall": []}
    charge = None
    for row in range(len(slews)):
        measures = results[f"char_{arc.tag}_s{row}"].measures
        for edge in ("rise", "fall"):
            tag = edge[0]
            delay[edge].append([measures[f"d{tag}_{row}_{column}"] * 1e9 for column in range(len(loads))])
            transition[edge].append([measures[f"s{tag}_{row}_{column}"] * 1e9 for column in range(len(loads))])
        if "qrise" in measures:
            charge = (measures["qrise"], measures["qfall"])
    if charge is None:
        raise ValueError(f"{arc.tag}: no input charge was measured")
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


def characterise(kit, configuration, cell_names, work_dir, model_lines=None, netlist=None,
                 vdd=None, executor=None, workers=None, progress=True):
    thresholds = kit.thresholds(configuration.shipped_lib)
    model_lines = model_lines or configuration.model_lines(kit)
    netlist = netlist or str(kit.cell_netlist)
    vdd = configuration.vdd if vdd is None else vdd

    plan = []
    decks = []
    for name in cell_names:
        spec = cell_table.cell_spec(name)
        for arc in cell_table.arcs(spec):
            plan.append(arc)
            decks += arc_decks(kit, arc, configuration, thresholds, model_lines, netlist, vdd)

    results = run_decks(decks, work_dir, kit, workers=workers, executor=executor,
                        progress=progress, label="characterise")

    tables = {}
    for arc in plan:
        arc_tables, capacitance = collect(arc, results, vdd)
        entry = tables.setdefault(arc.cell, CellTables(arc.cell, [], {}))
        entry.arcs.append(arc_tables)
        entry.capacitance.setdefault(arc.pin, capacitance)
    return [tables[name] for name in cell_names], thresholds
