# ------------------------------------------------------------------
# test_rings.py: ring check on synthetic layouts
# ------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from eldgrain.geometry import (GeometryError, check_cell, check_centroids, check_rings,
                               format_report, read_rings)
from test_passive_positions import record_digest

# ------------------------------------------------------------------
# Synthetic layouts
# ------------------------------------------------------------------
ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).parent / "cases"
CELL   = "ring_case"
GRID   = 5
EXT_NM = 5                      # ext unit of scale 1000 1 500000
HOLE   = (0, 0, 4000, 4000)     # inner edge of the ring
WIDTH  = 400                    # ring bar width
GATES  = [[250 + 1000 * slot, 1000, 750 + 1000 * slot, 3000] for slot in range(4)]

LAYERS = {
    "diff":   (65, 20),
    "tap":    (65, 44),
    "psdm":   (94, 20),
    "nsdm":   (93, 44),
    "nwell":  (64, 20),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li1":    (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
}
LABEL_LAYERS = {"li1": (67, 5), "met1": (68, 5)}

EXT_HEAD = """timestamp 0
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
"""


def bars(hole=HOLE, width=WIDTH):
    """Bottom, top, left and right bars around the hole."""
    x0, y0, x1, y1 = hole
    return [[x0 - width, y0 - width, x1 + width, y0],
            [x0 - width, y1, x1 + width, y1 + width],
            [x0 - width, y0, x0, y1],
            [x1, y0, x1 + width, y1]]


def joined(*parts):
    rectangles = {}
    for part in parts:
        for layer, boxes in part.items():
            rectangles.setdefault(layer, []).extend(boxes)
    return rectangles


def strap(text="VSS", metal=True, y=-400):
    """Contacts on a bar at y, metal 1 down to a label."""
    contact = [[1100, y + 100, 1270, y + 270]]
    stack = {"licon": contact, "li1": [[1000, y, 2000, y + 400]], "mcon": contact}
    if metal:
        stack["met1"] = [[1000, y - 1100, 2000, y + 400]]
    return stack, [{"layer": "met1", "text": text, "at": [1500, y - 1000]}]


def ring_entry(name="guard", layer="ptap", net="VSS", guards="all"):
    return {"name": name, "layer": layer, "net": net, "guards": guards}


def devices(gates, nets="A"):
    return [{"net": "N" + nets[slot % len(nets)], "gate": box} for slot, box in enumerate(gates)]


def ptap_case(ring=None, gates=GATES, tied=True):
    ring = bars() if ring is None else ring
    stack, labels = strap() if tied else ({}, [])
    return {"devices": devices(gates),
            "rectangles": joined({"tap": ring, "psdm": ring}, stack),
            "labels": labels,
            "intent": {"rings": [ring_entry()]}}


