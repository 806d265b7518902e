# ---------------------------------------------------------------------------
# test_drift.py : drift of a run against the baseline
# ---------------------------------------------------------------------------

import csv
import re
from dataclasses import dataclass, replace

import pytest

from zapcouple import cli, drift
from zapcouple.configs import CONFIGURATIONS
from zapcouple.bench import QUIET_PATH_LIMIT_PCT
from zapcouple.structure import Case
from zapcouple.summary import CaseRows, read_summary

# Written by zapcouple bench on tests/cases/ci_sample.toml at tt.
TT_SUMMARY = "tests/cases/tt_ci_sample_summary.csv"

# drift_base.csv holds the rows of three cases of the tt summary. drift_run.csv holds the same
# rows with the cases in reverse order and these values changed:
#   sg13g2_nand2_1 rise  quiet_delay           times 1.05
#   sg13g2_nand2_1 rise  sta_quiet_path        times 1.01
#   sg13g2_nand2_1 rise  delta_same_alignment  plus 5 ps
#   sg13g2_xor2_1 rise   delta_opposite        times 0.97
#   sg13g2_xor2_1 rise   annotated_max_error   set to 10.4 %
#   sg13g2_buf_8 fall    glitch_peak_low       times 1.12
#   sg13g2_buf_8 fall    miller_ratio_same     times 0.9
#   sg13g2_buf_8 fall    crossings             1 to 3
# Every changed value is written to four decimals.
BASE = "tests/cases/drift_base.csv"
RUN  = "tests/cases/drift_run.csv"
NAND = "sg13g2_nand2_1_L300_f0p5_s40_rise"
XOR  = "sg13g2_xor2_1_L300_f0p5_s40_rise"
BUF  = "sg13g2_buf_8_L300_f0p5_s40_fall"


GEAR = CONFIGURATIONS["tt_gear"]
COLD = CONFIGURATIONS["tt_cold"]


@pytest.fixture
def root(request):
    return request.config.rootpath


@pytest.fixture
def pair(root):
    return read_summary(root / BASE), read_summary(root / RUN)


def make_report(base_cases, run_cases, configuration=GEAR, image_paths=()):
    return drift.report("zapcouple drift run/summary.csv", grid="tests/cases/ci_sample.toml",
                        configuration=configuration, base_name="tt", baseline="baseline.csv",
                        baseline_command="zapcouple bench tests/cases/ci_sample.toml --config tt",
                        base_cases=base_cases, run_cases=run_cases, image_paths=list(image_paths))


def rows(cell, edge, figures, source="made"):
    return CaseRows(Case(cell, 300.0, 0.5, 40.0, edge), dict(figures), source)


def edited(entry, **figures):
    """A copy of a case with some figure values replaced, units kept."""
    values = dict(entry.figures)
    for name, value in figures.items():
        values[name] = (value, values[name][1])
    return replace(entry, figures=values)


def read_values(path):
    """(case name, figure) -> value, read with the csv module alone."""
    values = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            name = (f"{row['cell']}_L{row['length_um']}_f{row['fraction']}_s{row['slew_ps']}_{row['edge']}"
                    .replace(".", "p"))
            values[(name, row["figure"])] = float(row["value"])
    return values


def fenced_block(text, heading):
    """Lines of the fenced block under a heading of the report."""
    after = text.split(heading + "\n", 1)[1]
    return after.split("```\n", 1)[1].split("```", 1)[0].splitlines()


def bins_of(lines):
    """(low, high, count) of each line of a text histogram."""
    out = []
    for line in lines[1:]:
        match = re.fullmatch(r"\[\s*(\S+),\s*(\S+)\)\s+(\d+)\s*#*", line)
        assert match, line
        out.append((float(match[1]), float(match[2]), int(match[3])))
    return out


# ---------------------------------------------------------------------------
# Kinds
# ---------------------------------------------------------------------------

