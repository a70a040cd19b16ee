# ------------------------------------------------------------------
# rings.py: p-tap, n-well and deep n-well guard rings
# ------------------------------------------------------------------
from dataclasses import dataclass

from eldgrain.magic import LayoutError, Script
from eldgrain.primitives.rows import STRAP, VIA1, VIA2

# ------------------------------------------------------------------
# Drawing rules (nm)
# ------------------------------------------------------------------
GAP             = 1000    # drawn group to the ring's inner edge
BAND            = 410     # tap ring width
TAP_CONTACT     = 170
LI_OVERHANG     = 80
CORNER          = 300     # contacts stop short of the inner corners
WELL_OVER_TAP   = 400     # n-well past an n-tap ring
DEEP_INSIDE     = 1030    # n-well ring over the deep n-well, inside
DEEP_OUTSIDE    = 400     # n-well ring past the deep n-well

# Every side is drawn in full; the corners carry no contact.
SIDES = ("bottom", "right", "top", "left")

KINDS = {
    # kind     tap    contact  layer of the closed shape
    "ptap":  ("psd", "psc",   "ptap"),
    "ntap":  ("nsd", "nsc",   "ntap"),
    "dnwell": ("nsd", "nsc",  "ntap"),
}


def side_boxes(inner, band):
    """Band rectangles of the four sides around an inner box."""
    x0, y0, x1, y1 = inner
    return {
        "bottom": (x0 - band, y0 - band, x1 + band, y0),
        "right":  (x1, y0, x1 + band, y1),
        "top":    (x0 - band, y1, x1 + band, y1 + band),
        "left":   (x0 - band, y0, x0, y1),
    }


def contact_boxes(inner, band):
    """Contact strips along the straight part of each side."""
    x0, y0, x1, y1 = inner
    inset = (band - TAP_CONTACT) // 2
    return {
        "bottom": (x0 + CORNER, y0 - band + inset, x1 - CORNER, y0 - inset),
        "right":  (x1 + inset, y0 + CORNER, x1 + band - inset, y1 - CORNER),
        "top":    (x0 + CORNER, y1 + inset, x1 - CORNER, y1 + band - inset),
        "left":   (x0 - band + inset, y0 + CORNER, x0 - inset, y1 - CORNER),
    }


def draw_tap_ring(script: Script, inner, tap: str, contact: str):
    """A tap ring strapped in li and metal1 all round."""
    bands = side_boxes(inner, BAND)
    contacts = contact_boxes(inner, BAND)
    for side in SIDES:
        script.paint(tap, *bands[side])
        c0, c1, c2, c3 = contacts[side]
        script.paint(contact, *contacts[side])
        if side in ("bottom", "top"):
            script.paint("li", c0 - LI_OVERHANG, c1, c2 + LI_OVERHANG, c3)
        else:
            script.paint("li", c0, c1 - LI_OVERHANG, c2, c3 + LI_OVERHANG)
        script.paint("mcon", *contacts[side])
        script.paint("m1", *bands[side])
    return bands["top"]


def grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


# ------------------------------------------------------------------
# Ringed group
# ------------------------------------------------------------------
@dataclass
class Ringed:
    """A drawn group inside one guard ring tied to one port."""
    array: object
    kind: str
    net: str

    @property
    def ports(self):
        inner = list(self.array.ports)
        return inner if self.net in inner else inner + [self.net]

    def draw(self, script: Script):
        if self.kind not in KINDS:
            raise LayoutError(f"unknown ring kind {self.kind}")
        tap, contact, _ = KINDS[self.kind]
        straps = self.array.draw(script)
        extent = tuple(script.extent)

        if self.kind == "dnwell":
            deep = grow(extent, GAP + DEEP_INSIDE)
            script.paint("dnwell", *deep)
            well_inner = grow(deep, -DEEP_INSIDE)
            for side in SIDES:
                script.paint("nwell", *side_boxes(well_inner, DEEP_INSIDE + DEEP_OUTSIDE)[side])
            inner = grow(well_inner, (DEEP_INSIDE + DEEP_OUTSIDE - BAND) // 2)
        else:
            inner = grow(extent, GAP)
        top = draw_tap_ring(script, inner, tap, contact)
        if self.kind == "ntap":
            script.paint("nwell", *grow(grow(inner, BAND), WELL_OVER_TAP))

        # tie to the port's strap, or label the ring as a new port
        y = (top[1] + top[3]) // 2
        if self.net in straps:
            x, _, high = straps[self.net]
            script.paint("m3", x - STRAP // 2, high - STRAP, x + STRAP // 2, top[3])
            script.paint("m2", x - STRAP // 2, top[1], x + STRAP // 2, top[3])
            script.paint("via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
            script.paint("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
        else:
            script.port(self.net, "m1", *top)
        return straps


# ------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------
def generate(device: str, kind: str, inner: str, net: str, **parameters):
    from eldgrain.primitives import cascode, diff_pair, mirror

    generators = {"diff_pair": diff_pair.generate, "mirror": mirror.generate,
                  "cascode": cascode.generate}
    if inner not in generators:
        raise LayoutError(f"no primitive {inner} to ring")
    if kind not in KINDS:
        raise LayoutError(f"unknown ring kind {kind}")
    array, intent, netlist = generators[inner](device, **parameters)
    ringed = Ringed(array, kind, net)
    rings = [{"name": "guard", "layer": KINDS[kind][2], "net": net, "guards": "all"}]
    if kind == "dnwell":
        rings.insert(0, {"name": "well", "layer": "nwell", "net": net, "guards": "all"})
    netlist = {"template": "guard_ring.spice.j2", "ports": ringed.ports,
               "inner": netlist, "kind": kind, "net": net}
    return ringed, {**intent, "rings": rings}, netlist
