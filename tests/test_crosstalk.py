# ---------------------------------------------------------------------------
# test_crosstalk.py : alignment sweeps, glitch runs and sessions
# ---------------------------------------------------------------------------

import io
import math

import pytest

from zapcouple import bench, configs, crosstalk, structure, summary
from zapcouple.annotate import ReceiverDelay
from zapcouple.crosstalk import (
    COARSE_POINTS,
    Glitch,
    Plan,
    Point,
    Session,
    Sweep,
    SweepError,
    coarse_alignments,
    final_edge_slew,
    read_glitch,
    read_held,
    read_point,
    sweep,
    window,
    worst,
)
from zapcouple.runner import NgspiceError

CELL     = "sg13g2_nand2_1"
RISE     = structure.Case(CELL, 300.0, 0.5, 40.0, "rise")
FALL     = structure.Case(CELL, 300.0, 0.5, 40.0, "fall")
VDD      = 1.2
QUIET    = {"quiet_delay": 244.0, "quiet_slew": 300.0, "quiet_path": 385.0, "quiet_half": 150.0}
CENTRE   = 130.0
SPAN     = 600.0
STEP     = 2 * SPAN / (COARSE_POINTS - 1)


def point(alignment, pin, path=None, slew=300.0, crossings=1, out_crossings=1):
    return Point(alignment, pin, pin + 140.0 if path is None else path, slew, crossings, out_crossings)


def fake(pin, path=None, log=None):
    """A measure from functions of the alignment; log collects every batch asked for."""
    def measure(alignments):
        if log is not None:
            log.append(list(alignments))
        return [point(value, pin(value), None if path is None else path(value)) for value in alignments]
    return measure


# ---------------------------------------------------------------------------
# Worst point
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_greatest_either_order(order):
    points = [point(-10.0, 250.0), point(0.0, 260.0), point(10.0, 255.0)][::order]
    assert worst(points, "pin_ps", "greatest").alignment_ps == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_least_either_order(order):
    points = [point(-10.0, 250.0), point(0.0, 260.0), point(10.0, 249.0)][::order]
    assert worst(points, "pin_ps", "least").alignment_ps == 10.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_tie_goes_to_earlier_alignment(order):
    points = [point(-10.0, 250.0), point(20.0, 250.0)][::order]
    assert worst(points, "pin_ps", "greatest").alignment_ps == -10.0


def test_worst_of_nothing_fails():
    with pytest.raises(SweepError, match="no point"):
        worst([], "pin_ps", "least")


@pytest.mark.parametrize("pick", ["least", "greatest"])
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_worst_not_finite_fails(pick, value):
    # an infinite arrival would otherwise be picked as the worst, or pass unseen
    with pytest.raises(SweepError, match="not finite"):
        worst([point(0.0, 250.0), point(1.0, value)], "pin_ps", pick)


def test_worst_unknown_pick():
    with pytest.raises(ValueError, match="neither"):
        worst([point(0.0, 250.0)], "pin_ps", "largest")


# ---------------------------------------------------------------------------
# Window
# ---------------------------------------------------------------------------

def test_window_by_hand():
    # victim far end at 244 ps, aggressor far end at 114 ps: centre 130 ps;
    # full transitions 300 / 0.6 + 62 / 0.6 = 603.33 ps
    centre, span = window(244.0, 300.0, 114.0, 62.0, 0.6)
    assert centre == pytest.approx(130.0)
    assert span == pytest.approx(603.3333333)


@pytest.mark.parametrize("values", [(math.nan, 300.0, 114.0, 62.0, 0.6), (244.0, 0.0, 114.0, 62.0, 0.6),
                                    (244.0, 300.0, 114.0, -1.0, 0.6), (244.0, 300.0, "114", 62.0, 0.6)])
def test_window_garbled_fails(values):
    with pytest.raises(SweepError):
        window(*values)


def test_coarse_points():
    alignments, step = coarse_alignments(CENTRE, SPAN)
    assert len(alignments) == 21
    assert step == pytest.approx(60.0)
    assert alignments[0] == pytest.approx(-470.0) and alignments[-1] == pytest.approx(730.0)
    assert alignments[10] == pytest.approx(CENTRE)


def test_single_point_sweep_fails():
    with pytest.raises(SweepError, match="1 point"):
        coarse_alignments(CENTRE, SPAN, count=1)


# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

def bump(peak, width=40.0, height=100.0, sign=1.0):
    return lambda alignment: 244.0 + sign * height * math.exp(-((alignment - peak) / width) ** 2)


@pytest.mark.parametrize("offset", [0.9, 0.1, 0.5, -0.9])
def test_sweep_reaches_peak_between_coarse_points(offset):
    # a peak 0.9 of a step after a coarse point needs a round on both sides of the worst
    peak = CENTRE + offset * STEP
    result = sweep(fake(bump(peak)), "opposite", CENTRE, SPAN)
    found = worst(result.points, "pin_ps", "greatest")
    assert abs(found.alignment_ps - peak) <= STEP / 32 + 1e-9
    assert result.edges == [] and result.widened == []


