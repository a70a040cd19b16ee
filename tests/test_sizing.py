# ------------------------------------------------------------------
# test_sizing.py: self-biasing equations and drawn-size check
# ------------------------------------------------------------------
import json
import math
from pathlib import Path

import pytest

from eldgrain import sizing
from eldgrain.sizing import SizingError

CASE = Path(__file__).parent / "cases" / "sizing_ota_flat.spice"


# ------------------------------------------------------------------
# Equations against hand values
# ------------------------------------------------------------------
def test_equation_14_gives_one_half_at_two_thirds():
    # hand: [1 + min(1, 3/2 - 1/2)] (2/3) / (8/3) = 2 x 1/4
    assert sizing.slew_ratio_external(2 / 3) == pytest.approx(0.5, abs=1e-12)


def test_equation_15_gives_0_45_at_two_thirds_and_theta_one():
    # hand: 2.5 x 1 x ((1 + sqrt(2/3)) / (3 + sqrt(5/3)))^2 = 0.448016
    hand = 2.5 * ((1 + math.sqrt(2 / 3)) / (3 + math.sqrt(5 / 3))) ** 2
    assert hand == pytest.approx(0.448016, abs=1e-6)
    assert sizing.slew_ratio_self_biased(2 / 3, 1.0) == pytest.approx(hand, abs=1e-12)
    assert round(sizing.slew_ratio_self_biased(2 / 3, 1.0), 2) == 0.45


@pytest.mark.parametrize("theta", [0.5, 1.0, 4.0])
def test_equation_15_peaks_where_the_min_changes_sides(theta):
    # hand: 1/q = 1 + q gives q = (sqrt 5 - 1) / 2 = 0.618
    assert sizing.best_q(theta) == pytest.approx((math.sqrt(5) - 1) / 2, abs=1e-4)


def test_equation_14_is_flat_past_two_thirds():
    assert sizing.slew_ratio_external(0.9) == pytest.approx(0.5, abs=1e-12)
    assert sizing.slew_ratio_external(0.5) < 0.5


# ------------------------------------------------------------------
# Constraint (9)
# ------------------------------------------------------------------
def test_constraint_9_bound_is_two_at_two_thirds_and_one_at_one():
    assert sizing.constraint_9_bound(2 / 3) == pytest.approx(2.0)
    assert sizing.constraint_9_bound(1.0) == pytest.approx(1.0)


@pytest.mark.parametrize("beta6, inside", [(1.999, True), (2.001, False)])
def test_constraint_9_just_inside_and_just_past(beta6, inside):
    assert (sizing.constraint_9_margin(beta6, 1.0, 2 / 3) >= 0) is inside


@pytest.mark.parametrize("call", [
    lambda: sizing.slew_ratio_external(0),
    lambda: sizing.slew_ratio_external(2),
    lambda: sizing.slew_ratio_external("two thirds"),
    lambda: sizing.slew_ratio_external(float("nan")),
    lambda: sizing.slew_ratio_self_biased(2 / 3, 0),
    lambda: sizing.constraint_9_margin(-1, 1, 2 / 3),
    lambda: sizing.constraint_9_margin(1, None, 2 / 3),
])
def test_garbled_inputs_fail(call):
    with pytest.raises(SizingError):
        call()


# ------------------------------------------------------------------
# Drawn sizes from a flat netlist
# ------------------------------------------------------------------
def planted(tmp_path, drop=(), replace=()):
    lines = [line for line in CASE.read_text().splitlines()
             if not any(line.startswith(f"{name} ") for name in drop)]
    text = "\n".join(lines) + "\n"
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "ota.spice"
    path.write_text(text)
    return path


def verdicts(path):
    return {finding.name: finding for finding in sizing.check_drawn(path)}


def test_case_netlist_passes_with_its_hand_values():
    found = verdicts(CASE)
    assert all(finding.passed for finding in found.values())
    # hand: M3 4 x 8/4 = 8 against M4 6 x 8/4 = 12, M6 4 x 1.95 = 7.8 against M1 8 x 0.5 = 4
    assert found["q M3/M4"].value == pytest.approx(8 / 12)
    assert found["(9) M6/M1"].value == pytest.approx(7.8 / 4)


