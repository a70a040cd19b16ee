# ------------------------------------------------------------------
# resistor.py: tapped res_xhigh_po string in common centroid
# ------------------------------------------------------------------
from dataclasses import dataclass

from eldgrain.magic import GRID_NM, LayoutError, Script
from eldgrain.primitives.rings import BAND, draw_tap_ring
from eldgrain.primitives.rows import VIA1

# ------------------------------------------------------------------
# Drawing rules (nm)
# ------------------------------------------------------------------
WIDTH           = 350     # body width, fixed by the 0p35 model
LENGTH_DELTA    = 160     # marker and model length past the drawn body
HEAD            = 2160    # contact head past each body end (licon.1c)
SPACING         = 480     # bar to bar, as the kit's own arrays
MCON_SIDE       = 90      # head edge to its mcon column, across
MCON_END        = 100     # head end to its mcon column, along
STUB            = 260     # metal1 from a head to its track
TRACK           = 400     # metal2 track height
TRACK_FIRST     = 600     # head end to the first track centre
TRACK_PITCH     = 800
TRACK_END       = 300     # track past its outermost head centre
TRACK_GAP       = 400     # two tracks on one level, end to start
GAP             = 1000    # drawn string to the tap ring

PITCH = WIDTH + SPACING

MODEL = "sky130_fd_pr__res_xhigh_po_0p35"
BODY  = "SUB"
DUMMY = 0                 # site content of a dummy bar

# p-tap ring round every bar, dummies included
RING  = {"name": "guard", "layer": "ptap", "net": BODY, "guards": "all"}

# The 66/13 marker that Magic writes runs 80 nm into each head, and
# Magic extracts l as the drawn body plus 0.16 um. The segment length
# is that marker's length, which is also the model's l.


# ------------------------------------------------------------------
# Order of the bars
# ------------------------------------------------------------------
# Pair k stands at offsets -k and +k from the row centre. A pair goes
# wholly to one half in the order below, from the centre outwards.
PAIR_OWNERS = ("second", "first", "first", "second")
# With an odd count per half a dummy takes the centre and the three
# innermost pairs are split, so that 1 + 2 - 3 = 0 for the first half.
SPLIT_PAIRS = {1: ("second", "first"), 2: ("second", "first"),
               3: ("first", "second")}


def half_offsets(segments: int) -> dict:
    """Doubled offsets from the row centre held by each half."""
    if not isinstance(segments, int) or segments < 4 or segments % 2:
        raise LayoutError(
            f"a string of {segments} segments does not split into two halves "
            f"of two or more, use an even count of 4 or more")
    half = segments // 2
    offsets = {"first": [], "second": []}
    if half % 2 == 0:
        # no centre bar, sites at odd doubled offsets
        for pair in range(1, half + 1):
            owner = PAIR_OWNERS[(pair - 1) % 4]
            offsets[owner] += [-(2 * pair - 1), 2 * pair - 1]
        return offsets
    for pair, (left, right) in SPLIT_PAIRS.items():
        offsets[left].append(-2 * pair)
        offsets[right].append(2 * pair)
    for pair in range(len(SPLIT_PAIRS) + 1, half + 1):
        owner = PAIR_OWNERS[(pair - len(SPLIT_PAIRS) - 1) % 4]
        offsets[owner] += [-2 * pair, 2 * pair]
    return offsets


def row_order(segments: int) -> list:
    """Segment number on each bar from left to right, 0 for a dummy."""
    offsets = half_offsets(segments)
    half = segments // 2
    sites = sorted(offsets["first"] + offsets["second"])
    if half % 2:
        sites.insert(half, 0)
    contents = {0: DUMMY}
    # first half left to right, second half back from the right
    for number, offset in enumerate(sorted(offsets["first"]), 1):
        contents[offset] = number
    for number, offset in enumerate(sorted(offsets["second"], reverse=True), half + 1):
        contents[offset] = number
    return [DUMMY] + [contents[offset] for offset in sites] + [DUMMY]


def node_names(segments: int, taps: list) -> list:
    """Names of nodes 0 to N, taps named as ports."""
    if not isinstance(taps, (list, tuple)) or not taps:
        raise LayoutError(f"taps {taps!r} are not a list of segment counts")
    for tap in taps:
        if not isinstance(tap, int) or not 1 <= tap <= segments - 1:
            raise LayoutError(f"tap {tap!r} lies outside segments 1 to {segments - 1}")
    if len(set(taps)) != len(taps):
        raise LayoutError(f"taps {list(taps)} name one segment count twice")
    if list(taps) != sorted(taps):
        raise LayoutError(f"taps {list(taps)} are not in ascending order")
    names = ["A"] + [f"N{node}" for node in range(1, segments)] + ["B"]
    for index, tap in enumerate(taps, 1):
        names[tap] = f"T{index}"
    return names


