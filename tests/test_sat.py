# ------------------------------------------------------------------
# test_sat.py: saturation bench on the OTA and planted cases
# ------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import pytest


from ota_runner import ROOT, kit, ota_netlist, run_command

sys.path.insert(0, str(ROOT / "benches"))
import sat  # noqa: E402


# ------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------
def run_bench(folder: Path, netlist: str) -> dict:
    """sat.py as signoff runs it, at tt, 27 C."""
    return run_command("sat.py", folder, netlist)


def regate(netlist: str, role: str, gate: str) -> str:
    """Every finger of ROLE with its gate on another net."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith(f"X{role}_"):
            fields = line.split()
            fields[2] = gate
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# On the OTA
# ------------------------------------------------------------------
def test_healthy_ota_has_every_device_saturated_and_skips_its_dummies(tmp_path):
    result = run_bench(tmp_path, ota_netlist(tmp_path))
    assert result["code"] == 0, result["err"]
    assert result["unsaturated"] == 0
    # hand: 4 + 4 pair dummies, 8 + 8 mirror dummies (row ends and the
    # centre unit of each row) and 2 + 2 cascode row ends
    assert result["dummies"] == 28
    assert result["worst_margin_mv"] > 0


def test_cut_off_tail_fails_the_tail_and_the_pair_it_feeds(tmp_path):
    # M3 gate on VSS: the NMOS tail and M1, M2 carry no current
    netlist = regate(ota_netlist(tmp_path), "M3", "VSS")
    result = run_bench(tmp_path, netlist)
    assert result["code"] == 0, result["err"]
    cut = re.findall(r"^\* (\S+) cut off", result["out"], re.MULTILINE)
    fingers = [name for name in cut if re.match(r"xm(3|1|2)_\d+$", name)]
    # hand: 8 M3 fingers and 8 + 8 input fingers
    assert len(fingers) == 24
    assert result["unsaturated"] >= 24


def test_a_shorted_active_device_counts_as_a_dummy(tmp_path):
    netlist = ota_netlist(tmp_path).replace("XM6_0 n6 bias_n fold_n1 VSS",
                                            "XM6_0 fold_n1 bias_n fold_n1 VSS")
    assert "XM6_0 fold_n1 bias_n fold_n1 VSS" in netlist
    devices = sat.read_devices(_write(tmp_path, netlist))
    assert sat.split_dummies(devices)[1] == 29


def _write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "case.spice"
    path.write_text(text)
    return path


# ------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------
IDD = 4e-6


@pytest.mark.parametrize("excess, state", [(1e-4, "saturated"), (-1e-4, "triode")])
def test_margin_just_inside_and_just_past(excess, state):
    vdsat = 0.08
    values = {"xm1_0": (vdsat + sat.MARGIN_V + excess, vdsat, 1e-6)}
    assert sat.judge(values, IDD)[0].state == state


@pytest.mark.parametrize("fraction, state", [(0.011, "saturated"), (0.009, "cut off")])
def test_cut_off_is_judged_by_current_alone(fraction, state):
    # far into saturation, so only the current decides
    values = {"xm3_0": (0.5, 0.05, fraction * IDD)}
    assert sat.judge(values, IDD)[0].state == state


def test_weak_inversion_device_carrying_its_current_is_saturated():
    # R13: VSG well below |VTH| never enters the rule
    values = {"xm1a_0": (-0.6, -0.06, -0.5e-6)}
    assert sat.judge(values, IDD)[0].state == "saturated"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_margin_is_the_least_in_either_order(order):
    margins = {"a": 0.030, "b": 0.010}
    values = {name: (0.1 + margins[name] + sat.MARGIN_V, 0.1, 1e-6) for name in order}
    verdicts = sat.judge(values, IDD)
    assert sat.worst(verdicts).name == "b"
    assert sat.report(verdicts, 0).endswith(f"worst_margin_mv = {10:.3f}\n")


@pytest.mark.parametrize("order", [("cut", "tight"), ("tight", "cut")])
def test_a_cut_off_device_is_worse_than_any_tight_one(order):
    values = {"cut": (0.6, 0.05, 1e-12), "tight": (0.1 + sat.MARGIN_V + 0.001, 0.1, 1e-6)}
    verdicts = sat.judge({name: values[name] for name in order}, IDD)
    assert sat.worst(verdicts).name == "cut"


def test_report_counts_failing_devices():
    values = {"ok": (0.5, 0.1, 1e-6), "low": (0.11, 0.1, 1e-6), "off": (0.5, 0.1, 0.0)}
    text = sat.report(sat.judge(values, IDD), 3)
    assert "unsaturated = 2\n" in text and "dummies = 3\n" in text


def test_no_supply_current_fails():
    with pytest.raises(sat.SatError, match="not positive"):
        sat.judge({"xm1_0": (0.5, 0.1, 1e-6)}, 0.0)


# ------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------
@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no subcircuit ota"),
    (".subckt ota VDD VSS INP INN OUT\nXM1_0 a b VSS sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n",
     "does not parse"),
    (".subckt ota VDD VSS INP INN OUT\nX1 a b c d my_block\n.ends\n", "neither a MOS"),
    (".subckt ota VDD VSS INP INN OUT\nXM1_0 a b a VSS sky130_fd_pr__nfet_01v8 W=1 L=1\n",
     "no .ends"),
    (".subckt ota VDD VSS INP INN OUT\n.ends\n", "holds no MOS"),
    ("+ W=1\n", "continuation"),
])
def test_garbled_netlists_fail(tmp_path, text, message):
    with pytest.raises(sat.SatError, match=message):
        sat.read_devices(_write(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(sat.SatError, match="no netlist"):
        sat.read_devices(tmp_path / "absent.spice")


def test_continued_device_lines_are_joined(tmp_path):
    text = (".subckt ota VDD VSS INP INN OUT\nXM1_0 a b c VSS\n+ sky130_fd_pr__nfet_01v8 W=1 L=1\n"
            ".ends\n")
    devices = sat.read_devices(_write(tmp_path, text))
    assert devices[0].nets == ("a", "b", "c", "vss")


def test_missing_printed_value_fails():
    device = sat.Device("xm1_0", "sky130_fd_pr__nfet_01v8", ("a", "b", "c", "d"))
    with pytest.raises(sat.SatError, match="printed no"):
        sat.read_values("idd = 1e-6\n", [device])


# ------------------------------------------------------------------
# Printed values that are not numbers
# ------------------------------------------------------------------
# The review's case: ngspice printed nan for the VDS of the twelve M10
# fingers, and the bench counted them saturated.
M10 = [sat.Device(f"xm10_{index}", "sky130_fd_pr__pfet_01v8_lvt", ("d", "g", "s", "vdd"))
       for index in range(12)]
M10_NETLIST = (".subckt ota VDD VSS INP INN OUT\n"
               + "".join(f"XM10_{index} d g s VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1\n"
                         for index in range(12))
               + ".ends\n")


def written_output(devices, vds="-0.5", idd="4e-06"):
    """ngspice's print lines of the sat deck, one value a line."""
    lines = [f"idd = {idd}"]
    for device in devices:
        lines += [f"{sat.probe(device, 'vds')} = {vds}",
                  f"{sat.probe(device, 'vdsat')} = -0.1",
                  f"{sat.probe(device, 'id')} = -1e-06"]
    return "\n".join(lines) + "\n"


