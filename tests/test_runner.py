# ---------------------------------------------------------------------------
# test_runner.py : measure parsing, deck checks and ngspice runs
# ---------------------------------------------------------------------------

import math
import os

import pytest

from zapcouple.runner import (Deck, NgspiceError, abort_reason, check_deck, parse_measures, run_deck, run_decks,
                              worker_count)

RC_OHM           = 1e3
RC_FARAD         = 1e-9
LADDER_SECTIONS  = 300
STEP_TIME        = "1n"

GOOD_LOG = """\
Circuit: * rc
No. of Data Rows : 8025
tpd                 =  6.931472e-07 targ=  6.941477e-07 trig=  1.000500e-09
tslew               =  -1.5e-09
vdd = 1.2
"""


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def control(*lines, threads=True):
    block = ["set num_threads=1"] if threads else []
    return "\n".join([".control", *block, *lines, ".endc", ".end"]) + "\n"


def rc_ladder_deck():
    # The ladder only adds work per time step, so the run is long enough to time.
    lines = ["* rc delay with a timing ladder",
             f"vin in 0 pwl(0 0 {STEP_TIME} 0 1.001n 1)",
             f"r1 in out {RC_OHM:g}",
             f"c1 out 0 {RC_FARAD:g}"]
    for section in range(LADDER_SECTIONS):
        near = "in" if section == 0 else f"n{section}"
        lines.append(f"rl{section} {near} n{section + 1} 10")
        lines.append(f"cl{section} n{section + 1} 0 1p")
    text = "\n".join(lines) + "\n" + control(
        "save in out",
        "tran 1n 8u",
        "meas tran tpd trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1")
    return Deck("rc_ladder", text, ["tpd"])


def failing_deck():
    text = "* rc that never reaches its target\n" \
           "vin in 0 pwl(0 0 1n 0 1.001n 1)\n" \
           "r1 in out 1k\n" \
           "c1 out 0 1p\n" + control(
               "tran 10p 20n",
               "meas tran tbad trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1")
    return Deck("rc_out_of_interval", text, ["tbad"])


def tran_deck(*lines, threads=True):
    return Deck("check", "* check\nr1 a 0 1k\n" + control(*lines, threads=threads))


# ---------------------------------------------------------------------------
# Measure parsing
# ---------------------------------------------------------------------------

def test_parse_good_log():
    measures = parse_measures(GOOD_LOG, ["tpd", "tslew"])
    assert measures == {"tpd": 6.931472e-07, "tslew": -1.5e-09}
    assert all(type(value) is float for value in measures.values())


def test_parse_ignores_unwanted():
    assert parse_measures(GOOD_LOG, ["tpd"]) == {"tpd": 6.931472e-07}


@pytest.mark.parametrize("line", [
    "Error: measure  tpd  trig(TARG) : out of interval",
    " meas tran tpd trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1 failed!",
], ids=["error", "failed"])
def test_parse_failed_measure(line):
    with pytest.raises(NgspiceError, match="tpd failed"):
        parse_measures(GOOD_LOG + line + "\n", ["tpd", "tslew"])


@pytest.mark.parametrize("value", ["1.2.3e-9", "1.2e-9s", "failed", "--"])
def test_parse_garbled_value(value):
    log = GOOD_LOG.replace("6.931472e-07", value)
    with pytest.raises(NgspiceError, match="unreadable"):
        parse_measures(log, ["tpd", "tslew"])


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_parse_not_finite(value):
    log = GOOD_LOG.replace("6.931472e-07", value)
    with pytest.raises(NgspiceError, match="not finite"):
        parse_measures(log, ["tpd", "tslew"])


def test_parse_missing_measure():
    with pytest.raises(NgspiceError, match="tfall"):
        parse_measures(GOOD_LOG, ["tpd", "tslew", "tfall"])


def test_parse_empty_log():
    with pytest.raises(NgspiceError, match="missing"):
        parse_measures("", ["tpd"])


def test_parse_printed_twice():
    log = GOOD_LOG + "tpd                 =  7.0e-07\n"
    with pytest.raises(NgspiceError, match="twice"):
        parse_measures(log, ["tpd", "tslew"])


# ---------------------------------------------------------------------------
# Aborted analyses
# ---------------------------------------------------------------------------

# The end of a crosstalk session log of ngspice 45 on a 0.001 um case, with the
# progress lines that end in carriage returns; the measures before the abort print.
ABORT_REASON = ('doAnalyses: TRAN:  Timestep too small; time = 8.17782e-10, timestep = 2.44219e-24: '
                'trouble with node "vss#branch"')
ABORTED_LOG = (" Reference value :  7.83927e-10\r Reference value :  8.17772e-10\r"
               "No. of Data Rows : 709\n" + ABORT_REASON + "\n\n\ntran simulation(s) aborted\n"
               "pin_3               =  3.600272e-11 targ=  2.737460e-10 trig=  2.377433e-10\n"
               "Error: measure  far_3  find(AT) : out of interval\n"
               " meas tran far_3 find v(victim_10) at=3272p failed!\n")


def test_abort_named_over_failed_measure():
    with pytest.raises(NgspiceError) as caught:
        parse_measures(ABORTED_LOG, ["pin_3", "far_3"], "deck.sp", "deck.log")
    reason = " ".join(ABORT_REASON.split())
    assert str(caught.value) == f"the analysis aborted: {reason} (deck deck.sp, log deck.log)"


