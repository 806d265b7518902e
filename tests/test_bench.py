# ---------------------------------------------------------------------------
# test_bench.py : path errors, summary, signoff setup and command line
# ---------------------------------------------------------------------------

import csv
from pathlib import Path

import pytest

from zapcouple import cli, configs
from zapcouple.bench import (
    FIGURES,
    CaseResult,
    relative_error_pct,
    signoff_setup,
    worst_path_error,
    write_summary,
)
from zapcouple.structure import Case

CELL      = "sg13g2_nand2_1"
CI_SAMPLE = "tests/cases/ci_sample.toml"
HEADER    = ["cell", "length_um", "fraction", "slew_ps", "edge", "figure", "value", "unit"]


def result(sta_path, length=300.0, edge="rise"):
    spice = {"quiet_delay": 244.0, "quiet_slew": 300.5, "quiet_path": 100.0}
    sta = {"quiet_delay": 250.0, "quiet_slew": 299.0, "quiet_path": sta_path}
    return CaseResult(Case(CELL, length, 0.5, 40.0, edge), spice, sta)


# ---------------------------------------------------------------------------
# Path errors
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value, reference, error", [(105.0, 100.0, 5.0), (95.0, 100.0, -5.0),
                                                     (-105.0, -100.0, -5.0), (-95.0, -100.0, 5.0)])
def test_relative_error_sign(value, reference, error):
    assert relative_error_pct(value, reference) == pytest.approx(error)


@pytest.mark.parametrize("reference", [0, 0.0, -0.0])
def test_relative_error_zero_reference(reference):
    with pytest.raises(ValueError, match="zero"):
        relative_error_pct(1.0, reference)


def test_case_path_error():
    assert result(97.0).path_error_pct == pytest.approx(-3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_negative(order):
    low, high = result(95.0, length=100.0), result(103.0, length=600.0)
    worst, error = worst_path_error([low, high][::order])
    assert worst is low
    assert error == pytest.approx(5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_positive(order):
    low, high = result(97.0, length=100.0), result(105.0, length=600.0)
    worst, error = worst_path_error([low, high][::order])
    assert worst is high
    assert error == pytest.approx(5.0)


def test_worst_empty():
    with pytest.raises(ValueError):
        worst_path_error([])


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

def test_summary_rows(tmp_path):
    results = [result(95.0, length=100.0), result(103.0, edge="fall")]
    path = write_summary(results, tmp_path / "bench" / "summary.csv")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == HEADER

    names = list(FIGURES) + [f"sta_{name}" for name in FIGURES] + ["quiet_path_error"]
    assert len(rows) == 1 + len(results) * len(names)
    first, second = rows[1:1 + len(names)], rows[1 + len(names):]
    assert [row[5] for row in first] == names
    assert [row[5] for row in second] == names
    assert {tuple(row[:5]) for row in first} == {(CELL, "100", "0.5", "40", "rise")}
    assert {tuple(row[:5]) for row in second} == {(CELL, "300", "0.5", "40", "fall")}
    assert all(len(row) == len(HEADER) for row in rows)

    values = {row[5]: (float(row[6]), row[7]) for row in first}
    assert values["quiet_slew"] == (300.5, "ps")
    assert values["sta_quiet_path"] == (95.0, "ps")
    assert values["quiet_path_error"] == (-5.0, "%")


def test_summary_missing_figure(tmp_path):
    broken = result(95.0)
    del broken.sta["quiet_slew"]
    with pytest.raises(KeyError):
        write_summary([broken], tmp_path / "summary.csv")


# ---------------------------------------------------------------------------
# Signoff setup
# ---------------------------------------------------------------------------

@pytest.fixture
def environment(tmp_path):
    return {
        "SIGNOFF_HEADER":  "signoff/models_tt.spice",
        "SIGNOFF_NETLIST": "signoff/cells.spice",
        "SIGNOFF_DIR":     str(tmp_path),
        "SIGNOFF_VDD":     "1.08",
    }


def test_signoff_setup(kit, environment, tmp_path):
    setup = signoff_setup(kit, configs.configuration("tt"), "zapcouple_tt.lib", environment)
    assert setup.model_lines == ".include signoff/models_tt.spice"
    assert setup.netlist == "signoff/cells.spice"
    assert setup.vdd == 1.08
    assert setup.work_dir == tmp_path / "zapcouple"
    assert setup.liberty == Path("zapcouple_tt.lib")


@pytest.mark.parametrize("key", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_signoff_setup_missing(kit, environment, key):
    del environment[key]
    with pytest.raises(KeyError, match=key):
        signoff_setup(kit, configs.configuration("tt"), "zapcouple_tt.lib", environment)


@pytest.mark.parametrize("key", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_signoff_setup_empty(kit, environment, key):
    environment[key] = ""
    with pytest.raises(KeyError, match=key):
        signoff_setup(kit, configs.configuration("tt"), "zapcouple_tt.lib", environment)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_cli_missing_grid(tt_liberty, tmp_path, capsys):
    status = cli.main(["--build", str(tmp_path), "bench", "--grid", str(tmp_path / "nokit.toml"),
                       "--liberty", str(tt_liberty)])
    assert status != 0
    assert "nokit.toml does not exist" in capsys.readouterr().err


def test_cli_missing_liberty(tmp_path, capsys, request):
    status = cli.main(["--build", str(tmp_path), "bench", "--grid", str(request.config.rootpath / CI_SAMPLE),
                       "--liberty", str(tmp_path / "nokit.lib")])
    assert status != 0
    assert "nokit.lib does not exist" in capsys.readouterr().err
    assert not (tmp_path / "bench").exists()
