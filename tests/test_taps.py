# ------------------------------------------------------------------
# test_taps.py: tap surgery and the tap choice of the sizing code
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

from eldgrain import sizing
from eldgrain.sizing import SizingError

from ota_runner import ROOT, ota_netlist

sys.path.insert(0, str(ROOT / "benches"))
import taps  # noqa: E402


# ------------------------------------------------------------------
# Moving the taps
# ------------------------------------------------------------------
def test_drawn_taps_are_read_from_the_string(tmp_path):
    assert taps.drawn_taps(ota_netlist(tmp_path)) == (sizing.STRING["tap_n"], sizing.STRING["tap_p"],
                                                      sizing.STRING["segments"])


def test_retap_moves_both_taps_and_nothing_else(tmp_path):
    text = ota_netlist(tmp_path)
    moved = taps.retap(text, 10, 40)
    assert taps.drawn_taps(moved) == (10, 40, sizing.STRING["segments"])
    # hand: only the 48 segment lines may change
    changed = [(old, new) for old, new in zip(text.splitlines(), moved.splitlines()) if old != new]
    assert changed and all(old.startswith("XRB_") for old, _ in changed)
    # the cascode gates stay on the tap nets
    assert "XM6_0 n6 bias_n fold_n1 VSS" in moved and "XM8_0 n10 bias_p fold_p1 VDD" in moved


@pytest.mark.parametrize("tap_n, tap_p", [(0, 40), (30, 20), (10, 48)])
def test_taps_out_of_order_or_at_the_ends_fail(tmp_path, tap_n, tap_p):
    with pytest.raises(taps.TapError, match="do not lie in order"):
        taps.retap(ota_netlist(tmp_path), tap_n, tap_p)


@pytest.mark.parametrize("damage, message", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("XRB_7 ")),
     "one chain"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("XRB_")),
     "no string segment"),
    (lambda text: "\n".join(line.replace("bias_p", "rbq") if line.startswith("XRB_") else line
                            for line in text.splitlines()),
     "no bias_p tap"),
])
def test_broken_strings_fail(tmp_path, damage, message):
    with pytest.raises(taps.TapError, match=message):
        taps.string_nodes(damage(ota_netlist(tmp_path)).splitlines())


def extracted(text: str) -> str:
    """The string as extraction writes it: renumbered, odd segments turned round."""
    lines, number = [], 0
    for line in text.splitlines():
        if line.startswith("XRB_"):
            fields = line.split()
            if fields[0].startswith("XRB_DUMMY") or int(fields[0][4:]) % 2:
                fields[1], fields[2] = fields[2], fields[1]
            fields[0] = f"X{900 + number}"
            number += 1
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_string_is_read_with_ends_in_either_order(tmp_path):
    text = extracted(ota_netlist(tmp_path))
    assert "XRB_" not in text
    assert taps.drawn_taps(text) == (sizing.STRING["tap_n"], sizing.STRING["tap_p"],
                                     sizing.STRING["segments"])
    assert taps.drawn_taps(taps.retap(text, 12, 44)) == (12, 44, sizing.STRING["segments"])


def test_string_that_branches_fails(tmp_path):
    text = ota_netlist(tmp_path) + "XRB_SPARE rb5 out VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.5\n"
    with pytest.raises(taps.TapError, match="branches at rb5"):
        taps.string_nodes(text.splitlines())


# ------------------------------------------------------------------
# Choosing
# ------------------------------------------------------------------
def write_points(folder: Path, points: dict) -> Path:
    for name, margins in points.items():
        (folder / name).mkdir(parents=True)
        lines = ["drawn_tap_n = 2", "drawn_tap_p = 5"]
        for (tap_n, tap_p), sides in margins.items():
            lines += [f"taps_n{tap_n}_p{tap_p}_{side}_mv = {value}" for side, value in sides.items()]
        (folder / name / "command.log").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_the_pair_with_the_best_worst_point_wins_in_either_order(tmp_path, order):
    margins = {
        "cold": {(2, 5): {"nfet": 40, "pfet": 30}, (3, 5): {"nfet": 50, "pfet": 35}},
        "hot":  {(2, 5): {"nfet": 45, "pfet": 20}, (3, 5): {"nfet": 60, "pfet": 10}},
    }
    folder = write_points(tmp_path, {name: margins[name] for name in order})
    ranked = sizing.choose_taps(sizing.read_tap_margins(folder))
    # hand: (2, 5) worst 20 mV at hot, (3, 5) worst 10 mV at hot
    assert ranked[0][2] == (2, 5) and ranked[0][0] == 20 and ranked[0][3] == "hot"


@pytest.mark.parametrize("gap, winner", [(0.9, (3, 5)), (1.1, (2, 5))])
def test_a_tie_within_one_millivolt_goes_to_the_other_side(tmp_path, gap, winner):
    margins = {"only": {(2, 5): {"nfet": 30, "pfet": 20}, (3, 5): {"nfet": 70, "pfet": 20 - gap}}}
    ranked = sizing.choose_taps(sizing.read_tap_margins(write_points(tmp_path, margins)))
    assert ranked[0][2] == winner


def test_format_passes_only_the_best_drawn_pair(tmp_path):
    margins = {"only": {(2, 5): {"nfet": 30, "pfet": 20}, (3, 5): {"nfet": 30, "pfet": 25}}}
    ranked = sizing.choose_taps(sizing.read_tap_margins(write_points(tmp_path, margins)))
    assert sizing.format_taps(ranked, (3, 5)).endswith("taps: PASS\n")
    assert sizing.format_taps(ranked, (2, 5)).endswith("taps: FAIL\n")
    with pytest.raises(SizingError, match="not among"):
        sizing.format_taps(ranked, (4, 5))


@pytest.mark.parametrize("logs, message", [
    ({}, "no point"),
    ({"a": "taps_n2_p5_nfet_mv = 3\n"}, "lack a side"),
    ({"a": "taps_n2_p5_nfet_mv = three\n"}, "not a number"),
    ({"a": "taps_n2_p5_mv = 3\n"}, "does not parse"),
    ({"a": "drawn_tap_n = 2\n"}, "holds no tap margin"),
    ({"a": "taps_n2_p5_nfet_mv = 1\ntaps_n2_p5_pfet_mv = 1\n",
      "b": "taps_n3_p5_nfet_mv = 1\ntaps_n3_p5_pfet_mv = 1\n"}, "one set"),
])
def test_missing_or_garbled_runs_fail(tmp_path, logs, message):
    for name, text in logs.items():
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(text)
    with pytest.raises(SizingError, match=message):
        sizing.read_tap_margins(tmp_path)
