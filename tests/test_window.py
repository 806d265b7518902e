# ---------------------------------------------------------------------------
# test_window.py : transient window and settle check of a structure
# ---------------------------------------------------------------------------

import re

import math

import pytest

from zapcouple import structure
from zapcouple.kit import Thresholds, WireValues
from zapcouple.sta import PathPoint
from zapcouple.structure import (
    QUIET_SETTLE_PS,
    SEGMENTS,
    SETTLE_MARGIN_PS,
    SETTLE_SHARE,
    SETTLE_SLEWS,
    START_PS,
    Case,
    quiet_stop_ps,
    settle_faults,
    window_stop_ps,
    write_deck,
)

CELL = "sg13g2_nand2_1"
VDD  = 1.2
WIRE = WireValues(resistance_ohm_per_um=0.37, coupling_ff_per_um=0.21, ground_ff_per_um=0.13,
                  spacing_um=0.25, width_um=0.3)
# 60 % ramp share, as the kit's header gives
THRESHOLDS = Thresholds(input_rise=0.5, input_fall=0.5, delay_rise=0.5, delay_fall=0.5,
                        slew_lower_rise=0.2, slew_lower_fall=0.2, slew_upper_rise=0.8,
                        slew_upper_fall=0.8, slew_derate=1.0)


def case(edge="rise", length=300.0):
    return Case(CELL, length, 0.5, 40.0, edge)


def points(pin_arrival, pin_slew, out_arrival, out_slew):
    return [PathPoint("receiver/A", CELL, pin_arrival, pin_slew, None),
            PathPoint("vout", "", out_arrival, out_slew, None)]


# ---------------------------------------------------------------------------
# Window from the STA path
# ---------------------------------------------------------------------------

def test_short_wire_keeps_quiet_window():
    item = case()
    assert window_stop_ps(item, THRESHOLDS, points(245.0, 300.0, 385.0, 60.0)) == math.ceil(quiet_stop_ps(item, THRESHOLDS))
    assert quiet_stop_ps(item, THRESHOLDS) == pytest.approx(START_PS + 40.0 / 0.6 + QUIET_SETTLE_PS)


@pytest.mark.parametrize("order", [1, -1])
def test_long_wire_window_from_latest_point(order):
    # the pin settles last here: 1300 + 5 x 1700 beats 1570 + 5 x 80
    item = case(length=1828.0)
    found = window_stop_ps(item, THRESHOLDS, points(1300.0, 1700.0, 1570.0, 80.0)[::order])
    ramp = 40.0 / 0.6
    assert found == math.ceil(START_PS + ramp + 1300.0 + SETTLE_SLEWS * 1700.0 + SETTLE_MARGIN_PS)


@pytest.mark.parametrize("order", [1, -1])
def test_long_wire_window_output_last(order):
    item = case(length=1828.0)
    found = window_stop_ps(item, THRESHOLDS, points(1300.0, 900.0, 2000.0, 1500.0)[::order])
    assert found == math.ceil(START_PS + 40.0 / 0.6 + 2000.0 + SETTLE_SLEWS * 1500.0 + SETTLE_MARGIN_PS)


@pytest.mark.parametrize("late", [4347.14, 4346.0 - 200.0 / 3])
def test_window_ends_on_a_whole_picosecond(late):
    # the first stop falls between picoseconds, the second on one, which it keeps
    item = case(length=1828.0)
    raw = START_PS + 40.0 / 0.6 + late + SETTLE_SLEWS * 60.0 + SETTLE_MARGIN_PS
    found = window_stop_ps(item, THRESHOLDS, points(100.0, 10.0, late, 60.0))
    assert found == int(found)
    assert raw - 1e-6 <= found < raw + 1.0


def test_window_without_points():
    with pytest.raises(ValueError, match="no path point"):
        window_stop_ps(case(), THRESHOLDS, [])


def test_deck_takes_window(kit, tmp_path):
    text, _ = write_deck(kit, case(), WIRE, THRESHOLDS, tmp_path / "quiet.sp", "* models", "* options",
                         "cells.spice", VDD, stop_ps=9876.5)
    assert re.search(r"^tran 1p 9876\.5p$", text, re.MULTILINE)
    assert f"settle_far_0 find v(victim_{SEGMENTS}) at=9876.5p" in text
    assert "settle_out_0 find v(vout) at=9876.5p" in text


def test_deck_window_before_ramp_end(kit, tmp_path):
    with pytest.raises(ValueError, match="ends before the input ramp"):
        write_deck(kit, case(), WIRE, THRESHOLDS, tmp_path / "quiet.sp", "* models", "* options",
                   "cells.spice", VDD, stop_ps=START_PS + 40.0 / THRESHOLDS.ramp_share)


# ---------------------------------------------------------------------------
# Settle check
# ---------------------------------------------------------------------------

LIMIT = SETTLE_SHARE * VDD


@pytest.mark.parametrize("edge, far_rail, out_rail", [("rise", 0.0, VDD), ("fall", VDD, 0.0)])
def test_settled_just_inside(edge, far_rail, out_rail):
    # nand2_1 inverts: a rising input leaves the far end low and the output high
    inside = 0.999 * LIMIT
    far = far_rail + inside if far_rail == 0.0 else far_rail - inside
    out = out_rail + inside if out_rail == 0.0 else out_rail - inside
    assert settle_faults(case(edge), {"settle_far": far, "settle_out": out}, VDD) == []


@pytest.mark.parametrize("edge, far_rail", [("rise", 0.0), ("fall", VDD)])
def test_far_end_just_past(edge, far_rail):
    past = 1.001 * LIMIT
    far = far_rail + past if far_rail == 0.0 else far_rail - past
    out = VDD - far_rail
    faults = settle_faults(case(edge), {"settle_far": far, "settle_out": out}, VDD)
    assert len(faults) == 1
    assert faults[0].startswith(f"victim_{SEGMENTS} is at")


@pytest.mark.parametrize("edge, out_rail", [("rise", VDD), ("fall", 0.0)])
def test_output_just_past(edge, out_rail):
    past = 1.001 * LIMIT
    out = out_rail + past if out_rail == 0.0 else out_rail - past
    faults = settle_faults(case(edge), {"settle_far": VDD - out_rail, "settle_out": out}, VDD)
    assert len(faults) == 1
    assert faults[0].startswith("vout is at")


def test_settle_wrong_rail():
    # a far end that settled at the rail it left is the worst case, not a pass
    faults = settle_faults(case("rise"), {"settle_far": VDD, "settle_out": 0.0}, VDD)
    assert len(faults) == 2


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_settle_not_finite(value):
    assert settle_faults(case("rise"), {"settle_far": value, "settle_out": VDD}, VDD)


@pytest.mark.parametrize("missing", ["settle_far", "settle_out"])
def test_settle_missing(missing):
    values = {"settle_far": 0.0, "settle_out": VDD}
    del values[missing]
    with pytest.raises(KeyError, match=missing):
        settle_faults(case("rise"), values, VDD)


def test_settle_limit():
    assert structure.settle_limit_v(VDD) == pytest.approx(0.012)
