# ------------------------------------------------------------------
# test_m3_fault.py: M3 tail fault bench and its gain drop
# ------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from eldgrain import sizing

from ota_runner import ROOT, kit, ota_netlist, run_command

sys.path.insert(0, str(ROOT / "benches"))
import m3_fault  # noqa: E402


# ------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------
def run_bench(folder: Path, netlist: str) -> dict:
    """m3_fault.py as signoff runs it, at tt, 27 C."""
    return run_command("m3_fault.py", folder, netlist, work=folder / "runs")


def count(text: str, prefix: str) -> int:
    return sum(line.startswith(prefix) for line in text.splitlines())


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("typical")
    result = run_bench(folder, ota_netlist(folder))
    assert result["code"] == 0, result["err"]
    return result


# ------------------------------------------------------------------
# Netlist surgery
# ------------------------------------------------------------------
@pytest.mark.parametrize("reading, m3, m4", [
    # hand count of 8 M3 and 12 M4 fingers
    ("healthy",  8, 12),
    ("m3_less",  7, 12),
    ("m4_less",  8, 11),
    ("m3_third", 4, 12),
    ("m4_equal", 8, 8),
])
def test_surgery_removes_exactly_the_named_fingers(tmp_path, reading, m3, m4):
    text = ota_netlist(tmp_path)
    names = m3_fault.READINGS[reading]
    cut = m3_fault.remove_fingers(text, names)
    assert (count(cut, "XM3_"), count(cut, "XM4_"), count(cut, "XM5_")) == (m3, m4, 12)
    kept = [line for line in text.splitlines() if line.split(maxsplit=1)[0] not in names]
    assert cut.splitlines() == kept


def test_surgery_takes_continuations_and_stays_inside_the_cell():
    text = (".subckt other A\nXM3_7 a b c d sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n"
            ".subckt ota VDD VSS INP INN OUT\nxm3_7 a b c d\n+ sky130_fd_pr__nfet_01v8 W=1 L=1\n"
            "XM3_6 a b c d sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends ota\n")
    cut = m3_fault.remove_fingers(text, ("XM3_7",))
    assert cut == (".subckt other A\nXM3_7 a b c d sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n"
                   ".subckt ota VDD VSS INP INN OUT\n"
                   "XM3_6 a b c d sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends ota\n")


