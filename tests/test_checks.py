# ---------------------------------------------------------------------------
# test_checks.py : independent checks of the bench
# ---------------------------------------------------------------------------

import dataclasses
import re

import pytest

from zapcouple import bench, checks, configs, structure
from zapcouple.checks import (
    DECK_LOAD_PCT,
    SPEF_TOTAL_PCT,
    CheckError,
    deck_connections,
    path_spice_deck,
    read_deck_ground_caps,
    read_deck_instances,
    read_deck_parameters,
    read_sdc_loads,
    read_spef,
    read_spef_pins,
    read_verilog_pins,
    spef_totals,
    within,
)
from zapcouple.runner import Deck, check_deck

CELL      = "sg13g2_nand2_1"
CI_SAMPLE = "tests/cases/ci_sample.toml"
CASE      = structure.Case(CELL, 300.0, 0.5, 40.0, "rise")


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value, passed", [(101.99, True), (102.01, False), (98.01, True), (97.99, False)])
def test_within_percent(value, passed):
    assert within(value, 100.0, 2.0) is passed


@pytest.mark.parametrize("value, passed", [(10.99, True), (11.01, False), (9.01, True), (8.99, False)])
def test_within_absolute(value, passed):
    assert within(value, 10.0, 2.0, 1.0) is passed


def test_within_percent_larger():
    # 2 % of 100 is 2, above the 0.5 absolute
    assert within(101.9, 100.0, 2.0, 0.5)
    assert not within(102.1, 100.0, 2.0, 0.5)


def test_within_absolute_larger():
    # 2 % of 10 is 0.2, below the 1.0 absolute
    assert within(10.9, 10.0, 2.0, 1.0)
    assert not within(11.1, 10.0, 2.0, 1.0)


def test_within_negative_reference():
    assert within(-101.9, -100.0, 2.0)
    assert not within(-102.1, -100.0, 2.0)


# ---------------------------------------------------------------------------
# SPEF totals
# ---------------------------------------------------------------------------

@pytest.fixture
def wire(kit):
    return kit.wire_values()


@pytest.fixture
def spef(wire, tmp_path):
    return structure.write_spef(CASE, wire, tmp_path / "structure.spef")


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count
    path.write_text(text.replace(old, new, count))
    return path


def cap_line(text, net, node):
    inside = None
    for line in text.splitlines():
        if line.startswith("*D_NET"):
            inside = line.split()[1]
        fields = line.split()
        if inside == net and len(fields) == 3 and fields[1] == node:
            return line
    raise AssertionError(f"no ground capacitor at {node} on {net}")


def raise_ground(path, wire, share):
    text = path.read_text()
    line = cap_line(text, "victim", "victim:5")
    number, node, value = line.split()
    raised = float(value) + share * wire.ground_ff_per_um * CASE.length_um
    path.write_text(text.replace(line, f"{number} {node} {raised:.6f}"))
    return path


def test_read_spef(spef, wire):
    nets = read_spef(spef)
    assert set(nets) == {"victim", "aggr"}
    assert nets["victim"]["ground"] == pytest.approx(wire.ground_ff_per_um * CASE.length_um, rel=1e-5)
    assert nets["aggr"]["coupling"] == pytest.approx(nets["victim"]["coupling"])


