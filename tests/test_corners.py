# ---------------------------------------------------------------------------
# test_corners.py : corner configurations against their shipped headers
# ---------------------------------------------------------------------------

import dataclasses
import re

import pytest

from zapcouple import characterise, cli, configs, liberty
from zapcouple.kit import CELL_LIBRARY, KIT_NAME, Kit, KitError

# configurations whose shipped header states their own supply and temperature
CORNERS = ["tt", "ss", "ff"]


def shipped_relative(corner_lib):
    return f"libs.ref/{CELL_LIBRARY}/lib/{CELL_LIBRARY}_{corner_lib}.lib"


def header_kit(kit, tmp_path, corner_lib, change=None):
    """A kit tree whose shipped Liberty of one corner is its header alone, edited by change."""
    text = kit.shipped_liberty(corner_lib).read_text()
    header = text[:re.search(r"^\s*cell\s*\(", text, re.MULTILINE).start()] + "}\n"
    target = tmp_path / KIT_NAME / shipped_relative(corner_lib)
    target.parent.mkdir(parents=True)
    target.write_text(change(header) if change else header)
    return Kit(root=tmp_path)


def drop_line(key):
    def change(header):
        edited, count = re.subn(rf"^\s*{key}\s*:[^\n]*\n", "", header, flags=re.MULTILINE)
        assert count == 1
        return edited
    return change


# ---------------------------------------------------------------------------
# Configuration table
# ---------------------------------------------------------------------------

def test_configuration_table():
    table = {name: (config.section, config.vdd, config.temperature, config.method, config.reltol,
                    config.step_factor, config.liberty_name)
             for name, config in configs.CONFIGURATIONS.items()}
    assert table == {
        "tt":        ("mos_tt", 1.2,  25.0,  "trap", 1e-3, 1.0, "tt"),
        "ss":        ("mos_ss", 1.08, 125.0, "trap", 1e-3, 1.0, "ss"),
        "ff":        ("mos_ff", 1.32, -40.0, "trap", 1e-3, 1.0, "ff"),
        "sf":        ("mos_sf", 1.2,  25.0,  "trap", 1e-3, 1.0, "sf"),
        "fs":        ("mos_fs", 1.2,  25.0,  "trap", 1e-3, 1.0, "fs"),
        "tt_cold":   ("mos_tt", 1.2,  -40.0, "trap", 1e-3, 1.0, "tt_cold"),
        "tt_hot":    ("mos_tt", 1.2,  125.0, "trap", 1e-3, 1.0, "tt_hot"),
        "tt_gear":   ("mos_tt", 1.2,  25.0,  "gear", 1e-3, 1.0, "tt"),
        "tt_reltol": ("mos_tt", 1.2,  25.0,  "trap", 1e-4, 1.0, "tt"),
        "tt_step":   ("mos_tt", 1.2,  25.0,  "trap", 1e-3, 5.0, "tt"),
    }
    assert [name for name, config in configs.CONFIGURATIONS.items() if config.own_conditions] == \
        ["tt_cold", "tt_hot"]


@pytest.mark.parametrize("name", CORNERS)
def test_each_corner_has_its_own_header(kit, name):
    config = configs.configuration(name)
    kit.check_header_conditions(config.shipped_lib, config.vdd, config.temperature)
    assert [other for other in CORNERS if configs.configuration(other).shipped_lib == config.shipped_lib] == [name]


@pytest.mark.parametrize("name, header", [(name, configs.configuration(other).shipped_lib)
                                          for name in CORNERS for other in CORNERS if other != name])
def test_header_of_another_corner_fails(kit, name, header):
    config = configs.configuration(name)
    with pytest.raises(KitError, match="differs from the corner's"):
        kit.check_header_conditions(header, config.vdd, config.temperature)


# ---------------------------------------------------------------------------
# Header of the ss corner
# ---------------------------------------------------------------------------

def test_ss_header_thresholds(kit, tmp_path):
    fake = header_kit(kit, tmp_path, "slow_1p08V_125C")
    assert fake.thresholds("slow_1p08V_125C") == kit.thresholds("slow_1p08V_125C")


@pytest.mark.parametrize("key", ["slew_upper_threshold_pct_rise", "output_threshold_pct_fall",
                                 "slew_derate_from_library"])
def test_ss_threshold_missing(kit, tmp_path, key):
    fake = header_kit(kit, tmp_path, "slow_1p08V_125C", drop_line(key))
    with pytest.raises(KitError, match=f"threshold {key} is missing"):
        characterise.Inputs.of(fake, configs.configuration("ss"))


