# ------------------------------------------------------------------
# rows.py: finger rows with buses, taps and straps
# ------------------------------------------------------------------
from dataclasses import dataclass, field

from eldgrain.magic import LayoutError, Script

# ------------------------------------------------------------------
# Drawing rules (nm)
# ------------------------------------------------------------------
REGION          = 500     # source or drain between two gates
ENDCAP          = 130     # poly past diffusion
CONTACT         = 170     # licon, mcon
CONTACT_INSET   = 60      # diffusion over licon, along the finger
LI_OVERHANG     = 80      # li past a diffusion contact, one direction
GATE_CONTACT    = 350     # diffusion edge to poly contact
POLY_OVER_PC    = 80      # poly past the poly contact
STRIP           = 260     # metal1 strips and stubs, via1 wide
BUS             = 400     # metal2 bus height
BUS_FIRST       = 600     # diffusion edge to first bus centre
BUS_PITCH       = 800
TAP             = 410     # tap diffusion height
TAP_INSET       = 120     # tap diffusion past its contact
WELL_MARGIN     = 400     # n-well past tap and buses
STRAP           = 500     # metal3 strap width
STRAP_PITCH     = 1000
STRAP_FIRST     = 1500    # last diffusion to first strap centre
VIA1            = 260     # Magic's via1 with its border
VIA2            = 280     # Magic's via2 with its border
DIFF_SPACING    = 270     # diffusion to diffusion, one type

# A gate named BREAK draws no poly and cuts the diffusion instead.
BREAK = "|"

# ------------------------------------------------------------------
# Device flavours
# ------------------------------------------------------------------
FLAVOURS = {
    "nfet_01v8": dict(gate="nfet", diffusion="ndiff", contact="ndc",
                      tap="psd", tap_contact="psc", well=None,
                      model="sky130_fd_pr__nfet_01v8", min_length=150),
    "pfet_01v8_lvt": dict(gate="pfetlvt", diffusion="pdiff", contact="pdc",
                          tap="nsd", tap_contact="nsc", well="nwell",
                          model="sky130_fd_pr__pfet_01v8_lvt", min_length=350),
}


@dataclass
class Row:
    """One row: a gate net per finger, a diffusion net per region."""
    gates: list
    regions: list
    lengths: list = None       # gate lengths, nm, where they differ

    def __post_init__(self):
        if len(self.regions) != len(self.gates) + 1:
            raise LayoutError("a row needs one more region than gates")
        if self.lengths is not None and len(self.lengths) != len(self.gates):
            raise LayoutError("a row needs one length per gate")

    def gate_lengths(self, default: int) -> list:
        return self.lengths or [default] * len(self.gates)

    def span(self, default: int) -> int:
        return (len(self.gates) + 1) * REGION + sum(self.gate_lengths(default))

    def region_starts(self, default: int) -> list:
        starts, x = [], 0
        for length in self.gate_lengths(default) + [0]:
            starts.append(x)
            x += REGION + length
        return starts


