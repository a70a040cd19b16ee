# ------------------------------------------------------------------
# test_ring_cases.py: fault cases of the ring check's fresh review
# ------------------------------------------------------------------
# Each test asserts the verdict a layout engineer expects. The first
# part held the faults that were found, the second part the cases the
# check handled from the start.
import json
import sys



import klayout.db as db
import pytest

from eldgrain.geometry import GeometryError, check_cell, check_rings, format_report
from test_passive_positions import record_digest

CELL = "ring_case"
EXT_HEAD = "timestamp 0\nversion 8.3\ntech sky130A\nstyle ngspice()\nscale 1000 1 500000\n"
EXT_NM = 5
HOLE = (0, 0, 4000, 4000)
WIDTH = 400
GATES = [[250 + 1000 * slot, 1000, 750 + 1000 * slot, 3000] for slot in range(4)]

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "nwell": (64, 20), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20),
    "li1.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5),
    "met3.label": (70, 5), "met1.pin": (68, 16), "met3.pin": (70, 16),
    "polyres": (66, 13), "urpm": (79, 20),
}


def bars(hole=HOLE, width=WIDTH):
    x0, y0, x1, y1 = hole
    return [[x0 - width, y0 - width, x1 + width, y0],
            [x0 - width, y1, x1 + width, y1 + width],
            [x0 - width, y0, x0, y1],
            [x1, y0, x1 + width, y1]]


def joined(*parts):
    out = {}
    for part in parts:
        for layer, boxes in part.items():
            out.setdefault(layer, []).extend(boxes)
    return out


def strap(y=-400, text="VSS"):
    """licon, li1, mcon and met1 from the bottom bar down to a VSS label."""
    contact = [[1100, y + 100, 1270, y + 270]]
    return ({"licon": contact, "li1": [[1000, y, 2000, y + 400]], "mcon": contact,
             "met1": [[1000, y - 1100, 2000, y + 400]]},
            [("met1.label", text, (1500, y - 1000))])


def ptap(ring=None):
    ring = bars() if ring is None else ring
    return {"tap": ring, "psdm": ring}


def ring_entry(name="guard", layer="ptap", net="VSS", guards="all"):
    return {"name": name, "layer": layer, "net": net, "guards": guards}


def build(tmp, rectangles, labels, gates=GATES, rings=None, groups=None, dbu=0.001,
          sub=None, nets=None, extra=()):
    """Write GDS (optionally with rectangles in a transformed subcell), ext and intent."""
    layout = db.Layout()
    layout.dbu = dbu
    scale = round(0.001 / dbu)
    top = layout.create_cell(CELL)
    rects = joined(rectangles, {
        "diff": [[x0 - 200, y0, x1 + 200, y1] for x0, y0, x1, y1 in gates],
        "nsdm": [[x0 - 200, y0, x1 + 200, y1] for x0, y0, x1, y1 in gates],
        "poly": [[x0, y0 - 100, x1, y1 + 100] for x0, y0, x1, y1 in gates]})
    for layer, boxes in rects.items():
        for box in boxes:
            top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*[v * scale for v in box]))
    for layer, text, (x, y) in labels:
        top.shapes(layout.layer(*LAYERS[layer])).insert(
            db.Text(text, db.Trans(db.Vector(x * scale, y * scale))))
    if sub:
        shapes, trans = sub
        child = layout.create_cell("piece")
        for layer, boxes in shapes.items():
            for box in boxes:
                child.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*[v * scale for v in box]))
        top.insert(db.CellInstArray(child.cell_index(), trans))
    nets = nets or ["NA"] * len(gates)
    lines = []
    for net, (x0, y0, x1, y1) in zip(nets, gates):
        a, b = x0 // EXT_NM, y0 // EXT_NM
        lines.append(f'device msubckt sky130_fd_pr__nfet_01v8 {a} {b} {a + 1} {b + 1} '
                     f'l={(x1 - x0)//EXT_NM} w={(y1 - y0)//EXT_NM} "VSS" "{net}" 100 0 '
                     f'"a_{a}_{b}#" 100 0 "OUT" 100 0')
    lines += list(extra)
    for folder in ("gds", "ext", "intent"):
        (tmp / folder).mkdir(parents=True, exist_ok=True)
    layout.write(str(tmp / "gds" / f"{CELL}.gds"))
    (tmp / "ext" / f"{CELL}.ext").write_text(EXT_HEAD + "\n".join(lines) + "\n")
    record_digest(tmp / "gds" / f"{CELL}.gds", tmp / "ext" / f"{CELL}.ext")
    intent = {"cell": CELL, "rings": rings or [ring_entry()]}
    if groups:
        intent["groups"] = groups
    (tmp / "intent" / f"{CELL}.json").write_text(json.dumps(intent))
    return (tmp / "gds" / f"{CELL}.gds", tmp / "ext" / f"{CELL}.ext",
            tmp / "intent" / f"{CELL}.json")


