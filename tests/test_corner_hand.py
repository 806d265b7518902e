# ---------------------------------------------------------------------------
# test_corner_hand.py : hand quiet deck against the bench at ss and tt
# ---------------------------------------------------------------------------

import math
import os
import re
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

from zapcouple import cli, summary
from zapcouple.hand import MARKER, HandError, substitute_markers
from zapcouple.runner import Deck, check_deck, run_deck

CASES     = Path(__file__).parent / "cases"
HAND_DECK = CASES / "nand2_1_L300_f0p5_s40_rise_ss_quiet_hand.sp"
GRID      = CASES / "nand2_1_300um_rise.toml"
CASE_NAME = "sg13g2_nand2_1_L300_f0p5_s40_rise"

FIGURES      = ("quiet_delay", "quiet_slew", "quiet_path")
SETTLE       = ("quiet_supply", "quiet_end", "quiet_far", "quiet_out")
MARKERS      = ("MODELS", "SUPPLY_V", "STEP_PS", "STOP_PS")
LIMIT_PS     = 1.0
SETTLE_SHARE = 0.01
END_PS       = 0.01


@dataclass(frozen=True)
class Corner:
    section: str
    temperature_c: float
    supply_v: float
    liberty: str
    characterise: str


# The hand deck states its corner here rather than taking it from the configuration
# table, so a wrong entry there shows as a difference of the figures.
CORNERS = {
    "ss": Corner("mos_ss", 125.0, 1.08, "build/corners/lib/ss/zapcouple_ss.lib",
                 "zapcouple --build build/corners characterise --config ss --grid tests/cases/corner_sample.toml"),
    "tt": Corner("mos_tt", 25.0, 1.20, "build/lib/tt/zapcouple_tt.lib",
                 "zapcouple characterise --config tt"),
}


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def model_lines(corner, environment=os.environ):
    root = environment.get("PDK_ROOT")
    if not root:
        raise HandError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return (f".lib {root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {corner.section}\n"
            f".temp {corner.temperature_c:g}")


def fill_markers(text, values):
    """The deck with every marker replaced; each must stand exactly once and have a value."""
    if sorted(values) != sorted(MARKERS):
        raise HandError(f"marker values given for {', '.join(sorted(values))}, "
                        f"not for {', '.join(sorted(MARKERS))}")
    return substitute_markers(text, values)


def bench_window(deck_text, source="quiet.sp"):
    """Maximum step and stop time (ps) of the one tran line of a bench deck."""
    lines = re.findall(r"^tran\s.*$", deck_text, re.MULTILINE)
    if len(lines) != 1:
        raise HandError(f"{source} holds {len(lines)} tran lines, not one")
    match = re.fullmatch(r"tran\s+(\S+)p\s+(\S+)p\s*", lines[0])
    if not match:
        raise HandError(f"{source}: '{lines[0]}' is not 'tran STEPp STOPp'")
    try:
        step, stop = (float(value) for value in match.groups())
    except ValueError:
        raise HandError(f"{source}: '{lines[0]}' holds a value that is not a number") from None
    if not (math.isfinite(step) and math.isfinite(stop) and 0 < step < stop):
        raise HandError(f"{source}: step {step:g} ps and stop {stop:g} ps are not a window")
    return step, stop


def bench_figures(summary_path):
    """Quiet figures (ps) of the one case of a bench summary."""
    cases = summary.read_summary(summary_path)
    if [entry.case.name for entry in cases] != [CASE_NAME]:
        raise HandError(f"{summary_path} holds {', '.join(entry.case.name for entry in cases)}, "
                        f"not {CASE_NAME} alone")
    return {figure: cases[0].value(figure) for figure in FIGURES}


def agreement(figure, bench_ps, hand_ps):
    """Whether the hand figure lies within LIMIT_PS of the bench's, and a line giving both."""
    if not all(isinstance(value, float) and math.isfinite(value) for value in (bench_ps, hand_ps)):
        return False, f"{figure}: bench {bench_ps!r} ps, hand {hand_ps!r} ps, not both finite"
    difference = hand_ps - bench_ps
    passed = abs(difference) <= LIMIT_PS
    return passed, (f"{figure:<12} bench {bench_ps:10.4f} ps  hand {hand_ps:10.4f} ps  "
                    f"difference {difference:+8.4f} ps  limit {LIMIT_PS:g} ps")


