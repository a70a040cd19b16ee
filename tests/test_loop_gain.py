# ------------------------------------------------------------------
# test_loop_gain.py: loop break and gain of the reference loop
# ------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from eldgrain import sizing

from ota_runner import ROOT, kit, ota_netlist, run_command, write_header

sys.path.insert(0, str(ROOT / "benches"))
import loop_gain  # noqa: E402

NFET   = "sky130_fd_pr__nfet_01v8"
PFET   = "sky130_fd_pr__pfet_01v8_lvt"


# ------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------
def write(tmp_path: Path, text: str, name: str = "cells.spice") -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


def run_bench(folder: Path, netlist: str) -> dict:
    """loop_gain.py as signoff runs it, at tt, 27 C."""
    return run_command("loop_gain.py", folder, netlist)


def cell_of(tmp_path: Path, text: str) -> tuple:
    return loop_gain.read_cell(write(tmp_path, text, "case.spice"))


# ------------------------------------------------------------------
# Loop break
# ------------------------------------------------------------------
@pytest.mark.parametrize("node, roles, fingers", [
    # hand: M3 8 fingers, M4 and M5 12 each
    ("n6", {"XM3", "XM4", "XM5"}, 32),
    # hand: M3a 8 fingers, M10 and M11 12 each
    ("n10", {"XM3a", "XM10", "XM11"}, 32),
])
def test_break_moves_exactly_the_gates_on_the_node(tmp_path, node, roles, fingers):
    ports, body = cell_of(tmp_path, ota_netlist(tmp_path))
    text, moved = loop_gain.break_loop(ports, body, node)
    assert len(moved) == fingers
    assert {name.rsplit("_", 1)[0] for name in moved} == roles
    devices = [line.split() for line in text.splitlines() if loop_gain.mos_nets(line)]
    on_gate = [fields[0] for fields in devices if fields[2] == loop_gain.GATE]
    on_node = [fields[0] for fields in devices if fields[2].lower() == node]
    assert sorted(on_gate) == sorted(moved)
    # only the replicas stay on the node
    assert sorted(on_node) == sorted(f"XLOAD_{name}" for name in moved)
    assert f"L_break {node} {loop_gain.GATE} 1e+09" in text


def test_replicas_sit_on_buffered_nets(tmp_path):
    ports, body = cell_of(tmp_path, ota_netlist(tmp_path))
    text, _ = loop_gain.break_loop(ports, body, "n6")
    buffers = sorted(line.split()[0] for line in text.splitlines() if line.startswith("E_"))
    # hand: drains tail_n, fold_n1, fold_n2; sources and bulks VSS
    assert buffers == ["E_load_fold_n1", "E_load_fold_n2", "E_load_tail_n", "E_load_vss"]
    assert "XLOAD_XM4_0 load_fold_n1 n6 load_vss load_vss" in text


def test_a_netlist_without_gates_on_the_node_fails(tmp_path):
    netlist = ota_netlist(tmp_path).replace(" n6 VSS VSS ", " bias_n VSS VSS ")
    ports, body = cell_of(tmp_path, netlist)
    with pytest.raises(loop_gain.LoopError, match="no MOS gate on n6"):
        loop_gain.break_loop(ports, body, "n6")


def test_a_netlist_holding_the_new_net_names_fails(tmp_path):
    netlist = ota_netlist(tmp_path).replace("fold_n2", "load_fold_n2")
    ports, body = cell_of(tmp_path, netlist)
    with pytest.raises(loop_gain.LoopError, match="already exists"):
        loop_gain.break_loop(ports, body, "n6")


# ------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------
@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no subcircuit ota"),
    (".subckt ota VDD VSS INP INN OUT\nXM4_0 a n6 VSS VSS nfet W=1 L=1\n", "no .ends"),
    ("+ W=1\n", "continuation"),
    (".subckt ota VDD VSS INP INN OUT\n.ends\n.subckt ota VDD VSS INP INN OUT\n.ends\n",
     "defined twice"),
])
def test_garbled_netlists_fail(tmp_path, text, message):
    with pytest.raises(loop_gain.LoopError, match=message):
        cell_of(tmp_path, text)


@pytest.mark.parametrize("text, message", [
    (".subckt ota VDD VSS INP INN OUT\nXM4_0 a n6 VSS nfet W=1 L=1\n.ends\n", "does not parse"),
    (".subckt ota VDD VSS OUT\nXM4_0 a n6 VSS VSS nfet W=1 L=1\n.ends\n", "3 ports"),
])
def test_garbled_cells_fail_the_break(tmp_path, text, message):
    ports, body = cell_of(tmp_path, text)
    with pytest.raises(loop_gain.LoopError, match=message):
        loop_gain.break_loop(ports, body, "n6")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(loop_gain.LoopError, match="no netlist"):
        loop_gain.read_cell(tmp_path / "absent.spice")


@pytest.mark.parametrize("text, message", [
    ("frequency real imag\n", "fewer than two"),
    ("frequency real imag\n1 2 0\n10 nan 0\n", "not finite"),
    ("frequency real imag\n1 2 0\n10 0 0\n", "zero"),
    ("frequency real imag\n1 2 0\n10 two 0\n", "does not parse"),
])
def test_garbled_sweeps_fail(text, message):
    with pytest.raises(loop_gain.LoopError, match=message):
        loop_gain.read_table(text)