def test_one_m3_unit_less_gives_one_third(tmp_path):
    found = verdicts(planted(tmp_path, drop=("X20", "X21")))
    assert found["q M3/M4"].value == pytest.approx(1 / 3)
    assert not found["q M3/M4"].passed
    assert found["(9) M6/M1"].passed


def test_one_m4_unit_less_gives_one_and_tightens_9(tmp_path):
    found = verdicts(planted(tmp_path, drop=("X24", "X25")))
    assert found["q M3/M4"].value == pytest.approx(1.0)
    assert not found["q M3/M4"].passed
    assert not found["(9) M6/M1"].passed


def test_cascode_just_past_constraint_9_fails(tmp_path):
    found = verdicts(planted(tmp_path, replace=[("w=1.95 l=1", "w=2.05 l=1")]))
    assert found["(9) M6/M1"].value == pytest.approx(2.05)
    assert not found["(9) M6/M1"].passed
    assert found["(9) M8/M1a"].passed


def test_tail_longer_than_its_mirror_fails(tmp_path):
    lengths = [(f"{name} {nets} sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4",
                f"{name} {nets} sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=10 l=5")
               for name, nets in (("X20", "tail_n n6 vss vss"), ("X21", "tail_n n6 vss vss"),
                                  ("X22", "vss n6 tail_n vss"), ("X23", "vss n6 tail_n vss"))]
    found = verdicts(planted(tmp_path, replace=lengths))
    # W/L kept at 2, so q still reads 2/3 and only equation (6) is broken
    assert found["q M3/M4"].passed
    assert not found["L M3 = L M4"].passed


def test_fingers_of_two_lengths_in_one_role_fail(tmp_path):
    with pytest.raises(SizingError, match="fingers of lengths"):
        sizing.check_drawn(planted(tmp_path, replace=[
            ("X20 tail_n n6 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4",
             "X20 tail_n n6 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=5")]))


@pytest.mark.parametrize("damage, message", [
    (dict(drop=("X45", "X46", "X47", "X48")), "for M8"),
    (dict(replace=[("w=3 l=2", "w=three l=2")]), "not a number"),
    (dict(replace=[("ps=2 w=5 l=10", "ps=2 l=10")]), "no positive W and L"),
])
def test_garbled_netlists_fail(tmp_path, damage, message):
    with pytest.raises(SizingError, match=message):
        sizing.check_drawn(planted(tmp_path, **damage))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SizingError, match="no netlist"):
        sizing.check_drawn(tmp_path / "absent.spice")


def test_command_line_exit_codes(tmp_path, capsys):
    assert sizing.main(["check", str(CASE)]) == 0
    assert sizing.main(["check", str(planted(tmp_path, drop=("X20", "X21")))]) == 1
    assert "sizing: FAIL" in capsys.readouterr().out
    assert sizing.main(["check", str(tmp_path / "absent.spice")]) == 2


@pytest.mark.parametrize("scale, passed", [(1.009, True), (1.011, False)])
def test_drawn_q_just_inside_and_just_past_one_percent(tmp_path, scale, passed):
    # hand: M3 fingers widened by SCALE move q from 2/3 by the same factor
    width = f"w={8 * scale:.4f} l=4"
    lines = [(f"{name} {nets} sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4",
              f"{name} {nets} sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 {width}")
             for name, nets in (("X20", "tail_n n6 vss vss"), ("X21", "tail_n n6 vss vss"),
                                ("X22", "vss n6 tail_n vss"), ("X23", "vss n6 tail_n vss"))]
    found = verdicts(planted(tmp_path, replace=lines))
    assert found["q M3/M4"].value == pytest.approx(2 / 3 * scale, rel=1e-6)
    assert found["q M3/M4"].passed is passed
    assert found["q M3a/M10"].passed


# ------------------------------------------------------------------
# Multipliers and repeated names
# ------------------------------------------------------------------
# Cases of the review of release 0.1, each passed by the check of
# that release with drawn q = 0.6667.
M3_LINE = "X20 tail_n n6 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4"
M4_LINE = "X24 fold_n1 n6 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4"


