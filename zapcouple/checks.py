# ---------------------------------------------------------------------------
# checks.py : independent checks of the bench at one point
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

from . import annotate, bench, crosstalk, hand, measures, structure
from .runner import Deck, run_decks
from .spef import read_spef
from .sta import run_sta
from .verdicts import CheckError, Outcome, within

TEMPLATES = measures.templates("sta")

# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

PATH_SPICE_PCT = 2.0
PATH_SPICE_PS = 1.0
PATH_SPICE_MEASURES = ("quiet_delay", "quiet_slew", "settle_far", "settle_out")
SPEF_TOTAL_PCT = 0.1


# ---------------------------------------------------------------------------
# SPEF totals
# ---------------------------------------------------------------------------

def spef_totals(case, wire, spef_path):
    nets = read_spef(spef_path)
    expected = {
        "ground": wire.ground_ff_per_um * case.length_um,
        "coupling": wire.coupling_ff_per_um * case.length_um * case.fraction,
        "resistance": wire.resistance_ohm_per_um * case.length_um,
    }
    faults = []
    for name in ("victim", "aggr"):
        if name not in nets:
            faults.append(f"net {name} is missing")
            continue
        for quantity, value in expected.items():
            found = nets[name][quantity]
            if not within(found, value, SPEF_TOTAL_PCT):
                faults.append(f"{name} {quantity} {found:.4f} against {value:.4f}")
        stated = nets[name]["ground"] + nets[name]["coupling"]
        if not within(nets[name]["stated"], stated, SPEF_TOTAL_PCT):
            faults.append(f"{name} stated total {nets[name]['stated']:.4f} against {stated:.4f}")
    detail = "; ".join(faults) if faults else (
        f"victim {nets['victim']['ground']:.3f} fF ground, {nets['victim']['coupling']:.3f} fF coupling, "
        f"{nets['victim']['resistance']:.2f} ohm, within {SPEF_TOTAL_PCT} %")
    return Outcome("spef_totals", not faults, detail)


# ---------------------------------------------------------------------------
# Deck connections
# ---------------------------------------------------------------------------

DECK_LOAD_PCT = 0.1


def read_verilog_pins(path):
    """(instance, pin) -> net of a flat structural netlist."""
    text = Path(path).read_text()
    pins = {}
    found = False
    for match in re.finditer(r"^\s*(\w+)\s+(\w+)\s*\(([^;]*)\)\s*;", text, re.MULTILINE):
        cell, instance, body = match.groups()
        if cell in ("module", "input", "output", "wire"):
            continue
        found = True
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^)\s]+)\s*\)", body):
            pins[(instance, pin)] = net
    if not found:
        raise CheckError(f"{path}: no instance was found")
    return pins


def read_verilog_cells(path):
    return {instance: cell for cell, instance in
            re.findall(r"^\s*(\w+)\s+(\w+)\s*\([^;]*\)\s*;", Path(path).read_text(), re.MULTILINE)
            if cell not in ("module", "input", "output", "wire")}


def read_deck_cells(path):
    return {fields[0][1:]: fields[-1] for _, fields in deck_lines(path) if fields[0].lower().startswith("x")}


def read_spef_pins(path):
    """(instance, pin) -> (net, position on the resistor ladder from the driver)."""
    nets = {}
    current = None
    section = None
    for line in Path(path).read_text().splitlines():
        text = line.split("//")[0].strip()
        if text.startswith("*D_NET"):
            current = text.split()[1]
            nets[current] = {"pins": {}, "resistors": []}
        elif text in ("*CONN", "*CAP", "*RES", "*END"):
            section = text
        elif current and section == "*CONN" and text.startswith("*I"):
            fields = text.split()
            if len(fields) < 3:
                raise CheckError(f"{path}: unreadable *CONN line '{text}'")
            nets[current]["pins"][fields[1]] = fields[2]
        elif current and section == "*RES" and text:
            fields = text.split()
            if len(fields) != 4:
                raise CheckError(f"{path}: unreadable *RES line '{text}'")
            nets[current]["resistors"].append((fields[1], fields[2]))
    pins = {}
    for net, data in nets.items():
        drivers = [pin for pin, direction in data["pins"].items() if direction == "O"]
        if len(drivers) != 1:
            raise CheckError(f"SPEF net {net} has {len(drivers)} drivers")
        order = _ladder_order(data["resistors"], drivers[0], net)
        for pin in data["pins"]:
            if pin not in order:
                raise CheckError(f"SPEF net {net}: pin {pin} is not on its resistor ladder")
            instance, name = pin.split(":")
            pins[(instance, name)] = (net, order[pin])
    return pins


