# ------------------------------------------------------------------
# rings.py: guard ring closure and tie check
# ------------------------------------------------------------------
from dataclasses import replace
from typing import Optional

import klayout.db as db

from eldgrain.geometry.intent import Ring, selects
from eldgrain.geometry.layout import (POLY_LAYER, RING_LAYERS, TAP_LAYER, Device, Gate,
                                      GateMap, GeometryError, layer_region)
from eldgrain.geometry.report import RingResult

# ------------------------------------------------------------------
# Conductors and labels
# ------------------------------------------------------------------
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


def positions(gate_map: GateMap, devices: list) -> list:
    """Every gate area and passive unit of the cell, each once."""
    chosen = {id(gate): gate for gate in gate_map.gates}
    for device in devices:
        # a passive's position is its own shape, not a gate area
        if position(device) is not None:
            chosen[id(position(device))] = position(device)
    return list(chosen.values())


def guarded_gates(ring: Ring, groups: dict, gate_map: GateMap, devices: list) -> list:
    """Gate areas and passive units the ring must hold."""
    chosen = {}
    if ring.guards is None:
        for gate in positions(gate_map, devices):
            chosen[id(gate)] = gate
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


def ring_entries(rings: list, groups: dict, gate_map: GateMap, devices: list) -> tuple:
    """Each ring with the positions it must hold, an each-entry split per
    device, and the each-entries whose device count differs from the intent's."""
    entries, miscounts = [], []
    for ring in rings:
        gates = guarded_gates(ring, groups, gate_map, devices)
        if ring.each is None:
            entries.append((ring, gates))
            continue
        if len(gates) != ring.each:
            miscounts.append((ring, len(gates)))
        # bottom row first, left to right
        gates.sort(key=lambda gate: (gate.centre_y, gate.centre_x))
        for number, gate in enumerate(gates, 1):
            entries.append((replace(ring, name=f"{ring.name}_{number}"), [gate]))
    names = [ring.name for ring, _ in entries]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise GeometryError(f"ring names {', '.join(repeated)} stand for more than one ring")
    return entries, miscounts


def miscount(ring: Ring, found: int) -> RingResult:
    """A failing line for an each-entry of the wrong device count."""
    return RingResult(ring.name, ring.layer, ring.net, "-", None, False,
                      [f"{found} devices guarded, intent names {ring.each}"])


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
    every = [(hole.area(), polygon, (ring.layer, hole.bbox().to_s()))
             for polygon in shapes for hole in holes_of(polygon) if outside(gates, hole) == 0]
    holding = [entry for entry in every if entry[2] not in taken]
    problems = []
    if holding:
        _, polygon, key = min(holding, key=lambda entry: entry[0])
        taken.add(key)
        closure = "closed"
    elif every:
        # one drawn ring cannot stand for two entries, as one base ring for two PNPs
        _, polygon, _ = min(every, key=lambda entry: entry[0])
        closure = "closed"
        problems.append("ring shared with another entry")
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
        # only holes that reach a guarded gate belong to this ring
        reached = [hole for hole in holes
                   if any(not (hole & db.Region(gate.polygon)).is_empty() for gate in gates)]
        taken.update((ring.layer, hole.bbox().to_s()) for hole in reached)
        # A ring that shares walls with closed neighbours, as a PNP's
        # collector ring, leaves its devices in a bay of their shape.
        ring_body = db.Region(polygon)
        in_bay = (polygon in around
                  and all(outside([gate], hole) for gate in gates for hole in holes)
                  and all((db.Region(gate.polygon) & ring_body).is_empty() for gate in gates))
        if not holes or in_bay:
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