# ------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------
def pack_tracks(spans: dict) -> dict:
    """Track level per net, spans that do not meet sharing a level."""
    levels = []               # right end of the last span on each level
    placed = {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
        for level, end in enumerate(levels):
            if left - end >= TRACK_GAP:
                levels[level] = right
                placed[net] = level
                break
        else:
            placed[net] = len(levels)
            levels.append(right)
    return placed


# ------------------------------------------------------------------
# Drawable string
# ------------------------------------------------------------------
@dataclass
class String:
    segment: int              # marker length of one bar, nm
    order: list               # segment number per bar, 0 for a dummy
    nodes: list               # node names 0 to N
    ports: list

    @property
    def body(self) -> int:
        return self.segment - LENGTH_DELTA

    def head_nets(self, content: int) -> tuple:
        """Bottom and top nets of one bar, even nodes at the bottom."""
        if content == DUMMY:
            return BODY, BODY
        before, after = self.nodes[content - 1], self.nodes[content]
        return (before, after) if content % 2 else (after, before)

    def draw(self, script: Script):
        low, high = -HEAD, self.body + HEAD
        centres = [site * PITCH + WIDTH // 2 for site in range(len(self.order))]

        # bars, heads and their contacts
        for centre in centres:
            x0, x1 = centre - WIDTH // 2, centre + WIDTH // 2
            script.paint("xres", x0, 0, x1, self.body)
            for y0, y1 in ((low, 0), (self.body, high)):
                script.paint("xpc", x0, y0, x1, y1)
                script.paint("mcon", x0 + MCON_SIDE, y0 + MCON_END,
                             x1 - MCON_SIDE, y1 - MCON_END)
                script.paint("m1", x0, y0, x1, y1)

        # heads of each net, bottom and top
        heads = {"bottom": {}, "top": {}}
        for centre, content in zip(centres, self.order):
            bottom, top = self.head_nets(content)
            heads["bottom"].setdefault(bottom, []).append(centre)
            heads["top"].setdefault(top, []).append(centre)
        dummies = {side: heads[side].pop(BODY, []) for side in heads}

        # tracks, numbered outwards from the heads
        tracks = {}
        for side, sign, edge in (("bottom", -1, low), ("top", 1, high)):
            spans = {net: (min(xs) - TRACK_END, max(xs) + TRACK_END)
                     for net, xs in heads[side].items()}
            for net, level in pack_tracks(spans).items():
                y = edge + sign * (TRACK_FIRST + level * TRACK_PITCH)
                left, right = spans[net]
                tracks[net] = (left, y - TRACK // 2, right, y + TRACK // 2)
                script.paint("m2", *tracks[net])
                for x in heads[side][net]:
                    far = y + sign * TRACK // 2
                    script.paint("m1", x - STUB // 2, min(edge, far),
                                 x + STUB // 2, max(edge, far))
                    script.paint("via1", x - VIA1 // 2, y - VIA1 // 2,
                                 x + VIA1 // 2, y + VIA1 // 2)

        # labels, ports first in netlist order
        for name in self.ports:
            if name != BODY:
                if name not in tracks:
                    raise LayoutError(f"port {name} has no track")
                script.port(name, "m2", *tracks[name])
        for name in self.nodes:
            if name not in self.ports:
                script.box(*tracks[name])
                script.lines.append(f"label {name} c m2")

        # p-tap ring on the body net, dummies tied to it
        bottom = min(box[1] for box in tracks.values())
        top = max(box[3] for box in tracks.values())
        inner = (-GAP, bottom - GAP, centres[-1] + WIDTH // 2 + GAP, top + GAP)
        ring_top = draw_tap_ring(script, inner, "psd", "psc")
        for x in dummies["bottom"]:
            script.paint("m1", x - STUB // 2, inner[1] - BAND, x + STUB // 2, low)
        for x in dummies["top"]:
            script.paint("m1", x - STUB // 2, high, x + STUB // 2, inner[3] + BAND)
        script.port(BODY, "m1", *ring_top)
        # tracks and the ring's top band, for a block that wires them
        return {**tracks, BODY: ring_top}


# ------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------
def um(nm: int) -> str:
    return f"{nm / 1000:g}"


def generate(device: str, width: int, segment: int, segments: int, taps: list):
    if device != "res_xhigh_po_0p35":
        raise LayoutError(f"the resistor string draws res_xhigh_po_0p35, not {device}")
    if width != WIDTH:
        raise LayoutError(f"width {width} nm differs from the model's {WIDTH} nm")
    if not isinstance(segment, int) or segment - LENGTH_DELTA < WIDTH or segment % GRID_NM:
        raise LayoutError(f"segment {segment} nm is too short or off the {GRID_NM} nm grid")
    order = row_order(segments)
    nodes = node_names(segments, taps)
    ports = ["A", "B"] + [f"T{index}" for index in range(1, len(taps) + 1)] + [BODY]
    string = String(segment=segment, order=order, nodes=nodes, ports=ports)

    # each half by the nodes that only it touches
    half = segments // 2
    intent = {"groups": [{"name": "halves", "rows": False, "members": {
        "first":  {"terminal": nodes[:half]},
        "second": {"terminal": nodes[half + 1:]},
    }}], "rings": [RING]}
    netlist = {
        "template": "resistor.spice.j2",
        "ports":    ports,
        "nodes":    nodes,
        "bulk":     BODY,
        "model":    MODEL,
        "length":   um(segment),
        "dummies":  order.count(DUMMY),
    }
    return string, intent, netlist
