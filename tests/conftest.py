# ----------------------------------------------------------------------------
# conftest.py: shared fixtures for the flow tests
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def header():
    from tethra import kit
    return kit.read_header(kit.kit_liberty())


@pytest.fixture(scope="session")
def typical():
    from tethra import config
    return config.load("signoff-typical")


@pytest.fixture(scope="session")
def tiny():
    from tethra import config
    return config.load("tiny", CASES)
