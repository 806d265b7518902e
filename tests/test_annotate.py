# ---------------------------------------------------------------------------
# test_annotate.py : crosstalk SDF, pin slews and annotated timing
# ---------------------------------------------------------------------------

import math

import pytest

from zapcouple import structure
from zapcouple.annotate import (
    READBACK_LIMIT_PS,
    RECEIVER_DELAY_LIMIT_PS,
    AnnotateError,
    Annotation,
    AnnotatedTiming,
    ReceiverDelay,
    TimedPath,
    Triple,
    annotated_timing,
    interconnect_annotation,
    quiet_interconnect,
    quiet_points,
    quiet_victim_paths,
    receiver_delay_check,
    receiver_delays,
    sdf_readback,
    sdf_text,
    slew_text,
    write_sdf,
    write_slews,
)
from zapcouple.crosstalk import CaseCrosstalk, Point, Sweep
from zapcouple.liberty import LibertyError, read_units
from zapcouple.sta import PathPoint, StaError, point, quiet_paths

CELL           = "sg13g2_nand2_1"
CASE           = structure.Case(CELL, 300.0, 0.5, 40.0, "rise")
DELTA_SAME     = -3.25
DELTA_OPPOSITE = 7.5

# ns per Liberty time unit and pF per capacitance unit, in ps and fF
NS, PF = 1000.0, 1000.0


# ---------------------------------------------------------------------------
# Liberty units
# ---------------------------------------------------------------------------

def header(tmp_path, time_line='  time_unit : "1ns";'):
    path = tmp_path / "nokit.lib"
    lines = ["library (nokit) {", "  capacitive_load_unit (1,pf);"]
    if time_line is not None:
        lines.append(time_line)
    path.write_text("\n".join(lines + ["}"]) + "\n")
    return path


def test_liberty_units(tt_liberty):
    assert read_units(tt_liberty) == (NS, PF)


@pytest.mark.parametrize("unit, picoseconds", [('"1ps"', 1.0), ('"10ps"', 10.0), ('"100ps"', 100.0),
                                               ('"1ns"', 1000.0), ("1ns", 1000.0)])
def test_time_unit_from_header(tmp_path, unit, picoseconds):
    assert read_units(header(tmp_path, f"  time_unit : {unit};"))[0] == picoseconds


def test_time_unit_missing(tmp_path):
    with pytest.raises(LibertyError, match="time_unit is missing"):
        read_units(header(tmp_path, None))


@pytest.mark.parametrize("unit", ['"1fortnight"', '"ns"', '"1pf"', '""'])
def test_time_unit_garbled(tmp_path, unit):
    with pytest.raises(LibertyError, match="time_unit"):
        read_units(header(tmp_path, f"  time_unit : {unit};"))


def test_liberty_missing(tmp_path):
    with pytest.raises(LibertyError, match="does not exist"):
        read_units(tmp_path / "nokit.lib")


# ---------------------------------------------------------------------------
# SDF text
# ---------------------------------------------------------------------------

QUIET = {"rise": 4.125, "fall": 3.5}


def interconnect_line(text):
    lines = [line.strip() for line in text.splitlines() if "INTERCONNECT" in line]
    assert len(lines) == 1
    return lines[0]


def test_sdf_text():
    text = sdf_text(CASE, interconnect_annotation(CASE, QUIET, -1.25, 6.0))
    # nand2 rise input: the victim falls at the receiver pin
    assert interconnect_line(text) == \
        "(INTERCONNECT driver/Y receiver/A (4.1250:4.1250:4.1250) (2.2500:3.5000:9.5000))"
    for line in ['(SDFVERSION "3.0")', '(DESIGN "structure")', "(DIVIDER /)", "(TIMESCALE 1ps)",
                 '(CELLTYPE "structure")', "(INSTANCE)", "(ABSOLUTE"]:
        assert line in text
    assert text.count("(") == text.count(")")


def test_sdf_text_fall_case():
    case = structure.Case(CELL, 300.0, 0.5, 40.0, "fall")
    text = sdf_text(case, interconnect_annotation(case, QUIET, -1.25, 6.0))
    assert interconnect_line(text) == \
        "(INTERCONNECT driver/Y receiver/A (2.8750:4.1250:10.1250) (3.5000:3.5000:3.5000))"


def test_sdf_negative_minimum():
    text = sdf_text(CASE, interconnect_annotation(CASE, QUIET, -5.125, 6.0))
    assert "(-1.6250:3.5000:9.5000)" in interconnect_line(text)


