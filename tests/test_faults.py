# ------------------------------------------------------------------
# test_faults.py: deliberate-bug patches apply to the sources
# ------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    assert {path.stem for path in PATCHES} >= {"abba_to_aabb", "ring_segment", "m3_finger",
                                                "node6_open"}


# A patch that no longer applies would make signoff's fault entry an
# error rather than a catch, so each one is tried on a copy.
@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_says_what_it_is_and_applies(patch, tmp_path):
    assert patch.read_text().startswith("Deliberate test bug")
    for source in ("eldgrain",):
        shutil.copytree(ROOT / source, tmp_path / source,
                        ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout
