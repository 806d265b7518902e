# ---------------------------------------------------------------------------
# test_libparse.py : parsed Liberty, shipped headers and their conditions
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from zapcouple import libparse
from zapcouple.kit import CELL_LIBRARY, KIT_NAME, Kit, KitError

HEADER = (Path(__file__).parent / "cases" / "liberty_header.lib").read_text()
CORNER = "typ_1p20V_25C"
VDD    = 1.2
TEMP   = 25.0


def header_kit(tmp_path, old=None, new=None):
    """A kit whose shipped Liberty of CORNER is the small header, with old replaced by new."""
    text = HEADER
    if old is not None:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / KIT_NAME / "libs.ref" / CELL_LIBRARY / "lib" / f"{CELL_LIBRARY}_{CORNER}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return Kit(root=tmp_path)


# ---------------------------------------------------------------------------
# Header values
# ---------------------------------------------------------------------------

def test_header_as_written(tmp_path):
    kit = header_kit(tmp_path)
    values, _ = kit.header_attributes(CORNER)
    assert values["time_unit"] == "1ns" and values["nom_voltage"] == "1.2"
    assert kit.thresholds(CORNER).slew_upper_rise == 0.8
    kit.check_header_conditions(CORNER, VDD, TEMP)


@pytest.mark.parametrize("comment", ["/* slew_upper_threshold_pct_rise : 60; */",
                                     "/*\n  slew_upper_threshold_pct_rise : 60; */"], ids=["one-line", "two-lines"])
def test_threshold_in_comment(tmp_path, comment):
    kit = header_kit(tmp_path, "  slew_upper_threshold_pct_rise : 80;",
                     f"  slew_upper_threshold_pct_rise : 80;\n  {comment}")
    assert kit.thresholds(CORNER).slew_upper_rise == 0.8


@pytest.mark.parametrize("old, new", [
    ("    area : 1;", "    area : 1;\n    nom_voltage : 9;"),
    ("  output_threshold_pct_fall", '  comment : "copied; \\\n  nom_voltage : 9; ";\n  output_threshold_pct_fall'),
], ids=["cell", "quoted"])
def test_nom_voltage_elsewhere(tmp_path, old, new):
    kit = header_kit(tmp_path, old, new)
    assert kit.header_attributes(CORNER)[0]["nom_voltage"] == "1.2"
    kit.check_header_conditions(CORNER, VDD, TEMP)


def test_attribute_over_line_break(tmp_path):
    kit = header_kit(tmp_path, "  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_rise :\n 20 ;")
    assert kit.thresholds(CORNER).slew_lower_rise == 0.2


def test_threshold_missing_from_header(tmp_path):
    kit = header_kit(tmp_path, "  slew_derate_from_library : 1;\n", "")
    with pytest.raises(KitError, match="threshold slew_derate_from_library is missing"):
        kit.thresholds(CORNER)


@pytest.mark.parametrize("old, new", [("  cell (header_cell) {\n", "  cell (header_cell) {\n  {\n"),
                                      ("    area : 1;\n  }\n", "    area : 1;\n")],
                         ids=["extra-brace", "missing-brace"])
def test_unbalanced_brace(tmp_path, old, new):
    kit = header_kit(tmp_path, old, new)
    with pytest.raises(KitError, match=rf"{CELL_LIBRARY}_{CORNER}.lib:\d+:\d+: Liberty does not parse"):
        kit.thresholds(CORNER)


def test_header_attribute_twice(tmp_path):
    kit = header_kit(tmp_path, "  nom_voltage : 1.2;", "  nom_voltage : 1.2;\n  nom_voltage : 1.32;")
    with pytest.raises(KitError, match="library states nom_voltage more than once"):
        kit.header_attributes(CORNER)


# ---------------------------------------------------------------------------
# Header conditions against the corner
# ---------------------------------------------------------------------------

# relative offsets of the corner from the header: just past the limit, inside it, equal
@pytest.mark.parametrize("offset, good", [(1.1e-6, False), (-1.1e-6, False), (0.9e-6, True), (-0.9e-6, True),
                                          (0.0, True)])
@pytest.mark.parametrize("quantity", ["supply", "temperature"])
def test_condition_limit(tmp_path, quantity, offset, good):
    kit = header_kit(tmp_path)
    vdd, temperature = (VDD * (1 + offset), TEMP) if quantity == "supply" else (VDD, TEMP * (1 + offset))
    if good:
        kit.check_header_conditions(CORNER, vdd, temperature)
    else:
        attribute = "nom_voltage" if quantity == "supply" else "nom_temperature"
        with pytest.raises(KitError, match=rf"{attribute} is {TEMP if quantity == 'temperature' else VDD:g}, "
                                           rf"which differs from the corner's {quantity}"):
            kit.check_header_conditions(CORNER, vdd, temperature)


