# ---------------------------------------------------------------------------
# test_bench.py : path errors, summary, signoff setup and command line
# ---------------------------------------------------------------------------

import csv
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from zapcouple import cli, configs
from zapcouple.annotate import AnnotateError, ReceiverDelay
from zapcouple.bench import (
    FIGURES,
    BenchError,
    CaseResult,
    check_library,
    prepare_cases,
    quiet_receiver,
    receiver_figures,
    receiver_names,
    relative_error_pct,
    signoff_setup,
    table,
    simulate_cases,
    standalone_setup,
    crosstalk_unit,
    worst_annotated_error,
    worst_path_error,
    write_summary,
)
from zapcouple.folders import QUIET_ONLY, RunFolder
from zapcouple.liberty import LibertyError, interpolate, read_table
from zapcouple.runner import ToolError, require_tools
from zapcouple.sta import point
from zapcouple.structure import Case, load_grid, quiet_stop_ps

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
# Annotated path errors
# ---------------------------------------------------------------------------

def annotated(max_error, min_error, length=300.0):
    entry = result(100.0, length=length)
    entry.annotated = {"annotated_max_error": (max_error, "%"), "annotated_min_error": (min_error, "%")}
    return entry


@pytest.mark.parametrize("order", [1, -1])
def test_worst_annotated_either_order(order):
    small, large = annotated(0.4, -9.9, length=100.0), annotated(-10.1, 0.9, length=600.0)
    worst, error = worst_annotated_error([small, large][::order], "annotated", "max")
    assert worst is large and error == pytest.approx(10.1)
    worst, error = worst_annotated_error([small, large][::order], "annotated", "min")
    assert worst is small and error == pytest.approx(9.9)


@pytest.mark.parametrize("error, passed", [(9.999, True), (10.001, False), (-10.001, False)])
def test_worst_annotated_against_limit(error, passed):
    _, worst = worst_annotated_error([annotated(error, 0.0)], "annotated", "max")
    assert (worst <= 10.0) is passed


def test_worst_annotated_missing_case():
    # a case without annotated timing fails the row rather than leaving it
    with pytest.raises(BenchError, match="sg13g2_nand2_1_L600"):
        worst_annotated_error([annotated(0.4, 0.4), result(100.0, length=600.0)], "annotated", "max")


def test_worst_annotated_empty():
    with pytest.raises(ValueError):
        worst_annotated_error([], "annotated", "min")


@pytest.mark.parametrize("name, unit", [("glitch_peak_low", "mV"), ("glitch_out_high", "mV"),
                                        ("glitch_width_low", "ps"), ("crossings", "count"),
                                        ("sweep_points_same", "count"), ("delta_opposite", "ps"),
                                        ("delta_same_pin_crossings", "count"), ("path_opposite_out_crossings", "count"),
                                        ("propagated_noise", "count"), ("held_offset", "ps"),
                                        ("held_high_delay", "ps")])
def test_crosstalk_units(name, unit):
    assert crosstalk_unit(name) == unit


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

def test_summary_rows(tmp_path):
    results = [result(95.0, length=100.0), result(103.0, edge="fall")]
    path = write_summary(results, tmp_path / "bench" / "summary.csv")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == HEADER

    names = list(FIGURES) + [f"sta_{name}" for name in FIGURES] + [
        "quiet_path_error", "sta_quiet_receiver", "quiet_receiver", "quiet_receiver_difference", "outside_index"]
    assert len(rows) == 1 + len(results) * len(names)
    first, second = rows[1:1 + len(names)], rows[1 + len(names):]
    assert [row[5] for row in first] == names
    assert [row[5] for row in second] == names
    assert {tuple(row[:5]) for row in first} == {(CELL, "100", "0.5", "40", "rise")}
    assert {tuple(row[:5]) for row in second} == {(CELL, "300", "0.5", "40", "fall")}
    assert all(len(row) == len(HEADER) for row in rows)

    values = {row[5]: (row[6] if row[6] == "none" else float(row[6]), row[7]) for row in first}
    assert values["quiet_slew"] == (300.5, "ps")
    assert values["sta_quiet_path"] == (95.0, "ps")
    assert values["quiet_path_error"] == (-5.0, "%")
    assert values["outside_index"] == (0.0, "lookups")

    # receiver delays: STA 95 - 250 ps, ngspice 100 - 244 ps, which is no receiver delay
    assert values["sta_quiet_receiver"] == (-155.0, "ps")
    assert values["quiet_receiver"] == (-144.0, "ps")
    assert values["quiet_receiver_difference"] == ("none", "ps")


