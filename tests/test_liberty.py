# ---------------------------------------------------------------------------
# test_liberty.py : Liberty writer, index reader and OpenSTA load
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from zapcouple import cells, configs
from zapcouple.characterise import ArcTables, CellTables
from zapcouple.kit import THRESHOLD_KEYS, parse_thresholds
from zapcouple.liberty import LibertyError, read_indexes, write_liberty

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
    path = write(tmp_path, "library (x) {\n  cell (a) {\n" + first + second + "  }\n}\n")
    assert read_indexes(path)["a"] == pytest.approx((5.0, 100.0, 1.0, 30.0))


def test_read_two_cells(tmp_path):
    path = write(tmp_path, "library (x) {\n"
                           "  cell (a) {\n" + table("0.01, 0.1", "0.001, 0.01") + "  }\n"
                           "  cell (\"b\") {\n" + table("0.02, 0.2", "0.002, 0.02") + "  }\n}\n")
    ranges = read_indexes(path)
    assert set(ranges) == {"a", "b"}
    assert ranges["a"] == pytest.approx((10.0, 100.0, 1.0, 10.0))
    assert ranges["b"] == pytest.approx((20.0, 200.0, 2.0, 20.0))


def test_read_no_cell(tmp_path):
    path = write(tmp_path, "library (x) {\n  time_unit : \"1ns\";\n}\n")
    with pytest.raises(LibertyError, match="no cell"):
        read_indexes(path)


def test_read_cell_without_table(tmp_path):
    path = write(tmp_path, "library (x) {\n"
                           "  cell (a) {\n" + table("0.01, 0.1", "0.001, 0.01") + "  }\n"
                           "  cell (b) {\n    area : 1;\n  }\n}\n")
    with pytest.raises(LibertyError, match="cell b has no timing table"):
        read_indexes(path)


@pytest.mark.parametrize("slews, loads", [
    ("0.01, 0.1x", "0.001, 0.01"),
    ("0.01, 0.1", "0.001, , 0.01"),
    ("", "0.001, 0.01"),
])
def test_read_garbled_index(tmp_path, slews, loads):
    path = write(tmp_path, "library (x) {\n  cell (a) {\n" + table(slews, loads) + "  }\n}\n")
    with pytest.raises(LibertyError, match="unreadable index"):
        read_indexes(path)


def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_indexes(tmp_path / "none.lib")