def test_sweep_same_finds_least():
    peak = CENTRE - 2.3 * STEP
    result = sweep(fake(bump(peak, sign=-1.0)), "same", CENTRE, SPAN)
    assert abs(worst(result.points, "pin_ps", "least").alignment_ps - peak) <= STEP / 32 + 1e-9


def test_sweep_point_count_pin_and_path_apart():
    # 21 coarse points and four rounds of 6 new points
    log = []
    result = sweep(fake(bump(CENTRE + 0.37 * STEP), bump(CENTRE - 3.41 * STEP), log), "opposite", CENTRE, SPAN)
    assert len(result.points) == 45
    assert [len(batch) for batch in log] == [21, 6, 6, 6, 6]


def test_sweep_point_count_pin_and_path_together():
    # the path extreme sits on the pin extreme, so its first round adds nothing and its
    # second only the points around a pin worst of the second round
    pin = bump(CENTRE + 0.37 * STEP)
    log = []
    result = sweep(fake(pin, lambda value: pin(value) + 140.0, log), "opposite", CENTRE, SPAN)
    assert [len(batch) for batch in log][:3] == [21, 6, 6]
    assert sum(len(batch) for batch in log[3:]) <= 3
    assert len(result.points) <= 36
    assert worst(result.points, "path_ps", "greatest") == worst(result.points, "pin_ps", "greatest")


def test_sweep_points_run_once():
    log = []
    sweep(fake(bump(CENTRE + 0.37 * STEP), bump(CENTRE - 3.41 * STEP), log), "opposite", CENTRE, SPAN)
    asked = [round(value, 6) for batch in log for value in batch]
    assert len(asked) == len(set(asked))


def test_sweep_widens_once_and_keeps_edge():
    # rising to the last point: widened on the high side and still there
    log = []
    result = sweep(fake(lambda value: 244.0 + value / 100.0, log=log), "opposite", CENTRE, SPAN)
    assert result.widened == ["high"]
    assert result.high_ps == pytest.approx(CENTRE + SPAN + 10 * STEP)
    assert [len(batch) for batch in log][:2] == [21, 10]
    assert result.edges == ["pin_ps", "path_ps"]


def test_sweep_widened_worst_inside():
    # worst 4 steps before the window: found after widening, not on the edge
    peak = CENTRE - SPAN - 4 * STEP
    result = sweep(fake(bump(peak)), "opposite", CENTRE, SPAN)
    assert result.widened == ["low"]
    assert result.edges == []
    assert abs(worst(result.points, "pin_ps", "greatest").alignment_ps - peak) <= STEP / 32 + 1e-9


@pytest.mark.parametrize("side, sign", [("low", -1.0), ("high", 1.0)])
def test_sweep_edge_either_side(side, sign):
    result = sweep(fake(lambda value: 244.0 + sign * value / 100.0), "opposite", CENTRE, SPAN)
    assert result.widened == [side]
    assert "pin_ps" in result.edges


def test_sweep_reports_every_round():
    rounds = []
    result = sweep(fake(bump(CENTRE + 0.37 * STEP), bump(CENTRE - 3.41 * STEP)), "opposite", CENTRE, SPAN,
                   report=lambda *entry: rounds.append(entry))
    assert rounds == [("coarse", 21, 21), ("pin round 1", 6, 27), ("pin round 2", 6, 33),
                      ("path round 1", 6, 39), ("path round 2", 6, 45)]
    assert len(result.points) == 45


def test_sweep_reports_widening():
    rounds = []
    sweep(fake(lambda value: 244.0 + value / 100.0), "opposite", CENTRE, SPAN,
          report=lambda *entry: rounds.append(entry))
    assert rounds[:2] == [("coarse", 21, 21), ("widened high", 10, 31)]
    assert [entry[0] for entry in rounds[2:]] == ["pin round 1", "pin round 2", "path round 1", "path round 2"]
    assert rounds[-1][2] == 31 + sum(entry[1] for entry in rounds[2:])


def test_round_printer(capsys):
    crosstalk.round_printer(RISE, "same")("pin round 2", 6, 33)
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == "  sweep sg13g2_nand2_1_L300_f0p5_s40_rise same pin round 2: 6 new, 33 points\n"


def test_sweep_missing_point_fails():
    def measure(alignments):
        return [point(value, 250.0) for value in alignments[:-1]]
    with pytest.raises(SweepError, match="21 alignments"):
        sweep(measure, "same", CENTRE, SPAN)


def test_sweep_unknown_direction():
    with pytest.raises(ValueError, match="neither"):
        sweep(fake(bump(CENTRE)), "across", CENTRE, SPAN)


# ---------------------------------------------------------------------------
# Reading runs
# ---------------------------------------------------------------------------

