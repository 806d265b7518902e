# ---------------------------------------------------------------------------
# test_structure.py : grid files, wire network and structure views
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from zapcouple import structure
from zapcouple.cells import BENCH_CELLS
from zapcouple.kit import Thresholds, WireValues
from zapcouple.runner import Deck, check_deck
from zapcouple.structure import (
    SEGMENTS,
    START_PS,
    Case,
    GridError,
    coupled_overlap,
    load_grid,
    placed_cells,
    network,
    write_deck,
    write_spef,
)

CASES = Path(__file__).parent / "cases"
CELL  = "sg13g2_nand2_1"
VDD   = 1.2

# unequal numbers, so a swapped field shows
WIRE = WireValues(resistance_ohm_per_um=0.37, coupling_ff_per_um=0.21, ground_ff_per_um=0.13,
                  spacing_um=0.25, width_um=0.3)
THRESHOLDS = Thresholds(input_rise=0.4, input_fall=0.6,
                        delay_rise=0.45, delay_fall=0.55,
                        slew_lower_rise=0.1, slew_lower_fall=0.3,
                        slew_upper_rise=0.9, slew_upper_fall=0.7,
                        slew_derate=1.0)

GOOD_GRID = {
    "cells":      '["sg13g2_nand2_1"]',
    "lengths_um": "[100, 300]",
    "fractions":  "[0.5]",
    "slews_ps":   "[40]",
    "edges":      '["rise", "fall"]',
}


def grid_file(tmp_path, drop=(), **values):
    entries = {key: value for key, value in {**GOOD_GRID, **values}.items() if key not in drop}
    path = tmp_path / "grid.toml"
    path.write_text("".join(f"{key} = {value}\n" for key, value in entries.items()))
    return path


def case(edge="rise", length=300.0, fraction=0.5):
    return Case(CELL, length, fraction, 40.0, edge)


# ---------------------------------------------------------------------------
# Grid files
# ---------------------------------------------------------------------------

def test_ci_sample_grid():
    cases = load_grid(CASES / "ci_sample.toml")
    assert len(cases) == 12
    assert {item.cell for item in cases} == set(BENCH_CELLS)
    assert {(item.length_um, item.fraction, item.slew_ps) for item in cases} == {(300.0, 0.5, 40.0)}
    for cell in BENCH_CELLS:
        assert sorted(item.edge for item in cases if item.cell == cell) == ["fall", "rise"]
    # the checks run on the first case, the sg13g2_nand2_1 rise case of the review
    assert cases[0] == Case("sg13g2_nand2_1", 300.0, 0.5, 40.0, "rise")


def test_full_grid():
    cases = load_grid(CASES / "full_grid.toml")
    assert len(cases) == 144
    assert len({item.name for item in cases}) == 144
    assert {item.cell for item in cases} == set(BENCH_CELLS)
    assert {item.length_um for item in cases} == {100.0, 300.0, 600.0}
    assert {item.fraction for item in cases} == {0.5, 1.0}
    assert {item.slew_ps for item in cases} == {40.0, 200.0}


def test_nand2_1_grid():
    cases = load_grid(CASES / "nand2_1_grid.toml")
    assert len(cases) == 24
    assert len({item.name for item in cases}) == 24


def test_corner_sample_grid():
    cases = load_grid(CASES / "corner_sample.toml")
    assert cases == [Case("sg13g2_nand2_1", 300.0, 0.5, 40.0, "rise"), Case("sg13g2_nand2_1", 300.0, 0.5, 40.0, "fall")]
    assert set(cases) < set(load_grid(CASES / "ci_sample.toml"))
    assert placed_cells(cases) == ("sg13g2_nand2_1", "sg13g2_buf_4", "sg13g2_inv_1")


@pytest.mark.parametrize("first, second", [("sg13g2_buf_8", "sg13g2_mux2_1"), ("sg13g2_mux2_1", "sg13g2_buf_8")])
def test_placed_cells_in_table_order(first, second):
    cases = [Case(first, 300.0, 0.5, 40.0, "rise"), Case(second, 300.0, 0.5, 40.0, "fall")]
    assert placed_cells(cases) == ("sg13g2_mux2_1", "sg13g2_buf_8", "sg13g2_buf_4", "sg13g2_inv_1")


