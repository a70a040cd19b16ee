# ------------------------------------------------------------------
# test_primitives.py: patterns, sizes and netlists of primitives
# ------------------------------------------------------------------
import re

import pytest

from eldgrain import build
from eldgrain.cells import CELLS
from eldgrain.magic import LayoutError, Script
from eldgrain.primitives import cascode, diff_pair, mirror, rings
from eldgrain.primitives.rows import FLAVOURS, Array, Row


# ------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------
def test_pair_rows_are_mirrored():
    assert diff_pair.row_units(0) == ["A", "B", "B", "A"]
    assert diff_pair.row_units(1) == ["B", "A", "A", "B"]


def test_mirror_two_to_three_is_babab():
    assert mirror.palindrome([2, 3]) == [1, 0, 1, 0, 1]
    assert mirror.palindrome([3, 2]) == [0, 1, 0, 1, 0]


def test_mirror_rows_are_symmetric():
    for counts in ([4, 6, 6], [6, 4, 6], [2, 2], [1, 4, 2]):
        order = mirror.palindrome(counts)
        assert order == order[::-1]
        assert [order.count(index) for index in range(len(counts))] == counts


def test_mirror_refuses_two_odd_counts_in_a_row():
    with pytest.raises(LayoutError, match="more than one odd"):
        mirror.palindrome([2, 3, 3])


def test_mirror_counts_must_divide_into_rows():
    assert mirror.row_counts([2, 3], 2, 2) == [2, 3]
    with pytest.raises(LayoutError, match="do not divide"):
        mirror.row_counts([2, 3], 1, 2)
    with pytest.raises(LayoutError):
        mirror.row_counts([2, 3], 1, 0)


def test_pair_fingers_must_fill_the_rows():
    assert diff_pair.unit_fingers(8, 2) == 2
    for fingers, rows in ((6, 1), (8, 3), (0, 1), (4, 0)):
        with pytest.raises(LayoutError):
            diff_pair.unit_fingers(fingers, rows)


def test_row_needs_one_region_more_than_gates():
    with pytest.raises(LayoutError):
        Row(gates=["G", "G"], regions=["S", "D"])


def test_array_refuses_short_gates_and_unknown_devices():
    row = Row(gates=["G"], regions=["S", "D"])
    with pytest.raises(LayoutError, match="below"):
        Array("pfet_01v8_lvt", 2000, 300, [row], "B", ["G", "S", "D", "B"])
    with pytest.raises(LayoutError, match="unknown device"):
        Array("nokit_fet", 2000, 500, [row], "B", ["G", "S", "D", "B"])
    with pytest.raises(LayoutError, match="has no port"):
        Array("nfet_01v8", 2000, 500, [row], "B", ["G", "S", "B"])


def test_script_refuses_off_grid_coordinates():
    script = Script("cell")
    with pytest.raises(LayoutError, match="grid"):
        script.paint("m1", 0, 0, 1002, 500)


# ------------------------------------------------------------------
# Sizes of the test cells
# ------------------------------------------------------------------
def fingers_of(netlist: dict) -> list:
    """Fingers of each device a netlist draws, dummies aside."""
    if "inner" in netlist:
        return fingers_of(netlist["inner"])
    if netlist["template"] == "mirror.spice.j2":
        return [device["fingers"] for device in netlist["devices"]]
    if netlist["template"] == "cascode.spice.j2":
        return [netlist["fingers"]] * 4
    return [netlist["fingers"]] * 2


def dummies_of(netlist: dict) -> int:
    if "inner" in netlist:
        return dummies_of(netlist["inner"])
    return len(netlist["dummy_nets"]) if "dummy_nets" in netlist else netlist["dummies"]


def gate_area_um2(cell, device_index):
    _, _, parameters, _, _, netlist = build.generate(cell)
    fingers = fingers_of(netlist)[device_index]
    return fingers * parameters["width"] * parameters["length"] / 1e6


def test_ota_pairs_hold_400_um2_per_device_in_two_rows():
    for cell in ("pair_n_ota", "pair_p_ota"):
        assert gate_area_um2(cell, 0) == pytest.approx(400)
        assert gate_area_um2(cell, 1) == pytest.approx(400)
        assert CELLS[cell][2]["rows"] >= 2


def test_mirror_ratios_are_drawn_in_unit_fingers():
    # hand values: 2:3 of 32 um2 fingers, 8 and 12 fingers
    assert gate_area_um2("mirror_n_ota", 0) == pytest.approx(256)
    assert gate_area_um2("mirror_n_ota", 1) == pytest.approx(384)
    assert gate_area_um2("mirror3_p_ota", 2) == pytest.approx(72)


# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------
def test_netlists_have_their_ports_and_no_multiplier(tmp_path):
    from spicelib import SpiceEditor

    for cell in CELLS:
        text = build.render_netlist(cell)
        devices = [line for line in text.splitlines() if line.startswith("X")]
        assert not any(re.search(r"\bm\s*=", line, re.IGNORECASE)
                       for line in devices)
        _, _, parameters, _, _, netlist = build.generate(cell)
        header = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE)
        assert header.group(1).split() == netlist["ports"]
        # spicelib reads the body as a netlist of kit subcircuits
        path = tmp_path / f"{cell}.spice"
        body = [line for line in text.splitlines()
                if not line.startswith((".subckt", ".ends"))]
        path.write_text("* " + cell + "\n" + "\n".join(body) + "\n.end\n")
        editor = SpiceEditor(str(path))
        names = editor.get_components("X")
        if CELLS[cell][1] in FLAVOURS:
            assert len(names) == sum(fingers_of(netlist)) + dummies_of(netlist)
        else:
            assert names


def test_unknown_cell_fails():
    with pytest.raises(LayoutError, match="unknown cell"):
        build.generate("nokit_cell")


@pytest.mark.parametrize("argv, message", [
    (["netlist"], "netlist needs at least one cell name"),
    (["layout"], "layout needs at least one cell name"),
    (["cells", "pair_n_small"], "cells takes no cell names"),
])
def test_command_line_refuses_calls_that_do_nothing(argv, message, capsys):
    with pytest.raises(SystemExit) as exit:
        build.main(argv)
    assert exit.value.code == 2
    assert message in capsys.readouterr().err


def test_command_line_lists_every_cell(capsys):
    assert build.main(["cells"]) == 0
    assert capsys.readouterr().out.split() == list(build.CELLS)


# ------------------------------------------------------------------
# Cascode stacks and rings
# ------------------------------------------------------------------
def test_cascode_unit_is_in_line_and_symmetric():
    row = cascode.build_row(["A"], 1, 4000, 1000, "B")
    assert row.gates == ["B", "G", "GC", "GC", "G", "B"]
    assert row.regions == ["S", "S", "XA", "DA", "XA", "S", "S"]
    assert row.lengths == [4000, 4000, 1000, 1000, 4000, 4000]


def test_cascode_fingers_must_fill_the_rows():
    with pytest.raises(LayoutError):
        cascode.generate("nfet_01v8", 1000, 500, 500, fingers=6, rows=1)
    with pytest.raises(LayoutError):
        cascode.generate("nfet_01v8", 1000, 500, 500, fingers=8, rows=0)


def test_row_needs_one_length_per_gate():
    with pytest.raises(LayoutError, match="one length per gate"):
        Row(gates=["G", "G"], regions=["S", "D", "S"], lengths=[500])


def test_ring_adds_only_a_new_port():
    ringed, intent, _ = rings.generate("nfet_01v8", "dnwell", "diff_pair", "VDD",
                                       width=2000, length=500, fingers=4, rows=1)
    assert ringed.ports == ["GA", "GB", "DA", "DB", "S", "B", "VDD"]
    assert [ring["layer"] for ring in intent["rings"]] == ["nwell", "ntap"]
    ringed, _, _ = rings.generate("pfet_01v8_lvt", "ntap", "diff_pair", "S", bulk="S",
                                  width=2000, length=500, fingers=4, rows=1)
    assert ringed.ports == ["GA", "GB", "DA", "DB", "S"]


def test_ring_refuses_unknown_kinds():
    with pytest.raises(LayoutError, match="ring kind"):
        rings.generate("nfet_01v8", "nokit_ring", "diff_pair", "VSS",
                       width=2000, length=500, fingers=4, rows=1)
    with pytest.raises(LayoutError, match="no primitive"):
        rings.generate("nfet_01v8", "ptap", "nokit_cell", "VSS")


# ------------------------------------------------------------------
# Centred mirrors, own gate buses and cascode pairs
# ------------------------------------------------------------------
def positions(order: list) -> dict:
    """Unit positions of each device about the row's centre."""
    half = len(order) // 2
    return {device: [index - half for index, unit in enumerate(order) if unit == device]
            for device in set(order) if device != mirror.DUMMY_UNIT}


