# ------------------------------------------------------------------
# test_geometry.py: centroid check on synthetic layouts
# ------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from eldgrain.geometry import GeometryError, check_centroids, format_report
from test_passive_positions import (digest_file, pnp_line, record_digest, resistor_line,
                                    write_case as write_passives)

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


def write_case(build, fingers, groups, extra=(), layers=((93, 44),)):
    """Draw the fingers as poly over diff in LAYERS, write ext and intent."""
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
        # nsdm by default, as Magic draws an nfet_01v8
        for layer in layers:
            top.shapes(layout.layer(*layer)).insert(db.Box(x0 - 200, y0, x1 + 200, y1))
    # the port of EXT_HEAD, on met1's label layer over its pin
    top.shapes(layout.layer(68, 5)).insert(db.Text("NA", db.Trans(db.Vector(2700, 2700))))
    top.shapes(layout.layer(68, 16)).insert(db.Box(2600, 2600, 2800, 2800))
    for folder in ("gds", "ext", "intent"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    layout.write(str(build / "gds" / f"{CELL}.gds"))
    lines = [device_line(item) for item in fingers] + list(extra)
    (build / "ext" / f"{CELL}.ext").write_text(EXT_HEAD + "\n".join(lines) + "\n")
    record_digest(build / "gds" / f"{CELL}.gds", build / "ext" / f"{CELL}.ext")
    (build / "intent" / f"{CELL}.json").write_text(json.dumps({"cell": CELL, "groups": groups}))
    return build


def paths(build):
    return (build / "gds" / f"{CELL}.gds", build / "ext" / f"{CELL}.ext",
            build / "intent" / f"{CELL}.json")


def rewrite_ext(build, change):
    """The .ext changed as another extraction would write it, its digests recorded again."""
    ext = paths(build)[1]
    ext.write_text(change(ext.read_text()))
    record_digest(*paths(build)[:2])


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
    def cut(text):
        lines = text.splitlines()
        lines[-1] = lines[-1].rsplit(" ", 4)[0]
        return "\n".join(lines) + "\n"
    rewrite_ext(build, cut)


def drop_scale(build):
    rewrite_ext(build, lambda text: text.replace("scale 1000 1 500000\n", ""))


def move_device_off_gate(build):
    rewrite_ext(build, lambda text: text.replace("nfet_01v8 0 0 1 1", "nfet_01v8 -60 0 -59 1"))


def drop_device(build):
    rewrite_ext(build, lambda text: "\n".join(text.splitlines()[:-1]) + "\n")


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
    (lambda build: rewrite_ext(build, lambda text: text + "use pair_n pair_n_0 1 0 0 0 1 0\n"),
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
    (row("ABBA"), lambda build: digest_file(paths(build)[1]).unlink(), 2),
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
    build = write_case(tmp_path, row("ABBA"), [model_group("nfet_01v8", "nfet_01v8")],
                       layers=((93, 44), (125, 44)))
    rewrite_ext(build, lambda text: text.replace("nfet_01v8 ", "nfet_01v8_lvt "))
    report, text = check(build)
    assert not report.passed
    assert "member A has no position" in text


@pytest.mark.parametrize("model", [["nfet_01v8"], "", 3])
def test_garbled_model_selector_fails(tmp_path, model):
    build = write_case(tmp_path, row("ABBA"), [model_group(model, "nfet_01v8")])
    with pytest.raises(GeometryError, match="not a net name"):
        check(build)



# ------------------------------------------------------------------
# Device type against the drawn layers
# ------------------------------------------------------------------
NSDM, PSDM, LVTN, NWELL = (93, 44), (94, 20), (125, 44), (64, 20)
ROW_WELL = (NWELL, (-1000, -1000, 5000, 3000))


def typed_case(tmp_path, model, layers, shapes=()):
    """Fingers of MODEL over LAYERS, with SHAPES drawn besides."""
    build = write_case(tmp_path, row("ABBA"), [group()], layers=layers)
    layout = db.Layout()
    layout.read(str(paths(build)[0]))
    for layer, box in shapes:
        layout.top_cell().shapes(layout.layer(*layer)).insert(db.Box(*box))
    layout.write(str(paths(build)[0]))
    rewrite_ext(build, lambda text: text.replace("sky130_fd_pr__nfet_01v8 ",
                                                 f"sky130_fd_pr__{model} "))
    return build


@pytest.mark.parametrize("model, layers", [
    ("nfet_01v8",     (NSDM,)),
    ("nfet_01v8_lvt", (NSDM, LVTN)),
    ("pfet_01v8",     (PSDM, NWELL)),
    ("pfet_01v8_lvt", (PSDM, LVTN, NWELL)),
])
def test_each_model_passes_on_its_own_layers(tmp_path, model, layers):
    report, text = check(typed_case(tmp_path, model, layers))
    assert report.passed, text


@pytest.mark.parametrize("model, layers, wrong", [
    # the review's case: pfet_01v8_lvt fingers on an nfet_01v8 layout
    ("pfet_01v8_lvt", (NSDM,),              "psdm, lvtn, nwell"),
    ("nfet_01v8",     (PSDM, LVTN, NWELL),  "nsdm, lvtn, nwell"),
    ("nfet_01v8",     (),                   "nsdm"),
    ("nfet_01v8",     (NSDM, LVTN),         "lvtn"),
    ("nfet_01v8",     (NSDM, NWELL),        "nwell"),
    ("nfet_01v8_lvt", (NSDM,),              "lvtn"),
    ("pfet_01v8",     (PSDM, LVTN, NWELL),  "lvtn"),
    ("pfet_01v8",     (PSDM,),              "nwell"),
    ("pfet_01v8_lvt", (PSDM, NWELL),        "lvtn"),
    ("pfet_01v8_lvt", (LVTN, NWELL),        "psdm"),
])
def test_a_model_on_layers_of_another_type_fails(tmp_path, model, layers, wrong):
    with pytest.raises(GeometryError, match=f"wrong for its model in {wrong}, the GDS"):
        check(typed_case(tmp_path, model, layers))


# The first gate spans x 0 to 500 nm and y 0 to 2000 nm; each layer
# ends on its edge or one grid step inside it.
FULL_NSDM = [(NSDM, (x - 200, 0, x + 700, 2000)) for x in (1000, 2000, 3000)]


@pytest.mark.parametrize("model, layers, shapes, message", [
    ("nfet_01v8", (), FULL_NSDM + [(NSDM, (-200, 0, 700, 2000))], None),
    ("nfet_01v8", (), FULL_NSDM + [(NSDM, (-200, 0, 700, 1995))], "nsdm over part"),
    ("nfet_01v8", (NSDM,), [(LVTN, (0, 2000, 500, 2100))], None),
    ("nfet_01v8", (NSDM,), [(LVTN, (0, 1995, 500, 2100))], "lvtn over part"),
    ("pfet_01v8", (PSDM,), [ROW_WELL], None),
    ("pfet_01v8", (PSDM,), [(NWELL, (5, -1000, 5000, 3000))], "nwell over part"),
    ("nfet_01v8", (NSDM,), [(NWELL, (-1000, -1000, 0, 3000))], None),
    ("nfet_01v8", (NSDM,), [(NWELL, (-1000, -1000, 5, 3000))], "nwell over part"),
])
def test_a_layer_one_step_over_a_gate_edge_fails(tmp_path, model, layers, shapes, message):
    build = typed_case(tmp_path, model, layers, shapes)
    if message is None:
        assert check(build)[0].passed
    else:
        with pytest.raises(GeometryError, match=message):
            check(build)


@pytest.mark.parametrize("model", ["nfet_g5v0d10v5", "nfet_01v8_hvt", "nfet_01v8_lvtx"])
def test_a_model_the_check_does_not_know_fails(tmp_path, model):
    with pytest.raises(GeometryError, match=f"{model} is not known"):
        check(typed_case(tmp_path, model, (NSDM,)))


def test_a_passive_of_an_unknown_model_off_every_gate_fails(tmp_path):
    # such a device was once passed over, as if it were not there
    line = RESISTOR.replace("res_xhigh_po_0p35", "res_generic_po")
    with pytest.raises(GeometryError, match="res_generic_po is not known"):
        check(write_case(tmp_path, row("ABBA"), [group()], extra=[line]))


# ------------------------------------------------------------------
# Resistor and PNP kinds
# ------------------------------------------------------------------
POLYRES, URPM, RPM, PNP_MARK, DIFF = (66, 13), (79, 20), (86, 20), (82, 44), (65, 20)


def resistor_case(tmp_path, model, marker, body=(0, 0, 350, 5000)):
    """Four bodies under MARKER at an 8 um pitch, halves ABBA."""
    shapes, lines = [], []
    for slot, half in enumerate("ABBA"):
        x = slot * 8000
        box = (body[0] + x, body[1], body[2] + x, body[3])
        shapes += [(POLYRES, box), ((66, 20), box)] + ([(marker, box)] if marker else [])
        lines.append(resistor_line(box[0], box[1], (half, f"M{slot}"))
                     .replace("res_xhigh_po_0p35", model))
    return write_passives(tmp_path, shapes, lines, {"first": "A", "second": "B"})


@pytest.mark.parametrize("model, marker", [
    ("res_xhigh_po_0p35", URPM), ("res_high_po_0p35", RPM), ("res_xhigh_po", URPM)])
def test_a_resistor_on_its_own_marker_passes(tmp_path, model, marker):
    assert resistor_case(tmp_path, model, marker).passed


@pytest.mark.parametrize("model, marker, wrong", [
    ("res_high_po_0p35",  URPM, "rpm, urpm"),
    ("res_xhigh_po_0p35", RPM,  "urpm, rpm"),
    ("res_xhigh_po_0p35", None, "urpm"),
])
def test_a_resistor_on_another_marker_fails(tmp_path, model, marker, wrong):
    with pytest.raises(GeometryError, match=f"wrong for its model in {wrong},"):
        resistor_case(tmp_path, model, marker)


@pytest.mark.parametrize("body", [(0, 0, 350, 5000), (0, 0, 5000, 350)])
def test_a_resistor_width_is_its_narrow_side_in_either_direction(tmp_path, body):
    assert resistor_case(tmp_path, "res_xhigh_po_0p35", URPM, body).passed


@pytest.mark.parametrize("body, drawn", [((0, 0, 355, 5000), "0.355"), ((0, 0, 5000, 345), "0.345")])
def test_a_resistor_one_step_off_its_named_width_fails(tmp_path, body, drawn):
    with pytest.raises(GeometryError, match=f"is drawn {drawn} um, not as its model names"):
        resistor_case(tmp_path, "res_xhigh_po_0p35", URPM, body)


def test_a_resistor_named_for_another_width_fails(tmp_path):
    with pytest.raises(GeometryError, match="is drawn 0.35 um, not as its model names"):
        resistor_case(tmp_path, "res_xhigh_po_0p69", URPM)


def pnp_case(tmp_path, model, emitter):
    """Two 10 um bases, the first with EMITTER, the second 3.4 um square."""
    shapes, lines = [], []
    for slot, (net, boxes) in enumerate((("E1", emitter), ("E2", [(3300, 3300, 6700, 6700)]))):
        x = slot * 12000
        shapes += [(NWELL, (x, 0, x + 10000, 10000)), (PNP_MARK, (x, 0, x + 10000, 10000)),
                   (PSDM, (x + 3000, 3000, x + 7000, 7000))]
        shapes += [(DIFF, (x + x0, y0, x + x1, y1)) for x0, y0, x1, y1 in boxes]
        lines.append(pnp_line(x + 500, 500, net).replace("pnp_05v5_W3p40L3p40", model))
    return write_passives(tmp_path, shapes, lines, {"E1": "E1", "E2": "E2"})


def test_a_pnp_on_its_named_emitter_is_placed(tmp_path):
    # the two bases side by side are off centre, so the group fails
    report = pnp_case(tmp_path, "pnp_05v5_W3p40L3p40", [(3300, 3300, 6700, 6700)])
    assert report.results[0].centroids == {"E1": (5.0, 5.0), "E2": (17.0, 5.0)}


@pytest.mark.parametrize("model, emitter, message", [
    ("pnp_05v5_W0p68L0p68", [(3300, 3300, 6700, 6700)], "drawn 3.4 by 3.4 um, not"),
    ("pnp_05v5_W3p40L3p40", [(3300, 3300, 6705, 6700)], "drawn 3.4 by 3.405 um, not"),
    ("pnp_05v5_W3p40L3p40", [(3300, 3300, 6700, 6695)], "drawn 3.395 by 3.4 um, not"),
    ("pnp_05v5_W3p40L3p40", [(3300, 3300, 6700, 5000), (3300, 5000, 5000, 6700)],
     "and not a rectangle"),
    ("pnp_05v5", [(3300, 3300, 6700, 6700)], "pnp_05v5 is not known"),
])
def test_a_pnp_of_another_size_fails(tmp_path, model, emitter, message):
    with pytest.raises(GeometryError, match=message):
        pnp_case(tmp_path, model, emitter)


# ------------------------------------------------------------------
# The extraction's own cell
# ------------------------------------------------------------------
def edit_ext(change):
    def edit(build):
        rewrite_ext(build, change)
    return edit


@pytest.mark.parametrize("damage, message", [
    (edit_ext(lambda text: text.replace("tech sky130A\n", "tech sky130B\n")), "names tech sky130B"),
    (edit_ext(lambda text: text.replace("tech sky130A\n", "")), "names tech none"),
    (edit_ext(lambda text: text.replace("tech sky130A\n", "tech sky130A\ntech sky130A\n")),
     "names tech sky130A, sky130A"),
    (edit_ext(lambda text: text.replace("tech sky130A\n", "tech sky130A extra\n")),
     "tech line does not parse"),
    (edit_ext(lambda text: text.replace('port "NA"', 'port "GA"')), "has ports GA that the GDS"),
    (edit_ext(lambda text: text.replace('port "NA" 1', 'port "NA 1')), "port line does not parse"),
])
def test_an_extraction_of_another_cell_or_kit_fails(tmp_path, damage, message):
    build = write_case(tmp_path, row("ABBA"), [group()])
    damage(build)
    with pytest.raises(GeometryError, match=message):
        check(build)


def test_an_extraction_named_for_another_cell_fails(tmp_path):
    build = write_case(tmp_path, row("ABBA"), [group()])
    other = build / "ext" / "pair_p_small.ext"
    other.write_text(paths(build)[1].read_text())
    with pytest.raises(GeometryError, match="is not named for cell geometry_case"):
        check_centroids(paths(build)[0], other, paths(build)[2], CELL)


# ------------------------------------------------------------------
# Ports of the GDS against the .ext's, both ways (review F7)
# ------------------------------------------------------------------
def add_to_gds(build, boxes=(), texts=()):
    """Shapes and texts added to the written GDS, its digest recorded again."""
    layout = db.Layout()
    layout.read(str(paths(build)[0]))
    top = layout.top_cell()
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    for layer, text, (x, y) in texts:
        top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(db.Vector(x, y))))
    layout.write(str(paths(build)[0]))
    record_digest(*paths(build)[:2])
    return build