def test_every_figure_of_the_tt_summary_has_a_kind(root):
    cases = read_summary(root / TT_SUMMARY)
    assert len(cases) == 12
    figures = {name for entry in cases for name in entry.figures}
    assert len(figures) == 69
    assert {name: drift.kind_of(name).name for name in figures}
    assert set(drift.KIND_OF) == figures


def test_no_figure_has_two_kinds():
    listed = [name for figures in drift.FIGURES.values() for name in figures]
    assert len(listed) == len(set(listed)) == len(drift.KIND_OF)


def test_unknown_figure_refused():
    with pytest.raises(drift.DriftError, match="figure glitch_area has no drift kind"):
        drift.kind_of("glitch_area")
    base = [rows("sg13g2_nand2_1", "rise", {"glitch_area": (1.0, "ps")})]
    run = [rows("sg13g2_nand2_1", "rise", {"glitch_area": (2.0, "ps")})]
    with pytest.raises(drift.DriftError, match="glitch_area"):
        drift.changes(base, run)


# ---------------------------------------------------------------------------
# Changes and refusals
# ---------------------------------------------------------------------------

def test_changes_of_each_measure():
    base = [rows("sg13g2_nand2_1", "rise", {"delta_same": (-80.0, "ps"), "held_offset": (0.0, "ps"),
                                            "runs": (70.0, "count")})]
    run = [rows("sg13g2_nand2_1", "rise", {"delta_same": (-84.0, "ps"), "held_offset": (0.5, "ps"),
                                           "runs": (72.0, "count")})]
    found = {entry.figure: entry for entry in drift.changes(base, run)}
    assert found["delta_same"].relative_pct == pytest.approx(-5.0)
    assert found["delta_same"].change == pytest.approx(-4.0)
    assert found["held_offset"].relative_pct is None and found["held_offset"].change == pytest.approx(0.5)
    assert found["runs"].kind.measure == drift.COUNT and found["runs"].change == 2


@pytest.mark.parametrize("base_value, run_value, listed", [(None, None, False), (None, -3.5, True),
                                                           (-3.5, None, True), (-3.5, -3.5, False)])
def test_figure_without_a_number(pair, base_value, run_value, listed):
    figure = "annotated_max_receiver_difference"
    base_cases, run_cases = pair
    name = run_cases[0].case.name
    base = [edited(entry, **{figure: base_value}) if entry.case.name == name else entry for entry in base_cases]
    run = [edited(run_cases[0], **{figure: run_value})] + run_cases[1:]
    compared = {(entry.case, entry.figure) for entry in drift.changes(base, run)}
    assert ((run[0].case.name, figure) in compared) is (base_value is not None and run_value is not None)
    assert len(drift.unnumbered(base, run)) == listed
    text = make_report(base, run)
    assert (f"Figures with a number on one side only, which are not compared: {run[0].case.name} {figure}"
            in text) is listed


def test_run_case_missing_from_the_baseline():
    base = [rows("sg13g2_nand2_1", "rise", {"quiet_delay": (100.0, "ps")})]
    run = [rows("sg13g2_nand2_1", "fall", {"quiet_delay": (100.0, "ps")}, "run.csv")]
    with pytest.raises(drift.DriftError, match="run.csv: case sg13g2_nand2_1_L300_f0p5_s40_fall is not in the "
                                                "baseline"):
        drift.changes(base, run)


def test_figure_missing_from_the_run():
    base = [rows("sg13g2_nand2_1", "rise", {"quiet_delay": (100.0, "ps"), "quiet_slew": (80.0, "ps")}, "base.csv")]
    run = [rows("sg13g2_nand2_1", "rise", {"quiet_delay": (100.0, "ps")}, "run.csv")]
    with pytest.raises(drift.DriftError, match="run.csv: case sg13g2_nand2_1_L300_f0p5_s40_rise has no quiet_slew, "
                                                "which the baseline base.csv gives"):
        drift.changes(base, run)


