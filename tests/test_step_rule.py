# ---------------------------------------------------------------------------
# test_step_rule.py : table rows at the rule against the 0.5 ps reference
# ---------------------------------------------------------------------------

import pytest

from zapcouple import cells, characterise, configs, steps
from zapcouple.study import table_values

TOP_ROW = len(characterise.library_index().slews_ps) - 1

# The weakest drive at the fastest slew, where the window must hold the most time
# constants, and a two-input cell at the slowest slew, where the study found the rule
# closest to its bound.
ROWS = [("sg13g2_inv_1", 0), ("sg13g2_nand2_1", TOP_ROW)]
WORKERS = 2

# The buffered output of sg13g2_mux2_1 keeps its edge near 27 ps at the slowest slew,
# where the expected transition is about 530 ps.
BUFFERED = ("sg13g2_mux2_1", "S", {"A0": 1, "A1": 0})

runs = {}


def group_arcs(cell, pin=None, side=None):
    """Every timing group of the cell, or the one of the pin at the side state."""
    arcs = cells.arcs(cells.cell_spec(cell))
    if pin is None:
        return arcs
    found = [arc for arc in arcs if arc.pin == pin and arc.side_dict == side]
    assert len(found) == 1, f"{cell} has {len(found)} timing groups of {pin} at {side}"
    return found


def reference_run(kit, tmp_path_factory, config, cell, row, pin=None, side=None):
    """Probe and reference of one row, run once a session."""
    key = (config, cell, row, pin)
    if key not in runs:
        inputs = characterise.Inputs.of(kit, configs.CONFIGURATIONS[config])
        arcs = group_arcs(cell, pin, side)
        folder = tmp_path_factory.mktemp(f"reference_{config}_{cell}")
        drives, _ = characterise.probe_arcs(inputs, arcs, folder / "probe", workers=WORKERS, progress=False)
        reference = characterise.run_arcs(inputs, arcs, folder, "reference", rows=[row], drives=drives,
                                          workers=WORKERS, progress=False)
        runs[key] = (inputs, arcs, drives, reference)
    return runs[key]


def deviations(rule, reference):
    found = []
    for ruled, fine in zip(rule, reference):
        found += steps.compare(table_values(ruled.arc, ruled.measures), table_values(fine.arc, fine.measures))
    return found


@pytest.mark.slow
@pytest.mark.parametrize("config", ["tt", "ss", "ff"])
@pytest.mark.parametrize("cell, row", ROWS)
def test_row_agrees_with_reference(kit, tmp_path_factory, tmp_path, config, cell, row):
    inputs, arcs, drives, reference = reference_run(kit, tmp_path_factory, config, cell, row)
    rule = characterise.run_arcs(inputs, arcs, tmp_path, "rule", rows=[row], drives=drives,
                                 workers=WORKERS, progress=False)
    found = deviations(rule, reference)
    assert len(found) == 4 * len(characterise.load_index_ff()) * len(arcs)
    misses = [entry.line() for entry in found if not entry.agrees]
    assert not misses, "\n".join(misses)


@pytest.mark.slow
def test_buffered_row_agrees_with_reference(kit, tmp_path_factory, tmp_path):
    cell, pin, side = BUFFERED
    inputs, arcs, drives, reference = reference_run(kit, tmp_path_factory, "tt", cell, TOP_ROW, pin, side)
    rule = characterise.run_arcs(inputs, arcs, tmp_path, "rule", rows=[TOP_ROW], drives=drives,
                                 workers=WORKERS, progress=False)
    found = deviations(rule, reference)
    assert len(found) == 4 * len(characterise.load_index_ff())
    assert rule[0].reruns > 0, "no point of the row was run again on its measured edge"
    worst = steps.worst(found)
    print(f"\n{arcs[0].tag} at the top slew row: {rule[0].reruns} points run again, worst {worst.line()}, "
          f"{worst.share:.3f} of its allowance")
    misses = [entry.line() for entry in found if not entry.agrees]
    assert not misses, "\n".join(misses)


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="listed miss: the rule fed the tt drive still agrees at ss on this "
                   "row, because the probe delay lengthens each run by about one time constant")
def test_drive_taken_at_tt_misses_at_ss(kit, tmp_path_factory, tmp_path):
    # The rule fed the drive of tt at ss should have too short a window at 300 fF, so the
    # run is refused by its settle check or its values leave the bound.
    inputs, arcs, _, reference = reference_run(kit, tmp_path_factory, "ss", "sg13g2_inv_1", 0)
    typical = characterise.Inputs.of(kit, configs.CONFIGURATIONS["tt"])
    drives, _ = characterise.probe_arcs(typical, arcs, tmp_path / "probe", workers=WORKERS, progress=False)
    try:
        rule = characterise.run_arcs(inputs, arcs, tmp_path, "rule", rows=[0], drives=drives,
                                     workers=WORKERS, progress=False)
    except characterise.TimingError as error:
        assert "did not settle" in str(error)
        return
    worst = steps.worst(deviations(rule, reference))
    print(f"tt drive at ss: worst {worst.line()}, {worst.share:.3f} of its allowance")
    assert not worst.agrees
