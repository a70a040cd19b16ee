# ------------------------------------------------------------------
# layout.py: GDS gate areas and Magic extraction reader
# ------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path
from typing import Optional

import klayout.db as db

# ------------------------------------------------------------------
# Limits and layers
# ------------------------------------------------------------------
DIFF_LAYER    = (65, 20)        # tap 65/44 is not a gate diffusion
POLY_LAYER    = (66, 20)
TAP_LAYER     = (65, 44)        # p and n taps alike
PSDM_LAYER    = (94, 20)
NSDM_LAYER    = (93, 44)
NWELL_LAYER   = (64, 20)
LVTN_LAYER    = (125, 44)
RPM_LAYER     = (86, 20)        # res_high_po marker
URPM_LAYER    = (79, 20)        # res_xhigh_po marker

# ring layer name to the drawn layers whose overlap forms it
RING_LAYERS = {
    "ptap":   (TAP_LAYER, PSDM_LAYER),
    "ntap":   (TAP_LAYER, NSDM_LAYER),
    "nwell":  (NWELL_LAYER,),
}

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


# Every model the check knows, and the drawn layers at its shape (the
# gate area, the resistor body): True covers all of it, False none. The
# layer numbers are the kit's Magic GDS input (NSDM 93/44, LVTN 125/44,
# RPM 86/20, URPM 79/20). A model not listed is refused.
DEVICE_KINDS = (
    # model                                                    layers at its shape
    (r"sky130_fd_pr__nfet_01v8",                               dict(nsdm=True,  lvtn=False, nwell=False)),
    (r"sky130_fd_pr__nfet_01v8_lvt",                           dict(nsdm=True,  lvtn=True,  nwell=False)),
    (r"sky130_fd_pr__pfet_01v8",                               dict(psdm=True,  lvtn=False, nwell=True)),
    (r"sky130_fd_pr__pfet_01v8_lvt",                           dict(psdm=True,  lvtn=True,  nwell=True)),
    (r"sky130_fd_pr__res_high_po(_(?P<width>\d+p\d+))?",        dict(rpm=True,   urpm=False)),
    (r"sky130_fd_pr__res_xhigh_po(_(?P<width>\d+p\d+))?",       dict(urpm=True,  rpm=False)),
    (r"sky130_fd_pr__cap_mim_m3_1",                            dict()),
    (r"sky130_fd_pr__pnp_05v5_W(?P<width>\d+p\d+)L(?P<length>\d+p\d+)", dict()),
)
KIND_LAYERS = {
    "nsdm":   NSDM_LAYER,
    "psdm":   PSDM_LAYER,
    "lvtn":   LVTN_LAYER,
    "nwell":  NWELL_LAYER,
    "rpm":    RPM_LAYER,
    "urpm":   URPM_LAYER,
}