def rings_of(paths):
    return {result.name: result for result in check_rings(*paths, CELL)}


def guard(paths):
    return rings_of(paths)["guard"]


# ------------------------------------------------------------------
# Faults the review found, now fixed
# ------------------------------------------------------------------
def test_local_label_without_port_connection_is_untied(tmp_path):
    """Strap from the ring deleted; the ring's own metal1 still carries a VSS
    text, and the VSS port sits on a separate metal1 rail. Two nets carry
    VSS; the ring reaches the port through no drawn conductor."""
    stack, _ = strap()
    rail = {"met1": [[-400, -3000, 4400, -2600]]}
    labels = [("met1.label", "VSS", (1500, -1000)),      # text on the ring's own strap
              ("met1.label", "VSS", (3000, -2800))]      # the port rail
    result = guard(build(tmp_path, joined(ptap(), stack, rail), labels))
    assert not result.tied


def test_nested_ring_of_same_layer_passes(tmp_path):
    """A closed, tied ring inside a second closed, tied p-tap ring (a double
    guard ring, or a group ring inside a block ring), both on one VSS net."""
    stack, labels = strap()
    outer = bars(hole=(-2000, -4000, 6000, 6000))
    outer_stack = {"licon": [[2100, 6100, 2270, 6270]], "li1": [[2000, 6000, 3000, 6400]],
                   "mcon": [[2100, 6100, 2270, 6270]],
                   "met1": [[2000, 6000, 3000, 7400], [1000, -1500, 2000, 7400]]}
    labels = labels + [("met1.label", "VSS", (2500, 7000))]
    result = guard(build(tmp_path, joined(ptap(), ptap(outer), stack, outer_stack), labels))
    assert result.passed, result.problems


def test_nested_rings_each_named_in_intent(tmp_path):
    """Both rings of a double p-tap ring named in the intent, both on one VSS net."""
    stack, labels = strap()
    outer = bars(hole=(-2000, -4000, 6000, 6000))
    outer_stack = {"licon": [[2100, 6100, 2270, 6270]], "li1": [[2000, 6000, 3000, 6400]],
                   "mcon": [[2100, 6100, 2270, 6270]],
                   "met1": [[2000, 6000, 3000, 7400], [1000, -1500, 2000, 7400]]}
    labels = labels + [("met1.label", "VSS", (2500, 7000))]
    results = rings_of(build(tmp_path, joined(ptap(), ptap(outer), stack, outer_stack), labels,
                             rings=[ring_entry("inner"), ring_entry("outer")]))
    assert results["inner"].passed and results["outer"].passed, \
        (results["inner"].problems, results["outer"].problems)


