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
# Point folders as signoff sim names them for --at temp=-40,27,85.
GRID = [f"{corner}_temp_{temp:.1f}" for corner in ("tt", "ss", "ff", "sf", "fs")
        for temp in (-40, 27, 85)]
COLD, HOT = "ss_temp_-40.0", "ff_temp_85.0"


def tap_lines(margins: dict) -> list:
    return [f"taps_n{tap_n}_p{tap_p}_{side}_mv = {value}"
            for (tap_n, tap_p), sides in margins.items() for side, value in sides.items()]


def write_points(folder: Path, points: dict, rest: dict = None) -> Path:
    """POINTS by name, and every other point of the grid at REST or 100 mV."""
    if rest is None:
        rest = {taps: {side: 100 for side in sizing.SIDES}
                for taps in next(iter(points.values()))}
    for name in GRID + [name for name in points if name not in GRID]:
        margins = points.get(name, rest)
        (folder / name).mkdir(parents=True)
        lines = ["drawn_tap_n = 2", "drawn_tap_p = 5"] + tap_lines(margins)
        (folder / name / "command.log").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("order", [(COLD, HOT), (HOT, COLD)])
def test_the_pair_with_the_best_worst_point_wins_in_either_order(tmp_path, order):
    first = {(2, 5): {"nfet": 40, "pfet": 30}, (3, 5): {"nfet": 50, "pfet": 35}}
    second = {(2, 5): {"nfet": 45, "pfet": 20}, (3, 5): {"nfet": 60, "pfet": 10}}
    folder = write_points(tmp_path, {order[0]: first, order[1]: second})
    ranked = sizing.choose_taps(sizing.read_tap_margins(folder))
    # hand: (2, 5) worst 20 mV at the second point, (3, 5) worst 10 mV there
    assert ranked[0][2] == (2, 5) and ranked[0][0] == 20 and ranked[0][3] == order[1]


@pytest.mark.parametrize("gap, winner", [(0.9, (3, 5)), (1.1, (2, 5))])
def test_a_tie_within_one_millivolt_goes_to_the_other_side(tmp_path, gap, winner):
    margins = {COLD: {(2, 5): {"nfet": 30, "pfet": 20}, (3, 5): {"nfet": 70, "pfet": 20 - gap}}}
    ranked = sizing.choose_taps(sizing.read_tap_margins(write_points(tmp_path, margins)))
    assert ranked[0][2] == winner


def grid(best: tuple, best_margin: float = 30, others: float = 20) -> dict:
    """Taps 1 to 4 by 4 to 7, BEST at BEST_MARGIN on both sides."""
    return {(tap_n, tap_p): {side: best_margin if (tap_n, tap_p) == best else others
                             for side in sizing.SIDES}
            for tap_n in range(1, 5) for tap_p in range(4, 8)}


def test_format_passes_only_the_best_drawn_pair(tmp_path):
    folder = write_points(tmp_path, {COLD: grid((3, 5))}, rest=grid((3, 5)))
    ranked = sizing.choose_taps(sizing.read_tap_margins(folder))
    assert sizing.format_taps(ranked, (3, 5)).endswith("taps: PASS\n")
    assert sizing.format_taps(ranked, (2, 5)).endswith("taps: FAIL\n")
    with pytest.raises(SizingError, match="not among"):
        sizing.format_taps(ranked, (9, 12))


HEALTHY_LOG = "taps_n2_p5_nfet_mv = 1\ntaps_n2_p5_pfet_mv = 1\n"


def write_logs(folder: Path, logs: dict) -> Path:
    """Every point of the grid, LOGS in place of the healthy log."""
    for name in GRID + [name for name in logs if name not in GRID]:
        (folder / name).mkdir()
        if logs.get(name, HEALTHY_LOG) is not None:
            (folder / name / "command.log").write_text(logs.get(name, HEALTHY_LOG))
    return folder


