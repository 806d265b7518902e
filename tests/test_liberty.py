# ---------------------------------------------------------------------------
# test_liberty.py : Liberty writer, readers and OpenSTA load
# ---------------------------------------------------------------------------

import dataclasses
import re
import shutil
import subprocess
import pytest
from test_characterise import fake_results

from zapcouple import cells, configs, libparse
from zapcouple.characterise import ArcTables, CellTables, collect
from zapcouple.kit import THRESHOLD_KEYS, KitError, parse_thresholds
from zapcouple.liberty import (LibertyError, check_numbers, read_indexes, read_pin_capacitance, read_units,
                               write_liberty)
from zapcouple.sta import run_sta

SLEWS_PS = [10.0, 100.0, 1000.0]
LOADS_FF = [1.0, 10.0, 100.0]
CORNER = "tt"


# ---------------------------------------------------------------------------
# Fake tables
# ---------------------------------------------------------------------------

def grid(base):
    return [[base + 0.1 * row + 0.01 * column for column in range(3)] for row in range(3)]


def cell_tables(cell, first_base):
    arcs = []
    base = first_base
    for arc in cells.arcs(cells.cell_spec(cell)):
        delay = {"rise": grid(base), "fall": grid(base + 1)}
        transition = {"rise": grid(base + 2), "fall": grid(base + 3)}
        arcs.append(ArcTables(arc, SLEWS_PS, LOADS_FF, delay, transition))
        base += 4
    spec = cells.cell_spec(cell)
    capacitance = {pin: (0.002 + 0.001 * number, 0.0025 + 0.001 * number)
                   for number, pin in enumerate(spec.inputs)}
    return CellTables(cell, arcs, capacitance)


@pytest.fixture
def written(kit, tmp_path):
    tables = [cell_tables("sg13g2_inv_1", 0.05), cell_tables("sg13g2_nand2_1", 10.05)]
    path = tmp_path / "lib" / "bench_tt.lib"
    return write_liberty(path, "bench_tt", kit, configs.configuration(CORNER), tables, "test_liberty")


def header_values(text):
    header = text.split("lu_table_template", 1)[0]
    return {key: value.strip().strip('"')
            for key, value in re.findall(r"^\s*(\w+)\s*:\s*([^;]+);", header, re.MULTILINE)}


def write(tmp_path, text):
    path = tmp_path / "case.lib"
    path.write_text(text)
    return path


def table(slews, loads):
    return (f'cell_rise (t) {{ index_1 ("{slews}"); index_2 ("{loads}"); '
            f'values ("1, 2", "3, 4"); }}\n')


def indexed(cells, time="1ns", load="1, pf"):
    """A library of cells in the given units, each a (name, body) pair."""
    return (f'library (x) {{\n  time_unit : "{time}";\n  capacitive_load_unit ({load});\n'
            + "".join(f"  cell ({name}) {{\n{body}  }}\n" for name, body in cells) + "}\n")


# ---------------------------------------------------------------------------
# Written library
# ---------------------------------------------------------------------------

def test_read_written_indexes(written):
    ranges = read_indexes(written)
    assert set(ranges) == {"sg13g2_inv_1", "sg13g2_nand2_1"}
    for cell, found in ranges.items():
        assert found == pytest.approx((10.0, 1000.0, 1.0, 100.0)), cell


def test_written_values(written):
    text = written.read_text()
    assert '"0.05, 0.06, 0.07"' in text
    assert '"13.25, 13.26, 13.27"' in text
    assert "rise_capacitance : 0.003;" in text


def test_header_thresholds(kit, written):
    shipped, _ = kit.header_attributes(configs.configuration(CORNER).shipped_lib)
    values = header_values(written.read_text())
    for key in THRESHOLD_KEYS:
        assert float(values[key]) == float(shipped[key]), key
    assert parse_thresholds(values) == parse_thresholds(shipped)