@dataclass
class Array:
    device: str
    width: int                 # finger width, nm
    length: int                # gate length, nm
    rows: list
    bulk: str
    ports: list                # strap order, left to right
    labels: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.device not in FLAVOURS:
            raise LayoutError(f"unknown device {self.device}")
        flavour = FLAVOURS[self.device]
        shortest = min(length for row in self.rows
                       for gate, length in zip(row.gates, row.gate_lengths(self.length))
                       if gate != BREAK)
        for row in self.rows:
            for gate, length in zip(row.gates, row.gate_lengths(self.length)):
                if gate == BREAK and length < DIFF_SPACING:
                    raise LayoutError(f"a diffusion break of {length} nm is below {DIFF_SPACING} nm")
        if shortest < max(flavour["min_length"], CONTACT + 2 * POLY_OVER_PC):
            raise LayoutError(f"gate length {shortest} nm is below what the row draws")
        if self.width < CONTACT + 2 * CONTACT_INSET:
            raise LayoutError(f"finger width {self.width} nm is below one contact")
        for net in self.nets():
            if net not in self.ports:
                raise LayoutError(f"net {net} has no port")

    # --------------------------------------------------------------
    # Nets
    # --------------------------------------------------------------
    def nets(self):
        seen = []
        for row in self.rows:
            for net in row.regions + row.gates + [self.bulk]:
                if net not in seen and net != BREAK:
                    seen.append(net)
        return seen

    @staticmethod
    def ordered(nets):
        result = []
        for net in nets:
            if net not in result:
                result.append(net)
        return result

    # --------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------
    def draw(self, script: Script):
        flavour = FLAVOURS[self.device]
        W, L = self.width, self.length
        right = max(row.span(L) for row in self.rows)
        strap_x = {net: right + STRAP_FIRST + index * STRAP_PITCH
                   for index, net in enumerate(self.ports)}
        reach = {net: [] for net in self.ports}   # bus centres y per net

        base = 0
        for index, row in enumerate(self.rows):
            diffusion_nets = self.ordered(row.regions)
            gate_nets = [n for n in self.ordered(row.gates) if n not in (self.bulk, BREAK)]
            below = BUS_FIRST + (len(diffusion_nets) - 1) * BUS_PITCH + BUS // 2
            if index:
                base += below + WELL_MARGIN
            top = self.draw_row(script, flavour, row, base, diffusion_nets,
                                gate_nets, strap_x, reach)
            if flavour["well"]:
                script.paint(flavour["well"], -WELL_MARGIN - TAP_INSET,
                             base - below - WELL_MARGIN,
                             right + WELL_MARGIN + TAP_INSET, top + WELL_MARGIN)
            base = top

        # straps, one per port, labelled
        straps = {}
        for net in self.ports:
            if not reach[net]:
                raise LayoutError(f"port {net} reaches no bus")
            x = strap_x[net]
            low = min(reach[net]) - BUS // 2
            high = max(max(reach[net]) + BUS // 2, low + 2 * STRAP)
            script.paint("m3", x - STRAP // 2, low, x + STRAP // 2, high)
            for y in reach[net]:
                script.paint("via2", x - VIA2 // 2, y - VIA2 // 2,
                             x + VIA2 // 2, y + VIA2 // 2)
            script.port(self.labels.get(net, net), "m3",
                        x - STRAP // 2, low, x + STRAP // 2, high)
            straps[net] = (x, low, high)
        return straps

    def draw_row(self, script, flavour, row, base, diffusion_nets,
                 gate_nets, strap_x, reach):
        W = self.width
        right = row.span(self.length)
        starts = row.region_starts(self.length)
        lengths = row.gate_lengths(self.length)

        def bus_y(position):
            return base - BUS_FIRST - position * BUS_PITCH

        gate_bus_first = base + W + GATE_CONTACT + CONTACT + BUS_FIRST

        def gate_bus_y(position):
            return gate_bus_first + position * BUS_PITCH

        tap_y = gate_bus_y(len(gate_nets))

        # diffusion, cut at each break
        edges = [0]
        for index, net in enumerate(row.gates):
            if net == BREAK:
                edges += [starts[index] + REGION, starts[index + 1]]
        edges.append(right)
        for x0, x1 in zip(edges[::2], edges[1::2]):
            script.paint(flavour["diffusion"], x0, base, x1, base + W)

        # source and drain regions
        for index, net in enumerate(row.regions):
            centre = starts[index] + REGION // 2
            c0, c1 = centre - CONTACT // 2, centre + CONTACT // 2
            y0, y1 = base + CONTACT_INSET, base + W - CONTACT_INSET
            script.paint(flavour["contact"], c0, y0, c1, y1)
            script.paint("li", c0, y0 - LI_OVERHANG, c1, y1 + LI_OVERHANG)
            script.paint("mcon", c0, y0, c1, y1)
            y = bus_y(diffusion_nets.index(net))
            script.paint("m1", centre - STRIP // 2, y - BUS // 2,
                         centre + STRIP // 2, base + W)
            script.paint("via1", centre - VIA1 // 2, y - VIA1 // 2,
                         centre + VIA1 // 2, y + VIA1 // 2)

        # gates and their contacts
        pc0 = base + W + GATE_CONTACT
        pc1 = pc0 + CONTACT
        for index, net in enumerate(row.gates):
            if net == BREAK:
                continue
            x0 = starts[index] + REGION
            x1 = x0 + lengths[index]
            centre = (x0 + x1) // 2
            centre -= centre % 5
            script.paint("poly", x0, base - ENDCAP, x1, pc1 + POLY_OVER_PC)
            # poly over pdiff alone paints the standard-threshold device
            script.paint(flavour["gate"], x0, base, x1, base + W)
            script.paint("pc", x0 + POLY_OVER_PC, pc0, x1 - POLY_OVER_PC, pc1)
            script.paint("li", x0, pc0, x1, pc1)
            script.paint("mcon", centre - CONTACT // 2, pc0,
                         centre - CONTACT // 2 + CONTACT, pc1)
            if net == self.bulk:
                end = tap_y
            else:
                y = gate_bus_y(gate_nets.index(net))
                end = y + BUS // 2
                script.paint("via1", centre - VIA1 // 2, y - VIA1 // 2,
                             centre - VIA1 // 2 + VIA1, y + VIA1 // 2)
            script.paint("m1", centre - STRIP // 2, pc0 - CONTACT_INSET,
                         centre - STRIP // 2 + STRIP, end)

        # buses to the straps
        for position, net in enumerate(diffusion_nets):
            y = bus_y(position)
            script.paint("m2", 0, y - BUS // 2, strap_x[net] + STRAP // 2,
                         y + BUS // 2)
            reach[net].append(y)
        for position, net in enumerate(gate_nets):
            y = gate_bus_y(position)
            script.paint("m2", 0, y - BUS // 2, strap_x[net] + STRAP // 2,
                         y + BUS // 2)
            reach[net].append(y)

        # tap strip on the bulk net
        t0, t1 = tap_y - TAP // 2, tap_y + TAP // 2
        script.paint(flavour["tap"], -TAP_INSET, t0, right + TAP_INSET, t1)
        script.paint(flavour["tap_contact"], 0, t0 + TAP_INSET // 2 + 20,
                     right, t1 - TAP_INSET // 2 - 20)
        script.paint("li", -TAP_INSET + 40, t0 + TAP_INSET // 2 + 20,
                     right + TAP_INSET - 40, t1 - TAP_INSET // 2 - 20)
        script.paint("mcon", 0, t0 + TAP_INSET // 2 + 20, right,
                     t1 - TAP_INSET // 2 - 20)
        x = strap_x[self.bulk]
        script.paint("m1", -TAP_INSET, t0, x + STRAP // 2, t1)
        script.paint("via1", x - VIA1 // 2, tap_y - VIA1 // 2,
                     x + VIA1 // 2, tap_y + VIA1 // 2)
        script.paint("m2", x - STRAP // 2, t0, x + STRAP // 2, t1)
        reach[self.bulk].append(tap_y)
        return t1