def test_sdf_resolution():
    text = sdf_text(CASE, interconnect_annotation(CASE, {"rise": 3.6962, "fall": 3.6971}, 0.0, 0.0))
    assert "(3.6962:3.6962:3.6962) (3.6971:3.6971:3.6971)" in interconnect_line(text)


@pytest.mark.parametrize("quiet, same, opposite", [
    (QUIET, math.nan, 6.0),
    (QUIET, -1.25, math.inf),
    ({"rise": -math.inf, "fall": 3.5}, -1.25, 6.0),
    ({"rise": 4.125, "fall": math.nan}, -1.25, 6.0),
    ({"rise": 4.125}, -1.25, 6.0),
    (QUIET, "1.5", 6.0),
])
def test_annotation_refuses(quiet, same, opposite):
    with pytest.raises(AnnotateError, match="not finite"):
        interconnect_annotation(CASE, quiet, same, opposite)


def test_sdf_text_refuses_non_finite():
    annotation = Annotation(Triple(1.0, 2.0, 3.0), Triple(1.0, math.nan, 3.0))
    with pytest.raises(AnnotateError, match="not all finite"):
        sdf_text(CASE, annotation)


# ---------------------------------------------------------------------------
# Slew file
# ---------------------------------------------------------------------------

def assignments(text):
    return [line for line in text.splitlines() if line.startswith("set_assigned_transition")]


def test_slew_text_ns():
    assert assignments(slew_text(CASE, 250.0, 350.0, NS)) == [
        "set_assigned_transition -fall -min 0.25 [get_pins receiver/A]",
        "set_assigned_transition -fall -max 0.35 [get_pins receiver/A]",
    ]


def test_slew_text_ps_rise_pin():
    case = structure.Case(CELL, 300.0, 0.5, 40.0, "fall")
    assert assignments(slew_text(case, 212.5, 187.25, 1.0)) == [
        "set_assigned_transition -rise -min 212.5 [get_pins receiver/A]",
        "set_assigned_transition -rise -max 187.25 [get_pins receiver/A]",
    ]


def test_write_slews_unit_from_header(tmp_path):
    path = write_slews(CASE, header(tmp_path, '  time_unit : "10ps";'), 250.0, 350.0, tmp_path / "slews.tcl")
    assert "-min 25 " in path.read_text()


def test_write_slews_header_without_time_unit(tmp_path):
    with pytest.raises(LibertyError, match="time_unit is missing"):
        write_slews(CASE, header(tmp_path, None), 250.0, 350.0, tmp_path / "slews.tcl")
    assert not (tmp_path / "slews.tcl").exists()


@pytest.mark.parametrize("same, opposite", [(math.nan, 350.0), (250.0, math.inf), (0.0, 350.0),
                                            (250.0, -350.0)])
def test_slew_text_refuses(same, opposite):
    with pytest.raises(AnnotateError, match="positive slew"):
        slew_text(CASE, same, opposite, NS)


# ---------------------------------------------------------------------------
# Quiet interconnect
# ---------------------------------------------------------------------------

def stage(driver, receiver):
    return [PathPoint("driver/Y", CELL, driver, 300.0, 52.0), PathPoint("receiver/A", CELL, receiver, 300.0, None)]


def test_quiet_interconnect_keyed_by_pin_edge():
    paths = {("vin", "rise"): stage(246.0, 249.75), ("vin", "fall"): stage(172.5, 175.0)}
    assert quiet_interconnect(paths, CASE) == {"fall": pytest.approx(3.75), "rise": pytest.approx(2.5)}


def test_quiet_interconnect_missing_edge():
    with pytest.raises(StaError, match="no quiet vin fall path"):
        quiet_interconnect({("vin", "rise"): stage(246.0, 249.75)}, CASE)


def test_quiet_interconnect_missing_pin():
    paths = {("vin", "rise"): stage(246.0, 249.75)[:1], ("vin", "fall"): stage(172.5, 175.0)}
    with pytest.raises(StaError, match="receiver/A"):
        quiet_interconnect(paths, CASE)


# ---------------------------------------------------------------------------
# Receiver delay check
# ---------------------------------------------------------------------------

def timing(min_delay, max_delay):
    def path(kind, delay):
        points = [PathPoint("receiver/A", CELL, 250.0, 300.0, None),
                  PathPoint("vout", "structure", 250.0 + delay, 100.0, None)]
        return TimedPath(kind, points, ["fall", "rise"], 250.0 + delay)
    return AnnotatedTiming(CASE, path("min", min_delay), path("max", max_delay))


