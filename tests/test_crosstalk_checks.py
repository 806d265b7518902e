# ---------------------------------------------------------------------------
# test_crosstalk_checks.py : independent checks of the CI rise case
# ---------------------------------------------------------------------------

import dataclasses
import re

import pytest

from zapcouple import bench, checks, cli, configs
from zapcouple.checks import CROSSTALK_CHECKS, HAND_CASE, Outcome, crosstalk_checks, not_run

# ---------------------------------------------------------------------------
# Without simulation
# ---------------------------------------------------------------------------

def test_not_run_fails():
    outcomes = not_run(("sdf_readback", "receiver_delay"), "the SPEF totals failed")
    assert [outcome.passed for outcome in outcomes] == [False, False]
    assert all("not run: the SPEF totals failed" in outcome.detail for outcome in outcomes)


def test_other_case_fails_every_crosstalk_check(kit, tt_liberty, tmp_path):
    setup = bench.standalone_setup(kit, configs.configuration("tt"), tt_liberty, tmp_path)
    other = bench.CaseResult(dataclasses.replace(HAND_CASE, length_um=100.0), {})
    outcomes = crosstalk_checks(setup, other, {})
    assert [outcome.name for outcome in outcomes] == list(CROSSTALK_CHECKS)
    assert not any(outcome.passed for outcome in outcomes)
    assert "hand-written deck is of sg13g2_nand2_1_L300_f0p5_s40_rise" in outcomes[0].detail


def test_check_names_start_with_spef():
    names = checks.check_names()
    assert names[0] == "spef_totals" and len(set(names)) == len(names)
    assert {"fixed_delta_opposite", "miller_opposite", "sdf_readback"} <= set(names)


def test_unknown_check_refused(capsys):
    assert cli.main(["check", "--checks", "spef_total"]) == 1
    assert "unknown checks spef_total" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# The whole set on the CI rise case
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("check")


@pytest.fixture(scope="module")
def outcomes(kit, tt_liberty, work):
    setup = bench.standalone_setup(kit, configs.configuration("tt"), tt_liberty, work)
    found = checks.run_all(setup, HAND_CASE)
    for outcome in found:
        print(outcome.line())
    return {outcome.name: outcome for outcome in found}


@pytest.mark.slow
def test_every_check_ran(outcomes):
    assert sorted(outcomes) == sorted(checks.check_names())
    assert list(outcomes)[:4] == ["spef_totals", "deck_connections", "path_spice_quiet_delay",
                                  "path_spice_quiet_slew"]


@pytest.mark.slow
def test_path_spice_at_bench_step(outcomes, work):
    # the write_path_spice deck runs at the step and window of the bench deck
    quiet = work / "cases" / HAND_CASE.name / "quiet.sp"
    written = list((work / "path_spice" / HAND_CASE.name / "run").glob(f"worker-*/path_spice_{HAND_CASE.name}.sp"))
    assert len(written) == 1
    tran = [re.findall(r"^tran \S+ \S+$", path.read_text(), re.MULTILINE) for path in (quiet, written[0])]
    assert tran[0] == tran[1] == ["tran 5p 3167p"]


@pytest.mark.slow
@pytest.mark.parametrize("name", [name for name in checks.check_names() if name != "receiver_delay"])
def test_check_passes(outcomes, name):
    assert outcomes[name].passed, outcomes[name].line()


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason=(
    "listed miss: with the 19 by 15 index the STA receiver delay at the assigned slew is 137.74 ps against "
    "140.75 ps in ngspice at the delta_same alignment, beyond the 2 ps of the check (zapcouple check); the max "
    "path holds (139.87 ps against 139.99 ps), and the quiet receiver delay differs by 2.51 ps (138.16 ps in "
    "OpenSTA against 140.67 ps in ngspice)"))
def test_receiver_delay_within_2ps(outcomes):
    assert outcomes["receiver_delay"].passed, outcomes["receiver_delay"].line()


def test_outcome_line():
    assert Outcome("sdf_readback", False, "x").line().startswith("FAIL  sdf_readback")
