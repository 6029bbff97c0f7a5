import shutil
import subprocess
from pathlib import Path

import pytest

from necma import design, gmid

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def patched_copy(folder, patch_name):
    """A copy of necma/ under folder with the deliberate test bug tests/faults/PATCH_NAME applied."""
    shutil.copytree(ROOT / "necma", folder / "necma", ignore=shutil.ignore_patterns("__pycache__"))
    patch = shutil.which("patch")
    assert patch, "patch is not on PATH"
    subprocess.run([patch, "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / patch_name)], cwd=folder, check=True)
    return folder
TABLES = ROOT / "build" / "tables"


@pytest.fixture(scope="session")
def record():
    return design.load(ROOT / "designs" / "dac6.toml")


@pytest.fixture(scope="session")
def tables():
    if not (TABLES / "pfet_tt.npz").is_file():
        pytest.fail(f"{TABLES} holds no tables; run make tables first")
    return gmid.Tables(TABLES)
