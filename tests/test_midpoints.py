# ---------------------------------------------------------------------------
# test_midpoints.py : midpoint spots, interpolation, worst pick, outside list
# ---------------------------------------------------------------------------

import math

import pytest

from zapcouple import characterise, midpoints
from zapcouple.characterise import Index, TableIndexError
from zapcouple.cli import main
from zapcouple.midpoints import MidpointError, midpoint

# corners all differ and the surface is no plane, so a wrong row, column or share shows
SLEWS  = (10.0, 30.0, 100.0)
LOADS  = (1.0, 5.0, 20.0, 50.0)
VALUES = [[11.0, 19.0, 47.0, 101.0],
          [23.0, 33.0, 64.0, 125.0],
          [71.0, 86.0, 130.0, 211.0]]
INDEX  = Index(SLEWS, LOADS)


def by_hand(slew, load, row, column):
    """Bilinear value written out for one cell of the table."""
    s0, s1 = SLEWS[row], SLEWS[row + 1]
    l0, l1 = LOADS[column], LOADS[column + 1]
    q00, q01 = VALUES[row][column], VALUES[row][column + 1]
    q10, q11 = VALUES[row + 1][column], VALUES[row + 1][column + 1]
    return (q00 * (s1 - slew) * (l1 - load) + q01 * (s1 - slew) * (load - l0)
            + q10 * (slew - s0) * (l1 - load) + q11 * (slew - s0) * (load - l0)) / ((s1 - s0) * (l1 - l0))


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slew, load, row, column", [
    (17.0,  2.5,  0, 0),      # off the grid in both axes, first cells
    (64.0,  33.0, 1, 2),      # off the grid in both axes, last interval of each axis
    (64.0,  5.0,  1, 1),      # on a load point, between slews
    (30.0,  12.0, 0, 1),      # on a slew point, between loads
    (100.0, 50.0, 1, 2),      # the far corner
    (10.0,  1.0,  0, 0),      # the near corner
    (math.sqrt(10.0 * 30.0),  math.sqrt(1.0 * 5.0),   0, 0),    # geometric middles, first cells
    (math.sqrt(30.0 * 100.0), math.sqrt(20.0 * 50.0), 1, 2),    # geometric middles, last cells
], ids=["inside", "last_interval", "on_load", "on_slew", "far_corner", "near_corner", "geometric_first",
        "geometric_last"])
def test_interpolate_by_hand(slew, load, row, column):
    assert midpoints.interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(
        by_hand(slew, load, row, column), rel=1e-12)


def test_interpolate_last_interval_value():
    # 64 ps is 34/70 of the way from 30 to 100 ps, and 33 fF 13/30 from 20 to 50 fF
    low = 64.0 + 13 / 30 * (125.0 - 64.0)
    high = 130.0 + 13 / 30 * (211.0 - 130.0)
    assert midpoints.interpolate(SLEWS, LOADS, VALUES, 64.0, 33.0) == pytest.approx(
        low + 34 / 70 * (high - low), rel=1e-12)


def test_interpolate_geometric_last_interval_value():
    # 54.772 ps is 0.3539 of the way from 30 to 100 ps, and 31.623 fF 0.3874 from 20 to 50 fF
    slew, load = math.sqrt(3000.0), math.sqrt(1000.0)
    across, along = (slew - 30.0) / 70.0, (load - 20.0) / 30.0
    assert (across, along) == (pytest.approx(0.35389, abs=1e-5), pytest.approx(0.38743, abs=1e-5))
    low = 64.0 + along * (125.0 - 64.0)
    high = 130.0 + along * (211.0 - 130.0)
    value = midpoints.interpolate(SLEWS, LOADS, VALUES, slew, load)
    assert value == pytest.approx(low + across * (high - low), rel=1e-12)
    assert value == pytest.approx(113.7318, abs=1e-4)


@pytest.mark.parametrize("slew, load, what", [
    (9.999, 2.0, "slew"), (100.001, 2.0, "slew"), (20.0, 0.999, "load"), (20.0, 50.01, "load"),
    (math.nan, 2.0, "slew"), (20.0, math.inf, "load"),
])
def test_interpolate_outside_fails(slew, load, what):
    with pytest.raises(MidpointError, match=f"{what}.*outside the index"):
        midpoints.interpolate(SLEWS, LOADS, VALUES, slew, load)