def test_figure_missing_from_the_baseline():
    base = [rows("sg13g2_nand2_1", "rise", {"quiet_delay": (100.0, "ps")}, "base.csv")]
    run = [rows("sg13g2_nand2_1", "rise", {"quiet_delay": (100.0, "ps"), "quiet_slew": (80.0, "ps")}, "run.csv")]
    with pytest.raises(drift.DriftError, match="run.csv: case sg13g2_nand2_1_L300_f0p5_s40_rise gives quiet_slew, "
                                                "which the baseline base.csv lacks"):
        drift.changes(base, run)


def test_differing_unit_refused():
    base = [rows("sg13g2_nand2_1", "rise", {"glitch_peak_low": (200.0, "mV")}, "base.csv")]
    run = [rows("sg13g2_nand2_1", "rise", {"glitch_peak_low": (0.2, "V")}, "run.csv")]
    with pytest.raises(drift.DriftError, match="gives glitch_peak_low in 'V', the baseline base.csv in 'mV'"):
        drift.changes(base, run)


def test_zero_base_of_a_relative_kind_refused():
    base = [rows("sg13g2_buf_8", "fall", {"glitch_out_low": (0.0, "mV")}, "base.csv")]
    run = [rows("sg13g2_buf_8", "fall", {"glitch_out_low": (0.1, "mV")}, "run.csv")]
    with pytest.raises(drift.DriftError, match="base.csv: case sg13g2_buf_8_L300_f0p5_s40_fall gives "
                                                "glitch_out_low = 0 in the baseline, so it has no relative change"):
        drift.changes(base, run)


@pytest.mark.parametrize("garbled", [1.5, -1.0])
def test_garbled_count_refused(garbled):
    base = [rows("sg13g2_nand2_1", "rise", {"runs": (70.0, "count")}, "base.csv")]
    run = [rows("sg13g2_nand2_1", "rise", {"runs": (garbled, "count")}, "run.csv")]
    with pytest.raises(drift.DriftError, match=f"run.csv: case sg13g2_nand2_1_L300_f0p5_s40_rise gives runs = "
                                                f"{garbled:g}, not a count"):
        drift.changes(base, run)


def test_case_given_twice_refused():
    entry = rows("sg13g2_nand2_1", "rise", {"quiet_delay": (100.0, "ps")})
    with pytest.raises(drift.DriftError, match="given twice in the run"):
        drift.changes([entry], [entry, entry])


def test_empty_run_refused():
    with pytest.raises(drift.DriftError, match="no case"):
        drift.changes([rows("sg13g2_nand2_1", "rise", {"quiet_delay": (100.0, "ps")})], [])


# ---------------------------------------------------------------------------
# Largest movers
# ---------------------------------------------------------------------------

def mover_cases(first, second):
    base = [rows("sg13g2_nand2_1", "rise", {"quiet_delay": (100.0, "ps"), "quiet_slew": (50.0, "ps")}),
            rows("sg13g2_xor2_1", "rise", {"quiet_delay": (200.0, "ps"), "quiet_slew": (50.0, "ps")})]
    run = [rows("sg13g2_nand2_1", "rise", {"quiet_delay": (100.0 + first, "ps"), "quiet_slew": (50.0, "ps")}),
           rows("sg13g2_xor2_1", "rise", {"quiet_delay": (200.0 + 2 * second, "ps"), "quiet_slew": (50.0, "ps")})]
    return base, run


@pytest.mark.parametrize("first, second, expected", [
    (3.0, -4.0, "sg13g2_xor2_1_L300_f0p5_s40_rise"),
    (-4.0, 3.0, "sg13g2_nand2_1_L300_f0p5_s40_rise"),
])
def test_largest_mover_in_both_orders(first, second, expected):
    base, run = mover_cases(first, second)
    for base_order, run_order in ((base, run), (base[::-1], run[::-1]), (base, run[::-1])):
        movers = drift.largest_movers(drift.changes(base_order, run_order), 2)
        assert (movers[0].case, movers[0].figure) == (expected, "quiet_delay")
        assert movers[0].relative_pct == pytest.approx(-4.0)


