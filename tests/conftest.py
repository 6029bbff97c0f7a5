from pathlib import Path

import pytest

from necma import design

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def record():
    return design.load(ROOT / "designs" / "dac6.toml")