@pytest.fixture
def plan():
    thresholds = bench_thresholds()
    return Plan(RISE, thresholds, VDD, 5.0, 3066.67, QUIET,
                {"same": (CENTRE, SPAN), "opposite": (CENTRE, SPAN)})


def bench_thresholds():
    from zapcouple.kit import Kit
    return Kit().thresholds(configs.configuration("tt").shipped_lib)


def values(tag="_1", far=0.0, out=VDD, crossings=1.0, half=150e-12, out_crossings=1.0):
    return {f"pin{tag}": 380e-12, f"path{tag}": 520e-12, f"last{tag}": 900e-12,
            f"beyond{tag}": 900e-12 + half, f"crossings{tag}": crossings, f"outcross{tag}": out_crossings,
            f"far{tag}": far, f"out{tag}": out}


def test_read_point(plan):
    entry = read_point(plan, 130.0, values(), "_1")
    assert entry == Point(130.0, pytest.approx(380.0), pytest.approx(520.0), pytest.approx(300.0), 1, 1)


@pytest.mark.parametrize("crossings, out_crossings", [(1.0, 3.0), (3.0, 1.0)])
def test_read_point_crossings_apart(plan, crossings, out_crossings):
    entry = read_point(plan, 0.0, values(crossings=crossings, out_crossings=out_crossings), "_1")
    assert (entry.crossings, entry.out_crossings) == (crossings, out_crossings)


def test_final_edge_slew_by_hand():
    # half of the final edge 1.5 times the quiet half: 1.5 times the quiet slew
    assert final_edge_slew(225.0, QUIET) == pytest.approx(450.0)
    assert final_edge_slew(QUIET["quiet_half"], QUIET) == pytest.approx(QUIET["quiet_slew"])


def test_final_edge_slew_no_quiet_half():
    with pytest.raises(SweepError, match="not positive"):
        final_edge_slew(100.0, dict(QUIET, quiet_half=0.0))


@pytest.mark.parametrize("far, out, passed", [(0.0119, VDD, True), (0.0121, VDD, False),
                                               (0.0, VDD - 0.0119, True), (0.0, VDD - 0.0121, False),
                                               (-0.0121, VDD, False)])
def test_read_point_settle_limit(plan, far, out, passed):
    if passed:
        read_point(plan, 0.0, values(far=far, out=out), "_1")
    else:
        with pytest.raises(SweepError, match="end of the window"):
            read_point(plan, 0.0, values(far=far, out=out), "_1")


@pytest.mark.parametrize("crossings", [1.5, -1.0, math.nan])
def test_read_point_garbled_count(plan, crossings):
    with pytest.raises(SweepError, match="crossings_1 .* not a count"):
        read_point(plan, 0.0, values(crossings=crossings), "_1")


@pytest.mark.parametrize("crossings", [2.5, -1.0, math.inf])
def test_read_point_garbled_out_count(plan, crossings):
    with pytest.raises(SweepError, match="outcross_1 .* not a count"):
        read_point(plan, 0.0, values(out_crossings=crossings), "_1")


@pytest.mark.parametrize("name", ["beyond_1", "outcross_1"])
def test_read_point_missing_measure(plan, name):
    incomplete = values()
    del incomplete[name]
    with pytest.raises(KeyError):
        read_point(plan, 0.0, incomplete, "_1")


def test_read_point_final_edge_backwards(plan):
    with pytest.raises(SweepError, match="final edge"):
        read_point(plan, 0.0, values(half=-1e-12), "_1")


def held_values(pin=243.0e-12, far=0.0, out=VDD, tag="_held_high"):
    return {f"pin{tag}": pin, f"far{tag}": far, f"out{tag}": out}


def test_read_held(plan):
    assert read_held(plan, "high", held_values(), "_held_high") == pytest.approx(243.0)


@pytest.mark.parametrize("far, out", [(0.0121, VDD), (0.0, VDD - 0.0121)])
def test_read_held_unsettled(plan, far, out):
    with pytest.raises(SweepError, match="held high: .* end of the window"):
        read_held(plan, "high", held_values(far=far, out=out), "_held_high")


def test_read_held_missing_measure(plan):
    incomplete = held_values()
    del incomplete["pin_held_high"]
    with pytest.raises(KeyError):
        read_held(plan, "high", incomplete, "_held_high")


def glitch_values(extreme, output, far, out, tag="_low"):
    return {f"extreme{tag}": extreme, f"width{tag}": 150e-12, f"output{tag}": output,
            f"crossings{tag}": 0.0, f"far{tag}": far, f"out{tag}": out}


def test_read_glitch_held_low(plan):
    # nand2 receiver: victim held low keeps vout high
    entry = read_glitch(plan, "low", glitch_values(0.227, 1.1973, 0.0, VDD), "_low")
    assert entry == Glitch("low", pytest.approx(227.0), pytest.approx(150.0), pytest.approx(2.7), 0)