MET1_PIN = ((68, 16), (6000, 6000, 6200, 6200))


@pytest.mark.parametrize("boxes, texts, port", [
    # a met1 text over a met1 pin, inside and on its edge
    ([MET1_PIN], [((68, 5), "NB", (6100, 6100))], True),
    ([MET1_PIN], [((68, 5), "NB", (6200, 6100))], True),
    # one grid step past the pin
    ([MET1_PIN], [((68, 5), "NB", (6205, 6100))], False),
    # a text on the pin layer itself, or on met1's drawing layer over a pin
    ([], [((68, 16), "NB", (6100, 6100))], True),
    ([MET1_PIN], [((68, 20), "NB", (6100, 6100))], True),
    # a met2 text over a met1 pin, a tap text over a diffusion pin, no pin
    ([MET1_PIN], [((69, 5), "NB", (6100, 6100))], False),
    ([((65, 16), (6000, 6000, 6200, 6200))], [((65, 5), "NB", (6100, 6100))], False),
    ([], [((68, 5), "NB", (6100, 6100))], False),
])
def test_a_gds_port_that_the_extraction_lacks_fails(tmp_path, boxes, texts, port):
    build = add_to_gds(write_case(tmp_path, row("ABBA"), [group()]), boxes, texts)
    if port:
        with pytest.raises(GeometryError, match="the GDS of geometry_case labels ports NB that"):
            check(build)
    else:
        assert check(build)[0].passed


