# ------------------------------------------------------------------
# test_geometry.py: centroid check on synthetic layouts
# ------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from eldgrain.geometry import GeometryError, check_centroids, format_report

# ------------------------------------------------------------------
# Synthetic layouts
# ------------------------------------------------------------------
ROOT       = Path(__file__).resolve().parents[1]
CELL       = "geometry_case"
EXT_NM     = 5                  # ext unit of scale 1000 1 500000
WIDTH      = 500                # gate length along x, nm
HEIGHT     = 2000               # gate width along y, nm
PITCH      = 1000
ROW_PITCH  = 3000
NETS       = {"A": "NA", "B": "NB", "C": "NC"}

EXT_HEAD = """timestamp 0
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
resistclasses 4400000 2200000 950000
parameters sky130_fd_pr__nfet_01v8 l=l w=w a1=as p1=ps a2=ad p2=pd
port "NA" 1 0 540 500 600 m1
node "a_400_0#" 622 84.0466 400 0 ndif 0 0
substrate "VSS" 0 0 -100 -200 m1 0 0
cap "a_200_0#" "a_100_n26#" 36.9654
"""

RESISTOR = ('device rsubckt sky130_fd_pr__res_xhigh_po_0p35 4000 4000 4001 4001 '
            'l=200 w=70 "VSS" "a_20000_20000#" 0 0 "R1" 70 0 "R2" 70 0')


def finger(x, y=0, net="NA", width=WIDTH, height=HEIGHT):
    return {"x": x, "y": y, "net": net, "width": width, "height": height}


def row(order, y=0):
    """One finger per letter, letters name the members."""
    return [finger(slot * PITCH, y, NETS[letter]) for slot, letter in enumerate(order)]


def rows(*orders):
    return [item for number, order in enumerate(orders) for item in row(order, number * ROW_PITCH)]


def moved(fingers, net, dx=0, dy=0, widen=0):
    return [dict(item, x=item["x"] + dx, y=item["y"] + dy, width=item["width"] + widen)
            if item["net"] == net else item for item in fingers]


def group(name="pair", members="AB", rows=False):
    return {"name": name, "rows": rows,
            "members": {letter: {"gate": NETS[letter]} for letter in members}}


def device_line(item):
    x, y = item["x"] // EXT_NM, item["y"] // EXT_NM
    length, width = item["width"] // EXT_NM, item["height"] // EXT_NM
    return (f'device msubckt sky130_fd_pr__nfet_01v8 {x} {y} {x + 1} {y + 1} '
            f'l={length} w={width} "VSS" "{item["net"]}" {2 * length} 0 '
            f'"a_{x}_{y}#" {width} 0 "OUT/{item["net"]}" {width} 0')


