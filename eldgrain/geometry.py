# ------------------------------------------------------------------
# geometry.py: centroid and ring checks of layout intent
# ------------------------------------------------------------------
import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path
from typing import Optional

import klayout.db as db

# ------------------------------------------------------------------
# Limits and layers
# ------------------------------------------------------------------
GRID_NM       = 5               # spread of one grid step fails
ROW_NM        = 1               # y centres this close share a row
DIFF_LAYER    = (65, 20)        # tap 65/44 is not a gate diffusion
POLY_LAYER    = (66, 20)
SELECTOR_KEYS = ("gate", "diffusion", "terminal")
GROUP_KEYS    = ("name", "rows", "members")
RING_KEYS     = ("name", "layer", "net", "guards")

# Passive devices take their position from their own layer: the MiM
# top plate, the poly under the resistor marker, or the one emitter
# inside a PNP's marked base. Every such shape must name one device.
POSITION_SHAPES = {
    # shape          drawn layers anded             emitter layers anded
    "capm":         (((89, 44),),                   None),
    "poly body":    (((66, 13), (66, 20)),          None),
    "pnp base":     (((64, 20), (82, 44)),          (DIFF_LAYER, (94, 20))),
}
POSITION_MODELS = (
    # model part      shape
    ("cap_mim_m3_1",  "capm"),
    ("res_xhigh_po",  "poly body"),
    ("res_high_po",   "poly body"),
    ("pnp_05v5",      "pnp base"),
)


def position_shape(model: str) -> Optional[str]:
    for part, shape in POSITION_MODELS:
        if part in model:
            return shape
    return None


TAP_LAYER     = (65, 44)        # p and n taps alike
PSDM_LAYER    = (94, 20)
NSDM_LAYER    = (93, 44)
NWELL_LAYER   = (64, 20)

# ring layer name to the drawn layers whose overlap forms it
RING_LAYERS = {
    "ptap":   (TAP_LAYER, PSDM_LAYER),
    "ntap":   (TAP_LAYER, NSDM_LAYER),
    "nwell":  (NWELL_LAYER,),
}

# Drawn conductors from the tap up, each joined to the next one.
# Diffusion, poly, wells and implants are left out on purpose, so that
# no path runs through a device, the substrate or a well.
CONDUCTORS = (
    ("tap",    TAP_LAYER),
    ("licon",  (66, 44)),
    ("li1",    (67, 20)),
    ("mcon",   (67, 44)),
    ("met1",   (68, 20)),
    ("via",    (68, 44)),
    ("met2",   (69, 20)),
    ("via2",   (69, 44)),
    ("met3",   (70, 20)),
    ("via3",   (70, 44)),
    ("met4",   (71, 20)),
    ("via4",   (71, 44)),
    ("met5",   (72, 20)),
)

CUTS = ("licon", "mcon", "via", "via2", "via3", "via4")

# label text layers as Magic writes them
LABEL_LAYERS = (
    ("li1",   (67, 5)),
    ("met1",  (68, 5)),
    ("met2",  (69, 5)),
    ("met3",  (70, 5)),
    ("met4",  (71, 5)),
    ("met5",  (72, 5)),
)

# Fields between the coordinates and the parameters, by device class.
# Classes with none carry an optional substrate after the parameters.
LEADING_FIELDS = {
    "fet":        3,
    "mosfet":     3,
    "asymmetric": 3,
    "bjt":        3,
    "devres":     2,
    "devcap":     2,
    "devcaprev":  2,
    "vsource":    0,
    "diode":      0,
    "pdiode":     0,
    "ndiode":     0,
    "subckt":     0,
    "rsubckt":    0,
    "msubckt":    0,
    "csubckt":    0,
}

TOKEN   = re.compile(r'"([^"]*)"|([^\s"]+)')
INTEGER = re.compile(r"-?\d+")


class GeometryError(Exception):
    pass


# ------------------------------------------------------------------
# Report records
# ------------------------------------------------------------------
@dataclass
class Result:
    group:        str
    row:          Optional[float]   # row y centre in um, None for the array
    centroids:    dict              # member name to (x, y) in um or None
    spread_x_nm:  Optional[float]
    spread_y_nm:  Optional[float]
    passed:       bool
    problems:     list = field(default_factory=list)


@dataclass
class RingResult:
    name:      str
    layer:     str
    net:       str
    closure:   str                  # closed, open, missing, ambiguous or N holes
    tied:      Optional[bool]       # None without a single ring polygon
    passed:    bool
    problems:  list = field(default_factory=list)


@dataclass
class Report:
    cell:          str
    groups:        list             # group names in intent order
    results:       list = field(default_factory=list)
    rings:         list = field(default_factory=list)    # ring names in intent order
    ring_results:  list = field(default_factory=list)
    unlisted:      list = field(default_factory=list)    # drawn rings no entry names
    rings_checked: bool = False

    @property
    def centroids_passed(self) -> bool:
        return bool(self.results) and all(result.passed for result in self.results)

    @property
    def rings_passed(self) -> bool:
        return (len(self.ring_results) == len(self.rings) and not self.unlisted
                and all(result.passed for result in self.ring_results))

    @property
    def passed(self) -> bool:
        # a report with neither part has checked nothing
        parts = []
        if self.groups or not (self.rings or self.unlisted):
            parts.append(self.centroids_passed)
        if self.rings or self.unlisted:
            parts.append(self.rings_passed)
        return all(parts)

    def failed_groups(self) -> list:
        failed = {result.group for result in self.results if not result.passed}
        return [name for name in self.groups if name in failed]

    def failed_rings(self) -> list:
        return ([result.name for result in self.ring_results if not result.passed]
                + [result.name for result in self.unlisted])


