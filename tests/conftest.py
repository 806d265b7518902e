# ---------------------------------------------------------------------------
# conftest.py : shared kit fixture
# ---------------------------------------------------------------------------

import pytest

from zapcouple.kit import Kit


@pytest.fixture(scope="session")
def kit():
    return Kit()