def test_abort_named_when_every_measure_printed():
    # the crossings came before the abort, so only the log tells that the run is cut short
    with pytest.raises(NgspiceError, match="aborted: doAnalyses: TRAN: Timestep too small"):
        parse_measures(ABORTED_LOG, ["pin_3"])


def test_abort_reason_mid_line():
    log = " Reference value :  8.17623e-10\r Reference value :  8.17781e-10" + ABORT_REASON + "\n"
    assert abort_reason(log) == " ".join(ABORT_REASON.split())


@pytest.mark.parametrize("line", ["tran simulation(s) aborted", "simulation aborted",
                                  "Error: timestep too small"])
def test_abort_line_alone(line):
    assert abort_reason(GOOD_LOG + line + "\n") == line
    with pytest.raises(NgspiceError, match="the analysis aborted"):
        parse_measures(GOOD_LOG + line + "\n", ["tpd"])


def test_no_abort_in_good_log():
    assert abort_reason(GOOD_LOG) is None


def test_run_deck_names_abort_over_exit_status(kit, tmp_path, monkeypatch):
    # a stand-in ngspice on PATH that prints the aborted log and exits 1, as ngspice -b does
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "aborted.log").write_text(ABORTED_LOG)
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{tools / 'aborted.log'}'\nexit 1\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    deck = Deck("aborted", tran_deck("tran 1n 10n").text, ["pin_3"])
    with pytest.raises(NgspiceError, match=r"aborted: doAnalyses: TRAN: Timestep too small.*log .*aborted\.log"):
        run_deck(deck, tmp_path / "work", kit)


# ---------------------------------------------------------------------------
# Deck checks
# ---------------------------------------------------------------------------

def test_check_threads_before_tran():
    check_deck(tran_deck("tran 1n 10n"))


def test_check_no_threads():
    with pytest.raises(NgspiceError, match="num_threads"):
        check_deck(tran_deck("tran 1n 10n", threads=False))


def test_check_threads_after_tran():
    with pytest.raises(NgspiceError, match="num_threads"):
        check_deck(tran_deck("tran 1n 10n", "set num_threads=1", threads=False))


def test_check_two_threads():
    with pytest.raises(NgspiceError, match="num_threads"):
        check_deck(tran_deck("set num_threads=2", "tran 1n 10n", threads=False))


def test_check_no_analysis():
    with pytest.raises(NgspiceError, match="no analysis"):
        check_deck(tran_deck("echo nothing"))


def test_check_no_control_block():
    with pytest.raises(NgspiceError, match="no analysis"):
        check_deck(Deck("check", "* check\nr1 a 0 1k\n.tran 1n 10n\n.end\n"))


def test_run_decks_unique_names(kit, tmp_path):
    deck = tran_deck("tran 1n 10n")
    with pytest.raises(ValueError, match="unique"):
        run_decks([deck, deck], tmp_path, kit, workers=1, progress=False)


# ---------------------------------------------------------------------------
# Worker count
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value, count", [("1", 1), ("3", 3)])
def test_worker_count_granted(monkeypatch, value, count):
    monkeypatch.setenv("OMP_NUM_THREADS", value)
    assert worker_count() == count


def test_worker_count_unset(monkeypatch):
    monkeypatch.delenv("OMP_NUM_THREADS", raising=False)
    assert worker_count() == len(os.sched_getaffinity(0))


@pytest.mark.parametrize("value", ["three", "1.5", "2x"])
def test_worker_count_garbled(monkeypatch, value):
    monkeypatch.setenv("OMP_NUM_THREADS", value)
    with pytest.raises(ValueError, match="OMP_NUM_THREADS"):
        worker_count()


@pytest.mark.parametrize("value", ["0", "-2"])
def test_worker_count_not_positive(monkeypatch, value):
    monkeypatch.setenv("OMP_NUM_THREADS", value)
    with pytest.raises(ValueError, match="OMP_NUM_THREADS"):
        worker_count()


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def rc_result(kit, tmp_path_factory):
    work = tmp_path_factory.mktemp("rc")
    return run_decks([rc_ladder_deck()], work, kit, workers=1, progress=False)["rc_ladder"]


@pytest.fixture(scope="module")
def failed_run(kit, tmp_path_factory):
    work = tmp_path_factory.mktemp("failing")
    with pytest.raises(NgspiceError) as caught:
        run_decks([failing_deck()], work, kit, workers=1, progress=False)
    return work, caught.value


@pytest.mark.slow
def test_spiceinit_beside_deck(kit, rc_result):
    assert (rc_result.deck.parent / ".spiceinit").read_bytes() == kit.spiceinit.read_bytes()


@pytest.mark.slow
def test_rc_delay(rc_result):
    assert rc_result.measures["tpd"] == pytest.approx(RC_OHM * RC_FARAD * math.log(2), rel=0.01)


@pytest.mark.slow
def test_one_thread(rc_result):
    assert rc_result.wall_seconds > 0.2, "run too short to compare CPU and wall time"
    assert 0.7 * rc_result.wall_seconds <= rc_result.user_seconds <= 1.1 * rc_result.wall_seconds


@pytest.mark.slow
def test_failed_measure_keeps_files(failed_run):
    work, error = failed_run
    assert "tbad failed" in str(error)
    assert error.deck.is_file() and error.log.is_file()
    assert error.deck.parent.parent == work
    assert error.deck.read_text() == failing_deck().text
    assert "out of interval" in error.log.read_text()