def test_written_output_of_twelve_fingers_reads():
    idd, values = sat.read_values(written_output(M10), M10)
    assert idd == 4e-6
    assert values["xm10_11"] == (-0.5, -0.1, -1e-6)


@pytest.mark.parametrize("vds", ["nan", "-nan", "NaN", "inf", "-inf"])
def test_a_value_that_is_not_finite_fails(vds):
    with pytest.raises(sat.SatError, match="not a finite number"):
        sat.read_values(written_output(M10, vds=vds), M10)


def test_a_supply_current_that_is_not_finite_fails():
    with pytest.raises(sat.SatError, match="not a finite number"):
        sat.read_values(written_output(M10, idd="inf"), M10)


@pytest.mark.parametrize("vds", ["-0.5.1", "abc", "-0.5V"])
def test_a_garbled_value_fails(vds):
    with pytest.raises(sat.SatError, match="is not a number"):
        sat.read_values(written_output(M10, vds=vds), M10)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("[vds] = -0.5\n", "[vds] =\n", 1),
    lambda text: text.replace("[vds] = -0.5\n", "[vds] =\n-0.5\n", 1),
    lambda text: text.replace("[vds] = -0.5\n", "[vds] = -0.5 -0.4\n", 1),
])
def test_a_missing_or_split_field_fails(damage):
    with pytest.raises(sat.SatError, match="printed no"):
        sat.read_values(damage(written_output(M10)), M10)


