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


def grid(best: tuple, best_margin: float = 30, others: float = 20) -> dict:
    """Taps 1 to 4 by 4 to 7, BEST at BEST_MARGIN on both sides."""
    return {(tap_n, tap_p): {side: best_margin if (tap_n, tap_p) == best else others
                             for side in sizing.SIDES}
            for tap_n in range(1, 5) for tap_p in range(4, 8)}


def test_format_passes_only_the_best_drawn_pair(tmp_path):
    folder = write_points(tmp_path, {"only": grid((3, 5))})
    ranked = sizing.choose_taps(sizing.read_tap_margins(folder))
    assert sizing.format_taps(ranked, (3, 5)).endswith("taps: PASS\n")
    assert sizing.format_taps(ranked, (2, 5)).endswith("taps: FAIL\n")
    with pytest.raises(SizingError, match="not among"):
        sizing.format_taps(ranked, (9, 12))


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


# ------------------------------------------------------------------
# Garbage in the margins
# ------------------------------------------------------------------
# Cases of the review of issue 15, each passed by the tap choice of
# e71ac9c: a drawn pair of nan or inf mV, and a log of the drawn pair
# alone at -500 mV.
def taps_log(margins: dict) -> str:
    return "".join(f"taps_n{tap_n}_p{tap_p}_{side}_mv = {value}\n"
                   for (tap_n, tap_p), sides in margins.items() for side, value in sides.items())


def run_taps(folder: Path, points: dict, capsys) -> tuple:
    for name, margins in points.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "command.log").write_text(taps_log(margins))
    code = sizing.main(["taps", str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


DRAWN = (sizing.STRING["tap_n"], sizing.STRING["tap_p"])


def drawn_grid(drawn_value, others=20.0) -> dict:
    """The drawn taps and their four neighbours, as benches/taps.py sweeps them."""
    tap_n, tap_p = DRAWN
    pairs = [DRAWN, (tap_n - 1, tap_p), (tap_n + 1, tap_p), (tap_n, tap_p - 1), (tap_n, tap_p + 1)]
    return {pair: {side: drawn_value if pair == DRAWN else others for side in sizing.SIDES}
            for pair in pairs}


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "NaN"])
def test_a_drawn_pair_of_no_finite_margin_fails(tmp_path, capsys, value):
    code, out, err = run_taps(tmp_path, {"a": drawn_grid(value)}, capsys)
    assert code == 2 and "taps: PASS" not in out
    assert "not a finite number" in err


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_a_candidate_of_no_finite_margin_fails_too(tmp_path, capsys, value):
    margins = drawn_grid(30.0)
    margins[(DRAWN[0] + 1, DRAWN[1])]["pfet"] = value
    code, out, err = run_taps(tmp_path, {"a": margins}, capsys)
    assert code == 2 and "not a finite number" in err


def test_a_log_of_the_drawn_pair_alone_fails(tmp_path, capsys):
    code, out, err = run_taps(tmp_path, {"a": {DRAWN: {"nfet": -500, "pfet": -500}}}, capsys)
    assert code == 2 and "taps: PASS" not in out
    assert "a neighbour of the drawn taps" in err


@pytest.mark.parametrize("drawn_value, code", [(-0.001, 1), (0.0, 0), (0.001, 0), (-500, 1)])
def test_a_negative_drawn_margin_fails_even_as_the_best(tmp_path, capsys, drawn_value, code):
    # every neighbour lower still, so the drawn pair is the best
    result, out, _ = run_taps(tmp_path, {"a": drawn_grid(drawn_value, others=-600)}, capsys)
    assert result == code
    assert out.endswith("taps: PASS\n" if code == 0 else "taps: FAIL\n")


def test_the_least_side_is_found_in_either_side(tmp_path):
    # hand: (2, 5) least 20 mV on its PMOS side, (3, 5) least 15 mV on its NMOS side
    margins = {"only": {(2, 5): {"nfet": 50, "pfet": 20}, (3, 5): {"nfet": 15, "pfet": 60}}}
    ranked = sizing.choose_taps(sizing.read_tap_margins(write_points(tmp_path, margins)))
    assert [entry[2] for entry in ranked] == [(2, 5), (3, 5)]
    assert ranked[0][:2] == (20, 50) and ranked[1][:2] == (15, 60)


@pytest.mark.parametrize("first", [True, False])
def test_the_best_pair_wins_wherever_it_stands_in_the_log(tmp_path, first):
    margins = {(2, 5): {"nfet": 40, "pfet": 40}, (3, 5): {"nfet": 10, "pfet": 10},
               (4, 5): {"nfet": 12, "pfet": 12}}
    order = list(margins) if first else list(reversed(margins))
    folder = write_points(tmp_path, {"only": {taps: margins[taps] for taps in order}})
    assert sizing.choose_taps(sizing.read_tap_margins(folder))[0][2] == (2, 5)


@pytest.mark.parametrize("drawn, neighbours", [
    ((20, 45), [(19, 45), (21, 45), (20, 44), (20, 46)]),
    ((1, 47), [(2, 47), (1, 46)]),
    ((20, 21), [(19, 21), (20, 22)]),
])
def test_neighbours_stay_in_order_inside_the_string(drawn, neighbours):
    assert sizing.tap_neighbours(drawn, 48) == neighbours


@pytest.mark.parametrize("logs, message", [
    ({"a": "taps_n2_p5_nfet_mv = 1\ntaps_n2_p5_nfet_mv = 2\ntaps_n2_p5_pfet_mv = 1\n"},
     "given twice"),
    ({"a": "taps_n2_p5_nfet_mv = 1 mV\ntaps_n2_p5_pfet_mv = 1\n"}, "does not parse"),
])
def test_repeated_or_trailing_margins_fail(tmp_path, logs, message):
    for name, text in logs.items():
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(text)
    with pytest.raises(SizingError, match=message):
        sizing.read_tap_margins(tmp_path)


def test_a_log_that_is_a_folder_is_a_one_line_error(tmp_path, capsys):
    (tmp_path / "a" / "command.log").mkdir(parents=True)
    assert sizing.main(["taps", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.startswith("sizing: ERROR cannot read") and err.count("\n") == 1