def test_written_header(written):
    text = written.read_text()
    for line in ["  capacitive_load_unit (1, pf);", '  time_unit : "1ns";', "  delay_model : table_lookup;",
                 "  nom_voltage : 1.2;", "  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {\n"
                 "    process : 1;\n    temperature : 25;\n    voltage : 1.2;\n  }\n"
                 "  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;"]:
        assert f"\n{line}\n" in text, line


@pytest.mark.parametrize("change, message", [({"vdd": 1.32}, "nom_voltage is 1.2, which differs"),
                                             ({"temperature": -40.0}, "nom_temperature is 25, which differs")])
def test_written_only_under_own_conditions(kit, tmp_path, change, message):
    configuration = dataclasses.replace(configs.configuration(CORNER), **change)
    path = tmp_path / "bench_tt.lib"
    with pytest.raises(KitError, match=message):
        write_liberty(path, "bench_tt", kit, configuration, [cell_tables("sg13g2_inv_1", 0.05)], "test_liberty")
    assert not path.exists()


# ---------------------------------------------------------------------------
# Slew and load limits
# ---------------------------------------------------------------------------

def single(group, key):
    values = group.get_attributes(key)
    assert len(values) == 1, f"{libparse.label(group)} states {key} {len(values)} times"
    return libparse.text(values[0])


def index_top(library, name):
    template = library.get_groups("lu_table_template")[0]
    return libparse.fields(template.get_attributes(name)[0][0])[-1].strip()


def limits(path):
    """Slew and load index tops of a library, which its limits must equal, and its input pin count."""
    library = libparse.read_library(path)
    slew_top, load_top = index_top(library, "index_1"), index_top(library, "index_2")
    assert single(library, "default_max_transition") == slew_top
    inputs = 0
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if single(pin, "direction") == "input":
                assert single(pin, "max_transition") == slew_top, libparse.label(pin)
                inputs += 1
            else:
                assert single(pin, "max_capacitance") == load_top, libparse.label(pin)
                assert not pin.get_attributes("max_transition"), libparse.label(pin)
    return slew_top, load_top, inputs


def test_written_limits_at_index_top(written):
    assert limits(written) == ("1", "0.1", 3)


def test_limits_follow_another_index(kit, tmp_path):
    tables = [cell_tables("sg13g2_inv_1", 0.05), cell_tables("sg13g2_nand2_1", 10.05)]
    for cell in tables:
        for arc in cell.arcs:
            arc.slews_ps = [10.0, 100.0, 2345.6]
            arc.loads_ff = [1.0, 10.0, 234.5]
    path = write_liberty(tmp_path / "other_tt.lib", "other_tt", kit, configs.configuration(CORNER), tables,
                         "test_liberty")
    assert limits(path) == ("2.3456", "0.2345", 3)


@pytest.mark.parametrize("pattern", [r"\n\s+max_transition : [^;]*;", r"\n\s+default_max_transition : [^;]*;",
                                     r"\n\s+max_capacitance : [^;]*;"], ids=["pin", "default", "load"])
def test_limit_missing_is_seen(written, pattern):
    written.write_text(re.sub(pattern, "", written.read_text(), count=1))
    with pytest.raises(AssertionError, match="states [a-z_]+ 0 times"):
        limits(written)


# ---------------------------------------------------------------------------
# Slew limit in OpenSTA
# ---------------------------------------------------------------------------

LIMIT_CELL  = "sg13g2_nand2_1"
SLEW_ROW    = re.compile(r"^(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \((VIOLATED|MET)\)$")
PIN_SLEW    = re.compile(r"^slew (\S+) (-?[\d.]+)$")
REPORT_HEAD = ("max slew", "Pin                                        Limit        Slew       Slack")

# Lines dropped from the written library: none, the pin limits only, every slew limit
STRIPPED = {"written": None, "default_only": r"\n\s+max_transition : [^;]*;",
            "no_limit": r"\n\s+(default_)?max_transition : [^;]*;"}


