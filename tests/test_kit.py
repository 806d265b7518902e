# ---------------------------------------------------------------------------
# test_kit.py : kit reader errors and wire values
# ---------------------------------------------------------------------------

import re
import shutil

import pytest

from conftest import HEADER_THRESHOLDS
from zapcouple.kit import (
    KIT_NAME,
    RCX_PATTERN_ROW,
    THRESHOLD_KEYS,
    Kit,
    KitError,
    Thresholds,
    parse_thresholds,
)

RULES  = "libs.tech/librelane/openrcx/IHP_rcx_patterns.rules"
ITF    = "libs.tech/parasitics/itf/sg13g2_typ.itf"
CORNER = "typ_1p20V_25C"


# ---------------------------------------------------------------------------
# Fake kit trees
# ---------------------------------------------------------------------------

def fake_kit(kit, tmp_path, *files):
    (tmp_path / KIT_NAME).mkdir(exist_ok=True)
    for relative in files:
        target = tmp_path / KIT_NAME / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(kit.root / relative, target)
    return Kit(root=tmp_path)


def edit_pattern_rows(fake, change):
    path = fake.root / RULES
    text = path.read_text()
    match = re.search(rf"^{re.escape(RCX_PATTERN_ROW)}\n(DIST [^\n]*\n)(.*?)^END DIST",
                      text, re.MULTILINE | re.DOTALL)
    assert match, f"{RCX_PATTERN_ROW} block not found"
    rows = match.group(2).splitlines(keepends=True)
    path.write_text(text[:match.start(2)] + "".join(change(rows)) + text[match.end(2):])


def edit_pattern_width(fake, width):
    path = fake.root / RULES
    text = path.read_text()
    edited, count = re.subn(rf"^({re.escape(RCX_PATTERN_ROW)}\nDIST count \d+ width )\S+",
                            rf"\g<1>{width}", text, flags=re.MULTILINE)
    assert count == 1
    path.write_text(edited)


def edit_metal2_conductor(fake, change):
    path = fake.root / ITF
    lines = path.read_text().splitlines(keepends=True)
    edited = [change(line) if line.startswith("CONDUCTOR Metal2 ") else line for line in lines]
    assert sum(a != b for a, b in zip(lines, edited)) == 1
    path.write_text("".join(edited))


def scale_sheet(factor):
    def change(line):
        sheet = float(re.search(r"RPSQ=([\d.]+)", line).group(1))
        return re.sub(r"RPSQ=[\d.]+", f"RPSQ={sheet * factor:.7g}", line)
    return change


# ---------------------------------------------------------------------------
# Kit location
# ---------------------------------------------------------------------------

def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


