# ------------------------------------------------------------------
# test_sat.py: saturation bench on the OTA and planted cases
# ------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest


from ota_runner import ROOT, kit, ota_netlist, run_command, write_header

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
        # the bench reads the simulator's bytes
        return subprocess.CompletedProcess(command, 0, stdout=output.encode(), stderr=b"")

    monkeypatch.setattr(sat.subprocess, "run", simulator)
    for name, value in (("SIGNOFF_NETLIST", netlist), ("SIGNOFF_HEADER", tmp_path / "h.spice"),
                        ("SIGNOFF_DIR", tmp_path)):
        monkeypatch.setenv(name, str(value))
    assert sat.main([]) == 2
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
    assert sat.main([]) == 2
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


# ------------------------------------------------------------------
# Series stacks
# ------------------------------------------------------------------
# A stack's finger at the source end runs in triode while the stack is
# saturated, so a stack is judged by its finger at the drain end, the
# one of the greatest |VDS| - |VDSAT|.
STACK_HEAD = ".subckt ota VDD VSS INP INN OUT\n"
STACK_LINES = ["XM4_0a fold_n1 n6 stack1 VSS sky130_fd_pr__nfet_01v8 W=8 L=20",
               "XM4_0b stack1 n6 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=20"]


def stack_units(tmp_path, lines, extra=""):
    path = _write(tmp_path, STACK_HEAD + "\n".join(lines) + "\n" + extra + ".ends\n")
    return sat.stacks(*sat.read_cell(path))


def stack_values(drain_end, source_end, current=1e-6):
    """(vds, vdsat, id) of the two fingers, each EXCESS past VDSAT + margin."""
    vdsat = 0.06
    return {"xm4_0a": (vdsat + sat.MARGIN_V + drain_end, vdsat, current),
            "xm4_0b": (vdsat + sat.MARGIN_V + source_end, vdsat, current)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["drain_end_first", "source_end_first"])
def test_a_stack_saturated_at_its_drain_end_passes(tmp_path, order):
    units = stack_units(tmp_path, [STACK_LINES[index] for index in order])
    assert len(units) == 1 and {finger.name for finger in units[0].series} == {"xm4_0a", "xm4_0b"}
    assert set(sat.diffusions(units[0])) == {"fold_n1", "vss"}
    # hand: the source-end finger at 18 mV of VDS, deep in triode
    values = sat.stack_values(stack_values(0.3, 0.018 - 0.06 - sat.MARGIN_V), units)
    verdicts = sat.judge(values, IDD, groups=sat.parallel_groups(units))
    assert [verdict.state for verdict in verdicts] == ["saturated"]
    assert verdicts[0].margin_v == pytest.approx(0.3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["drain_end_first", "source_end_first"])
def test_a_stack_whose_best_finger_is_1_mv_short_fails(tmp_path, order):
    units = stack_units(tmp_path, [STACK_LINES[index] for index in order])
    values = sat.stack_values(stack_values(-0.001, -0.05), units)
    verdicts = sat.judge(values, IDD, groups=sat.parallel_groups(units))
    assert [verdict.state for verdict in verdicts] == ["triode"]
    assert verdicts[0].margin_v == pytest.approx(-0.001)


@pytest.mark.parametrize("first", ["xm4_0a", "xm4_0b"])
def test_the_greatest_finger_is_picked_in_either_order(tmp_path, first):
    units = stack_units(tmp_path, STACK_LINES)
    margins = {"xm4_0a": 0.040, "xm4_0b": 0.010} if first == "xm4_0a" else \
              {"xm4_0a": 0.010, "xm4_0b": 0.040}
    values = sat.stack_values(stack_values(margins["xm4_0a"], margins["xm4_0b"]), units)
    verdict = sat.judge(values, IDD, groups=sat.parallel_groups(units))[0]
    assert verdict.margin_v == pytest.approx(0.040)


@pytest.mark.parametrize("fraction, state", [(0.011, "saturated"), (0.009, "cut off")])
def test_cut_off_reads_the_current_of_the_stack(tmp_path, fraction, state):
    units = stack_units(tmp_path, STACK_LINES)
    values = sat.stack_values(stack_values(0.3, -0.05, current=fraction * IDD), units)
    assert sat.judge(values, IDD, groups=sat.parallel_groups(units))[0].state == state