@pytest.mark.parametrize("line, extra, q", [
    # hand: M3 reads 5 x 2 = 10 against 12
    (M3_LINE, "m=2", 10 / 12),
    # hand: M4 reads 8 x 2 = 16, M3 stays 8
    (M4_LINE, "m=3", 8 / 16),
    (M3_LINE, "mult=2", 10 / 12),
    (M3_LINE, "M=2 mult=2", 14 / 12),
])
def test_a_multiplied_finger_counts_its_multiplier(tmp_path, line, extra, q):
    found = verdicts(planted(tmp_path, replace=[(line, f"{line} {extra}")]))
    assert found["q M3/M4"].value == pytest.approx(q)
    assert not found["q M3/M4"].passed


def test_unit_multipliers_leave_the_case_passing(tmp_path):
    found = verdicts(planted(tmp_path, replace=[(M3_LINE, f"{M3_LINE} m=1 mult=1 nf=1")]))
    assert all(finding.passed for finding in found.values())


@pytest.mark.parametrize("extra, message", [
    ("nf=2", "nf=2"),
    ("m=two", "not a number"),
    ("m=0", "not a positive"),
    ("m=1.5", "not a whole"),
])
def test_fingers_or_garbled_multipliers_are_refused(tmp_path, extra, message):
    with pytest.raises(SizingError, match=message):
        sizing.check_drawn(planted(tmp_path, replace=[(M3_LINE, f"{M3_LINE} {extra}")]))


def test_a_netlist_written_twice_is_refused(tmp_path):
    path = tmp_path / "twice.spice"
    path.write_text(CASE.read_text() * 2)
    with pytest.raises(SizingError, match="named twice"):
        sizing.check_drawn(path)


def test_command_line_refuses_a_multiplied_device(tmp_path, capsys):
    assert sizing.main(["check", str(planted(tmp_path, replace=[(M3_LINE, f"{M3_LINE} m=2")]))]) == 1
    assert "sizing: FAIL" in capsys.readouterr().out


# ------------------------------------------------------------------
# Design point
# ------------------------------------------------------------------
def test_design_point_draws_two_thirds_in_whole_fingers():
    sizes = sizing.design_sizes()["devices"]
    # hand: 2/3 of 12 mirror fingers is 8 tail fingers on both sides
    assert sizes["M3"]["fingers"] == 8 and sizes["M4"]["fingers"] == 12
    assert sizes["M3a"]["fingers"] == 8 and sizes["M10"]["fingers"] == 12
    assert sizes["M3"]["length"] == sizes["M4"]["length"]
    assert sizes["M5"] == sizes["M4"] and sizes["M9"] == sizes["M8"]


@pytest.mark.parametrize("ratio, passes", [(1.99, True), (2.01, False)])
def test_design_point_just_inside_and_just_past_constraint_9(ratio, passes):
    # hand: beta1 = 8 x 5/10 = 4, so M6 of 4 fingers at L = 1 needs W = ratio
    devices = dict(sizing.DEVICES, M6=("nfet", ratio, 1.0, 4, "M7"))
    if passes:
        sizing.design_sizes(devices)
    else:
        with pytest.raises(SizingError, match="constraint \\(9\\)"):
            sizing.design_sizes(devices)


@pytest.mark.parametrize("change, message", [
    (dict(q=0.6), "no whole finger count"),
    (dict(devices=dict(sizing.DEVICES, M4=("jfet", 8.0, 12.0, 12, "M5"))), "unknown kind"),
    (dict(devices=dict(sizing.DEVICES, M4=("nfet", 8.0, 12.0, 0, "M5"))), "whole positive finger"),
    (dict(devices=dict(sizing.DEVICES, M4=("nfet", "eight", 12.0, 12, "M5"))), "not a number"),
    (dict(string=dict(sizing.STRING, tap_n=46)), "do not lie in order"),
    (dict(string=dict(sizing.STRING, tap_p=48)), "do not lie in order"),
])
def test_garbled_design_points_fail(change, message):
    with pytest.raises(SizingError, match=message):
        sizing.design_sizes(**change)


def test_write_command_writes_the_sizes(tmp_path, capsys):
    out = tmp_path / "size" / "ota.json"
    assert sizing.main(["write", str(out)]) == 0
    assert json.loads(out.read_text())["string"]["tap_p"] == sizing.STRING["tap_p"]