def slew_cases(text):
    """Pin slews and max_slew violators of each case of the log, in library units."""
    cases, case = {}, None
    for line in text.splitlines():
        line = line.rstrip()
        marker = re.match(r"^== (\w+)$", line)
        if marker:
            case = marker.group(1)
            cases[case] = ({}, {})
            continue
        if not line or line in REPORT_HEAD or set(line) == {"-"}:
            continue
        slew, row = PIN_SLEW.match(line), SLEW_ROW.match(line)
        if case is None or not (slew or row):
            pytest.fail(f"unparsed line in the OpenSTA log: {line!r}")
        if slew:
            cases[case][0][slew.group(1)] = float(slew.group(2))
        else:
            cases[case][1][row.group(1)] = (float(row.group(2)), float(row.group(3)), row.group(5))
    return cases


@pytest.mark.parametrize("text", ["== past\nslew u1/A 5.001\nu1/A 5.0 5.001 (VIOLATED)\n",
                                  "== past\nu1/A   5.000000    5.001000   -0.001000 VIOLATED\n",
                                  "slew u1/A 5.001\n"])
def test_slew_report_garbled(text):
    with pytest.raises(pytest.fail.Exception, match="unparsed line"):
        slew_cases(text)


# OpenSTA applies default_max_transition to output pins only, so the input pins
# are flagged by their own max_transition and by nothing else.
@pytest.mark.slow
@pytest.mark.parametrize("variant, flagged", [("written", True), ("default_only", False), ("no_limit", False)])
def test_opensta_flags_slew_past_index(tt_liberty, tmp_path, variant, flagged):
    limits(tt_liberty)
    text = tt_liberty.read_text()
    if STRIPPED[variant]:
        text, count = re.subn(STRIPPED[variant], "", text)
        assert count > 0
    library = tmp_path / "limits.lib"
    library.write_text(text)

    # one cell, every input just past and just inside the top of its slew index
    spec = cells.cell_spec(LIMIT_CELL)
    time_ps = read_units(library)[0]
    top_ps = read_indexes(library)[LIMIT_CELL][1]
    slews = {"past": (top_ps + 1) / time_ps, "inside": (top_ps - 1) / time_ps}
    ports = [pin.lower() for pin in spec.inputs]
    (tmp_path / "one.v").write_text(
        f"module one ({', '.join(ports)}, y);\n  input {', '.join(ports)};\n  output y;\n"
        f"  {LIMIT_CELL} u1 ({', '.join(f'.{pin}({port})' for pin, port in zip(spec.inputs, ports))}, "
        f".{spec.output}(y));\nendmodule\n")
    pins = " ".join(f"u1/{pin}" for pin in spec.inputs)
    script = tmp_path / "limits.tcl"
    script.write_text(
        f"read_liberty {library.name}\nread_verilog one.v\nlink_design one\n"
        f"foreach {{case slew}} {{past {slews['past']:.6f} inside {slews['inside']:.6f}}} {{\n"
        "  set_input_transition $slew [all_inputs]\n"
        "  puts \"== $case\"\n"
        f"  foreach pin {{{pins}}} {{ puts \"slew $pin [get_property [get_pins $pin] slew_max]\" }}\n"
        "  report_check_types -max_slew -violators -digits 6 -no_line_splits\n"
        "}\n")
    cases = slew_cases(run_sta(script, tmp_path))

    assert set(cases) == {"past", "inside"}
    for case, (found, violators) in cases.items():
        assert found == {f"u1/{pin}": pytest.approx(slews[case], abs=1e-6) for pin in spec.inputs}, case
        past = case == "past" and flagged
        assert violators == ({f"u1/{pin}": (pytest.approx(top_ps / time_ps, abs=1e-6),
                                             pytest.approx(slews[case], abs=1e-6), "VIOLATED")
                              for pin in spec.inputs} if past else {}), case