def test_read_glitch_held_high(plan):
    entry = read_glitch(plan, "high", glitch_values(0.958, 0.0039, VDD, 0.0, "_high"), "_high")
    assert entry.peak_mv == pytest.approx(242.0) and entry.out_mv == pytest.approx(3.9)


def test_read_glitch_unsettled(plan):
    with pytest.raises(SweepError, match="held low"):
        read_glitch(plan, "low", glitch_values(0.227, 1.1973, 0.013, VDD), "_low")


# ---------------------------------------------------------------------------
# Sources and commands
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("item, direction, levels", [
    (RISE, "same", (VDD, 0.0)), (RISE, "opposite", (0.0, VDD)),
    (FALL, "same", (0.0, VDD)), (FALL, "opposite", (VDD, 0.0))])
def test_aggressor_levels(item, direction, levels):
    # nand2: a rising input makes the victim net fall
    assert structure.aggressor_levels(item, direction, VDD) == levels


@pytest.mark.parametrize("held, victim_input, aggressor", [("low", VDD, (0.0, VDD)), ("high", 0.0, (VDD, 0.0))])
def test_held_levels(held, victim_input, aggressor):
    assert structure.held_levels(RISE, held, VDD) == (victim_input, aggressor)


def test_point_commands_shift_early_aggressor(plan):
    lines, names = crosstalk.point_commands(plan, "opposite", -300.0, "_7")
    assert "alterparam tstart=400p" in lines and "alterparam astart=100p" in lines
    assert "alterparam afrom=0" in lines and "alterparam ato=1.2" in lines
    assert any(line.startswith("meas tran beyond_7 when v(victim_10)=0.24 fall=1 td=$&last_7") for line in lines)
    assert names == [f"{name}_7" for name in ("pin", "path", "last", "beyond", "crossings", "outcross", "far",
                                              "out")]
    # rise case: the pin falls and the output rises, both counted at 50 % of the supply
    assert "let cross_v = v(victim_10) - 0.6" in lines and "let cross_v = v(vout) - 0.6" in lines
    assert lines.index("print outcross_7") > lines.index("print crossings_7")


@pytest.mark.parametrize("held, level", [("low", "0"), ("high", "1.2")])
def test_held_commands(plan, held, level):
    lines, names = crosstalk.held_commands(plan, held, f"_held_{held}")
    assert f"alterparam afrom={level}" in lines and f"alterparam ato={level}" in lines
    assert "alterparam vfrom=0" in lines and "alterparam vto=1.2" in lines
    assert "alterparam tstart=100p" in lines and "alterparam astart=100p" in lines
    # quiet window from the 100 ps start, ended on a whole picosecond
    assert "tran 5p 3167p" in lines
    assert names == [f"{name}_held_{held}" for name in ("pin", "far", "out")]


def test_held_commands_unknown_level(plan):
    with pytest.raises(ValueError, match="neither low nor high"):
        crosstalk.held_commands(plan, "middle", "_held_middle")


def test_point_commands_window_whole_ps(plan):
    lines, _ = crosstalk.point_commands(plan, "same", 200.3, "_2")
    tran = next(line for line in lines if line.startswith("tran "))
    # 100 ps start, quiet window, and the aggressor 70.3 ps past the centre
    assert tran == "tran 5p 3237p"


# ---------------------------------------------------------------------------
# Sessions in ngspice
# ---------------------------------------------------------------------------

RC_DECK = """* rc session
vin in 0 pwl(0 0 100p 0 200p 1)
r1 in out 1k
c1 out 0 100f
.control
set num_threads=1
.endc
.end
"""


def test_session_runs_and_replays(kit, tmp_path):
    session = Session("rc", RC_DECK, tmp_path, kit)
    found = session.run(["tran 1p 1n", "meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1"],
                        ["delay"])
    session.close()
    # RC of 100 ps behind a 100 ps ramp: the 50 % crossing lags by about 0.69 RC less half the ramp effect
    assert 50e-12 < found["delay"] < 110e-12
    replay = session.deck.read_text()
    assert "tran 1p 1n\nmeas tran delay" in replay and replay.index("tran 1p") > replay.index("num_threads")
    assert session.core_seconds > 0


def test_session_failed_measure(kit, tmp_path):
    session = Session("rc", RC_DECK, tmp_path, kit)
    with pytest.raises(NgspiceError, match="missed failed"):
        session.run(["tran 1p 1n", "meas tran missed when v(out)=2 rise=1"], ["missed"])
    session.close()
    assert "missed" in session.log.read_text()


class FakeProcess:
    """Stands in for ngspice -p: takes the block sent and answers with a fixed transcript."""

    def __init__(self, answer, ends=False, returncode=0):
        self.stdin = io.StringIO()
        self.answer = answer
        self.ends = ends
        self.returncode = returncode

    @property
    def stdout(self):
        block = self.stdin.getvalue().splitlines()
        lines = [line + "\n" for line in self.answer.splitlines()]
        return iter(lines if self.ends else lines + [block[-1].split()[-1] + "\n"])


