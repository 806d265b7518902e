# ---------------------------------------------------------------------------
# test_sta.py : OpenSTA runs, path reports and index checks
# ---------------------------------------------------------------------------

import csv
from pathlib import Path

import pytest

from zapcouple import bench, configs, structure
from zapcouple.sta import PathPoint, StaError, check_indexes, point, quiet_paths, read_report, run_sta

CELL = "sg13g2_nand2_1"
CI_SAMPLE = "tests/cases/ci_sample.toml"

# slew low, slew high, load low, load high (ps, fF)
RANGES = {CELL: (12.0, 4800.0, 0.7, 260.0)}

# ns per Liberty time unit and pF per capacitance unit, in ps and fF
NS, PF = 1000.0, 1000.0

# quiet.tcl's report of the CI rise case (vin rise, max path) with the tt Liberty of
# zapcouple characterise, as OpenSTA wrote it through sta.quiet_paths
QUIET_REPORT = Path(__file__).parent / "cases" / "quiet_vin_rise_L300.rpt"


# ---------------------------------------------------------------------------
# Path reports
# ---------------------------------------------------------------------------

REPORT = """\
Startpoint: vin (input port)
Endpoint: vout (output port)
Path Group: unconstrained
Path Type: {kind}

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000 ^ input external delay
   0.003749    0.040000    0.000000    0.000000 ^ vin (in)
               0.040000    0.000000    0.000000 ^ driver/A (sg13g2_nand2_1)
   0.052352    0.298991    0.246217    0.246217 v driver/Y (sg13g2_nand2_1)
               0.299055    0.003697    0.249914 v receiver/A (sg13g2_nand2_1)
   0.010000    0.102858    0.134890    0.384805 ^ receiver/Y (sg13g2_nand2_1)
               0.102858    0.000000    0.384805 ^ vout (out)
                                       {arrival}   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)


"""


def write_report(tmp_path, kinds=("min", "max"), arrival="0.384805", extra=""):
    path = tmp_path / "annotated_rise.rpt"
    path.write_text("".join(REPORT.format(kind=kind, arrival=arrival) for kind in kinds) + extra)
    return path


def test_read_report(tmp_path):
    paths = read_report(write_report(tmp_path), NS, PF)
    assert set(paths) == {"min", "max"}
    found = paths["max"]
    assert [entry.pin for entry in found.points] == \
        ["vin", "driver/A", "driver/Y", "receiver/A", "receiver/Y", "vout"]
    pin = point(found.points, "receiver/A")
    assert pin.arrival_ps == pytest.approx(249.914)
    assert pin.slew_ps == pytest.approx(299.055)
    assert pin.capacitance_ff is None
    assert pin.cell == CELL
    assert point(found.points, "driver/Y").capacitance_ff == pytest.approx(52.352)
    assert point(found.points, "vout").cell == "structure"
    assert found.edge("receiver/A") == "fall" and found.edge("vout") == "rise"
    assert found.arrival_ps == pytest.approx(384.805)


def test_read_report_missing(tmp_path):
    with pytest.raises(StaError, match="no report"):
        read_report(tmp_path / "annotated_rise.rpt", NS, PF)


@pytest.mark.parametrize("kinds, message", [(("min",), "no max path"), (("max",), "no min path"),
                                            (("min", "max", "max"), "two max paths"), ((), "no min path")])
def test_read_report_path_count(tmp_path, kinds, message):
    with pytest.raises(StaError, match=message):
        read_report(write_report(tmp_path, kinds), NS, PF)


@pytest.mark.parametrize("kinds, message", [(("min",), "a min path where only max was asked for"),
                                            ((), "no max path"), (("max", "max"), "two max paths")])
def test_read_report_max_only(tmp_path, kinds, message):
    with pytest.raises(StaError, match=message):
        read_report(write_report(tmp_path, kinds), NS, PF, ("max",))


def test_read_report_arrival_disagrees(tmp_path):
    with pytest.raises(StaError, match="data arrival time"):
        read_report(write_report(tmp_path, arrival="0.384905"), NS, PF)


@pytest.mark.parametrize("old, new", [
    ("0.299055    0.003697", "0.299055    0.0036x7"),
    ("               0.299055    0.003697    0.249914 v receiver/A (sg13g2_nand2_1)",
     "                           0.003697    0.249914 v receiver/A (sg13g2_nand2_1)"),
    ("Cap        Slew", "Slew        Cap"),
    ("(Path is unconstrained)", "(Path is unconstrained) slack 0.1"),
    ("0.299055    0.003697", "nan    0.003697"),
    ("0.299055    0.003697", "inf    0.003697"),
])
def test_read_report_garbled(tmp_path, old, new):
    path = write_report(tmp_path)
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(StaError, match="unparsed line|no slew"):
        read_report(path, NS, PF)


