import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ganlay import build  # noqa: E402


@pytest.fixture(scope="session")
def catalogue():
    return build.catalogue()