def settle_faults(measures, supply_v, stop_ps):
    """The hand run ends at the stop time, at its supply, with the far end low and v_out high."""
    faults = []
    if abs(measures["quiet_supply"] - supply_v) > 1e-9:
        faults.append(f"the supply is {measures['quiet_supply']:g} V, not {supply_v:g} V")
    if abs(measures["quiet_end"] * 1e12 - stop_ps) > END_PS:
        faults.append(f"the run ends at {measures['quiet_end'] * 1e12:g} ps, not {stop_ps:g} ps")
    limit = SETTLE_SHARE * supply_v
    for name, node, rail in (("quiet_far", "vic10", 0.0), ("quiet_out", "v_out", supply_v)):
        if not abs(measures[name] - rail) <= limit:
            faults.append(f"{node} is at {measures[name]:.4g} V at the end, more than "
                          f"{limit * 1000:.3g} mV from {rail:g} V")
    return faults


# ---------------------------------------------------------------------------
# Helper tests
# ---------------------------------------------------------------------------

def marker_values(corner=CORNERS["ss"]):
    return {"MODELS": model_lines(corner, {"PDK_ROOT": "PDKROOT"}), "SUPPLY_V": f"{corner.supply_v:g}",
            "STEP_PS": "5", "STOP_PS": "3530"}


def test_markers_filled():
    text = fill_markers(HAND_DECK.read_text(), marker_values())
    assert ".lib PDKROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss\n.temp 125\n" in text
    assert ".param supply=1.08\n" in text
    assert "tran 5p 3530p\n" in text
    assert not MARKER.search(text)
    check_deck(Deck("hand", text))


def test_deck_names_no_path():
    lines = [line for line in HAND_DECK.read_text().splitlines() if line and not line.startswith("*")]
    assert [line for line in lines if line.lower().startswith((".lib", ".include", ".temp"))] == \
        [".include sg13g2_stdcell.spice"]
    assert not [line for line in lines if "/" in line or "$PDK" in line]


def deck_elements(prefix):
    """Name -> (nodes, value in ohm or fF) of the deck's elements starting with prefix."""
    found = {}
    for line in HAND_DECK.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and re.fullmatch(rf"{prefix}\d+[nf]?", fields[0]):
            value = fields[3]
            found[fields[0]] = ((fields[1], fields[2]), float(value.removesuffix("f")))
    return found


def test_deck_wire_totals(kit):
    # against the wire values that the bench reads from the kit
    wire = kit.wire_values()
    for net in ("vic", "agg"):
        resistors = deck_elements(f"r{net}")
        assert len(resistors) == 10
        assert sum(value for _, value in resistors.values()) == pytest.approx(
            wire.resistance_ohm_per_um * 300, rel=1e-6)
        assert sum(value for _, value in deck_elements(f"c{net}").values()) == pytest.approx(
            wire.ground_ff_per_um * 300, rel=1e-6)
    coupling = deck_elements("cx")
    assert sum(value for _, value in coupling.values()) == pytest.approx(wire.coupling_ff_per_um * 150, rel=1e-6)
    assert {nodes for nodes, _ in coupling.values()} == {(f"vic{k}", f"agg{k}") for k in range(2, 9)}


@pytest.mark.parametrize("marker", MARKERS)
def test_marker_missing(marker):
    text = HAND_DECK.read_text().replace(f"%{marker}%", "1")
    with pytest.raises(HandError, match=f"%{marker}% 0 times"):
        fill_markers(text, marker_values())


@pytest.mark.parametrize("marker", MARKERS)
def test_marker_twice(marker):
    text = HAND_DECK.read_text().replace(".control\n", f"* %{marker}%\n.control\n")
    with pytest.raises(HandError, match=f"%{marker}% 2 times"):
        fill_markers(text, marker_values())


def test_marker_unknown():
    with pytest.raises(HandError, match="unknown markers TEMP_C"):
        fill_markers(HAND_DECK.read_text() + "* %TEMP_C%\n", marker_values())


def test_marker_value_missing():
    values = marker_values()
    del values["STOP_PS"]
    with pytest.raises(HandError, match="marker values given"):
        fill_markers(HAND_DECK.read_text(), values)


def test_pdk_root_missing():
    with pytest.raises(HandError, match="PDK_ROOT is not set"):
        model_lines(CORNERS["ss"], {})


@pytest.mark.parametrize("bench_ps, hand_ps", [(100.0, 101.01), (101.01, 100.0)])
def test_agreement_just_past(bench_ps, hand_ps):
    assert not agreement("quiet_delay", bench_ps, hand_ps)[0]


@pytest.mark.parametrize("bench_ps, hand_ps", [(100.0, 100.99), (100.99, 100.0)])
def test_agreement_just_inside(bench_ps, hand_ps):
    assert agreement("quiet_delay", bench_ps, hand_ps)[0]


@pytest.mark.parametrize("bench_ps, hand_ps", [(math.nan, 100.0), (100.0, math.inf), (None, 100.0)])
def test_agreement_not_finite(bench_ps, hand_ps):
    assert not agreement("quiet_delay", bench_ps, hand_ps)[0]