def test_pdk_root_empty(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


def test_wrong_kit_name():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_root_without_kit_folder(tmp_path):
    with pytest.raises(KitError, match=KIT_NAME):
        Kit(root=tmp_path)


@pytest.mark.parametrize("read, name", [
    (lambda kit: kit.spiceinit,              ".spiceinit"),
    (lambda kit: kit.models_dir,             "cornerMOSlv.lib"),
    (lambda kit: kit.cell_netlist,           "sg13g2_stdcell.spice"),
    (lambda kit: kit.subckt("sg13g2_inv_1"), "sg13g2_stdcell.spice"),
    (lambda kit: kit.wire_values(),          "IHP_rcx_patterns.rules"),
    (lambda kit: kit.itf_sheet(),            "sg13g2_typ.itf"),
    (lambda kit: kit.thresholds(CORNER),     f"sg13g2_stdcell_{CORNER}.lib"),
], ids=["spiceinit", "models", "netlist", "subckt", "rules", "itf", "liberty"])
def test_missing_file_is_named(kit, tmp_path, read, name):
    fake = fake_kit(kit, tmp_path)
    with pytest.raises(KitError, match=re.escape(name)):
        read(fake)


def test_missing_itf_beside_rules(kit, tmp_path):
    fake = fake_kit(kit, tmp_path, RULES)
    with pytest.raises(KitError, match="sg13g2_typ.itf"):
        fake.wire_values()


# ---------------------------------------------------------------------------
# Thresholds
# ---------------------------------------------------------------------------

def test_kit_thresholds(kit):
    assert kit.thresholds(CORNER) == Thresholds(
        input_rise=0.5, input_fall=0.5,
        delay_rise=0.5, delay_fall=0.5,
        slew_lower_rise=0.2, slew_lower_fall=0.2,
        slew_upper_rise=0.8, slew_upper_fall=0.8,
        slew_derate=1.0)


@pytest.mark.parametrize("which", ["kit", "own"])
def test_liberty_thresholds_of_the_header(kit, tt_liberty, which):
    liberty = kit.shipped_liberty("typ_1p20V_25C") if which == "kit" else tt_liberty
    kit.check_liberty_thresholds(liberty, "typ_1p20V_25C")


def test_liberty_thresholds_of_another_corner_pass_when_equal(kit, tt_liberty):
    # the kit's corners share their thresholds, so the ss header accepts the tt file
    kit.check_liberty_thresholds(tt_liberty, "slow_1p08V_125C")


def test_liberty_with_missing_thresholds(kit, tmp_path):
    liberty = tmp_path / "nokit.lib"
    liberty.write_text("library (nokit) {\n  time_unit : \"1ns\";\n}\n")
    with pytest.raises(KitError, match="nokit.lib: threshold .* is missing"):
        kit.check_liberty_thresholds(liberty, "typ_1p20V_25C")


def test_good_thresholds():
    assert parse_thresholds(HEADER_THRESHOLDS).delay_rise == 0.5


@pytest.mark.parametrize("key", THRESHOLD_KEYS)
def test_threshold_missing(key):
    values = dict(HEADER_THRESHOLDS)
    del values[key]
    with pytest.raises(KitError, match=key):
        parse_thresholds(values)


@pytest.mark.parametrize("value", ["fifty", "50%", "", "5O"])
def test_threshold_garbled(value):
    values = dict(HEADER_THRESHOLDS, output_threshold_pct_rise=value)
    with pytest.raises(KitError, match="output_threshold_pct_rise"):
        parse_thresholds(values)


@pytest.mark.parametrize("key, value, good", [
    ("input_threshold_pct_fall",      "100",     True),
    ("input_threshold_pct_fall",      "100.001", False),
    ("input_threshold_pct_fall",      "0.001",   True),
    ("input_threshold_pct_fall",      "0",       False),
    ("input_threshold_pct_fall",      "-50",     False),
    ("slew_upper_threshold_pct_rise", "100",     True),
    ("slew_upper_threshold_pct_rise", "100.001", False),
    ("slew_lower_threshold_pct_fall", "0",       False),
    ("slew_derate_from_library",      "1",       True),
    ("slew_derate_from_library",      "1.001",   False),
    ("slew_derate_from_library",      "0.001",   True),
    ("slew_derate_from_library",      "0",       False),
    ("output_threshold_pct_rise",     "nan",     False),
    ("output_threshold_pct_rise",     "inf",     False),
])
def test_threshold_limits(key, value, good):
    values = dict(HEADER_THRESHOLDS, **{key: value})

    # keep both slew edges alike, so that only the limit is tried
    if good and key.startswith("slew_") and key != "slew_derate_from_library":
        other = key.replace("_rise", "_fall") if key.endswith("_rise") else key.replace("_fall", "_rise")
        values[other] = value
    if good:
        parse_thresholds(values)
    else:
        with pytest.raises(KitError, match=key):
            parse_thresholds(values)


@pytest.mark.parametrize("upper_fall, good", [("80", True), ("80.001", False), ("79.999", False)])
def test_threshold_spans_differ(upper_fall, good):
    values = dict(HEADER_THRESHOLDS, slew_upper_threshold_pct_fall=upper_fall)
    if good:
        assert parse_thresholds(values).ramp_share == pytest.approx(0.6)
    else:
        with pytest.raises(KitError, match="span"):
            parse_thresholds(values)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("lower, upper, good", [
    ("79.999", "80", True),
    ("80",     "80", False),
    ("80.001", "80", False),
    ("80",     "20", False),
])
def test_slew_threshold_order(edge, lower, upper, good):
    values = dict(HEADER_THRESHOLDS, **{f"slew_lower_threshold_pct_{edge}": lower,
                                      f"slew_upper_threshold_pct_{edge}": upper})
    if good:
        for other in ("rise", "fall"):
            values[f"slew_lower_threshold_pct_{other}"] = lower
            values[f"slew_upper_threshold_pct_{other}"] = upper
        parse_thresholds(values)
    else:
        with pytest.raises(KitError, match=edge):
            parse_thresholds(values)


# ---------------------------------------------------------------------------
# Wire values
# ---------------------------------------------------------------------------

def test_kit_wire_values(kit):
    wire = kit.wire_values()
    assert wire.resistance_ohm_per_um == pytest.approx(0.44,   rel=1e-3)
    assert wire.coupling_ff_per_um    == pytest.approx(0.1149, rel=1e-3)
    assert wire.ground_ff_per_um      == pytest.approx(0.1045, rel=1e-3)
    assert wire.spacing_um            == pytest.approx(0.21)
    assert wire.width_um              == pytest.approx(0.2)


def test_fake_kit_copy_matches(kit, tmp_path):
    fake = fake_kit(kit, tmp_path, RULES, ITF)
    assert fake.wire_values() == kit.wire_values()


@pytest.mark.parametrize("factor, good", [
    (1.0102, False),
    (1.0098, True),
    (0.9898, False),
    (0.9902, True),
])
def test_itf_sheet_limit(kit, tmp_path, factor, good):
    fake = fake_kit(kit, tmp_path, RULES, ITF)
    edit_metal2_conductor(fake, scale_sheet(factor))
    if good:
        assert fake.wire_values() == kit.wire_values()
    else:
        with pytest.raises(KitError, match="ITF sheet"):
            fake.wire_values()


@pytest.mark.parametrize("change", [
    lambda line: line.replace("RPSQ=", "RSQ="),
    lambda line: line.replace("WMIN=", "WMN="),
    lambda line: re.sub(r"RPSQ=[\d.]+", "RPSQ=0.0.88", line),
    lambda line: line.replace("Metal2", "Metal9"),
], ids=["no-rpsq", "no-wmin", "garbled-rpsq", "no-conductor"])
def test_itf_metal2_unreadable(kit, tmp_path, change):
    fake = fake_kit(kit, tmp_path, RULES, ITF)
    edit_metal2_conductor(fake, change)
    with pytest.raises(KitError, match="sg13g2_typ.itf"):
        fake.wire_values()


def test_itf_sheet_trailing_garble(kit, tmp_path):
    fake = fake_kit(kit, tmp_path, RULES, ITF)
    edit_metal2_conductor(fake, lambda line: re.sub(r"RPSQ=([\d.]+)", r"RPSQ=\g<1>x", line))
    with pytest.raises(KitError, match="sg13g2_typ.itf"):
        fake.wire_values()


def test_rcx_garbled_number(kit, tmp_path):
    fake = fake_kit(kit, tmp_path, RULES, ITF)
    edit_pattern_rows(fake, lambda rows: [rows[0], rows[1].replace("e-05", "e-0S", 1), *rows[2:]])
    with pytest.raises(KitError, match="unreadable line"):
        fake.wire_values()


def test_rcx_short_row(kit, tmp_path):
    fake = fake_kit(kit, tmp_path, RULES, ITF)
    edit_pattern_rows(fake, lambda rows: [rows[0], " ".join(rows[1].split()[:3]) + "\n", *rows[2:]])
    with pytest.raises(KitError, match="four columns"):
        fake.wire_values()


def test_rcx_empty_block(kit, tmp_path):
    fake = fake_kit(kit, tmp_path, RULES, ITF)
    edit_pattern_rows(fake, lambda rows: [])
    with pytest.raises(KitError, match="empty"):
        fake.wire_values()


def test_rcx_missing_block(kit, tmp_path):
    fake = fake_kit(kit, tmp_path, RULES, ITF)
    path = fake.root / RULES
    path.write_text(path.read_text().replace(RCX_PATTERN_ROW + "\n", "Metal 2 OVER 1 UNDER 9\n"))
    with pytest.raises(KitError, match=RCX_PATTERN_ROW):
        fake.wire_values()


def test_rcx_garbled_width(kit, tmp_path):
    fake = fake_kit(kit, tmp_path, RULES, ITF)
    edit_pattern_width(fake, "0..2")
    with pytest.raises(KitError, match="IHP_rcx_patterns.rules"):
        fake.wire_values()


@pytest.mark.parametrize("order", [
    lambda rows: rows[::-1],
    lambda rows: rows[len(rows) // 2:] + rows[:len(rows) // 2],
], ids=["reversed", "rotated"])
def test_rcx_row_order(kit, tmp_path, order):
    fake = fake_kit(kit, tmp_path, RULES, ITF)
    edit_pattern_rows(fake, order)
    assert fake.wire_values() == kit.wire_values()


# ---------------------------------------------------------------------------
# Cell netlists
# ---------------------------------------------------------------------------

def test_subckt_ports(kit):
    assert kit.subckt_ports("sg13g2_nand2_1") == ["Y", "A", "B", "VDD", "VSS"]


def test_subckt_unknown_cell(kit):
    with pytest.raises(KitError, match="nokit_cell"):
        kit.subckt("nokit_cell")