def test_two_rings_sharing_one_wall(tmp_path):
    """Two groups side by side, each fully enclosed, the middle tap bar shared
    (a common compact layout). Each group sits in one closed, tied hole."""
    stack, labels = strap()
    ring = bars() + bars(hole=(4400, 0, 8400, 4000))
    right = [[x0 + 4400, y0, x1 + 4400, y1] for x0, y0, x1, y1 in GATES]
    groups = [{"name": "left", "members": {"A": {"gate": "NA"}, "B": {"gate": "NB"}}},
              {"name": "right", "members": {"C": {"gate": "NC"}, "D": {"gate": "ND"}}}]
    results = rings_of(build(tmp_path, joined(ptap(ring), stack), labels, gates=GATES + right,
                             nets=["NA", "NB", "NB", "NA", "NC", "ND", "ND", "NC"], groups=groups,
                             rings=[ring_entry("l", guards=["left"]),
                                    ring_entry("r", guards=["right"])]))
    assert results["l"].passed and results["r"].passed, (results["l"], results["r"])


def test_gate_outside_ring_bbox_says_device_outside(tmp_path):
    """A guarded gate 1 um right of the ring: the message should say the
    device lies outside the ring, not that the ring is missing."""
    stack, labels = strap()
    gates = GATES[:2] + [[5400, 1000, 5900, 3000]]
    result = guard(build(tmp_path, joined(ptap(), stack), labels, gates=gates))
    assert not result.passed
    assert any("outside" in problem for problem in result.problems), result.problems


def test_ring_bars_meeting_at_one_point_are_open(tmp_path):
    """Bottom bar [-400,-400 .. 4000,0] and right bar [4000,0 .. 4400,4400]:
    the two touch only at the point (4000, 0)."""
    stack, labels = strap()
    ring = [[-400, -400, 4000, 0],
            [-400, 4000, 4000, 4400],
            [-400, 0, 0, 4000],
            [4000, 0, 4400, 4400]]
    # (4000,0): bottom bar's top-right corner; right bar's bottom-left corner.
    # top bar [.. 4000, 4400] and right bar share the edge x=4000, y 4000..4400.
    result = guard(build(tmp_path, joined(ptap(ring), stack), labels))
    assert result.closure == "open", result


def test_licon_abutting_tap_does_not_tie(tmp_path):
    """licon placed beside the bottom bar, sharing its lower edge only:
    it lands on no tap, so the strap does not contact the ring."""
    y = -400
    contact = [[1100, y - 170, 1270, y]]                 # touches tap edge y=-400
    stack = {"licon": contact, "li1": [[1000, y - 400, 2000, y]], "mcon": contact,
             "met1": [[1000, y - 1500, 2000, y]]}
    labels = [("met1.label", "VSS", (1500, y - 1400))]
    result = guard(build(tmp_path, joined(ptap(), stack), labels))
    assert not result.tied


def test_via2_abutting_met3_does_not_tie(tmp_path):
    """Stack met1 - via - met2 - via2 to met3, with via2 beside met3
    (sharing an edge), not under it."""
    stack, _ = strap()
    stack = dict(stack)
    stack["via"] = [[1400, -1300, 1550, -1150]]
    stack["met2"] = [[1000, -1500, 2000, -1000]]
    stack["via2"] = [[1400, -1400, 1600, -1200]]
    stack["met3"] = [[1600, -3000, 2600, -1200]]          # via2 ends at x 1600
    labels = [("met3.label", "VSS", (2100, -2500))]
    result = guard(build(tmp_path, joined(ptap(), stack), labels))
    assert not result.tied


def test_licon_on_poly_over_tap_does_not_tie(tmp_path):
    """A poly pad lies over the bottom bar; the licon sits on the poly
    (a poly contact), so li1 reaches poly, not the tap."""
    stack, labels = strap()
    poly = [[1000, -400, 2000, 0]]
    result = guard(build(tmp_path, joined(ptap(), stack, {"poly": poly}), labels))
    assert not result.tied


def test_guards_all_without_gate_areas(tmp_path):
    """guards "all" in a cell with no gate area (a ring around passives):
    nothing says what the ring holds; the ring here is also open."""
    stack, labels = strap()
    paths = build(tmp_path, joined(ptap(bars()[1:]), stack), labels, gates=[])
    try:
        result = guard(paths)
    except GeometryError:
        return
    assert not result.passed, result


