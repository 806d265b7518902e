# ---------------------------------------------------------------------------
# test_cells.py : cell table, sensitised arcs and bench states
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from zapcouple import cells
from zapcouple.cells import BENCH_CELLS, CELLS, LIBRARY_CELLS, CellSpec, arcs, cell_spec, evaluate
from zapcouple.cli import library_path
from zapcouple.configs import configuration
from zapcouple.kit import KitError
from zapcouple.structure import load_grid, placed_cells

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff" / "zapcouple.toml"
CORNER_SIGNOFF = ROOT / "signoff" / "zapcouple_corners.toml"
LIBRARY_CORNER_SIGNOFF = ROOT / "signoff" / "zapcouple_library_corners.toml"
CORNER_SAMPLE = ROOT / "tests" / "cases" / "corner_sample.toml"

# Path pin, side inputs, output and sense of each structure, as the architecture's
# structure table gives them
STRUCTURES = {
    "sg13g2_nand2_1": ("A",  {"B": 1},           "Y", "negative"),
    "sg13g2_a21oi_2": ("A1", {"A2": 1, "B1": 0}, "Y", "negative"),
    "sg13g2_mux2_1":  ("A0", {"A1": 0, "S": 0},  "X", "positive"),
    "sg13g2_xor2_1":  ("A",  {"B": 0},           "X", "positive"),
    "sg13g2_nor3_2":  ("A",  {"B": 0, "C": 0},   "Y", "negative"),
    "sg13g2_buf_8":   ("A",  {},                 "X", "positive"),
}

# Timing groups of each cell: (pin, side state, sense), written out from each function
# rather than taken from cells.arcs
GROUPS = {
    "sg13g2_nand2_1": {("A", "B1", "negative_unate"), ("B", "A1", "negative_unate")},
    "sg13g2_a21oi_2": {("A1", "A21B10", "negative_unate"), ("A2", "A11B10", "negative_unate"),
                       ("B1", "A10A20", "negative_unate"), ("B1", "A10A21", "negative_unate"),
                       ("B1", "A11A20", "negative_unate")},
    "sg13g2_mux2_1":  {("A0", "A10S0", "positive_unate"), ("A0", "A11S0", "positive_unate"),
                       ("A1", "A00S1", "positive_unate"), ("A1", "A01S1", "positive_unate"),
                       ("S", "A00A11", "positive_unate"), ("S", "A01A10", "negative_unate")},
    "sg13g2_xor2_1":  {("A", "B0", "positive_unate"), ("A", "B1", "negative_unate"),
                       ("B", "A0", "positive_unate"), ("B", "A1", "negative_unate")},
    "sg13g2_nor3_2":  {("A", "B0C0", "negative_unate"), ("B", "A0C0", "negative_unate"),
                       ("C", "A0B0", "negative_unate")},
    "sg13g2_buf_8":   {("A", "", "positive_unate")},
    "sg13g2_buf_4":   {("A", "", "positive_unate")},
    "sg13g2_inv_1":   {("A", "", "negative_unate")},
}


def state(arc):
    return "".join(f"{pin}{level}" for pin, level in arc.side)


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def test_bench_cells_are_the_structures():
    assert set(BENCH_CELLS) == set(STRUCTURES)
    assert set(LIBRARY_CELLS) == set(STRUCTURES) | {"sg13g2_buf_4", "sg13g2_inv_1"}


@pytest.mark.parametrize("name", sorted(STRUCTURES))
def test_structure_of_each_cell(name):
    path_pin, side, output, sense = STRUCTURES[name]
    bench = cells.bench(name)
    assert (bench.path_pin, dict(bench.side), bench.output, bench.sense) == (path_pin, side, output, sense)


@pytest.mark.parametrize("name", sorted(GROUPS))
def test_timing_groups_of_each_cell(name):
    found = [(arc.pin, state(arc), arc.sense) for arc in arcs(cell_spec(name))]
    assert len(found) == len(set(found))
    assert set(found) == GROUPS[name]


def test_twenty_three_groups():
    assert sum(len(arcs(spec)) for spec in CELLS.values()) == 23


@pytest.mark.parametrize("path", [SIGNOFF, LIBRARY_CORNER_SIGNOFF])
def test_signoff_lists_the_cell_table(path):
    configuration = tomllib.loads(path.read_text())
    assert configuration["library"]["cells"] == list(LIBRARY_CELLS)
    if path != SIGNOFF:
        assert "bench" not in configuration
        return
    benches = {name for entry in configuration["bench"] for name in entry["cell"]}
    assert benches == set(LIBRARY_CELLS)