def test_read_written_pin_capacitance(written):
    found = read_pin_capacitance(written)
    assert found == {
        "sg13g2_inv_1":   {"A": pytest.approx((0.002, 0.0025))},
        "sg13g2_nand2_1": {"A": pytest.approx((0.002, 0.0025)), "B": pytest.approx((0.003, 0.0035))},
    }


# ---------------------------------------------------------------------------
# Pin capacitance from the measured input charge
# ---------------------------------------------------------------------------

# Charge (C) over the rising and falling input edge. The source sinks the charge
# of a rising pin, so qrise is negative. Rise and fall differ in both orders.
PIN_CHARGES = {
    ("sg13g2_inv_1",   "A"): (-2.41e-15, 3.67e-15),
    ("sg13g2_nand2_1", "A"): (-3.13e-15, 2.29e-15),
    ("sg13g2_nand2_1", "B"): (-2.87e-15, 4.05e-15),
}


def measured_tables(cell, vdd):
    tables = CellTables(cell, [], {})
    for arc in cells.arcs(cells.cell_spec(cell)):
        arc_tables, capacitance = collect(arc, fake_results(arc, *PIN_CHARGES[(cell, arc.pin)]), vdd)
        tables.arcs.append(arc_tables)
        tables.capacitance.setdefault(arc.pin, capacitance)
    return tables


def test_pin_capacitance_from_charge(kit, tmp_path):
    configuration = configs.configuration(CORNER)
    vdd = configuration.vdd
    tables = [measured_tables("sg13g2_inv_1", vdd), measured_tables("sg13g2_nand2_1", vdd)]
    path = write_liberty(tmp_path / "charge_tt.lib", "charge_tt", kit, configuration, tables,
                         "test_liberty")

    found = read_pin_capacitance(path)
    assert {(cell, pin) for cell, pins in found.items() for pin in pins} == set(PIN_CHARGES)
    for (cell, pin), (qrise, qfall) in PIN_CHARGES.items():
        rise, fall = found[cell][pin]
        assert rise == pytest.approx(-qrise / vdd * 1e12, rel=1e-5), f"{cell}/{pin} rise"
        assert fall == pytest.approx(qfall / vdd * 1e12, rel=1e-5), f"{cell}/{pin} fall"


@pytest.mark.slow
def test_opensta_reads_library(written, tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{written}}}\n"
                      "puts \"cells [llength [get_lib_cells bench_tt/*]]\"\n")
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "cells 2" in output, output


# ---------------------------------------------------------------------------
# Index reader
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [
    (table("0.01, 0.1", "0.002, 0.02"), table("0.005, 0.05", "0.001, 0.03")),
    (table("0.005, 0.05", "0.001, 0.03"), table("0.01, 0.1", "0.002, 0.02")),
    (table("0.1, 0.01", "0.02, 0.002"), table("0.05, 0.005", "0.03, 0.001")),
], ids=["first-wider", "second-wider", "descending"])
def test_read_range_any_order(tmp_path, first, second):
    path = write(tmp_path, indexed([("a", first + second)]))
    assert read_indexes(path)["a"] == pytest.approx((5.0, 100.0, 1.0, 30.0))


def test_read_two_cells(tmp_path):
    path = write(tmp_path, indexed([("a", table("0.01, 0.1", "0.001, 0.01")),
                                    ('"b"', table("0.02, 0.2", "0.002, 0.02"))]))
    ranges = read_indexes(path)
    assert set(ranges) == {"a", "b"}
    assert ranges["a"] == pytest.approx((10.0, 100.0, 1.0, 10.0))
    assert ranges["b"] == pytest.approx((20.0, 200.0, 2.0, 20.0))


def test_read_no_cell(tmp_path):
    path = write(tmp_path, "library (x) {\n  time_unit : \"1ns\";\n}\n")
    with pytest.raises(LibertyError, match="no cell"):
        read_indexes(path)