def test_an_extraction_port_that_the_gds_labels_without_a_pin_fails(tmp_path):
    build = write_case(tmp_path, row("ABBA"), [group()])
    edit_ext(lambda text: text.replace('port "NA" 1 0 540 500 600 m1\n',
                                       'port "NA" 1 0 540 500 600 m1\n'
                                       'port "NB" 2 0 540 500 600 m1\n'))(build)
    add_to_gds(build, texts=[((68, 5), "NB", (6100, 6100))])
    with pytest.raises(GeometryError, match="has ports NB that the GDS of geometry_case does not "
                                            "label as ports"):
        check(build)


# A second text on the pin of NA: Magic writes one port line and an equiv
NA_PIN_TEXT = ((68, 5), "NX", (2650, 2700))


@pytest.mark.parametrize("equiv, passes", [
    ('equiv "NA" "NX"', True),
    ('equiv "NX" "NA"', True),
    (None, False),
    ('equiv "a_400_0#" "NX"', False),
])
def test_a_second_label_on_a_pin_is_a_second_name_of_its_port(tmp_path, equiv, passes):
    build = write_case(tmp_path, row("ABBA"), [group()], extra=[equiv] if equiv else [])
    add_to_gds(build, texts=[NA_PIN_TEXT])
    if passes:
        assert check(build)[0].passed
    else:
        with pytest.raises(GeometryError, match="labels ports NX that .* neither lists nor "
                                                "joins to a port"):
            check(build)