def test_a_sweep_ending_above_unity_fails():
    points = [(1.0, complex(10, 0)), (1e9, complex(2, 0))]
    with pytest.raises(loop_gain.LoopError, match="ends above unity"):
        loop_gain.figures(points)


def test_a_loop_below_unity_reports_no_crossing():
    result = loop_gain.figures([(1.0, complex(0.5, 0)), (1e9, complex(0.01, -0.01))])
    assert result["crossings"] == 0
    assert "pm_deg" not in result and "crossing_khz" not in result


def test_one_pole_loop_crosses_once_with_its_margin():
    # T = 10 / (1 + j f / 1 kHz): crossing near 9.95 kHz, margin 95.7 deg
    points = [(frequency, 10 / complex(1, frequency / 1e3))
              for frequency in (10 ** (exponent / 20) for exponent in range(0, 181))]
    result = loop_gain.figures(points)
    assert result["crossings"] == 1
    assert result["gain_db"] == pytest.approx(20, abs=0.01)
    assert result["crossing_khz"] == pytest.approx(1e-3 * math.sqrt(99) * 1e3, rel=0.01)
    assert result["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(99))), abs=0.5)


def test_a_failed_simulation_exits_non_zero(tmp_path):
    netlist = ota_netlist(tmp_path).replace(f"{NFET} W=8.0 L=12.0", f"{NFET} W=8.0 L=nokit")
    assert "L=nokit" in netlist
    result = run_bench(tmp_path, netlist)
    assert result["code"] == 2
    assert "loop_gain: ERROR" in result["err"]
    assert "loop_n6_gain_db" not in result


def test_missing_environment_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert loop_gain.main() == 2
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


# ------------------------------------------------------------------
# Gain against a hand estimate, tt 27 C
# ------------------------------------------------------------------
# Break the gates on n6 and drive them with vg. The cascodes M6 and
# M8 pass the changes of their source currents, and the pairs split a
# tail change evenly, as the follower keeps INP and INN together.
# Small-signal currents, each in its device's direction of conduction:
#   M4       d4   =  gm4 vg
#   M1       d1   =  gm3 vg / 2          half of the NMOS tail
#   M10      d10  = -gm10 v10
#   M1a      d1a  = -gm3a v10 / 2        half of the PMOS tail
# RB carries from n10 to n6 the current of M6, d4 - d1a, which is also
# that of M8, d10 - d1:
#   gm4 vg + gm3a v10 / 2 = -gm10 v10 - gm3 vg / 2
#   v10 = -vg (gm4 + gm3 / 2) / (gm10 + gm3a / 2)
#   v6  = v10 - RB (gm4 vg + gm3a v10 / 2)
#   T   = -v6 / vg
# Each gm sums the device's fingers. RB is the string's DC drop over
# its current. Output resistances and the taps' pull on the cascode
# gates are left out.
GM_ROLES = {"gm4": ("XM4", NFET), "gm3": ("XM3", NFET),
            "gm10": ("XM10", PFET), "gm3a": ("XM3a", PFET)}


def probe(role: str, model: str, parameter: str) -> str:
    return f"@m.xdut.{role.lower()}_0.m{model}[{parameter}]"


def operating_point(tmp_path: Path, netlist: str) -> dict:
    header, cells = write_header(tmp_path), write(tmp_path, netlist)
    probes = [probe(role, model, "gm") for role, model in GM_ROLES.values()]
    probes += [probe("XM6", NFET, "id"), "v(xdut.n6)", "v(xdut.n10)"]
    deck = write(tmp_path, "\n".join([
        "* op for the hand estimate", f".include {header}", f".include {cells}",
        "Vdd vdd 0 {vdd}", "Vcm inp 0 {vdd/2}", "Xdut vdd 0 inp out out ota",
        "Cl out 0 {cload}", ".control", "op"] + [f"print {name}" for name in probes] +
        [".endc", ".end"]) + "\n", "op.sp")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300, stdin=subprocess.DEVNULL,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    printed = dict(re.findall(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE))
    missing = [name for name in probes if name.lower() not in printed]
    assert not missing, f"op printed no {missing}"
    return {name: float(printed[name.lower()]) for name in probes}


def fingers(netlist: str, role: str) -> int:
    return len(re.findall(rf"^{role}_\d+ ", netlist, re.MULTILINE))


def test_low_frequency_gain_matches_the_hand_estimate(tmp_path):
    netlist = ota_netlist(tmp_path)
    point = operating_point(tmp_path, netlist)
    gm = {key: fingers(netlist, role) * point[probe(role, model, "gm")]
          for key, (role, model) in GM_ROLES.items()}
    string_current = fingers(netlist, "XM6") * point[probe("XM6", NFET, "id")]
    string_resistance = (point["v(xdut.n10)"] - point["v(xdut.n6)"]) / string_current
    v10 = -(gm["gm4"] + gm["gm3"] / 2) / (gm["gm10"] + gm["gm3a"] / 2)
    v6 = v10 - string_resistance * (gm["gm4"] + gm["gm3a"] * v10 / 2)
    estimate_db = 20 * math.log10(-v6)

    result = run_bench(tmp_path, netlist)
    assert result["code"] == 0, result["err"]
    assert "* n6: 32 gates moved" in result["out"]
    # 3 dB either way; a factor of 2 is 6 dB
    assert result["loop_n6_gain_db"] == pytest.approx(estimate_db, abs=3)
    assert abs(result["loop_n6_phase_deg"]) < 1