def resistors(boxes, ends):
    """xhigh_po bodies (poly under 66/13 and urpm) and their ext lines, one end each."""
    rects = {"poly": boxes, "polyres": boxes, "urpm": boxes}
    lines = []
    for (x0, y0, x1, y1), end in zip(boxes, ends):
        a, b = x0 // EXT_NM, y0 // EXT_NM
        lines.append(f'device rsubckt sky130_fd_pr__res_xhigh_po_0p35 {a} {b} {a + 1} {b + 1} '
                     f'l=400 "SUB" "a_{a}_{b}#" 0 0 "{end}" 70 0 "M" 70 0')
    return rects, lines


def test_ring_around_resistors_passes(tmp_path):
    """Two xhigh_po bodies inside a closed, tied ring that guards their group."""
    stack, labels = strap()
    bodies, lines = resistors([[1000, 1000, 1350, 3000], [2650, 1000, 3000, 3000]], "AB")
    groups = [{"name": "string", "members": {"R1": {"terminal": "A"}, "R2": {"terminal": "B"}}}]
    paths = build(tmp_path, joined(ptap(), stack, bodies), labels, gates=[], extra=lines,
                  groups=groups, rings=[ring_entry(guards=["string"])])
    assert guard(paths).passed


def test_ring_guarding_all_around_passives_passes(tmp_path):
    """The same ring with guards "all" holds the two bodies."""
    stack, labels = strap()
    bodies, lines = resistors([[1000, 1000, 1350, 3000], [2650, 1000, 3000, 3000]], "AB")
    paths = build(tmp_path, joined(ptap(), stack, bodies), labels, gates=[], extra=lines)
    assert guard(paths).passed, guard(paths).problems


def test_guards_all_counts_a_passive_outside_the_ring(tmp_path):
    """guards "all": MOS gates inside, a resistor body 2 um outside the ring."""
    stack, labels = strap()
    bodies, lines = resistors([[6000, 1000, 6350, 3000]], "A")
    paths = build(tmp_path, joined(ptap(), stack, bodies), labels, extra=lines)
    assert not guard(paths).passed


def test_label_text_exactly_on_metal_edge(tmp_path):
    """The VSS text sits on the bottom edge of the met1 strap."""
    stack, _ = strap()
    labels = [("met1.label", "VSS", (1500, -1500))]
    result = guard(build(tmp_path, joined(ptap(), stack), labels))
    assert result.tied


def test_label_shape_box_on_text_layer(tmp_path):
    """A box (not a text) on 68/5 besides the proper text: no crash."""
    stack, labels = strap()
    rects = joined(ptap(), stack)
    paths = build(tmp_path, rects, labels)
    layout = db.Layout()
    layout.read(str(paths[0]))
    layout.top_cell().shapes(layout.layer(68, 5)).insert(db.Box(1000, -1500, 2000, -1000))
    layout.write(str(paths[0]))
    record_digest(*paths[:2])
    assert guard(paths).passed


# ------------------------------------------------------------------
# Cases the check handled from the start
# ------------------------------------------------------------------
def test_good_ring_passes(tmp_path):
    stack, labels = strap()
    assert guard(build(tmp_path, joined(ptap(), stack), labels)).passed


@pytest.mark.parametrize("layer", ["diff", "poly"])
def test_gap_bridged_by_diff_or_poly_is_open(tmp_path, layer):
    stack, labels = strap()
    ring = bars()
    x0, y0, x1, y1 = ring.pop()
    ring += [[x0, y0, x1, 1800], [x0, 2200, x1, y1]]
    result = guard(build(tmp_path, joined(ptap(ring), stack,
                                          {layer: [[x0, 1800, x1, 2200]]}), labels))
    assert result.closure == "open"