def test_a_value_printed_twice_fails():
    text = written_output(M10)
    with pytest.raises(sat.SatError, match="twice"):
        sat.read_values(text + text.splitlines()[1] + "\n", M10)


def test_nan_from_the_simulator_exits_non_zero_with_one_line(tmp_path, monkeypatch, capsys):
    netlist = _write(tmp_path, M10_NETLIST)
    output = written_output(M10, vds="nan")

    def simulator(command, **options):
        return subprocess.CompletedProcess(command, 0, stdout=output, stderr="")

    monkeypatch.setattr(sat.subprocess, "run", simulator)
    for name, value in (("SIGNOFF_NETLIST", netlist), ("SIGNOFF_HEADER", tmp_path / "h.spice"),
                        ("SIGNOFF_DIR", tmp_path)):
        monkeypatch.setenv(name, str(value))
    assert sat.main() == 2
    captured = capsys.readouterr()
    assert "unsaturated" not in captured.out
    assert captured.err.count("\n") == 1
    assert captured.err.startswith("sat: ERROR value nan of @m.xdut.xm10_0.")


def test_a_failed_simulation_exits_non_zero(tmp_path):
    netlist = ota_netlist(tmp_path).replace("sky130_fd_pr__nfet_01v8 W=5.0 L=10.0",
                                            "sky130_fd_pr__nfet_01v8 W=5.0 L=nokit")
    result = run_bench(tmp_path, netlist)
    assert result["code"] == 2
    assert "sat: ERROR" in result["err"]
    assert "unsaturated" not in result


def test_missing_environment_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert sat.main() == 2
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


# ------------------------------------------------------------------
# Tail headroom
# ------------------------------------------------------------------
def test_tail_margins_agree_with_the_node_voltages(tmp_path):
    # second reading: VDD - V(tail_p) - |VDSAT3a| - margin from a deck
    # that prints the node and one M3a finger, not the device's VDS
    bench = tmp_path / "bench"
    bench.mkdir()
    result = run_bench(bench, ota_netlist(tmp_path))
    assert result["code"] == 0, result["err"]
    deck = tmp_path / "nodes.sp"
    deck.write_text(
        "* tail nodes\n"
        f".lib {kit() / 'sky130.lib.spice'} tt\n.temp 27\n"
        f".include {bench / 'cells.spice'}\n"
        "Vdd vdd 0 1.8\nVcm inp 0 0.9\nXdut vdd 0 inp out out ota\n"
        ".control\nop\n"
        "print v(xdut.tail_p) v(xdut.tail_n)\n"
        "print @m.xdut.xm3a_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]\n"
        "print @m.xdut.xm3_0.msky130_fd_pr__nfet_01v8[vdsat]\n"
        ".endc\n.end\n")
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300).stdout
    values = [float(value) for _, value in re.findall(r"^(\S+) = (\S+)$", output, re.MULTILINE)]
    tail_p, tail_n, vdsat_p, vdsat_n = values
    hand_p = 1e3 * (1.8 - tail_p - abs(vdsat_p) - sat.MARGIN_V)
    hand_n = 1e3 * (tail_n - abs(vdsat_n) - sat.MARGIN_V)
    assert result["tail_p_margin_mv"] == pytest.approx(hand_p, abs=0.5)
    assert result["tail_n_margin_mv"] == pytest.approx(hand_n, abs=0.5)