def test_read_cell_without_table(tmp_path):
    path = write(tmp_path, indexed([("a", table("0.01, 0.1", "0.001, 0.01")), ("b", "    area : 1;\n")]))
    with pytest.raises(LibertyError, match="cell b has no timing table"):
        read_indexes(path)


@pytest.mark.parametrize("slews, loads", [
    ("0.01, 0.1x", "0.001, 0.01"),
    ("0.01, 0.1", "0.001, , 0.01"),
    ("", "0.001, 0.01"),
])
def test_read_garbled_index(tmp_path, slews, loads):
    path = write(tmp_path, indexed([("a", table(slews, loads))]))
    with pytest.raises(LibertyError, match="unreadable index"):
        read_indexes(path)


def test_read_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="none.lib does not exist"):
        read_indexes(tmp_path / "none.lib")


@pytest.mark.parametrize("slews, loads", [("0.01, nan", "0.001, 0.01"), ("0.01, 0.1", "-inf, 0.01"),
                                          ("0.01, 1e999", "0.001, 0.01")])
def test_read_index_not_finite(tmp_path, slews, loads):
    path = write(tmp_path, indexed([("a", table(slews, loads))]))
    with pytest.raises(LibertyError, match="cell a has an unreadable index, with a value that is not finite"):
        read_indexes(path)


@pytest.mark.parametrize("time, load, slews, loads", [
    ("1ns", "1, pf", "0.01, 0.1", "0.001, 0.01"),
    ("1ps", "1, ff", "10, 100", "1, 10"),
    ("10ps", "10, ff", "1, 10", "0.1, 1"),
], ids=["ns-pf", "ps-ff", "10ps-10ff"])
def test_read_index_units(tmp_path, time, load, slews, loads):
    path = write(tmp_path, indexed([("a", table(slews, loads))], time, load))
    assert read_indexes(path)["a"] == pytest.approx((10.0, 100.0, 1.0, 10.0))


def test_read_index_without_units(tmp_path):
    path = write(tmp_path, "library (x) {\n  cell (a) {\n" + table("0.01, 0.1", "0.001, 0.01") + "  }\n}\n")
    with pytest.raises(LibertyError, match="header attribute time_unit is missing"):
        read_indexes(path)


@pytest.mark.parametrize("cells", [("a",), ("a", "nokit_c")], ids=["named", "one-missing"])
def test_read_named_cells_only(tmp_path, cells):
    # b has no table, which matters only when it is named
    path = write(tmp_path, indexed([("a", table("0.01, 0.1", "0.001, 0.01")), ("b", "    area : 1;\n")]))
    assert read_indexes(path, cells) == {"a": pytest.approx((10.0, 100.0, 1.0, 10.0))}


def test_read_named_cell_without_table(tmp_path):
    path = write(tmp_path, indexed([("a", table("0.01, 0.1", "0.001, 0.01")), ("b", "    area : 1;\n")]))
    with pytest.raises(LibertyError, match="cell b has no timing table"):
        read_indexes(path, ("b", "a"))


def test_read_named_cell_garbled_index(tmp_path):
    path = write(tmp_path, indexed([("a", table("0.01, 0.1x", "0.001, 0.01")), ("b", table("0.01, 0.1", "0.001, 0.01"))]))
    assert set(read_indexes(path, ("b",))) == {"b"}
    with pytest.raises(LibertyError, match="cell a has an unreadable index"):
        read_indexes(path, ("a", "b"))


# ---------------------------------------------------------------------------
# Every number of a library
# ---------------------------------------------------------------------------

def test_written_numbers_finite(written, tt_liberty):
    assert check_numbers(written) == written
    assert check_numbers(tt_liberty) == tt_liberty


def test_committed_sample_finite(request):
    path = request.config.rootpath / "lib" / "zapcouple_tt_sample.lib"
    assert check_numbers(path) == path