def test_tie_broken_by_case_name_in_both_orders():
    base, run = mover_cases(3.0, 3.0)
    for base_order, run_order in ((base, run), (base[::-1], run[::-1])):
        movers = drift.largest_movers(drift.changes(base_order, run_order), 4)
        assert [(entry.case, entry.figure) for entry in movers] == [
            ("sg13g2_nand2_1_L300_f0p5_s40_rise", "quiet_delay"), ("sg13g2_xor2_1_L300_f0p5_s40_rise", "quiet_delay"),
            ("sg13g2_nand2_1_L300_f0p5_s40_rise", "quiet_slew"), ("sg13g2_xor2_1_L300_f0p5_s40_rise", "quiet_slew")]


def test_tie_broken_by_figure_name_in_both_orders():
    base = [rows("sg13g2_nand2_1", "rise", {"quiet_slew": (50.0, "ps"), "quiet_delay": (100.0, "ps")})]
    run = [rows("sg13g2_nand2_1", "rise", {"quiet_slew": (51.0, "ps"), "quiet_delay": (98.0, "ps")})]
    turned = [rows("sg13g2_nand2_1", "rise", {"quiet_delay": (98.0, "ps"), "quiet_slew": (51.0, "ps")})]
    for run_order in (run, turned):
        assert [entry.figure for entry in drift.largest_movers(drift.changes(base, run_order), 2)] == [
            "quiet_delay", "quiet_slew"]


def test_movers_leave_out_absolute_kinds():
    base = [rows("sg13g2_nand2_1", "rise", {"quiet_delay": (100.0, "ps"), "held_offset": (0.01, "ps")})]
    run = [rows("sg13g2_nand2_1", "rise", {"quiet_delay": (101.0, "ps"), "held_offset": (1.0, "ps")})]
    assert [entry.figure for entry in drift.largest_movers(drift.changes(base, run), 5)] == ["quiet_delay"]


# ---------------------------------------------------------------------------
# Histograms
# ---------------------------------------------------------------------------

def test_value_on_an_edge_goes_to_the_bin_above():
    # 0.3 / 0.1 is 2.9999999999999996 in floats
    edges, counts = drift.histogram([0.0, 0.3, 1.0])
    assert edges == pytest.approx([0.1 * index for index in range(12)])
    assert counts == [1, 0, 0, 1, 0, 0, 0, 0, 0, 0, 1]


def test_values_either_side_of_an_edge():
    edges, counts = drift.histogram([0.0, 0.29999, 0.30001, 1.0])
    assert edges[2:4] == pytest.approx([0.2, 0.3])
    assert counts[2:4] == [1, 1]


def test_single_value():
    edges, counts = drift.histogram([4.2])
    assert edges == pytest.approx([4.2, 4.21]) and counts == [1]


def test_all_values_equal():
    edges, counts = drift.histogram([-1.5] * 5)
    assert edges == pytest.approx([-1.5, -1.49]) and counts == [5]


def test_negative_values():
    edges, counts = drift.histogram([-2.5, -0.50001, -0.5, 0.4])
    assert edges == pytest.approx([-2.5, -2.0, -1.5, -1.0, -0.5, 0.0, 0.5])
    assert counts == [1, 0, 0, 1, 1, 1]


def test_width_is_round_and_bins_few():
    for values, width in (([0.0, 0.11], 0.01), ([0.0, 0.12], 0.02), ([0.0, 1000.0], 100.0), ([-7.0, 7.0], 2.0)):
        edges, counts = drift.histogram(values)
        assert edges[1] - edges[0] == pytest.approx(width)
        assert len(counts) <= drift.MOST_BINS and sum(counts) == len(values)


def test_no_value_refused():
    with pytest.raises(drift.DriftError, match="no value"):
        drift.histogram([])


