# ---------------------------------------------------------------------------
# test_steps.py : agreement of stepped values with the fine reference
# ---------------------------------------------------------------------------

import math

import pytest

from zapcouple.steps import AGREEMENT_PCT, AGREEMENT_PS, StepError, compare, deviation, worst

FIGURES = ("quiet_delay", "quiet_slew", "quiet_path")


def test_limits():
    assert AGREEMENT_PCT == 0.2
    assert AGREEMENT_PS == 0.5


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

# 0.2 % of 1000 ps is 2 ps, above the 0.5 ps floor
@pytest.mark.parametrize("value, agrees", [(1001.99, True), (1002.01, False),
                                           (998.01, True), (997.99, False)])
def test_percent_limit(value, agrees):
    entry = deviation("quiet_path", value, 1000.0)
    assert entry.allowance_ps == pytest.approx(2.0)
    assert entry.agrees is agrees


# 0.2 % of 100 ps is 0.2 ps, below the 0.5 ps floor
@pytest.mark.parametrize("value, agrees", [(100.49, True), (100.51, False),
                                           (99.51, True), (99.49, False)])
def test_absolute_limit(value, agrees):
    entry = deviation("quiet_delay", value, 100.0)
    assert entry.allowance_ps == pytest.approx(0.5)
    assert entry.agrees is agrees


def test_limits_meet_at_250_ps():
    assert deviation("quiet_slew", 250.0, 250.0).allowance_ps == pytest.approx(0.5)
    assert deviation("quiet_slew", 250.0, 300.0).allowance_ps == pytest.approx(0.6)


def test_negative_reference():
    assert deviation("quiet_path", -1001.99, -1000.0).agrees
    assert not deviation("quiet_path", -1002.01, -1000.0).agrees


def test_change_and_share():
    entry = deviation("quiet_path", 1001.0, 1000.0)
    assert entry.change_ps == pytest.approx(1.0)
    assert entry.change_pct == pytest.approx(0.1)
    assert entry.share == pytest.approx(0.5)


# ---------------------------------------------------------------------------
# Worst of several
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_share(order):
    # 1.5 ps on 1000 ps uses 0.75 of its allowance, 0.4 ps on 100 ps uses 0.8
    large = deviation("quiet_path", 1001.5, 1000.0)
    small = deviation("quiet_delay", 100.4, 100.0)
    assert worst([large, small][::order]) is small


@pytest.mark.parametrize("order", [1, -1])
def test_worst_negative_change(order):
    low = deviation("quiet_slew", 299.2, 300.0)
    high = deviation("quiet_path", 300.3, 300.0)
    assert worst([low, high][::order]) is low


def test_worst_of_none():
    with pytest.raises(StepError):
        worst([])


# ---------------------------------------------------------------------------
# Comparison of named values
# ---------------------------------------------------------------------------

def figures(delay=244.0, slew=300.8, path=384.7):
    return {"quiet_delay": delay, "quiet_slew": slew, "quiet_path": path}


def test_compare_names():
    found = compare(figures(delay=244.1), figures())
    assert [entry.name for entry in found] == sorted(FIGURES)
    assert all(entry.agrees for entry in found)


def test_compare_past_limit():
    found = compare(figures(delay=244.6), figures())
    assert [entry.name for entry in found if not entry.agrees] == ["quiet_delay"]


@pytest.mark.parametrize("side", ["values", "references"])
def test_compare_missing_name(side):
    short = figures()
    del short["quiet_slew"]
    values, references = (short, figures()) if side == "values" else (figures(), short)
    with pytest.raises(StepError, match="quiet_slew"):
        compare(values, references)


def test_compare_extra_name():
    values = dict(figures(), settle_far=0.0)
    with pytest.raises(StepError, match="settle_far"):
        compare(values, figures())


def test_compare_nothing():
    with pytest.raises(StepError):
        compare({}, {})


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("side", ["values", "references"])
def test_compare_not_finite(bad, side):
    values, references = figures(), figures()
    (values if side == "values" else references)["quiet_path"] = bad
    with pytest.raises(StepError, match="quiet_path"):
        compare(values, references)


@pytest.mark.parametrize("bad", [None, "244.0", True])
def test_deviation_not_a_number(bad):
    with pytest.raises(StepError):
        deviation("quiet_delay", bad, 244.0)


@pytest.mark.parametrize("zero", [0, 0.0, -0.0])
def test_zero_reference(zero):
    with pytest.raises(StepError, match="zero"):
        deviation("quiet_delay", 0.1, zero)