def fake_session(tmp_path, answer, ends=False, returncode=0):
    session = Session.__new__(Session)
    session.name, session.deck_text = "fake", RC_DECK
    session.deck, session.log = tmp_path / "fake.sp", tmp_path / "fake.log"
    session.sent, session.transcript, session.blocks = [], [], 0
    session.core_seconds = 0.0      # nothing to wait for on close
    session.process = FakeProcess(answer, ends, returncode)
    return session


ABORTED_BLOCK = ("No. of Data Rows : 709\n"
                 'doAnalyses: TRAN:  Timestep too small; time = 8.17782e-10, timestep = 2.44219e-24: '
                 'trouble with node "vss#branch"\n\ntran simulation(s) aborted\n'
                 "pin_3               =  3.600272e-11 targ=  2.737460e-10 trig=  2.377433e-10\n"
                 "Error: measure  far_3  find(AT) : out of interval\n"
                 " meas tran far_3 find v(victim_10) at=3272p failed!\n")


def test_session_names_abort(tmp_path):
    session = fake_session(tmp_path, ABORTED_BLOCK)
    with pytest.raises(NgspiceError, match=r"the analysis aborted: doAnalyses: TRAN: Timestep too small; "
                                           r".* \(deck .*fake\.sp, log .*fake\.log\)$"):
        session.run(["tran 1p 3272p", "meas tran pin_3 when v(in)=0.6 rise=1"], ["pin_3", "far_3"])
    assert "Timestep too small" in session.log.read_text()
    assert "tran 1p 3272p" in session.deck.read_text()


def test_session_names_abort_when_ended(tmp_path):
    session = fake_session(tmp_path, ABORTED_BLOCK, ends=True)
    with pytest.raises(NgspiceError, match="ended before block 1 was done, after the analysis aborted: doAnalyses"):
        session.run(["tran 1p 3272p"], ["pin_3"])


def test_session_clean_block(tmp_path):
    session = fake_session(tmp_path, "pin_1               =  3.6e-11 targ=  2.7e-10 trig=  2.3e-10\n")
    assert session.run(["tran 1p 1n"], ["pin_1"]) == {"pin_1": 3.6e-11}


@pytest.mark.slow
def test_aborted_transient_named(kit, tt_liberty, tmp_path):
    # A 0.001 um wire aborts with 'Timestep too small' at the first point of its
    # same-direction sweep, after the pin and path crossings have printed.
    case = structure.Case(CELL, 0.001, 0.5, 40.0, "fall")
    setup = bench.standalone_setup(kit, configs.configuration("tt"), tt_liberty, tmp_path)
    results = bench.prepare_cases(setup, [case])
    bench.simulate_cases(setup, results, workers=1, progress=False)
    plan = bench.crosstalk_plan(setup, results[0])
    with pytest.raises(NgspiceError, match=r"the analysis aborted: doAnalyses: TRAN: Timestep too small.*\(deck .*, log "
                                           ) as caught:
        crosstalk.run_case(plan, kit, bench.session_text(setup, case), tmp_path / "crosstalk", directions=("same",))
    assert "simulation(s) aborted" in caught.value.log.read_text()


@pytest.mark.slow
def test_far_aggressor_gives_quiet_figures(kit, tt_liberty, tmp_path):
    # An aggressor that fell long before the victim leaves the quiet circuit, so the
    # pin arrival and final-edge slew must equal those of the quiet run.
    setup = bench.standalone_setup(kit, configs.configuration("tt"), tt_liberty, tmp_path)
    results = bench.prepare_cases(setup, [RISE])
    bench.simulate_cases(setup, results, workers=1, progress=False)
    plan = bench.crosstalk_plan(setup, results[0])
    entry = crosstalk.run_case(plan, kit, bench.session_text(setup, RISE), tmp_path / "crosstalk",
                               directions=("same",), alignments={"same": [-2500.0]})
    far = entry.sweeps["same"].points[0]
    assert far.pin_ps == pytest.approx(results[0].spice["quiet_delay"], abs=0.1)
    assert far.path_ps == pytest.approx(results[0].spice["quiet_path"], abs=0.1)
    assert far.pin_slew_ps == pytest.approx(results[0].spice["quiet_slew"], abs=0.5)
    assert far.crossings == 1 and far.out_crossings == 1
    assert entry.glitches["low"].peak_mv > 100 and entry.glitches["high"].peak_mv > 100

    # The held-low run is the quiet run at the crosstalk step, which is the rule step here.
    # Held high, the weaker pull-up of sg13g2_buf_4 lets the aggressor net follow the
    # victim further (about 1 ps earlier).
    assert plan.step_ps == results[0].step_ps
    assert entry.held["low"] == pytest.approx(results[0].spice["quiet_delay"], abs=0.05)
    assert -2.0 < entry.held["high"] - entry.held["low"] < -0.5