def test_a_stack_of_three_is_one_device(tmp_path):
    lines = ["XM4_0a fold_n1 n6 stack1 VSS sky130_fd_pr__nfet_01v8 W=8 L=10",
             "XM4_0c VSS n6 stack2 VSS sky130_fd_pr__nfet_01v8 W=8 L=10",
             "XM4_0b stack2 n6 stack1 VSS sky130_fd_pr__nfet_01v8 W=8 L=10"]
    units = stack_units(tmp_path, lines)
    assert len(units) == 1 and len(units[0].series) == 3
    assert set(sat.diffusions(units[0])) == {"fold_n1", "vss"}


@pytest.mark.parametrize("extra", [
    "R9 stack1 VSS 1\n",
    "XG VSS stack1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1\n",
    "XR stack1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.5\n",
    "XT stack1 n6 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=20\n",
], ids=["r_card", "gate", "resistor", "third_finger"])
def test_fingers_whose_middle_net_touches_more_are_judged_alone(tmp_path, extra):
    units = stack_units(tmp_path, STACK_LINES, extra)
    assert not any(unit.series for unit in units)


def test_a_parasitic_capacitor_leaves_the_stack(tmp_path):
    units = stack_units(tmp_path, STACK_LINES, "C9 stack1 VSS 1e-15\n")
    assert [len(unit.series) for unit in units] == [2]


def test_fingers_on_two_gates_are_judged_alone(tmp_path):
    lines = [STACK_LINES[0], STACK_LINES[1].replace(" n6 ", " bias_n ")]
    assert not any(unit.series for unit in stack_units(tmp_path, lines))


def split_node_6(text: str, lengths=(6.0, 6.0)) -> str:
    """Every finger on gate n6 as two series fingers, its L shared."""
    lines, number = [], 0
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("X") and len(fields) > 2 and fields[2] == "n6":
            number += 1
            name, drain, gate, source, bulk, model, *rest = fields
            rest = [field for field in rest if not field.startswith("L=")]
            middle = f"stack{number}"
            lines.append(" ".join([f"{name}a", drain, gate, middle, bulk, model, *rest,
                                   f"L={lengths[0]}"]))
            lines.append(" ".join([f"{name}b", source, gate, middle, bulk, model, *rest,
                                   f"L={lengths[1]}"]))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def test_the_ota_with_split_node_6_fingers_has_every_device_saturated(tmp_path):
    # hand: two halves of L = 6 draw the mirror's L = 12 of the design
    netlist = split_node_6(ota_netlist(tmp_path))
    assert "XM4_0a fold_n1 n6 stack" in netlist and "XM4_0b VSS n6 stack" in netlist
    result = run_bench(tmp_path, netlist)
    assert result["code"] == 0, result["err"]
    assert result["unsaturated"] == 0
    assert result["dummies"] == 28
    assert result["tail_n_margin_mv"] > 0


# ------------------------------------------------------------------
# Cell of a second design point
# ------------------------------------------------------------------
def run_cell(folder: Path, netlist: str, arguments: list) -> dict:
    header = write_header(folder)
    cells = folder / "cells.spice"
    cells.write_text(netlist)
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "sat.py")] + arguments, cwd=ROOT,
        capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL,
        env=dict(os.environ, SIGNOFF_NETLIST=str(cells), SIGNOFF_HEADER=str(header),
                 SIGNOFF_DIR=str(folder)))
    return dict(code=result.returncode, out=result.stdout, err=result.stderr)


def test_a_cell_of_another_name_is_judged_with_its_option(tmp_path):
    netlist = ota_netlist(tmp_path).replace(".subckt ota ", ".subckt ota_second ")
    netlist = netlist.replace(".ends ota", ".ends ota_second")
    result = run_cell(tmp_path, netlist, ["--cell", "ota_second"])
    assert result["code"] == 0, result["err"]
    assert "unsaturated = 0\n" in result["out"]
    result = run_cell(tmp_path, netlist, [])
    assert result["code"] == 2 and "has no subcircuit ota" in result["err"]
    assert "unsaturated" not in result["out"]


