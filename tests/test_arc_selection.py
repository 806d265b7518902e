# ---------------------------------------------------------------------------
# test_arc_selection.py : OpenSTA timing groups under tied side inputs
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import pytest

from zapcouple.liberty import LibertyError, interpolate, read_pin_capacitance, read_table, read_units
from zapcouple.sta import REPORT_DIGITS, TEMPLATES, StaError, point, read_report, run_sta

DESIGN   = "arc_case"
INSTANCE = "gate"

# Input slew (ps) and load (fF) off the grid in both axes, one point inside
# the index and one in the last interval of each axis
POINTS = {
    "inside": (170.0,  15.0),
    "last":   (4200.0, 250.0),
}

# The report keeps 0.001 ps, and OpenSTA holds its tables in single precision.
TOLERANCE_PS = 0.002


OPPOSITE = {"rise": "fall", "fall": "rise"}


@dataclass(frozen=True)
class Case:
    name:   str
    cell:   str
    pin:    str            # path pin
    output: str
    ties:   tuple          # (pin, level) tied in the netlist
    when:   str            # timing group of the tied state
    other:  str            # the path pin's other timing group
    sense:  str            # positive or negative

    def output_edge(self, edge):
        return edge if self.sense == "positive" else OPPOSITE[edge]


TIED = [
    Case("xor2_b0",  "sg13g2_xor2_1", "A",  "X", (("B", 0),),           "!B",     "B",      "positive"),
    Case("xor2_b1",  "sg13g2_xor2_1", "A",  "X", (("B", 1),),           "B",      "!B",     "negative"),
    Case("mux2_a10", "sg13g2_mux2_1", "A0", "X", (("A1", 0), ("S", 0)), "!A1&!S", "A1&!S",  "positive"),
    Case("mux2_a11", "sg13g2_mux2_1", "A0", "X", (("A1", 1), ("S", 0)), "A1&!S",  "!A1&!S", "positive"),
]


# ---------------------------------------------------------------------------
# Netlist, script and reports
# ---------------------------------------------------------------------------

def netlist(cell, output, ports, ties):
    pins = [f".{pin}({pin.lower()})" for pin in ports]
    pins += [f".{pin}(1'b{level})" for pin, level in ties]
    pins.append(f".{output}({output.lower()})")
    names = ", ".join([port.lower() for port in ports] + [output.lower()])
    return "\n".join([
        f"module {DESIGN} ({names});",
        f"  input {', '.join(port.lower() for port in ports)};",
        f"  output {output.lower()};",
        f"  {cell} {INSTANCE} ({', '.join(pins)});",
        "endmodule",
        "",
    ])


def time_arcs(folder, liberty, verilog, start, end, edges=("rise", "fall"), points=POINTS, tied_step=True):
    """Min and max paths from start to end for each point and input edge, by (point, edge).

    tied_step adds the project's step that disables the edges which the constants disable."""
    time_ps, cap_ff = read_units(liberty)

    # script
    lines = [f"read_liberty {liberty}", f"read_verilog {verilog.name}", f"link_design {DESIGN}"]
    if tied_step:
        lines.append(TEMPLATES.get_template("tied.tcl").render())
    reports = {}
    for label, (slew, load) in points.items():
        lines += [f"set_input_transition {slew / time_ps:.9g} [all_inputs]",
                  f"set_load {load / cap_ff:.9g} [all_outputs]"]
        for edge in edges:
            report = folder / f"{start}_{edge}_{label}.rpt"
            report.unlink(missing_ok=True)
            reports[(label, edge)] = report
            lines.append(f"report_checks -{edge}_from [get_ports {start}] -to [get_ports {end}] "
                         f"-unconstrained -path_delay min_max -fields {{slew cap input_pins}} "
                         f"-digits {REPORT_DIGITS} > {report.name}")
    script = folder / "arcs.tcl"
    script.write_text("\n".join(lines) + "\n")

    run_sta(script, folder)
    return {key: read_report(report, time_ps, cap_ff) for key, report in reports.items()}


def run_case(folder, liberty, cell, pin, output, ports, ties, **options):
    verilog = folder / f"{DESIGN}.v"
    verilog.write_text(netlist(cell, output, ports, ties))
    return time_arcs(folder, liberty, verilog, pin.lower(), output.lower(), **options)