@pytest.mark.parametrize("logs, message", [
    ({COLD: "taps_n2_p5_nfet_mv = 3\n"}, "lack a side"),
    ({COLD: "taps_n2_p5_nfet_mv = three\n"}, "not a number"),
    ({COLD: "taps_n2_p5_mv = 3\n"}, "does not parse"),
    ({COLD: "drawn_tap_n = 2\n"}, "holds no tap margin"),
    ({HOT: "taps_n3_p5_nfet_mv = 1\ntaps_n3_p5_pfet_mv = 1\n"}, "one set"),
])
def test_missing_or_garbled_runs_fail(tmp_path, logs, message):
    with pytest.raises(SizingError, match=message):
        sizing.read_tap_margins(write_logs(tmp_path, logs))


@pytest.mark.parametrize("place", ["empty", "absent"])
def test_no_point_at_all_fails(tmp_path, place):
    folder = tmp_path if place == "empty" else tmp_path / "absent"
    with pytest.raises(SizingError, match="no point of the taps bench"):
        sizing.read_tap_margins(folder)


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
    """POINTS by name, every other point of the grid as the first of them."""
    first = next(iter(points.values()))
    for name in GRID + [name for name in points if name not in GRID]:
        (folder / name).mkdir(parents=True)
        (folder / name / "command.log").write_text(taps_log(points.get(name, first)))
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
    code, out, err = run_taps(tmp_path, {COLD: drawn_grid(value)}, capsys)
    assert code == 2 and "taps: PASS" not in out
    assert "not a finite number" in err


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_a_candidate_of_no_finite_margin_fails_too(tmp_path, capsys, value):
    margins = drawn_grid(30.0)
    margins[(DRAWN[0] + 1, DRAWN[1])]["pfet"] = value
    code, out, err = run_taps(tmp_path, {COLD: margins}, capsys)
    assert code == 2 and "not a finite number" in err


def test_a_log_of_the_drawn_pair_alone_fails(tmp_path, capsys):
    code, out, err = run_taps(tmp_path, {COLD: {DRAWN: {"nfet": -500, "pfet": -500}}}, capsys)
    assert code == 2 and "taps: PASS" not in out
    assert "a neighbour of the drawn taps" in err


@pytest.mark.parametrize("drawn_value, code", [(-0.001, 1), (0.0, 0), (0.001, 0), (-500, 1)])
def test_a_negative_drawn_margin_fails_even_as_the_best(tmp_path, capsys, drawn_value, code):
    # every neighbour lower still, so the drawn pair is the best
    result, out, _ = run_taps(tmp_path, {COLD: drawn_grid(drawn_value, others=-600)}, capsys)
    assert result == code
    assert out.endswith("taps: PASS\n" if code == 0 else "taps: FAIL\n")


def test_the_least_side_is_found_in_either_side(tmp_path):
    # hand: (2, 5) least 20 mV on its PMOS side, (3, 5) least 15 mV on its NMOS side
    margins = {COLD: {(2, 5): {"nfet": 50, "pfet": 20}, (3, 5): {"nfet": 15, "pfet": 60}}}
    ranked = sizing.choose_taps(sizing.read_tap_margins(write_points(tmp_path, margins)))
    assert [entry[2] for entry in ranked] == [(2, 5), (3, 5)]
    assert ranked[0][:2] == (20, 50) and ranked[1][:2] == (15, 60)


@pytest.mark.parametrize("first", [True, False])
def test_the_best_pair_wins_wherever_it_stands_in_the_log(tmp_path, first):
    margins = {(2, 5): {"nfet": 40, "pfet": 40}, (3, 5): {"nfet": 10, "pfet": 10},
               (4, 5): {"nfet": 12, "pfet": 12}}
    order = list(margins) if first else list(reversed(margins))
    folder = write_points(tmp_path, {COLD: {taps: margins[taps] for taps in order}})
    assert sizing.choose_taps(sizing.read_tap_margins(folder))[0][2] == (2, 5)


@pytest.mark.parametrize("drawn, neighbours", [
    ((20, 45), [(19, 45), (21, 45), (20, 44), (20, 46)]),
    ((1, 47), [(2, 47), (1, 46)]),
    ((20, 21), [(19, 21), (20, 22)]),
])
def test_neighbours_stay_in_order_inside_the_string(drawn, neighbours):
    assert sizing.tap_neighbours(drawn, 48) == neighbours