# Places that check_numbers names for the first match of each planted pattern
FIRST_TABLE = "cell (sg13g2_inv_1) / pin (Y) / timing (related_pin A) / cell_rise (delay_template)"
TEMPLATE    = "lu_table_template (delay_template)"


def planted(written, pattern, value):
    """The written library with the first match of pattern replaced by value, and that line."""
    text = written.read_text()
    match = re.search(pattern, text)
    assert match, pattern
    start, end = match.span(1)
    written.write_text(text[:start] + value + text[end:])
    return text.count("\n", 0, start) + 1


# a value that no lookup of the bench reaches (largest slew, largest load) and one that it does
@pytest.mark.parametrize("pattern", [r'values \( \\\n(?:\s*"[^"]*", \\\n)*\s*"[^"]*, ([\d.e+-]+)" \\\n\s*\);',
                                     r'values \( \\\n\s*"([\d.e+-]+),'],
                         ids=["corner", "first"])
@pytest.mark.parametrize("value", ["nan", "NaN", "inf", "-inf", "1e999"])
def test_table_value_not_finite(written, pattern, value):
    planted(written, pattern, value)
    with pytest.raises(LibertyError, match=rf"{re.escape(FIRST_TABLE)}: values holds '{re.escape(value)}', "
                                           "which is not a finite"):
        check_numbers(written)


@pytest.mark.parametrize("value, finite", [("1e308", True), ("-1.7e308", True), ("1e309", False),
                                           ("-1.8e308", False)])
def test_table_value_largest(written, value, finite):
    planted(written, r'values \( \\\n\s*"([\d.e+-]+),', value)
    if finite:
        assert check_numbers(written) == written
    else:
        with pytest.raises(LibertyError, match=f"values holds '{value}', which is not a finite number"):
            check_numbers(written)


def test_table_nan_throughout(written):
    text = written.read_text()
    start = text.index("values", text.index("cell_fall (delay_template)"))
    end = text.index(");", start)
    written.write_text(text[:start] + re.sub(r'"[^"]*"', '"nan, nan, nan"', text[start:end]) + text[end:])
    with pytest.raises(LibertyError, match="values holds 'nan'"):
        check_numbers(written)


@pytest.mark.parametrize("pattern, place, name", [
    (r'index_1 \("([\d.e+-]+),', TEMPLATE, "index_1"),
    (r'index_2 \("[\d.e+-]+, ([\d.e+-]+)', TEMPLATE, "index_2"),
    (r"cell_rise \(delay_template\) \{\n\s*index_1 \(\"([\d.e+-]+)", FIRST_TABLE, "index_1"),
], ids=["template", "template-load", "table"])
@pytest.mark.parametrize("value", ["nan", "inf"])
def test_index_not_finite(written, pattern, place, name, value):
    planted(written, pattern, value)
    with pytest.raises(LibertyError, match=rf"{re.escape(place)}: {name} holds '{value}'"):
        check_numbers(written)


@pytest.mark.parametrize("pattern, place, name", [
    (r"area : ([\d.]+);",                   "cell (sg13g2_inv_1)",           "area"),
    (r"rise_capacitance : ([\d.]+);",       "cell (sg13g2_inv_1) / pin (A)", "rise_capacitance"),
    (r"max_capacitance : ([\d.]+);",        "cell (sg13g2_inv_1) / pin (Y)", "max_capacitance"),
    (r"\n\s+max_transition : ([\d.]+);",    "cell (sg13g2_inv_1) / pin (A)", "max_transition"),
    (r"default_max_transition : ([\d.]+);", "library (bench_tt)",            "default_max_transition"),
    (r"nom_voltage : ([\d.]+);",            "library (bench_tt)",            "nom_voltage"),
])
@pytest.mark.parametrize("value", ["nan", "-inf", '"nan"'])
def test_attribute_not_finite(written, pattern, place, name, value):
    planted(written, pattern, value)
    bare = value.strip('"')
    with pytest.raises(LibertyError, match=rf"{re.escape(place)}: {name} holds '{bare}', which is not a finite number"):
        check_numbers(written)