@pytest.mark.parametrize("kind, damage, message", [
    ("pfet", lambda devices: [device for device in devices if device.name != "t"], "no pfet tail"),
    ("pfet", lambda devices: devices + [sat.Device("x", "pfet", ("o", "inn", "other", "vdd"))],
     "0 nets common"),
    ("pfet", lambda devices: devices[:1] + devices[2:], "2 nets common"),
    ("nfet", lambda devices: devices, "0 nets common"),
])
def test_tail_without_a_single_source_fails(kind, damage, message):
    devices = [sat.Device("a", "pfet", ("d", "inp", "s", "s")),
               sat.Device("b", "pfet", ("e", "inn", "s", "s")),
               sat.Device("t", "pfet", ("s", "g", "vdd", "vdd"))]
    assert sat.tail_devices(devices, "pfet") == ["t"]
    with pytest.raises(sat.SatError, match=message):
        sat.tail_devices(damage(devices), kind)


@pytest.mark.parametrize("flip_pair, flip_tail", [(False, True), (True, False), (True, True)])
def test_tail_is_found_with_diffusions_in_either_order(flip_pair, flip_tail):
    # extraction may write a finger's source first
    def device(name, drain, gate, source, flip):
        return sat.Device(name, "nfet", (source, gate, drain, "vss") if flip
                          else (drain, gate, source, "vss"))
    devices = [device("a", "d", "inp", "s", flip_pair), device("b", "e", "inn", "s", not flip_pair),
               device("t", "s", "g", "vss", flip_tail), device("m", "d", "g", "vss", False)]
    assert sat.tail_devices(devices, "nfet") == ["t"]


def test_fingers_in_either_order_form_one_device():
    forward = sat.Device("xm1_0", "nfet", ("d", "inp", "s", "vss"))
    backward = sat.Device("xm1_1", "nfet", ("s", "inp", "d", "vss"))
    groups = sat.parallel_groups([forward, backward])
    assert groups["xm1_0"] == groups["xm1_1"]


# ------------------------------------------------------------------
# Parallel fingers
# ------------------------------------------------------------------
FINGERS = [sat.Device(f"xm1_{index}", "nfet", ("d", "inp", "s", "vss")) for index in range(8)]


@pytest.mark.parametrize("each, state", [(0.0091, "saturated"), (0.0101 / 8, "saturated"),
                                         (0.0099 / 8, "cut off")])
def test_cut_off_reads_the_current_of_all_parallel_fingers(each, state):
    # hand: eight fingers at EACH of the supply current; 0.91 % a
    # finger is the M3 fault's input pair, 7.3 % as a device
    values = {device.name: (0.5, 0.05, each * IDD) for device in FINGERS}
    verdicts = sat.judge(values, IDD, groups=sat.parallel_groups(FINGERS))
    assert {verdict.state for verdict in verdicts} == {state}


def test_fingers_on_other_drains_are_other_devices():
    devices = [FINGERS[0], sat.Device("xm2_0", "nfet", ("e", "inn", "s", "vss"))]
    values = {"xm1_0": (0.5, 0.05, 0.02 * IDD), "xm2_0": (0.5, 0.05, 0.005 * IDD)}
    states = {verdict.name: verdict.state
              for verdict in sat.judge(values, IDD, groups=sat.parallel_groups(devices))}
    assert states == {"xm1_0": "saturated", "xm2_0": "cut off"}