# ------------------------------------------------------------------
# Digests of the GDS that Magic read and the .ext it wrote (review F6, issue 24)
# ------------------------------------------------------------------
def other_last_digit(line):
    return line[:63] + ("0" if line[63] != "0" else "1") + line[64:]


def rewrite_digest(change):
    def damage(build):
        path = digest_file(paths(build)[1])
        path.write_text(change(path.read_text()))
    return damage


def on_line(number, change):
    """CHANGE applied to one line of the digest file, its newline kept."""
    def edit(text):
        lines = text.splitlines(keepends=True)
        lines[number] = change(lines[number])
        return "".join(lines)
    return edit


GARBLED = "is not two lines of SHA-256 digests"


@pytest.mark.parametrize("damage, message", [
    (lambda build: digest_file(paths(build)[1]).unlink(),
     "no extraction digests at .*geometry_case.sha256"),
    (rewrite_digest(lambda text: ""), GARBLED),
    (rewrite_digest(lambda text: text.splitlines(keepends=True)[0]), GARBLED),
    (rewrite_digest(lambda text: text.splitlines(keepends=True)[1]), GARBLED),
    (rewrite_digest(on_line(0, lambda line: line[:64].upper() + line[64:])), GARBLED),
    (rewrite_digest(on_line(1, lambda line: line[:64].upper() + line[64:])), GARBLED),
    (rewrite_digest(on_line(0, lambda line: line[1:])), GARBLED),
    (rewrite_digest(on_line(1, lambda line: line[1:])), GARBLED),
    (rewrite_digest(lambda text: text * 2), GARBLED),
    (rewrite_digest(lambda text: text.rstrip("\n")), GARBLED),
    (rewrite_digest(on_line(0, lambda line: line.replace("  ", " "))), GARBLED),
    (rewrite_digest(on_line(1, lambda line: line.replace("  ", " "))), GARBLED),
    (rewrite_digest(lambda text: text.replace(f"{CELL}.gds", "pair_n_ota.gds")),
     "is the digest of pair_n_ota.gds, not of geometry_case.gds"),
    (rewrite_digest(lambda text: text.replace(f"{CELL}.ext", "pair_n_ota.ext")),
     "is the digest of pair_n_ota.ext, not of geometry_case.ext"),
    (rewrite_digest(lambda text: "".join(reversed(text.splitlines(keepends=True)))),
     "is the digest of geometry_case.ext, not of geometry_case.gds"),
    (rewrite_digest(on_line(0, other_last_digit)), "was extracted from another geometry_case.gds"),
    (rewrite_digest(on_line(1, other_last_digit)),
     "is not the .ext that Magic wrote from geometry_case.gds"),
])
def test_a_missing_or_garbled_digest_fails(tmp_path, damage, message):
    build = write_case(tmp_path, row("ABBA"), [group()])
    assert check(build)[0].passed
    damage(build)
    with pytest.raises(GeometryError, match=message):
        check(build)