@pytest.mark.parametrize("pattern, place, name", [
    (r"area : ([\d.]+);",             "cell (sg13g2_inv_1)",           "area"),
    (r"rise_capacitance : ([\d.]+);", "cell (sg13g2_inv_1) / pin (A)", "rise_capacitance"),
    (r"nom_voltage : ([\d.]+);",      "library (bench_tt)",            "nom_voltage"),
])
@pytest.mark.parametrize("value", ["0.003x", "0..003", "3e", "-1.2.3"])
def test_attribute_garbled(written, pattern, place, name, value):
    planted(written, pattern, value)
    with pytest.raises(LibertyError, match=rf"{re.escape(place)}: {name} holds '{re.escape(value)}', "
                                           "which is not a number$"):
        check_numbers(written)


@pytest.mark.parametrize("pattern, value", [
    (r"(nom_voltage) : ",   "revision : 1.0.0;\n  nom_voltage"),
    (r"time_unit : (\S+);", "1ns"),
    (r"area : ([\d.]+);",   '"12.5"'),
    (r"area : ([\d.]+);",   "+12.5"),
], ids=["revision", "bare-unit", "quoted", "signed"])
def test_attribute_not_garbled(written, pattern, value):
    planted(written, pattern, value)
    assert check_numbers(written) == written


@pytest.mark.parametrize("value", ["0.05x", "", "0.05 0.06"])
def test_table_value_garbled(written, value):
    planted(written, r'values \( \\\n\s*"([\d.e+-]+),', value)
    with pytest.raises(LibertyError, match="values holds"):
        check_numbers(written)


def test_values_outside_quotes(written):
    # the first row loses its opening quote, so the file no longer parses
    line = planted(written, r'values \( \\\n\s*("[\d.e+-]+),', "0.05,")
    with pytest.raises(LibertyError, match=rf"bench_tt.lib:{line}:\d+: Liberty does not parse"):
        check_numbers(written)


def test_row_outside_quotes(written):
    planted(written, r'values \( \\\n\s*("[^"]*")', "0.05, 0.06, 0.07")
    with pytest.raises(LibertyError, match=rf"{re.escape(FIRST_TABLE)}: values holds '0.05' outside its quoted rows"):
        check_numbers(written)


def test_check_numbers_missing(tmp_path):
    with pytest.raises(LibertyError, match="does not exist"):
        check_numbers(tmp_path / "nokit.lib")


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
@pytest.mark.parametrize("where", ["delay", "slew index", "capacitance"])
def test_write_refuses_not_finite(kit, tmp_path, where, value):
    tables = [cell_tables("sg13g2_inv_1", 0.05)]
    if where == "delay":
        tables[0].arcs[0].delay["fall"][2][1] = value
    elif where == "slew index":
        tables[0].arcs[0].slews_ps[1] = value
    else:
        tables[0].capacitance["A"] = (0.002, value)
    path = tmp_path / "bench_tt.lib"
    with pytest.raises(LibertyError, match="not a finite number, so no Liberty is written"):
        write_liberty(path, "bench_tt", kit, configs.configuration(CORNER), tables, "test_liberty")
    assert not path.exists()


# ---------------------------------------------------------------------------
# Pin capacitance reader
# ---------------------------------------------------------------------------

def pin_group(name, direction="input", rise="0.002", fall="0.003"):
    lines = [f"    pin ({name}) {{", f"      direction : {direction};"]
    if rise is not None:
        lines.append(f"      rise_capacitance : {rise};")
    if fall is not None:
        lines.append(f"      fall_capacitance : {fall};")
    return "\n".join(lines) + "\n    }\n"


