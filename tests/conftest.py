import shutil
from pathlib import Path

import pytest

from necma import design, gmid
from necma.patches import apply_exactly

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
TABLES = ROOT / "build" / "tables"


def patched_copy(folder, patch_name):
    """Copies of necma/ and of the other folders that tests/faults/PATCH_NAME names, with it applied."""
    patch_path = FAULTS / patch_name
    targets = {"necma"}
    if patch_path.is_file():
        targets |= {line.split()[1].split("/")[1] for line in patch_path.read_text().splitlines()
                    if line.startswith("+++ ") and line.count("/") >= 2}
    for name in sorted(targets):
        if (ROOT / name).is_dir():
            shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    return apply_exactly(folder, patch_path)


def drawn_block(tmp_path_factory, name):
    """The GDS of designs/NAME.toml, drawn once into a folder of its own."""
    from necma import views

    out = tmp_path_factory.mktemp("views")
    views.write(design.load(ROOT / "designs" / f"{name}.toml"), out)
    return out / "gds" / f"{name}.gds"


@pytest.fixture(scope="session")
def record():
    return design.load(ROOT / "designs" / "dac6.toml")


@pytest.fixture(scope="session")
def tables():
    if not (TABLES / "pfet_tt.npz").is_file():
        pytest.fail(f"{TABLES} holds no tables; run make tables first")
    return gmid.Tables(TABLES)