# ---------------------------------------------------------------------------
# Spots
# ---------------------------------------------------------------------------

def test_midpoint_spots():
    spots = midpoints.midpoint_spots(INDEX)
    assert len(spots) == 2 * (2 * 4 + 3 * 3) + 2 * 3
    for kind, letter in (("arithmetic", "m"), ("geometric", "g")):
        slew_spots = [spot for spot in spots if spot.kind == kind and spot.axis == "slew"]
        load_spots = [spot for spot in spots if spot.kind == kind and spot.axis == "load"]
        assert (len(slew_spots), len(load_spots)) == (2 * 4, 3 * 3)
        assert {spot.row for spot in slew_spots} == {f"{letter}0", f"{letter}1"}
        assert {spot.column for spot in load_spots} == {f"{letter}0", f"{letter}1", f"{letter}2"}
        assert {spot.column for spot in slew_spots} == {0, 1, 2, 3}
        assert {spot.row for spot in load_spots} == {0, 1, 2}
        assert {spot.load_ff for spot in slew_spots} == set(LOADS)
        assert {spot.slew_ps for spot in load_spots} == set(SLEWS)


def test_midpoint_spot_values():
    spots = midpoints.midpoint_spots(INDEX)
    values = {(spot.kind, spot.axis): set() for spot in spots}
    for spot in spots:
        values[spot.kind, spot.axis].add(spot.slew_ps if spot.axis == "slew" else spot.load_ff)
    assert values["arithmetic", "slew"] == {20.0, 65.0}
    assert values["arithmetic", "load"] == {3.0, 12.5, 35.0}
    assert sorted(values["geometric", "slew"]) == pytest.approx([17.3205, 54.7723], abs=1e-4)
    assert sorted(values["geometric", "load"]) == pytest.approx([2.2361, 10.0, 31.6228], abs=1e-4)

    # the last interval of each axis, by its label
    assert any(spot.row == "m1" and spot.slew_ps == 65.0 for spot in spots)
    assert any(spot.column == "m2" and spot.load_ff == 35.0 for spot in spots)
    assert any(spot.row == "g1" and spot.slew_ps == pytest.approx(math.sqrt(3000.0)) for spot in spots)
    assert any(spot.column == "g2" and spot.load_ff == pytest.approx(math.sqrt(1000.0)) for spot in spots)


def test_centre_spots():
    centres = [spot for spot in midpoints.midpoint_spots(INDEX) if spot.axis == midpoints.BOTH]
    assert len(centres) == 2 * 3 and {spot.kind for spot in centres} == {"geometric"}
    assert {(spot.row, spot.column) for spot in centres} == {(f"g{row}", f"g{column}")
                                                             for row in range(2) for column in range(3)}
    last = next(spot for spot in centres if (spot.row, spot.column) == ("g1", "g2"))
    assert (last.slew_ps, last.load_ff) == pytest.approx((math.sqrt(3000.0), math.sqrt(1000.0)))


@pytest.mark.parametrize("index", [INDEX, characterise.library_index(), characterise.FIRST_INDEX],
                         ids=["small", "library", "first"])
def test_midpoint_spots_no_place_twice(index):
    spots = midpoints.midpoint_spots(index)
    places = [(spot.slew_ps, spot.load_ff) for spot in spots]
    labels = [(spot.row, spot.column) for spot in spots]
    assert len(set(places)) == len(places)
    assert len(set(labels)) == len(labels)
    slews, loads = len(index.slews_ps), len(index.loads_ff)
    assert len(spots) == 2 * ((slews - 1) * loads + slews * (loads - 1)) + (slews - 1) * (loads - 1)


def test_equal_middles_run_once():
    # one ulp apart, the two middles of the first slew interval are the same number
    close = Index((10.0, math.nextafter(10.0, 11.0), 30.0), LOADS)
    spots = midpoints.midpoint_spots(close)
    assert not any(spot.row == "g0" for spot in spots)
    assert sum(1 for spot in spots if spot.row == "m0") == 4
    assert sum(1 for spot in spots if spot.row == "g1" and spot.axis == "slew") == 4
    assert not any(spot.row == "g0" and spot.axis == midpoints.BOTH for spot in spots)
    assert len(spots) == 2 * (2 * 4 + 3 * 3) - 4 + 3


