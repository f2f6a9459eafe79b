# ------------------------------------------------------------------------------
# conftest.py: pytest fixture for the case files
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def case():
    """Path of a file in tests/cases/; a missing file fails the test."""
    def path(name):
        p = CASES / name
        if not p.is_file():
            pytest.fail(f"case file missing: {p} (python3 tests/cases/make_cases.py writes it)")
        return p
    return path