def _ladder_order(resistors, start, net):
    neighbours = {}
    for first, second in resistors:
        neighbours.setdefault(first, []).append(second)
        neighbours.setdefault(second, []).append(first)
    if start not in neighbours or any(len(linked) > 2 for linked in neighbours.values()):
        raise CheckError(f"SPEF net {net}: the resistors do not form one ladder from {start}")
    order, previous, node = {}, None, start
    while node is not None:
        order[node] = len(order)
        following = [other for other in neighbours[node] if other != previous]
        previous, node = node, (following[0] if following else None)
    if len(order) != len(neighbours):
        raise CheckError(f"SPEF net {net}: the resistors do not form one ladder from {start}")
    return order


def read_deck_instances(path, kit):
    """(instance, pin) -> deck node from the x lines of a deck, by the kit's port order."""
    pins = {}
    for number, fields in deck_lines(path):
        if not fields[0].lower().startswith("x"):
            continue
        instance, cell, nodes = fields[0][1:], fields[-1], fields[1:-1]
        ports = kit.subckt_ports(cell)
        if len(ports) != len(nodes):
            raise CheckError(f"{path}:{number}: instance {fields[0]} has {len(nodes)} nodes for {len(ports)} ports")
        for port, node in zip(ports, nodes):
            if "=" in node or node.startswith(("{", "'")):
                raise CheckError(f"{path}:{number}: instance {fields[0]} has an unreadable node '{node}'")
            pins[(instance, port)] = node
    if not pins:
        raise CheckError(f"{path}: no instance line")
    return pins


def read_verilog_outputs(path):
    ports = []
    for names in re.findall(r"^\s*output\s+([^;]*);", Path(path).read_text(), re.MULTILINE):
        for name in names.split(","):
            if not re.fullmatch(r"\w+", name.strip()):
                raise CheckError(f"{path}: unreadable output port '{name.strip()}'")
            ports.append(name.strip())
    if not ports:
        raise CheckError(f"{path}: no output port")
    return ports


def read_sdc_loads(path):
    """Port -> set_load value (pF) of an SDC file."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"SDC {path} does not exist")
    loads = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not re.match(r"set_load\b", text):
            continue
        match = re.fullmatch(r"set_load\s+(\S+)\s+\[get_ports\s+\{?(\w+)\}?\s*\]", text)
        try:
            value = float(match.group(1)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CheckError(f"{path}:{number}: unreadable set_load line '{text}'")
        if match.group(2) in loads:
            raise CheckError(f"{path}:{number}: port {match.group(2)} has a second set_load")
        loads[match.group(2)] = value
    if not loads:
        raise CheckError(f"{path}: no set_load line")
    return loads


CAPACITOR_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fp])f?", re.IGNORECASE)
SCALE_FF = {"f": 1.0, "p": 1000.0}
PARAMETER = re.compile(r"\s*(\w+)\s*=\s*([^\s=]+)")
REFERENCE = re.compile(r"\{(\w+)\}|'(\w+)'")


def deck_lines(path):
    """(line number, fields) of the top-level lines of a deck, past its title."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"deck {path} does not exist")
    block = None
    lines = []
    # the first line of a deck is its title
    for number, line in enumerate(path.read_text().splitlines()[1:], 2):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            raise CheckError(f"{path}:{number}: continuation lines are not read here")
        keyword = fields[0].lower()
        if keyword in (".control", ".subckt"):
            block = keyword
        elif keyword in (".endc", ".ends"):
            block = None
        elif not block:
            lines.append((number, fields))
    return lines


def read_deck_parameters(path):
    """Name -> value text of the .param lines of a deck."""
    values = {}
    for number, fields in deck_lines(path):
        if fields[0].lower() != ".param":
            continue
        text = " ".join(fields[1:]).lower()
        found = PARAMETER.findall(text)
        if not found or "".join(PARAMETER.sub("", text).split()):
            raise CheckError(f"{path}:{number}: unreadable .param line '{' '.join(fields)}'")
        for name, value in found:
            if name in values:
                raise CheckError(f"{path}:{number}: parameter {name} is set twice")
            values[name] = value
    return values


def deck_value(text, parameters, path, number):
    """A value field, or the .param that it names."""
    named = REFERENCE.fullmatch(text)
    if not named:
        return text
    name = named.group(1) or named.group(2)
    if name not in parameters:
        raise CheckError(f"{path}:{number}: unknown parameter '{name}'")
    return parameters[name]