# ------------------------------------------------------------------
# Gate areas from the GDS
# ------------------------------------------------------------------
def contour_moments(points) -> tuple:
    """Twice the area and the first moments times six, of one contour."""
    double_area = moment_x = moment_y = 0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        double_area += cross
        moment_x    += (x0 + x1) * cross
        moment_y    += (y0 + y1) * cross
    sign = 1 if double_area >= 0 else -1
    return sign * double_area, sign * moment_x, sign * moment_y


@dataclass
class Gate:
    polygon:      db.Polygon
    double_area:  int               # dbu squared
    moment_x:     int               # six times the first moment, dbu cubed
    moment_y:     int
    shape:        db.DPolygon = None

    @classmethod
    def from_polygon(cls, polygon: db.Polygon) -> "Gate":
        def points(iterator):
            return [(point.x, point.y) for point in iterator]

        area, moment_x, moment_y = contour_moments(points(polygon.each_point_hull()))
        for hole in range(polygon.holes()):
            hole_area, hole_x, hole_y = contour_moments(points(polygon.each_point_hole(hole)))
            area     -= hole_area
            moment_x -= hole_x
            moment_y -= hole_y
        return cls(polygon, area, moment_x, moment_y, polygon.to_dtype(1.0))

    @property
    def centre_x(self) -> Fraction:
        return Fraction(self.moment_x, 3 * self.double_area)

    @property
    def centre_y(self) -> Fraction:
        return Fraction(self.moment_y, 3 * self.double_area)

    def contains(self, x: Fraction, y: Fraction) -> bool:
        box = self.polygon.bbox()
        if not (box.left <= x <= box.right and box.bottom <= y <= box.top):
            return False
        return self.shape.inside(db.DPoint(float(x), float(y)))


@dataclass
class GateMap:
    gates:   list
    dbu_nm:  Fraction               # one database unit in nm
    layout:  Optional[db.Layout] = None
    top:     Optional[db.Cell] = None


def open_layout(path: Path, cell: str) -> tuple:
    if not path.is_file():
        raise GeometryError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GeometryError(f"cannot read GDS {path}, {error}") from None

    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise GeometryError(f"{path} has {len(tops)} top cells ({names}), expected exactly one")
    if layout.cell(cell) is None:
        raise GeometryError(f"cell {cell} is absent from {path}")
    top = tops[0]
    if top.name != cell:
        raise GeometryError(f"top cell of {path} is {top.name}, not {cell}")
    return layout, top


def layer_region(layout: db.Layout, top: db.Cell, pair: tuple) -> db.Region:
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def read_gates(path: Path, cell: str) -> GateMap:
    return gate_areas(*open_layout(path, cell), path, cell)


def gate_areas(layout: db.Layout, top: db.Cell, path: Path, cell: str) -> GateMap:
    def region(pair):
        return layer_region(layout, top, pair)

    # a cell of passives alone has no gate area
    merged = (region(POLY_LAYER) & region(DIFF_LAYER)).merged()
    gates = [Gate.from_polygon(polygon) for polygon in merged.each()]
    gates.sort(key=lambda gate: (gate.centre_y, gate.centre_x))
    return GateMap(gates, Fraction(str(layout.dbu)) * 1000, layout, top)


# ------------------------------------------------------------------
# Devices from the Magic extraction
# ------------------------------------------------------------------
@dataclass
class Device:
    line:          int
    device_class:  str
    model:         str
    x:             int              # ext units, lower-left of one gate tile
    y:             int
    gate_net:      Optional[str]
    terminals:     list             # source and drain nets
    gate:          Optional[Gate] = None     # MOS devices only
    area:          Optional[Gate] = None     # any device on a gate area

    @property
    def is_mos(self) -> bool:
        return "fet" in self.model


@dataclass
class Extraction:
    unit_nm:  Fraction
    devices:  list
    aliases:  dict = field(default_factory=dict)   # every label to one name of its node
    split:    dict = field(default_factory=dict)   # a name on several nodes to their count


def tokenize(text: str) -> list:
    """Split an ext line into (text, quoted) pairs."""
    tokens = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            return tokens
        match = TOKEN.match(text, position)
        if match is None or (match.end() < len(text) and not text[match.end()].isspace()):
            raise ValueError(f"unbalanced quote near column {position + 1}")
        quoted = match.group(1) is not None
        tokens.append((match.group(1) if quoted else match.group(2), quoted))
        position = match.end()


