import os
import shutil
import subprocess
import tomllib

import pytest

from conftest import CASES, FAULTS, ROOT, patched_copy
from necma.patches import PatchError, apply_exactly

TARGET = "patch_target.txt"


def _target(folder):
    shutil.copyfile(CASES / TARGET, folder / TARGET)
    return folder / TARGET


# the strict helper

def test_exact_patch_applies(tmp_path):
    target = _target(tmp_path)
    apply_exactly(tmp_path, CASES / "patch_exact.patch")
    original = (CASES / TARGET).read_text().splitlines()
    patched = target.read_text().splitlines()
    assert [number for number, (old, new) in enumerate(zip(original, patched), 1) if old != new] == [9]
    assert patched[8] == "units = 3"
    assert sorted(path.name for path in tmp_path.iterdir()) == [TARGET]


def test_patch_one_line_off_is_refused(tmp_path):
    _target(tmp_path)
    with pytest.raises(PatchError, match=r"offset -1 lines"):
        apply_exactly(tmp_path, CASES / "patch_offset.patch")


def test_patch_needing_fuzz_is_refused(tmp_path):
    target = _target(tmp_path)
    loose = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(CASES / "patch_fuzz.patch")], cwd=tmp_path,
                           capture_output=True, text=True, env=dict(os.environ, LC_ALL="C"))
    assert "Hunk #1 succeeded at 6 with fuzz 1." in loose.stdout
    with pytest.raises(PatchError, match=r"exited with 1\):\n.*\nHunk #1 FAILED at 6"):
        apply_exactly(tmp_path, CASES / "patch_fuzz.patch")
    assert target.read_text() == (CASES / TARGET).read_text()


def test_unmarked_patch_is_refused(tmp_path):
    _target(tmp_path)
    patch = tmp_path / "unmarked.patch"
    patch.write_text((CASES / "patch_exact.patch").read_text().split("\n", 1)[1])
    with pytest.raises(PatchError, match="does not begin by saying it is a deliberate test bug"):
        apply_exactly(tmp_path, patch)


@pytest.mark.parametrize("cut, message", [
    (lambda text: text[:text.index("@@")], "exited with 2"),
    (lambda text: text[:text.index("-units")], "exited with 2"),
    (lambda text: text.replace("patch_target.txt", "absent.txt"), "exited with 1"),
])
def test_garbled_patch_or_missing_target_is_refused(tmp_path, cut, message):
    _target(tmp_path)
    patch = tmp_path / "garbled.patch"
    patch.write_text(cut((CASES / "patch_exact.patch").read_text()))
    with pytest.raises(PatchError, match=message):
        apply_exactly(tmp_path, patch)


def test_missing_patch_is_refused(tmp_path):
    with pytest.raises(PatchError, match="not found"):
        apply_exactly(tmp_path, CASES / "absent.patch")
    with pytest.raises(PatchError, match="not found"):
        patched_copy(tmp_path / "copy", "absent.patch")


# the project's faults

FAULT_NAMES = sorted(path.name for path in FAULTS.glob("*.patch"))


def test_signoff_applies_faults_from_the_folder():
    named = set()
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        named |= {fault["patch"] for fault in tomllib.loads(path.read_text()).get("fault", [])}
    assert named >= {"tests/faults/msb_missized.patch", "tests/faults/decoder_stuck.patch"}
    assert sorted(name.removeprefix("tests/faults/") for name in named) == \
        [name for name in FAULT_NAMES if f"tests/faults/{name}" in named]


@pytest.mark.parametrize("name", FAULT_NAMES)
def test_every_fault_applies_exactly(tmp_path, name):
    patched_copy(tmp_path, name)
    changed = [path for path in tmp_path.rglob("*") if path.is_file()
               and path.read_bytes() != (ROOT / path.relative_to(tmp_path)).read_bytes()]
    assert changed