def test_ss_threshold_missing_writes_no_library(kit, tmp_path, monkeypatch, capsys):
    header_kit(kit, tmp_path / "kit", "slow_1p08V_125C", drop_line("slew_lower_threshold_pct_fall"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    build = tmp_path / "build"
    assert cli.main(["--build", str(build), "characterise", "--config", "ss"]) == 1
    line = capsys.readouterr().err.strip()
    assert line.startswith("zapcouple: error:") and "slew_lower_threshold_pct_fall is missing" in line
    assert "\n" not in line
    assert not (build / "lib").exists()


@pytest.mark.parametrize("key", ["slew_upper_threshold_pct_fall", "nom_voltage"])
def test_ss_header_line_missing_from_written_library(kit, tmp_path, key):
    fake = header_kit(kit, tmp_path, "slow_1p08V_125C", drop_line(key))
    with pytest.raises((KitError, liberty.LibertyError), match=key):
        liberty.header_lines(fake, configs.configuration("ss"))


def replace_line(pattern, line):
    def change(header):
        edited, count = re.subn(pattern, line, header, flags=re.MULTILINE)
        assert count == 1
        return edited
    return change


@pytest.mark.parametrize("pattern, line", [
    (r'^\s*time_unit\s*:[^\n]*$', '  time_unit : "1ps" ;'),
    (r'^\s*capacitive_load_unit[^\n]*$', '  capacitive_load_unit (1,ff) ;'),
])
def test_header_in_other_units_writes_no_library(kit, tmp_path, pattern, line):
    fake = header_kit(kit, tmp_path, "slow_1p08V_125C", replace_line(pattern, line))
    with pytest.raises(liberty.LibertyError, match="header units are not 1 ns and 1 pF"):
        liberty.header_lines(fake, configs.configuration("ss"))


# ---------------------------------------------------------------------------
# A corner whose supply or temperature is not that of its header
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("field, value, attribute", [
    ("vdd", 1.2, "nom_voltage"), ("vdd", 1.0, "nom_voltage"),
    ("temperature", 25.0, "nom_temperature"), ("temperature", 150.0, "nom_temperature"),
    ("shipped_lib", "typ_1p20V_25C", "nom_voltage"),
])
def test_corner_unlike_its_header_fails(kit, tmp_path, monkeypatch, capsys, field, value, attribute):
    changed = dataclasses.replace(configs.CONFIGURATIONS["ss"], **{field: value})
    monkeypatch.setitem(configs.CONFIGURATIONS, "ss", changed)

    def refuse(*arguments, **options):
        raise AssertionError("simulated before the header was checked")
    monkeypatch.setattr(cli.characterise, "characterise", refuse)
    build = tmp_path / "build"
    assert cli.main(["--build", str(build), "characterise", "--config", "ss"]) == 1
    line = capsys.readouterr().err.strip()
    assert line.startswith("zapcouple: error:") and attribute in line and "differs from the corner's" in line
    assert not (build / "lib").exists()
    with pytest.raises(KitError, match=attribute):
        liberty.header_lines(kit, changed)


def test_ff_header_copied_into_library(kit):
    text = "\n".join(liberty.header_lines(kit, configs.configuration("ff")))
    assert re.search(r"nom_voltage\s*:\s*1\.32\s*;", text)
    assert re.search(r"nom_temperature\s*:\s*-40\s*;", text)
    conditions = re.search(r"operating_conditions\s*\([^)]*\)\s*\{([^}]*)\}", text).group(1)
    assert re.search(r"\btemperature\s*:\s*-40\s*;", conditions)
    assert re.search(r"\bvoltage\s*:\s*1\.32\s*;", conditions)


# ---------------------------------------------------------------------------
# Drift configurations with a Liberty of their own
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["sf", "fs"])
def test_skewed_corner_takes_typ_header(kit, name):
    text = "\n".join(liberty.header_lines(kit, configs.configuration(name)))
    assert "default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;" in text
    assert re.search(r"nom_temperature\s*:\s*25\s*;", text)


@pytest.mark.parametrize("name, temperature, conditions", [
    ("tt_cold", "-40", "zapcouple_tt_cold_1p20V_m40C"), ("tt_hot", "125", "zapcouple_tt_hot_1p20V_125C")])
def test_own_conditions_written_from_configuration(kit, name, temperature, conditions):
    config = configs.configuration(name)
    lines = liberty.header_lines(kit, config)
    typ = liberty.header_lines(kit, configs.configuration("tt"))
    text = "\n".join(lines)
    assert f"  nom_temperature : {temperature};" in lines
    assert "  nom_voltage : 1.2;" in lines
    group = re.search(r"operating_conditions\s*\((\w+)\)\s*\{([^}]*)\}", text)
    assert group.group(1) == conditions
    assert re.search(rf"\btemperature\s*:\s*{temperature}\s*;", group.group(2))
    assert re.search(r"\bvoltage\s*:\s*1\.2\s*;", group.group(2))
    assert f"  default_operating_conditions : {conditions};" in lines

    # thresholds and units are the typ header's, line for line
    kept = [line for line in typ if "temperature" not in line and "operating_conditions" not in line]
    assert [line for line in lines if "temperature" not in line and "operating_conditions" not in line] == kept
    assert kit.thresholds(config.shipped_lib) == kit.thresholds("typ_1p20V_25C")


@pytest.mark.parametrize("name", ["tt_cold", "tt_hot"])
def test_own_conditions_still_hold_the_supply(kit, name):
    changed = dataclasses.replace(configs.CONFIGURATIONS[name], vdd=1.08)
    with pytest.raises(KitError, match="nom_voltage is 1.2, which differs from the corner's supply of 1.08 V"):
        liberty.header_lines(kit, changed)


def test_temperature_of_header_held_without_own_conditions(kit):
    changed = dataclasses.replace(configs.CONFIGURATIONS["tt_cold"], own_conditions=False)
    with pytest.raises(KitError, match="nom_temperature is 25, which differs from the corner's temperature of -40 C"):
        liberty.header_lines(kit, changed)


@pytest.mark.parametrize("name", ["tt_gear", "tt_reltol", "tt_step"])
def test_options_only_configuration_has_no_liberty(tmp_path, capsys, name):
    build = tmp_path / "build"
    assert cli.main(["--build", str(build), "characterise", "--config", name]) == 1
    line = capsys.readouterr().err.strip()
    assert line == (f"zapcouple: error: configuration '{name}' changes only ngspice's options, so it has no "
                    f"Liberty of its own and is timed with the tt Liberty")
    assert not build.exists()
