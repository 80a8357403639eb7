# ----------------------------------------------------------------------
# test_faults.py   Deliberate test bugs still apply to the tree
# ----------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT    = pathlib.Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
TARGET  = re.compile(r"^\+\+\+ b/(\S+)", re.MULTILINE)


def test_faults_present():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_applies_to_a_copy(patch, tmp_path):
    text = patch.read_text()
    assert text.startswith("Deliberate test bug")
    targets = TARGET.findall(text)
    assert targets
    for target in targets:
        copy = tmp_path / target
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, copy)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