def test_corner_signoff_lists_the_sample_cells():
    configuration = tomllib.loads(CORNER_SIGNOFF.read_text())
    placed = list(placed_cells(load_grid(CORNER_SAMPLE)))
    assert placed == ["sg13g2_nand2_1", "sg13g2_buf_4", "sg13g2_inv_1"]
    assert configuration["library"]["cells"] == placed
    [bench] = configuration["bench"]
    assert bench["cell"] == placed
    assert f"--build build/corners bench --signoff --grid {CORNER_SAMPLE.relative_to(ROOT)}" in bench["command"]


@pytest.mark.parametrize("path, names, build", [(SIGNOFF, ["tt"], "build"),
                                                (CORNER_SIGNOFF, ["ss", "ff", "sf", "fs", "tt_cold", "tt_hot"], "build/corners"),
                                                (LIBRARY_CORNER_SIGNOFF, ["ss", "ff", "sf", "fs", "tt_cold", "tt_hot"], "build")])
def test_signoff_corners_are_the_configurations(path, names, build):
    corners = tomllib.loads(path.read_text())["corner"]
    assert [corner["name"] for corner in corners] == names
    for corner in corners:
        config = configuration(corner["name"])
        assert (corner["process"], corner["vdd"], corner["temp"]) == \
            (config.section.removeprefix("mos_"), config.vdd, config.temperature)
        assert corner["lib"] == [str(library_path(build, config.name))]


# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, when, sdf_cond", [
    ("sg13g2_nand2_1", None, None),
    ("sg13g2_a21oi_2", None, None),
    ("sg13g2_mux2_1",  "!A1&!S", "A1 == 1'b0 && S == 1'b0"),
    ("sg13g2_xor2_1",  "!B", "B == 1'b0"),
    ("sg13g2_nor3_2",  None, None),
    ("sg13g2_buf_8",   None, None),
])
def test_bench_group(name, when, sdf_cond):
    spec = cell_spec(name)
    assert spec.bench_when == when
    if when is not None:
        assert spec.bench_arc.sdf_cond == sdf_cond


def test_when_of_each_state_holds_the_function():
    # every state's when, with the path pin toggled, moves the output in its sense
    for spec in CELLS.values():
        for arc in arcs(spec):
            low = evaluate(spec.function, {**arc.side_dict, arc.pin: 0})
            high = evaluate(spec.function, {**arc.side_dict, arc.pin: 1})
            assert (low, high) == ((0, 1) if arc.sense == "positive_unate" else (1, 0)), arc.tag


# ---------------------------------------------------------------------------
# Faults
# ---------------------------------------------------------------------------

def test_side_that_does_not_sensitise():
    spec = CellSpec("nokit_mux", ("A0", "A1", "S"), "X", "(A0&!S)|(A1&S)", "A0", (("A1", 0), ("S", 1)))
    with pytest.raises(KitError, match="do not sensitise A0"):
        spec.bench


def test_side_of_unknown_pin():
    spec = CellSpec("nokit_xor", ("A", "B"), "X", "(A^B)", "A", (("C", 0),))
    with pytest.raises(ValueError, match="unknown pins"):
        spec.bench_arc


def test_helper_cell_has_no_structure():
    with pytest.raises(KitError, match="helper cell"):
        cell_spec("sg13g2_buf_4").bench
    with pytest.raises(KitError, match="no structure"):
        cells.bench("sg13g2_inv_1")


def test_unknown_cell():
    with pytest.raises(KitError, match="nokit_inv_1 is not a library cell"):
        cell_spec("nokit_inv_1")


@pytest.mark.parametrize("function, levels, value", [
    ("(A0&!S)|(A1&S)", {"A0": 1, "A1": 0, "S": 0}, 1), ("(A0&!S)|(A1&S)", {"A0": 1, "A1": 0, "S": 1}, 0),
    ("(A^B)", {"A": 1, "B": 1}, 0), ("(A^B)", {"A": 0, "B": 1}, 1),
    ("!((A1&A2)|B1)", {"A1": 1, "A2": 1, "B1": 0}, 0), ("!((A|B)|C)", {"A": 0, "B": 0, "C": 0}, 1),
])
def test_evaluate(function, levels, value):
    assert evaluate(function, levels) == value
