"""Every planted bug of the sign-off's [[fault]] lists (tests/faults/*.patch) still applies to the tree as it is: a
patch whose hunk no longer matches (a comment of the patched line edited since) makes sign-off's faults check error
out, as it did for model_cp_mirror_quarter in the clean-clone CI run of commit 2647e3a."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_fault_patches():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_fault_patch_applies(patch):
    assert shutil.which("patch"), "the patch command is missing"
    text = patch.read_text()
    assert text.lower().startswith("deliberate test bug"), "a planted bug's first line says it is a deliberate test bug"
    r = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(ROOT), "-i", str(patch)], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