def test_an_ext_written_over_under_its_digests_fails(tmp_path):
    # the .ext of an AABB row over the ABBA one, the digests kept
    build = write_case(tmp_path / "case", row("ABBA"), [group()])
    other = write_case(tmp_path / "other", row("AABB"), [group()])
    paths(build)[1].write_bytes(paths(other)[1].read_bytes())
    with pytest.raises(GeometryError, match=r"is not the .ext that Magic wrote from geometry_case"
                                            r".gds \(SHA-256 [0-9a-f]{12}, geometry_case.sha256 "
                                            r"records [0-9a-f]{12}\), another extraction or an edit"):
        check(build)


def test_a_gds_one_grid_step_apart_from_the_one_extracted_fails(tmp_path):
    # the GDS drawn again with B moved 5 nm, the .ext and its digest kept
    build = write_case(tmp_path / "case", row("ABBA"), [group()])
    moved_build = write_case(tmp_path / "moved", moved(row("ABBA"), "NB", 5), [group()])
    paths(build)[0].write_bytes(paths(moved_build)[0].read_bytes())
    with pytest.raises(GeometryError, match="was extracted from another geometry_case.gds"):
        check(build)


def test_a_gds_that_changes_while_read_fails(tmp_path, monkeypatch):
    from eldgrain.geometry import checks
    build = write_case(tmp_path, row("ABBA"), [group()])
    digests = iter(["0" * 64, "1" * 64])
    monkeypatch.setattr(checks, "file_digest", lambda path: next(digests))
    with pytest.raises(GeometryError, match="changed while it was read"):
        check(build)