def test_text_histogram():
    lines = drift.histogram_lines([-0.5, 0.1, 0.1, 0.3], "change (ps)")
    assert lines[0] == "change (ps), 4 values, one # a value"
    assert bins_of(lines) == [(-0.5, -0.4, 1), (-0.4, -0.3, 0), (-0.3, -0.2, 0), (-0.2, -0.1, 0), (-0.1, 0.0, 0),
                              (0.0, 0.1, 0), (0.1, 0.2, 2), (0.2, 0.3, 0), (0.3, 0.4, 1)]
    assert lines[7].endswith("  2  ##") and lines[2].endswith("  0")


def test_long_bar_scaled():
    lines = drift.histogram_lines([1.0] * 120, "change (ps)")
    assert lines[0].endswith("one # for up to 3 values")
    assert lines[1].endswith(" " + "#" * 40)


# ---------------------------------------------------------------------------
# Images
# ---------------------------------------------------------------------------

def test_images_written_without_a_display(pair, tmp_path, monkeypatch):
    monkeypatch.delenv("DISPLAY", raising=False)
    monkeypatch.delenv("WAYLAND_DISPLAY", raising=False)
    base, run = pair
    change_list = drift.changes(base, run)
    paths = drift.write_images(tmp_path / "first", change_list, run, "tt_gear")
    assert [path.name for path in paths] == [f"{name}.png" for name in (
        "quiet_spice", "quiet_sta", "crosstalk_spice", "annotated_sta", "glitch", "miller", "alignment",
        "sta_error", "gated_errors")]
    for path in paths:
        assert path.parent == tmp_path / "first"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def test_report_head(pair):
    text = make_report(*pair, image_paths=["drift/tt_gear/quiet_spice.png"])
    assert text.startswith("# Drift: ci_sample.toml at tt_gear against the tt baseline\n\n"
                           "Generated by `zapcouple drift run/summary.csv`. The baseline is baseline.csv, written by "
                           "`zapcouple bench tests/cases/ci_sample.toml --config tt`. The tt_gear configuration is "
                           "mos_tt, 1.20 V, 25 C, method gear, reltol 0.001. It is timed with the tt Liberty, because "
                           "only the transistor-level reference moved.\n")
    assert "The run holds 3 of the 3 baseline cases, and 207 figures were compared, of which 8 moved past the " \
           "regression bound (0.5 % or 0.2 ps, whichever is larger, counts unchanged)." in text
    assert "- drift/tt_gear/quiet_spice.png" in text


def test_report_of_a_configuration_with_its_own_liberty(pair):
    text = make_report(*pair, configuration=COLD)
    assert "The tt_cold configuration is mos_tt, 1.20 V, -40 C, method trap, reltol 0.001. It is timed with its " \
           "own tt_cold Liberty, whose thresholds and units are those of the kit's typ_1p20V_25C header and whose " \
           "temperature and operating conditions are its own, because the kit ships no Liberty at 1.20 V and " \
           "-40 C." in text
    sf = make_report(*pair, configuration=CONFIGURATIONS["sf"])
    assert "It is timed with its own sf Liberty." in sf


def test_relative_change_recomputed(pair, root):
    base, run = read_values(root / BASE), read_values(root / RUN)
    text = make_report(*pair)
    for case, figure in ((NAND, "quiet_delay"), (XOR, "delta_opposite")):
        before, after = base[(case, figure)], run[(case, figure)]
        expected = (after - before) / abs(before) * 100
        row = next(line for line in text.splitlines() if line.startswith(f"| {case} | {figure} |"))
        assert row.endswith(f"| {expected:+.3f} % |"), row