# Ports as the kit's Magic GDS input reads them. Magic writes a port
# as a text on the label layer over a box on the pin layer (purpose
# 16). A text on a pin layer, or on the drawing or label layer of the
# same material over a pin shape, edge included, reads back as a port.
# Tap texts (65/5) never do.
PORT_LAYERS = (
    # pin layer    drawing and label layers of its material
    ((64, 16),     ((64, 20), (64, 5))),          # n-well
    ((122, 16),    ((64, 59),)),                  # substrate
    ((65, 16),     ((65, 20), (65, 6))),          # diffusion
    ((66, 16),     ((66, 20), (66, 5))),          # poly
    ((67, 16),     ((67, 20), (67, 5))),          # li1
    ((68, 16),     ((68, 20), (68, 5))),          # met1
    ((69, 16),     ((69, 20), (69, 5))),          # met2
    ((70, 16),     ((70, 20), (70, 5))),          # met3
    ((71, 16),     ((71, 20), (71, 5))),          # met4
    ((72, 16),     ((72, 20), (72, 5))),          # met5
    ((74, 16),     ((74, 20), (74, 5))),          # rdl
    ((76, 16),     ((76, 20), (76, 5))),          # pad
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
# Device kinds against the drawn layers
# ------------------------------------------------------------------
def device_kind(model: str) -> tuple:
    """Layers and sizes of a known model, or a GeometryError."""
    for pattern, layers in DEVICE_KINDS:
        match = re.fullmatch(pattern, model)
        if match:
            sizes = {key: Fraction(value.replace("p", ".")) * 1000
                     for key, value in match.groupdict().items() if value is not None}
            return layers, sizes
    raise GeometryError(f"model {model} is not known to the geometric check")


def coverage(shape: db.Region, drawn: db.Region) -> str:
    inside = shape & drawn
    if inside.is_empty():
        return "none"
    return "all" if (shape - drawn).is_empty() else "part"


def check_device_kinds(extraction: Extraction, gate_map: GateMap, ext_path: Path):
    """Each device's model against the layers drawn at its placed shape.

    A MOS device's type is its implant, threshold and well at the gate
    area, a resistor's its marker at the body, a PNP's size its emitter.
    An extraction of another layout with the same gates fails here.
    """
    to_um = gate_map.dbu_nm / 1000
    drawn = {}
    for device in extraction.devices:
        where = f"{ext_path}:{device.line}"
        layers, sizes = device_kind(device.model)
        if device.gate is None:
            raise GeometryError(f"{where}: device {device.model} has no drawn shape")
        if layers and gate_map.layout is None:
            raise GeometryError(f"{where}: no GDS layers to check device {device.model} against")
        shape = db.Region(device.gate.polygon)
        found = {}
        for name in layers:
            if name not in drawn:
                drawn[name] = layer_region(gate_map.layout, gate_map.top, KIND_LAYERS[name]).merged()
            found[name] = coverage(shape, drawn[name])
        wrong = [name for name, wanted in layers.items()
                 if found[name] != ("all" if wanted else "none")]
        centre = (f"({float(device.gate.centre_x * to_um):.4f}, "
                  f"{float(device.gate.centre_y * to_um):.4f}) um")
        if wrong:
            seen = ", ".join(f"{name} over {found[name]}" for name in layers)
            raise GeometryError(
                f"{where}: device {device.model} at {centre} has {seen} of its shape, "
                f"wrong for its model in {', '.join(wrong)}, the GDS and the .ext "
                f"are not of the same layout")
        check_drawn_size(device, sizes, gate_map, where, centre)


def check_drawn_size(device: Device, sizes: dict, gate_map: GateMap, where: str, centre: str):
    """A resistor's width or a PNP's emitter as its model names them."""
    if not sizes:
        return
    box = device.gate.polygon.bbox()
    drawn = sorted(Fraction(side) * gate_map.dbu_nm for side in (box.width(), box.height()))
    if "length" in sizes:
        # a PNP's emitter, a rectangle of W by L
        named = sorted((sizes["width"], sizes["length"]))
        rectangle = device.gate.double_area == 2 * box.width() * box.height()
    else:
        # a resistor's body, its narrow side the width
        named = [sizes["width"]]
        drawn = drawn[:1]
        rectangle = True
    if drawn != named or not rectangle:
        sides = " by ".join(f"{float(side) / 1000:g}" for side in drawn)
        raise GeometryError(
            f"{where}: device {device.model} at {centre} is drawn {sides} um"
            f"{'' if rectangle else ' and not a rectangle'}, not as its model names, "
            f"the GDS and the .ext are not of the same layout")


# ------------------------------------------------------------------
# Extraction header and GDS ports
# ------------------------------------------------------------------
def read_header(path: Path) -> tuple:
    """The tech line and the port names of a Magic extraction."""
    if not path.is_file():
        raise GeometryError(f"no .ext file at {path}")
    techs, ports = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        keyword = line.split(maxsplit=1)[0] if line.strip() else ""
        if keyword not in ("tech", "port"):
            continue
        try:
            tokens = tokenize(line)
        except ValueError as error:
            raise GeometryError(f"{path}:{number}: {keyword} line does not parse, {error}") from None
        if len(tokens) < 2 or (keyword == "tech" and len(tokens) != 2):
            raise GeometryError(f"{path}:{number}: {keyword} line does not parse: {line.strip()}")
        (techs if keyword == "tech" else ports).append(tokens[1][0])
    return techs, ports


def port_texts(layout: db.Layout, top: db.Cell) -> set:
    """Label texts that Magic's GDS input makes ports."""
    texts = set()
    for pin, carriers in PORT_LAYERS:
        pins = layer_region(layout, top, pin)
        for pair in (pin,) + carriers:
            index = layout.find_layer(*pair)
            if index is None:
                continue
            found = db.Texts(top.begin_shapes_rec(index))
            # a text on the pin layer is a port wherever it stands
            if pair != pin:
                found = found.interacting(pins)
            texts.update(text.string for text in found.each())
    return texts