def sweeps(same_path_ps=315.0, opposite_path_ps=445.0):
    """Sweeps whose pin and path extremes lie at different alignments.

    The pin extremes give receiver delays of 125 ps (same) and 145 ps (opposite),
    the path extremes 110 ps and 160 ps.
    """
    def entry(alignment, pin, path):
        return Point(alignment, pin, path, 300.0, 1, 1)

    same = [entry(-10.0, 200.0, 330.0), entry(0.0, 190.0, same_path_ps), entry(10.0, 195.0, 305.0)]
    opposite = [entry(-10.0, 300.0, opposite_path_ps), entry(0.0, 290.0, 450.0)]
    return CaseCrosstalk(CASE, {}, {"same": Sweep("same", same, -10.0, 10.0, 10.0),
                                    "opposite": Sweep("opposite", opposite, -10.0, 0.0, 10.0)},
                         {}, {}, 0.0, None, None)


def test_receiver_delays_at_pin_extremes():
    delays = receiver_delays(timing(126.5, 141.0), sweeps())
    assert sorted(delays) == ["max", "min"]
    assert (delays["min"].sta_ps, delays["min"].spice_ps) == pytest.approx((126.5, 125.0))
    assert (delays["max"].sta_ps, delays["max"].spice_ps) == pytest.approx((141.0, 145.0))
    assert delays["min"].difference_ps == pytest.approx(1.5)
    assert delays["max"].difference_ps == pytest.approx(-4.0)