# ---------------------------------------------------------------------------
# Index
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slews, loads, words", [
    ((10.0, 30.0, 20.0), LOADS, "slew index does not rise: 20 ps follows 30 ps"),
    (SLEWS, (1.0, 5.0, 5.0), "load index does not rise: 5 fF follows 5 fF"),
    ((10.0,), LOADS, "slew index has 1 points"),
    (SLEWS, (0.0, 5.0), "load index holds 0.0 fF"),
    (SLEWS, (-1.0, 5.0), "load index holds -1.0 fF"),
    ((10.0, math.nan), LOADS, "slew index holds nan ps"),
    ((10.0, "20"), LOADS, "slew index holds '20' ps"),
])
def test_index_refused(slews, loads, words):
    with pytest.raises(TableIndexError, match=words):
        Index(slews, loads)


def test_library_index_rises():
    index = characterise.library_index()
    assert index.slews_ps[0] == 10.0 and index.slews_ps[-1] == 5000.0
    assert index.loads_ff[0] == 0.5 and index.loads_ff[-1] == 300.0
    assert set(characterise.FIRST_INDEX.slews_ps) <= set(index.slews_ps)
    assert set(characterise.FIRST_INDEX.loads_ff) <= set(index.loads_ff)


def test_cli_refuses_falling_index(capsys):
    assert main(["midpoints", "--cells", "sg13g2_inv_1", "--slews", "10,50,20"]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert err == ["zapcouple: error: the slew index does not rise: 20 ps follows 50 ps"]


def test_cli_refuses_garbled_index(capsys):
    assert main(["midpoints", "--loads", "0.5,1,x"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "'0.5,1,x' is not a comma list of numbers" in err[0]


def test_cli_refuses_unknown_cell(capsys):
    assert main(["midpoints", "--cells", "nokit_inv_1"]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "nokit_inv_1" in err[0]


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def entry(table_ps, spice_ps, table="cell_rise", slew=20.0, kind="arithmetic", arc="arc"):
    return midpoint(arc, table, "slew", kind, slew, 5.0, table_ps, spice_ps)


@pytest.mark.parametrize("table_ps, spice_ps, within", [
    (201.99, 200.0, True),     # 1.99 ps under the 1 % of 200 ps
    (202.01, 200.0, False),    # just past 1 %
    (197.99, 200.0, False),    # just past 1 % below
    (50.99, 50.0, True),       # the 1 ps floor of a small value
    (51.01, 50.0, False),      # just past the floor
    (48.99, 50.0, False),
])
def test_target(table_ps, spice_ps, within):
    assert entry(table_ps, spice_ps).agrees is within


def test_share_and_sign():
    found = entry(195.0, 200.0)
    assert found.change_ps == pytest.approx(-5.0)
    assert found.change_pct == pytest.approx(-2.5)
    assert found.share == pytest.approx(2.5)


@pytest.mark.parametrize("order", [1, -1], ids=["worse_last", "worse_first"])
def test_worst_in_both_orders(order):
    small = entry(203.0, 200.0, slew=20.0)      # share 1.5
    large = entry(60.0, 62.0, slew=65.0)        # share 2.0, from the 1 ps floor
    study = midpoints.CellStudy("tt", "cell", INDEX, [small, large][::order], 1.0)
    assert study.worst is large
    assert midpoints.ordered(study.midpoints)[0] is large
    assert study.worst_of("cell_rise") is large


@pytest.mark.parametrize("order", [1, -1], ids=["worse_last", "worse_first"])
def test_worst_of_each_kind_in_both_orders(order):
    arithmetic_small = entry(202.5, 200.0, kind="arithmetic")                 # share 1.25
    arithmetic_large = entry(60.0, 61.5, slew=65.0, kind="arithmetic")        # share 1.5
    geometric_small = entry(100.2, 100.0, slew=17.3, kind="geometric")        # share 0.2
    geometric_large = entry(99.3, 100.0, slew=54.8, kind="geometric")         # share 0.7
    found = [arithmetic_small, geometric_small, arithmetic_large, geometric_large][::order]
    study = midpoints.CellStudy("tt", "cell", INDEX, found, 1.0)
    assert study.worst_kind("arithmetic") is arithmetic_large
    assert study.worst_kind("geometric") is geometric_large


def test_no_midpoint_fails():
    study = midpoints.CellStudy("tt", "cell", INDEX, [], 1.0)
    with pytest.raises(MidpointError, match="no midpoint"):
        study.worst
    with pytest.raises(MidpointError, match="no cell_fall midpoint"):
        midpoints.CellStudy("tt", "cell", INDEX, [entry(1.0, 1.0)], 1.0).worst_of("cell_fall")
    with pytest.raises(MidpointError, match="no geometric midpoint"):
        midpoints.CellStudy("tt", "cell", INDEX, [entry(1.0, 1.0)], 1.0).worst_kind("geometric")


def measures_of(index, spots, edges=("fall", "rise")):
    grid, between = {}, {}
    for edge in edges:
        for letter in ("d", "s"):
            prefix = f"{letter}{edge[0]}"
            for row in range(len(index.slews_ps)):
                for column in range(len(index.loads_ff)):
                    grid[f"{prefix}_{row}_{column}"] = VALUES[row][column] * 1e-12
            for spot in spots:
                between[f"{prefix}_{spot.row}_{spot.column}"] = 40e-12
    return grid, between


def test_compare_counts_every_table():
    spots = midpoints.midpoint_spots(INDEX)
    grid, between = measures_of(INDEX, spots)
    found = midpoints.compare("arc", ("fall", "rise"), grid, spots, between, INDEX)
    assert len(found) == 4 * len(spots)
    assert {entry.table for entry in found} == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    first = [entry for entry in found if entry.table == "cell_fall"][0]
    assert first.reference_ps == pytest.approx(40.0)
    assert first.value_ps == pytest.approx((11.0 + 23.0) / 2)
    assert (first.kind, first.axis) == ("arithmetic", "slew")
    assert sum(1 for entry in found if entry.kind == "geometric") == 4 * (17 + 6)


def test_compare_geometric_middle():
    spots = midpoints.midpoint_spots(INDEX)
    grid, between = measures_of(INDEX, spots)
    between["df_g1_2"] = 100e-12
    found = midpoints.compare("arc", ("fall", "rise"), grid, spots, between, INDEX)
    picked = [entry for entry in found if entry.table == "cell_fall" and entry.reference_ps == pytest.approx(100.0)]
    assert len(picked) == 1
    assert (picked[0].kind, picked[0].axis) == ("geometric", "slew")
    assert picked[0].slew_ps == pytest.approx(math.sqrt(3000.0)) and picked[0].load_ff == 20.0
    assert picked[0].value_ps == pytest.approx(by_hand(math.sqrt(3000.0), 20.0, 1, 2), rel=1e-12)
    assert "(geometric slew midpoint)" in picked[0].line()


def test_compare_centre_in_the_last_cell():
    # off the grid in both axes, in the last interval of each, on a table whose corners all differ
    spots = midpoints.midpoint_spots(INDEX)
    grid, between = measures_of(INDEX, spots)
    between["df_g1_g2"] = 100e-12
    found = midpoints.compare("arc", ("fall", "rise"), grid, spots, between, INDEX)
    picked = [entry for entry in found if entry.table == "cell_fall" and entry.reference_ps == pytest.approx(100.0)]
    assert len(picked) == 1
    slew, load = math.sqrt(3000.0), math.sqrt(1000.0)
    assert (picked[0].axis, picked[0].slew_ps, picked[0].load_ff) == ("both", pytest.approx(slew), pytest.approx(load))
    assert picked[0].value_ps == pytest.approx(by_hand(slew, load, 1, 2), rel=1e-12)
    assert "(geometric centre)" in picked[0].line()


@pytest.mark.parametrize("name, value, words", [
    ("dr_m1_2", None, "measure dr_m1_2 is missing"),
    ("dr_m1_2", math.nan, "measure dr_m1_2 is nan"),
    ("sf_2_m0", "0.1n", "measure sf_2_m0 is '0.1n'"),
    ("sf_2_m0", -1e-12, "transition sf_2_m0 is -1e-12"),
    ("sr_1_1", 0.0, "transition sr_1_1 is 0.0"),
])
def test_compare_refuses_bad_measure(name, value, words):
    spots = midpoints.midpoint_spots(INDEX)
    grid, between = measures_of(INDEX, spots)
    target = grid if name in grid else between
    if value is None:
        del target[name]
    else:
        target[name] = value
    with pytest.raises(MidpointError, match=words):
        midpoints.compare("arc", ("fall", "rise"), grid, spots, between, INDEX)


def test_negative_delay_is_a_value():
    spots = midpoints.midpoint_spots(INDEX)
    grid, between = measures_of(INDEX, spots)
    between["dr_m1_2"] = -3e-12
    found = midpoints.compare("arc", ("fall", "rise"), grid, spots, between, INDEX)
    assert any(entry.reference_ps == pytest.approx(-3.0) for entry in found)


def test_report_names_command_and_tables():
    spots = midpoints.midpoint_spots(INDEX)
    grid, between = measures_of(INDEX, spots)
    found = midpoints.compare("arc", ("fall", "rise"), grid, spots, between, INDEX)
    text = midpoints.report("zapcouple midpoints --cells cell", [midpoints.CellStudy("tt", "cell", INDEX, found, 2.0)])
    assert "Generated by `zapcouple midpoints --cells cell`" in text
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert f"| cell | tt | {table} |" in text
    assert "| slew (ps) | 3 | 10, 30, 100 |" in text
    for kind in ("arithmetic", "geometric"):
        assert f"| cell | tt | {kind} | {4 * (17 if kind == 'arithmetic' else 17 + 6)} |" in text


# ---------------------------------------------------------------------------
# Midpoints outside the target
# ---------------------------------------------------------------------------

def agreeing_measures(spots):
    """Grid and midpoint measures of both edges, with ngspice equal to the table at every spot."""
    grid, between = measures_of(INDEX, spots)
    for spot in spots:
        value = midpoints.interpolate(SLEWS, LOADS, VALUES, spot.slew_ps, spot.load_ff)
        for name in between:
            if name.endswith(f"_{spot.row}_{spot.column}"):
                between[name] = value * 1e-12
    return grid, between


def study_of(between_ps, order=1):
    """One study with ngspice moved off the table at the measures given (ps from the table)."""
    spots = midpoints.midpoint_spots(INDEX)
    grid, between = agreeing_measures(spots)
    for name, shift_ps in between_ps.items():
        between[name] -= shift_ps * 1e-12
    found = midpoints.compare("arc", ("fall", "rise"), grid, spots, between, INDEX)
    return midpoints.CellStudy("tt", "cell", INDEX, found[::order], 1.0)


def outside_rows(study):
    text = midpoints.report("zapcouple midpoints", [study])
    section = text.split("## 5 Midpoints outside the target")[1].split("## 6")[0]
    return section, [line for line in section.splitlines() if line.startswith("| cell |")]


def test_report_with_none_outside():
    section, rows = outside_rows(study_of({}))
    assert rows == [] and "No midpoint lies outside the target." in section


def test_outside_listing_edge():
    # the table reads under 100 ps at both spots, so the allowance is the 1 ps floor
    study = study_of({"df_g1_2": 1.01, "dr_m0_1": 0.99})
    past = [entry for entry in study.midpoints if not entry.agrees]
    assert len(past) == 1 and past[0].share == pytest.approx(1.01)
    assert midpoints.outside_of([study]) == [(study, past[0])]
    section, rows = outside_rows(study)
    assert "every one of the 1 midpoints" in section
    assert len(rows) == 1
    assert rows[0].startswith("| cell | tt | arc | cell_fall | 54.77, 20 | geometric | slew | 87.357 | 86.347 | "
                              "+1.010 |")
    assert rows[0].endswith("| 1.01 |")


@pytest.mark.parametrize("order", [1, -1], ids=["in_order", "reversed"])
def test_outside_listing_both_orders(order):
    study = study_of({"df_g1_2": 1.5, "sr_m1_0": -2.0, "dr_0_g2": 0.5}, order)
    listed = midpoints.outside_of([study])
    assert [(entry.table, entry.kind, entry.share) for _, entry in listed] == [
        ("rise_transition", "arithmetic", pytest.approx(2.0)), ("cell_fall", "geometric", pytest.approx(1.5))]
    _, rows = outside_rows(study)
    assert [row.split(" | ")[3:7] for row in rows] == [
        ["rise_transition", "65, 1", "arithmetic", "slew"], ["cell_fall", "54.77, 20", "geometric", "slew"]]


@pytest.mark.parametrize("order", [1, -1], ids=["worse_last", "worse_first"])
def test_outside_listing_across_studies(order):
    smaller = entry(203.0, 200.0)                   # share 1.5
    larger = entry(60.0, 62.0, kind="geometric")    # share 2.0
    studies = [midpoints.CellStudy("tt", "cell", INDEX, [smaller], 1.0),
               midpoints.CellStudy("ss", "cell", INDEX, [larger], 1.0)][::order]
    listed = midpoints.outside_of(studies)
    assert [(study.configuration, found) for study, found in listed] == [("ss", larger), ("tt", smaller)]


# ---------------------------------------------------------------------------
# Second simulation at one midpoint
# ---------------------------------------------------------------------------

# sg13g2_inv_1 at tt, the middle of the last slew interval below 5000 ps at the second load,
# where the first index was 2.5 % short
SECOND_SLEW_PS = (2978.8994 + 3859.3389) / 2
SECOND_LOAD_FF = 1.1123


def hand_deck(kit, slew_ps, load_ff):
    """A falling input ramp into sg13g2_inv_1, written out here with a fixed 1 ps step."""
    ramp_ps = slew_ps / 0.6
    start_ps = 100.0
    return f"""* second simulation of one midpoint: sg13g2_inv_1 A falling, Y rising
.lib {kit.models_dir}/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include {kit.cell_netlist}
vdd vdd 0 1.2
vss vss 0 0
vin in 0 pwl(0 1.2 {start_ps}p 1.2 {start_ps + ramp_ps}p 0)
xdut out in vdd vss sg13g2_inv_1
cload out 0 {load_ff}f
.control
set num_threads=1
tran 1p {start_ps + ramp_ps + 3000}p
meas tran hand_delay trig v(in) val=0.6 fall=1 targ v(out) val=0.6 rise=1
meas tran hand_slew trig v(out) val=0.24 rise=1 targ v(out) val=0.96 rise=1
.endc
.end
"""


@pytest.mark.slow
def test_midpoint_against_second_simulation(kit, tmp_path):
    from zapcouple import cells, configs
    from zapcouple.runner import Deck, run_decks

    assert kit.subckt_ports("sg13g2_inv_1") == ["Y", "A", "VDD", "VSS"]
    inputs = characterise.Inputs.of(kit, configs.configuration("tt"))
    assert (inputs.thresholds.ramp_share, inputs.vdd) == (pytest.approx(0.6), 1.2)
    arc = cells.arcs(cells.cell_spec("sg13g2_inv_1"))[0]
    spot = characterise.Spot("m13", 1, SECOND_SLEW_PS, SECOND_LOAD_FF)
    run = characterise.run_arcs(inputs, [arc], tmp_path / "study", "rule", spots=[spot], workers=1,
                                progress=False)[0]
    hand = run_decks([Deck("hand", hand_deck(kit, SECOND_SLEW_PS, SECOND_LOAD_FF), ["hand_delay", "hand_slew"])],
                     tmp_path / "hand", kit, workers=1, progress=False)["hand"].measures
    study_delay = midpoints.measure_ps(run.measures, "dr_m13_1", "study")
    study_slew = midpoints.measure_ps(run.measures, "sr_m13_1", "study")
    print(f"cell_rise {study_delay:.3f} ps against {hand['hand_delay'] * 1e12:.3f} ps, "
          f"rise_transition {study_slew:.3f} ps against {hand['hand_slew'] * 1e12:.3f} ps")
    assert study_delay == pytest.approx(hand["hand_delay"] * 1e12, abs=0.5)
    assert study_slew == pytest.approx(hand["hand_slew"] * 1e12, abs=0.5)
