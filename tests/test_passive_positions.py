# ------------------------------------------------------------------
# test_passive_positions.py: centroids of MiM, resistor and PNP units
# ------------------------------------------------------------------
import hashlib
import json
from pathlib import Path

import klayout.db as db
import pytest

from eldgrain.geometry import GeometryError, check_centroids, format_report

CELL   = "passive_case"
EXT_NM = 5

EXT_HEAD = """timestamp 0
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
"""

# ------------------------------------------------------------------
# Digests of a written GDS and .ext
# ------------------------------------------------------------------
def digest_file(ext) -> Path:
    return Path(ext).with_suffix(".sha256")


def record_digest(gds, ext):
    """The digest lines that the extraction step writes beside the .ext."""
    lines = [f"{hashlib.sha256(path.read_bytes()).hexdigest()}  {path.name}\n"
             for path in (Path(gds), Path(ext))]
    digest_file(ext).write_text("".join(lines))


# ------------------------------------------------------------------
# Device lines in Magic's form
# ------------------------------------------------------------------
def mim_line(x, y, top):
    return (f'device csubckt sky130_fd_pr__cap_mim_m3_1 {x // EXT_NM} {y // EXT_NM} '
            f'{x // EXT_NM + 1} {y // EXT_NM + 1} w=800 l=800 "None" "{top}" 3200 0 '
            f'"BOT" 0 1000,100')


def resistor_line(x, y, ends):
    return (f'device rsubckt sky130_fd_pr__res_xhigh_po_0p35 {x // EXT_NM} {y // EXT_NM} '
            f'{x // EXT_NM + 1} {y // EXT_NM + 1} l=1000 "SUB" "a_{x}_{y}#" 0 0 '
            f'"{ends[0]}" 70 0 "{ends[1]}" 70 0')


def pnp_line(x, y, emitter):
    return (f'device msubckt sky130_fd_pr__pnp_05v5_W3p40L3p40 {x // EXT_NM} {y // EXT_NM} '
            f'{x // EXT_NM + 1} {y // EXT_NM + 1} a1=11.56 "C" "B" 0 0 "{emitter}" 1360 0')


def write_case(tmp_path, shapes, lines, members):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    gds = tmp_path / f"{CELL}.gds"
    layout.write(str(gds))
    ext = tmp_path / f"{CELL}.ext"
    ext.write_text(EXT_HEAD + "\n".join(lines) + "\n")
    record_digest(gds, ext)
    intent = tmp_path / f"{CELL}.json"
    intent.write_text(json.dumps({"cell": CELL, "groups": [
        {"name": "array", "rows": False,
         "members": {name: {"terminal": net} for name, net in members.items()}}]}))
    return check_centroids(gds, ext, intent, CELL)


