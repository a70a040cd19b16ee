# ------------------------------------------------------------------
# test_ota_layout.py: OTA top cell placement, wires and intent
# ------------------------------------------------------------------
import copy

import pytest

from eldgrain import sizing
from eldgrain.blocks import ota_layout
from eldgrain.blocks.ota_layout import Wire
from eldgrain.magic import LayoutError

GROUPS = ["mirror_n", "cascode_n", "pair_n", "string", "pair_p", "cascode_p", "mirror_p"]


@pytest.fixture(scope="module")
def sizes():
    return sizing.point_sizes("ota")


@pytest.fixture(scope="module")
def planned(sizes):
    return ota_layout.plan(sizes)


# ------------------------------------------------------------------
# Groups and intent
# ------------------------------------------------------------------
def test_intent_names_every_group_and_its_ring(sizes):
    _, intent = ota_layout.draw(sizes)
    assert [group["name"] for group in intent["groups"]] == GROUPS
    rings = {ring["name"]: (ring["layer"], ring["net"], ring["guards"]) for ring in intent["rings"]}
    assert rings["ring_pair_p"] == ("ntap", "tail_p", ["pair_p"])
    assert rings["ring_mirror_n"] == ("ptap", "VSS", ["mirror_n"])
    assert rings["ring_mirror_p"] == ("ntap", "VDD", ["mirror_p"])
    assert len(rings) == len(GROUPS)


def test_tail_members_are_told_apart_by_their_drains(sizes):
    _, intent = ota_layout.draw(sizes)
    members = {group["name"]: group["members"] for group in intent["groups"]}
    assert members["mirror_n"]["M3"] == {"gate": "n6", "diffusion": "tail_n"}
    assert members["pair_n"]["M1"] == {"gate": "INP", "diffusion": "fold_p1"}
    assert members["pair_p"]["M1a"] == {"gate": "INP", "diffusion": "fold_n1"}
    assert members["string"]["first"]["model"] == ota_layout.STRING_MODEL


def test_fingers_follow_the_sizes(sizes):
    placed = ota_layout.groups(sizes)
    rows = placed["mirror_n"].drawable.array.rows
    gates = [gate for row in rows for gate in row.gates]
    assert gates.count("G1") == sizes["devices"]["M3"]["fingers"]
    assert gates.count("G") == 2 * sizes["devices"]["M4"]["fingers"]
    # both tails reach node 6 or node 10 by one line from their own bus
    assert placed["mirror_n"].nets["G1"] == "n6" and "G1" in placed["mirror_n"].unlabelled
    assert placed["mirror_p"].nets["G1"] == "n10"


def test_odd_tail_fingers_are_refused(sizes):
    broken = copy.deepcopy(sizes)
    broken["devices"]["M3"]["fingers"] = 7
    with pytest.raises(LayoutError, match="7 fingers"):
        ota_layout.groups(broken)


@pytest.mark.parametrize("damage, message", [
    (lambda sizes: sizes["devices"].pop("M5"), "sizes lack M5"),
    (lambda sizes: sizes.pop("string"), "lack their devices or string"),
    (lambda sizes: sizes["devices"]["M9"].update(width=11.0), "M9 differs from M8"),
])
def test_garbled_sizes_fail(sizes, damage, message):
    broken = copy.deepcopy(sizes)
    damage(broken)
    with pytest.raises(LayoutError, match=message):
        ota_layout.groups(broken)


# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------
def test_cascodes_stand_on_their_mirrors_axes(planned):
    placed, _ = planned
    for cascode, mirror in (("cascode_n", "mirror_n"), ("cascode_p", "mirror_p")):
        axes = [placed[name].top_x(ota_layout.axis(placed[name])) for name in (cascode, mirror)]
        assert axes[0] == axes[1]


def test_groups_keep_their_distance_and_stay_off_the_channel(planned):
    placed, trunk_x = planned
    boxes = {name: group.top_box() for name, group in placed.items()}
    for first in GROUPS:
        for second in GROUPS[GROUPS.index(first) + 1:]:
            assert not ota_layout.overlaps(boxes[first], boxes[second], ota_layout.GROUP_GAP - 5)
    low = min(trunk_x.values()) - ota_layout.TRUNK // 2 - ota_layout.CHANNEL_GAP
    high = max(trunk_x.values()) + ota_layout.TRUNK // 2 + ota_layout.CHANNEL_GAP
    for name in ("cascode_n", "pair_n", "string", "pair_p", "cascode_p"):
        box = boxes[name]
        assert box[2] <= low or box[0] >= high


# ------------------------------------------------------------------
# Spacing of the wires
# ------------------------------------------------------------------
def line_pair(gap, first="a", second="b"):
    return [Wire(first, "m4", (0, 0, 1000, 400)), Wire(second, "m4", (0, 400 + gap, 1000, 800 + gap))]


def test_lines_at_the_spacing_pass_and_closer_fail():
    ota_layout.check_spacing(line_pair(300), [])
    ota_layout.check_spacing(line_pair(300)[::-1], [])
    for wires in (line_pair(295), line_pair(295)[::-1]):
        with pytest.raises(LayoutError, match="within 300 nm"):
            ota_layout.check_spacing(wires, [])


def test_lines_of_one_net_may_touch():
    ota_layout.check_spacing(line_pair(0, "a", "a"), [])


def test_group_metal3_beside_a_trunk_fails():
    trunk = [Wire("n6", "m3", (0, 0, 500, 5000))]
    ota_layout.check_spacing(trunk, [("pair_n", (800, 0, 1300, 5000))])
    with pytest.raises(LayoutError, match="metal3 of pair_n"):
        ota_layout.check_spacing(trunk, [("pair_n", (795, 0, 1295, 5000))])


def test_trunk_with_one_line_is_refused():
    wires = ota_layout.line("n6", 0, 5000, 1000)
    with pytest.raises(LayoutError, match="trunk n6 joins 1 lines"):
        ota_layout.trunks(wires, {"n6": 5000})


def test_drawn_wires_keep_their_spacing(planned):
    placed, trunk_x = planned
    wires = [wire for group in placed.values() for wire in ota_layout.group_lines(group, trunk_x)]
    ota_layout.check_spacing(wires + ota_layout.trunks(wires, trunk_x), [])
    # every trunk net is reached from two groups or more, or is a port
    for net in ota_layout.TRUNKS:
        assert sum(wire.net == net and wire.layer == "via3" for wire in wires) >= 4