OUTPUT_PIN = ('    pin (Y) {\n      direction : output;\n      function : "!A";\n'
              '      timing () {\n        related_pin : "A";\n      }\n    }\n')


def library(*groups):
    return "library (x) {\n" + "".join(f"  cell ({name}) {{\n{body}  }}\n" for name, body in groups) + "}\n"


def test_read_pin_capacitance(tmp_path):
    path = write(tmp_path, library(
        ("a", pin_group("A", rise="0.0021", fall="0.0019") + OUTPUT_PIN),
        ('"b"', pin_group('"A"', rise="1.5e-3", fall="2.5e-3") + pin_group("B") + OUTPUT_PIN)))
    assert read_pin_capacitance(path) == {
        "a": {"A": pytest.approx((0.0021, 0.0019))},
        "b": {"A": pytest.approx((0.0015, 0.0025)), "B": pytest.approx((0.002, 0.003))},
    }


@pytest.mark.parametrize("missing", ["rise", "fall"])
def test_read_pin_capacitance_missing(tmp_path, missing):
    path = write(tmp_path, library(("a", pin_group("A", **{missing: None}) + OUTPUT_PIN)))
    with pytest.raises(LibertyError, match=f"a/A has no {missing}_capacitance"):
        read_pin_capacitance(path)


@pytest.mark.parametrize("key", ["rise", "fall"])
def test_read_pin_capacitance_doubled(tmp_path, key):
    line = f"      {key}_capacitance : 0.004;\n"
    text = library(("a", pin_group("A").replace("    }\n", line + "    }\n") + OUTPUT_PIN))
    with pytest.raises(LibertyError, match=f"a/A states {key}_capacitance 2 times"):
        read_pin_capacitance(write(tmp_path, text))


def test_read_pin_capacitance_fall_named_rise(tmp_path):
    text = library(("a", pin_group("A").replace("fall_capacitance", "rise_capacitance") + OUTPUT_PIN))
    with pytest.raises(LibertyError, match="a/A states rise_capacitance 2 times"):
        read_pin_capacitance(write(tmp_path, text))


@pytest.mark.parametrize("value, message", [
    ("0.00x3",      "a/A has an unreadable fall_capacitance"),
    ("",            "a/A has an unreadable fall_capacitance"),
    ("nan",         "a/A has an unreadable fall_capacitance"),
    ("0.002 0.003", r"case.lib:6:\d+: Liberty does not parse"),
    ("inf",         "a/A has an unreadable fall_capacitance"),
])
def test_read_pin_capacitance_garbled(tmp_path, value, message):
    path = write(tmp_path, library(("a", pin_group("A", fall=value) + OUTPUT_PIN)))
    with pytest.raises(LibertyError, match=message):
        read_pin_capacitance(path)


def test_read_pin_capacitance_no_direction(tmp_path):
    path = write(tmp_path, library(("a", pin_group("A").replace("      direction : input;\n", "") + OUTPUT_PIN)))
    with pytest.raises(LibertyError, match="a/A states 0 directions"):
        read_pin_capacitance(path)


def test_read_pin_capacitance_pin_twice(tmp_path):
    path = write(tmp_path, library(("a", pin_group("A") + pin_group("A") + OUTPUT_PIN)))
    with pytest.raises(LibertyError, match="a/A is stated twice"):
        read_pin_capacitance(path)


def test_read_pin_capacitance_no_input(tmp_path):
    path = write(tmp_path, library(("a", OUTPUT_PIN)))
    with pytest.raises(LibertyError, match="no input pin"):
        read_pin_capacitance(path)


def test_read_pin_capacitance_no_cell(tmp_path):
    path = write(tmp_path, "library (x) {\n  time_unit : \"1ns\";\n}\n")
    with pytest.raises(LibertyError, match="no cell"):
        read_pin_capacitance(path)


def test_read_pin_capacitance_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="does not exist"):
        read_pin_capacitance(tmp_path / "nokit.lib")
