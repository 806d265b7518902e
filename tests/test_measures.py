# ---------------------------------------------------------------------------
# test_measures.py : measure lines at Liberty thresholds
# ---------------------------------------------------------------------------

import jinja2
import pytest

from zapcouple import measures
from zapcouple.kit import Thresholds

# every threshold differs, so a swapped field shows
THRESHOLDS = Thresholds(input_rise=0.4, input_fall=0.6,
                        delay_rise=0.45, delay_fall=0.55,
                        slew_lower_rise=0.1, slew_lower_fall=0.3,
                        slew_upper_rise=0.9, slew_upper_fall=0.7,
                        slew_derate=1.0)
VDD = 2.0


@pytest.mark.parametrize("source_edge, target_edge, start, end", [
    ("rise", "fall", 0.8, 1.1),
    ("fall", "rise", 1.2, 0.9),
    ("rise", "rise", 0.8, 0.9),
])
def test_delay(source_edge, target_edge, start, end):
    line = measures.delay("d", "a", source_edge, "b", target_edge, THRESHOLDS, VDD)
    assert line == (f"d trig v(a) val={start:g} {source_edge}=1 "
                    f"targ v(b) val={end:g} {target_edge}=last")


@pytest.mark.parametrize("edge, first, second", [("rise", 0.2, 1.8), ("fall", 1.4, 0.6)])
def test_slew(edge, first, second):
    line = measures.slew("s", "n", edge, THRESHOLDS, VDD)
    assert line == f"s trig v(n) val={first:g} {edge}=last targ v(n) val={second:g} {edge}=last"


def test_templates_missing():
    with pytest.raises(jinja2.TemplateNotFound):
        measures.templates("templates").get_template("nokit.sp.j2")