def read_deck_ground_caps(path):
    """Node -> total capacitance to ground (fF) of the top-level capacitors of a deck."""
    parameters = read_deck_parameters(path)
    totals = {}
    for number, line in deck_lines(path):
        fields = [field.lower() for field in line]
        if not fields[0].startswith("c"):
            continue
        if len(fields) != 4:
            raise CheckError(f"{path}:{number}: unreadable capacitor line '{' '.join(fields)}'")
        if "0" not in fields[1:3]:
            continue
        text = deck_value(fields[3], parameters, path, number)
        value = CAPACITOR_VALUE.fullmatch(text)
        if not value:
            raise CheckError(f"{path}:{number}: unreadable capacitor value '{text}'")
        node = fields[2] if fields[1] == "0" else fields[1]
        totals[node] = totals.get(node, 0.0) + float(value.group(1)) * SCALE_FF[value.group(2)]
    return totals


def deck_connections(kit, case, deck_path, verilog_path, spef_path, sdc_path):
    verilog = read_verilog_pins(verilog_path)
    spef = read_spef_pins(spef_path)
    deck = read_deck_instances(deck_path, kit)
    faults = []
    for (instance, pin), net in sorted(verilog.items()):
        node = deck.get((instance, pin))
        if node is None:
            faults.append(f"{instance}/{pin} is not in the deck")
            continue
        if net.startswith("1'b"):
            wanted = "vdd" if net.endswith("1") else "vss"
        elif (instance, pin) in spef:
            spef_net, position = spef[(instance, pin)]
            if spef_net != net:
                faults.append(f"{instance}/{pin} is on {spef_net} in the SPEF and {net} in the Verilog")
            wanted = structure.node_name(net, position)
        else:
            wanted = net
        if node != wanted:
            faults.append(f"{instance}/{pin} is on {node} in the deck, {wanted} by the Verilog and SPEF")
    for (instance, pin), node in sorted(deck.items()):
        supply = {"VDD": "vdd", "VSS": "vss"}.get(pin)
        if supply and node != supply:
            faults.append(f"{instance}/{pin} is on {node} in the deck, not {supply}")
        elif not supply and (instance, pin) not in verilog:
            faults.append(f"{instance}/{pin} is in the deck only")
    deck_cells = read_deck_cells(deck_path)
    for instance, cell in sorted(read_verilog_cells(verilog_path).items()):
        if deck_cells.get(instance) != cell:
            faults.append(f"{instance} is {deck_cells.get(instance)} in the deck and {cell} in the Verilog")

    # port loads
    sdc = read_sdc_loads(sdc_path)
    ground = read_deck_ground_caps(deck_path)
    ports = sorted(set(read_verilog_outputs(verilog_path)) | set(sdc))
    for port in ports:
        if port not in sdc:
            faults.append(f"{port} has no set_load in the SDC")
            continue
        wanted, found = sdc[port] * 1000, ground.get(port.lower(), 0.0)
        if not within(found, wanted, DECK_LOAD_PCT):
            faults.append(f"{port} carries {found:g} fF in the deck, {wanted:g} fF by the SDC")
    detail = "; ".join(faults) if faults else (
        f"{len(verilog)} pins agree, {len(ports)} port loads within {DECK_LOAD_PCT} %")
    return Outcome("deck_connections", not faults, detail)


# ---------------------------------------------------------------------------
# write_path_spice against the bench deck
# ---------------------------------------------------------------------------