def test_window_read():
    assert bench_window("* deck\n.control\ntran 5p 3530p\nmeas tran x\n.endc\n") == (5.0, 3530.0)


@pytest.mark.parametrize("text", ["* no analysis\n", "tran 5p 3530p\ntran 5p 3530p\n", "tran 5n 3530n\n",
                                  "tran 5p\n", "tran xp 3530p\n", "tran 5p nanp\n", "tran 3530p 5p\n"])
def test_window_garbled(text):
    with pytest.raises(HandError):
        bench_window(text)


def settled(supply_v=1.08, stop_ps=3530.0):
    return {"quiet_supply": supply_v, "quiet_end": stop_ps * 1e-12, "quiet_far": 0.0, "quiet_out": supply_v}


def test_settle_clean():
    assert settle_faults(settled(), 1.08, 3530.0) == []


@pytest.mark.parametrize("name, value, message", [
    ("quiet_far", 0.0109, "vic10 is at"),
    ("quiet_out", 1.08 - 0.0109, "v_out is at"),
    ("quiet_supply", 1.2, "the supply is 1.2 V"),
    ("quiet_end", 3529.9e-12, "the run ends at"),
])
def test_settle_just_past(name, value, message):
    measures = settled()
    measures[name] = value
    faults = settle_faults(measures, 1.08, 3530.0)
    assert len(faults) == 1 and message in faults[0]


def test_summary_other_case(tmp_path):
    path = tmp_path / "summary.csv"
    path.write_text("cell,length_um,fraction,slew_ps,edge,figure,value,unit\n"
                    "sg13g2_nand2_1,100,0.5,40,rise,quiet_delay,1.0,ps\n")
    with pytest.raises(HandError, match="not sg13g2_nand2_1_L300_f0p5_s40_rise alone"):
        bench_figures(path)


def test_summary_figure_missing(tmp_path):
    path = tmp_path / "summary.csv"
    path.write_text("cell,length_um,fraction,slew_ps,edge,figure,value,unit\n"
                    "sg13g2_nand2_1,300,0.5,40,rise,quiet_delay,1.0,ps\n"
                    "sg13g2_nand2_1,300,0.5,40,rise,quiet_path,1.0,ps\n")
    with pytest.raises(summary.SummaryError, match="has no quiet_slew row"):
        bench_figures(path)


# ---------------------------------------------------------------------------
# Hand deck against the bench
# ---------------------------------------------------------------------------

def corner_liberty(request, name):
    # Fail rather than skip when the Liberty is absent: a check that cannot run never passes.
    corner = CORNERS[name]
    path = request.config.rootpath / corner.liberty
    if not path.is_file():
        pytest.fail(f"{corner.liberty} is missing; run {corner.characterise}")
    return path


@pytest.mark.slow
@pytest.mark.parametrize("name", ["ss", "tt"])
def test_hand_deck_against_bench(request, kit, tmp_path, name):
    corner = CORNERS[name]
    liberty = corner_liberty(request, name)
    start = time.monotonic()

    # bench, quiet half
    out = tmp_path / "bench"
    status = cli.main(["--build", str(tmp_path / "build"), "--workers", "1", "bench", "--config", name,
                       "--quiet-only", "--grid", str(GRID), "--liberty", str(liberty), "--out", str(out)])
    assert status == 0, f"the bench at {name} exited with {status}"
    bench = bench_figures(out / "summary.csv")
    quiet_deck = out / "run" / "cases" / CASE_NAME / "quiet.sp"
    step_ps, stop_ps = bench_window(quiet_deck.read_text(), quiet_deck)

    # hand deck at the bench's step and window
    values = {"MODELS": model_lines(corner), "SUPPLY_V": f"{corner.supply_v:g}",
              "STEP_PS": f"{step_ps:g}", "STOP_PS": f"{stop_ps:g}"}
    deck = Deck(f"hand_{name}", fill_markers(HAND_DECK.read_text(), values), list(FIGURES + SETTLE))
    result = run_deck(deck, tmp_path / "hand", kit)
    faults = settle_faults(result.measures, corner.supply_v, stop_ps)
    assert not faults, "; ".join(faults) + f" (deck {result.deck}, log {result.log})"

    outcomes = [agreement(figure, bench[figure], result.measures[figure] * 1e12) for figure in FIGURES]
    print(f"\n{name}: step {step_ps:g} ps, stop {stop_ps:g} ps, {time.monotonic() - start:.1f} s")
    for _, line in outcomes:
        print(f"  {line}")
    misses = [line for passed, line in outcomes if not passed]
    assert not misses, "; ".join(misses)