def test_an_ext_that_changes_while_read_fails(tmp_path, monkeypatch):
    from eldgrain.geometry import checks
    build = write_case(tmp_path, row("ABBA"), [group()])
    recorded = digest_file(paths(build)[1]).read_text().split()[2]
    digests = iter([recorded, "1" * 64])
    monkeypatch.setattr(checks, "extraction_digest", lambda path: next(digests))
    with pytest.raises(GeometryError, match="geometry_case.ext changed while it was read"):
        check(build)


# ------------------------------------------------------------------
# Command line errors in one line
# ------------------------------------------------------------------
def run_command_line(*arguments):
    return subprocess.run([sys.executable, "-m", "eldgrain.geometry", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))


@pytest.mark.parametrize("arguments, message", [
    (lambda build: [CELL, "--build", build / "gds" / f"{CELL}.gds",
                    "--out", build.parent / "case.txt"], "no GDS file"),
    (lambda build: ["absent_cell", "--build", build, "--out", build.parent / "case.txt"],
     "no GDS file"),
    (lambda build: [CELL, "--build", build, "--out", build], "report path .* is a folder, not a file"),
    (lambda build: [CELL, "--build", build, "--out", build / "gds"],
     "report path .* is a folder, not a file"),
    (lambda build: [CELL, "--build", build, "--out", build / "gds" / f"{CELL}.gds" / "case.txt"],
     "cannot write the report .*, (not a directory|file exists)"),
    (lambda build: [], "bad arguments"),
])
def test_command_line_errors_are_one_line(tmp_path, arguments, message):
    build = write_case(tmp_path / "build", row("ABBA"), [group()])
    run = run_command_line(*arguments(build))
    assert run.returncode == 2
    assert run.stdout == ""
    assert len(run.stderr.splitlines()) == 1, run.stderr
    assert run.stderr.startswith("geometry: ERROR")
    assert re.search(message, run.stderr), run.stderr
    # a plain sentence, not Python's exception text
    assert not re.search(r"Errno|[A-Za-z]+Error:", run.stderr), run.stderr
    assert paths(build)[0].is_file()