def lib_subckt_file(kit, cells, path):
    # OpenSTA's write_path_spice takes the last token of the line after each x line as a cell
    # to include, so a comment naming the cell follows every x line to keep it from reading m=1.
    lines = []
    for cell in cells:
        for line in kit.subckt(cell).splitlines():
            lines.append(line)
            if line[:1].lower() == "x":
                lines.append(f"* {cell}")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def path_spice_deck(text, lines, step_ps, stop_ps, end_load_ff):
    """The deck that OpenSTA wrote, with its node names made plain and our control block."""
    out = []
    for line in text.splitlines():
        if re.match(r"\s*\.(tran|print|end)\s*$|\s*\.(tran|print)\s", line, re.IGNORECASE):
            continue
        if not line.lower().startswith(".include"):
            line = re.sub(r"[/:]", "_", line)
        out.append(line)
    # write_path_spice leaves out the set_load of the end port, which moves the receiver pin
    # slew by 6 % on a 100 um wire, so the SDC load is placed at vout here.
    out.append(f"cendload vout 0 {end_load_ff:g}f")
    out += [".control", "set num_threads=1", f"tran {step_ps:.6g}p {stop_ps:.6g}p"]
    out += [f"meas tran {line}" for line in lines]
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def path_spice(setup, case, bench_figures, stop_ps, step_ps):
    folder = setup.work_dir / "path_spice" / case.name
    folder.mkdir(parents=True, exist_ok=True)
    structure.write_verilog(case, folder / "structure.v")
    structure.write_spef(case, setup.wire, folder / "structure.spef")
    structure.write_sdc(case, folder / "structure.sdc")
    (folder / "models.inc").write_text(setup.model_lines + "\n" + setup.configuration.option_line() + "\n")
    cells = sorted({cell for cell, _ in structure.instances(case).values()})
    lib_subckt_file(setup.kit, cells, folder / "cells.sp")
    written = folder / "path.sp"
    script = folder / "path_spice.tcl"
    script.write_text(TEMPLATES.get_template("path_spice.tcl").render(
        liberty=Path(setup.liberty).resolve(), edge=case.edge, spice=written.name))
    for old in folder.glob("path.sp*"):
        old.unlink()
    run_sta(script, folder)
    decks = sorted(folder.glob("path.sp*.sp")) or ([written] if written.is_file() else [])
    if len(decks) != 1:
        raise CheckError(f"write_path_spice left {len(decks)} decks in {folder}")
    text = decks[0].read_text()
    text = text.replace('.include "models.inc"', f'.include "{(folder / "models.inc").resolve()}"')
    text = re.sub(r'\.include "(path\.sp[^"]*\.subckt)"',
                  lambda match: f'.include "{(folder / match.group(1)).resolve()}"', text)

    thresholds, vdd = setup.thresholds, setup.vdd
    pin = f"receiver_{case.bench.path_pin}"
    lines = [
        measures.delay("quiet_delay", "vin", case.edge, pin, case.pin_edge, thresholds, vdd),
        measures.slew("quiet_slew", pin, case.pin_edge, thresholds, vdd),
        f"settle_far find v({pin}) at={stop_ps:.6g}p",
        f"settle_out find v(vout) at={stop_ps:.6g}p",
    ]
    deck = Deck(f"path_spice_{case.name}",
                path_spice_deck(text, lines, step_ps, stop_ps,
                                structure.RECEIVER_LOAD_FF),
                list(PATH_SPICE_MEASURES))
    result = run_decks([deck], folder / "run", setup.kit, workers=1, progress=False)[deck.name]
    return path_spice_verdicts(case, result.measures, bench_figures, vdd, pin)


def path_spice_verdicts(case, measured, bench_figures, vdd, pin):
    """Quiet figures of the write_path_spice deck against the bench's, once the deck has settled
    within the bench's limit."""
    faults = structure.settle_faults(case, measured, vdd, far=pin)
    outcomes = []
    for name in ("quiet_delay", "quiet_slew"):
        if faults:
            outcomes.append(Outcome(f"path_spice_{name}", False,
                                    "the window of the write_path_spice deck is too short: " + "; ".join(faults)))
            continue
        value = measured[name] * 1e12
        reference = bench_figures[name]
        passed = within(reference, value, PATH_SPICE_PCT, PATH_SPICE_PS)
        outcomes.append(Outcome(f"path_spice_{name}", passed,
                                f"bench {reference:.2f} ps, write_path_spice deck {value:.2f} ps "
                                f"(limit {PATH_SPICE_PCT} % or {PATH_SPICE_PS} ps)"))
    return outcomes


# ---------------------------------------------------------------------------
# Crosstalk against the hand-written deck
# ---------------------------------------------------------------------------

HAND_DECK = Path("tests/cases/nand2_1_L300_f0p5_s40_rise_hand.sp")
HAND_CASE = structure.Case("sg13g2_nand2_1", 300.0, 0.5, 40.0, "rise")

# Both deltas of the hand case are large here (about -120 ps and +135 ps), so an
# aggressor switched the wrong way cannot agree by landing near zero.
FIXED_ALIGNMENT_PS = 0.0

CROSSTALK_CHECKS = ("hand_delta_same", "hand_delta_opposite", "fixed_delta_same", "fixed_delta_opposite",
                    "fixed_path_same", "fixed_path_opposite", "hand_glitch_peak_low",
                    "hand_glitch_width_low", "hand_glitch_out_low", "hand_glitch_peak_high",
                    "hand_glitch_width_high", "hand_glitch_out_high", "miller_same", "miller_opposite",
                    "sdf_readback", "receiver_delay")