def test_read_report_line_before_path(tmp_path):
    path = write_report(tmp_path)
    path.write_text("Warning: nokit\n" + path.read_text())
    with pytest.raises(StaError, match="before the first path"):
        read_report(path, NS, PF)


def test_read_report_no_path(tmp_path):
    # what OpenSTA writes when a table holds NaN throughout
    path = tmp_path / "vin_rise.rpt"
    path.write_text("No paths found.\n")
    with pytest.raises(StaError, match="vin_rise.rpt:1: OpenSTA found no path"):
        read_report(path, NS, PF, ("max",))


# ---------------------------------------------------------------------------
# Quiet figures from OpenSTA's own report
# ---------------------------------------------------------------------------

def test_quiet_report_six_decimals():
    points = read_report(QUIET_REPORT, NS, PF, ("max",))["max"].points
    pin, output = point(points, "receiver/A"), point(points, "vout")
    # the JSON report of the same run gave 249.9, 299.1 and 384.8 ps
    assert pin.arrival_ps == pytest.approx(249.914, abs=1e-9)
    assert pin.slew_ps == pytest.approx(299.055, abs=1e-9)
    assert output.arrival_ps == pytest.approx(384.805, abs=1e-9)
    assert point(points, "driver/Y").capacitance_ff == pytest.approx(52.352, abs=1e-9)


def test_quiet_figures_in_summary(kit, tmp_path, monkeypatch):
    points = read_report(QUIET_REPORT, NS, PF, ("max",))["max"].points
    monkeypatch.setattr(bench, "quiet_paths", lambda *arguments: {
        (port, edge): points for port in ("vin", "ain") for edge in ("rise", "fall")})
    setup = bench.standalone_setup(kit, configs.configuration("tt"), tmp_path / "nokit.lib", tmp_path)
    case = structure.Case(CELL, 300.0, 0.5, 40.0, "rise")
    results = bench.prepare_cases(setup, [case], ranges={CELL: (10.0, 5000.0, 0.5, 300.0)})
    with open(bench.write_summary(results, tmp_path / "summary.csv"), newline="") as handle:
        rows = {row[5]: row[6] for row in csv.reader(handle)}
    assert rows["sta_quiet_delay"] == "249.9140"
    assert rows["sta_quiet_slew"] == "299.0550"
    assert rows["sta_quiet_path"] == "384.8050"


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
        assert (tmp_path / f"{port}_{edge}.rpt").is_file()

    # victim path in order
    victim = paths[("vin", case.edge)]
    pins = [entry.pin for entry in victim]
    stages = ["driver/Y", "receiver/A", "vout"]
    assert all(pin in pins for pin in stages)
    assert [pin for pin in pins if pin in stages] == stages
    arrivals = [point(victim, pin).arrival_ps for pin in stages]
    assert arrivals == sorted(set(arrivals))
    assert arrivals[0] > 0


# ---------------------------------------------------------------------------
# Tied-input step in every script
# ---------------------------------------------------------------------------

SCRIPTS = {
    "quiet.tcl": dict(liberty="x.lib", verilog="structure.v", spef="structure.spef", sdc="structure.sdc",
                      paths=[("vin", "vout", "rise", "vin_rise.rpt")], digits=6),
    "annotated.tcl": dict(liberty="x.lib", verilog="structure.v", spef="structure.spef", sdc="structure.sdc",
                          sdf="crosstalk.sdf", slews="slews.tcl", paths=[("rise", "annotated_rise.rpt")], digits=6),
    "path_spice.tcl": dict(liberty="x.lib", edge="rise", spice="path.sp"),
}


@pytest.mark.parametrize("name", sorted(SCRIPTS))
def test_every_script_disables_the_tied_edges(name):
    from zapcouple.sta import TEMPLATES
    text = TEMPLATES.get_template(name).render(**SCRIPTS[name])
    lines = [line.strip() for line in text.splitlines()]
    step = next(number for number, line in enumerate(lines) if "is_disabled_constant" in line)
    constraints = next(number for number, line in enumerate(lines) if line.startswith("read_sdc"))
    timed = next(number for number, line in enumerate(lines)
                 if line.startswith(("report_checks", "write_path_spice")))
    assert constraints < step < timed
    assert text.count("set_disable_timing $edge") == 1
