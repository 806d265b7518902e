# ---------------------------------------------------------------------------
# test_sta.py : OpenSTA runs, path reports and index checks
# ---------------------------------------------------------------------------

import json

import pytest

from zapcouple import structure
from zapcouple.sta import PathPoint, StaError, check_indexes, point, quiet_paths, read_path, run_sta

CELL = "sg13g2_nand2_1"
CI_SAMPLE = "tests/cases/ci_sample.toml"

# slew low, slew high, load low, load high (ps, fF)
RANGES = {CELL: (12.0, 4800.0, 0.7, 260.0)}

DRIVER_Y = {"instance": "driver", "cell": CELL, "pin": "driver/Y", "net": "victim",
            "arrival": 2.462e-10, "capacitance": 5.235e-14, "slew": 2.99e-10}
RECEIVER_A = {"instance": "receiver", "cell": CELL, "pin": "receiver/A", "net": "victim",
              "arrival": 2.499e-10, "slew": 2.99e-10}


# ---------------------------------------------------------------------------
# Path reports
# ---------------------------------------------------------------------------

def report(tmp_path, checks):
    path = tmp_path / "vin_rise.json"
    path.write_text(json.dumps({"checks": checks}))
    return path


def one_path(*points):
    return [{"type": "unconstrained", "source_path": list(points)}]


def test_read_path(tmp_path):
    points = read_path(report(tmp_path, one_path(DRIVER_Y, RECEIVER_A)))
    assert [entry.pin for entry in points] == ["driver/Y", "receiver/A"]
    assert points[0].arrival_ps == pytest.approx(246.2)
    assert points[0].slew_ps == pytest.approx(299.0)
    assert points[0].capacitance_ff == pytest.approx(52.35)
    assert points[1].capacitance_ff is None
    assert point(points, "receiver/A").arrival_ps == pytest.approx(249.9)


def test_point_not_on_path(tmp_path):
    points = read_path(report(tmp_path, one_path(DRIVER_Y)))
    with pytest.raises(StaError, match="receiver/A"):
        point(points, "receiver/A")


def test_read_path_missing(tmp_path):
    with pytest.raises(StaError, match="no report"):
        read_path(tmp_path / "vin_rise.json")


@pytest.mark.parametrize("text", ['{"checks": [', "", "report_checks", '{"paths": []}', "[1, 2]"])
def test_read_path_garbled(tmp_path, text):
    path = tmp_path / "vin_rise.json"
    path.write_text(text)
    with pytest.raises(StaError, match="not a path report"):
        read_path(path)


@pytest.mark.parametrize("count", [0, 2])
def test_read_path_count(tmp_path, count):
    checks = one_path(DRIVER_Y, RECEIVER_A) * count
    with pytest.raises(StaError, match=f"{count} paths"):
        read_path(report(tmp_path, checks))


@pytest.mark.parametrize("key", ["slew", "arrival", "pin"])
def test_read_path_point_missing_field(tmp_path, key):
    broken = {name: value for name, value in RECEIVER_A.items() if name != key}
    with pytest.raises(StaError, match="unreadable path point"):
        read_path(report(tmp_path, one_path(DRIVER_Y, broken)))


@pytest.mark.parametrize("key, value", [("slew", "fast"), ("arrival", None), ("capacitance", "1fF")])
def test_read_path_point_garbled_field(tmp_path, key, value):
    with pytest.raises(StaError, match="unreadable path point"):
        read_path(report(tmp_path, one_path({**DRIVER_Y, key: value}, RECEIVER_A)))


def test_read_path_checks_not_a_list(tmp_path):
    with pytest.raises(StaError, match="not a path report"):
        read_path(report(tmp_path, None))


@pytest.mark.parametrize("key, value", [("arrival", "nan"), ("slew", "inf"), ("capacitance", "nan")])
def test_read_path_point_not_finite(tmp_path, key, value):
    with pytest.raises(StaError, match="not finite"):
        read_path(report(tmp_path, one_path({**DRIVER_Y, key: value}, RECEIVER_A)))


def test_read_path_no_points(tmp_path):
    with pytest.raises(StaError, match="no points"):
        read_path(report(tmp_path, one_path()))


# ---------------------------------------------------------------------------
# Index checks
# ---------------------------------------------------------------------------