@pytest.mark.slow
def test_held_offset_vanishes_with_ideal_aggressor(kit, tt_liberty, tmp_path):
    # With the aggressor net held by an ideal source at its driver end, the coupling
    # capacitors see a static level only, so the held level cannot move the victim.
    setup = bench.standalone_setup(kit, configs.configuration("tt"), tt_liberty, tmp_path)
    results = bench.prepare_cases(setup, [RISE])
    bench.simulate_cases(setup, results, workers=1, progress=False)
    plan = bench.crosstalk_plan(setup, results[0])
    driver = "xaggressor aggr_0 ain vdd vss sg13g2_buf_4\n"
    text = bench.session_text(setup, RISE)
    assert text.count(driver) == 1
    arrivals = {}
    for name, deck in (("cell", text), ("ideal", text.replace(driver, "vhold aggr_0 0 {ato}\n"))):
        session = Session(f"held_{name}", deck, tmp_path / name, kit)
        try:
            arrivals[name] = crosstalk.held_arrivals(session, plan)
        finally:
            session.close()
    assert arrivals["ideal"]["high"] - arrivals["ideal"]["low"] == pytest.approx(0.0, abs=0.01)
    assert arrivals["cell"]["high"] - arrivals["cell"]["low"] < -0.5


# ---------------------------------------------------------------------------
# Case figures
# ---------------------------------------------------------------------------

def case_crosstalk(order=1, out_crossings=(1, 1, 2, 3, 1, 1), held=(244.6, 241.2)):
    counts = out_crossings
    same = [Point(-60.0, 107.0, 248.0, 297.0, 1, counts[0]), Point(0.0, 124.0, 251.0, 259.0, 1, counts[1]),
            Point(30.0, 150.0, 247.0, 240.0, 1, counts[2])][::order]
    opposite = [Point(0.0, 379.0, 520.0, 301.0, 1, counts[3]), Point(150.0, 385.0, 526.0, 305.0, 3, counts[4]),
                Point(170.0, 386.0, 525.0, 307.0, 1, counts[5])][::order]
    sweeps = {"same": Sweep("same", same, -470.0, 730.0, 60.0),
              "opposite": Sweep("opposite", opposite, -470.0, 730.0, 60.0, edges=["path_ps"])}
    glitches = {"low": Glitch("low", 227.0, 181.0, 2.7, 0), "high": Glitch("high", 242.0, 144.0, 3.9, 0)}
    return crosstalk.CaseCrosstalk(RISE, QUIET, sweeps, glitches, {"low": held[0], "high": held[1]}, 1.0,
                                   None, None)


@pytest.mark.parametrize("order", [1, -1])
def test_case_figures_by_hand(order):
    figures = case_crosstalk(order).figures()
    # quiet pin arrival 244 ps: least pin 107 ps, greatest 386 ps
    assert figures["delta_same"] == pytest.approx(-137.0)
    assert figures["delta_same_alignment"] == -60.0 and figures["delta_same_slew"] == 297.0
    assert figures["delta_opposite"] == pytest.approx(142.0) and figures["delta_opposite_alignment"] == 170.0
    # least path at 30 ps, greatest at 150 ps, each with the pin delta there
    assert figures["path_same"] == 247.0 and figures["path_same_pin_delta"] == pytest.approx(-94.0)
    assert figures["path_opposite"] == 526.0 and figures["path_opposite_pin_slew"] == 305.0
    assert figures["crossings"] == 3
    assert figures["sweep_points_same"] == 3 and figures["glitch_out_high"] == 3.9


def test_figure_names_of_a_case():
    # the summary check takes its list of crosstalk figures from figure_names
    assert crosstalk.figure_names() == list(case_crosstalk().figures())


@pytest.mark.parametrize("order", [1, -1])
def test_case_crossings_at_extremes(order):
    # extremes: delta_same at -60 ps, path_same at 30 ps, delta_opposite at 170 ps, path_opposite at 150 ps
    figures = case_crosstalk(order).figures()
    assert [figures[f"delta_same_{end}_crossings"] for end in ("pin", "out")] == [1, 1]
    assert [figures[f"path_same_{end}_crossings"] for end in ("pin", "out")] == [1, 2]
    assert [figures[f"delta_opposite_{end}_crossings"] for end in ("pin", "out")] == [1, 1]
    assert [figures[f"path_opposite_{end}_crossings"] for end in ("pin", "out")] == [3, 1]
    assert figures["propagated_noise"] == 1


# output crossings of the points at -60, 0 and 30 ps (same) and 0, 150 and 170 ps (opposite)
@pytest.mark.parametrize("counts, events", [
    ((1, 1, 1, 1, 1, 1), 0),
    ((1, 3, 1, 3, 1, 1), 0),        # off the extremes
    ((1, 1, 1, 1, 3, 1), 1),        # path_opposite
    ((1, 1, 1, 1, 1, 2), 1),        # delta_opposite
    ((2, 1, 3, 1, 3, 3), 4),        # every extreme
])
def test_propagated_noise_count(counts, events):
    assert case_crosstalk(out_crossings=counts).figures()["propagated_noise"] == events