def test_read_spef_missing(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        read_spef(tmp_path / "nokit.spef")


def test_read_spef_garbled_value(spef):
    line = cap_line(spef.read_text(), "victim", "victim:3")
    edit(spef, line, line.replace(".", ".x", 1))
    with pytest.raises(CheckError, match="unreadable value"):
        read_spef(spef)


def test_read_spef_short_line(spef):
    line = cap_line(spef.read_text(), "aggr", "aggr:4")
    edit(spef, line, " ".join(line.split()[1:]))
    with pytest.raises(CheckError, match="unreadable line"):
        read_spef(spef)


@pytest.mark.parametrize("old, new", [("*C_UNIT 1 FF", "*C_UNIT 1 PF"),
                                      ("*C_UNIT 1 FF", "*C_UNIT 1000 FF"),
                                      ("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM"),
                                      ("*C_UNIT 1 FF\n", "")])
def test_read_spef_units(spef, old, new):
    edit(spef, old, new)
    with pytest.raises(CheckError, match="units"):
        read_spef(spef)


def test_read_spef_no_net(spef):
    header = spef.read_text().split("*D_NET", 1)[0]
    spef.write_text(header)
    with pytest.raises(CheckError, match="no \\*D_NET"):
        read_spef(spef)


def test_read_spef_garbled_total(spef):
    total = re.search(r"^\*D_NET victim (\S+)$", spef.read_text(), re.MULTILINE).group(1)
    edit(spef, f"*D_NET victim {total}", f"*D_NET victim {total}x")
    with pytest.raises(CheckError, match="D_NET"):
        read_spef(spef)


def test_spef_totals_pass(spef, wire):
    outcome = spef_totals(CASE, wire, spef)
    assert outcome.name == "spef_totals"
    assert outcome.passed, outcome.detail


def test_spef_totals_ground_just_inside(spef, wire):
    outcome = spef_totals(CASE, wire, raise_ground(spef, wire, 0.0009))
    assert outcome.passed, outcome.detail


def test_spef_totals_ground_just_past(spef, wire):
    assert SPEF_TOTAL_PCT == 0.1
    outcome = spef_totals(CASE, wire, raise_ground(spef, wire, 0.0011))
    assert not outcome.passed
    assert "victim ground" in outcome.detail


def test_spef_totals_coupling_scaled(wire, tmp_path):
    scaled = dataclasses.replace(wire, coupling_ff_per_um=wire.coupling_ff_per_um * 1000)
    spef = structure.write_spef(CASE, scaled, tmp_path / "structure.spef")
    outcome = spef_totals(CASE, wire, spef)
    assert not outcome.passed
    assert "victim coupling" in outcome.detail
    assert "aggr coupling" in outcome.detail


def test_spef_totals_wrong_length(spef, wire):
    outcome = spef_totals(dataclasses.replace(CASE, length_um=301.0), wire, spef)
    assert not outcome.passed


def test_spef_totals_missing_net(spef, wire):
    spef.write_text(spef.read_text().split("*D_NET aggr", 1)[0])
    outcome = spef_totals(CASE, wire, spef)
    assert not outcome.passed
    assert "net aggr is missing" in outcome.detail


def test_spef_totals_missing_file(wire, tmp_path):
    with pytest.raises(CheckError):
        spef_totals(CASE, wire, tmp_path / "structure.spef")


# ---------------------------------------------------------------------------
# Deck connections
# ---------------------------------------------------------------------------

@pytest.fixture
def views(kit, wire, tmp_path):
    thresholds = kit.thresholds(configs.configuration("tt").shipped_lib)
    verilog = structure.write_verilog(CASE, tmp_path / "structure.v")
    spef = structure.write_spef(CASE, wire, tmp_path / "structure.spef")
    deck = tmp_path / "quiet.sp"
    structure.write_deck(kit, CASE, wire, thresholds, deck, "* models", "* options", "cells.spice", 1.2)
    sdc = structure.write_sdc(CASE, tmp_path / "structure.sdc")
    return deck, verilog, spef, sdc


def instance_line(deck, name):
    lines = [line for line in deck.read_text().splitlines() if line.startswith(name + " ")]
    assert len(lines) == 1
    return lines[0]


def test_deck_connections_pass(kit, views):
    outcome = deck_connections(kit, CASE, *views)
    assert outcome.name == "deck_connections"
    assert outcome.passed, outcome.detail


def test_deck_connections_swapped_inputs(kit, views):
    deck = views[0]
    line = instance_line(deck, "xreceiver")
    ports = kit.subckt_ports(CELL)
    fields = line.split()
    a, b = ports.index("A") + 1, ports.index("B") + 1
    fields[a], fields[b] = fields[b], fields[a]
    edit(deck, line, " ".join(fields))
    outcome = deck_connections(kit, CASE, *views)
    assert not outcome.passed
    assert "receiver/A" in outcome.detail and "receiver/B" in outcome.detail


@pytest.mark.parametrize("instance", ["xdriver", "xsink"])
def test_deck_connections_missing_instance(kit, views, instance):
    deck = views[0]
    edit(deck, instance_line(deck, instance) + "\n", "")
    outcome = deck_connections(kit, CASE, *views)
    assert not outcome.passed
    assert f"{instance[1:]}/A is not in the deck" in outcome.detail


def test_deck_connections_far_node(kit, views):
    deck = views[0]
    line = instance_line(deck, "xreceiver")
    edit(deck, line, line.replace(f"victim_{structure.SEGMENTS}", "victim_9"))
    outcome = deck_connections(kit, CASE, *views)
    assert not outcome.passed
    assert "receiver/A is on victim_9" in outcome.detail


def test_deck_connections_wrong_cell(kit, views):
    deck = views[0]
    line = instance_line(deck, "xreceiver")
    edit(deck, line, line.replace(CELL, "sg13g2_nor2_1"))
    assert not deck_connections(kit, CASE, *views).passed


def test_deck_connections_swapped_supplies(kit, views):
    deck = views[0]
    line = instance_line(deck, "xreceiver")
    assert line.endswith(f" vdd vss {CELL}")
    edit(deck, line, line.replace(f" vdd vss {CELL}", f" vss vdd {CELL}"))
    assert not deck_connections(kit, CASE, *views).passed


# port loads
LOAD_LINES = {"vout": "cvout", "aout": "caout"}
PORT_LOADS = {"vout": structure.RECEIVER_LOAD_FF, "aout": structure.SINK_LOAD_FF}


def load_line(deck, port):
    return instance_line(deck, LOAD_LINES[port])


def sdc_line(sdc, port):
    lines = [line for line in sdc.read_text().splitlines()
             if line.startswith("set_load ") and line.endswith(f"[get_ports {port}]")]
    assert len(lines) == 1
    return lines[0]


@pytest.mark.parametrize("port", sorted(LOAD_LINES))
def test_deck_connections_load_dropped(kit, views, port):
    deck = views[0]
    edit(deck, load_line(deck, port) + "\n", "")
    outcome = deck_connections(kit, CASE, *views)
    assert not outcome.passed
    assert f"{port} carries 0 fF in the deck, {PORT_LOADS[port]:g} fF by the SDC" in outcome.detail


@pytest.mark.parametrize("port", sorted(LOAD_LINES))
@pytest.mark.parametrize("share, passed", [(0.0009, True), (0.0011, False),
                                           (-0.0009, True), (-0.0011, False)])
def test_deck_connections_load_bound(kit, views, port, share, passed):
    assert DECK_LOAD_PCT == 0.1
    deck = views[0]
    line = load_line(deck, port)
    edit(deck, line, f"{LOAD_LINES[port]} {port} 0 {PORT_LOADS[port] * (1 + share):.6g}f")
    outcome = deck_connections(kit, CASE, *views)
    assert outcome.passed is passed, outcome.detail
    if not passed:
        assert f"{port} carries" in outcome.detail


def test_deck_connections_load_split(kit, views):
    # ground written first on one of them, and in pF
    deck = views[0]
    load = PORT_LOADS["vout"]
    edit(deck, load_line(deck, "vout"), f"cvout vout 0 {load * 0.4:g}f\ncvout2 0 vout {load * 0.6 / 1000:g}p")
    outcome = deck_connections(kit, CASE, *views)
    assert outcome.passed, outcome.detail


def test_deck_connections_load_added(kit, views):
    deck = views[0]
    line = load_line(deck, "vout")
    edit(deck, line, f"{line}\ncextra vout 0 1f")
    outcome = deck_connections(kit, CASE, *views)
    assert not outcome.passed
    assert f"vout carries {PORT_LOADS['vout'] + 1:g} fF in the deck" in outcome.detail


def test_deck_connections_no_sdc_load(kit, views):
    sdc = views[3]
    edit(sdc, sdc_line(sdc, "aout") + "\n", "")
    outcome = deck_connections(kit, CASE, *views)
    assert not outcome.passed
    assert "aout has no set_load in the SDC" in outcome.detail


def test_deck_connections_sdc_missing(kit, views):
    views[3].unlink()
    with pytest.raises(CheckError, match="does not exist"):
        deck_connections(kit, CASE, *views)


@pytest.mark.parametrize("line", ["set_load 0.01x [get_ports vout]",
                                  "set_load [get_ports vout]",
                                  "set_load -pin_load 0.01 [get_ports vout]",
                                  "set_load nan [get_ports vout]"])
def test_deck_connections_sdc_unreadable(kit, views, line):
    edit(views[3], sdc_line(views[3], "vout"), line)
    with pytest.raises(CheckError, match="unreadable set_load"):
        deck_connections(kit, CASE, *views)


def test_read_sdc_loads(views):
    assert read_sdc_loads(views[3]) == {"vout": pytest.approx(PORT_LOADS["vout"] / 1000),
                                        "aout": pytest.approx(PORT_LOADS["aout"] / 1000)}


def test_read_sdc_loads_twice(views):
    sdc = edit(views[3], sdc_line(views[3], "aout"), sdc_line(views[3], "vout"))
    with pytest.raises(CheckError, match="second set_load"):
        read_sdc_loads(sdc)


def test_read_sdc_loads_none(tmp_path):
    path = tmp_path / "structure.sdc"
    path.write_text("set_input_transition 0.04 [get_ports vin]\n")
    with pytest.raises(CheckError, match="no set_load"):
        read_sdc_loads(path)


def test_read_deck_ground_caps(views):
    totals = read_deck_ground_caps(views[0])
    assert totals["vout"] == pytest.approx(PORT_LOADS["vout"])
    assert totals["aout"] == pytest.approx(PORT_LOADS["aout"])
    assert "victim_0" in totals and "aggr_0" in totals


@pytest.mark.parametrize("value", ["10", "10.0x", "1e-14", "f"])
def test_read_deck_ground_caps_garbled(views, value):
    deck = views[0]
    line = load_line(deck, "vout")
    edit(deck, line, f"cvout vout 0 {value}")
    with pytest.raises(CheckError, match="unreadable capacitor value"):
        read_deck_ground_caps(deck)


def test_read_deck_ground_caps_missing(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        read_deck_ground_caps(tmp_path / "quiet.sp")


# deck parameters
def test_read_deck_ground_caps_parameters(views, wire):
    totals = read_deck_ground_caps(views[0])
    net = structure.network(CASE, wire)
    for k in range(structure.SEGMENTS + 1):
        assert totals[f"victim_{k}"] == pytest.approx(net.victim_ground[k], rel=1e-5)
        assert totals[f"aggr_{k}"] == pytest.approx(net.aggressor_ground[k], rel=1e-5)


def test_read_deck_parameters(views, wire):
    values = read_deck_parameters(views[0])
    assert values["rseg"] == f"{structure.network(CASE, wire).resistance:.6g}"
    assert values["cc0"] == "0f"
    assert values["vfrom"] == "0" and values["vto"] == "1.2"


def test_read_deck_ground_caps_unknown_parameter(views):
    edit(views[0], "cv3 victim_3 0 {cv3}", "cv3 victim_3 0 {cv33}")
    with pytest.raises(CheckError, match="unknown parameter 'cv33'"):
        read_deck_ground_caps(views[0])


@pytest.mark.parametrize("value", ["3.137", "3.137x", "{cv2}*2", "2*cv2"])
def test_read_deck_ground_caps_garbled_parameter(views, value):
    text = views[0].read_text()
    old = re.search(r"\bcv3=\S+", text).group(0)
    edit(views[0], old, f"cv3={value}")
    with pytest.raises(CheckError, match="unreadable"):
        read_deck_ground_caps(views[0])


@pytest.mark.parametrize("line", [".param rseg 13.2", ".param rseg=", ".param", ".param rseg=13.2 =4"])
def test_read_deck_parameters_unreadable(views, line):
    old = re.search(r"^\.param rseg=\S+$", views[0].read_text(), re.MULTILINE).group(0)
    edit(views[0], old, line)
    with pytest.raises(CheckError, match="unreadable .param line"):
        read_deck_parameters(views[0])


def test_read_deck_parameters_twice(views):
    old = re.search(r"^\.param rseg=\S+$", views[0].read_text(), re.MULTILINE).group(0)
    edit(views[0], old, f"{old}\n.param rseg=1")
    with pytest.raises(CheckError, match="rseg is set twice"):
        read_deck_parameters(views[0])


@pytest.mark.parametrize("load, passed", [(PORT_LOADS["vout"], True), (PORT_LOADS["vout"] * 2, False)])
def test_deck_connections_load_parameter(kit, views, load, passed):
    deck = views[0]
    edit(deck, load_line(deck, "vout"), f".param cload={load:g}f\ncvout vout 0 {{cload}}")
    outcome = deck_connections(kit, CASE, *views)
    assert outcome.passed is passed, outcome.detail


def test_deck_connections_load_unknown_parameter(kit, views):
    edit(views[0], load_line(views[0], "vout"), "cvout vout 0 'cload'")
    with pytest.raises(CheckError, match="unknown parameter 'cload'"):
        deck_connections(kit, CASE, *views)


def test_read_deck_continuation_line(views):
    line = load_line(views[0], "vout")
    edit(views[0], line, "cvout vout 0\n+ 10f")
    with pytest.raises(CheckError, match="continuation"):
        read_deck_ground_caps(views[0])


def test_read_verilog_pins(views):
    pins = read_verilog_pins(views[1])
    assert pins[("receiver", "A")] == "victim"
    assert pins[("driver", "B")] == "1'b1"
    assert len(pins) == 10


def test_read_verilog_pins_no_instance(tmp_path):
    path = tmp_path / "structure.v"
    path.write_text("module structure (vin, vout);\n  input vin;\n  output vout;\nendmodule\n")
    with pytest.raises(CheckError, match="no instance"):
        read_verilog_pins(path)


def test_read_spef_pins(views):
    pins = read_spef_pins(views[2])
    assert pins[("driver", "Y")] == ("victim", 0)
    assert pins[("receiver", "A")] == ("victim", structure.SEGMENTS)
    assert pins[("sink", "A")] == ("aggr", structure.SEGMENTS)


def test_read_spef_pins_two_drivers(views):
    spef = edit(views[2], "*I receiver:A I", "*I receiver:A O")
    with pytest.raises(CheckError, match="2 drivers"):
        read_spef_pins(spef)


def test_read_spef_pins_no_driver(views):
    spef = edit(views[2], "*I aggressor:X O", "*I aggressor:X I")
    with pytest.raises(CheckError, match="0 drivers"):
        read_spef_pins(spef)


def test_read_spef_pins_off_ladder(views):
    spef = edit(views[2], "*I receiver:A I", "*I receiver:A I\n*I nokit:A I")
    with pytest.raises(CheckError, match="nokit:A is not on its resistor ladder"):
        read_spef_pins(spef)


def test_read_spef_pins_broken_ladder(views):
    spef = edit(views[2], "5 victim:4 victim:5 ", "5 victim:4 nokit:5 ")
    with pytest.raises(CheckError, match="one ladder"):
        read_spef_pins(spef)


def test_read_deck_instances(kit, views):
    pins = read_deck_instances(views[0], kit)
    assert pins[("receiver", "A")] == f"victim_{structure.SEGMENTS}"
    assert pins[("receiver", "B")] == "vdd"


@pytest.mark.parametrize("change", ["drop", "add"])
def test_read_deck_instances_node_count(kit, views, change):
    deck = views[0]
    line = instance_line(deck, "xreceiver")
    fields = line.split()
    fields = fields[:2] + fields[3:] if change == "drop" else fields[:2] + ["vss"] + fields[2:]
    edit(deck, line, " ".join(fields))
    with pytest.raises(CheckError, match="xreceiver"):
        read_deck_instances(deck, kit)


def test_read_deck_instances_parameter_node(kit, views):
    deck = views[0]
    line = instance_line(deck, "xreceiver")
    edit(deck, line, line.replace(f"victim_{structure.SEGMENTS}", "{far}"))
    with pytest.raises(CheckError, match="unreadable node"):
        read_deck_instances(deck, kit)


def test_read_deck_instances_none(kit, tmp_path):
    path = tmp_path / "quiet.sp"
    path.write_text("* empty\nvdd vdd 0 1.2\n.end\n")
    with pytest.raises(CheckError, match="no instance"):
        read_deck_instances(path, kit)


# ---------------------------------------------------------------------------
# write_path_spice deck
# ---------------------------------------------------------------------------

WRITTEN = """\
* Path from vin ^ to vout ^
.include "run/models.inc"
.include "run/path.sp_1.subckt"
.tran 1e-13 1.25e-09

.print tran v(vin) v(driver/A) v(driver/Y) v(receiver/A) v(vout)

v1 vin 0 pwl(
+0.000e+00 0.000e+00
+6.667e-11 1.200e+00
+)

xstage1 vin driver/A stage1
xstage2 driver/A driver/Y receiver/A stage2

.subckt stage2 driver/A driver/Y receiver/A
xdriver driver/Y driver/A driver/B driver/VDD driver/VSS sg13g2_nand2_1
v1 driver/B 0 1.200
R1 driver/Y victim:1 1.320e+01
C3 victim:1 0 3.137e-15
.ends

.end
"""
MEASURES = ["quiet_delay trig v(vin) val=0.6 rise=1 targ v(receiver_A) val=0.6 fall=last"]


@pytest.fixture
def rewritten():
    return path_spice_deck(WRITTEN, MEASURES, 1.0, 3166.5, 10.0)


def test_path_deck_drops_analysis(rewritten):
    lines = rewritten.splitlines()
    assert not [line for line in lines if re.match(r"\s*\.(tran|print)\b", line, re.IGNORECASE)]
    assert [line for line in lines if line.strip().lower() == ".end"] == [".end"]
    assert lines[-1] == ".end"
    assert ".ends" in lines


def test_path_deck_node_names(rewritten):
    body = [line for line in rewritten.splitlines() if not line.startswith(".include")]
    assert not [line for line in body if "/" in line or ":" in line]
    assert "xstage2 driver_A driver_Y receiver_A stage2" in body
    assert "R1 driver_Y victim_1 1.320e+01" in body
    assert "xdriver driver_Y driver_A driver_B driver_VDD driver_VSS sg13g2_nand2_1" in body


def test_path_deck_includes_kept(rewritten):
    includes = [line for line in rewritten.splitlines() if line.startswith(".include")]
    assert includes == ['.include "run/models.inc"', '.include "run/path.sp_1.subckt"']


def test_path_deck_control(rewritten):
    block = rewritten.split(".control\n", 1)[1].split(".endc\n", 1)[0].splitlines()
    assert block[0] == "set num_threads=1"
    assert block[1] == "tran 1p 3166.5p"
    assert block[2:] == [f"meas tran {measure}" for measure in MEASURES]
    check_deck(Deck("path_spice", rewritten))


def test_path_deck_end_load(rewritten):
    lines = rewritten.splitlines()
    assert "cendload vout 0 10f" in lines
    assert lines.index("cendload vout 0 10f") < lines.index(".control")


# ---------------------------------------------------------------------------
# write_path_spice deck settling
# ---------------------------------------------------------------------------

VDD        = 1.2
BENCH      = {"quiet_delay": 244.0, "quiet_slew": 300.0}
PIN        = "receiver_A"


def deck_measures(far=0.0, out=VDD, delay=244.5e-12, slew=299.5e-12):
    # the rise case: the receiver pin falls to 0 V and the output rises to the supply
    return {"quiet_delay": delay, "quiet_slew": slew, "settle_far": far, "settle_out": out}


@pytest.mark.parametrize("far, out, passed", [
    (0.0, VDD, True),
    (0.0119, VDD - 0.0119, True),
    (0.0121, VDD, False),
    (-0.0121, VDD, False),
    (0.0, VDD - 0.0121, False),
    (0.0, VDD + 0.0121, False),
])
def test_path_spice_settle_limit(far, out, passed):
    outcomes = checks.path_spice_verdicts(CASE, deck_measures(far, out), BENCH, VDD, PIN)
    assert [outcome.name for outcome in outcomes] == ["path_spice_quiet_delay", "path_spice_quiet_slew"]
    assert [outcome.passed for outcome in outcomes] == [passed, passed]
    if not passed:
        node = PIN if abs(far) > 0.012 else "vout"
        assert all(f"window of the write_path_spice deck is too short: {node} is at" in outcome.detail
                   for outcome in outcomes)


def test_path_spice_settle_fault_wins_over_agreement():
    # figures that agree do not pass a deck whose far end has not settled
    outcomes = checks.path_spice_verdicts(CASE, deck_measures(far=0.3), BENCH, VDD, PIN)
    assert not any(outcome.passed for outcome in outcomes)


def test_path_spice_fall_case_rails():
    fall = dataclasses.replace(CASE, edge="fall")
    settled = deck_measures(far=VDD, out=0.0)
    assert all(outcome.passed for outcome in checks.path_spice_verdicts(fall, settled, BENCH, VDD, PIN))
    assert not any(outcome.passed for outcome in checks.path_spice_verdicts(fall, deck_measures(), BENCH, VDD, PIN))


@pytest.mark.parametrize("delay, passed", [(248.8e-12, True), (249.0e-12, False),
                                           (239.3e-12, True), (239.0e-12, False)])
def test_path_spice_delay_limit(delay, passed):
    # 2 % of the deck's own figure, about 4.8 ps here, so the 1 ps floor does not apply
    outcome = checks.path_spice_verdicts(CASE, deck_measures(delay=delay), BENCH, VDD, PIN)[0]
    assert outcome.passed is passed


@pytest.mark.parametrize("name", ["settle_far", "settle_out"])
def test_path_spice_settle_missing(name):
    measured = deck_measures()
    del measured[name]
    with pytest.raises(KeyError, match=name):
        checks.path_spice_verdicts(CASE, measured, BENCH, VDD, PIN)


def test_path_spice_measures_in_deck(kit, tt_liberty, tmp_path, monkeypatch):
    # the deck that would run carries both settle measures at the window end
    setup = bench.standalone_setup(kit, configs.configuration("tt"), tt_liberty, tmp_path)
    decks = []

    def capture(found, *arguments, **options):
        decks.extend(found)
        raise CheckError("stopped before ngspice")
    monkeypatch.setattr(checks, "run_decks", capture)
    monkeypatch.setattr(checks, "run_sta", lambda script, folder: (folder / "path.sp").write_text(WRITTEN))
    with pytest.raises(CheckError, match="stopped before ngspice"):
        checks.path_spice(setup, CASE, BENCH, 3166.67, 5.0)
    assert decks[0].measures == ["quiet_delay", "quiet_slew", "settle_far", "settle_out"]
    control = decks[0].text.split(".control\n", 1)[1]
    assert "tran 5p 3166.67p\n" in control
    assert "meas tran settle_far find v(receiver_A) at=3166.67p\n" in control
    assert "meas tran settle_out find v(vout) at=3166.67p\n" in control