def write_case(build, fingers, groups, extra=()):
    """Draw the fingers as poly over diff, write ext and intent."""
    for item in fingers:
        assert all(item[key] % EXT_NM == 0 for key in ("x", "y", "width", "height"))
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    diff, poly, tap = layout.layer(65, 20), layout.layer(66, 20), layout.layer(65, 44)
    for item in fingers:
        x0, y0 = item["x"], item["y"]
        x1, y1 = x0 + item["width"], y0 + item["height"]
        top.shapes(diff).insert(db.Box(x0 - 200, y0, x1 + 200, y1))
        top.shapes(poly).insert(db.Box(x0, y0 - 100, x1, y1 + 100))
        # tap under the poly end must not count as a gate
        top.shapes(tap).insert(db.Box(x0, y1 + 50, x1, y1 + 100))
    for folder in ("gds", "ext", "intent"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    layout.write(str(build / "gds" / f"{CELL}.gds"))
    lines = [device_line(item) for item in fingers] + list(extra)
    (build / "ext" / f"{CELL}.ext").write_text(EXT_HEAD + "\n".join(lines) + "\n")
    (build / "intent" / f"{CELL}.json").write_text(json.dumps({"cell": CELL, "groups": groups}))
    return build


def paths(build):
    return (build / "gds" / f"{CELL}.gds", build / "ext" / f"{CELL}.ext",
            build / "intent" / f"{CELL}.json")


def check(build):
    report = check_centroids(*paths(build), CELL)
    return report, format_report(report)


def line_of(text, label):
    return next(line for line in text.splitlines() if label in line)


# ------------------------------------------------------------------
# One grid step
# ------------------------------------------------------------------
def test_centred_pair_passes(tmp_path):
    report, text = check(write_case(tmp_path, row("ABBA"), [group(rows=True)]))
    assert report.passed
    assert text.endswith("centroid: PASS\n")
    assert report.results[0].centroids["A"] == pytest.approx((1.75, 1.0), abs=1e-9)


@pytest.mark.parametrize("dx, dy", [(5, 0), (0, 5)])
def test_one_grid_step_fails(tmp_path, dx, dy):
    fingers = moved(row("ABBA"), "NB", dx, dy)
    report, text = check(write_case(tmp_path, fingers, [group()]))
    result = report.results[0]
    assert not report.passed
    assert (result.spread_x_nm, result.spread_y_nm) == pytest.approx((dx, dy))
    assert "pair" in line_of(text, "FAIL centroid off")
    assert text.endswith("centroid: FAIL (1 of 1 groups)\n")


def test_half_step_passes(tmp_path):
    fingers = moved(row("ABBA"), "NB", widen=5)
    report, _ = check(write_case(tmp_path, fingers, [group(rows=True)]))
    assert report.passed
    assert report.results[0].spread_x_nm == pytest.approx(2.5)


@pytest.mark.parametrize("members", ["AB", "BA"])
@pytest.mark.parametrize("dx, dy", [(5, 0), (0, 5), (10, 5), (5, 10)])
def test_offset_lands_on_its_axis(tmp_path, members, dx, dy):
    fingers = moved(row("ABBA"), "NB", dx, dy)
    report, text = check(write_case(tmp_path, fingers, [group(members=members)]))
    result = report.results[0]
    assert (result.spread_x_nm, result.spread_y_nm) == pytest.approx((dx, dy))
    axes = " and ".join(axis for axis, step in (("x", dx), ("y", dy)) if step >= 5)
    assert f"FAIL centroid off (in {axes})" in text


# ------------------------------------------------------------------
# Three members
# ------------------------------------------------------------------
MIRROR = [  # x, net, width, giving centroids R 4997.5, M1 5000, M2 5002.5 nm
    (750, "M2", 505), (1750, "M1", 500), (2750, "R", 500), (3750, "M1", 500),
    (5750, "M2", 505), (6745, "R", 500), (7750, "M2", 505), (8750, "M1", 500),
]


@pytest.mark.parametrize("order", [("R", "M1", "M2"), ("M2", "M1", "R")])
def test_worst_pair_of_three(tmp_path, order):
    fingers = [finger(x, net=net, width=width) for x, net, width in MIRROR]
    members = {name: {"gate": name} for name in order}
    report, text = check(write_case(tmp_path, fingers, [
        {"name": "mirror", "members": members}]))
    result = report.results[0]
    first, second = (result.centroids[name][0] for name in order[:2])
    assert abs(first - second) * 1000 == pytest.approx(2.5)
    assert result.spread_x_nm == pytest.approx(5.0)
    assert "FAIL centroid off (in x)" in line_of(text, "mirror")


# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------
def test_row_order_hidden_by_mirrored_rows(tmp_path):
    report, text = check(write_case(tmp_path, rows("AABB", "BBAA"), [group(rows=True)]))
    whole, *row_results = report.results
    assert whole.passed and [result.row for result in row_results] == [1.0, 4.0]
    assert not any(result.passed for result in row_results)
    assert "FAIL centroid off (in x)" in line_of(text, "row y=1.000")
    assert "FAIL centroid off (in x)" in line_of(text, "row y=4.000")


def test_interleaved_rows_pass(tmp_path):
    report, _ = check(write_case(tmp_path, rows("ABBA", "BAAB"), [group(rows=True)]))
    assert report.passed and len(report.results) == 3


def test_member_missing_from_row_fails(tmp_path):
    report, text = check(write_case(tmp_path, rows("ABBA", "AAAA"), [group(rows=True)]))
    assert not report.results[2].passed
    assert "member B missing from row" in line_of(text, "row y=4.000")


# ------------------------------------------------------------------
# Members without position
# ------------------------------------------------------------------
def test_member_without_device_has_no_position(tmp_path):
    intent = group(members="AC")
    report, text = check(write_case(tmp_path, row("ABBA"), [intent]))
    assert not report.passed
    assert "FAIL centroid off (member C has no position)" in text


def test_resistor_without_a_body_is_an_error(tmp_path):
    # a resistor takes its place from its body, and this one has none
    intent = {"name": "pair", "members": {"A": {"gate": "NA"}, "R": {"diffusion": "R1"}}}
    with pytest.raises(GeometryError, match="lies in 0 poly body shapes"):
        check(write_case(tmp_path, row("ABBA"), [intent], extra=[RESISTOR]))


# ------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------
def test_area_weighted_centroid(tmp_path):
    fingers = [finger(500), finger(2500), finger(5000, width=1000), finger(3500, net="NB")]
    report, _ = check(write_case(tmp_path, fingers, [group()]))
    expected = (0.75 * 1 + 2.75 * 1 + 5.5 * 2) / 4
    assert report.results[0].centroids["A"] == pytest.approx((expected, 1.0), abs=1e-6)


# ------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------
def cut_device_line(build):
    ext = build / "ext" / f"{CELL}.ext"
    lines = ext.read_text().splitlines()
    lines[-1] = lines[-1].rsplit(" ", 4)[0]
    ext.write_text("\n".join(lines) + "\n")


def drop_scale(build):
    ext = build / "ext" / f"{CELL}.ext"
    ext.write_text(ext.read_text().replace("scale 1000 1 500000\n", ""))


def move_device_off_gate(build):
    ext = build / "ext" / f"{CELL}.ext"
    ext.write_text(ext.read_text().replace("nfet_01v8 0 0 1 1", "nfet_01v8 -60 0 -59 1"))


def drop_device(build):
    ext = build / "ext" / f"{CELL}.ext"
    ext.write_text("\n".join(ext.read_text().splitlines()[:-1]) + "\n")


def edit_intent(change):
    def edit(build):
        intent = build / "intent" / f"{CELL}.json"
        intent.write_text(json.dumps(change(json.loads(intent.read_text()))))
    return edit


def second_top_cell(build):
    layout = db.Layout()
    layout.read(str(paths(build)[0]))
    layout.create_cell("stray")
    layout.write(str(paths(build)[0]))


@pytest.mark.parametrize("damage, message", [
    (lambda build: paths(build)[0].unlink(), "no GDS file"),
    (lambda build: paths(build)[1].unlink(), "no .ext file"),
    (lambda build: paths(build)[2].unlink(), "no intent file"),
    (cut_device_line, "device line does not parse"),
    (drop_scale, "has no scale line"),
    (lambda build: paths(build)[2].write_text('{"cell": '), "is not valid JSON"),
    (move_device_off_gate, "lies in no gate area"),
    (drop_device, "is named by no device line"),
    (second_top_cell, "2 top cells"),
    (lambda build: paths(build)[1].write_text(paths(build)[1].read_text()
                                              + "use pair_n pair_n_0 1 0 0 0 1 0\n"),
     "has subcells, the check needs a flat cell"),
    (edit_intent(lambda data: dict(data, cell="other")), "is for cell 'other'"),
    (edit_intent(lambda data: {"cell": CELL}), "has no groups list"),
    (edit_intent(lambda data: dict(data, groups=[group(members="A")])), "at least two members"),
    (edit_intent(lambda data: dict(data, groups=[
        {"name": "pair", "members": {"A": {"drain": "NA"}, "B": {"gate": "NB"}}}])),
     "unknown selector keys"),
    (edit_intent(lambda data: dict(data, groups=[
        {"name": "pair", "members": {"A": {"gate": "NA"}, "B": {"diffusion": "OUT/NA"}}}])),
     "is selected by members A and B"),
])
def test_errors_are_clear(tmp_path, damage, message):
    build = write_case(tmp_path, row("ABBA"), [group()])
    damage(build)
    with pytest.raises(GeometryError, match=message):
        check(build)


def test_absent_cell_name_fails(tmp_path):
    build = write_case(tmp_path, row("ABBA"), [group()])
    with pytest.raises(GeometryError, match="cell other is absent"):
        check_centroids(*paths(build), "other")


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
@pytest.mark.parametrize("fingers, damage, code", [
    (row("ABBA"), None, 0),
    (moved(row("ABBA"), "NB", 5), None, 1),
    (row("ABBA"), drop_scale, 2),
])
def test_command_line(tmp_path, fingers, damage, code):
    build = write_case(tmp_path / "build", fingers, [group()])
    if damage:
        damage(build)
    out = tmp_path / "reports" / "case.txt"
    run = subprocess.run(
        [sys.executable, "-m", "eldgrain.geometry", CELL, "--build", str(build), "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
        env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert run.returncode == code, run.stderr
    if code == 2:
        assert run.stderr.startswith("geometry: ERROR")
        assert out.read_text() == run.stderr
    else:
        assert out.read_text() == run.stdout
        assert run.stdout.splitlines()[-2:] == [
            "centroid: PASS" if code == 0 else "centroid: FAIL (1 of 1 groups)",
            "ring: none drawn, none listed"]


def test_command_line_default_report_path(tmp_path):
    build = write_case(tmp_path / "build", row("ABBA"), [group()])
    run = subprocess.run(
        [sys.executable, "-m", "eldgrain.geometry", CELL, "--build", str(build)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
        env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert run.returncode == 0, run.stderr
    assert (build / "geometry" / f"{CELL}.txt").read_text() == run.stdout


# ------------------------------------------------------------------
# Nets with two labels
# ------------------------------------------------------------------
def test_member_selects_by_a_second_label(tmp_path):
    # Magic names the node after one label and lists the other in an equiv line
    build = write_case(tmp_path, row("ABBA"), [], extra=['equiv "NB" "D1"'])
    intent = {"cell": CELL, "groups": [{"name": "pair", "rows": False, "members": {
        "A": {"gate": "NA"}, "B": {"gate": "D1"}}}]}
    paths(build)[2].write_text(json.dumps(intent))
    report, _ = check(build)
    assert report.passed


def test_garbled_equiv_line_fails(tmp_path):
    build = write_case(tmp_path, row("ABBA"), [group()], extra=['equiv "NB"'])
    with pytest.raises(GeometryError, match="equiv line"):
        check(build)


# ------------------------------------------------------------------
# One label on unconnected pieces
# ------------------------------------------------------------------
@pytest.mark.parametrize("name, passed", [("NA", False), ("NC", True)])
def test_split_net_fails_only_the_groups_that_select_it(tmp_path, name, passed):
    nodes = [f'node "{name}" 10 1.0 {x} 0 m1 0 0' for x in (0, 100)]
    report, text = check(write_case(tmp_path, row("ABBA"), [group()], extra=nodes))
    assert report.passed is passed
    if not passed:
        assert "centroid off (label NA on 2 unconnected nets)" in text


def test_garbled_node_line_fails(tmp_path):
    with pytest.raises(GeometryError, match="node line does not parse"):
        check(write_case(tmp_path, row("ABBA"), [group()], extra=['node "NA']))


# ------------------------------------------------------------------
# Model selector
# ------------------------------------------------------------------
# A string's segments share their nets with MOS gates in a block, so
# a member may narrow its devices by model.
def model_group(model_a, model_b):
    return {"name": "pair", "rows": True, "members": {
        "A": {"gate": "NA", "model": model_a}, "B": {"gate": "NB", "model": model_b}}}


def test_model_selector_keeps_matching_devices(tmp_path):
    report, text = check(write_case(tmp_path, row("ABBA"),
                                    [model_group("nfet_01v8", "sky130_fd_pr__nfet_01v8")]))
    assert report.passed, text


@pytest.mark.parametrize("model_a, model_b, missing", [
    ("res_xhigh_po", "nfet_01v8", "A"),
    ("nfet_01v8", "pfet_01v8", "B"),
    ("nfet_01v8", "nfet", "B"),
    ("nfet", "nfet_01v8", "A"),
])
def test_model_selector_drops_other_models(tmp_path, model_a, model_b, missing):
    report, text = check(write_case(tmp_path, row("ABBA"), [model_group(model_a, model_b)]))
    assert not report.passed
    assert f"member {missing} has no position" in text


def test_model_selector_leaves_out_a_longer_name(tmp_path):
    build = write_case(tmp_path, row("ABBA"), [model_group("nfet_01v8", "nfet_01v8")])
    ext = build / "ext" / f"{CELL}.ext"
    ext.write_text(ext.read_text().replace("nfet_01v8 ", "nfet_01v8_lvt "))
    report, text = check(build)
    assert not report.passed
    assert "member A has no position" in text


@pytest.mark.parametrize("model", [["nfet_01v8"], "", 3])
def test_garbled_model_selector_fails(tmp_path, model):
    build = write_case(tmp_path, row("ABBA"), [model_group(model, "nfet_01v8")])
    with pytest.raises(GeometryError, match="not a net name"):
        check(build)