def test_histogram_counts_recomputed(pair, root):
    base, run = read_values(root / BASE), read_values(root / RUN)
    text = make_report(*pair)

    quiet = ("quiet_delay", "quiet_slew", "quiet_path", "quiet_receiver")
    changes = [(run[key] - base[key]) / abs(base[key]) * 100 for key in run if key[1] in quiet]
    assert len(changes) == 12
    for low, high, count in bins_of(fenced_block(text, "### 4.1 Quiet ngspice delays and slews")):
        assert count == sum(1 for value in changes if low <= value < high), (low, high)

    errors = [run[key] for key in run if key[1] in ("quiet_path_error", "annotated_max_error", "annotated_min_error")]
    found = bins_of(fenced_block(text, "### 4.9 Gated STA errors at tt_gear"))
    assert sum(count for _, _, count in found) == len(errors) == 9
    for low, high, count in found:
        assert count == sum(1 for value in errors if low <= value < high), (low, high)


def test_report_tables(pair):
    text = make_report(*pair)
    assert f"| {XOR} | +0.41 | +0.41 | +2.30 | +10.40 | +1.00 | +1.00 |" in text
    assert f"| Miller ratios | 6 | 1 | -10.005 % | {BUF} | miller_ratio_same |" in text
    assert f"| Alignments and offsets | 24 | 1 | +5.000 ps | {NAND} | delta_same_alignment |" in text
    assert "| Annotated STA | 24 | 0 | none changed | | |" in text
    assert f"| {BUF} | crossings | 1 | 3 | +2 |" in text
    assert "| Quiet ngspice delays and slews | 12 | % | +0.000 | +0.000 | +5.000 |" in text
    movers = text.split("## 3. Largest movers")[1].split("## 4.")[0]
    assert [line.split(" | ")[1] for line in movers.splitlines() if line.startswith("| sg13g2")] == [
        "glitch_peak_low", "miller_ratio_same", "quiet_delay", "delta_opposite", "sta_quiet_path"]


def gated(pair, value, figure="annotated_min_error"):
    base, run = pair
    return base, [edited(run[0], **{figure: value})] + run[1:]


def test_error_just_past_the_limit(pair):
    text = make_report(*gated(pair, QUIET_PATH_LIMIT_PCT + 0.0001))
    assert (f"Gated STA errors at tt_gear past the {QUIET_PATH_LIMIT_PCT:g} % limit: "
            f"{BUF} (annotated_min_error +10.00 %); {XOR} (annotated_max_error +10.40 %).") in text


def test_error_at_the_limit_passes(pair):
    base, run = gated(pair, QUIET_PATH_LIMIT_PCT)
    run = [edited(entry, annotated_max_error=2.2967) if entry.case.name == XOR else entry for entry in run]
    text = make_report(base, run)
    assert f"No gated STA error at tt_gear is past the {QUIET_PATH_LIMIT_PCT:g} % limit." in text


def test_negative_quiet_error_past_the_limit(pair):
    base, run = gated(pair, -QUIET_PATH_LIMIT_PCT - 0.5, "quiet_path_error")
    text = make_report(base, run)
    assert f"{BUF} (quiet_path_error -10.50 %)" in text


def test_missing_gated_error_fails(pair):
    base, run = pair
    strip = lambda entry: replace(entry, figures={name: value for name, value in entry.figures.items()
                                                  if name != "annotated_min_error"})
    with pytest.raises(drift.DriftError, match=f"case {BUF} has no annotated_min_error, so the "
                                                f"{QUIET_PATH_LIMIT_PCT:g} % limit can't be checked"):
        make_report([strip(entry) for entry in base], [strip(entry) for entry in run])


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def bench_folder(tmp_path, root, configuration, grid="tests/cases/ci_sample.toml"):
    folder = tmp_path / "bench" / configuration / "ci_sample"
    folder.mkdir(parents=True)
    (folder / "summary.csv").write_text((root / TT_SUMMARY).read_text())
    (folder / "folder.toml").write_text(f'kind = "full"\nconfiguration = "{configuration}"\ngrid = "{grid}"\n')
    return folder / "summary.csv"


def refuse_bench(monkeypatch):
    def refuse(arguments):
        raise AssertionError("the bench ran before the inputs were checked")
    monkeypatch.setattr(cli, "command_bench", refuse)