@pytest.mark.parametrize("low, high, offset", [(244.6, 241.2, -3.4), (241.2, 244.6, 3.4)])
def test_held_figures(low, high, offset):
    figures = case_crosstalk(held=(low, high)).figures()
    assert (figures["held_low_delay"], figures["held_high_delay"]) == (low, high)
    assert figures["held_offset"] == pytest.approx(offset)


def test_held_figures_missing_run():
    entry = case_crosstalk()
    del entry.held["high"]
    with pytest.raises(KeyError):
        entry.figures()


def test_case_runs_and_edges():
    entry = case_crosstalk()
    assert entry.runs == 10
    assert entry.edge_reasons == ["opposite path worst on the window edge"]


def test_summary_crosstalk_rows(tmp_path):
    import csv
    result = bench.CaseResult(RISE, {"quiet_delay": 244.0, "quiet_slew": 300.0, "quiet_path": 385.0},
                              {"quiet_delay": 250.0, "quiet_slew": 299.0, "quiet_path": 384.0})
    result.crosstalk = case_crosstalk()
    result.annotated = {"annotated_max_error": (0.37, "%")}
    with open(bench.write_summary([result], tmp_path / "summary.csv"), newline="") as handle:
        rows = {row[5]: (row[6], row[7]) for row in csv.reader(handle)}
    assert rows["delta_same"] == ("-137.0000", "ps")
    assert rows["glitch_peak_low"] == ("227.0000", "mV")
    assert rows["crossings"] == ("3", "count")
    assert rows["window_edge"] == ("1", "count")
    assert rows["runs"] == ("10", "count")
    assert rows["annotated_max_error"] == ("0.3700", "%")
    assert rows["path_same_out_crossings"] == ("2", "count")
    assert rows["path_opposite_pin_crossings"] == ("3", "count")
    assert rows["propagated_noise"] == ("1", "count")
    assert rows["held_offset"] == ("-3.4000", "ps")
    assert rows["held_low_delay"] == ("244.6000", "ps")
    assert "miller_ratio_same" not in rows


def test_summary_miller_rows(tmp_path):
    import csv
    result = bench.CaseResult(RISE, {"quiet_delay": 244.0, "quiet_slew": 300.0, "quiet_path": 385.0},
                              {"quiet_delay": 250.0, "quiet_slew": 299.0, "quiet_path": 384.0})
    result.crosstalk = case_crosstalk()
    result.miller = {"same": 1.14412, "opposite": 0.98765}
    with open(bench.write_summary([result], tmp_path / "summary.csv"), newline="") as handle:
        rows = {row[5]: (row[6], row[7]) for row in csv.reader(handle)}
    assert rows["miller_ratio_same"] == ("1.1441", "ratio")
    assert rows["miller_ratio_opposite"] == ("0.9877", "ratio")


def test_crossing_count_by_hand(kit, tmp_path):
    # a source that passes 0.6 V three times, counted by the sweep's own lines
    deck = RC_DECK.replace("vin in 0 pwl(0 0 100p 0 200p 1)", "vin victim_10 0 pwl(0 0 1n 1.2 2n 0 3n 1.2 4n 1.2)")
    session = Session("count", deck, tmp_path, kit)
    found = session.run(["tran 10p 4n"] + crosstalk.crossing_lines("_1", 0.6), ["crossings_1"])
    session.close()
    assert found["crossings_1"] == 3


# made-up outputs: a clean rise, and a rise that dips back through 0.6 V and rises again
OUTPUTS = {1: "pwl(0 0 1n 0 1.5n 1.2 4n 1.2)", 3: "pwl(0 0 1n 0 1.5n 1.2 2n 0.3 2.5n 1.2 4n 1.2)"}


@pytest.mark.parametrize("crossings", sorted(OUTPUTS))
def test_output_crossing_count_by_hand(kit, tmp_path, plan, crossings):
    # the output lines of a sweep point, run on the made-up waveform at vout
    deck = RC_DECK.replace("vin in 0 pwl(0 0 100p 0 200p 1)", f"vin vout 0 {OUTPUTS[crossings]}")
    lines, _ = crosstalk.point_commands(plan, "same", 0.0, "_1")
    start = lines.index("let cross_v = v(vout) - 0.6")
    session = Session("count", deck, tmp_path, kit)
    found = session.run(["tran 10p 4n"] + lines[start:start + 6], ["outcross_1"])
    session.close()
    assert found["outcross_1"] == crossings