# ------------------------------------------------------------------
# MiM units: a 3x3 grid of 4 um top plates
# ------------------------------------------------------------------
def mim_case(tmp_path, feedback_slot):
    shapes, lines = [], []
    for slot in range(9):
        x, y = (slot % 3) * 6000, (slot // 3) * 6000
        shapes.append(((89, 44), (x, y, x + 4000, y + 4000)))
        lines.append(mim_line(x + 1000, y + 1000, "CF" if slot == feedback_slot else "CIN"))
    return write_case(tmp_path, shapes, lines, {"Cf": "CF", "Cin": "CIN"})


def test_mim_feedback_unit_at_the_centre_passes(tmp_path):
    report = mim_case(tmp_path, 4)
    assert report.passed
    # hand value: the centre top plate spans 6 to 10 um, so 8 um
    assert report.results[0].centroids["Cf"] == pytest.approx((8.0, 8.0))


def test_mim_feedback_unit_on_an_edge_fails(tmp_path):
    # the second reading's case 1: Cf along one edge of the Cin units
    report = mim_case(tmp_path, 7)
    assert not report.passed
    assert "centroid off (in y)" in format_report(report)


def test_mim_unit_without_a_top_plate_is_an_error(tmp_path):
    shapes = [((89, 44), (0, 0, 4000, 4000))]
    lines = [mim_line(1000, 1000, "CIN"), mim_line(9000, 9000, "CF")]
    with pytest.raises(GeometryError, match="lies in 0 capm shapes"):
        write_case(tmp_path, shapes, lines, {"Cf": "CF", "Cin": "CIN"})


def test_unit_of_no_listed_kind_is_an_error(tmp_path):
    shapes = [((89, 44), (0, 0, 4000, 4000))]
    lines = [mim_line(1000, 1000, "CIN"),
             mim_line(9000, 9000, "CF").replace("cap_mim_m3_1", "cap_var_lvt")]
    with pytest.raises(GeometryError, match="cap_var_lvt is not known"):
        write_case(tmp_path, shapes, lines, {"Cf": "CF", "Cin": "CIN"})


# ------------------------------------------------------------------
# Resistor bars: four bodies of 0.35 x 5 um
# ------------------------------------------------------------------
def resistor_case(tmp_path, order):
    shapes, lines = [], []
    for slot, half in enumerate(order):
        x = slot * 2000
        shapes.append(((66, 13), (x, 0, x + 350, 5000)))
        shapes.append(((79, 20), (x, 0, x + 350, 5000)))
        shapes.append(((66, 20), (x, -500, x + 350, 5500)))
        ends = ("A", f"M{slot}") if half == "A" else ("B", f"M{slot}")
        lines.append(resistor_line(x + 100, 1000, ends))
    return write_case(tmp_path, shapes, lines, {"first": "A", "second": "B"})


def test_resistor_halves_abba_pass(tmp_path):
    assert resistor_case(tmp_path, "ABBA").passed


def test_resistor_halves_aabb_fail(tmp_path):
    report = resistor_case(tmp_path, "AABB")
    assert not report.passed
    # hand value: bars at 0.175, 2.175, 4.175, 6.175 um; AA mean 1.175, BB mean 5.175
    assert report.results[0].spread_x_nm == pytest.approx(4000)


# ------------------------------------------------------------------
# PNP emitters: nine bases of 10 um with a 3.4 um emitter each
# ------------------------------------------------------------------
def pnp_case(tmp_path, centre_slot):
    shapes, lines = [], []
    for slot in range(9):
        x, y = (slot % 3) * 12000, (slot // 3) * 12000
        shapes.append(((64, 20), (x, y, x + 10000, y + 10000)))
        shapes.append(((82, 44), (x, y, x + 10000, y + 10000)))
        shapes.append(((65, 20), (x + 3300, y + 3300, x + 6700, y + 6700)))
        shapes.append(((94, 20), (x + 3000, y + 3000, x + 7000, y + 7000)))
        lines.append(pnp_line(x + 500, y + 500, "E1" if slot == centre_slot else "E2"))
    return write_case(tmp_path, shapes, lines, {"E1": "E1", "E2": "E2"})


def test_pnp_centre_emitter_passes(tmp_path):
    report = pnp_case(tmp_path, 4)
    assert report.passed
    # hand value: the centre emitter spans 15.3 to 18.7 um, so 17 um
    assert report.results[0].centroids["E1"] == pytest.approx((17.0, 17.0))


def test_pnp_corner_emitter_fails(tmp_path):
    report = pnp_case(tmp_path, 0)
    assert not report.passed
    assert "centroid off (in x and y)" in format_report(report)


def test_pnp_base_with_two_emitters_is_an_error(tmp_path):
    shapes = [((64, 20), (0, 0, 10000, 10000)), ((82, 44), (0, 0, 10000, 10000)),
              ((65, 20), (1000, 1000, 3000, 3000)), ((65, 20), (5000, 5000, 7000, 7000)),
              ((94, 20), (0, 0, 10000, 10000))]
    with pytest.raises(GeometryError, match="2 emitters"):
        write_case(tmp_path, shapes, [pnp_line(500, 500, "E1")], {"E1": "E1", "E2": "E2"})


# ------------------------------------------------------------------
# Cases of the fresh review of this change
# ------------------------------------------------------------------
def test_resistor_body_is_the_poly_under_the_marker(tmp_path):
    # wide markers at ABBA slots with the B bars 300 nm inside theirs
    shapes, lines = [], []
    for slot, half in enumerate("ABBA"):
        x = slot * 2000
        shift = 300 if half == "B" else 0
        shapes.append(((66, 13), (x, 0, x + 1000, 5000)))
        shapes.append(((79, 20), (x, 0, x + 1000, 5000)))
        shapes.append(((66, 20), (x + shift, -500, x + shift + 350, 5500)))
        lines.append(resistor_line(x + shift, 1000, (half, f"M{slot}")))
    report = write_case(tmp_path, shapes, lines, {"first": "A", "second": "B"})
    assert report.results[0].spread_x_nm == pytest.approx(300)


def test_one_marker_over_four_bars_passes(tmp_path):
    shapes, lines = [((66, 13), (0, 0, 6350, 5000)), ((79, 20), (0, 0, 6350, 5000))], []
    for slot, half in enumerate("ABBA"):
        x = slot * 2000
        shapes.append(((66, 20), (x, -500, x + 350, 5500)))
        lines.append(resistor_line(x, 1000, (half, f"M{slot}")))
    assert write_case(tmp_path, shapes, lines, {"first": "A", "second": "B"}).passed


def test_two_resistor_models_on_one_body_are_an_error(tmp_path):
    shapes = [((66, 13), (0, 0, 350, 5000)), ((66, 20), (0, -500, 350, 5500)),
              ((79, 20), (0, 0, 350, 5000))]
    lines = [resistor_line(0, 1000, ("A", "M0")),
             resistor_line(100, 2000, ("B", "M1")).replace("res_xhigh_po", "res_high_po")]
    with pytest.raises(GeometryError, match="shares its poly body"):
        write_case(tmp_path, shapes, lines, {"first": "A", "second": "B"})


def test_pnp_bases_in_one_well_take_their_markers(tmp_path):
    shapes, lines = [((64, 20), (0, 0, 34000, 34000))], []
    for slot in range(9):
        x, y = (slot % 3) * 12000, (slot // 3) * 12000
        shapes.append(((82, 44), (x, y, x + 10000, y + 10000)))
        shapes.append(((65, 20), (x + 3300, y + 3300, x + 6700, y + 6700)))
        shapes.append(((94, 20), (x + 3000, y + 3000, x + 7000, y + 7000)))
        lines.append(pnp_line(x + 500, y + 500, "E1" if slot == 4 else "E2"))
    assert write_case(tmp_path, shapes, lines, {"E1": "E1", "E2": "E2"}).passed


def test_mim_unit_over_a_gate_keeps_its_plate(tmp_path):
    shapes, lines = [], []
    for slot in range(9):
        x, y = (slot % 3) * 6000, (slot // 3) * 6000
        shapes.append(((89, 44), (x, y, x + 4000, y + 4000)))
        lines.append(mim_line(x, y, "CF" if slot == 4 else "CIN"))
    shapes += [((66, 20), (-50, -500, 50, 500)), ((65, 20), (-300, -200, 300, 200)),
               ((93, 44), (-300, -200, 300, 200))]
    lines.append('device msubckt sky130_fd_pr__nfet_01v8 -10 -40 -9 -39 l=20 w=80 "VSS" "G" 40 0 '
                 '"S0" 80 0 "D0" 80 0')
    assert write_case(tmp_path, shapes, lines, {"Cf": "CF", "Cin": "CIN"}).passed


def test_top_plate_named_by_no_device_is_an_error(tmp_path):
    shapes, lines = [], []
    for slot in range(9):
        x, y = (slot % 3) * 6000, (slot // 3) * 6000
        shapes.append(((89, 44), (x, y, x + 4000, y + 4000)))
        lines.append(mim_line(x + 1000, y + 1000, "CF" if slot == 4 else "CIN"))
    shapes.append(((89, 44), (18000, 6000, 22000, 10000)))
    with pytest.raises(GeometryError, match="named by no device line"):
        write_case(tmp_path, shapes, lines, {"Cf": "CF", "Cin": "CIN"})


def test_equiv_cycle_keeps_one_name(tmp_path):
    shapes, lines = [], []
    for slot in range(9):
        x, y = (slot % 3) * 6000, (slot // 3) * 6000
        shapes.append(((89, 44), (x, y, x + 4000, y + 4000)))
        lines.append(mim_line(x + 1000, y + 1000, "CF" if slot == 4 else "CIN"))
    lines += ['equiv "CF" "FB"', 'equiv "FB" "CF"']
    assert write_case(tmp_path, shapes, lines, {"Cf": "CF", "Cin": "CIN"}).passed