def test_gap_bridged_by_tap_without_psdm_is_open(tmp_path):
    stack, labels = strap()
    ring = bars()
    x0, y0, x1, y1 = ring.pop()
    pieces = ring + [[x0, y0, x1, 1800], [x0, 2200, x1, y1]]
    rects = joined({"tap": pieces + [[x0, 1800, x1, 2200]], "psdm": pieces}, stack)
    assert guard(build(tmp_path, rects, labels)).closure == "open"


def test_gap_closed_by_ntap_is_open(tmp_path):
    stack, labels = strap()
    ring = bars()
    x0, y0, x1, y1 = ring.pop()
    pieces = ring + [[x0, y0, x1, 1800], [x0, 2200, x1, y1]]
    rects = joined({"tap": pieces + [[x0, 1800, x1, 2200]], "psdm": pieces,
                    "nsdm": [[x0, 1800, x1, 2200]]}, stack)
    assert guard(build(tmp_path, rects, labels)).closure == "open"


def test_tie_through_inner_well_tap_only(tmp_path):
    """Ring untied; a p-tap inside the hole carries the VSS strap."""
    inner_tap = [[1000, 3300, 3000, 3700]]
    y = 3300
    contact = [[1100, y + 100, 1270, y + 270]]
    stack = {"licon": contact, "li1": [[1000, y, 2000, y + 400]], "mcon": contact,
             "met1": [[1000, y, 2000, y + 400]]}
    labels = [("met1.label", "VSS", (1500, 3500))]
    result = guard(build(tmp_path, joined(ptap(), {"tap": inner_tap, "psdm": inner_tap},
                                          stack), labels))
    assert not result.tied


def test_label_beside_metal_does_not_tie(tmp_path):
    stack, _ = strap()
    labels = [("met1.label", "VSS", (2500, -1000))]
    assert not guard(build(tmp_path, joined(ptap(), stack), labels)).tied


def test_pin_shape_without_text_does_not_tie(tmp_path):
    stack, _ = strap()
    rects = joined(ptap(), stack, {"met1.pin": [[1000, -1500, 2000, -400]]})
    assert not guard(build(tmp_path, rects, [])).tied


def test_label_on_li1_ties(tmp_path):
    stack, _ = strap()
    labels = [("li1.label", "VSS", (1500, -200))]
    assert guard(build(tmp_path, joined(ptap(), stack), labels)).passed


def test_two_labels_of_one_net(tmp_path):
    stack, labels = strap()
    labels = labels + [("met1.label", "VSS", (1500, -600))]
    assert guard(build(tmp_path, joined(ptap(), stack), labels)).passed


@pytest.mark.parametrize("via2, tied", [(True, True), (False, False)])
def test_via_stack_missing_via2(tmp_path, via2, tied):
    stack, _ = strap()
    stack = dict(stack)
    stack["via"] = [[1400, -1300, 1550, -1150]]
    stack["met2"] = [[1000, -1500, 2000, -1000]]
    if via2:
        stack["via2"] = [[1400, -1400, 1600, -1200]]
    stack["met3"] = [[1000, -3000, 2000, -1000]]
    labels = [("met3.label", "VSS", (1500, -2500))]
    assert guard(build(tmp_path, joined(ptap(), stack), labels)).tied == tied


def test_met1_over_met3_without_vias_does_not_tie(tmp_path):
    stack, _ = strap()
    stack = dict(stack)
    stack["met3"] = [[1000, -3000, 2000, -1000]]
    labels = [("met3.label", "VSS", (1500, -2500))]
    assert not guard(build(tmp_path, joined(ptap(), stack), labels)).tied


@pytest.mark.parametrize("tap_on_ring, tied", [(True, True), (False, False)])
def test_nwell_ring_ntap_inside_hole(tmp_path, tap_on_ring, tied):
    ntap = [[1000, -350, 2000, -50]] if tap_on_ring else [[1000, 3400, 2000, 3700]]
    y = ntap[0][1]
    contact = [[1100, y + 60, 1270, y + 230]]
    stack = {"licon": contact, "li1": [[1000, y, 2000, y + 300]], "mcon": contact,
             "met1": [[1000, y, 2000, y + 300]]}
    labels = [("met1.label", "VDD", (1500, y + 150))]
    rects = joined({"nwell": bars(), "tap": ntap, "nsdm": ntap}, stack)
    result = guard(build(tmp_path, rects, labels, rings=[ring_entry(layer="nwell", net="VDD")]))
    assert result.closure == "closed" and result.tied == tied


