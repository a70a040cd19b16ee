# ------------------------------------------------------------------
# ota_runner.py: OTA netlist and command benches for the tests
# ------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

from eldgrain import build, sizing

ROOT   = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def kit() -> Path:
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"


def ota_netlist(folder: Path) -> str:
    sizing.write_sizes(folder / "size" / "ota.json")
    return build.render_block("ota", folder)


def write_header(folder: Path) -> Path:
    """The typical corner at 27 C, as signoff's header gives it."""
    header = folder / "header.spice"
    header.write_text(f".lib {kit() / 'sky130.lib.spice'} tt\n.temp 27\n"
                      ".param vdd=1.8\n.param cload=5e-12\n")
    return header


def run_command(script: str, folder: Path, netlist: str, timeout: int = 600,
                work: Path = None, header: Path = None) -> dict:
    """A command bench as signoff runs it, with its figures."""
    header = header or write_header(folder)
    cells = folder / "cells.spice"
    cells.write_text(netlist)
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / script)], cwd=ROOT,
        capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL,
        env=dict(os.environ, SIGNOFF_NETLIST=str(cells), SIGNOFF_HEADER=str(header),
                 SIGNOFF_DIR=str(work or folder)))
    figures = {key: float(value) for key, value in FIGURE.findall(result.stdout)}
    return dict(code=result.returncode, out=result.stdout, err=result.stderr, **figures)