@pytest.mark.parametrize("logs, message", [
    ({COLD: "taps_n2_p5_nfet_mv = 1\ntaps_n2_p5_nfet_mv = 2\ntaps_n2_p5_pfet_mv = 1\n"},
     "given twice"),
    ({COLD: "taps_n2_p5_nfet_mv = 1 mV\ntaps_n2_p5_pfet_mv = 1\n"}, "does not parse"),
])
def test_repeated_or_trailing_margins_fail(tmp_path, logs, message):
    with pytest.raises(SizingError, match=message):
        sizing.read_tap_margins(write_logs(tmp_path, logs))


def test_a_log_that_is_a_folder_is_a_one_line_error(tmp_path, capsys):
    write_logs(tmp_path, {COLD: None})
    (tmp_path / COLD / "command.log").mkdir()
    assert sizing.main(["taps", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.startswith("sizing: ERROR cannot read") and err.count("\n") == 1


# ------------------------------------------------------------------
# Cases of the review of aacaf90
# ------------------------------------------------------------------
# Each passed the tap choice of aacaf90 (taps: PASS): a single point
# holding the drawn pair and its four neighbours, a point folder with
# no command.log, and an indented figure added to a passing log.
def test_a_single_point_fails(tmp_path, capsys):
    (tmp_path / "tt_temp_27.0").mkdir()
    (tmp_path / "tt_temp_27.0" / "command.log").write_text(taps_log(drawn_grid(50.0)))
    assert sizing.main(["taps", str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert "taps: PASS" not in captured.out
    assert "lacks 14 of the 15 points" in captured.err and "tt at -40 C" in captured.err


@pytest.mark.parametrize("name", ["tt_temp_-40.0", "fs_temp_85.0"])
def test_one_point_less_fails_and_is_named(tmp_path, capsys, name):
    points = {point: drawn_grid(50.0) for point in GRID if point != name}
    for point, margins in points.items():
        (tmp_path / point).mkdir()
        (tmp_path / point / "command.log").write_text(taps_log(margins))
    assert sizing.main(["taps", str(tmp_path)]) == 2
    corner, temp = name.split("_temp_")
    assert f"lacks 1 of the 15 points: {corner} at {float(temp):g} C" in capsys.readouterr().err


def test_the_full_grid_passes(tmp_path, capsys):
    code, out, _ = run_taps(tmp_path, {COLD: drawn_grid(50.0)}, capsys)
    assert code == 0 and out.endswith("taps: PASS\n")
    assert len(list(tmp_path.glob("*/command.log"))) == 15


def test_the_names_of_signoff_run_are_read_too(tmp_path, capsys):
    # signoff run writes tt_temp_27 where signoff sim writes tt_temp_27.0
    for point in GRID:
        (tmp_path / point.replace(".0", "")).mkdir()
        (tmp_path / point.replace(".0", "") / "command.log").write_text(taps_log(drawn_grid(50.0)))
    assert sizing.main(["taps", str(tmp_path)]) == 0


@pytest.mark.parametrize("name, message", [
    ("tt_temp_27", "repeats the point"),
    ("tt_27", "is no point of the grid"),
    ("tt_temp_125.0", "is no point of the grid"),
    ("nokit_temp_27.0", "is no point of the grid"),
])
def test_a_point_outside_the_grid_or_twice_fails(tmp_path, capsys, name, message):
    code, out, err = run_taps(tmp_path, {COLD: drawn_grid(50.0), name: drawn_grid(50.0)}, capsys)
    assert code == 2 and "taps: PASS" not in out
    assert message in err


@pytest.mark.parametrize("name", [COLD, HOT])
def test_a_point_folder_without_its_log_fails(tmp_path, capsys, name):
    write_logs(tmp_path, {name: None})
    assert sizing.main(["taps", str(tmp_path)]) == 2
    assert f"{name} holds no command.log" in capsys.readouterr().err


@pytest.mark.parametrize("line, message", [
    ("  taps_n20_p45_nfet_mv = -500", "given twice"),
    ("\ttaps_n20_p45_nfet_mv = -500", "given twice"),
    ("note taps_n20_p45_nfet_mv = -500", "does not parse"),
])
def test_an_indented_or_run_in_figure_is_read(tmp_path, capsys, line, message):
    run_taps(tmp_path, {COLD: drawn_grid(50.0)}, capsys)
    log = tmp_path / HOT / "command.log"
    log.write_text(log.read_text() + line + "\n")
    assert sizing.main(["taps", str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert "taps: PASS" not in captured.out and message in captured.err


def test_an_indented_figure_alone_counts(tmp_path, capsys):
    # the drawn pair's NMOS figure only indented, at -500 mV at one point
    run_taps(tmp_path, {COLD: drawn_grid(50.0)}, capsys)
    log = tmp_path / HOT / "command.log"
    log.write_text(log.read_text().replace("taps_n20_p45_nfet_mv = 50.0",
                                           "    taps_n20_p45_nfet_mv = -500"))
    code, out, _ = (sizing.main(["taps", str(tmp_path)]), *capsys.readouterr())
    assert code == 1 and out.endswith("taps: FAIL\n")
    assert "lesser -500.000 mV" in out


# ------------------------------------------------------------------
# ASCII numbers
# ------------------------------------------------------------------
# float() and \d read Arabic-Indic digits and underscores, which no
# plain decimal number holds.
@pytest.mark.parametrize("value", ["\u0665\u0660.000", "\u0661.5", "5_0", "1_0e-02"])
def test_a_margin_of_no_ascii_number_fails(tmp_path, capsys, value):
    run_taps(tmp_path, {COLD: drawn_grid(50.0)}, capsys)
    log = tmp_path / HOT / "command.log"
    log.write_text(log.read_text().replace("taps_n20_p45_nfet_mv = 50.0",
                                           f"taps_n20_p45_nfet_mv = {value}"))
    assert sizing.main(["taps", str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert "taps: PASS" not in captured.out and "is not a number" in captured.err


@pytest.mark.parametrize("old, new", [("taps_n20_", "taps_n\u0662\u0660_"),
                                      ("_p45_", "_p\u0664\u0665_")])
def test_taps_of_no_ascii_digits_fail(tmp_path, capsys, old, new):
    run_taps(tmp_path, {COLD: drawn_grid(50.0)}, capsys)
    log = tmp_path / HOT / "command.log"
    text = log.read_text()
    log.write_text(text.replace(f"{old}", f"{new}", 1))
    assert sizing.main(["taps", str(tmp_path)]) == 2
    assert "does not parse" in capsys.readouterr().err


def test_a_point_of_no_ascii_temperature_fails(tmp_path, capsys):
    run_taps(tmp_path, {COLD: drawn_grid(50.0)}, capsys)
    (tmp_path / "tt_temp_27.0").rename(tmp_path / "tt_temp_\u0662\u0667.0")
    assert sizing.main(["taps", str(tmp_path)]) == 2
    assert "is no point of the grid" in capsys.readouterr().err


# ------------------------------------------------------------------
# Lines as ngspice prints them
# ------------------------------------------------------------------
# Cases of the review of 88c6bb1. A newline alone ends a line, so a
# line separator inside a figure's line garbles it, and a byte that
# is not UTF-8 is no figure.
def test_a_line_separator_inside_a_figure_fails(tmp_path):
    logs = {COLD: "taps_n2_p5_nfet_mv = 1\u2028taps_n2_p5_pfet_mv = 1\n"}
    with pytest.raises(SizingError, match="does not parse"):
        sizing.read_tap_margins(write_logs(tmp_path, logs))


def test_a_log_byte_that_is_not_utf8_fails(tmp_path):
    write_logs(tmp_path, {})
    (tmp_path / COLD / "command.log").write_bytes(b"taps_n2_p5_nfet_mv = 1\xff\n"
                                                  b"taps_n2_p5_pfet_mv = 1\n")
    with pytest.raises(SizingError, match="byte 0xff is not UTF-8"):
        sizing.read_tap_margins(tmp_path)