@pytest.mark.parametrize("order", [1, -1])
def test_summary_receiver_difference_number_or_none(tmp_path, order):
    timed = CaseResult(Case(CELL, 100.0, 0.5, 40.0, "rise"),
                       {"quiet_delay": 240.5, "quiet_slew": 300.0, "quiet_path": 381.17},
                       {"quiet_delay": 246.0, "quiet_slew": 299.0, "quiet_path": 380.89})
    crossed_first = result(95.0)
    path = write_summary([timed, crossed_first][::order], tmp_path / "summary.csv")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))[1:]
    found = {row[1]: row[6] for row in rows if row[5] == "quiet_receiver_difference"}
    assert found == {"100": "-5.7800", "300": "none"}


def test_summary_outside_case_without_sta_values(tmp_path):
    # nothing simulated; the outside case's STA figures are extrapolated and are left out
    inside = CaseResult(Case(CELL, 1828.0, 0.5, 40.0, "rise"), {},
                        {"quiet_delay": 1520.0, "quiet_slew": 2990.0, "quiet_path": 1900.0})
    outside = CaseResult(Case(CELL, 1829.0, 0.5, 40.0, "rise"), {},
                         {"quiet_delay": 1521.0, "quiet_slew": 2991.0, "quiet_path": 1901.0},
                         ["driver/Y: load 300.1 fF is outside the load index of sg13g2_nand2_1, 0.5 to 300 fF"])
    for order in (1, -1):
        path = write_summary([inside, outside][::order], tmp_path / "summary.csv")
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))[1:]
        by_length = {length: [(row[5], row[6]) for row in rows if row[1] == length] for length in ("1828", "1829")}
        assert by_length["1829"] == [("outside_index", "1")]
        assert by_length["1828"] == [("sta_quiet_delay", "1520.0000"), ("sta_quiet_slew", "2990.0000"),
                                     ("sta_quiet_path", "1900.0000"), ("outside_index", "0")]


def test_table_outside_case_without_sta_path():
    outside = CaseResult(Case(CELL, 1829.0, 0.5, 40.0, "rise"), {}, {"quiet_path": 1901.0},
                         ["driver/Y: load 300.1 fF is outside"])
    text = table([outside])
    assert "1901" not in text
    assert "outside the characterised indexes: driver/Y: load 300.1 fF is outside" in text


def test_receiver_names():
    assert receiver_names("quiet") == ("sta_quiet_receiver", "quiet_receiver", "quiet_receiver_difference")
    assert receiver_names("max") == ("sta_annotated_max_receiver", "delta_opposite_receiver",
                                     "annotated_max_receiver_difference")
    assert receiver_names("min") == ("sta_annotated_min_receiver", "delta_same_receiver",
                                     "annotated_min_receiver_difference")
    with pytest.raises(ValueError, match="'typ' is not a receiver delay kind"):
        receiver_names("typ")


def test_receiver_figures():
    delays = {"max": ReceiverDelay("max", 136.35, 139.98), "min": ReceiverDelay("min", 134.52, 130.0)}
    values = receiver_figures(delays)
    assert list(values) == list(receiver_names("max") + receiver_names("min"))
    assert values["sta_annotated_max_receiver"] == (136.35, "ps")
    assert values["delta_opposite_receiver"] == (139.98, "ps")
    assert values["annotated_max_receiver_difference"][0] == pytest.approx(-3.63)
    assert values["annotated_min_receiver_difference"][0] == pytest.approx(4.52)
    assert all(unit == "ps" for _, unit in values.values())