def gate_delay(path, pin, output):
    """Cell delay, output edge and output slew of the instance on a timed path."""
    start = point(path.points, f"{INSTANCE}/{pin}")
    end   = point(path.points, f"{INSTANCE}/{output}")
    return end.arrival_ps - start.arrival_ps, path.edge(end.pin), end.slew_ps


def table_value(liberty, cell, pin, output, name, when, point_label):
    slew, load = POINTS[point_label]
    slews, loads, values = read_table(liberty, cell, output, pin, name, when=when)
    return interpolate(slews, loads, values, slew, load)


# ---------------------------------------------------------------------------
# Tied side inputs
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tied_paths(tt_liberty, tmp_path_factory):
    found = {}
    for case in TIED:
        folder = tmp_path_factory.mktemp(case.name)
        found[case.name] = run_case(folder, tt_liberty, case.cell, case.pin, case.output,
                                    [case.pin], case.ties)
    return found


@pytest.mark.parametrize("label", POINTS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("case", TIED, ids=[case.name for case in TIED])
def test_tied_state_picks_its_group(tt_liberty, tied_paths, case, edge, label):
    output_edge = case.output_edge(edge)
    table       = f"cell_{output_edge}"
    expected    = table_value(tt_liberty, case.cell, case.pin, case.output, table, case.when, label)
    other       = table_value(tt_liberty, case.cell, case.pin, case.output, table, case.other, label)
    assert abs(expected - other) > 10 * TOLERANCE_PS, (
        f"{case.name}: {table} of {case.when} and {case.other} agree at {label} "
        f"({expected:.3f} ps), so a swapped group could not be told apart")

    slew, load = POINTS[label]
    for kind, path in tied_paths[case.name][(label, edge)].items():
        delay, found_edge, _ = gate_delay(path, case.pin, case.output)
        assert found_edge == output_edge, f"{case.name} {kind}: {edge} at {case.pin} gave {found_edge}"
        assert point(path.points, f"{INSTANCE}/{case.pin}").slew_ps == pytest.approx(slew, abs=0.001)
        assert point(path.points, f"{INSTANCE}/{case.output}").capacitance_ff == pytest.approx(load, abs=0.001)
        assert delay == pytest.approx(expected, abs=TOLERANCE_PS), (
            f"{case.name} {kind} {edge}: OpenSTA {delay:.3f} ps, {case.when} {table} {expected:.3f} ps, "
            f"{case.other} {table} {other:.3f} ps")


def test_tied_groups_in_both_orders(tt_liberty):
    # A leak of the other group must show on the min or the max path, so the
    # cases need the tied group both above and below it.
    orders = set()
    for case in TIED:
        for edge in ("rise", "fall"):
            table = f"cell_{case.output_edge(edge)}"
            for label in POINTS:
                tied  = table_value(tt_liberty, case.cell, case.pin, case.output, table, case.when, label)
                other = table_value(tt_liberty, case.cell, case.pin, case.output, table, case.other, label)
                orders.add(tied > other)
    assert orders == {True, False}


def test_tied_state_sets_output_slew(tt_liberty, tied_paths):
    faults = []
    for case in TIED:
        for edge in ("rise", "fall"):
            table = f"{case.output_edge(edge)}_transition"
            for label in POINTS:
                expected = table_value(tt_liberty, case.cell, case.pin, case.output, table, case.when, label)
                other    = table_value(tt_liberty, case.cell, case.pin, case.output, table, case.other, label)
                assert abs(expected - other) > 10 * TOLERANCE_PS, f"{case.name}: {table} groups agree at {label}"
                for kind, path in tied_paths[case.name][(label, edge)].items():
                    slew = gate_delay(path, case.pin, case.output)[2]
                    if abs(slew - expected) > TOLERANCE_PS:
                        faults.append(f"{case.name} {edge} {label} {kind}: {slew:.3f} ps, "
                                      f"{case.when} {table} {expected:.3f} ps, {case.other} {other:.3f} ps")
    assert not faults, "\n".join(faults)


# Without the step OpenSTA 3.1.0 keeps one slew per pin and edge, merged over every timing
# group into the pin, the group that the constant turns off included (largest on the max
# path, least on the min path). A newer OpenSTA that fixes its delay calculator fails here.
def test_merged_slew_without_the_step(tt_liberty, tmp_path):
    case = TIED[0]
    paths = run_case(tmp_path, tt_liberty, case.cell, case.pin, case.output, [case.pin], case.ties,
                     edges=("fall",), points={"last": POINTS["last"]}, tied_step=False)
    table = f"{case.output_edge('fall')}_transition"
    values = {when: table_value(tt_liberty, case.cell, case.pin, case.output, table, when, "last")
              for when in (case.when, case.other)}
    merged = {"max": max(values.values()), "min": min(values.values())}
    assert merged["max"] != pytest.approx(merged["min"], abs=10 * TOLERANCE_PS)
    for kind, path in paths[("last", "fall")].items():
        slew = gate_delay(path, case.pin, case.output)[2]
        assert slew == pytest.approx(merged[kind], abs=TOLERANCE_PS), (
            f"{kind}: OpenSTA {slew:.3f} ps at {case.output}, {values}; the delay calculator no longer "
            f"merges the disabled group, so the tied step may be dropped")


# ---------------------------------------------------------------------------
# Tied cells in a chain
# ---------------------------------------------------------------------------

# The second cell is timed at the first cell's output slew, so a merged slew shows in the
# path arrival as well.
def chain_netlist(case):
    ties = "".join(f", .{pin}(1'b{level})" for pin, level in case.ties)
    return "\n".join([
        f"module {DESIGN} (a, x);",
        "  input a;",
        "  output x;",
        "  wire middle;",
        f"  {case.cell} first (.{case.pin}(a){ties}, .{case.output}(middle));",
        f"  {case.cell} {INSTANCE} (.{case.pin}(middle){ties}, .{case.output}(x));",
        "endmodule",
        "",
    ])


@pytest.fixture(scope="module")
def chain_paths(tt_liberty, tmp_path_factory):
    found = {}
    for case in TIED:
        folder = tmp_path_factory.mktemp(f"chain_{case.name}")
        verilog = folder / f"{DESIGN}.v"
        verilog.write_text(chain_netlist(case))
        found[case.name] = time_arcs(folder, tt_liberty, verilog, "a", "x")
    return found


def chain_arrival(liberty, case, edge, slew, load, first_load, when):
    """Arrival at x and slew between the cells, from the tables of one group."""
    middle_edge = case.output_edge(edge)
    end_edge = case.output_edge(middle_edge)

    def table(name, output_edge, at_slew, at_load):
        slews, loads, values = read_table(liberty, case.cell, case.output, case.pin,
                                          f"{name}_{output_edge}" if name == "cell" else f"{output_edge}_{name}",
                                          when=when)
        return interpolate(slews, loads, values, at_slew, at_load)

    first_delay = table("cell", middle_edge, slew, first_load)
    first_slew  = table("transition", middle_edge, slew, first_load)
    return first_delay + table("cell", end_edge, first_slew, load), first_slew


@pytest.mark.parametrize("label", POINTS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("case", TIED, ids=[case.name for case in TIED])
def test_tied_chain_arrival(tt_liberty, chain_paths, case, edge, label):
    slew, load = POINTS[label]
    rise, fall = read_pin_capacitance(tt_liberty)[case.cell][case.pin]
    middle_load = (rise if case.output_edge(edge) == "rise" else fall) * 1000.0
    expected, first_slew = chain_arrival(tt_liberty, case, edge, slew, load, middle_load, case.when)
    other, other_slew = chain_arrival(tt_liberty, case, edge, slew, load, middle_load, case.other)
    assert abs(first_slew - other_slew) > 10 * TOLERANCE_PS
    for kind, path in chain_paths[case.name][(label, edge)].items():
        middle = point(path.points, f"first/{case.output}")
        assert middle.capacitance_ff == pytest.approx(middle_load, abs=0.001)
        assert middle.slew_ps == pytest.approx(first_slew, abs=TOLERANCE_PS), (
            f"{case.name} {kind} {edge} {label}: slew at first/{case.output} {middle.slew_ps:.3f} ps, "
            f"{case.when} table {first_slew:.3f} ps")
        assert path.arrival_ps == pytest.approx(expected, abs=TOLERANCE_PS), (
            f"{case.name} {kind} {edge} {label}: arrival {path.arrival_ps:.3f} ps, "
            f"{case.when} tables {expected:.3f} ps, {case.other} tables {other:.3f} ps")


# ---------------------------------------------------------------------------
# Free side input of the mux
# ---------------------------------------------------------------------------

MUX    = "sg13g2_mux2_1"
GROUPS = ("!A1&!S", "A1&!S")


@pytest.fixture(scope="module")
def free_paths(tt_liberty, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mux2_s0")
    return run_case(folder, tt_liberty, MUX, "A0", "X", ["A0", "A1"], (("S", 0),))


@pytest.mark.parametrize("label", POINTS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_free_state_takes_worst_and_least(tt_liberty, free_paths, edge, label):
    table  = f"cell_{edge}"
    values = [table_value(tt_liberty, MUX, "A0", "X", table, when, label) for when in GROUPS]
    expected = {"min": min(values), "max": max(values)}
    for kind, path in free_paths[(label, edge)].items():
        delay = gate_delay(path, "A0", "X")[0]
        assert delay == pytest.approx(expected[kind], abs=TOLERANCE_PS), (
            f"{kind} {edge} {label}: OpenSTA {delay:.3f} ps, {GROUPS[0]} {values[0]:.3f} ps, "
            f"{GROUPS[1]} {values[1]:.3f} ps")


def test_free_groups_in_both_orders(tt_liberty):
    orders = set()
    for edge in ("rise", "fall"):
        for label in POINTS:
            first, second = (table_value(tt_liberty, MUX, "A0", "X", f"cell_{edge}", when, label)
                             for when in GROUPS)
            assert abs(first - second) > 10 * TOLERANCE_PS, f"cell_{edge} of {GROUPS} agree at {label}"
            orders.add(first > second)
    assert orders == {True, False}


@pytest.mark.parametrize("select, found", [(0, False), (1, True)])
def test_mux_select_blocks_other_input(tt_liberty, tmp_path, select, found):
    # S tied to 1 gives a path from A1, so the report itself is known to work.
    def timed():
        return run_case(tmp_path, tt_liberty, MUX, "A1", "X", ["A0", "A1"], (("S", select),),
                        edges=("rise",), points={"inside": POINTS["inside"]})

    if found:
        paths = timed()[("inside", "rise")]
        assert {gate_delay(path, "A1", "X")[1] for path in paths.values()} == {"rise"}
    else:
        with pytest.raises(StaError, match="OpenSTA found no path"):
            timed()


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

XOR = TIED[0]


def test_missing_liberty(tmp_path):
    verilog = tmp_path / f"{DESIGN}.v"
    verilog.write_text(netlist(XOR.cell, XOR.output, [XOR.pin], XOR.ties))
    with pytest.raises(LibertyError, match="nokit.lib does not exist"):
        time_arcs(tmp_path, tmp_path / "nokit.lib", verilog, "a", "x")


def test_missing_netlist(tt_liberty, tmp_path):
    with pytest.raises(StaError, match="nokit.v"):
        time_arcs(tmp_path, tt_liberty, tmp_path / "nokit.v", "a", "x")


def unknown_port(text):
    return text.replace('when : "!B";', 'when : "!nokit";', 1)


def bad_number(text):
    # first value of the first table of the !B group
    start = text.index("values ( \\", text.index('when : "!B";'))
    row = text.index('"', start) + 1
    return text[:row] + "x" + text[row:]


@pytest.mark.parametrize("garble, cause", [(unknown_port, "when references unknown port nokit"),
                                           (bad_number, "is not a float")])
def test_garbled_liberty(tt_liberty, tmp_path, garble, cause):
    text = tt_liberty.read_text()
    liberty = tmp_path / "garbled.lib"
    liberty.write_text(garble(text))
    assert liberty.read_text() != text
    with pytest.raises(StaError, match=cause):
        run_case(tmp_path, liberty, XOR.cell, XOR.pin, XOR.output, [XOR.pin], XOR.ties)


def test_unknown_cell(tt_liberty, tmp_path):
    with pytest.raises(StaError, match="nokit_xor2_1"):
        run_case(tmp_path, tt_liberty, "nokit_xor2_1", XOR.pin, XOR.output, [XOR.pin], XOR.ties)


def test_unknown_group(tt_liberty):
    with pytest.raises(LibertyError, match="when !A states cell_rise 0 times"):
        table_value(tt_liberty, XOR.cell, XOR.pin, XOR.output, "cell_rise", "!A", "inside")