@pytest.mark.parametrize("name, liberty", [
    ("tt_step", "timed with the tt Liberty"), ("tt_hot", "timed with its own tt_hot Liberty, whose thresholds and units are those of the kit's typ_1p20V_25C header")])
def test_drift_from_a_summary(tmp_path, root, capsys, name, liberty):
    source = bench_folder(tmp_path, root, name)
    report = tmp_path / "reports" / f"drift_{name}.md"
    build = tmp_path / "build"
    assert cli.main(["--build", str(build), "drift", "--config", name, "--summary", str(source),
                     "--report", str(report)]) == 0
    text = report.read_text()
    assert text.startswith(f"# Drift: ci_sample.toml at {name} against the tt baseline")
    assert "The baseline is baselines/tt_ci_sample.csv, written by `zapcouple baseline " \
           "build/bench/tt/ci_sample/summary.csv`." in text
    assert liberty in text
    if name == "tt_step":
        assert "every maximum step 5 times that of the step rule" in text
    images = sorted((build / "drift" / name / "ci_sample").glob("*.png"))
    assert images and all(f"- {path}" in text for path in images)
    assert f"report in {report}" in capsys.readouterr().out


@pytest.mark.parametrize("arguments, cause", [
    (["--config", "tt"], "tt is the configuration of the baselines"),
    (["--config", "nokit"], "configuration 'nokit' is not defined"),
    (["--config", "sf", "--grid", "tests/cases/nand2_1_100um_rise.toml", "--baseline", "baselines/tt_ci_sample.csv"],
     "lacks case sg13g2_nand2_1_L100_f0p5_s40_rise"),
    (["--config", "sf", "--grid", "tests/cases/nand2_1_100um_rise.toml", "--baseline", "tests/cases/none.csv"],
     "baseline tests/cases/none.csv does not exist"),
])
def test_drift_refused_before_the_bench(tmp_path, monkeypatch, capsys, arguments, cause):
    refuse_bench(monkeypatch)
    report = tmp_path / "drift.md"
    assert cli.main(["--build", str(tmp_path / "build"), "drift", *arguments, "--report", str(report)]) == 1
    line = capsys.readouterr().err.strip()
    assert line.startswith("zapcouple: error:") and cause in line and "\n" not in line
    assert not report.exists()


def test_drift_summary_of_another_configuration_refused(tmp_path, root, capsys):
    source = bench_folder(tmp_path, root, "sf")
    report = tmp_path / "drift.md"
    assert cli.main(["--build", str(tmp_path / "build"), "drift", "--config", "fs", "--summary", str(source),
                     "--report", str(report)]) == 1
    assert "is of configuration sf, not of configuration fs" in capsys.readouterr().err
    assert not report.exists()


def test_regression_bound_in_drift(pair):
    """sta_quiet_path of the rise case moved by 1 %, past the 0.5 %; a change of 0.4 % in its place
    is inside, and 0.2 ps on the 3.698 ps sta_quiet_wire is just inside while 0.21 ps is past."""
    base, run = pair
    rise = next(entry for entry in run if entry.case.name == NAND)
    path = next(entry for entry in base if entry.case.name == NAND).figures["sta_quiet_path"][0]
    wire = rise.figures["sta_quiet_wire"][0]

    def moved(**values):
        changed = drift.changes(base, [edited(rise, **values)] + [entry for entry in run if entry is not rise])
        return sorted(entry.figure for entry in drift.past_regression_bound(changed, base) if entry.case == NAND)

    assert "sta_quiet_path" in moved()
    assert "sta_quiet_path" not in moved(sta_quiet_path=round(path * 1.004, 4))
    assert "sta_quiet_wire" not in moved(sta_quiet_wire=round(wire + 0.2, 4))
    assert "sta_quiet_wire" in moved(sta_quiet_wire=round(wire - 0.21, 4))