def write_case(build, case):
    """Draw gates as poly over diff, write GDS, ext and intent."""
    cell = case.get("cell", CELL)
    gates = [device["gate"] for device in case["devices"]]
    rectangles = joined(case["rectangles"], {
        "diff": [[x0 - 200, y0, x1 + 200, y1] for x0, y0, x1, y1 in gates],
        "nsdm": [[x0 - 200, y0, x1 + 200, y1] for x0, y0, x1, y1 in gates],
        "poly": [[x0, y0 - 100, x1, y1 + 100] for x0, y0, x1, y1 in gates]})
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, boxes in rectangles.items():
        for box in boxes:
            assert all(value % GRID == 0 for value in box)
            top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*box))
    for label in case["labels"]:
        text = db.Text(label["text"], db.Trans(db.Vector(*label["at"])))
        top.shapes(layout.layer(*LABEL_LAYERS[label["layer"]])).insert(text)

    lines = []
    for device in case["devices"]:
        x0, y0, x1, y1 = (value // EXT_NM for value in device["gate"])
        lines.append(f'device msubckt sky130_fd_pr__nfet_01v8 {x0} {y0} {x0 + 1} {y0 + 1} '
                     f'l={x1 - x0} w={y1 - y0} "VSS" "{device["net"]}" {2 * (x1 - x0)} 0 '
                     f'"a_{x0}_{y0}#" {y1 - y0} 0 "OUT/{device["net"]}" {y1 - y0} 0')
    for folder in ("gds", "ext", "intent"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    layout.write(str(build / "gds" / f"{cell}.gds"))
    (build / "ext" / f"{cell}.ext").write_text(EXT_HEAD + "\n".join(lines) + "\n")
    record_digest(build / "gds" / f"{cell}.gds", build / "ext" / f"{cell}.ext")
    (build / "intent" / f"{cell}.json").write_text(json.dumps(dict(case["intent"], cell=cell)))
    return build


def paths(build, cell=CELL):
    return (build / "gds" / f"{cell}.gds", build / "ext" / f"{cell}.ext",
            build / "intent" / f"{cell}.json")


def check(build, cell=CELL):
    report = check_cell(*paths(build, cell), cell)
    return report, format_report(report)


def ring(report, name="guard"):
    return next(result for result in report.ring_results if result.name == name)


# ------------------------------------------------------------------
# Closed
# ------------------------------------------------------------------
def test_closed_tied_ring_passes(tmp_path):
    report, text = check(write_case(tmp_path, ptap_case()))
    assert report.passed
    assert text == "guard  ring ptap   VSS  closed  tied    pass\nring: PASS (1 of 1 rings)\n"
    assert [result.name for result in check_rings(*paths(tmp_path), CELL)] == ["guard"]


@pytest.mark.parametrize("side", range(4))
def test_missing_segment_fails_open(tmp_path, side):
    ring_bars = bars()
    del ring_bars[side]
    report, text = check(write_case(tmp_path, ptap_case(ring_bars)))
    assert not report.passed
    assert "ring open" in ring(report).problems
    assert text.endswith("ring: FAIL (1 of 1 rings)\n")


@pytest.mark.parametrize("gap, closure", [(0, "closed"), (GRID, "open")])
def test_one_step_gap_fails_open(tmp_path, gap, closure):
    ring_bars = bars()
    x0, y0, x1, y1 = ring_bars.pop()
    ring_bars += [[x0, y0, x1, 2000], [x0, 2000 + gap, x1, y1]]
    report, _ = check(write_case(tmp_path, ptap_case(ring_bars)))
    assert ring(report).closure == closure
    assert report.passed == (gap == 0)


@pytest.mark.parametrize("x, passed", [(0, True), (-GRID, False)])
def test_gate_at_hole_edge(tmp_path, x, passed):
    gates = [[x, 1000, x + 500, 3000], GATES[2]]
    report, text = check(write_case(tmp_path, ptap_case(gates=gates)))
    assert report.passed == passed
    if not passed:
        assert ring(report).problems == ["device outside ring (1 of 2 gates)"]
        assert "FAIL device outside ring" in text


def test_two_holes_fail(tmp_path):
    ring_bars = bars() + [[2000, 0, 2100, 4000]]
    report, text = check(write_case(tmp_path, ptap_case(ring_bars)))
    assert ring(report).problems == ["ring has 2 holes"]
    assert "2 holes" in text


def test_ring_missing(tmp_path):
    report, _ = check(write_case(tmp_path, ptap_case(bars(hole=(0, 0, 4000, 2000)))))
    assert ring(report).problems == ["ring missing"]
    assert ring(report).tied is None


# ------------------------------------------------------------------
# Tied
# ------------------------------------------------------------------
def test_untied_beside_tied(tmp_path):
    case = json.loads((CASES / "ring_untied_beside_tied.json").read_text())
    report, text = check(write_case(tmp_path, case), case["cell"])
    assert report.centroids_passed
    assert ring(report, "tied").passed
    assert ring(report, "untied").problems == ["ring untied"]
    assert "untied  ring ptap   VSS  closed  untied  FAIL ring untied" in text
    assert text.endswith("ring: FAIL (1 of 2 rings)\n")


def test_open_untied_ring_names_both_faults(tmp_path):
    report, text = check(write_case(tmp_path, ptap_case(bars()[1:], tied=False)))
    assert "guard  ring ptap   VSS  open    untied  FAIL ring open, ring untied" in text


def test_strap_on_diffusion_does_not_tie(tmp_path):
    stack, labels = strap(y=-800)
    case = ptap_case(tied=False)
    case["rectangles"] = joined(case["rectangles"], stack, {"diff": [[1000, -800, 2000, -400]]})
    case["labels"] = labels
    report, _ = check(write_case(tmp_path, case))
    assert ring(report).problems == ["ring untied"]


def test_label_of_another_net_does_not_tie(tmp_path):
    case = ptap_case()
    case["labels"][0]["text"] = "VSSA"
    report, _ = check(write_case(tmp_path, case))
    assert ring(report).problems == ["ring untied"]


@pytest.mark.parametrize("metal", [True, False])
def test_nwell_ring_tied_through_ntap(tmp_path, metal):
    stack, labels = strap("VDD", metal=metal, y=-350)
    ntap = [[1000, -350, 2000, -50]]
    case = {"devices": devices(GATES),
            "rectangles": joined({"nwell": bars(), "tap": ntap, "nsdm": ntap}, stack),
            "labels": labels,
            "intent": {"rings": [ring_entry("well", "nwell", "VDD")]}}
    report, text = check(write_case(tmp_path, case))
    assert report.passed == metal
    assert ring(report, "well").closure == "closed"
    if not metal:
        assert ring(report, "well").problems == ["ring untied"]
        assert "well  ring nwell  VDD  closed  untied  FAIL ring untied" in text


# ------------------------------------------------------------------
# Guards
# ------------------------------------------------------------------
@pytest.mark.parametrize("guards, problems", [(["pair"], []), ("all", ["device outside ring (4 of 8 gates)"])])
def test_guards_by_group(tmp_path, guards, problems):
    outside = [[x0 + 5000, y0, x1 + 5000, y1] for x0, y0, x1, y1 in GATES]
    case = ptap_case()
    case["devices"] = devices(GATES, "ABBA") + devices(outside, "CDDC")
    case["intent"] = {
        "groups": [{"name": "pair",  "members": {"A": {"gate": "NA"}, "B": {"gate": "NB"}}},
                   {"name": "other", "members": {"C": {"gate": "NC"}, "D": {"gate": "ND"}}}],
        "rings": [ring_entry(guards=guards)]}
    report, _ = check(write_case(tmp_path, case))
    assert report.centroids_passed
    assert ring(report).problems == problems


def test_pnp_rings_name_one_ring_round_each_of_nine_devices():
    # a missing PNP takes its base and collector rings with it (review E1)
    from eldgrain.primitives import pnp
    assert [(ring["name"], ring["each"]) for ring in pnp.RINGS] == [("base", 9), ("collector", 9)]
    rings = read_rings(pnp.RINGS, Path("pnp_3x3.json"), [])
    assert [ring.each for ring in rings] == [9, 9]


# ------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------
def edit_intent(change):
    def edit(build):
        intent = paths(build)[2]
        intent.write_text(json.dumps(change(json.loads(intent.read_text()))))
    return edit


def edit_ring(**values):
    return edit_intent(lambda data: dict(data, rings=[{
        key: value for key, value in dict(data["rings"][0], **values).items()
        if value is not None}]))


DAMAGES = {
    "no layout":      (lambda build: paths(build)[0].unlink(), "no GDS file"),
    "no intent":      (lambda build: paths(build)[2].unlink(), "no intent file"),
    "garbled JSON":   (lambda build: paths(build)[2].write_text('{"cell": '), "is not valid JSON"),
    "unknown layer":  (edit_ring(layer="pwell"), "unknown layer 'pwell'"),
    "no net":         (edit_ring(net=None), "ring guard has no net"),
    "unknown key":    (edit_ring(width=400), r"has unknown keys \['width'\]"),
    "unknown group":  (edit_ring(guards=["pair"]), "guards pair, which names no group"),
    "no guards":      (edit_ring(guards=None), "ring guard has no guards"),
    "garbled each":   (edit_ring(each="yes"), "ring guard has an each value 'yes' that is not a whole"),
    "empty intent":   (edit_intent(lambda data: dict(data, rings=[])), "no groups list and no rings list"),
}


@pytest.mark.parametrize("name", DAMAGES)
def test_errors_are_clear(tmp_path, name):
    damage, message = DAMAGES[name]
    build = write_case(tmp_path, ptap_case())
    damage(build)
    with pytest.raises(GeometryError, match=message):
        check(build)


def test_each_part_needs_its_entries(tmp_path):
    case = ptap_case()
    case["devices"] = devices(GATES, "ABBA")
    build = write_case(tmp_path, case)
    with pytest.raises(GeometryError, match="names no group for the centroid check"):
        check_centroids(*paths(build), CELL)
    edit_intent(lambda data: {"cell": CELL, "groups": [
        {"name": "pair", "members": {"A": {"gate": "NA"}, "B": {"gate": "NB"}}}]})(build)
    with pytest.raises(GeometryError, match="names no ring for the ring check"):
        check_rings(*paths(build), CELL)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def run_command(build, out):
    return subprocess.run(
        [sys.executable, "-m", "eldgrain.geometry", CELL, "--build", str(build), "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
        env=dict(os.environ, PYTHONPATH=str(ROOT)))


@pytest.mark.parametrize("ring_bars, code, last", [
    (bars(), 0, "ring: PASS (1 of 1 rings)"),
    (bars()[:3], 1, "ring: FAIL (1 of 1 rings)"),
])
def test_command_line(tmp_path, ring_bars, code, last):
    out = tmp_path / "case.txt"
    run = run_command(write_case(tmp_path / "build", ptap_case(ring_bars)), out)
    assert run.returncode == code, run.stderr
    assert out.read_text() == run.stdout
    assert run.stdout.splitlines()[-1] == last
    assert ("FAIL ring open" in run.stdout) == (code == 1)


@pytest.mark.parametrize("name", ["no layout", "no intent", "garbled JSON", "unknown layer", "no net",
                                  "garbled each"])
def test_command_line_errors(tmp_path, name):
    damage, message = DAMAGES[name]
    build = write_case(tmp_path / "build", ptap_case())
    damage(build)
    run = run_command(build, tmp_path / "case.txt")
    assert run.returncode == 2
    assert run.stderr.startswith("geometry: ERROR")
    assert run.stdout == ""