@pytest.mark.parametrize("old, new, message", [
    ("    voltage : 1.2;",   "    voltage : 1.32;",   r"operating_conditions \(typical\) voltage is 1.32, which differs"),
    ("    temperature : 25;", "    temperature : -40;", r"operating_conditions \(typical\) temperature is -40, which"),
    ("  nom_temperature : 25;", "  nom_temperature : 125;", "nom_temperature is 125, which differs"),
])
def test_one_condition_differs(tmp_path, old, new, message):
    kit = header_kit(tmp_path, old, new)
    with pytest.raises(KitError, match=message):
        kit.check_header_conditions(CORNER, VDD, TEMP)


@pytest.mark.parametrize("old, new, message", [
    ("  nom_voltage : 1.2;\n", "", "nom_voltage is missing, so the corner's supply of 1.2 V cannot be checked"),
    ("    voltage : 1.2;\n", "", r"operating_conditions \(typical\) voltage is missing"),
    ("  default_operating_conditions : typical;\n", "", "default_operating_conditions is missing"),
    ("  operating_conditions (typical) {\n    process : 1;\n    temperature : 25;\n    voltage : 1.2;\n  }\n", "",
     r"operating_conditions \(typical\) is stated 0 times"),
    ("  default_operating_conditions : typical;", "  default_operating_conditions : nokit;",
     r"operating_conditions \(nokit\) is stated 0 times"),
    ("  nom_voltage : 1.2;", "  nom_voltage : 1.2V;", "nom_voltage is 1.2V, which differs"),
])
def test_condition_missing(tmp_path, old, new, message):
    kit = header_kit(tmp_path, old, new)
    with pytest.raises(KitError, match=message):
        kit.check_header_conditions(CORNER, VDD, TEMP)


@pytest.mark.parametrize("corner, vdd, temperature", [("typ_1p20V_25C", 1.2, 25.0),
                                                      ("slow_1p08V_125C", 1.08, 125.0),
                                                      ("fast_1p32V_m40C", 1.32, -40.0)])
def test_shipped_header_conditions(kit, corner, vdd, temperature):
    kit.check_header_conditions(corner, vdd, temperature)


def test_shipped_header_of_other_corner(kit):
    with pytest.raises(KitError, match=r"sg13g2_stdcell_slow_1p08V_125C.lib: nom_voltage is 1.08, which differs "
                                       r"from the corner's supply of 1.2 V"):
        kit.check_header_conditions("slow_1p08V_125C", 1.2, 25.0)


# ---------------------------------------------------------------------------
# Reader and cache
# ---------------------------------------------------------------------------

def test_parsed_once(tmp_path):
    path = tmp_path / "header.lib"
    path.write_text(HEADER)
    assert libparse.read_library(path) is libparse.read_library(path)


def test_rewrite_of_same_size_is_read(tmp_path):
    path = tmp_path / "header.lib"
    path.write_text(HEADER)
    assert libparse.read_library(path).get_attribute("nom_voltage") == 1.2
    path.write_text(HEADER.replace("nom_voltage : 1.2;", "nom_voltage : 1.3;"))
    assert libparse.read_library(path).get_attribute("nom_voltage") == 1.3


def test_missing_library(tmp_path):
    with pytest.raises(libparse.LibraryError, match=re.escape(f"{tmp_path / 'nokit.lib'} does not exist")):
        libparse.read_library(tmp_path / "nokit.lib")


@pytest.mark.parametrize("text, message", [
    ("cell (nokit) {\n}\n", "the top group is cell, not library"),
    ("library (a) {\n}\nlibrary (b) {\n}\n", "Liberty does not parse"),
    ("\n", "nokit.lib is empty"),
    ("library (nokit) {\n", "nokit.lib:2:0: Liberty does not parse, the file ends inside an unclosed group"),
    ("library (nokit) {\n  area 1;\n}\n", "nokit.lib:2:9: Liberty does not parse, '1' stands where"),
])
def test_not_a_library(tmp_path, text, message):
    path = tmp_path / "nokit.lib"
    path.write_text(text)
    with pytest.raises(libparse.LibraryError, match=message):
        libparse.read_library(path)
