# ---------------------------------------------------------------------------
# conftest.py : shared kit fixture
# ---------------------------------------------------------------------------

import pytest

from zapcouple.kit import Kit

# Header thresholds as the shipped Liberty states them
HEADER_THRESHOLDS = {
    "input_threshold_pct_rise":      "50",
    "input_threshold_pct_fall":      "50",
    "output_threshold_pct_rise":     "50",
    "output_threshold_pct_fall":     "50",
    "slew_lower_threshold_pct_rise": "20",
    "slew_lower_threshold_pct_fall": "20",
    "slew_upper_threshold_pct_rise": "80",
    "slew_upper_threshold_pct_fall": "80",
    "slew_derate_from_library":      "1",
}


@pytest.fixture(scope="session")
def kit():
    return Kit()


# ---------------------------------------------------------------------------
# Characterised Liberty
# ---------------------------------------------------------------------------

@pytest.fixture(scope="session")
def tt_liberty(request):
    # Fail rather than skip when the Liberty is absent: a check that cannot run never passes.
    relative = "build/lib/tt/zapcouple_tt.lib"
    path = request.config.rootpath / relative
    if not path.is_file():
        pytest.fail(f"{relative} is missing; run zapcouple characterise --config tt first")
    return path