def test_good_grid(tmp_path):
    cases = load_grid(grid_file(tmp_path))
    assert cases[0] == Case(CELL, 100.0, 0.5, 40.0, "rise")
    assert len(cases) == 4


def test_case_name():
    assert case().name == "sg13g2_nand2_1_L300_f0p5_s40_rise"


def test_grid_missing_file(tmp_path):
    with pytest.raises(GridError, match="does not exist"):
        load_grid(tmp_path / "nokit.toml")


def test_grid_garbled_toml(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text('cells = ["sg13g2_nand2_1"\nedges = ["rise"]\n')
    with pytest.raises(GridError):
        load_grid(path)


def test_grid_unknown_key(tmp_path):
    with pytest.raises(GridError, match="unknown keys"):
        load_grid(grid_file(tmp_path, corners='["tt"]'))


@pytest.mark.parametrize("key", sorted(GOOD_GRID))
def test_grid_missing_key(tmp_path, key):
    with pytest.raises(GridError, match=key):
        load_grid(grid_file(tmp_path, drop=(key,)))


@pytest.mark.parametrize("key", sorted(GOOD_GRID))
def test_grid_empty_list(tmp_path, key):
    with pytest.raises(GridError, match=key):
        load_grid(grid_file(tmp_path, **{key: "[]"}))


def test_grid_unknown_cell(tmp_path):
    with pytest.raises(GridError, match="nokit_cell"):
        load_grid(grid_file(tmp_path, cells='["sg13g2_nand2_1", "nokit_cell"]'))


@pytest.mark.parametrize("edge", ["rising", "both", "Rise"])
def test_grid_bad_edge(tmp_path, edge):
    with pytest.raises(GridError, match="neither rise nor fall"):
        load_grid(grid_file(tmp_path, edges=f'["rise", "{edge}"]'))


@pytest.mark.parametrize("key", ["lengths_um", "slews_ps"])
@pytest.mark.parametrize("value", ["0", "-100", "0.0", '"300"'])
def test_grid_not_positive(tmp_path, key, value):
    with pytest.raises(GridError, match=key):
        load_grid(grid_file(tmp_path, **{key: f"[40, {value}]"}))


@pytest.mark.parametrize("value", ["0", "0.0", "1.001", "-0.5"])
def test_grid_fraction_outside(tmp_path, value):
    with pytest.raises(GridError, match="fraction"):
        load_grid(grid_file(tmp_path, fractions=f"[0.5, {value}]"))


@pytest.mark.parametrize("value", ["1.0", "1", "0.001"])
def test_grid_fraction_inside(tmp_path, value):
    cases = load_grid(grid_file(tmp_path, fractions=f"[{value}]"))
    assert {item.fraction for item in cases} == {float(value)}


@pytest.mark.parametrize("key, values", [
    ("cells",      '["sg13g2_nand2_1", "sg13g2_nand2_1"]'),
    ("lengths_um", "[100, 300, 100]"),
    ("lengths_um", "[300, 300.0]"),
    ("lengths_um", "[300, 300.0000001]"),
    ("fractions",  "[0.5, 0.5]"),
    ("slews_ps",   "[40, 200, 40.0]"),
    ("edges",      '["rise", "fall", "rise"]'),
])
def test_grid_repeated_value(tmp_path, key, values):
    with pytest.raises(GridError, match=f"{key} .* so those cases would run twice"):
        load_grid(grid_file(tmp_path, **{key: values}))


@pytest.mark.parametrize("key, values", [("lengths_um", "[300, 300.001]"), ("fractions", "[0.5, 0.50001]"),
                                         ("slews_ps", "[40, 40.0001]")])
def test_grid_close_values_kept(tmp_path, key, values):
    cases = load_grid(grid_file(tmp_path, **{"lengths_um": "[300]", key: values}))
    assert len({item.name for item in cases}) == len(cases) == 4


@pytest.mark.parametrize("key, value", [("lengths_um", "nan"), ("slews_ps", "inf"),
                                        ("fractions", "true")])
def test_grid_not_a_number(tmp_path, key, value):
    with pytest.raises(GridError):
        load_grid(grid_file(tmp_path, **{key: f"[{value}]"}))


# ---------------------------------------------------------------------------
# Coupled span
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("fraction", [0.3, 0.5, 0.7, 1.0])
def test_overlap_centred(fraction):
    overlaps = [coupled_overlap(k, SEGMENTS, fraction) for k in range(SEGMENTS)]
    assert overlaps == pytest.approx(overlaps[::-1])


@pytest.mark.parametrize("fraction", [0.3, 0.5, 1.0])
def test_overlap_sum(fraction):
    total = sum(coupled_overlap(k, SEGMENTS, fraction) for k in range(SEGMENTS))
    assert total == pytest.approx(fraction * SEGMENTS)


def test_overlap_half_covered_edge():
    # 0.3 spans 0.35 to 0.65, so segments 3 and 6 are half covered
    overlaps = [coupled_overlap(k, SEGMENTS, 0.3) for k in range(SEGMENTS)]
    assert overlaps == pytest.approx([0, 0, 0, 0.5, 1, 1, 0.5, 0, 0, 0])


# coupled span 0.5 - f/2 to 0.5 + f/2 of the wire; each segment covers a tenth
@pytest.mark.parametrize("fraction, overlaps", [
    (0.37, [0, 0, 0, (0.4 - 0.315) * 10, 1, 1, (0.685 - 0.6) * 10, 0, 0, 0]),
    (0.95, [(0.1 - 0.025) * 10, 1, 1, 1, 1, 1, 1, 1, 1, (0.975 - 0.9) * 10]),
    (0.05, [0, 0, 0, 0, (0.5 - 0.475) * 10, (0.525 - 0.5) * 10, 0, 0, 0, 0]),
    (0.2, [0, 0, 0, 0, 1, 1, 0, 0, 0, 0]),
], ids=["inner segments partly", "end segments partly", "inside two segments", "on segment ends"])
def test_overlap_by_hand(fraction, overlaps):
    assert [coupled_overlap(k, SEGMENTS, fraction) for k in range(SEGMENTS)] == pytest.approx(overlaps, abs=1e-12)


def test_overlap_full():
    assert [coupled_overlap(k, SEGMENTS, 1.0) for k in range(SEGMENTS)] == pytest.approx([1.0] * SEGMENTS)


# ---------------------------------------------------------------------------
# Wire network
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("length", [100.0, 300.0])
@pytest.mark.parametrize("fraction", [0.3, 0.5, 1.0])
def test_network_totals(length, fraction):
    net = network(case(length=length, fraction=fraction), WIRE)
    assert len(net.victim_ground) == len(net.aggressor_ground) == len(net.coupling) == SEGMENTS + 1
    assert sum(net.victim_ground) == pytest.approx(WIRE.ground_ff_per_um * length)
    assert sum(net.aggressor_ground) == pytest.approx(WIRE.ground_ff_per_um * length)
    assert sum(net.coupling) == pytest.approx(WIRE.coupling_ff_per_um * length * fraction)
    assert net.resistance * net.segments == pytest.approx(WIRE.resistance_ohm_per_um * length)


def test_network_end_nodes():
    net = network(case(fraction=0.5), WIRE)
    assert net.victim_ground[0] == pytest.approx(net.victim_ground[1] / 2)
    assert net.coupling[0] == net.coupling[1] == net.coupling[-1] == 0.0
    assert net.coupling[5] > 0


# ---------------------------------------------------------------------------
# Edges of a negative cell
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("edge, pin_edge, output_edge", [("rise", "fall", "rise"),
                                                         ("fall", "rise", "fall")])
def test_negative_cell_edges(edge, pin_edge, output_edge):
    item = case(edge)
    assert item.bench.sense == "negative"
    assert item.pin_edge == pin_edge
    assert item.output_edge == output_edge


# ---------------------------------------------------------------------------
# SPEF
# ---------------------------------------------------------------------------

def spef_nets(text):
    nets, current, section = {}, None, None
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("*D_NET"):
            current = fields[1]
            nets[current] = {"ground": [], "coupling": [], "resistors": [], "conn": []}
        elif line in ("*CONN", "*CAP", "*RES", "*END"):
            section = line
        elif current and section == "*CAP" and len(fields) == 3:
            nets[current]["ground"].append((fields[1], float(fields[2])))
        elif current and section == "*CAP" and len(fields) == 4:
            nets[current]["coupling"].append((fields[1], fields[2], float(fields[3])))
        elif current and section == "*RES" and fields:
            nets[current]["resistors"].append((fields[1], fields[2], float(fields[3])))
        elif current and section == "*CONN" and fields:
            nets[current]["conn"].append(tuple(fields[1:]))
    return nets


@pytest.fixture
def spef_text(tmp_path):
    return write_spef(case(fraction=0.3), WIRE, tmp_path / "structure.spef").read_text()


def test_spef_header(spef_text):
    lines = spef_text.splitlines()
    assert '*DESIGN_FLOW "PIN_CAP NONE"' in lines
    assert "*T_UNIT 1 PS" in lines
    assert "*C_UNIT 1 FF" in lines
    assert "*R_UNIT 1 OHM" in lines


def test_spef_coupling_on_both_nets(spef_text):
    nets = spef_nets(spef_text)
    victim, aggressor = nets["victim"]["coupling"], nets["aggr"]["coupling"]
    expected = sum(1 for value in network(case(fraction=0.3), WIRE).coupling if value > 0)
    assert len(victim) == len(aggressor) == expected

    # each pair once per net, swapped on the other
    victim_pairs = [(node, other) for node, other, _ in victim]
    aggressor_pairs = [(other, node) for node, other, _ in aggressor]
    assert len(set(victim_pairs)) == len(victim_pairs)
    assert sorted(victim_pairs) == sorted(aggressor_pairs)
    assert {node.split(":")[0] for node, _ in victim_pairs} == {"victim"}
    assert {other.split(":")[0] for _, other in victim_pairs} == {"aggr"}
    assert dict(zip(victim_pairs, (value for *_, value in victim))) == \
        dict(zip(aggressor_pairs, (value for *_, value in aggressor)))


def test_spef_totals_and_ends(spef_text):
    nets = spef_nets(spef_text)
    length = 300.0
    for name in ("victim", "aggr"):
        assert sum(value for _, value in nets[name]["ground"]) == pytest.approx(
            WIRE.ground_ff_per_um * length, abs=1e-5)
        assert sum(value for *_, value in nets[name]["coupling"]) == pytest.approx(
            WIRE.coupling_ff_per_um * length * 0.3, abs=1e-5)
        assert len(nets[name]["resistors"]) == SEGMENTS
    assert nets["victim"]["conn"] == [("driver:Y", "O"), ("receiver:A", "I")]
    assert nets["aggr"]["conn"] == [("aggressor:X", "O"), ("sink:A", "I")]


# ---------------------------------------------------------------------------
# SPICE deck
# ---------------------------------------------------------------------------

def deck_text(kit, tmp_path, edge):
    text, names = write_deck(kit, case(edge), WIRE, THRESHOLDS, tmp_path / "quiet.sp",
                             "* models", "* options", "cells.spice", VDD)
    assert names == ["quiet_delay_0", "quiet_slew_0", "quiet_path_0", "quiet_half_0", "settle_far_0", "settle_out_0"]
    assert (tmp_path / "quiet.sp").read_text() == text
    return text


def measures(text):
    # a single-case deck is case 0
    found = {}
    for line in text.splitlines():
        match = re.match(r"meas tran (\w+)_0 (.*)$", line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def level(fraction):
    return f"val={fraction * VDD:.6g}"


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_deck_measures_last_crossing(kit, tmp_path, edge):
    item = case(edge)
    pin, out = item.pin_edge, item.output_edge
    found = measures(deck_text(kit, tmp_path, edge))
    far = f"victim_{SEGMENTS}"
    assert set(found) == {"quiet_delay", "quiet_slew", "quiet_path", "quiet_half", "settle_far", "settle_out"}
    assert re.search(rf"targ v\({far}\) \S+ {pin}=last$", found["quiet_delay"])
    assert re.fullmatch(rf"trig v\({far}\) \S+ {pin}=last targ v\({far}\) \S+ {pin}=last",
                        found["quiet_half"])
    assert re.fullmatch(rf"trig v\({far}\) \S+ {pin}=last targ v\({far}\) \S+ {pin}=last",
                        found["quiet_slew"])
    assert re.search(rf"targ v\(vout\) \S+ {out}=last$", found["quiet_path"])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_deck_measure_levels(kit, tmp_path, edge):
    item = case(edge)
    pin, out = item.pin_edge, item.output_edge
    found = measures(deck_text(kit, tmp_path, edge))
    lower, upper = getattr(THRESHOLDS, f"slew_lower_{pin}"), getattr(THRESHOLDS, f"slew_upper_{pin}")
    first, second = (lower, upper) if pin == "rise" else (upper, lower)
    trigger = f"trig v(vin) {level(getattr(THRESHOLDS, 'input_' + edge))} {edge}=1 "
    assert found["quiet_delay"].startswith(trigger)
    assert found["quiet_path"].startswith(trigger)
    assert f"{level(getattr(THRESHOLDS, 'delay_' + pin))} {pin}=last" in found["quiet_delay"]
    assert found["quiet_slew"].split()[2] == level(first)
    assert found["quiet_slew"].split()[6] == level(second)
    assert f"{level(getattr(THRESHOLDS, 'delay_' + out))} {out}=last" in found["quiet_path"]


def test_deck_threads_before_tran(kit, tmp_path):
    text = deck_text(kit, tmp_path, "rise")
    block = text.split(".control\n", 1)[1].split(".endc", 1)[0].splitlines()
    tran = next(number for number, line in enumerate(block) if line.startswith("tran "))
    assert "set num_threads=1" in block[:tran]
    check_deck(Deck("quiet", text))


@pytest.mark.parametrize("instance", ["xdriver", "xreceiver"])
def test_deck_side_input_high(kit, tmp_path, instance):
    text = deck_text(kit, tmp_path, "fall")
    lines = [line.split() for line in text.splitlines() if line.startswith(instance + " ")]
    assert len(lines) == 1
    fields = lines[0]
    assert fields[-1] == CELL
    pins = dict(zip(kit.subckt_ports(CELL), fields[1:-1]))
    assert pins["B"] == "vdd"
    assert pins["VDD"] == "vdd" and pins["VSS"] == "vss"
    if instance == "xreceiver":
        assert pins["A"] == f"victim_{SEGMENTS}" and pins["Y"] == "vout"
    else:
        assert pins["A"] == "vin" and pins["Y"] == "victim_0"


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_deck_ramp_from_thresholds(kit, tmp_path, edge):
    # thresholds span 80 % of the swing here, not 60 %
    text = deck_text(kit, tmp_path, edge)
    source = re.search(r"^vvin vin 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    assert source == ["0", "{vfrom}", "{tstart}", "{vfrom}", "{tend}", "{vto}"]
    end = START_PS + case(edge).slew_ps / THRESHOLDS.ramp_share
    assert THRESHOLDS.ramp_share == pytest.approx(0.8)
    assert f".param tstart={START_PS:g}p" in text.splitlines()
    assert f".param tend={end:.6g}p" in text.splitlines()
    low, high = ("0", f"{VDD:g}") if edge == "rise" else (f"{VDD:g}", "0")
    assert f".param vfrom={low}" in text.splitlines()
    assert f".param vto={high}" in text.splitlines()


# ---------------------------------------------------------------------------
# Structure values of the README
# ---------------------------------------------------------------------------

README = Path(__file__).parent.parent / "README.md"
README_VALUES = ("Segments per wire", "Receiver output load", "Sink output load",
                 "Aggressor driver", "Aggressor sink")


def readme_structure_table():
    section = re.search(r"^## 3 .*?(?=^## |\Z)", README.read_text(), re.MULTILINE | re.DOTALL)
    assert section, "README has no section 3"
    lines = section.group(0).splitlines()
    header = [number for number, line in enumerate(lines) if re.fullmatch(r"\|\s*Value\s*\|\s*Setting\s*\|", line)]
    assert len(header) == 1, "README section 3 has no single table of structure values"
    rows = {}
    for line in lines[header[0] + 2:]:
        if not line.startswith("|"):
            break
        fields = [field.strip() for field in line.strip().strip("|").split("|")]
        assert len(fields) == 2 and fields[0] not in rows, f"README row '{line}'"
        rows[fields[0]] = fields[1]
    assert sorted(rows) == sorted(README_VALUES)
    return rows


def femtofarads(text):
    match = re.fullmatch(r"(\d+(?:\.\d+)?) fF", text)
    assert match, f"README load '{text}' is not in fF"
    return float(match.group(1))


def single(pattern, text):
    found = re.findall(pattern, text, re.MULTILINE)
    return found[0] if len(found) == 1 else None


def scaled(value, scale):
    return None if value is None else float(value) * scale


def test_readme_structure_values(kit, tmp_path):
    readme = readme_structure_table()
    expected = {
        "Segments per wire":    int(readme["Segments per wire"]),
        "Receiver output load": femtofarads(readme["Receiver output load"]),
        "Sink output load":     femtofarads(readme["Sink output load"]),
        "Aggressor driver":     readme["Aggressor driver"],
        "Aggressor sink":       readme["Aggressor sink"],
    }

    # written views
    item = case()
    deck = deck_text(kit, tmp_path, "rise")
    sdc = structure.write_sdc(item, tmp_path / "structure.sdc").read_text()
    spef = spef_nets(write_spef(item, WIRE, tmp_path / "structure.spef").read_text())
    verilog = structure.write_verilog(item, tmp_path / "structure.v").read_text()

    found = {
        "Segments per wire": {
            "SEGMENTS":              structure.SEGMENTS,
            "deck victim ladder":    len(re.findall(r"^rv\d+ ", deck, re.MULTILINE)),
            "deck aggressor ladder": len(re.findall(r"^ra\d+ ", deck, re.MULTILINE)),
            "SPEF victim ladder":    len(spef["victim"]["resistors"]),
            "SPEF aggressor ladder": len(spef["aggr"]["resistors"]),
        },
        "Receiver output load": {
            "RECEIVER_LOAD_FF":      structure.RECEIVER_LOAD_FF,
            "deck cvout":            scaled(single(r"^cvout vout 0 (\S+)f$", deck), 1.0),
            "SDC vout":              scaled(single(r"^set_load (\S+) \[get_ports vout\]$", sdc), 1000.0),
        },
        "Sink output load": {
            "SINK_LOAD_FF":          structure.SINK_LOAD_FF,
            "deck caout":            scaled(single(r"^caout aout 0 (\S+)f$", deck), 1.0),
            "SDC aout":              scaled(single(r"^set_load (\S+) \[get_ports aout\]$", sdc), 1000.0),
        },
        "Aggressor driver": {
            "AGGRESSOR_DRIVER":      structure.AGGRESSOR_DRIVER,
            "Verilog aggressor":     single(r"^\s*(\w+) aggressor \(", verilog),
        },
        "Aggressor sink": {
            "AGGRESSOR_SINK":        structure.AGGRESSOR_SINK,
            "Verilog sink":          single(r"^\s*(\w+) sink \(", verilog),
        },
    }

    def same(value, wanted):
        if value is None or isinstance(wanted, str):
            return value == wanted
        return abs(value - wanted) <= 1e-9 * abs(wanted)

    wrong = [f"{label}: {source} is {value}, README {expected[label]}"
             for label, sources in found.items() for source, value in sources.items()
             if not same(value, expected[label])]
    assert not wrong, "\n".join(wrong)
