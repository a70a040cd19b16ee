# ------------------------------------------------------------------
# test_primitives.py: patterns, sizes and netlists of primitives
# ------------------------------------------------------------------
import re

import pytest

from eldgrain import build
from eldgrain.cells import CELLS
from eldgrain.magic import LayoutError, Script
from eldgrain.primitives import diff_pair, mirror
from eldgrain.primitives.rows import Array, Row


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
def gate_area_um2(cell, device_index):
    _, _, parameters, _, _, netlist = build.generate(cell)
    device = netlist["devices"][device_index]
    return device["fingers"] * parameters["width"] * parameters["length"] / 1e6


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
        fingers = sum(device["fingers"] for device in netlist["devices"])
        assert len(names) == fingers + netlist["dummies"]["count"]


def test_unknown_cell_fails():
    with pytest.raises(LayoutError, match="unknown cell"):
        build.generate("nokit_cell")