def parse_device(tokens: list, number: int) -> Device:
    fields = tokens[1:]
    if len(fields) < 6:
        raise ValueError("too few fields")
    device_class, model = fields[0][0], fields[1][0]
    leading = LEADING_FIELDS.get(device_class)
    if leading is None:
        raise ValueError(f"unknown device class {device_class}")
    if leading == 2 and model == "None":
        leading = 1

    corners = [text for text, _ in fields[2:6]]
    if not all(INTEGER.fullmatch(text) for text in corners):
        raise ValueError("coordinates are not integers")
    x, y = int(corners[0]), int(corners[1])

    rest = fields[6:]
    if len(rest) < leading:
        raise ValueError("too few fields")
    rest = rest[leading:]
    while rest and not rest[0][1] and "=" in rest[0][0]:
        rest = rest[1:]

    # Magic's own reader takes a leftover single field as the substrate
    if leading == 0 and len(rest) % 3 == 1:
        rest = rest[1:]
    if len(rest) % 3:
        raise ValueError("terminal fields are incomplete")
    names = []
    for start in range(0, len(rest), 3):
        name, length, _ = rest[start:start + 3]
        if not INTEGER.fullmatch(length[0]) or length[1]:
            raise ValueError(f"terminal {name[0]} has no integer length")
        names.append(name[0])

    device = Device(number, device_class, model, x, y,
                    names[0] if names else None, names[1:])
    if device.is_mos and len(names) < 3:
        raise ValueError("MOS device needs a gate and two source/drain terminals")
    return device


def join_names(joins: list) -> dict:
    """Every name of a joined node to its least name, in any order."""
    parent = {}

    def root(name):
        while parent.setdefault(name, name) != name:
            name = parent[name]
        return name

    for first, second in joins:
        a, b = root(first), root(second)
        if a != b:
            parent[max(a, b)] = min(a, b)
    return {name: root(name) for name in parent}


def read_extraction(path: Path) -> Extraction:
    if not path.is_file():
        raise GeometryError(f"no .ext file at {path}")
    unit_nm = None
    devices = []
    joins   = []
    nodes   = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        keyword = line.split(maxsplit=1)[0] if line.strip() else ""
        where = f"{path}:{number}"
        if keyword == "scale":
            fields = line.split()
            try:
                scale = Fraction(fields[3])
            except (IndexError, ValueError, ZeroDivisionError):
                raise GeometryError(f"{where}: scale line does not parse: {line.strip()}") from None
            if scale <= 0:
                raise GeometryError(f"{where}: scale is not positive: {line.strip()}")
            # the third scale number counts units of 1e-8 um, 1e-5 nm
            scale_nm = scale / 100000
            if unit_nm is not None and unit_nm != scale_nm:
                raise GeometryError(f"{where}: second scale line disagrees with the first")
            unit_nm = scale_nm
        elif keyword == "device":
            try:
                devices.append(parse_device(tokenize(line), number))
            except ValueError as error:
                raise GeometryError(
                    f"{where}: device line does not parse, {error}: {line.strip()[:120]}") from None
        elif keyword == "node":
            # one label on unconnected pieces gives two nodes of one name
            try:
                name = tokenize(line)[1][0]
            except (IndexError, ValueError) as error:
                raise GeometryError(f"{where}: node line does not parse, {error}") from None
            nodes[name] = nodes.get(name, 0) + 1
        elif keyword == "equiv":
            # a node with two labels: device lines use the first name
            try:
                names = [text for text, _ in tokenize(line)[1:]]
            except ValueError as error:
                raise GeometryError(f"{where}: equiv line does not parse, {error}") from None
            if len(names) != 2:
                raise GeometryError(f"{where}: equiv line does not name two nets: {line.strip()}")
            joins.append(names)
        elif keyword == "use":
            raise GeometryError(
                f"{where}: the extraction has subcells, the check needs a flat cell")
        elif keyword == "fet":
            raise GeometryError(f"{where}: old-style fet line, extract with Magic 8.3")

    if unit_nm is None:
        raise GeometryError(f"{path} has no scale line")
    if not devices:
        raise GeometryError(f"{path} has no device")
    split = {name: count for name, count in nodes.items() if count > 1}
    return Extraction(unit_nm, devices, join_names(joins), split)


# ------------------------------------------------------------------
# Devices placed on gates
# ------------------------------------------------------------------
def place_devices(extraction: Extraction, gate_map: GateMap, ext_path: Path):
    """Attach each device to the gate area under its point."""
    to_dbu = extraction.unit_nm / gate_map.dbu_nm
    to_um  = gate_map.dbu_nm / 1000
    named  = {}
    for device in extraction.devices:
        # a passive over a gate area takes its own layer's position
        if position_shape(device.model) is not None:
            continue
        x = (device.x + Fraction(1, 2)) * to_dbu
        y = (device.y + Fraction(1, 2)) * to_dbu
        hits = [gate for gate in gate_map.gates if gate.contains(x, y)]
        where = f"{ext_path}:{device.line}"
        if not hits:
            if device.is_mos:
                raise GeometryError(
                    f"{where}: device {device.model} at ({float(x * to_um):.4f}, "
                    f"{float(y * to_um):.4f}) um lies in no gate area of the GDS, "
                    f"the GDS and the .ext are not of the same layout")
            continue
        if len(hits) > 1:
            raise GeometryError(f"{where}: device point lies in {len(hits)} gate areas")
        gate = hits[0]
        if id(gate) in named:
            raise GeometryError(
                f"{where}: gate area at ({float(gate.centre_x * to_um):.4f}, "
                f"{float(gate.centre_y * to_um):.4f}) um is also named by line "
                f"{named[id(gate)].line}")
        named[id(gate)] = device
        device.area = gate
        # non-MOS devices on a gate area (varactors) name it but get no position
        if device.is_mos:
            device.gate = gate

    place_passives(extraction, gate_map, ext_path)
    for gate in gate_map.gates:
        if id(gate) not in named:
            raise GeometryError(
                f"gate area at ({float(gate.centre_x * to_um):.4f}, "
                f"{float(gate.centre_y * to_um):.4f}) um is named by no device line "
                f"of {ext_path}, the GDS and the .ext are not of the same layout")


