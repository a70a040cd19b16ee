# ------------------------------------------------------------------
# test_makefile.py: make's default goal builds and signs off
# ------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def database(makefile: Path = ROOT / "Makefile") -> str:
    # the pending goal reads no cell list, so nothing is built
    result = subprocess.run(["make", "-pq", "-f", str(makefile), "pending"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120,
                            stdin=subprocess.DEVNULL)
    assert "*** " not in result.stderr, result.stderr
    return result.stdout


def default_goals(text: str) -> list:
    return re.findall(r"^\.DEFAULT_GOAL := (\S*)$", text, re.M)


def recipe(text: str, target: str) -> list:
    """The recipe lines of TARGET in make's printed database."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines)
                 if line.startswith(f"{target}:"))
    body = []
    for line in lines[start + 1:]:
        if line.startswith("\t"):
            body.append(line.strip())
        elif line.strip() and not line.startswith("#"):
            break
    return body


def test_make_with_no_goal_makes_all():
    assert default_goals(database()) == ["all"]


def test_all_builds_and_signs_off():
    assert recipe(database(), "all") == ["$(MAKE) build", "$(MAKE) signoff"]


def test_a_rule_above_all_would_be_seen(tmp_path):
    # the fault of 9141800: the cell list's rule stood first
    makefile = tmp_path / "Makefile"
    text = (ROOT / "Makefile").read_text().replace(".DEFAULT_GOAL := all\n", "")
    makefile.write_text(text)
    assert default_goals(database(makefile)) == ["build/cells.mk"]