@pytest.mark.parametrize("trans", [db.Trans(db.Trans.R90, db.Vector(0, 0)),
                                   db.Trans(db.Trans.M45, db.Vector(0, 0))])
def test_rotated_subcell_ring_pieces(tmp_path, trans):
    """Right bar drawn in a subcell, transformed back into place."""
    stack, labels = strap()
    ring = bars()
    right = ring.pop()
    inverse = trans.inverted()
    box = db.Box(*right).transformed(inverse)
    sub = ({"tap": [[box.left, box.bottom, box.right, box.top]],
            "psdm": [[box.left, box.bottom, box.right, box.top]]}, trans)
    assert guard(build(tmp_path, joined(ptap(ring), stack), labels, sub=sub)).passed


def test_half_nm_dbu(tmp_path):
    stack, labels = strap()
    assert guard(build(tmp_path, joined(ptap(), stack), labels, dbu=0.0005)).passed


def test_half_nm_dbu_one_step_gap(tmp_path):
    stack, labels = strap()
    ring = bars()
    x0, y0, x1, y1 = ring.pop()
    ring += [[x0, y0, x1, 2000], [x0, 2005, x1, y1]]
    assert guard(build(tmp_path, joined(ptap(ring), stack), labels, dbu=0.0005)).closure == "open"


@pytest.mark.parametrize("dx, passed", [(0, True), (-5, False)])
def test_one_step_outside_hole(tmp_path, dx, passed):
    stack, labels = strap()
    gates = [[dx, 1000, dx + 500, 3000], GATES[2]]
    assert guard(build(tmp_path, joined(ptap(), stack), labels, gates=gates)).passed == passed


# ------------------------------------------------------------------
# Rings round passive cells and rings of each device (issue 15)
# ------------------------------------------------------------------
BODIES = [[1000, 1000, 1350, 3000], [2650, 1000, 3000, 3000]]


def passive_cell(tmp, rectangles, labels, bodies=BODIES, rings=None):
    """Resistor bodies alone, no gate area, with a halves group."""
    drawn, lines = resistors(bodies, "AB"[:len(bodies)])
    groups = [{"name": "string", "members": {"R1": {"terminal": "A"}, "R2": {"terminal": "B"}}}]
    return build(tmp, joined(rectangles, drawn), labels, gates=[], extra=lines,
                 groups=groups, rings=rings)


def test_unlisted_ring_round_passives_fails(tmp_path):
    stack, labels = strap()
    paths = passive_cell(tmp_path, joined(ptap(), stack), labels)
    paths[2].write_text(json.dumps({k: v for k, v in json.loads(paths[2].read_text()).items()
                                    if k != "rings"}))
    report = check_cell(*paths, CELL)
    assert [(ring.layer, ring.problems) for ring in report.unlisted] == [
        ("ptap", ["drawn ring at (0,0;4000,4000) not in intent"])]
    assert not report.passed


def test_untied_ring_round_passives_fails(tmp_path):
    assert guard(passive_cell(tmp_path, ptap(), [])).problems == ["ring untied"]


@pytest.mark.parametrize("side", range(4))
def test_open_ring_round_passives_fails(tmp_path, side):
    stack, labels = strap()
    ring = bars()
    del ring[side]
    result = guard(passive_cell(tmp_path, joined(ptap(ring), stack), labels))
    assert result.problems[0] == "ring open"


@pytest.mark.parametrize("dx, passed", [(0, True), (-5, False)])
def test_passive_one_step_outside_hole(tmp_path, dx, passed):
    stack, labels = strap()
    bodies = [[dx, 1000, dx + 350, 3000], BODIES[1]]
    result = guard(passive_cell(tmp_path, joined(ptap(), stack), labels, bodies=bodies))
    assert result.passed == passed
    if not passed:
        assert result.problems == ["device outside ring (1 of 2 gates)"]


