# ======================================================================
# conftest.py  Shared fixtures of the tests
# ======================================================================

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def technology():
    from russet import tech
    return tech.load()


@pytest.fixture(scope="session")
def kit_folder():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
