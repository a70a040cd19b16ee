# ------------------------------------------------------------------
# ota_layout.py: OTA top cell drawn from the primitives
# ------------------------------------------------------------------
import re
from dataclasses import dataclass, field

from eldgrain.blocks import ota
from eldgrain.magic import LayoutError, Script
from eldgrain.primitives import cascode, diff_pair, mirror, resistor
from eldgrain.primitives.rings import Ringed
from eldgrain.primitives.rows import BUS, VIA1, VIA2

# ------------------------------------------------------------------
# Drawing rules (nm)
# ------------------------------------------------------------------
TRUNK           = 500     # metal3 trunk width
TRUNK_PITCH     = 1000
LINE            = 400     # metal4 line width
VIA3            = 320     # Magic's via3 with its border
PAD             = 500     # metal2 and metal3 pads of a string port
M3_SPACING      = 300
M4_SPACING      = 300
GROUP_GAP       = 3000    # group extent to group extent
CHANNEL_GAP     = 2000    # group extent to the nearest trunk
PAIR_ROWS       = 2
MIRROR_ROWS     = 2       # 2:3:3 units a row round a dummy unit
SHIFT           = 50      # rise of an east group to free its lines
SHIFT_STEPS     = 100
JOG_STEPS       = (0, 1, -1, 2, -2, 3, -3, 4, -4)   # string ports, in track pitches

# Trunks from west to east (doc/ota_layout.rst, Table 2)
TRUNKS = ["OUT", "VDD", "fold_p1", "fold_p2", "n10", "bias_p",
          "tail_p", "INP", "INN", "tail_n",
          "bias_n", "n6", "fold_n1", "fold_n2", "VSS"]

STRING_MODEL = "res_xhigh_po_0p35"
ROLES        = ("M1", "M2", "M1a", "M2a", "M3", "M4", "M5", "M6", "M7",
                "M3a", "M10", "M11", "M8", "M9")