def input_pin(slew_ps, cell=CELL):
    return PathPoint("receiver/A", cell, 250.0, slew_ps, None)


def output_pin(load_ff, cell=CELL):
    return PathPoint("driver/Y", cell, 246.0, 300.0, load_ff)


@pytest.mark.parametrize("slew", [11.99, 4800.01])
def test_slew_outside(slew):
    faults = check_indexes([input_pin(slew)], RANGES)
    assert len(faults) == 1
    assert "receiver/A" in faults[0] and "slew" in faults[0]


@pytest.mark.parametrize("slew", [12.0, 12.01, 4799.99, 4800.0])
def test_slew_inside(slew):
    assert check_indexes([input_pin(slew)], RANGES) == []


@pytest.mark.parametrize("load", [0.69, 260.01])
def test_load_outside(load):
    faults = check_indexes([output_pin(load)], RANGES)
    assert len(faults) == 1
    assert "driver/Y" in faults[0] and "load" in faults[0]


@pytest.mark.parametrize("load", [0.7, 0.71, 259.99, 260.0])
def test_load_inside(load):
    assert check_indexes([output_pin(load)], RANGES) == []


def test_cell_without_table():
    faults = check_indexes([input_pin(300.0, cell="nokit_cell")], RANGES)
    assert len(faults) == 1
    assert "nokit_cell" in faults[0]


def test_ports_ignored():
    ports = [PathPoint("vin", "structure", 0.0, 1.0, 9999.0),
             PathPoint("vout", "structure", 385.0, 99999.0, None)]
    assert check_indexes(ports, RANGES) == []


def test_every_fault_listed():
    points = [output_pin(0.5), input_pin(5000.0), input_pin(300.0, cell="nokit_cell")]
    assert len(check_indexes(points, RANGES)) == 3


# ---------------------------------------------------------------------------
# OpenSTA runs
# ---------------------------------------------------------------------------

def script(tmp_path, text):
    path = tmp_path / "probe.tcl"
    path.write_text(text)
    return path


@pytest.mark.slow
def test_run_sta_clean(tmp_path):
    text = run_sta(script(tmp_path, 'puts "clean run"\n'), tmp_path)
    assert "clean run" in text
    assert (tmp_path / "sta.log").read_text() == text


@pytest.mark.slow
def test_run_sta_printed_warning(tmp_path):
    with pytest.raises(StaError, match="Warning: test"):
        run_sta(script(tmp_path, 'puts "Warning: test"\n'), tmp_path)


@pytest.mark.slow
def test_run_sta_link_warning(tmp_path):
    # exits 0, so only the log line shows the black box
    (tmp_path / "probe.v").write_text("module probe (a);\n  input a;\n  nokit_cell u1 (.A(a));\nendmodule\n")
    with pytest.raises(StaError, match="Warning"):
        run_sta(script(tmp_path, "read_verilog probe.v\nlink_design probe\n"), tmp_path)


@pytest.mark.slow
def test_run_sta_error(tmp_path):
    with pytest.raises(StaError, match="nokit.lib"):
        run_sta(script(tmp_path, "read_liberty nokit.lib\n"), tmp_path)


@pytest.mark.slow
def test_quiet_paths(kit, tt_liberty, tmp_path, request):
    case = structure.load_grid(request.config.rootpath / CI_SAMPLE)[0]
    assert case.length_um == 300.0
    verilog = structure.write_verilog(case, tmp_path / "structure.v")
    spef = structure.write_spef(case, kit.wire_values(), tmp_path / "structure.spef")
    sdc = structure.write_sdc(case, tmp_path / "structure.sdc")
    paths = quiet_paths(tmp_path, tt_liberty, verilog, spef, sdc)

    # four reports
    assert set(paths) == {(port, edge) for port in ("vin", "ain") for edge in ("rise", "fall")}
    for port, edge in paths:
        assert (tmp_path / f"{port}_{edge}.json").is_file()

    # victim path in order
    victim = paths[("vin", case.edge)]
    pins = [entry.pin for entry in victim]
    stages = ["driver/Y", "receiver/A", "vout"]
    assert all(pin in pins for pin in stages)
    assert [pin for pin in pins if pin in stages] == stages
    arrivals = [point(victim, pin).arrival_ps for pin in stages]
    assert arrivals == sorted(set(arrivals))
    assert arrivals[0] > 0