def test_study_table_rows():
    result = bench.CaseResult(RISE, {"quiet_delay": 244.0, "quiet_slew": 300.0, "quiet_path": 385.0},
                              {"quiet_delay": 250.0, "quiet_slew": 299.0, "quiet_path": 384.0})
    result.crosstalk = case_crosstalk()
    result.miller = {"same": 0.9783, "opposite": 1.0082}
    result.annotated = {f"{label}_{kind}_error": (error, "%") for label, kind, error in (
        ("annotated", "max", 0.37), ("annotated", "min", -0.12), ("path_aligned", "max", 0.26),
        ("path_aligned", "min", -0.13))}
    other = bench.CaseResult(FALL, {}, {})
    lines = bench.study_table([result, other]).splitlines()
    assert lines[2].split() == [RISE.name, "0.978", "1.008", "244.60", "241.20", "-3.40", "1/1", "1/2", "1/1", "3/1"]
    assert lines[3].split() == [FALL.name, "not", "run"]
    assert lines[8].split() == [RISE.name, "-60.0", "30.0", "170.0", "150.0", "+0.37%", "-0.12%", "+0.26%", "-0.13%"]


def test_crosstalk_report_rows(tmp_path):
    # the report is built from the summary that the bench writes of these results
    results = []
    for length, error in ((100.0, 0.5), (600.0, -10.01)):
        result = bench.CaseResult(structure.Case(CELL, length, 0.5, 40.0, "rise"),
                                  {"quiet_delay": 244.0, "quiet_slew": 300.0, "quiet_path": 385.0},
                                  {"quiet_delay": 250.0, "quiet_slew": 299.0, "quiet_path": 384.0})
        result.crosstalk = case_crosstalk()
        result.miller = {"same": 0.9783, "opposite": 1.0082}
        result.annotated = {f"{label}_{kind}_error": (error, "%") for label in bench.TIMINGS for kind in ("max", "min")}
        result.annotated["path_aligned_min_error"] = (error / 2, "%")
        result.annotated.update(bench.receiver_figures({
            "max": ReceiverDelay("max", 136.35, 139.98 + error / 10), "min": ReceiverDelay("min", 134.52, 140.76)}))
        results.append(result)
    cases = summary.read_summary(bench.write_summary(results, tmp_path / "summary.csv"))
    record = {"kind": "full", "configuration": "tt", "grid": "tests/cases/nand2_1_grid.toml"}
    text = summary.crosstalk_report("zapcouple bench --report x.md", record, cases)
    assert text.startswith("# Crosstalk bench: nand2_1_grid.toml at tt")
    assert "| sg13g2_nand2_1_L100_f0p5_s40_rise | -137.00 | 142.00 | 247.0 | 526.0 |" in text
    assert "| 227.0, 242.0 | 181.0, 144.0 | 2.70, 3.90 | 3 | 10 |" in text
    assert "| sg13g2_nand2_1_L600_f0p5_s40_rise | same, min path | -60.0 | +30.0 | -10.01 | -5.00 |" in text
    assert "| sg13g2_nand2_1_L600_f0p5_s40_rise | opposite, max path | +170.0 | +150.0 | -10.01 | -10.01 |" in text
    assert "| annotated min path | 10.01 % | sg13g2_nand2_1_L600_f0p5_s40_rise |" in text
    assert ("past the 10 % limit: sg13g2_nand2_1_L600_f0p5_s40_rise (max -10.01 %); "
            "sg13g2_nand2_1_L600_f0p5_s40_rise (min -10.01 %).") in text
    assert "noise event (more than one crossing at the receiver pin in some run): 2 of 2" in text
    assert "Cases with a worst point on the window edge: 2." in text
    assert ("| sg13g2_nand2_1_L100_f0p5_s40_rise | 1/1 | 1/2 | 1/1 | 3/1 | 1 | 244.60, 241.20 | -3.40 | "
            "0.978, 1.008 |") in text
    assert ("propagated noise event (more than one crossing at the receiver output at an extreme): 2: "
            "sg13g2_nand2_1_L100_f0p5_s40_rise, sg13g2_nand2_1_L600_f0p5_s40_rise.") in text

    # receiver delays: quiet 384 - 250 ps in OpenSTA, 385 - 244 ps in ngspice
    assert "| sg13g2_nand2_1_L100_f0p5_s40_rise | quiet | quiet | 134.00 | 141.00 | -7.00 |" in text
    assert "| sg13g2_nand2_1_L100_f0p5_s40_rise | max | delta_opposite | 136.35 | 140.03 | -3.68 |" in text
    assert "| sg13g2_nand2_1_L600_f0p5_s40_rise | max | delta_opposite | 136.35 | 138.98 | -2.63 |" in text
    assert "| sg13g2_nand2_1_L600_f0p5_s40_rise | min | delta_same | 134.52 | 140.76 | -6.24 |" in text
    assert "| max | -3.68 ps | sg13g2_nand2_1_L100_f0p5_s40_rise | 0 |" in text
    assert "| min | -6.24 ps | sg13g2_nand2_1_L100_f0p5_s40_rise | 0 |" in text