@pytest.mark.parametrize("offset, passed", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
@pytest.mark.parametrize("kind", ["min", "max"])
def test_receiver_delay_limit(kind, offset, passed):
    sta = {"min": 125.0, "max": 145.0}
    sta[kind] += offset
    outcome = receiver_delay_check(receiver_delays(timing(sta["min"], sta["max"]), sweeps()))
    assert outcome.passed is passed
    assert RECEIVER_DELAY_LIMIT_PS == 2.0
    if not passed:
        assert kind in outcome.detail


def test_receiver_delay_kinds_not_swapped():
    # the min path against the max figure is 20 ps off
    outcome = receiver_delay_check(receiver_delays(timing(145.0, 125.0), sweeps()))
    assert not outcome.passed
    assert "max receiver delay 125.000 ps in OpenSTA, 145.000 ps in ngspice" in outcome.detail


@pytest.mark.parametrize("same_path, opposite_path, sta_min", [(math.nan, 445.0, 125.0), (315.0, math.inf, 125.0),
                                                               (315.0, 445.0, math.nan)])
def test_receiver_delay_not_a_number(same_path, opposite_path, sta_min):
    with pytest.raises(AnnotateError, match="not both finite numbers"):
        receiver_delays(timing(sta_min, 145.0), sweeps(same_path, opposite_path))


@pytest.mark.parametrize("sta, spice", [(None, 125.0), (125.0, "125.0"), (True, 125.0)])
def test_receiver_delay_refuses_garbled(sta, spice):
    with pytest.raises(AnnotateError, match="min receiver delay"):
        ReceiverDelay("min", sta, spice)


def test_receiver_delay_kind_missing():
    delays = receiver_delays(timing(125.0, 145.0), sweeps())
    del delays["max"]
    outcome = receiver_delay_check(delays)
    assert not outcome.passed
    assert outcome.detail == "no max receiver delay"


def test_receiver_delay_pin_missing():
    broken = timing(125.0, 145.0)
    broken.max_path.points = broken.max_path.points[1:]
    with pytest.raises(StaError, match="receiver/A"):
        receiver_delays(broken, sweeps())


# ---------------------------------------------------------------------------
# OpenSTA runs
# ---------------------------------------------------------------------------

def write_views(kit, folder):
    structure.write_verilog(CASE, folder / "structure.v")
    structure.write_spef(CASE, kit.wire_values(), folder / "structure.spef")
    structure.write_sdc(CASE, folder / "structure.sdc")
    return folder


@pytest.fixture
def views(kit, tmp_path):
    return write_views(kit, tmp_path)


@pytest.fixture(scope="module")
def quiet(kit, tt_liberty, tmp_path_factory):
    return quiet_victim_paths(write_views(kit, tmp_path_factory.mktemp("quiet")), tt_liberty, CASE)


@pytest.fixture(scope="module")
def annotation(quiet):
    return interconnect_annotation(CASE, quiet_interconnect(quiet_points(quiet), CASE), DELTA_SAME, DELTA_OPPOSITE)


HAND_SDF = """\
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "structure")
  (DIVIDER /)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "structure")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT driver/Y receiver/A ({rise}) ({fall}))
      )
    )
  )
)
"""


def hand_sdf(path, rise, fall, scale=1.0):
    def triple(values):
        return ":".join(f"{value * scale:.6f}" for value in values.values())
    path.write_text(HAND_SDF.format(rise=triple(rise), fall=triple(fall)))
    return path


@pytest.mark.slow
def test_quiet_victim_agrees_with_quiet_paths(views, tt_liberty, quiet):
    # one text reader at six decimals, so the bench's quiet paths and the max victim paths agree exactly
    bench_paths = quiet_paths(views, tt_liberty, views / "structure.v", views / "structure.spef",
                              views / "structure.sdc")
    for edge in ("rise", "fall"):
        assert quiet[edge]["max"].points == bench_paths[("vin", edge)]
        fine = quiet[edge]["min"].points
        assert [entry.pin for entry in fine] == [entry.pin for entry in bench_paths[("vin", edge)]]


@pytest.mark.slow
def test_annotated_arrivals_move_by_deltas(views, tt_liberty, quiet, annotation):
    sdf = write_sdf(CASE, annotation, views / "annotated.sdf")
    found = annotated_timing(views, tt_liberty, CASE, sdf)
    assert "warning" not in (views / "sta.log").read_text().lower()

    quiet_path = quiet[CASE.edge]["max"]
    quiet_arrival = point(quiet_path.points, "vout").arrival_ps
    quiet_pin = point(quiet_path.points, "receiver/A")
    assert found.max_arrival_ps == pytest.approx(quiet_arrival + DELTA_OPPOSITE, abs=0.01)
    assert found.min_arrival_ps == pytest.approx(quiet_arrival + DELTA_SAME, abs=0.01)
    assert found.pin("max").arrival_ps == pytest.approx(quiet_pin.arrival_ps + DELTA_OPPOSITE, abs=0.01)
    assert found.pin("min").arrival_ps == pytest.approx(quiet_pin.arrival_ps + DELTA_SAME, abs=0.01)

    # the SDF moves the wire delay only, so the pin slew stays that of the SPEF
    for kind in ("min", "max"):
        assert found.pin(kind).slew_ps == pytest.approx(quiet_pin.slew_ps, abs=0.01)


@pytest.mark.slow
def test_study_sdf_in_the_same_folder(views, tt_liberty, annotation):
    delay_only = annotated_timing(views, tt_liberty, CASE, write_sdf(CASE, annotation, views / "annotated.sdf"))
    study = interconnect_annotation(CASE, {"rise": annotation.rise.typ_ps, "fall": annotation.fall.typ_ps},
                                    -1.0, 2.0)
    aligned = annotated_timing(views, tt_liberty, CASE, write_sdf(CASE, study, views / "study.sdf"), label="study")
    assert aligned.max_arrival_ps - delay_only.max_arrival_ps == pytest.approx(2.0 - DELTA_OPPOSITE, abs=0.01)
    assert aligned.min_arrival_ps - delay_only.min_arrival_ps == pytest.approx(-1.0 - DELTA_SAME, abs=0.01)
    assert (views / "annotated_rise.rpt").is_file() and (views / "study_rise.rpt").is_file()


@pytest.mark.slow
def test_annotated_needs_sdf(views, tt_liberty):
    with pytest.raises(StaError, match="missing"):
        annotated_timing(views, tt_liberty, CASE, views / "nokit.sdf")


@pytest.mark.slow
def test_annotated_needs_views(views, tt_liberty, annotation):
    sdf = write_sdf(CASE, annotation, views / "annotated.sdf")
    (views / "structure.spef").unlink()
    with pytest.raises(StaError, match="structure.spef"):
        annotated_timing(views, tt_liberty, CASE, sdf)


# ---------------------------------------------------------------------------
# SDF read-back
# ---------------------------------------------------------------------------

def values(triple):
    return {"min": triple.min_ps, "typ": triple.typ_ps, "max": triple.max_ps}


@pytest.mark.slow
def test_readback_passes(views, tt_liberty, annotation):
    outcome = sdf_readback(views, tt_liberty, CASE, annotation, write_sdf(CASE, annotation, views / "annotated.sdf"))
    assert outcome.passed, outcome.detail


@pytest.mark.slow
def test_readback_swapped_triples(views, tt_liberty, annotation):
    sdf = hand_sdf(views / "swapped.sdf", values(annotation.fall), values(annotation.rise))
    outcome = sdf_readback(views, tt_liberty, CASE, annotation, sdf)
    assert not outcome.passed
    assert "rise min" in outcome.detail and "fall max" in outcome.detail


@pytest.mark.slow
def test_readback_ns_under_ps_timescale(views, tt_liberty, annotation):
    sdf = hand_sdf(views / "ns.sdf", values(annotation.rise), values(annotation.fall), scale=1e-3)
    assert not sdf_readback(views, tt_liberty, CASE, annotation, sdf).passed


@pytest.mark.slow
@pytest.mark.parametrize("kind", ["min", "max"])
@pytest.mark.parametrize("offset, passed", [(0.008, True), (0.012, False), (-0.008, True), (-0.012, False)])
def test_readback_limit(views, tt_liberty, annotation, kind, offset, passed):
    # OpenSTA reports arrivals to 0.001 ps, so the cases sit 0.002 ps either side of the limit
    assert READBACK_LIMIT_PS == 0.01
    fall = values(annotation.fall)
    fall[kind] += offset
    sdf = hand_sdf(views / "offset.sdf", values(annotation.rise), fall)
    assert sdf_readback(views, tt_liberty, CASE, annotation, sdf).passed is passed


@pytest.mark.slow
@pytest.mark.parametrize("min_gap, max_gap, passed", [
    (0.0, 0.0, False), (0.009, 0.5, False), (0.5, -0.009, False), (0.012, 0.5, True), (0.5, -0.012, True)])
def test_readback_needs_unequal_edges(views, tt_liberty, min_gap, max_gap, passed):
    rise = Triple(2.0, 3.7, 9.0)
    annotation = Annotation(rise, Triple(2.0 + min_gap, 3.7, 9.0 + max_gap))
    outcome = sdf_readback(views, tt_liberty, CASE, annotation, write_sdf(CASE, annotation, views / "edges.sdf"))
    assert outcome.passed is passed, outcome.detail
    if not passed:
        assert f"within {READBACK_LIMIT_PS} ps of each other" in outcome.detail


@pytest.mark.slow
def test_readback_truncated_sdf(views, tt_liberty, annotation):
    text = sdf_text(CASE, annotation)
    sdf = views / "truncated.sdf"
    sdf.write_text(text[:len(text) * 3 // 4])
    with pytest.raises(StaError, match="truncated.sdf"):
        sdf_readback(views, tt_liberty, CASE, annotation, sdf)


@pytest.mark.slow
def test_readback_missing_sdf(views, tt_liberty, annotation):
    with pytest.raises(StaError, match="nokit.sdf"):
        sdf_readback(views, tt_liberty, CASE, annotation, views / "nokit.sdf")


# ---------------------------------------------------------------------------
# Assigned slews
# ---------------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("same, opposite", [(250.0, 350.0), (350.0, 250.0)])
def test_assigned_slews_on_min_and_max(views, tt_liberty, annotation, same, opposite):
    sdf = write_sdf(CASE, annotation, views / "annotated.sdf")
    slews = write_slews(CASE, tt_liberty, same, opposite, views / "slews.tcl")
    found = annotated_timing(views, tt_liberty, CASE, sdf, slews)
    assert found.pin("min").slew_ps == pytest.approx(same, abs=0.01)
    assert found.pin("max").slew_ps == pytest.approx(opposite, abs=0.01)

    # the slower pin slew gives the longer receiver delay
    slower = "max" if opposite > same else "min"
    faster = "min" if slower == "max" else "max"
    assert found.receiver_delay_ps(slower) > found.receiver_delay_ps(faster)


@pytest.mark.slow
def test_assigned_slews_leave_wire_delay(views, tt_liberty, annotation):
    sdf = write_sdf(CASE, annotation, views / "annotated.sdf")
    plain = annotated_timing(views, tt_liberty, CASE, sdf)
    slewed = annotated_timing(views, tt_liberty, CASE, sdf, write_slews(CASE, tt_liberty, 250.0, 350.0,
                                                                        views / "slews.tcl"), label="slewed")
    for kind in ("min", "max"):
        assert slewed.pin(kind).arrival_ps == pytest.approx(plain.pin(kind).arrival_ps, abs=0.001)
