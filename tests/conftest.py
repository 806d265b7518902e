# ---------------------------------------------------------------------------
# conftest.py : shared kit fixture
# ---------------------------------------------------------------------------

import pytest

from zapcouple.kit import Kit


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