def not_run(names, reason):
    return [Outcome(name, False, f"not run: {reason}") for name in names]


def crosstalk_checks(setup, result, timings, hand_deck=HAND_DECK):
    case = result.case
    if case != HAND_CASE:
        return not_run(CROSSTALK_CHECKS, f"the hand-written deck is of {HAND_CASE.name}, not {case.name}")
    figures = result.crosstalk.figures()
    plan = bench.crosstalk_plan(setup, result)
    folder = setup.work_dir / "hand" / case.name
    outcomes = []

    # reported worst alignments
    worst = hand.run_hand_deck(setup, hand_deck, plan.step_ps, figures["delta_same_alignment"],
                               figures["delta_opposite_alignment"], folder / "worst")
    for direction in crosstalk.DIRECTIONS:
        outcomes.append(hand.compare_delta(f"hand_delta_{direction}", figures[f"delta_{direction}"],
                                           worst[f"delta_{direction}"]))

    # fixed alignment, the bench's own deck writer against the hand deck
    fixed = crosstalk.run_case(plan, setup.kit, bench.session_text(setup, case), setup.work_dir / "fixed",
                               alignments={direction: [FIXED_ALIGNMENT_PS] for direction in crosstalk.DIRECTIONS})
    hand_fixed = hand.run_hand_deck(setup, hand_deck, plan.step_ps, FIXED_ALIGNMENT_PS, FIXED_ALIGNMENT_PS,
                                    folder / "fixed")
    for direction in crosstalk.DIRECTIONS:
        delta = fixed.sweeps[direction].points[0].pin_ps - result.spice["quiet_delay"]
        outcomes.append(hand.compare_delta(f"fixed_delta_{direction}", delta, hand_fixed[f"delta_{direction}"]))
    for direction in crosstalk.DIRECTIONS:
        outcomes.append(hand.compare(f"fixed_path_{direction}", "path", fixed.sweeps[direction].points[0].path_ps,
                                     hand_fixed[f"path_{direction}"]))

    # held states
    for held in crosstalk.HELD:
        for figure in ("glitch_peak", "glitch_width", "glitch_out"):
            outcomes.append(hand.compare(f"hand_{figure}_{held}", figure, figures[f"{figure}_{held}"],
                                         worst[f"{figure}_{held}"]))

    # sign against the Miller estimate
    estimate = hand.miller_estimate(setup.liberty, case, result.folder / "structure.spef")
    for direction in crosstalk.DIRECTIONS:
        outcomes.append(hand.miller_check(f"miller_{direction}", figures[f"delta_{direction}"],
                                          estimate[direction]))

    # SDF read back, and the receiver at the assigned slews
    written, sdf = result.sdf
    outcomes.append(annotate.sdf_readback(result.folder, setup.liberty, case, written, sdf))
    try:
        delays = annotate.receiver_delays(timings[bench.GATED_TIMING], result.crosstalk)
    except annotate.AnnotateError as error:
        outcomes.append(Outcome("receiver_delay", False, str(error)))
    else:
        outcomes.append(annotate.receiver_delay_check(delays))
    return outcomes


# ---------------------------------------------------------------------------
# All checks on one case
# ---------------------------------------------------------------------------

LATER_CHECKS = ("deck_connections", "path_spice_quiet_delay", "path_spice_quiet_slew") + CROSSTALK_CHECKS


def run_all(setup, case, hand_deck=HAND_DECK):
    results = bench.prepare_cases(setup, [case])
    result = results[0]
    outcomes = [spef_totals(case, setup.wire, result.folder / "structure.spef")]
    if not outcomes[0].passed:
        return outcomes + not_run(LATER_CHECKS, "the SPEF totals failed, so no deck was simulated")

    bench.simulate_cases(setup, results, workers=1, progress=False)
    outcomes.append(deck_connections(setup.kit, case, result.folder / "quiet.sp",
                                     result.folder / "structure.v", result.folder / "structure.spef",
                                     result.folder / "structure.sdc"))
    outcomes += path_spice(setup, case, result.spice, result.stop_ps, result.step_ps)

    bench.run_crosstalk(setup, results, workers=1, progress=False)
    timings = bench.annotate_case(setup, result)
    outcomes += crosstalk_checks(setup, result, timings, hand_deck)
    return outcomes


def check_names():
    return ("spef_totals",) + LATER_CHECKS
