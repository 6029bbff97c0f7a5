"""Deliberate test bugs, applied as patches to copies of the project."""

import os
import shutil
import subprocess
from pathlib import Path


class PatchError(Exception):
    pass


def apply_exactly(folder, patch_path):
    """Apply a deliberate test bug with patch -p1 in folder, refusing one that drifted."""
    patch_path = Path(patch_path)
    if not patch_path.is_file():
        raise PatchError(f"{patch_path} not found")
    if not patch_path.read_text().lower().startswith("deliberate test bug"):
        raise PatchError(f"{patch_path.name} does not begin by saying it is a deliberate test bug")
    patch = shutil.which("patch")
    if patch is None:
        raise PatchError("patch is not on PATH")

    # patch takes a hunk at an offset without a failing status, so any line it prints beyond the
    # names of the files counts as drift
    command = [patch, "-p1", "--force", "--fuzz=0", "--no-backup-if-mismatch", "--reject-file=-",
               "-i", str(patch_path.resolve())]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                            env=dict(os.environ, LC_ALL="C"))
    printed = (result.stdout + result.stderr).splitlines()
    patched = [line for line in printed if line.startswith("patching file ")]
    if result.returncode != 0 or not patched or len(patched) < len(printed):
        raise PatchError(f"{patch_path.name} does not apply exactly at its hunks' lines "
                         f"(patch exited with {result.returncode}):\n" + "\n".join(printed))
    return folder