@pytest.mark.parametrize("counts", [[2, 3, 3], [3, 3, 2], [3, 2, 3], [2, 2], [2, 2, 4]])
def test_centred_order_puts_every_device_on_the_centre(counts):
    order = mirror.centred(counts)
    assert order[len(order) // 2] == mirror.DUMMY_UNIT
    assert order.count(mirror.DUMMY_UNIT) == 1
    for device, places in positions(order).items():
        assert len(places) == counts[device]
        assert sum(places) == 0


def test_centred_order_at_the_unit_limit_completes():
    # 12 units, 34650 distinct orders of 4:4:4
    order = mirror.centred([4, 4, 4])
    assert len(order) == 13 and order[6] == mirror.DUMMY_UNIT


def test_centred_order_of_the_ota_mirror_interleaves_every_unit():
    # positions -4 to 4: M4 at -4, 1, 3, M5 at -3, -1, 4, M3 at -2, 2
    assert mirror.centred([2, 3, 3]) == [1, 2, 0, 2, mirror.DUMMY_UNIT, 1, 0, 1, 2]


@pytest.mark.parametrize("counts, message", [
    ([2, 3], "do not centre"),               # odd total
    ([4, 5, 5], "do not centre"),            # 14 units, past the search
    ([1, 3], "no centred order"),            # 1 at one side cannot balance 3
])
def test_centred_order_refuses(counts, message):
    with pytest.raises(LayoutError, match=message):
        mirror.centred(counts)


def test_centred_mirror_rows_run_back_to_front_with_dummy_units():
    array, intent, netlist = mirror.generate("nfet_01v8", 2000, 1000, [4, 6, 6], 1, 2,
                                             bulk="S", own_gates=(1,), centre_dummy=True)
    first, second = array.rows
    assert first.gates == second.gates[::-1]
    assert first.gates.count("S") == 4 and first.gates.count("G1") == 4
    assert netlist["dummies"] == 8
    assert netlist["ports"] == ["G", "G1", "S", "D1", "D2", "D3"]
    assert intent["groups"][0]["members"]["D1"]["gate"] == "G1"


def test_own_gate_must_name_a_device():
    for own in ((0,), (4,), ("1",)):
        with pytest.raises(LayoutError, match="names no device"):
            mirror.generate("nfet_01v8", 2000, 1000, [2, 3, 3], 2, 1, own_gates=own)


def test_cascode_pair_breaks_between_the_two_sources():
    row = cascode.pair_row(["A", "B", "B", "A"], 2, "B")
    assert row.gates == ["B", "GC", "GC", "|", "GC", "GC", "GC", "GC", "|", "GC", "GC", "B"]
    assert row.regions == ["XA", "XA", "DA", "XA", "XB", "DB", "XB", "DB", "XB",
                           "XA", "DA", "XA", "XA"]


def test_cascode_pair_fingers_must_fill_the_rows():
    array, intent, netlist = cascode.generate_pair("nfet_01v8", 1500, 1000, 4)
    assert array.ports == ["GC", "XA", "XB", "DA", "DB", "B"]
    assert netlist["dummy_nets"] == ["XA", "XA"]
    _, _, netlist = cascode.generate_pair("nfet_01v8", 1500, 1000, 8, rows=2)
    assert netlist["dummy_nets"] == ["XA", "XA", "XB", "XB"]
    assert intent["groups"][0]["rows"] is True
    for fingers, rows in ((6, 1), (4, 2), (4, 0)):
        with pytest.raises(LayoutError):
            cascode.generate_pair("nfet_01v8", 1500, 1000, fingers, rows=rows)


def diffusion_boxes(script: Script) -> list:
    lines = script.lines
    return [lines[index - 1] for index, line in enumerate(lines) if line == "paint ndiff"]


def test_break_cuts_the_diffusion_and_draws_no_gate():
    array, _, _ = cascode.generate_pair("nfet_01v8", 1500, 1000, 4)
    script = Script("case")
    array.draw(script)
    assert len(diffusion_boxes(script)) == 3
    assert sum(line == "paint nfet" for line in script.lines) == 10


def test_break_narrower_than_the_diffusion_spacing_is_refused():
    row = Row(gates=["G", "|", "G"], regions=["S", "D", "X", "S"], lengths=[500, 265, 500])
    with pytest.raises(LayoutError, match="diffusion break"):
        Array("nfet_01v8", 1000, 500, [row], "B", ["G", "S", "D", "X", "B"])
    row = Row(gates=["G", "|", "G"], regions=["S", "D", "X", "S"], lengths=[500, 270, 500])
    Array("nfet_01v8", 1000, 500, [row], "B", ["G", "S", "D", "X", "B"])