def test_netlist_without_m3_fingers_fails(tmp_path):
    text = "".join(line + "\n" for line in ota_netlist(tmp_path).splitlines()
                   if not line.startswith("XM3_"))
    with pytest.raises(m3_fault.FaultError, match="no xm3_4, xm3_5, xm3_6, xm3_7 to remove"):
        m3_fault.remove_fingers(text, m3_fault.READINGS["m3_third"])
    result = run_bench(tmp_path, text)
    assert result["code"] == 2
    assert "m3_fault: ERROR" in result["err"] and "no xm3_7 to remove" in result["err"]
    assert result["out"] == ""


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no subcircuit ota"),
    ("+ W=1\n", "continuation"),
    (".subckt ota VDD VSS INP INN OUT\nXM3_7 a b c d sky130_fd_pr__nfet_01v8 W=1 L=1\n",
     "no .ends"),
    (".subckt ota VDD VSS INP INN OUT\nXM3_7 a b c d m\nXM3_7 a b c d m\n.ends\n",
     "named twice"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(m3_fault.FaultError, match=message):
        m3_fault.remove_fingers(text, ("XM3_7",))


@pytest.mark.parametrize("text", [None, "* nothing\n", "\x00\x01 garbled\n"])
def test_missing_or_garbled_netlist_exits_non_zero(tmp_path, text):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    if text is not None:
        cells.write_text(text)
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "m3_fault.py")], cwd=ROOT,
        capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL,
        env=dict(os.environ, SIGNOFF_NETLIST=str(cells), SIGNOFF_HEADER=str(header),
                 SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 2
    assert "m3_fault: ERROR" in result.stderr and result.stdout == ""


def test_missing_environment_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert m3_fault.main() == 2
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
@pytest.mark.parametrize("output", ["Note: no gain\n", "gain_db = nan\n",
                                    "gain_db = \n", "gain_db = 1\ngain_db = 2\n"])
def test_missing_or_bad_gain_fails(output):
    with pytest.raises(m3_fault.FaultError):
        m3_fault.read_gain(output)


# The netlist's readers refuse what ngspice would refuse in it, so
# ngspice alone stops here, on a header whose library is missing.
def test_a_failed_simulation_exits_non_zero(tmp_path):
    header = tmp_path / "nokit_header.spice"
    header.write_text(f".lib {tmp_path / 'nokit.lib.spice'} tt\n.temp 27\n"
                      ".param vdd=1.8\n.param cload=5e-12\n")
    result = run_command("m3_fault.py", tmp_path, ota_netlist(tmp_path),
                         work=tmp_path / "runs", header=header)
    assert result["code"] == 2
    assert "ngspice failed" in result["err"]
    assert result["out"] == ""


def test_every_reading_prints_its_figures(typical):
    for reading in m3_fault.READINGS:
        for figure in ("gain_db", "unsaturated", "q", "constraint_9_margin", "sizing_fails"):
            assert f"{reading}_{figure}" in typical, f"{reading}_{figure}"
    assert "healthy_gain_drop_db" not in typical


@pytest.mark.parametrize("reading, q, fails", [
    # hand: 1 % q tolerance, (9) at q = 1
    ("healthy",  8 / 12, 0),
    ("m3_less",  7 / 12, 1),
    # M4 fingers taken out leave M5 at 12, which its partner finding fails
    ("m4_less",  8 / 11, 2),
    ("m3_third", 4 / 12, 1),
    ("m4_equal", 8 / 8,  3),
])
def test_drawn_q_and_sizing_findings(typical, reading, q, fails):
    assert typical[f"{reading}_q"] == pytest.approx(q, abs=1e-4)
    assert typical[f"{reading}_sizing_fails"] == fails


# ------------------------------------------------------------------
# Gain drop against a hand estimate
# ------------------------------------------------------------------
# Currents in units of I_B, the current of RB, held fixed: it is VDD
# less two gate voltages over RB. The tails copy their mirrors,
# I3 = qn I4 and I3a = qp I10, and each mirror carries I_B and half
# the other pair's tail, I4 = I_B + I3a/2 and I10 = I_B + I3/2. Both
# pairs in weak inversion with one gm/ID, so Gm follows I3 + I3a. The
# output cascodes carry I_B in either case, so Rout follows the inverse
# of the summed conductance of M5, M2a, M11 and M2, each I/L (Early
# voltage in proportion to length, one constant for both kinds).
# At qn = 1/3: Gm x 0.65 (-3.8 dB, the review's figure), Rout x 1.22
# (+1.7 dB), a drop of 2.0 dB.
def hand_tails(q_n: float, q_p: float = sizing.Q_DESIGN) -> tuple:
    tail_n = q_n * (1 + q_p / 2) / (1 - q_n * q_p / 4)
    return tail_n, q_p * (1 + tail_n / 2)


def hand_gain_db(q_n: float) -> float:
    length = {role: entry[2] for role, entry in sizing.DEVICES.items()}
    tail_n, tail_p = hand_tails(q_n)
    conductance = ((1 + tail_p / 2) / length["M4"] + tail_p / 2 / length["M1a"]
                   + (1 + tail_n / 2) / length["M10"] + tail_n / 2 / length["M1"])
    return 20 * math.log10((tail_n + tail_p) / conductance)


def test_hand_tails_balance_at_the_design_q():
    # both tails at I_B
    assert hand_tails(sizing.Q_DESIGN) == pytest.approx((1.0, 1.0))


def test_m3_third_gain_drop_matches_the_hand_estimate(typical):
    estimate = hand_gain_db(sizing.Q_DESIGN) - hand_gain_db(1 / 3)
    assert estimate == pytest.approx(2.04, abs=0.01)
    # band ratio under 2
    assert estimate / 1.4 < typical["m3_third_gain_drop_db"] < estimate * 1.4
