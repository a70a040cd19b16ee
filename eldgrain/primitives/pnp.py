# ------------------------------------------------------------------
# pnp.py: common-centroid 3x3 array of vertical PNPs
# ------------------------------------------------------------------
from dataclasses import dataclass, field

from eldgrain.magic import LayoutError, Script
from eldgrain.primitives.rings import BAND, draw_tap_ring, grow
from eldgrain.primitives.rows import STRAP, STRAP_PITCH, VIA1, VIA2

# ------------------------------------------------------------------
# Drawing rules (nm)
# ------------------------------------------------------------------
# The model's collector capacitance assumes a base of 5.17 um, so the
# base is drawn close to that size.
BASE            = 5200    # n-well base, square
EMITTER         = 3400    # the only size the W3p40L3p40 model accepts
TAP_IN_WELL     = 180     # n-well past the n-tap base ring
CONTACT_INSET   = 200     # emitter edge to its contact field
LI_OVERHANG     = 80      # li past the contact field
WELL_GAP        = 1400    # between bases, over the 1.27 um rule
PITCH           = BASE + WELL_GAP
TRACK           = 400     # metal2 track height
TRACK_OFFSET    = 400     # emitter tracks above and below its centre
TAP_TO_WELL     = 130     # p-tap to n-well, diff/tap.11
VIA_RUN         = 2600    # length of a via1 row on a track
STRAP_FIRST     = 1000    # outer tap edge to first strap centre
SIDE            = 3       # devices per row and per column

MODELS = {"pnp_05v5_W3p40L3p40": "sky130_fd_pr__pnp_05v5_W3p40L3p40"}
PORTS  = ["E1", "E2", "B", "C"]

# E1 and the eight E2 units share the array's centre
INTENT = {"name": "array", "rows": False,
          "members": {"E1": {"terminal": "E1"}, "E2": {"terminal": "E2"}}}

# Each device's own n-tap base ring and p-tap collector ring, closed
# round its emitter. The collector rings share their walls.
RINGS = [
    {"name": "base",       "layer": "ntap", "net": "B", "guards": "all", "each": SIDE * SIDE},
    {"name": "collector",  "layer": "ptap", "net": "C", "guards": "all", "each": SIDE * SIDE},
]


def emitter_net(column: int, row: int) -> str:
    centre = SIDE // 2
    return "E1" if (column, row) == (centre, centre) else "E2"


# ------------------------------------------------------------------
# Array
# ------------------------------------------------------------------
@dataclass
class PnpArray:
    """Nine PNPs in their own bases, one p-tap mesh as collector."""
    device: str
    ports: list = field(default_factory=lambda: list(PORTS))

    def __post_init__(self):
        if self.device not in MODELS:
            raise LayoutError(f"unknown PNP device {self.device}")

    # --------------------------------------------------------------
    # One device, its base at (x, y)
    # --------------------------------------------------------------
    def draw_device(self, script: Script, x: int, y: int):
        base = (x, y, x + BASE, y + BASE)
        script.paint("pnp", *base)

        # n-tap base ring, strapped in li and metal1
        draw_tap_ring(script, grow(base, -(TAP_IN_WELL + BAND)), "nsd", "nsc")

        # emitter with one contact field
        emitter = grow(base, -(BASE - EMITTER) // 2)
        contacts = grow(emitter, -CONTACT_INSET)
        script.paint("pdiff", *emitter)
        script.paint("pdc", *contacts)
        script.paint("li", *grow(contacts, LI_OVERHANG))
        script.paint("mcon", *contacts)
        script.paint("m1", *emitter)
        return emitter

    # --------------------------------------------------------------
    # Whole array
    # --------------------------------------------------------------
    def draw(self, script: Script):
        # p-tap collector rings around each base, shared between bases
        margin = (WELL_GAP - BAND) // 2
        if margin < TAP_TO_WELL:
            raise LayoutError("the p-tap mesh does not fit between the bases")
        for row in range(SIDE):
            for column in range(SIDE):
                base = (column * PITCH, row * PITCH,
                        column * PITCH + BASE, row * PITCH + BASE)
                draw_tap_ring(script, grow(base, margin), "psd", "psc")
        high = (SIDE - 1) * PITCH + BASE + margin + BAND

        strap_x = {net: high + STRAP_FIRST + index * STRAP_PITCH
                   for index, net in enumerate(self.ports)}
        reach = {net: [] for net in self.ports}

        def track(net: str, y: int, start: int):
            end = strap_x[net] + STRAP // 2
            script.paint("m2", start, y - TRACK // 2, end, y + TRACK // 2)
            reach[net].append(y)

        def via_row(y: int, centre: int):
            script.paint("via1", centre - VIA_RUN // 2, y - VIA1 // 2,
                         centre + VIA_RUN // 2, y + VIA1 // 2)

        for row in range(SIDE):
            y = row * PITCH
            nets = [emitter_net(column, row) for column in range(SIDE)]
            for column in range(SIDE):
                self.draw_device(script, column * PITCH, y)

            # emitter tracks, E2 below the centre line and E1 above it
            centre_y = y + BASE // 2
            for net, track_y in (("E2", centre_y - TRACK_OFFSET),
                                 ("E1", centre_y + TRACK_OFFSET)):
                if net not in nets:
                    continue
                track(net, track_y, nets.index(net) * PITCH)
                for column, owner in enumerate(nets):
                    if owner == net:
                        via_row(track_y, column * PITCH + BASE // 2)

            # base track on the top side of every n-tap ring
            base_y = y + BASE - TAP_IN_WELL - BAND // 2
            track("B", base_y, 0)
            for column in range(SIDE):
                via_row(base_y, column * PITCH + BASE // 2)

        # collector ties on the outer right side of the mesh
        for row in range(SIDE + 1):
            mesh_y = row * PITCH - margin - BAND // 2
            track("C", mesh_y, high - BAND)
            script.paint("via1", high - BAND // 2 - VIA1 // 2, mesh_y - VIA1 // 2,
                         high - BAND // 2 + VIA1 // 2, mesh_y + VIA1 // 2)

        # metal3 straps, one per port, labelled
        straps = {}
        for net in self.ports:
            x = strap_x[net]
            bottom = min(reach[net]) - TRACK // 2
            top = max(max(reach[net]) + TRACK // 2, bottom + 2 * STRAP)
            script.paint("m3", x - STRAP // 2, bottom, x + STRAP // 2, top)
            for y in reach[net]:
                script.paint("via2", x - VIA2 // 2, y - VIA2 // 2,
                             x + VIA2 // 2, y + VIA2 // 2)
            script.port(net, "m3", x - STRAP // 2, bottom, x + STRAP // 2, top)
            straps[net] = (x, bottom, top)
        return straps


# ------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------
def generate(device: str, **parameters):
    if parameters:
        raise LayoutError(f"the PNP array takes no parameters, not {sorted(parameters)}")
    array = PnpArray(device)
    # Q1 is the centre unit, Q2 to Q9 the ring of E2 units
    emitters = ["E1"] + ["E2"] * (SIDE * SIDE - 1)
    devices = [{"name": f"Q{index + 1}", "emitter": net}
               for index, net in enumerate(emitters)]
    intent = {"groups": [INTENT], "rings": RINGS}
    netlist = {
        "template": "pnp.spice.j2",
        "ports": list(PORTS),
        "model": MODELS[device],
        "devices": devices,
    }
    return array, intent, netlist
