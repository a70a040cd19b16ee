# ------------------------------------------------------------------
# test_version.py: one version in package, metadata and README
# ------------------------------------------------------------------
import re
from pathlib import Path

import eldgrain

ROOT = Path(__file__).resolve().parents[1]


def test_package_metadata_and_readme_agree():
    found = re.findall(r'^version\s*=\s*"([^"]+)"', (ROOT / "pyproject.toml").read_text(), re.M)
    assert found == [eldgrain.__version__]
    assert f"give {eldgrain.__version__}." in (ROOT / "README.md").read_text()
