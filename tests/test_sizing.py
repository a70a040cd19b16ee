# ------------------------------------------------------------------
# test_sizing.py: self-biasing equations and drawn-size check
# ------------------------------------------------------------------
import itertools
import json
import math
import os
import re
from pathlib import Path

import pytest

from eldgrain import sizing
from eldgrain.blocks import ota
from eldgrain.sizing import SizingError

from ota_runner import ota_netlist

CASES = Path(__file__).parent / "cases"
CASE  = CASES / "sizing_ota_flat.spice"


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
def planted(tmp_path, drop=(), replace=(), text=None):
    text = CASE.read_text() if text is None else text
    lines = [line for line in text.splitlines()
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
    # W/L kept at 2, so q still reads 2/3 and only the unit size is broken
    assert found["q M3/M4"].passed
    assert found["unit M3, M4"].value == 2
    assert not found["unit M3, M4"].passed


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


@pytest.mark.parametrize("length", [0.15, 20.2])
def test_a_design_point_at_the_edge_of_the_bins_is_drawn(length):
    devices = dict(sizing.DEVICES, M4=("nfet", 8.0, length, 12, "M5"))
    assert sizing.design_sizes(devices)["devices"]["M3"]["length"] == length


@pytest.mark.parametrize("change, message", [
    (dict(q=0.6), "no whole finger count"),
    (dict(devices=dict(sizing.DEVICES, M4=("jfet", 8.0, 12.0, 12, "M5"))), "unknown kind"),
    (dict(devices=dict(sizing.DEVICES, M4=("nfet", 8.0, 12.0, 0, "M5"))), "whole positive finger"),
    (dict(devices=dict(sizing.DEVICES, M4=("nfet", "eight", 12.0, 12, "M5"))), "not a number"),
    (dict(devices=dict(sizing.DEVICES, M4=("nfet", 8.0, 20.25, 12, "M5"))), "L=20.25 is above the largest bin"),
    (dict(devices=dict(sizing.DEVICES, M4=("nfet", 8.0, 30.0, 12, "M5"))), "draws no series stack"),
    (dict(devices=dict(sizing.DEVICES, M4=("nfet", 8.0, 0.145, 12, "M5"))), "L=0.145 is below the smallest bin"),
    (dict(devices=dict(sizing.DEVICES, M1a=("pfet", 14.0, 0.345, 8, "M2a"))), "L=0.345 is below the smallest bin"),
    (dict(devices=dict(sizing.DEVICES, M6=("nfet", 0.415, 1.0, 4, "M7"))), "W=0.415 is below the smallest bin"),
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


# ------------------------------------------------------------------
# Cases of the review of issue 15
# ------------------------------------------------------------------
# Each passed the check of e71ac9c. The netlist is the template's, as
# build/spice/ota.spice, with one line a finger named XM<role>_<n>.
PARTNER_PREFIXES = ("XM2_", "XM2a_", "XM5_", "XM7_", "XM9_", "XM11_")
M3_SEVEN         = [("XM3_7 ", None)]


def template(tmp_path, drop=(), edit=None, append=""):
    lines = [line for line in ota_netlist(tmp_path).splitlines()
             if not line.startswith(tuple(drop))]
    if edit:
        lines = [edit(line) for line in lines]
    path = tmp_path / "review.spice"
    path.write_text("\n".join(lines) + "\n" + append)
    return path


def m5_small(line):
    return line.replace("W=8.0 L=12.0", "W=1 L=0.5") if line.startswith("XM5_") else line


def m3_shorted(line):
    return line.replace(" n6 VSS VSS ", " n6 tail_n VSS ") if line.startswith("XM3_") else line


def m3_comment(line):
    return line + " $ m=2" if line.startswith("XM3_0 ") else line


M3_AFTER_ENDS = "XM3_7 tail_n n6 VSS VSS sky130_fd_pr__nfet_01v8 W=8.0 L=12.0\n"


@pytest.mark.parametrize("damage, code", [
    (dict(drop=PARTNER_PREFIXES), 2),
    (dict(edit=m5_small), 1),
    (dict(drop=("XM3_7 ",), append=M3_AFTER_ENDS), 1),
    (dict(drop=("XM3_7 ",), edit=m3_comment), 1),
    (dict(edit=m3_shorted), 2),
], ids=["partners_removed", "m5_resized", "m3_after_ends", "m3_comment_m2", "m3_shorted"])
def test_review_cases_fail(tmp_path, capsys, damage, code):
    path = template(tmp_path, **damage)
    assert sizing.main(["check", str(path)]) == code
    assert "sizing: PASS" not in capsys.readouterr().out


def test_the_template_netlist_passes(tmp_path, capsys):
    assert sizing.main(["check", str(template(tmp_path))]) == 0
    assert capsys.readouterr().out.endswith("sizing: PASS\n")


def test_review_case_fold_devices_removed_from_magic_netlist(tmp_path, capsys):
    # hand: 8 M2, 8 M2a, 6 M5, 6 M11, 4 M7 and 4 M9 fingers in the case
    lines = [line for line in CASE.read_text().splitlines()
             if not (line.startswith("X") and {"fold_n2", "fold_p2"} & set(line.split()[1:4]))]
    assert len(CASE.read_text().splitlines()) - len(lines) == 36
    path = tmp_path / "ota.spice"
    path.write_text("\n".join(lines) + "\n")
    assert sizing.main(["check", str(path)]) == 2
    assert "for M2" in capsys.readouterr().err


# ------------------------------------------------------------------
# Partners
# ------------------------------------------------------------------
def case_line(name):
    return next(line for line in CASE.read_text().splitlines() if line.startswith(f"{name} "))


@pytest.mark.parametrize("partner, names", [
    ("M2",  ("X8", "X9", "X49", "X50", "X51", "X52", "X53", "X54")),
    ("M2a", ("X18", "X19", "X55", "X56", "X57", "X58", "X59", "X60")),
    ("M5",  ("X30", "X61", "X62", "X63", "X64", "X65")),
    ("M11", ("X66", "X67", "X68", "X69", "X70", "X71")),
    ("M7",  ("X72", "X73", "X74", "X75")),
    ("M9",  ("X76", "X77", "X78", "X79")),
])
def test_a_missing_partner_fails(tmp_path, partner, names):
    with pytest.raises(SizingError, match=f"for {partner}$"):
        sizing.check_drawn(planted(tmp_path, drop=names))


@pytest.mark.parametrize("drop, add, count", [
    # hand: M5 has 6 fingers against 6 of M4
    (("X65",), (), 5),
    ((), ("X80 fold_n2 n6 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4",), 7),
])
def test_one_partner_finger_less_or_more_fails(tmp_path, drop, add, count):
    text = CASE.read_text().replace(".ends ota", "\n".join(add + (".ends ota",)))
    found = verdicts(planted(tmp_path, drop=drop, text=text))
    assert found["fingers M5 = M4"].value == count
    assert not found["fingers M5 = M4"].passed
    assert found["W, L M5 = M4"].passed and found["q M3/M4"].passed


@pytest.mark.parametrize("name, old, new, unlike", [
    # just past: one finger of M5 a thousandth of a micron off
    ("X61", "w=8 l=4", "w=8.001 l=4", 1),
    ("X61", "w=8 l=4", "w=8 l=3.999", 1),
    ("X61", "w=8 l=4", "w=8.0 l=4.0", 0),
    # the review's M5 of W = 1, L = 0.5, on every finger
    ("X30 X61 X62 X63 X64 X65", "w=8 l=4", "w=1 l=0.5", 6),
])
def test_a_partner_unlike_its_device_fails(tmp_path, name, old, new, unlike):
    lines = [case_line(each) for each in name.split()]
    found = verdicts(planted(tmp_path, replace=[(line, line.replace(old, new)) for line in lines]))
    assert found["W, L M5 = M4"].value == unlike
    assert found["W, L M5 = M4"].passed is (unlike == 0)
    assert found["fingers M5 = M4"].passed and found["q M3/M4"].passed


@pytest.mark.parametrize("wide", ["device", "partner"])
@pytest.mark.parametrize("place", ["first", "last"])
def test_one_wide_finger_counts_once_in_either_order(tmp_path, wide, place):
    # hand: one finger of 16 among 8s, on M4 or on M5, first or last
    name = {("device", "first"): "X24", ("device", "last"): "X29",
            ("partner", "first"): "X30", ("partner", "last"): "X65"}[wide, place]
    line = case_line(name)
    found = verdicts(planted(tmp_path, replace=[(line, line.replace("w=8 l=4", "w=16 l=4"))]))
    assert found["W, L M5 = M4"].value == 1
    assert not found["W, L M5 = M4"].passed


def test_partners_of_two_sizes_pair_by_size(tmp_path):
    # hand: M4 8, 8, 16 against M5 8, 16, 16 leaves one pair unlike
    replace = [(case_line(name), case_line(name).replace("w=8 l=4", "w=16 l=4"))
               for name in ("X24", "X30", "X61")]
    found = verdicts(planted(tmp_path, replace=replace))
    assert found["W, L M5 = M4"].value == 1


# ------------------------------------------------------------------
# Netlist as ngspice reads it
# ------------------------------------------------------------------
M3_LAST = "X23 vss n6 tail_n vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=4"


@pytest.mark.parametrize("comment", [" $ m=2", "\t$ m=2", " ;m=2", ";m=2", " // m=2", "//m=2"])
def test_an_in_line_comment_carries_no_multiplier(tmp_path, comment):
    # hand: three M3 fingers read 6/12; a counted m=2 would restore 8/12
    found = verdicts(planted(tmp_path, drop=("X20",), replace=[(M3_LAST, M3_LAST + comment)]))
    assert found["q M3/M4"].value == pytest.approx(0.5)
    assert not found["q M3/M4"].passed


def test_a_dollar_inside_a_word_is_no_comment(tmp_path):
    # ngspice cuts at $ only after a blank, tab or comma
    with pytest.raises(SizingError, match="not a number"):
        sizing.check_drawn(planted(tmp_path, replace=[(M3_LAST, M3_LAST + " m=2$x")]))


def test_a_line_after_ends_is_not_counted(tmp_path):
    text = CASE.read_text() + M3_LAST.replace("X23", "X99") + "\n"
    found = verdicts(planted(tmp_path, drop=("X20",), text=text))
    assert found["q M3/M4"].value == pytest.approx(0.5)
    assert not found["q M3/M4"].passed


def test_a_device_of_another_subcircuit_is_not_counted(tmp_path):
    text = (".subckt spare a b\n" + M3_LAST.replace("X23", "X99") + "\n.ends spare\n"
            + CASE.read_text())
    found = verdicts(planted(tmp_path, drop=("X20",), text=text))
    assert found["q M3/M4"].value == pytest.approx(0.5)


@pytest.mark.parametrize("between", ["* note", "# note", "$ note", "// note", "", "   * indented"])
def test_a_continuation_after_a_comment_continues_the_card(tmp_path, between):
    # hand: M3 of X23 at m = 2 reads 10/12
    head, tail = M3_LAST.split(" w=8")
    card = f"{head}\n{between}\n+ w=8{tail}\n  + m=2"
    found = verdicts(planted(tmp_path, replace=[(M3_LAST, card)]))
    assert found["q M3/M4"].value == pytest.approx(10 / 12)


@pytest.mark.parametrize("comment", [" ; note", " $ note", " // note"])
def test_a_continuation_after_an_in_line_comment_joins_the_card(tmp_path, comment):
    # hand: M3 of X23 at m = 2 reads 10/12
    found = verdicts(planted(tmp_path, replace=[(M3_LAST, f"{M3_LAST}{comment}\n+ m=2")]))
    assert found["q M3/M4"].value == pytest.approx(10 / 12)


def test_a_named_cell_is_read_and_others_refused(tmp_path):
    path = planted(tmp_path, replace=[(".subckt ota ", ".subckt ota_case "),
                                      (".ends ota", ".ends ota_case")])
    assert all(finding.passed for finding in sizing.check_drawn(path, cell="ota_case"))
    assert all(finding.passed for finding in sizing.check_drawn(path, cell="OTA_CASE"))
    with pytest.raises(SizingError, match="no subcircuit ota$"):
        sizing.check_drawn(path)


@pytest.mark.parametrize("text, message", [
    (lambda case: case.replace(".ends ota", ""), "has no .ends"),
    (lambda case: case + ".ends\n", ".ends without .subckt"),
    (lambda case: case + case.replace("X", "Y"), "named twice"),
    (lambda case: case.replace(".ends ota", ".subckt unit a\n.ends unit\n.ends ota"),
     "defined inside ota"),
    (lambda case: ".subckt top a\n" + case + ".ends top\n", "inside another"),
    (lambda case: case.replace(".ends ota", ".include other.spice\n.ends ota"), "reads one file"),
    (lambda case: case.replace(".ends ota", ".lib kit.lib tt\n.ends ota"), "reads one file"),
    (lambda case: "+ m=2\n" + case, "continuation before any card"),
    (lambda case: case.replace(".ends ota", ".param w=8\n.ends ota"), "control line .param"),
    (lambda case: case.replace(".ends ota", "X99 a b ota_unit\n.ends ota"), "instance of ota_unit"),
    (lambda case: case.replace(".ends ota", "M99 a b c d nmos w=8 l=4\n.ends ota"), "no X, C or R"),
    (lambda case: case.replace(".ends ota", ";m=2\n.ends ota"), "no X, C or R"),
    (lambda case: case.replace(M3_LAST, M3_LAST.replace(" vss sky130", " sky130")), "3 nets"),
    (lambda case: case.replace(M3_LAST, M3_LAST + " w=9"), "w is given twice"),
    (lambda case: case.replace(M3_LAST, M3_LAST + " 9=3"), "does not parse"),
    (lambda case: case.replace(M3_LAST, M3_LAST.replace("nfet_01v8", "nfet_01v8_lvt")),
     "nets of M3 but is a sky130_fd_pr__nfet_01v8_lvt"),
    (lambda case: case.replace(M3_LAST, M3_LAST.replace("vss n6 tail_n", "fold_n1 n6 tail_n")),
     "fits no role: M3 joins tail_n and vss; M4 joins fold_n1 and vss"),
    (lambda case: "", "no subcircuit ota"),
    (lambda case: ".subckt ota a\nR1 a b 1k\n.ends ota\n", "no MOS device"),
])
def test_garbled_cells_are_refused(tmp_path, text, message):
    path = tmp_path / "ota.spice"
    path.write_text(text(CASE.read_text()))
    with pytest.raises(SizingError, match=message):
        sizing.check_drawn(path)


def test_parasitics_and_kit_resistors_are_read_past(tmp_path):
    extra = ("Cw0 inp inn 3.4e-14\nR0 n6 rb1 12\n"
             "X90 rb1 n6 vss sky130_fd_pr__res_xhigh_po_0p35 l=2.5\n.ends ota")
    found = verdicts(planted(tmp_path, replace=[(".ends ota", extra)]))
    assert all(finding.passed for finding in found.values())


# ------------------------------------------------------------------
# Shorted fingers
# ------------------------------------------------------------------
def test_a_shorted_finger_is_not_counted(tmp_path):
    # hand: three M3 fingers of four read 6/12
    found = verdicts(planted(tmp_path, replace=[(M3_LAST, M3_LAST.replace("vss n6 tail_n",
                                                                          "tail_n n6 tail_n"))]))
    assert found["q M3/M4"].value == pytest.approx(0.5)
    assert not found["q M3/M4"].passed


def test_every_finger_shorted_leaves_no_role(tmp_path):
    replace = [(case_line(name), case_line(name).replace(" vss n6 ", " tail_n n6 ")
                .replace(" n6 vss ", " n6 tail_n ")) for name in ("X20", "X21", "X22", "X23")]
    with pytest.raises(SizingError, match="for M3 \\(4 with drain and source on one net"):
        sizing.check_drawn(planted(tmp_path, replace=replace))


# ------------------------------------------------------------------
# Command line on bad arguments
# ------------------------------------------------------------------
def one_line_error(capsys):
    err = capsys.readouterr().err
    assert err.startswith("sizing: ERROR ") and err.count("\n") == 1 and "Traceback" not in err
    return err


def test_write_to_a_folder_is_an_error(tmp_path, capsys):
    assert sizing.main(["write", str(tmp_path)]) == 2
    assert "is a folder" in one_line_error(capsys)


def test_write_below_a_file_is_an_error(tmp_path, capsys):
    (tmp_path / "file").write_text("")
    assert sizing.main(["write", str(tmp_path / "file" / "ota.json")]) == 2
    assert "cannot write" in one_line_error(capsys)


@pytest.mark.parametrize("arguments", [
    lambda tmp_path: ["check", str(tmp_path)],
    lambda tmp_path: ["check", str(tmp_path / "absent.spice")],
    lambda tmp_path: ["check", str(CASE), "--cell", "nokit"],
    lambda tmp_path: ["check", str(CASE), "--q", "nan"],
    lambda tmp_path: ["taps", str(CASE)],
])
def test_bad_check_arguments_are_one_line_errors(tmp_path, capsys, arguments):
    assert sizing.main(arguments(tmp_path)) == 2
    one_line_error(capsys)


def test_an_unreadable_netlist_is_an_error(tmp_path, capsys, monkeypatch):
    def refuse(*_, **__):
        raise PermissionError(13, "Permission denied")
    monkeypatch.setattr(Path, "read_bytes", refuse)
    assert sizing.main(["check", str(CASE)]) == 2
    assert "Permission denied" in one_line_error(capsys)


# ------------------------------------------------------------------
# Cases of the review of aacaf90
# ------------------------------------------------------------------
# Each passed the check of aacaf90 (sizing: PASS), on the template's
# netlist as build/spice/ota.spice.
# diffusions of every role as the netlist writer connects them
ROLE_NETS = {role: (gate.lower(), {drain.lower(), source.lower()})
             for role, (drain, gate, source, _) in ota.CONNECTIONS.items()}


def finger_edit(prefixes, change):
    """An edit of the lines of the fingers named by PREFIXES."""
    def edit(line):
        return change(line) if line.startswith(tuple(prefixes)) else line
    return edit


def moved(position, net="float_x"):
    def change(line):
        fields = line.split()
        fields[position] = net
        return " ".join(fields)
    return change


def check(path, capsys) -> tuple:
    code = sizing.main(["check", str(path)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_every_m3_source_on_a_floating_net_fails(tmp_path, capsys):
    code, out, err = check(template(tmp_path, edit=finger_edit(["XM3_"], moved(3))), capsys)
    assert code == 2 and "sizing: PASS" not in out
    assert "xm3_0 on gate n6 joins tail_n and float_x" in err and "M3 joins tail_n and vss" in err


@pytest.mark.parametrize("position", [1, 3], ids=["drain", "source"])
@pytest.mark.parametrize("role", list(ROLE_NETS))
def test_one_finger_with_a_diffusion_off_its_role_fails(tmp_path, capsys, role, position):
    code, out, err = check(template(tmp_path, edit=finger_edit([f"X{role}_0 "], moved(position))),
                           capsys)
    assert code == 2 and "sizing: PASS" not in out
    assert f"x{role.lower()}_0 on gate {ROLE_NETS[role][0]}" in err and "float_x" in err
    first, second = sorted(ROLE_NETS[role][1])
    assert (f"{role} joins {first} and {second}" in err
            or f"{role} joins {second} and {first}" in err)


def test_the_roles_are_the_nets_of_the_netlist_writer():
    assert {role: (gate, set(diffusions)) for role, (_, gate, diffusions)
            in sizing.ROLES.items()} == ROLE_NETS


def test_a_finger_on_a_role_gate_between_two_other_nets_fails(tmp_path, capsys):
    edit = finger_edit(["XM4_3 "], lambda line: moved(3, "float_y")(moved(1)(line)))
    code, _, err = check(template(tmp_path, edit=edit), capsys)
    assert code == 2
    assert "xm4_3 on gate n6 joins float_x and float_y" in err and "M3, M4, M5 join other nets" in err


def test_a_shorted_finger_on_an_open_net_is_not_counted(tmp_path, capsys):
    # hand: 7 M3 fingers of 8 read 7/12
    edit = finger_edit(["XM3_0 "], lambda line: moved(3)(moved(1)(line)))
    found = verdicts(template(tmp_path, edit=edit))
    assert found["q M3/M4"].value == pytest.approx(7 / 12)
    assert not found["q M3/M4"].passed


def test_case_of_the_nets_is_not_read(tmp_path):
    upper = finger_edit(["XM3_", "XM4_"], lambda line: line.replace(" tail_n ", " TAIL_N ")
                        .replace(" fold_n1 ", " Fold_N1 ").replace(" n6 ", " N6 "))
    assert all(finding.passed for finding in verdicts(template(tmp_path, edit=upper)).values())


@pytest.mark.parametrize("keyword", [".incl", ".INCL", ".inclx", ".libr", ".library"])
def test_every_include_prefix_is_refused(tmp_path, capsys, keyword):
    path = template(tmp_path)
    card = f"{keyword} {tmp_path / 'x.spice'} tt"
    path.write_text(path.read_text().replace(".ends ota", f"{card}\n.ends ota"))
    code, out, err = check(path, capsys)
    assert code == 2 and "sizing: PASS" not in out
    assert f"{keyword} is refused inside ota, the check reads one file" in err


@pytest.mark.parametrize("sizes, message", [
    ("W=8.0u L=12.0u", "W=8.0u carries a unit suffix"),
    ("W=8.0 L=12.0u",  "L=12.0u carries a unit suffix"),
    ("W=8.0U L=12.0",  "W=8.0U carries a unit suffix"),
    ("W=8.0 L=1_2.0",  "L=1_2.0 is not a number"),
])
def test_every_m5_finger_with_a_unit_suffix_fails(tmp_path, capsys, sizes, message):
    edit = finger_edit(["XM5_"], lambda line: line.replace("W=8.0 L=12.0", sizes))
    code, out, err = check(template(tmp_path, edit=edit), capsys)
    assert code == 2 and "sizing: PASS" not in out
    assert message in err


def test_plain_numbers_with_an_exponent_are_um(tmp_path):
    found = verdicts(planted(tmp_path, replace=[(M3_LAST, M3_LAST.replace("w=8 l=4", "w=8e0 l=.4e1"))]))
    assert all(finding.passed for finding in found.values())


def test_every_m5_line_of_half_width_at_m_2_fails(tmp_path, capsys):
    # hand: 12 lines of m = 2 are 24 fingers of W = 4 against 12 of W = 8
    edit = finger_edit(["XM5_"], lambda line: line.replace("W=8.0 L=12.0", "W=4.0 L=12.0 m=2"))
    path = template(tmp_path, edit=edit)
    found = verdicts(path)
    assert found["fingers M5 = M4"].value == 24 and not found["fingers M5 = M4"].passed
    assert found["W, L M5 = M4"].value == 12 and not found["W, L M5 = M4"].passed
    assert found["q M3/M4"].passed
    assert check(path, capsys)[0] == 1


def test_every_m4_line_of_half_width_at_m_2_fails(tmp_path):
    # hand: M4 keeps its beta, so q reads 2/3, but its fingers are no longer M3's
    edit = finger_edit(["XM4_"], lambda line: line.replace("W=8.0 L=12.0", "W=4.0 L=12.0 m=2"))
    found = verdicts(template(tmp_path, edit=edit))
    assert found["q M3/M4"].value == pytest.approx(2 / 3) and found["q M3/M4"].passed
    assert not found["fingers M5 = M4"].passed and not found["unit M3, M4"].passed


@pytest.mark.parametrize("role", ["XM4_", "XM5_"])
def test_half_the_lines_at_m_2_are_the_same_fingers(tmp_path, role):
    # hand: 6 lines of m = 2 draw the 12 fingers of W = 8
    drop = [f"{role}{finger} " for finger in range(6, 12)]
    edit = finger_edit([role], lambda line: line + " m=2")
    found = verdicts(template(tmp_path, drop=drop, edit=edit))
    assert all(finding.passed for finding in found.values())


@pytest.mark.parametrize("extra, fingers", [("", 12), (" m=2", 13)])
def test_one_m5_line_at_m_2_is_one_finger_more(tmp_path, extra, fingers):
    found = verdicts(template(tmp_path, edit=finger_edit(["XM5_0 "], lambda line: line + extra)))
    assert found["fingers M5 = M4"].value == fingers
    assert found["fingers M5 = M4"].passed is (fingers == 12)


def test_partner_fingers_at_m_2_counted_in_w_l(tmp_path):
    # hand: X72 of m = 2 gives M7 five fingers against four of M6
    line = case_line("X72")
    found = verdicts(planted(tmp_path, replace=[(line, line + " m=2")]))
    assert found["fingers M7 = M6"].value == 5 and not found["fingers M7 = M6"].passed
    assert found["W, L M7 = M6"].value == 0


def m3_wide(line):
    return line.replace("W=8.0 L=12.0", "W=16.0 L=12.0")


@pytest.mark.parametrize("drop, edit, unit", [
    # hand: 4 fingers of W = 16 hold q at 2/3 through beta
    ([f"XM3_{finger} " for finger in range(4, 8)], finger_edit(["XM3_"], m3_wide), "unit M3, M4"),
    ([f"XM3a_{finger} " for finger in range(4, 8)],
     finger_edit(["XM3a_"], lambda line: line.replace("W=3.0 L=6.0", "W=6.0 L=6.0")),
     "unit M3a, M10"),
    # the other order: the mirror and its partner of 6 fingers of W = 16
    ([f"XM{role}_{finger} " for role in (4, 5) for finger in range(6, 12)],
     finger_edit(["XM4_", "XM5_"], m3_wide), "unit M3, M4"),
])
def test_a_tail_of_wider_fingers_fails(tmp_path, capsys, drop, edit, unit):
    path = template(tmp_path, drop=drop, edit=edit)
    found = verdicts(path)
    assert found[unit].value == 2 and not found[unit].passed
    assert [name for name, finding in found.items() if not finding.passed] == [unit]
    assert check(path, capsys)[0] == 1


@pytest.mark.parametrize("sizes, passed", [
    ("W=8.0 L=12.0",   True),
    ("W=8 L=12",       True),
    # one grid step of 5 nm off, q still within 0.1 %
    ("W=8.005 L=12.0", False),
    ("W=8.0 L=12.005", False),
])
def test_tail_unit_size_just_past_the_mirror_fails(tmp_path, sizes, passed):
    found = verdicts(template(tmp_path, edit=finger_edit(
        ["XM3_"], lambda line: line.replace("W=8.0 L=12.0", sizes))))
    assert found["q M3/M4"].passed
    assert found["unit M3, M4"].passed is passed


def test_a_mirror_of_two_widths_fails_its_unit(tmp_path):
    edit = finger_edit(["XM10_0 ", "XM11_0 "], lambda line: line.replace("W=3.0", "W=3.3"))
    found = verdicts(template(tmp_path, edit=edit))
    assert found["unit M3a, M10"].value == 2 and not found["unit M3a, M10"].passed


# ------------------------------------------------------------------
# Fingers of no role
# ------------------------------------------------------------------
# The M3-finger fault draws a finger with its gate on VSS between
# tail_n and VSS. Its gate is no role's, and it is no dummy.
DEAD_FINGER = "XDEAD_{0} tail_n VSS VSS VSS sky130_fd_pr__nfet_01v8 W=8.0 L=12.0{1}\n"


def with_cards(tmp_path, text):
    body = ota_netlist(tmp_path)
    path = tmp_path / "stray.spice"
    path.write_text(body.replace(".ends ota", text + ".ends ota"))
    return path


@pytest.mark.parametrize("cards, count", [
    (DEAD_FINGER.format(0, ""), 1),
    (DEAD_FINGER.format(0, "") + DEAD_FINGER.format(1, ""), 2),
    (DEAD_FINGER.format(0, " m=2"), 2),
])
def test_a_finger_of_no_role_fails(tmp_path, cards, count):
    found = verdicts(with_cards(tmp_path, cards))
    assert found["fingers of no role"].value == count
    assert not found["fingers of no role"].passed
    assert "xdead_0" in found["fingers of no role"].limit
    # the tails' own q does not see it
    assert found["q M3/M4"].passed


def test_a_dummy_with_drain_and_source_on_one_net_is_no_stray(tmp_path):
    dummy = "XDUMMY_EXTRA tail_n VSS tail_n VSS sky130_fd_pr__nfet_01v8 W=8.0 L=12.0\n"
    found = verdicts(with_cards(tmp_path, dummy))
    assert found["fingers of no role"].value == 0 and found["fingers of no role"].passed
    assert all(finding.passed for finding in found.values())


def test_the_command_line_prints_the_stray_finger(tmp_path, capsys):
    path = with_cards(tmp_path, DEAD_FINGER.format(0, ""))
    assert sizing.main(["check", str(path)]) == 1
    out = capsys.readouterr().out
    assert "fingers of no role" in out and out.endswith("sizing: FAIL (1 of 19)\n")


# ------------------------------------------------------------------
# Series stacks
# ------------------------------------------------------------------
# The kit's models stop at L = 20 um, so a longer mirror is drawn as
# a series stack. The review's case splits every node-6 finger of the
# built netlist into two fingers of L = 20 through a node of its own.
def split_line(line, number, lengths, orders):
    """One finger as a chain of len(lengths) fingers through new nodes."""
    name, drain, gate, source, bulk, model, *rest = line.split()
    rest = [field for field in rest if not field.startswith("L=")]
    nodes = [drain] + [f"stack{number}_{index}" if index else f"stack{number}"
                       for index in range(len(lengths) - 1)] + [source]
    lines = []
    for index, length in enumerate(lengths):
        ends = (nodes[index], nodes[index + 1])
        if orders[index % len(orders)]:
            ends = ends[::-1]
        lines.append(" ".join([f"{name}{'abc'[index]}", ends[0], gate, ends[1], bulk, model]
                              + rest + [f"L={length}"]))
    return lines


def split_node_6(text, lengths=(20.0, 20.0), orders=(False,)):
    """Every finger on gate n6 as a series chain, stack1 the first."""
    lines, number = [], 0
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("X") and len(fields) > 2 and fields[2].lower() == "n6":
            number += 1
            lines += split_line(line, number, lengths, orders)
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def split_ota(tmp_path, lengths=(20.0, 20.0), orders=(False,), edit=None, name="split.spice"):
    text = split_node_6(ota_netlist(tmp_path), lengths, orders)
    text = edit(text) if edit else text
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("orders", [(False,), (True,), (False, True), (True, False)],
                         ids=["both_drain_first", "both_source_first", "second_turned",
                              "first_turned"])
def test_review_case_of_split_node_6_fingers_passes(tmp_path, capsys, orders):
    path = split_ota(tmp_path, orders=orders)
    assert "stack1 n6" in path.read_text() or " n6 stack1 " in path.read_text()
    found = verdicts(path)
    drawn = verdicts(template(tmp_path))
    assert all(finding.passed for finding in found.values())
    # hand: every node-6 finger is 8/40, so q stays 8 x 8/40 against 12 x 8/40
    assert found["q M3/M4"].value == pytest.approx(2 / 3)
    assert found["(9) M6/M1"].value == pytest.approx(drawn["(9) M6/M1"].value)
    assert found["(9) M8/M1a"].value == pytest.approx(drawn["(9) M8/M1a"].value)
    assert check(path, capsys)[0] == 0


def test_a_stack_of_three_passes(tmp_path):
    path = split_ota(tmp_path, lengths=(4.0, 4.0, 4.0), orders=(False, True))
    found = verdicts(path)
    assert all(finding.passed for finding in found.values())
    assert found["q M3/M4"].value == pytest.approx(2 / 3)
    # hand: 4 + 4 + 4 is the drawn L of 12, so every figure is as drawn
    drawn = verdicts(template(tmp_path))
    assert {name: finding.value for name, finding in found.items()} == pytest.approx(
        {name: finding.value for name, finding in drawn.items()})


def test_a_stack_reads_its_summed_length(tmp_path):
    devices = sizing.read_devices(split_ota(tmp_path))
    stack = next(device for device in devices if device.series and device.series[0] == "xm4_0a")
    assert stack.series == ("xm4_0a", "xm4_0b")
    assert stack.length == pytest.approx(40.0) and stack.width == pytest.approx(8.0)
    assert stack.diffusions == {"fold_n1", "vss"} and stack.nets[1] == "n6"


def first_stack(change):
    """An edit of the two lines of stack1 alone."""
    def edit(text):
        return "\n".join(change(line) if line.startswith(("XM3_0a ", "XM3_0b ")) else line
                         for line in text.splitlines()) + "\n"
    return edit


def appended(cards):
    def edit(text):
        return text.replace(".ends ota", cards + "\n.ends ota")
    return edit


def as_port(text):
    return text.replace(".subckt ota VDD VSS INP INN OUT", ".subckt ota VDD VSS INP INN OUT stack1")


TOUCHING = {
    "gate":          appended("XTOUCH VSS stack1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=1.0"),
    "bulk":          appended("XTOUCH VSS VSS VSS stack1 sky130_fd_pr__nfet_01v8 W=1.0 L=1.0"),
    "port":          as_port,
    "resistor":      appended("XRTOUCH stack1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.5"),
    "r_card":        appended("R9 stack1 VSS 1"),
    "capacitor":     appended("XCTOUCH stack1 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10"),
    "third_finger":  appended("XM3_0c stack1 n6 VSS VSS sky130_fd_pr__nfet_01v8 W=8.0 L=20.0"),
    "shorted_third": appended("XTOUCH stack1 VSS stack1 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=1.0"),
}


@pytest.mark.parametrize("touch", list(TOUCHING))
def test_a_stack_whose_inner_net_touches_anything_else_fails(tmp_path, capsys, touch):
    code, out, err = check(split_ota(tmp_path, edit=TOUCHING[touch]), capsys)
    assert code == 2 and "sizing: PASS" not in out
    assert "xm3_0a on gate n6 joins tail_n and stack1, which fits no role" in err


def test_a_parasitic_capacitor_on_the_inner_net_is_no_touch(tmp_path, capsys):
    path = split_ota(tmp_path, edit=appended("C9 stack1 VSS 1.2e-15\nC10 stack1 n6 3e-16"))
    assert check(path, capsys)[0] == 0


@pytest.mark.parametrize("widths", [("8.0", "4.0"), ("4.0", "8.0")],
                         ids=["wide_first", "wide_last"])
def test_a_stack_of_two_widths_fails_in_either_order(tmp_path, capsys, widths):
    def change(line):
        return line.replace("W=8.0", f"W={widths[0] if line.startswith('XM3_0a') else widths[1]}")
    code, out, err = check(split_ota(tmp_path, edit=first_stack(change)), capsys)
    assert code == 2 and "sizing: PASS" not in out
    assert "xm3_0a and xm3_0b in series through stack1 differ in W" in err


def second(change):
    return lambda line: change(line) if line.startswith("XM3_0b") else line


@pytest.mark.parametrize("change, what", [
    (second(lambda line: line.replace("nfet_01v8 ", "nfet_01v8_lvt ")), "model"),
    (second(lambda line: line.replace(" n6 ", " bias_n ")), "gate"),
    (second(lambda line: line.replace(" VSS sky130", " tail_n sky130")), "bulk"),
    (second(lambda line: line + " m=2"), "multiplier"),
], ids=["model", "gate", "bulk", "multiplier"])
def test_a_chain_of_unlike_fingers_fails(tmp_path, capsys, change, what):
    code, out, err = check(split_ota(tmp_path, edit=first_stack(change)), capsys)
    assert code == 2 and "sizing: PASS" not in out
    assert f"in series through stack1 differ in {what}" in err


def test_two_fingers_in_a_closed_loop_fail(tmp_path, capsys):
    loop = ("XLOOP_0 float_a VSS float_b VSS sky130_fd_pr__nfet_01v8 W=1.0 L=1.0\n"
            "XLOOP_1 float_b VSS float_a VSS sky130_fd_pr__nfet_01v8 W=1.0 L=1.0")
    code, out, err = check(split_ota(tmp_path, edit=appended(loop)), capsys)
    assert code == 2 and "close a loop" in err


def test_a_stack_of_dummies_is_a_dummy(tmp_path):
    dummies = ("XDUMMY_S0 VSS VSS float_a VSS sky130_fd_pr__nfet_01v8 W=8.0 L=12.0\n"
               "XDUMMY_S1 float_a VSS VSS VSS sky130_fd_pr__nfet_01v8 W=8.0 L=12.0")
    found = verdicts(with_cards(tmp_path, dummies + "\n"))
    assert all(finding.passed for finding in found.values())


def test_a_stack_off_every_role_is_one_stray(tmp_path):
    dead = ("XDEAD_0 tail_n VSS float_a VSS sky130_fd_pr__nfet_01v8 W=8.0 L=12.0\n"
            "XDEAD_1 float_a VSS VSS VSS sky130_fd_pr__nfet_01v8 W=8.0 L=12.0\n")
    found = verdicts(with_cards(tmp_path, dead))
    assert found["fingers of no role"].value == 1 and not found["fingers of no role"].passed
    assert "xdead_0+xdead_1" in found["fingers of no role"].limit


# ------------------------------------------------------------------
# Stacks against single fingers
# ------------------------------------------------------------------
# Cases of the review of 88c6bb1. Every M3 finger as 11.5 + 0.5 passed
# at q = 0.667, where an operating point gave 0.57, and M5 as 6 + 6
# against single fingers of 12 passed as M4's partner.
def split_roles(text, prefixes, lengths):
    lines, number = [], 0
    for line in text.splitlines():
        if line.startswith(tuple(prefixes)):
            number += 1
            lines += split_line(line, number, lengths, (False,))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def split_file(tmp_path, prefixes, lengths):
    path = tmp_path / "split_roles.spice"
    path.write_text(split_roles(ota_netlist(tmp_path), prefixes, lengths))
    return path


@pytest.mark.parametrize("lengths", [(11.5, 0.5), (0.5, 11.5)], ids=["long_first", "short_first"])
def test_an_uneven_stack_fails(tmp_path, capsys, lengths):
    code, out, err = check(split_file(tmp_path, ["XM3_"], lengths), capsys)
    assert code == 2 and "sizing: PASS" not in out
    assert "in series through stack1 differ in L" in err


def test_a_partner_of_stacks_against_single_fingers_fails(tmp_path):
    found = verdicts(split_file(tmp_path, ["XM5_"], (6.0, 6.0)))
    assert found["W, L M5 = M4"].value == 12 and not found["W, L M5 = M4"].passed
    assert found["fingers M5 = M4"].passed


def test_a_tail_of_stacks_against_single_mirror_fingers_fails(tmp_path):
    found = verdicts(split_file(tmp_path, ["XM3_"], (6.0, 6.0)))
    assert found["unit M3, M4"].value == 2 and not found["unit M3, M4"].passed


def test_every_node_6_finger_as_equal_halves_passes(tmp_path):
    found = verdicts(split_file(tmp_path, ["XM3_", "XM4_", "XM5_"], (6.0, 6.0)))
    assert all(finding.passed for finding in found.values())
    assert found["q M3/M4"].value == pytest.approx(2 / 3)


# ------------------------------------------------------------------
# Lines and fields as ngspice splits them
# ------------------------------------------------------------------
# Cases of the review of 88c6bb1. ngspice ends a line at a newline
# alone, so a form feed or U+2028 after a comment keeps the rest of
# the line in the comment, and splits fields at ASCII blanks alone.
@pytest.mark.parametrize("separator", ["\x0c", "\u2028", "\x0b", "\x85"],
                         ids=["form_feed", "line_separator", "vertical_tab", "next_line"])
def test_a_finger_after_a_comment_on_its_line_is_not_counted(tmp_path, capsys, separator):
    edit = finger_edit(["XM3_7 "], lambda line: f"* spare{separator}{line}")
    found = verdicts(template(tmp_path, edit=edit))
    # hand: 7 M3 fingers against 12 of M4 is q = 0.5833
    assert found["q M3/M4"].value == pytest.approx(7 / 12) and not found["q M3/M4"].passed


@pytest.mark.parametrize("field", ["W=", "L="])
def test_a_no_break_space_joins_two_fields(tmp_path, capsys, field):
    edit = finger_edit(["XM3_0 "], lambda line: line.replace(f" {field}", f"\u00a0{field}"))
    code, out, err = check(template(tmp_path, edit=edit), capsys)
    assert code == 2 and "sizing: PASS" not in out


def test_a_form_feed_between_fields_splits_them(tmp_path, capsys):
    edit = finger_edit(["XM3_0 "], lambda line: line.replace(" L=", "\x0cL="))
    assert check(template(tmp_path, edit=edit), capsys)[0] == 0


def test_crlf_line_ends_are_read(tmp_path, capsys):
    path = template(tmp_path)
    path.write_bytes(path.read_bytes().replace(b"\n", b"\r\n"))
    assert check(path, capsys)[0] == 0


def test_a_netlist_byte_that_is_not_utf8_fails(tmp_path, capsys):
    path = template(tmp_path)
    path.write_bytes(path.read_bytes().replace(b"* RB from node 6", b"* RB \xff from node 6"))
    code, out, err = check(path, capsys)
    assert code == 2 and "byte 0xff is not UTF-8" in one_line_error_text(err)


def one_line_error_text(err):
    assert err.startswith("sizing: ERROR ") and err.count("\n") == 1
    return err


# ------------------------------------------------------------------
# Kit passives as their subcircuits take them
# ------------------------------------------------------------------
# Cases of the review of 88c6bb1: a string segment of L in Arabic-
# Indic digits, or with its body net left out, passed.
def segment_edit(change):
    return finger_edit(["XRB_1 "], change)


@pytest.mark.parametrize("change, message", [
    (lambda line: line.replace("L=2.5", "L=\u0662.\u0665"), "is not a number"),
    (lambda line: line.replace("L=2.5", "L=2_5"), "is not a number"),
    (lambda line: line.replace(" VSS sky130", " sky130"), "takes 3 nets, the line gives 2"),
    (lambda line: line.replace(" VSS sky130", " VSS VSS sky130"), "takes 3 nets, the line gives 4"),
    (lambda line: line + " W=0.35", "takes no parameter W=0.35"),
    (lambda line: line + " L=2.5", "L is given twice"),
    (lambda line: line.replace("L=2.5", "L=2.5u"), "unit suffix"),
], ids=["arabic", "underscore", "two_nets", "four_nets", "width", "twice", "suffix"])
def test_a_string_segment_that_ngspice_refuses_fails(tmp_path, capsys, change, message):
    code, out, err = check(template(tmp_path, edit=segment_edit(change)), capsys)
    assert code == 2 and "sizing: PASS" not in out
    assert message in err


@pytest.mark.parametrize("line, message", [
    ("XCAP VSS VSS VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10", "takes 2 nets, the line gives 3"),
    ("XCAP VSS VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=1\u0660", "is not a number"),
    ("XCAP VSS VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 mf=2", "takes no parameter mf=2"),
], ids=["three_nets", "arabic", "mf"])
def test_a_mim_capacitor_that_ngspice_refuses_fails(tmp_path, capsys, line, message):
    code, out, err = check(with_cards(tmp_path, line + "\n"), capsys)
    assert code == 2 and message in err


@pytest.mark.parametrize("line", [
    "XRES n6 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.5 mult=2 m=1",
    "XCAP VSS VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 mult=1 m=2",
])
def test_passives_with_every_parameter_their_subcircuit_takes_pass(tmp_path, capsys, line):
    assert check(with_cards(tmp_path, line + "\n"), capsys)[0] == 0


PASSIVE_FILES = {"res": ("rescap", "sky130_fd_pr__model__res.model.spice"),
                 "cap": ("continuous", "models_capacitors.spice")}


@pytest.mark.parametrize("model", sorted(sizing.KIT_PASSIVES))
def test_the_passives_are_read_as_the_combined_library_defines_them(model):
    folder, name = PASSIVE_FILES["cap" if "cap_" in model else "res"]
    text = (KIT_COMBINED / folder / name).read_text()
    start = re.search(rf"(?im)^\.subckt\s+{model}\s", text)
    assert start, model
    header = text[start.start():].split("\n")
    # the .subckt line and its + lines
    card = header[0] + "".join(" " + line[1:] for line in
                               itertools.takewhile(lambda line: line.startswith("+"), header[1:]))
    fields = re.sub(r"\s*=\s*", "=", card).split()[2:]
    nets = [field for field in fields if "=" not in field]
    parameters = sorted(field.split("=")[0].lower() for field in fields if "=" in field)
    terminals, known = sizing.KIT_PASSIVES[model]
    assert len(nets) == terminals
    assert parameters == sorted(name for name in known if name != "m")


# ------------------------------------------------------------------
# Models and the smallest bin
# ------------------------------------------------------------------
KIT_ROOT     = Path(os.environ.get("PDK_ROOT", "/nokit")) / "sky130A"
KIT_SPICE    = KIT_ROOT / "libs.ref" / "sky130_fd_pr" / "spice"
KIT_COMBINED = KIT_ROOT / "libs.tech" / "combined"
BIN = re.compile(r"\b(lmin|wmin)\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)
MAXIMUM = re.compile(r"\b(lmax|wmax)\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)
# the MOS models of the 1.8 V family that the combined library defines
FAMILY = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
          "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt"]


def bin_minimums(text):
    """Smallest lmin and wmin over every bin of a model file, in um."""
    found = {"lmin": [], "wmin": []}
    for key, value in BIN.findall(text):
        found[key.lower()].append(float(value) * 1e6)
    assert found["lmin"] and found["wmin"]
    return round(min(found["lmin"]), 4), round(min(found["wmin"]), 4)


def combined_model_text(model):
    text = (KIT_COMBINED / "continuous" / "models_fet.spice").read_text()
    start = re.search(rf"(?im)^\.subckt\s+{model}\s", text)
    assert start, model
    return text[start.start():text.index(".ends", start.start())]


def test_the_check_lists_the_family():
    assert sorted(sizing.KIT_MODELS) == sorted(FAMILY)


@pytest.mark.parametrize("model", FAMILY)
def test_the_smallest_bins_are_those_of_the_kit(model):
    reference = [bin_minimums((KIT_SPICE / f"{model}__{corner}.pm3.spice").read_text())
                 for corner in ("tt", "ss", "ff", "sf", "fs")]
    assert len(set(reference)) == 1
    combined = bin_minimums(combined_model_text(model))
    # the larger of the two, as ngspice reads the combined library
    assert sizing.KIT_MODELS[model][:2] == tuple(max(pair) for pair in zip(reference[0], combined))


@pytest.mark.parametrize("model", FAMILY)
def test_the_largest_bins_are_those_of_the_combined_library(model):
    found = {"lmax": [], "wmax": []}
    for key, value in MAXIMUM.findall(combined_model_text(model)):
        found[key.lower()].append(float(value) * 1e6)
    assert found["lmax"] and found["wmax"]
    assert sizing.KIT_MODELS[model][2:] == (round(max(found["lmax"]), 4),
                                             round(max(found["wmax"]), 4))


def test_the_listed_passives_are_kit_models():
    for model in sizing.KIT_PASSIVES:
        assert (KIT_SPICE / f"{model}.model.spice").is_file(), model


STEP = 0.005


def limit_line(model, width, length):
    # %g would print 1010.005 as 1010
    return f"XLIMIT VSS VSS VSS VSS {model} W={round(width, 4)!r} L={round(length, 4)!r}\n"


@pytest.mark.parametrize("model", FAMILY)
@pytest.mark.parametrize("dimension", ["W", "L"])
def test_a_finger_one_step_below_the_smallest_bin_fails(tmp_path, capsys, model, dimension):
    length, width = sizing.KIT_MODELS[model][:2]
    at = with_cards(tmp_path, limit_line(model, width, length))
    assert check(at, capsys)[0] == 0
    below = limit_line(model, width - STEP if dimension == "W" else width,
                       length - STEP if dimension == "L" else length)
    code, out, err = check(with_cards(tmp_path, below), capsys)
    assert code == 2 and "sizing: PASS" not in out
    assert f"{dimension}=" in err and "below the smallest bin" in err


@pytest.mark.parametrize("model", FAMILY)
@pytest.mark.parametrize("dimension", ["W", "L"])
def test_a_finger_one_step_above_the_largest_bin_fails(tmp_path, capsys, model, dimension):
    length, width = sizing.KIT_MODELS[model][2:]
    at = with_cards(tmp_path, limit_line(model, width, length))
    assert check(at, capsys)[0] == 0
    above = limit_line(model, width + STEP if dimension == "W" else width,
                       length + STEP if dimension == "L" else length)
    code, out, err = check(with_cards(tmp_path, above), capsys)
    assert code == 2 and "sizing: PASS" not in out
    assert f"{dimension}=" in err and "above the largest bin" in err


def resized(prefixes, old, new):
    return finger_edit(prefixes, lambda line: line.replace(old, new))


@pytest.mark.parametrize("edit", [
    resized(["XM3a_", "XM10_", "XM11_"], "L=6.0", "L=0.2"),
    resized(["XM3_", "XM4_", "XM5_"], "L=12.0", "L=0.1"),
    resized(["XM3_", "XM4_", "XM5_"], "W=8.0", "W=0.2"),
    resized(["XM3a_", "XM10_", "XM11_"], "W=3.0", "W=0.2"),
], ids=["pfet_lvt_l_0p2", "nfet_l_0p1", "nfet_w_0p2", "pfet_lvt_w_0p2"])
def test_review_cases_below_the_smallest_bin_fail(tmp_path, capsys, edit):
    code, out, err = check(template(tmp_path, edit=edit), capsys)
    assert code == 2 and "sizing: PASS" not in out
    assert "below the smallest bin" in err


@pytest.mark.parametrize("line", [
    "XSTRAY VSS VSS VSS VSS sky130_fd_pr__nmos_01v8 W=1.0 L=1.0",
    "XSTRAY VSS VSS VSS VSS sky130_fd_pr__special_nfet_01v8 W=1.0 L=1.0",
    "XSTRAY VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=1.0",
    "XSTRAY VSS VSS VSS sky130_fd_pr__res_high_po_0p35 L=2.5",
    "XSTRAY VSS VSS sky130_fd_pr__cap_mim_m3_2 W=2 L=2",
    "XSTRAY VSS VSS VSS sky130_fd_pr__res_nokit L=2.5",
], ids=["nmos_01v8", "special_nfet", "nfet_g5v0d10v5", "res_high_po", "cap_mim_m3_2", "nokit"])
def test_a_kit_model_the_check_does_not_list_fails(tmp_path, capsys, line):
    code, out, err = check(with_cards(tmp_path, line + "\n"), capsys)
    assert code == 2 and "sizing: PASS" not in out
    assert "which the check does not list" in err


@pytest.mark.parametrize("line", [
    "XPASSIVE n6 VSS VSS sky130_fd_pr__res_xhigh_po_5p73 L=10",
    "XPASSIVE VSS VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10",
    "XLIMIT VSS VSS VSS VSS sky130_fd_pr__pfet_01v8_hvt W=1.0 L=1.0",
])
def test_listed_models_are_read(tmp_path, capsys, line):
    assert check(with_cards(tmp_path, line + "\n"), capsys)[0] == 0


# ------------------------------------------------------------------
# ASCII numbers
# ------------------------------------------------------------------
@pytest.mark.parametrize("sizes", ["W=\u0661.5 L=12.0", "W=8.0 L=\u0661\u0662",
                                   "W=8.0 L=\u0661\u0662.000", "W=8.0 L=1_2", "W=8.0 L=1_2e0"])
def test_every_m5_finger_of_no_ascii_number_fails(tmp_path, capsys, sizes):
    edit = finger_edit(["XM5_"], lambda line: line.replace("W=8.0 L=12.0", sizes))
    code, out, err = check(template(tmp_path, edit=edit), capsys)
    assert code == 2 and "sizing: PASS" not in out
    assert "is not a number" in err


def test_a_multiplier_of_no_ascii_digit_fails(tmp_path):
    with pytest.raises(SizingError, match="not a number"):
        sizing.check_drawn(planted(tmp_path, replace=[(M3_LAST, M3_LAST + " m=\u0662")]))


# ------------------------------------------------------------------
# Front-end decks
# ------------------------------------------------------------------
# A deck that instances the OTA holds the kit and its own includes at
# its top level; only inside the cell is an include refused.
DECK = CASES / "sizing_front_end_deck.spice"


def test_a_front_end_deck_passes(capsys):
    text = DECK.read_text()
    assert ".lib " in text and ".include " in text and ".control" in text
    assert check(DECK, capsys)[0] == 0


@pytest.mark.parametrize("card", [".include stimulus.spice", ".lib sky130.lib.spice tt"])
def test_an_include_inside_the_cell_of_a_deck_fails(tmp_path, capsys, card):
    path = tmp_path / "deck.spice"
    path.write_text(DECK.read_text().replace(".ends ota", f"{card}\n.ends ota"))
    code, out, err = check(path, capsys)
    assert code == 2 and "sizing: PASS" not in out
    assert "is refused inside ota" in err


@pytest.mark.parametrize("cards", [".lib tt\n.endl tt", ".endl"])
def test_a_library_section_in_the_file_fails(tmp_path, capsys, cards):
    path = tmp_path / "deck.spice"
    path.write_text(DECK.read_text().replace(".end\n", cards + "\n.end\n"))
    code, _, err = check(path, capsys)
    assert code == 2 and "library section" in err


@pytest.mark.parametrize("net, deck", [("0", ""), ("gnd", ""), ("float_g", ".global float_g\n")])
def test_a_stack_on_ground_or_a_global_net_is_tied(tmp_path, capsys, net, deck):
    def edit(text):
        return deck + text.replace("stack1 ", f"{net} ")
    code, _, err = check(split_ota(tmp_path, edit=edit), capsys)
    assert code == 2 and f"joins tail_n and {net}, which fits no role" in err