def place_passives(extraction: Extraction, gate_map: GateMap, ext_path: Path):
    """Give capacitors, resistors and PNPs a position from their own layer."""
    if gate_map.layout is None:
        return
    to_dbu = extraction.unit_nm / gate_map.dbu_nm
    to_um  = gate_map.dbu_nm / 1000

    def region(layers):
        result = layer_region(gate_map.layout, gate_map.top, layers[0])
        for layer in layers[1:]:
            result &= layer_region(gate_map.layout, gate_map.top, layer)
        return result.merged()

    def where_um(x, y):
        return f"({float(x * to_um):.4f}, {float(y * to_um):.4f}) um"

    for name, (layers, emitter_layers) in POSITION_SHAPES.items():
        shapes = list(region(layers).each())
        emitters = region(emitter_layers) if emitter_layers else None
        named = {}
        for device in extraction.devices:
            if position_shape(device.model) != name:
                continue
            x = (device.x + Fraction(1, 2)) * to_dbu
            y = (device.y + Fraction(1, 2)) * to_dbu
            hits = [index for index, shape in enumerate(shapes)
                    if shape.to_dtype(1.0).inside(db.DPoint(float(x), float(y)))]
            where = f"{ext_path}:{device.line}"
            if len(hits) != 1:
                raise GeometryError(
                    f"{where}: device {device.model} at {where_um(x, y)} lies in "
                    f"{len(hits)} {name} shapes of the GDS, expected one, the GDS "
                    f"and the .ext are not of the same layout")
            if hits[0] in named:
                raise GeometryError(
                    f"{where}: device shares its {name} shape with line {named[hits[0]]}")
            named[hits[0]] = device.line
            shape = shapes[hits[0]]
            if emitters is not None:
                inside = list((emitters & db.Region(shape)).merged().each())
                if len(inside) != 1:
                    raise GeometryError(
                        f"{where}: PNP base holds {len(inside)} emitters, expected one")
                shape = inside[0]
            device.gate = Gate.from_polygon(shape)
        for index, shape in enumerate(shapes):
            if index not in named:
                centre = shape.bbox().center()
                raise GeometryError(
                    f"{name} shape at {where_um(Fraction(centre.x), Fraction(centre.y))} "
                    f"is named by no device line of {ext_path}, the GDS and the .ext "
                    f"are not of the same layout")


# ------------------------------------------------------------------
# Intent
# ------------------------------------------------------------------
@dataclass
class Group:
    name:     str
    rows:     bool
    members:  dict                  # member name to selector


@dataclass
class Ring:
    name:    str
    layer:   str                    # key of RING_LAYERS
    net:     str                    # port label text
    guards:  Optional[list]         # group names, None for every gate area


@dataclass
class Intent:
    groups:  list
    rings:   list