# Two gates, each in its own half of a ring with a shared middle wall
LEFT, RIGHT = [[1000, 1000, 1500, 3000]], [[5400, 1000, 5900, 3000]]
PAIR_HOLES = (0, 0, 4000, 4000), (4400, 0, 8400, 4000)


def each_cell(tmp, ring, order=(0, 1), nets=("NA", "NB"), each=2):
    stack, labels = strap()
    gates = [(LEFT + RIGHT)[index] for index in order]
    return build(tmp, joined(ptap(ring), stack), labels, gates=gates,
                 nets=[nets[index] for index in order],
                 rings=[dict(ring_entry(), each=each)])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_ring_is_numbered_by_position(tmp_path, order):
    """The right hole opens to the outside; its gate sits in a bay of
    the shared shape. The name follows the position, not the ext order."""
    ring = bars(PAIR_HOLES[0]) + bars(PAIR_HOLES[1])[:3]
    results = rings_of(each_cell(tmp_path, ring, order))
    assert {name: result.problems for name, result in results.items()} == {
        "guard_1": [], "guard_2": ["ring open"]}


def test_each_ring_closed_round_both_devices_passes(tmp_path):
    ring = bars(PAIR_HOLES[0]) + bars(PAIR_HOLES[1])
    results = rings_of(each_cell(tmp_path, ring))
    assert all(result.passed for result in results.values()) and len(results) == 2


def test_each_ring_shared_by_two_devices_fails(tmp_path):
    """One hole round both gates stands for one ring, not two."""
    ring = bars((0, 0, 8400, 4000))
    results = rings_of(each_cell(tmp_path, ring))
    assert results["guard_1"].passed
    assert results["guard_2"].problems == ["ring shared with another entry"]


# An each-entry names its device count, so that a device left out
# of the layout takes its rings with it and fails (review E1)
@pytest.mark.parametrize("each, found", [(1, 2), (3, 2)])
def test_each_ring_of_another_device_count_fails(tmp_path, each, found):
    ring = bars(PAIR_HOLES[0]) + bars(PAIR_HOLES[1])
    paths = each_cell(tmp_path, ring, each=each)
    report = check_cell(*paths, CELL)
    results = {result.name: result for result in report.ring_results}
    assert results["guard_1"].passed and results["guard_2"].passed
    assert results["guard"].problems == [f"{found} devices guarded, intent names {each}"]
    assert not report.passed
    text = format_report(report)
    assert f"FAIL {found} devices guarded, intent names {each}" in text
    assert text.endswith("ring: FAIL (1 of 3 rings)\n")


@pytest.mark.parametrize("each", ["yes", True, False, None, 0, -1, 2.0, 1.5, [2]])
def test_garbled_each_fails(tmp_path, each):
    stack, labels = strap()
    paths = build(tmp_path, joined(ptap(), stack), labels,
                  rings=[dict(ring_entry(), each=each)])
    with pytest.raises(GeometryError,
                       match=r"ring guard has an each value .* that is not a whole number of devices"):
        check_cell(*paths, CELL)


def test_each_ring_with_an_unknown_group_fails(tmp_path):
    stack, labels = strap()
    paths = build(tmp_path, joined(ptap(), stack), labels,
                  rings=[dict(ring_entry(guards=["base"]), each=4)])
    with pytest.raises(GeometryError, match="guards base, which names no group"):
        check_cell(*paths, CELL)


def test_each_ring_name_taken_by_another_entry_fails(tmp_path):
    stack, labels = strap()
    paths = build(tmp_path, joined(ptap(), stack), labels,
                  rings=[dict(ring_entry(), each=4), ring_entry("guard_2")])
    with pytest.raises(GeometryError, match="ring names guard_2 stand for more than one ring"):
        check_cell(*paths, CELL)