@pytest.mark.parametrize("spice, crossings, gap", [(139.98, 1, None), (0.001, 1, None), (0.0, 1, "vout crossed first"),
                                                   (-12.5, 1, "vout crossed first"),
                                                   (139.98, 2, "vout crossed 2 times"),
                                                   (139.98, 0, "vout crossed 0 times")])
def test_receiver_figures_without_a_delay(spice, crossings, gap):
    delay = ReceiverDelay("max", 136.35, spice, crossings)
    assert delay.gap == gap
    values = receiver_figures({"max": delay})
    assert values["delta_opposite_receiver"] == (spice, "ps")
    if gap:
        assert values["annotated_max_receiver_difference"] == (None, "ps")
    else:
        assert values["annotated_max_receiver_difference"][0] == pytest.approx(136.35 - spice)


def test_quiet_receiver():
    entry = CaseResult(Case(CELL, 300.0, 0.5, 40.0, "rise"),
                       {"quiet_delay": 240.5, "quiet_slew": 300.0, "quiet_path": 381.17},
                       {"quiet_delay": 246.0, "quiet_slew": 299.0, "quiet_path": 380.89})
    delay = quiet_receiver(entry)
    assert (delay.sta_ps, delay.spice_ps) == pytest.approx((134.89, 140.67))
    assert delay.difference_ps == pytest.approx(-5.78)


@pytest.mark.parametrize("side, value", [("spice", float("nan")), ("sta", float("inf"))])
def test_quiet_receiver_not_finite(side, value):
    entry = result(95.0)
    getattr(entry, side)["quiet_path"] = value
    with pytest.raises(AnnotateError, match="quiet receiver delay"):
        quiet_receiver(entry)


@pytest.mark.parametrize("side", ["spice", "sta"])
def test_quiet_receiver_missing(side):
    entry = result(95.0)
    del getattr(entry, side)["quiet_delay"]
    with pytest.raises(KeyError, match="quiet_delay"):
        quiet_receiver(entry)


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
        "SIGNOFF_VDD":     "1.2",
        "SIGNOFF_TEMP":    "25",
        "SIGNOFF_CORNER":  "tt",
    }


def test_signoff_setup(kit, environment, tmp_path):
    setup = signoff_setup(kit, configs.configuration("tt"), "zapcouple_tt.lib", environment)
    assert setup.model_lines == ".include signoff/models_tt.spice"
    assert setup.netlist == "signoff/cells.spice"
    assert setup.vdd == 1.2
    assert setup.work_dir == tmp_path / "zapcouple"
    assert setup.liberty == Path("zapcouple_tt.lib")


def test_signoff_setup_at_ss(kit, environment):
    environment.update(SIGNOFF_VDD="1.08", SIGNOFF_TEMP="125", SIGNOFF_CORNER="ss")
    assert signoff_setup(kit, configs.configuration("ss"), "zapcouple_ss.lib", environment).vdd == 1.08


@pytest.mark.parametrize("key, value", [("SIGNOFF_VDD", "1.08"), ("SIGNOFF_VDD", "1.32"),
                                        ("SIGNOFF_VDD", "1.2000013"), ("SIGNOFF_TEMP", "125"),
                                        ("SIGNOFF_TEMP", "-40"), ("SIGNOFF_TEMP", "25.00003")])
def test_signoff_corner_differs(kit, environment, key, value):
    # supply and temperature above and below the configuration's, and just past the match
    environment[key] = value
    with pytest.raises(BenchError, match=f"signoff corner tt has {key} .* but configuration tt is at"):
        signoff_setup(kit, configs.configuration("tt"), "zapcouple_tt.lib", environment)