def read_intent_file(path: Path, cell: str) -> Intent:
    if not path.is_file():
        raise GeometryError(f"no intent file at {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise GeometryError(f"intent {path} is not valid JSON, {error}") from None
    if not isinstance(data, dict):
        raise GeometryError(f"intent {path} is not a JSON object")
    if data.get("cell") != cell:
        raise GeometryError(f"intent {path} is for cell {data.get('cell')!r}, not {cell!r}")
    for key in ("groups", "rings"):
        if key in data and not isinstance(data[key], list):
            raise GeometryError(f"intent {path} has a {key} value that is not a list")
    group_entries = data.get("groups") or []
    ring_entries  = data.get("rings") or []
    if not group_entries and not ring_entries:
        raise GeometryError(
            f"intent {path} has no groups list and no rings list, or only empty ones")
    groups = read_groups(group_entries, path)
    return Intent(groups, read_rings(ring_entries, path, groups))


def read_groups(entries: list, path: Path) -> list:
    groups = []
    for position, entry in enumerate(entries, 1):
        where = f"intent {path} group {position}"
        if not isinstance(entry, dict):
            raise GeometryError(f"{where} is not an object")
        unknown = sorted(set(entry) - set(GROUP_KEYS))
        if unknown:
            raise GeometryError(f"{where} has unknown keys {unknown}")
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise GeometryError(f"{where} has no name")
        if any(group.name == name for group in groups):
            raise GeometryError(f"{where} repeats the name {name}")
        rows = entry.get("rows", False)
        if not isinstance(rows, bool):
            raise GeometryError(f"group {name} has a rows value that is not true or false")
        members = entry.get("members")
        if not isinstance(members, dict) or len(members) < 2:
            raise GeometryError(f"group {name} needs at least two members")
        for member, selector in members.items():
            if not isinstance(selector, dict) or not selector:
                raise GeometryError(f"group {name} member {member} has an empty selector")
            unknown = sorted(set(selector) - set(SELECTOR_KEYS))
            if unknown:
                raise GeometryError(f"group {name} member {member} has unknown selector keys {unknown}")
            # a terminal selector may list nets, any of which will do
            def net_names(key, value):
                if key == "terminal" and isinstance(value, list) and value:
                    return value
                return [value]
            if not all(isinstance(net, str) and net
                       for key, value in selector.items() for net in net_names(key, value)):
                raise GeometryError(f"group {name} member {member} has a selector value that is not a net name")
        groups.append(Group(name, rows, dict(members)))
    return groups


def read_rings(entries: list, path: Path, groups: list) -> list:
    group_names = {group.name for group in groups}
    rings = []
    for position, entry in enumerate(entries, 1):
        where = f"intent {path} ring {position}"
        if not isinstance(entry, dict):
            raise GeometryError(f"{where} is not an object")
        unknown = sorted(set(entry) - set(RING_KEYS))
        if unknown:
            raise GeometryError(f"{where} has unknown keys {unknown}")
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise GeometryError(f"{where} has no name")
        if any(ring.name == name for ring in rings):
            raise GeometryError(f"{where} repeats the name {name}")

        layer = entry.get("layer")
        if not isinstance(layer, str) or layer not in RING_LAYERS:
            raise GeometryError(
                f"ring {name} has an unknown layer {layer!r}, expected one of "
                f"{', '.join(RING_LAYERS)}")
        net = entry.get("net")
        if not isinstance(net, str) or not net:
            raise GeometryError(f"ring {name} has no net")

        guards = entry.get("guards")
        if "guards" not in entry:
            raise GeometryError(f"ring {name} has no guards")
        if guards == "all":
            guards = None
        elif (isinstance(guards, list) and guards
              and all(isinstance(item, str) and item for item in guards)):
            strangers = [item for item in guards if item not in group_names]
            if strangers:
                raise GeometryError(
                    f"ring {name} guards {', '.join(strangers)}, which names no group of the intent")
        else:
            raise GeometryError(
                f"ring {name} has guards {guards!r}, expected \"all\" or a list of group names")
        rings.append(Ring(name, layer, net, guards))
    return rings


def canonical(group: Group, aliases: dict) -> Group:
    """Selectors renamed to one name of each joined node."""
    def rename(value):
        if isinstance(value, list):
            return [aliases.get(net, net) for net in value]
        return aliases.get(value, value)
    members = {member: {key: rename(value) for key, value in selector.items()}
               for member, selector in group.members.items()}
    return Group(group.name, group.rows, members)


def selects(selector: dict, device: Device) -> bool:
    if "gate" in selector and device.gate_net != selector["gate"]:
        return False
    if "diffusion" in selector and selector["diffusion"] not in device.terminals:
        return False
    if "terminal" in selector:
        wanted = selector["terminal"]
        wanted = [wanted] if isinstance(wanted, str) else wanted
        if not set(wanted) & set([device.gate_net] + device.terminals):
            return False
    return True


# ------------------------------------------------------------------
# Centroid check
# ------------------------------------------------------------------
def measure(group: str, row, member_gates: dict, dbu_nm: Fraction) -> Result:
    """Compare member centroids over the gates given for each member."""
    to_um = dbu_nm / 1000
    exact = {}
    centroids = {}
    problems = []
    for member, gates in member_gates.items():
        if gates is None:
            problems.append(f"member {member} has no position")
        elif not gates:
            problems.append(f"member {member} missing from row")
        if not gates:
            centroids[member] = None
            continue
        # area-weighted mean of gate centres, exact in dbu
        area = sum(gate.double_area for gate in gates)
        x = Fraction(sum(gate.moment_x for gate in gates), 3 * area)
        y = Fraction(sum(gate.moment_y for gate in gates), 3 * area)
        exact[member] = (x, y)
        centroids[member] = (float(x * to_um), float(y * to_um))

    spread_x = spread_y = None
    if len(exact) >= 2:
        xs = [point[0] for point in exact.values()]
        ys = [point[1] for point in exact.values()]
        spread_x = (max(xs) - min(xs)) * dbu_nm
        spread_y = (max(ys) - min(ys)) * dbu_nm
        axes = [axis for axis, spread in (("x", spread_x), ("y", spread_y)) if spread >= GRID_NM]
        if axes:
            problems.insert(0, "in " + " and ".join(axes))

    return Result(
        group       = group,
        row         = row,
        centroids   = centroids,
        spread_x_nm = None if spread_x is None else float(spread_x),
        spread_y_nm = None if spread_y is None else float(spread_y),
        passed      = not problems,
        problems    = problems,
    )


def split_rows(gates: list, dbu_nm: Fraction) -> list:
    """Group gates whose y centres lie within ROW_NM of a row's lowest."""
    rows = []
    for gate in sorted(gates, key=lambda gate: gate.centre_y):
        if rows and (gate.centre_y - rows[-1][0].centre_y) * dbu_nm <= ROW_NM:
            rows[-1].append(gate)
        else:
            rows.append([gate])
    return rows


def selector_nets(selector: dict) -> set:
    nets = set()
    for value in selector.values():
        nets.update(value if isinstance(value, list) else [value])
    return nets


def check_group(group: Group, devices: list, dbu_nm: Fraction, split: dict = None) -> list:
    # A device on either piece of a split net names the same node,
    # so the members cannot be told from the floating piece.
    split = split or {}
    broken = sorted(net for selector in group.members.values()
                    for net in selector_nets(selector) if net in split)
    if broken:
        problems = [f"label {net} on {split[net]} unconnected nets" for net in dict.fromkeys(broken)]
        return [Result(group.name, None, {member: None for member in group.members},
                       None, None, False, problems)]
    owner = {}
    member_gates = {}
    for member, selector in group.members.items():
        chosen = [device for device in devices if selects(selector, device)]
        for device in chosen:
            if id(device) in owner:
                raise GeometryError(
                    f"group {group.name}: device {device.model} of ext line {device.line} "
                    f"is selected by members {owner[id(device)]} and {member}")
            owner[id(device)] = member
        # a member with any device off the gates (resistor, capacitor, PNP) has no position
        if not chosen or any(device.gate is None for device in chosen):
            member_gates[member] = None
        else:
            member_gates[member] = [device.gate for device in chosen]

    results = [measure(group.name, None, member_gates, dbu_nm)]
    if group.rows:
        placed = [gate for gates in member_gates.values() if gates for gate in gates]
        to_um = dbu_nm / 1000
        for row in split_rows(placed, dbu_nm):
            in_row = {id(gate) for gate in row}
            row_y = float(sum(gate.centre_y for gate in row) / len(row) * to_um)
            row_gates = {
                member: None if gates is None else [gate for gate in gates if id(gate) in in_row]
                for member, gates in member_gates.items()
            }
            results.append(measure(group.name, row_y, row_gates, dbu_nm))
    return results


# ------------------------------------------------------------------
# Net trace over drawn conductors
# ------------------------------------------------------------------
class NetTrace:
    """Label texts of each net that reaches a tap, traced by KLayout."""

    def __init__(self, layout: db.Layout, top: db.Cell):
        # a flat top cell keeps every net in the top circuit
        top.flatten(-1, True)
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        poly = extractor.make_layer(layout.layer(*POLY_LAYER), "poly")
        layers = {}
        for name, pair in CONDUCTORS:
            drawn = extractor.make_layer(layout.layer(*pair), name)
            if name in CUTS:
                # a cut joins what it lies inside, not what it only touches
                core = drawn.sized(-1)
                if name == "licon":
                    core -= poly
                extractor.register(core, f"{name}_core")
                drawn = core
            layers[name] = drawn
            extractor.connect(drawn)
        for (lower, _), (upper, _) in zip(CONDUCTORS, CONDUCTORS[1:]):
            extractor.connect(layers[lower], layers[upper])
        texts = []
        for metal, pair in LABEL_LAYERS:
            text_layer = extractor.make_text_layer(layout.layer(*pair), f"{metal}_label")
            extractor.connect(layers[metal], text_layer)
            texts.append(text_layer)
        extractor.extract_netlist()

        # Labels are read as text shapes of the net. The net name
        # joins several label texts with commas and is not parsed.
        self.nets = []          # (tap region, label texts) per net
        self.carriers = {}      # label text to the count of nets that carry it
        circuit = extractor.netlist().circuit_by_name(top.name)
        for net in circuit.each_net() if circuit is not None else []:
            labels = set()
            for text_layer in texts:
                shapes = db.Shapes()
                extractor.shapes_of_net(net, text_layer, True, shapes)
                labels.update(shape.text_string for shape in shapes.each() if shape.is_text())
            for label in labels:
                self.carriers[label] = self.carriers.get(label, 0) + 1
            taps = extractor.shapes_of_net(net, layers["tap"], True)
            if not taps.is_empty():
                self.nets.append((taps, labels))

    def labels_on(self, region: db.Region) -> set:
        """Label texts of every net whose tap overlaps the region."""
        labels = set()
        for taps, net_labels in self.nets:
            if not (taps & region).is_empty():
                labels |= net_labels
        return labels


# ------------------------------------------------------------------
# Ring check
# ------------------------------------------------------------------
def ring_shapes(layout: db.Layout, top: db.Cell, layer: str) -> db.Region:
    pairs = RING_LAYERS[layer]
    region = layer_region(layout, top, pairs[0])
    for pair in pairs[1:]:
        region &= layer_region(layout, top, pair)
    # shapes that meet at a corner point alone stay apart
    return region.merged(True, 0)


def position(device: Device) -> Optional[Gate]:
    return device.gate if device.gate is not None else device.area


def guarded_gates(ring: Ring, groups: dict, gate_map: GateMap, devices: list) -> list:
    """Gate areas and passive units the ring must hold."""
    chosen = {}
    if ring.guards is None:
        for gate in gate_map.gates:
            chosen[id(gate)] = gate
        for device in devices:
            if position(device) is not None:
                chosen[id(position(device))] = position(device)
    else:
        for name in ring.guards:
            for selector in groups[name].members.values():
                for device in devices:
                    if position(device) is not None and selects(selector, device):
                        chosen[id(position(device))] = position(device)
    if not chosen:
        raise GeometryError(
            f"ring {ring.name} guards {ring.guards or 'all'}, which holds no device with a position")
    return list(chosen.values())


def holes_of(polygon: db.Polygon) -> list:
    return [db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            for index in range(polygon.holes())]


def outside(gates: list, hole: db.Region) -> int:
    return sum(1 for gate in gates if not (db.Region(gate.polygon) - hole).is_empty())


def check_ring(ring: Ring, gates: list, layout: db.Layout, top: db.Cell,
               trace: NetTrace, taken: set) -> RingResult:
    """Closed and tied; TAKEN holds the holes that other entries used."""
    frame = db.Box()
    for gate in gates:
        frame += gate.polygon.bbox()
    shapes = list(ring_shapes(layout, top, ring.layer).each())

    def result(closure, tied, problems):
        return RingResult(ring.name, ring.layer, ring.net, closure, tied, not problems, problems)

    # one hole holding every guarded gate, the innermost free one first
    holding = [(hole.area(), polygon, (ring.layer, hole.bbox().to_s()))
               for polygon in shapes for hole in holes_of(polygon)
               if outside(gates, hole) == 0 and (ring.layer, hole.bbox().to_s()) not in taken]
    problems = []
    if holding:
        _, polygon, key = min(holding, key=lambda entry: entry[0])
        taken.add(key)
        closure = "closed"
    else:
        around = [polygon for polygon in shapes if frame.inside(polygon.bbox())]
        partial = [polygon for polygon in shapes
                   if any(outside(gates, hole) < len(gates) for hole in holes_of(polygon))]
        if len(around) > 1:
            return result("ambiguous", None, [f"ring ambiguous ({len(around)} candidates)"])
        if around:
            polygon = around[0]
        elif partial:
            polygon = min(partial, key=lambda shape: shape.area())
        else:
            return result("missing", None, ["ring missing"])
        holes = holes_of(polygon)
        taken.update((ring.layer, hole.bbox().to_s()) for hole in holes)
        if not holes:
            closure = "open"
            problems.append("ring open")
        elif len(holes) > 1 and all(outside(gates, hole) for hole in holes) and polygon in around:
            closure = f"{len(holes)} holes"
            problems.append(f"ring has {len(holes)} holes")
        else:
            closure = "closed"
            least = min(outside(gates, hole) for hole in holes)
            problems.append(f"device outside ring ({least} of {len(gates)} gates)")

    # tied
    body = db.Region(polygon)
    if ring.layer == "nwell":
        # the well is no conductor, its n-taps carry the tie
        body = ring_shapes(layout, top, "ntap").overlapping(body)
    labels = trace.labels_on(body)
    tied = ring.net in labels and trace.carriers.get(ring.net, 0) == 1
    if ring.net in labels and not tied:
        problems.append(f"ring untied (label {ring.net} on {trace.carriers[ring.net]} unconnected nets)")
    elif not tied:
        problems.append("ring untied")
    return result(closure, tied, problems)


def drawn_rings(layout: db.Layout, top: db.Cell, positions: list) -> list:
    """Holes of ring layers that hold a gate or passive unit."""
    found = []
    for layer in RING_LAYERS:
        for polygon in ring_shapes(layout, top, layer).each():
            for hole in holes_of(polygon):
                if outside(positions, hole) < len(positions):
                    found.append((layer, hole.bbox().to_s()))
    return found


# ------------------------------------------------------------------
# Checks of one cell
# ------------------------------------------------------------------
def run_checks(gds_path, ext_path, intent_path, cell: str,
               centroids: bool = True, rings: bool = True) -> Report:
    gds_path, ext_path, intent_path = Path(gds_path), Path(ext_path), Path(intent_path)
    layout, top = open_layout(gds_path, cell)
    gate_map    = gate_areas(layout, top, gds_path, cell)
    intent      = read_intent_file(intent_path, cell)
    groups      = intent.groups if centroids else []
    ring_list   = intent.rings if rings else []
    if centroids and not rings and not groups:
        raise GeometryError(f"intent {intent_path} names no group for the centroid check")
    if rings and not centroids and not ring_list:
        raise GeometryError(f"intent {intent_path} names no ring for the ring check")

    # the .ext names devices and places the passives of drawn rings
    devices, split = [], {}
    if groups or rings:
        extraction = read_extraction(ext_path)
        place_devices(extraction, gate_map, ext_path)
        devices = extraction.devices
        aliases = extraction.aliases
        for device in devices:
            device.gate_net  = aliases.get(device.gate_net, device.gate_net)
            device.terminals = [aliases.get(net, net) for net in device.terminals]
        groups = [canonical(group, aliases) for group in groups]
        intent.groups = [canonical(group, aliases) for group in intent.groups]
        for name, count in extraction.split.items():
            split[aliases.get(name, name)] = count

    report = Report(cell, [group.name for group in groups],
                    rings=[ring.name for ring in ring_list])
    for group in groups:
        report.results.extend(check_group(group, devices, gate_map.dbu_nm, split))
    taken = set()
    if ring_list:
        by_name = {group.name: group for group in intent.groups}
        gates   = [guarded_gates(ring, by_name, gate_map, devices) for ring in ring_list]
        trace   = NetTrace(layout, top)
        for ring, guarded in zip(ring_list, gates):
            report.ring_results.append(check_ring(ring, guarded, layout, top, trace, taken))
    if rings:
        # a ring drawn round devices must be named, or nobody checks it
        positions = list(gate_map.gates) + [position(device) for device in devices
                                            if device.gate is None and position(device)]
        report.rings_checked = True
        for layer, key in drawn_rings(layout, top, positions):
            if (layer, key) not in taken:
                report.unlisted.append(RingResult(
                    "unlisted", layer, "-", "closed", None, False,
                    [f"drawn ring at {key} not in intent"]))
    return report


def check_cell(gds_path, ext_path, intent_path, cell: str) -> Report:
    return run_checks(gds_path, ext_path, intent_path, cell)


def check_centroids(gds_path, ext_path, intent_path, cell: str) -> Report:
    return run_checks(gds_path, ext_path, intent_path, cell, rings=False)


def check_rings(gds_path, ext_path, intent_path, cell: str) -> list:
    return run_checks(gds_path, ext_path, intent_path, cell, centroids=False).ring_results


# ------------------------------------------------------------------
# Text report
# ------------------------------------------------------------------
def format_report(report: Report) -> str:
    numbers = [value for result in report.results for point in result.centroids.values()
               if point for value in point]
    width = max([7] + [len(f"{value:.4f}") for value in numbers])

    spreads = [value for result in report.results
               for value in (result.spread_x_nm, result.spread_y_nm) if value is not None]
    spread_width = max([5] + [len(f"{value:.1f}") for value in spreads])

    def coordinate(value):
        return f"{'-':>{width}}" if value is None else f"{value:{width}.4f}"

    def spread(value):
        return f"{'-':>{spread_width}}" if value is None else f"{value:{spread_width}.1f}"

    rows = []
    for result in report.results:
        label = "array" if result.row is None else f"row y={result.row:.3f}"
        members = "  ".join(
            f"{member} ({coordinate(point[0] if point else None)}, "
            f"{coordinate(point[1] if point else None)})"
            for member, point in result.centroids.items())
        if result.passed:
            verdict = "pass"
        else:
            verdict = f"FAIL centroid off ({', '.join(result.problems)})"
        rows.append((result.group, label, members,
                     f"dx {spread(result.spread_x_nm)} nm  dy {spread(result.spread_y_nm)} nm",
                     verdict))

    ring_rows = []
    for result in report.ring_results + report.unlisted:
        tie = "-" if result.tied is None else "tied" if result.tied else "untied"
        verdict = "pass" if result.passed else f"FAIL {', '.join(result.problems)}"
        ring_rows.append((result.name, result.layer, result.net, result.closure, tie, verdict))

    # ring names share the first column with group names
    group_width   = max([len(row[0]) for row in rows + ring_rows] + [1])
    label_width   = max([len(row[1]) for row in rows] + [1])
    member_width  = max([len(row[2]) for row in rows] + [1])
    layer_width   = max([len(name) for name in RING_LAYERS])
    net_width     = max([len(row[2]) for row in ring_rows] + [1])
    closure_width = max([len(row[3]) for row in ring_rows] + [len("closed")])
    tie_width     = len("untied")

    lines = [
        f"{group:<{group_width}}  {label:<{label_width}}  {members:<{member_width}}  {spreads}  {verdict}"
        for group, label, members, spreads, verdict in rows
    ]
    if report.groups:
        failed = report.failed_groups()
        if report.centroids_passed:
            lines.append("centroid: PASS")
        else:
            lines.append(f"centroid: FAIL ({len(failed)} of {len(report.groups)} groups)")

    lines += [
        f"{name:<{group_width}}  ring {layer:<{layer_width}}  {net:<{net_width}}  "
        f"{closure:<{closure_width}}  {tie:<{tie_width}}  {verdict}"
        for name, layer, net, closure, tie, verdict in ring_rows
    ]
    checked = len(report.rings) + len(report.unlisted)
    if checked:
        failed = report.failed_rings()
        if report.rings_passed:
            lines.append(f"ring: PASS ({checked} of {checked} rings)")
        else:
            lines.append(f"ring: FAIL ({len(failed)} of {checked} rings)")
    elif report.rings_checked:
        lines.append("ring: none drawn, none listed")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
class ArgumentParser(argparse.ArgumentParser):
    def error(self, message):
        raise GeometryError(f"bad arguments, {message}")


def main(argv=None) -> int:
    out = None
    try:
        parser = ArgumentParser(prog="python -m eldgrain.geometry",
                                description="Centroid and ring checks of layout intent.")
        parser.add_argument("cell")
        parser.add_argument("--build", type=Path, default=Path("build"))
        parser.add_argument("--out", type=Path)
        args = parser.parse_args(argv)
        build = args.build
        out = args.out or build / "geometry" / f"{args.cell}.txt"

        report = check_cell(build / "gds" / f"{args.cell}.gds",
                            build / "ext" / f"{args.cell}.ext",
                            build / "intent" / f"{args.cell}.json",
                            args.cell)
        text = format_report(report)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        sys.stdout.write(text)
        return 0 if report.passed else 1
    except Exception as error:
        # any crash is an error, never a pass or a check failure
        detail = str(error) if isinstance(error, GeometryError) else f"{type(error).__name__}: {error}"
        message = f"geometry: ERROR {detail}"
        print(message, file=sys.stderr)
        # overwrite an older report so that it cannot be read as this run's
        if out is not None:
            try:
                out.parent.mkdir(parents=True, exist_ok=True)
                out.write_text(message + "\n")
            except OSError:
                pass
        return 2


if __name__ == "__main__":
    sys.exit(main())
