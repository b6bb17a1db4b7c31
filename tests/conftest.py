# ======================================================================
# conftest.py  Shared fixtures of the tests
# ======================================================================

import os
import subprocess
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


# the model library as the command writes it, once a session
@pytest.fixture(scope="session")
def inductor_library(tmp_path_factory):
    path = tmp_path_factory.mktemp("models") / "inductors.lib"
    result = subprocess.run([sys.executable, "-m", "russet.models.spiral", str(path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr[-400:]
    return path