# ------------------------------------------------------------------
# Group script
# ------------------------------------------------------------------
class GroupScript(Script):
    """Tcl of one group, moved and mirrored into the top cell."""

    def __init__(self, labels: dict, origin=(0, 0), flip: bool = False):
        super().__init__("ota")
        self.lines = []
        self.labels = labels       # primitive net to top net, None for no label
        self.origin = origin
        self.flip = flip
        self.metal3 = []           # metal3 boxes, top coordinates

    def to_top(self, x0, y0, x1, y1):
        if self.flip:
            x0, x1 = -x1, -x0
        return (x0 + self.origin[0], y0 + self.origin[1],
                x1 + self.origin[0], y1 + self.origin[1])

    def box(self, x0, y0, x1, y1):
        if self.flip:
            x0, x1 = -x1, -x0
        super().box(x0, y0, x1, y1)

    def paint(self, layer, x0, y0, x1, y1):
        super().paint(layer, x0, y0, x1, y1)
        if layer == "m3":
            self.metal3.append(self.to_top(x0, y0, x1, y1))

    def port(self, name, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.ports.append(name)
        self.lines.append(f"label {name} c {layer}")

    def top_lines(self) -> list:
        """Lines with each label renamed to its top net or dropped."""
        result = []
        for line in self.lines:
            match = re.fullmatch(r"label (\S+) c (\S+)", line)
            if match:
                name = self.labels.get(match.group(1), match.group(1))
                if name is None:
                    continue
                line = f"label {name} c {match.group(2)}"
            result.append(line)
        return result


# ------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------
@dataclass
class Group:
    name:        str
    drawable:    object
    nets:        dict               # primitive net to top net
    unlabelled:  tuple = ()         # primitive nets joined by one wire, no label
    intent:      dict = None        # members in top nets
    ring:        tuple = None       # (layer, top net)
    # filled by placement
    origin:      tuple = (0, 0)
    flip:        bool = False
    extent:      list = None
    straps:      dict = field(default_factory=dict)

    def labels(self) -> dict:
        labels = dict(self.nets)
        for net in self.unlabelled:
            labels[net] = None
        return labels

    def draw(self, origin=(0, 0), flip=False) -> GroupScript:
        script = GroupScript(self.labels(), origin, flip)
        self.straps = self.drawable.draw(script) or {}
        self.extent = list(script.extent)
        return script

    def top_box(self) -> tuple:
        x0, y0, x1, y1 = self.extent
        if self.flip:
            x0, x1 = -x1, -x0
        return (x0 + self.origin[0], y0 + self.origin[1],
                x1 + self.origin[0], y1 + self.origin[1])

    def top_x(self, x) -> int:
        return self.origin[0] + (-x if self.flip else x)


def nm(value_um) -> int:
    value = round(float(value_um) * 1000)
    if value % 5:
        raise LayoutError(f"{value_um} um is off the 5 nm grid")
    return value


def fingers_of(devices: dict, role: str) -> int:
    count = devices[role]["fingers"]
    if count % 2:
        raise LayoutError(f"{role} has {count} fingers, a unit holds two round its drain")
    return count


def tail_mirror(devices: dict, flavour: str, tail: str, first: str, second: str,
                nets: dict, bulk_net: str, kind: str) -> Group:
    """Tail and folding devices as one 2:3:3 array, the tail on its own gate bus."""
    size = devices[first]
    for role in (tail, second):
        if (devices[role]["width"], devices[role]["length"]) != (size["width"], size["length"]):
            raise LayoutError(f"{role} differs in finger size from {first}")
    ratio = [fingers_of(devices, role) // 2 for role in (tail, first, second)]
    array, _, _ = mirror.generate(flavour, nm(size["width"]), nm(size["length"]),
                                  ratio=ratio, units=1, rows=MIRROR_ROWS, per_unit=2,
                                  bulk="S", own_gates=(1,), centre_dummy=True)
    gate = nets["G"]
    return Group(
        name=f"mirror_{kind}", drawable=Ringed(array, "ptap" if kind == "n" else "ntap", "S"),
        nets={**nets, "G1": gate, "S": bulk_net}, unlabelled=("G1",),
        intent={"rows": True, "members": {
            tail:   {"gate": gate, "diffusion": nets["D1"]},
            first:  {"gate": gate, "diffusion": nets["D2"]},
            second: {"gate": gate, "diffusion": nets["D3"]}}},
        ring=("ptap" if kind == "n" else "ntap", bulk_net))


def cascode_pair(devices: dict, flavour: str, first: str, second: str, nets: dict,
                 bulk_net: str, kind: str) -> Group:
    size = devices[first]
    if devices[second] != size:
        raise LayoutError(f"{second} differs from {first}")
    array, _, _ = cascode.generate_pair(flavour, nm(size["width"]), nm(size["length"]),
                                        size["fingers"], rows=1, bulk="B")
    return Group(
        name=f"cascode_{kind}", drawable=Ringed(array, "ptap" if kind == "n" else "ntap", "B"),
        nets={**nets, "B": bulk_net},
        intent={"rows": True, "members": {
            first:  {"gate": nets["GC"], "diffusion": nets["DA"]},
            second: {"gate": nets["GC"], "diffusion": nets["DB"]}}},
        ring=("ptap" if kind == "n" else "ntap", bulk_net))


def input_pair(devices: dict, flavour: str, first: str, second: str, nets: dict,
               bulk: str, kind: str, ring_net: str) -> Group:
    size = devices[first]
    if devices[second] != size:
        raise LayoutError(f"{second} differs from {first}")
    array, _, _ = diff_pair.generate(flavour, nm(size["width"]), nm(size["length"]),
                                     size["fingers"], PAIR_ROWS, bulk=bulk)
    ring_kind = "ptap" if kind == "n" else "ntap"
    return Group(
        name=f"pair_{kind}", drawable=Ringed(array, ring_kind, bulk), nets=nets,
        intent={"rows": True, "members": {
            first:  {"gate": nets["GA"], "diffusion": nets["DA"]},
            second: {"gate": nets["GB"], "diffusion": nets["DB"]}}},
        ring=(ring_kind, ring_net))


def string_group(string: dict) -> Group:
    segments = string["segments"]
    drawable, _, _ = resistor.generate(STRING_MODEL, width=resistor.WIDTH,
                                       segment=nm(string["segment"]), segments=segments,
                                       taps=[string["tap_n"], string["tap_p"]])
    names = ota.string_nodes(string)
    nets = {"A": "n6", "B": "n10", "T1": "bias_n", "T2": "bias_p", resistor.BODY: "VSS"}
    # inner nodes keep the schematic's names
    nets.update({node: names[index] for index, node in enumerate(drawable.nodes)
                 if node not in nets})
    half = segments // 2
    return Group(
        name="string", drawable=drawable, nets=nets,
        intent={"rows": False, "members": {
            "first":  {"terminal": names[:half], "model": STRING_MODEL},
            "second": {"terminal": names[half + 1:], "model": STRING_MODEL}}},
        ring=("ptap", "VSS"))


def groups(sizes: dict) -> dict:
    try:
        devices, string = sizes["devices"], sizes["string"]
    except (KeyError, TypeError):
        raise LayoutError("sizes lack their devices or string") from None
    missing = [role for role in ROLES if role not in devices]
    if missing:
        raise LayoutError(f"sizes lack {', '.join(missing)}")
    built = [
        tail_mirror(devices, "nfet_01v8", "M3", "M4", "M5",
                    {"G": "n6", "D1": "tail_n", "D2": "fold_n1", "D3": "fold_n2"}, "VSS", "n"),
        cascode_pair(devices, "nfet_01v8", "M6", "M7",
                     {"GC": "bias_n", "XA": "fold_n1", "XB": "fold_n2", "DA": "n6", "DB": "OUT"},
                     "VSS", "n"),
        input_pair(devices, "nfet_01v8", "M1", "M2",
                   {"GA": "INP", "GB": "INN", "DA": "fold_p1", "DB": "fold_p2",
                    "S": "tail_n", "B": "VSS"}, "B", "n", "VSS"),
        string_group(string),
        input_pair(devices, "pfet_01v8_lvt", "M1a", "M2a",
                   {"GA": "INP", "GB": "INN", "DA": "fold_n1", "DB": "fold_n2", "S": "tail_p"},
                   "S", "p", "tail_p"),
        cascode_pair(devices, "pfet_01v8_lvt", "M8", "M9",
                     {"GC": "bias_p", "XA": "fold_p1", "XB": "fold_p2", "DA": "n10", "DB": "OUT"},
                     "VDD", "p"),
        tail_mirror(devices, "pfet_01v8_lvt", "M3a", "M10", "M11",
                    {"G": "n10", "D1": "tail_p", "D2": "fold_p1", "D3": "fold_p2"}, "VDD", "p"),
    ]
    return {group.name: group for group in built}


# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------
def axis(group: Group) -> int:
    """Centre of the group's rows, in its own coordinates."""
    array = group.drawable.array
    return max(row.span(array.length) for row in array.rows) // 2


def width(group: Group) -> int:
    return group.extent[2] - group.extent[0]


def height(group: Group) -> int:
    return group.extent[3] - group.extent[1]


def place_west(placed: dict) -> tuple:
    """Bottom band and west column; the channel's west edge."""
    for group in placed.values():
        group.draw()
    mirror_n, mirror_p = placed["mirror_n"], placed["mirror_p"]
    cascode_n, cascode_p, pair_n = placed["cascode_n"], placed["cascode_p"], placed["pair_n"]

    mirror_n.origin = (-mirror_n.extent[0], -mirror_n.extent[1])
    base = mirror_n.top_box()[3] + GROUP_GAP

    # cascodes on their mirrors' axes
    cascode_n.origin = (mirror_n.origin[0] + axis(mirror_n) - axis(cascode_n),
                        base - cascode_n.extent[1])
    west = max(cascode_n.top_box()[2], width(pair_n), width(mirror_p))
    pair_n.origin = (west - pair_n.extent[2],
                     cascode_n.top_box()[3] + GROUP_GAP - pair_n.extent[1])
    mirror_x = west - mirror_p.extent[2]
    cascode_p.origin = (mirror_x + axis(mirror_p) - axis(cascode_p),
                        pair_n.top_box()[3] + GROUP_GAP - cascode_p.extent[1])
    if cascode_p.top_box()[2] > west:
        raise LayoutError("cascode_p reaches into the channel")
    return base, west


def place_east(group: Group, east: int, bottom: int):
    """Mirrored, so that the straps face the channel."""
    group.flip = True
    group.origin = (east + group.extent[2], bottom - group.extent[1])


def place_top(placed: dict, west: int):
    mirror_p = placed["mirror_p"]
    middle_top = max(placed[name].top_box()[3] for name in
                     ("cascode_p", "pair_n", "string", "pair_p"))
    mirror_p.origin = (west - mirror_p.extent[2], middle_top + GROUP_GAP - mirror_p.extent[1])


# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------
@dataclass
class Wire:
    net:    str
    layer:  str
    box:    tuple


def overlaps(first, second, spacing) -> bool:
    return not (first[2] + spacing <= second[0] or second[2] + spacing <= first[0]
                or first[3] + spacing <= second[1] or second[3] + spacing <= first[1])


def line(net, x0, x1, y) -> list:
    """A metal4 line with a via3 at each end."""
    low, high = min(x0, x1), max(x0, x1)
    wires = [Wire(net, "m4", (low - LINE // 2, y - LINE // 2, high + LINE // 2, y + LINE // 2))]
    for x in (x0, x1):
        wires.append(Wire(net, "via3", (x - VIA3 // 2, y - VIA3 // 2,
                                        x + VIA3 // 2, y + VIA3 // 2)))
    return wires


def strap_lines(group: Group, trunk_x: dict) -> list:
    wires = []
    for net, (x, low, _) in group.straps.items():
        top_net = group.nets.get(net, net)
        if top_net not in trunk_x:
            raise LayoutError(f"{group.name}: net {top_net} has no trunk")
        y = group.origin[1] + low + BUS // 2
        wires += line(top_net, group.top_x(x), trunk_x[top_net], y)
    return wires


def string_lines(group: Group, trunk_x: dict) -> list:
    """Pads at the channel end of each port track, and the ring's tie.

    Ports whose tracks share a level would meet on metal4, so a port
    farther from the channel rises or falls on metal3 to a free height.
    """
    pads = []
    for net, box in group.straps.items():
        top_net = group.nets[net]
        if top_net not in trunk_x:
            continue
        x0, y0, x1, y1 = box
        ends = sorted((group.top_x(x0), group.top_x(x1)))
        x = ends[0] + PAD // 2 if trunk_x[top_net] < ends[0] else ends[1] - PAD // 2
        pads.append((abs(x - trunk_x[top_net]), net, top_net, x, group.origin[1] + (y0 + y1) // 2))

    wires = []
    for _, net, top_net, x, y in sorted(pads):
        if net == resistor.BODY:
            wires.append(Wire(top_net, "via1", square(x, y, VIA1)))
        wires.append(Wire(top_net, "m2", square(x, y, PAD)))
        wires.append(Wire(top_net, "via2", square(x, y, VIA2)))
        for step in JOG_STEPS:
            height = y + step * resistor.TRACK_PITCH
            jog = Wire(top_net, "m3", (x - PAD // 2, min(y, height) - PAD // 2,
                                       x + PAD // 2, max(y, height) + PAD // 2))
            path = [jog] + line(top_net, x, trunk_x[top_net], height)
            if not any(first.layer == second.layer and first.net != second.net
                       and overlaps(first.box, second.box, M4_SPACING)
                       for first in path for second in wires):
                wires += path
                break
        else:
            raise LayoutError(f"string port {net} finds no free height")
    return wires


def square(x: int, y: int, size: int) -> tuple:
    return (x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def trunks(wires: list, trunk_x: dict) -> list:
    result = []
    for net, x in trunk_x.items():
        ys = [(wire.box[1] + wire.box[3]) // 2 for wire in wires
              if wire.net == net and wire.layer == "via3"
              and (wire.box[0] + wire.box[2]) // 2 == x]
        if len(ys) < 2:
            raise LayoutError(f"trunk {net} joins {len(ys)} lines, a trunk needs two or more")
        low, high = min(ys) - LINE, max(ys) + LINE
        result.append(Wire(net, "m3", (x - TRUNK // 2, low, x + TRUNK // 2, high)))
    return result


def check_spacing(wires: list, group_metal3: list):
    """No two shapes of different nets on metal3 or metal4 come too close."""
    for layer, spacing in (("m3", M3_SPACING), ("m4", M4_SPACING)):
        shapes = [wire for wire in wires if wire.layer == layer]
        for index, first in enumerate(shapes):
            for second in shapes[index + 1:]:
                if first.net != second.net and overlaps(first.box, second.box, spacing):
                    raise LayoutError(f"{layer} of {first.net} at {first.box} comes within "
                                      f"{spacing} nm of {second.net} at {second.box}")
    # the channel's metal3 meets no metal3 of a group
    for wire in wires:
        if wire.layer == "m3":
            for name, box in group_metal3:
                if overlaps(wire.box, box, M3_SPACING):
                    raise LayoutError(f"metal3 of {wire.net} at {wire.box} comes within "
                                      f"{M3_SPACING} nm of metal3 of {name} at {box}")


# ------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------
def collides(first: list, second: list) -> bool:
    lines = [(wire, other) for wire in first if wire.layer == "m4"
             for other in second if other.layer == "m4" and other.net != wire.net]
    return any(overlaps(wire.box, other.box, M4_SPACING) for wire, other in lines)


def group_lines(group: Group, trunk_x: dict) -> list:
    if group.name == "string":
        return string_lines(group, trunk_x)
    return strap_lines(group, trunk_x)


def plan(sizes: dict) -> tuple:
    """Placed groups and the channel's trunk positions."""
    placed = groups(sizes)
    base, west = place_west(placed)
    channel = west + CHANNEL_GAP
    trunk_x = {net: channel + TRUNK // 2 + index * TRUNK_PITCH
               for index, net in enumerate(TRUNKS)}
    east = channel + TRUNK_PITCH * (len(TRUNKS) - 1) + TRUNK + CHANNEL_GAP

    # East groups rise in grid steps until no metal4 line of theirs
    # meets a line of the west column at one height in the channel.
    fixed = [wire for name in ("mirror_n", "cascode_n", "pair_n", "cascode_p")
             for wire in group_lines(placed[name], trunk_x)]
    bottom = base
    for name in ("string", "pair_p"):
        group = placed[name]
        for step in range(SHIFT_STEPS):
            place_east(group, east, bottom + step * SHIFT)
            wires = group_lines(group, trunk_x)
            if not collides(wires, fixed):
                break
        else:
            raise LayoutError(f"{name} finds no height free of the west column's lines")
        fixed += wires
        bottom = group.top_box()[3] + GROUP_GAP
    place_top(placed, west)
    return placed, trunk_x


def draw(sizes: dict) -> tuple:
    """Magic Tcl of the top cell, named for its design point, and its intent."""
    placed, trunk_x = plan(sizes)
    cell = sizes["point"]
    top = Script(cell)
    group_metal3 = []
    wires = []
    for group in placed.values():
        script = group.draw(group.origin, group.flip)
        top.lines += script.top_lines()
        group_metal3 += [(group.name, box) for box in script.metal3]
        wires += group_lines(group, trunk_x)
    wires += trunks(wires, trunk_x)
    check_spacing(wires, group_metal3)

    for wire in wires:
        top.lines.append("box " + " ".join(top.um(value) for value in wire.box))
        top.lines.append(f"paint {wire.layer}")

    # ports in the template's order, then every other trunk by name
    boxes = {wire.net: wire.box for wire in wires if wire.layer == "m3" and wire.net in trunk_x
             and wire.box[0] == trunk_x[wire.net] - TRUNK // 2}
    for net in ota.PORTS:
        top.port(net, "m3", *boxes[net])
    for net in TRUNKS:
        if net not in ota.PORTS:
            top.box(*boxes[net])
            top.lines.append(f"label {net} c m3")
    return top, intent(placed, cell)


def intent(placed: dict, cell: str) -> dict:
    entries = []
    rings = []
    for group in placed.values():
        entries.append({"name": group.name, **group.intent})
        layer, net = group.ring
        rings.append({"name": f"ring_{group.name}", "layer": layer,
                      "net": net, "guards": [group.name]})
    return {"cell": cell, "primitive": "block", "groups": entries, "rings": rings}
