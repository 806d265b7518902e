# ---------------------------------------------------------------------------
# measures.py : delay and slew .measure lines at Liberty thresholds
# ---------------------------------------------------------------------------

from pathlib import Path

import jinja2

PACKAGE = Path(__file__).parent


def templates(folder):
    return jinja2.Environment(loader=jinja2.FileSystemLoader(PACKAGE / folder),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                              trim_blocks=True)


def delay(name, source, source_edge, target, target_edge, thresholds, vdd):
    """Source threshold crossing to the last target crossing."""
    start = thresholds.input_rise if source_edge == "rise" else thresholds.input_fall
    end = thresholds.delay_rise if target_edge == "rise" else thresholds.delay_fall
    return (f"{name} trig v({source}) val={start * vdd:.6g} {source_edge}=1 "
            f"targ v({target}) val={end * vdd:.6g} {target_edge}=last")


def slew(name, node, edge, thresholds, vdd):
    """Lower to upper slew threshold on a rising node, upper to lower on a falling one."""
    if edge == "rise":
        first, second = thresholds.slew_lower_rise, thresholds.slew_upper_rise
    else:
        first, second = thresholds.slew_upper_fall, thresholds.slew_lower_fall
    return (f"{name} trig v({node}) val={first * vdd:.6g} {edge}=last "
            f"targ v({node}) val={second * vdd:.6g} {edge}=last")


def far_threshold(edge, thresholds):
    """Slew threshold at which an edge ends: the lower one of a fall, the upper one of a rise."""
    return thresholds.slew_upper_rise if edge == "rise" else thresholds.slew_lower_fall


def half_edge(name, node, edge, thresholds, vdd):
    """Last delay threshold crossing to the last crossing of the slew threshold beyond it."""
    middle = thresholds.delay_rise if edge == "rise" else thresholds.delay_fall
    return (f"{name} trig v({node}) val={middle * vdd:.6g} {edge}=last "
            f"targ v({node}) val={far_threshold(edge, thresholds) * vdd:.6g} {edge}=last")