@pytest.mark.parametrize("key", ["SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_signoff_corner_garbled(kit, environment, key):
    environment[key] = "1.2V"
    with pytest.raises(BenchError, match=f"{key} '1.2V' is not a number"):
        signoff_setup(kit, configs.configuration("tt"), "zapcouple_tt.lib", environment)


@pytest.mark.parametrize("key", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                 "SIGNOFF_TEMP"])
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


# ---------------------------------------------------------------------------
# Configurations
# ---------------------------------------------------------------------------

def test_configuration_unknown_lists_defined():
    with pytest.raises(configs.ConfigurationError) as raised:
        configs.configuration("nokit")
    assert str(raised.value) == ("configuration 'nokit' is not defined (defined: tt, ss, ff, sf, fs, tt_cold, "
                                 "tt_hot, tt_gear, tt_reltol, tt_step)")


def test_cli_unknown_configuration(tmp_path, capsys):
    status = cli.main(["--build", str(tmp_path), "bench", "--config", "nokit"])
    assert status == 1
    error = capsys.readouterr().err
    assert error.startswith("zapcouple: error: configuration 'nokit' is not defined (defined: tt, ss, ff,")
    assert not (tmp_path / "bench").exists()


# ---------------------------------------------------------------------------
# Inputs and tools before any simulation
# ---------------------------------------------------------------------------

@pytest.fixture
def no_simulation(monkeypatch):
    def refuse(*arguments, **keywords):
        raise AssertionError("a simulation was started")
    monkeypatch.setattr("zapcouple.bench.run_decks", refuse)
    monkeypatch.setattr("zapcouple.characterise.run_decks", refuse)


def path_with(tmp_path, tools):
    folder = tmp_path / "path"
    folder.mkdir()
    for tool in tools:
        (folder / tool).symlink_to(shutil.which(tool))
    return str(folder)


def test_require_tools_names_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", path_with(tmp_path, ["ngspice"]))
    with pytest.raises(ToolError, match=r"^sta not found; the bench calls it from PATH"):
        require_tools(["ngspice", "sta"])


def test_require_tools_names_both(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", path_with(tmp_path, []))
    with pytest.raises(ToolError, match=r"^ngspice, sta not found; the bench calls them from PATH"):
        require_tools(["ngspice", "sta"])


def test_require_tools_present():
    require_tools(["ngspice", "sta"])


@pytest.mark.parametrize("command", [["bench"], ["run"], ["check"]])
def test_cli_missing_sta_before_simulation(command, tt_liberty, tmp_path, monkeypatch, capsys,
                                           no_simulation, request):
    monkeypatch.setenv("PATH", path_with(tmp_path, ["ngspice"]))
    grid = str(request.config.rootpath / CI_SAMPLE)
    extra = ["--liberty", str(tt_liberty)] if command != ["run"] else []
    status = cli.main(["--build", str(tmp_path / "build"), *command, "--grid", grid, *extra])
    assert status == 1
    assert "sta not found; the bench calls it from PATH" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_cli_characterise_missing_ngspice(tmp_path, monkeypatch, capsys, no_simulation):
    monkeypatch.setenv("PATH", path_with(tmp_path, ["sta"]))
    assert cli.main(["--build", str(tmp_path / "build"), "characterise"]) == 1
    assert "ngspice not found" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_cli_run_missing_grid_before_characterising(tmp_path, capsys, no_simulation):
    status = cli.main(["--build", str(tmp_path / "build"), "run", "--grid", str(tmp_path / "missing.toml")])
    assert status == 1
    assert "missing.toml does not exist" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_cli_liberty_without_cell(tt_liberty, tmp_path, capsys, no_simulation, request):
    text = tt_liberty.read_text()
    assert "cell (sg13g2_buf_4)" in text
    lib = tmp_path / "nokit.lib"
    lib.write_text(text.replace("cell (sg13g2_buf_4)", "cell (nokit_buf_4)"))
    status = cli.main(["--build", str(tmp_path / "build"), "bench", "--grid",
                       str(request.config.rootpath / CI_SAMPLE), "--liberty", str(lib)])
    assert status == 1
    assert "has no timing tables for sg13g2_buf_4" in capsys.readouterr().err


@pytest.mark.parametrize("command", ["bench", "check"])
@pytest.mark.parametrize("threshold, value, field", [("output_threshold_pct_rise", "45", "delay_rise"),
                                                     ("input_threshold_pct_fall", "50.1", "input_fall")])
def test_cli_liberty_with_other_thresholds(tt_liberty, tmp_path, capsys, no_simulation, request, command,
                                           threshold, value, field):
    text = tt_liberty.read_text()
    line = next(line for line in text.splitlines() if line.strip().startswith(f"{threshold} :"))
    lib = tmp_path / "nokit.lib"
    lib.write_text(text.replace(line, f"  {threshold} : {value};", 1))
    status = cli.main(["--build", str(tmp_path / "build"), command, "--grid",
                       str(request.config.rootpath / CI_SAMPLE), "--liberty", str(lib)])
    error = capsys.readouterr().err
    assert status == 1
    assert f"has other thresholds than the kit's typ_1p20V_25C header ({field}), so its tables" in error
    assert len(error.strip().splitlines()) == 1, error
    assert not (tmp_path / "build").exists()


def test_cli_garbled_liberty(tmp_path, capsys, no_simulation, request):
    lib = tmp_path / "nokit.lib"
    lib.write_text("library (nokit) {\n  cell (sg13g2_nand2_1) {\n")
    status = cli.main(["--build", str(tmp_path / "build"), "bench", "--grid",
                       str(request.config.rootpath / CI_SAMPLE), "--liberty", str(lib)])
    assert status == 1
    assert "nokit.lib:3:0: Liberty does not parse, the file ends inside an unclosed group" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Cells that no case places
# ---------------------------------------------------------------------------

PLACED_AND_UNUSED = "tests/cases/placed_and_unused.lib"
NAND2_CASE        = Case(CELL, 300.0, 0.5, 40.0, "rise")


@pytest.fixture
def placed_and_unused(request):
    return request.config.rootpath / PLACED_AND_UNUSED


def planted_in(source, target, old, new):
    text = source.read_text()
    assert text.count(old) == 1, old
    target.write_text(text.replace(old, new))
    return target


def test_unplaced_cells_need_no_tables(placed_and_unused):
    assert check_library(placed_and_unused, [NAND2_CASE]) == {
        "sg13g2_nand2_1": pytest.approx((20.0, 2500.0, 1.0, 300.0)),
        "sg13g2_buf_4":   pytest.approx((20.0, 2500.0, 1.0, 1200.0)),
        "sg13g2_inv_1":   pytest.approx((20.0, 2500.0, 1.0, 300.0)),
    }


def test_placed_cell_without_tables(placed_and_unused):
    with pytest.raises(LibertyError, match="placed_and_unused.lib: cell sg13g2_xor2_1 has no timing table$"):
        check_library(placed_and_unused, [NAND2_CASE, Case("sg13g2_xor2_1", 300.0, 0.5, 40.0, "fall")])


def test_placed_cell_missing(placed_and_unused):
    with pytest.raises(LibertyError, match="placed_and_unused.lib has no timing tables for sg13g2_a21oi_2$"):
        check_library(placed_and_unused, [Case("sg13g2_a21oi_2", 300.0, 0.5, 40.0, "rise"), NAND2_CASE])


@pytest.mark.parametrize("old, new, message", [
    ('"0.02, 0.9"', '"0.02, 0.9x"',
     r"cell \(sg13g2_nand2_1\) / pin \(Y\) / timing \(related_pin A\) / cell_rise \(delay_2x2\): "
     r"values holds '0.9x', which is not a finite number$"),
    ('"0.02, 0.9"', '"0.02, nan"', r"cell \(sg13g2_nand2_1\) / .* values holds 'nan'"),
    ("capacitance : 0.0032;", "capacitance : 0.0032x;",
     r"cell \(sg13g2_nand2_1\) / pin \(B\): capacitance holds '0.0032x', which is not a number$"),
    ('"-0.0003, -0.0003"', '"-0.0003, -0.0003x"', r"cell \(sg13g2_antennanp\) / .* values holds '-0.0003x'"),
    ("area : 12.7;", "area : 12..7;", r"cell \(sg13g2_xor2_1\): area holds '12..7', which is not a number$"),
], ids=["placed-garbled", "placed-nan", "placed-pin", "unplaced-table", "unplaced-area"])
def test_garbled_number_anywhere(placed_and_unused, tmp_path, old, new, message):
    garbled = planted_in(placed_and_unused, tmp_path / "nokit.lib", old, new)
    with pytest.raises(LibertyError, match=message):
        check_library(garbled, [NAND2_CASE])


def test_cli_placed_cell_without_tables(placed_and_unused, tmp_path, capsys, no_simulation, request):
    status = cli.main(["--build", str(tmp_path / "build"), "bench", "--grid",
                       str(request.config.rootpath / CI_SAMPLE), "--liberty", str(placed_and_unused)])
    assert status == 1
    error = capsys.readouterr().err
    assert error.startswith("zapcouple: error: ") and error.count("\n") == 1
    assert "cell sg13g2_xor2_1 has no timing table" in error
    assert not (tmp_path / "build").exists()


# ---------------------------------------------------------------------------
# The kit's own Liberty
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_liberty(kit):
    return kit.shipped_liberty(configs.configuration("tt").shipped_lib)


@pytest.mark.slow
def test_kit_liberty_quiet_case(kit, kit_liberty, tmp_path, request):
    cases = load_grid(request.config.rootpath / CI_SAMPLE)[:1]
    setup = standalone_setup(kit, configs.configuration("tt"), kit_liberty, tmp_path / "run")
    results = simulate_cases(setup, prepare_cases(setup, cases), workers=1, progress=False)
    for name in FIGURES:
        assert results[0].spice[name] > 0.0 and results[0].sta[name] > 0.0, name
    assert abs(results[0].path_error_pct) < 100.0

    # The receiver drives the lumped output load, so its delay is a plain table lookup. The
    # driver's is not, because OpenSTA reduces the wire to an effective capacitance.
    case = results[0].case
    victim = results[0].paths[("vin", case.edge)]
    pin, output = point(victim, f"receiver/{case.bench.path_pin}"), point(victim, "receiver/Y")
    slews, loads, values = read_table(kit_liberty, case.cell, case.bench.output, case.bench.path_pin,
                                      f"cell_{case.output_edge}")
    table_ps = interpolate(slews, loads, values, pin.slew_ps, output.capacitance_ff)
    assert output.arrival_ps - pin.arrival_ps == pytest.approx(table_ps, abs=0.03)


@pytest.mark.slow
@pytest.mark.parametrize("grid, load", [("outside_3000um", "489.2"), ("just_past_kit_index", "300.1")])
def test_kit_liberty_outside_index_fails(grid, load, kit_liberty, tmp_path, capsys, no_simulation, request):
    status = cli.main(["--build", str(tmp_path), "bench", "--quiet-only", "--grid",
                       str(request.config.rootpath / "tests" / "cases" / f"{grid}.toml"),
                       "--liberty", str(kit_liberty)])
    assert status == 1
    assert (f"driver/Y: load {load} fF is outside the load index of sg13g2_nand2_1, 1 to 300 fF"
            in capsys.readouterr().err)


# ---------------------------------------------------------------------------
# Cases outside the indexes
# ---------------------------------------------------------------------------

def summary_rows(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == HEADER
    return rows[1:]


@pytest.mark.slow
@pytest.mark.parametrize("grid, length, load", [("outside_2000um", "2000", "327.8"),
                                                ("outside_3000um", "3000", "489.8"),
                                                ("just_past_index", "1829", "300.1")])
def test_outside_index_fails_before_simulation(grid, length, load, tt_liberty, tmp_path, capsys,
                                               no_simulation, request):
    status = cli.main(["--build", str(tmp_path), "bench", "--grid",
                       str(request.config.rootpath / "tests" / "cases" / f"{grid}.toml"),
                       "--liberty", str(tt_liberty)])
    output = capsys.readouterr()
    assert status == 1
    assert (f"driver/Y: load {load} fF is outside the load index of sg13g2_nand2_1, 0.5 to 300 fF"
            in output.err)
    assert "quiet_cases_outside_index = 1" in output.out

    rows = summary_rows(tmp_path / "bench" / "tt" / grid / "summary.csv")
    marks = [row for row in rows if row[5] == "outside_index"]
    assert len(marks) == 1 and marks[0][1] == length and int(marks[0][6]) >= 1
    assert [row[5] for row in rows] == ["outside_index"]


# ---------------------------------------------------------------------------
# Long wires
# ---------------------------------------------------------------------------

@pytest.fixture
def longest(kit, tt_liberty, tmp_path, request):
    cases = load_grid(request.config.rootpath / "tests" / "cases" / "longest_inside.toml")
    setup = standalone_setup(kit, configs.configuration("tt"), tt_liberty, tmp_path / "run")
    return setup, prepare_cases(setup, cases)


@pytest.mark.slow
def test_longest_inside_settles(longest):
    setup, prepared = longest
    assert [result.index_faults for result in prepared] == [[], []]
    for result in prepared:
        assert result.stop_ps > quiet_stop_ps(result.case, setup.thresholds) + 4000.0
    results = simulate_cases(setup, prepared, workers=2, progress=False)
    for result in results:
        assert result.spice["quiet_slew"] > 1000.0
        assert abs(result.path_error_pct) < 10.0


@pytest.mark.slow
def test_longest_inside_short_window_fails(longest):
    # the fixed window of a short wire ends before this far end has settled
    setup, prepared = longest
    rise = [result for result in prepared if result.case.edge == "rise"]
    rise[0].stop_ps = quiet_stop_ps(rise[0].case, setup.thresholds)
    with pytest.raises(BenchError, match="the window is too short: .*victim_10 is at"):
        simulate_cases(setup, rise, workers=1, progress=False)


def test_simulate_refuses_outside_case(kit, tmp_path):
    setup = standalone_setup(kit, configs.configuration("tt"), tmp_path / "nokit.lib", tmp_path)
    outside = CaseResult(Case(CELL, 3000.0, 0.5, 40.0, "rise"), {}, {"quiet_path": 1.0},
                         ["driver/Y: load 489.8 fF is outside"])
    with pytest.raises(BenchError, match="nothing was simulated: .*L3000.*driver/Y"):
        simulate_cases(setup, [outside])


# ---------------------------------------------------------------------------
# Summaries of two grids
# ---------------------------------------------------------------------------

GRID_A = "tests/cases/nand2_1_100um.toml"
GRID_B = "tests/cases/nand2_1_fall.toml"


def bench_command(build, grid, liberty):
    # the summary folders are the point here, so the crosstalk half is left out
    return [sys.executable, "-m", "zapcouple", "--build", str(build), "--workers", "1", "bench",
            "--grid", grid, "--liberty", str(liberty), "--quiet-only"]


def summary_cases(path):
    return sorted({tuple(row[:5]) for row in summary_rows(path)})


def expected_cases(path):
    return sorted((case.cell, f"{case.length_um:g}", f"{case.fraction:g}", f"{case.slew_ps:g}", case.edge)
                  for case in load_grid(path))


def quiet_folder(build, grid):
    return build / "bench" / "tt" / f"{Path(grid).stem}_quiet"


def check_own_summaries(build, root):
    for grid in (GRID_A, GRID_B):
        summary = quiet_folder(build, grid) / "summary.csv"
        assert summary_cases(summary) == expected_cases(root / grid), grid
        names = [row[5] for row in summary_rows(summary)]
        assert names.count("quiet_path") == len(expected_cases(root / grid))
    leftovers = [path for path in (build / "bench").rglob(".summary.csv.*")]
    assert leftovers == []


@pytest.mark.slow
def test_summaries_of_two_grids_in_turn(tt_liberty, tmp_path, request):
    root = request.config.rootpath
    build = tmp_path / "build"
    for grid in (GRID_A, GRID_B):
        run = subprocess.run(bench_command(build, grid, tt_liberty), cwd=root, capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        assert f"summary in {quiet_folder(build, grid) / 'summary.csv'}" in run.stdout
    check_own_summaries(build, root)

    # a run starts from an empty run folder, so worker folders do not pile up
    again = subprocess.run(bench_command(build, GRID_A, tt_liberty), cwd=root, capture_output=True, text=True)
    assert again.returncode == 0, again.stderr
    workers = list((quiet_folder(build, GRID_A) / "run" / "spice").glob("worker-*"))
    assert len(workers) == 1
    check_own_summaries(build, root)


@pytest.mark.slow
def test_summaries_of_two_grids_at_once(tt_liberty, tmp_path, request):
    root = request.config.rootpath
    build = tmp_path / "build"
    runs = [subprocess.Popen(bench_command(build, grid, tt_liberty), cwd=root, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True) for grid in (GRID_A, GRID_B)]
    for run in runs:
        output, error = run.communicate()
        assert run.returncode == 0, error
    check_own_summaries(build, root)


@pytest.mark.slow
def test_same_grid_at_once_refused(tt_liberty, tmp_path, request):
    root = request.config.rootpath
    build = tmp_path / "build"
    with RunFolder(quiet_folder(build, GRID_A), root / GRID_A, "tt", QUIET_ONLY):
        run = subprocess.run(bench_command(build, GRID_A, tt_liberty), cwd=root, capture_output=True, text=True)
    assert run.returncode == 1
    assert "is in use by another run" in run.stderr


def test_out_folder(tt_liberty, tmp_path, capsys, no_simulation, request):
    # the 3000 um case stops before ngspice, which is enough to show where the summary goes
    out = tmp_path / "mine"
    status = cli.main(["--build", str(tmp_path / "build"), "bench", "--grid",
                       str(request.config.rootpath / "tests" / "cases" / "outside_3000um.toml"),
                       "--liberty", str(tt_liberty), "--out", str(out)])
    assert status == 1
    assert (out / "summary.csv").is_file()
    assert not (tmp_path / "build" / "bench").exists()


def test_characterise_starts_from_empty_run_folder(tmp_path, monkeypatch):
    stale = tmp_path / "characterise" / "tt" / "run" / "worker-1"
    stale.mkdir(parents=True)
    (stale / "char_old.sp").write_text("* old deck\n")
    seen = []

    def record(kit, config, names, work_dir, **keywords):
        seen.append(sorted(Path(work_dir).iterdir()))
        raise ValueError("stopped after the folder was seen")
    monkeypatch.setattr(cli.characterise, "characterise", record)
    assert cli.main(["--build", str(tmp_path), "characterise"]) == 1
    assert seen == [[]]


def test_quiet_only_refuses_signoff(capsys):
    assert cli.main(["bench", "--quiet-only", "--signoff"]) == 1
    assert "--quiet-only runs no crosstalk" in capsys.readouterr().err


def test_quiet_only_refuses_report(capsys):
    assert cli.main(["bench", "--quiet-only", "--report", "x.md"]) == 1
    assert "--quiet-only runs no crosstalk" in capsys.readouterr().err