def test_the_deck_instances_the_named_cell(tmp_path):
    device = sat.Device("xm1_0", "sky130_fd_pr__nfet_01v8", ("a", "b", "c", "d"))
    deck = sat.write_deck("h.spice", "n.spice", [device], tmp_path, "ota_second")
    assert re.search(r"^Xdut\s.*\sota_second$", deck.read_text(), re.MULTILINE)


# ------------------------------------------------------------------
# ASCII numbers and bytes that are not UTF-8
# ------------------------------------------------------------------
@pytest.mark.parametrize("vds", ["-\u0660.5", "-\u0665\u0660.000", "-5_0", "-1_0e-02"])
def test_a_printed_value_of_no_ascii_number_fails(vds):
    with pytest.raises(sat.SatError, match="is not a number"):
        sat.read_values(written_output(M10, vds=vds), M10)


def test_a_supply_current_of_no_ascii_number_fails():
    with pytest.raises(sat.SatError, match="is not a number"):
        sat.read_values(written_output(M10, idd="\u0664e-06"), M10)


def signoff_environment(monkeypatch, netlist, tmp_path):
    for name, value in (("SIGNOFF_NETLIST", netlist), ("SIGNOFF_HEADER", tmp_path / "h.spice"),
                        ("SIGNOFF_DIR", tmp_path)):
        monkeypatch.setenv(name, str(value))


def one_line_error(capsys):
    captured = capsys.readouterr()
    assert "unsaturated" not in captured.out
    assert captured.err.startswith("sat: ERROR ") and captured.err.count("\n") == 1
    assert "Traceback" not in captured.err
    return captured.err


@pytest.mark.parametrize("old, new", [
    (b"XM10_3 ", b"XM10_\xe93 "),
    (b"XM10_3 fold_p1 ", b"XM10_3 fold_\xe9p1 "),
    (b".ends ota", b"* r\xe9sistance\n.ends ota"),
], ids=["name", "net", "comment"])
def test_a_netlist_byte_that_is_not_utf_8_is_a_one_line_error(tmp_path, old, new):
    text = ota_netlist(tmp_path).encode()
    assert old in text
    header = write_header(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_bytes(text.replace(old, new))
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "sat.py")], cwd=ROOT, capture_output=True,
        text=True, timeout=600, stdin=subprocess.DEVNULL,
        env=dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header),
                 SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 2 and "unsaturated" not in result.stdout
    assert result.stderr.startswith("sat: ERROR ") and result.stderr.count("\n") == 1
    assert "not UTF-8" in result.stderr


def test_a_simulator_byte_that_is_not_utf_8_is_a_one_line_error(tmp_path, monkeypatch, capsys):
    netlist = _write(tmp_path, M10_NETLIST)
    output = written_output(M10).encode().replace(b"idd = ", b"\xff idd = ")
    running = subprocess.run

    def simulator(command, **options):
        # the real call, with the bench's own options, on a program that
        # prints the simulator's bytes
        program = f"import sys; sys.stdout.buffer.write({output!r})"
        return running([sys.executable, "-c", program], **options)

    monkeypatch.setattr(sat.subprocess, "run", simulator)
    signoff_environment(monkeypatch, netlist, tmp_path)
    assert sat.main([]) == 2
    assert "not UTF-8" in one_line_error(capsys)


# ------------------------------------------------------------------
# Lines as ngspice reads them
# ------------------------------------------------------------------
# Case of the review of 88c6bb1: a form feed or U+2028 after a comment
# keeps the rest of the line in the comment, as ngspice reads it.
@pytest.mark.parametrize("separator", ["\x0c", "\u2028"], ids=["form_feed", "line_separator"])
def test_a_finger_after_a_comment_on_its_line_is_no_device(tmp_path, separator):
    netlist = ota_netlist(tmp_path).replace("XM3_7 ", f"* spare{separator}XM3_7 ")
    names = [device.name for device in sat.read_devices(_write(tmp_path, netlist))]
    assert "xm3_6" in names and "xm3_7" not in names
