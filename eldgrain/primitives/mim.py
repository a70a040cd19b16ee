# ------------------------------------------------------------------
# mim.py: unit-cell MiM capacitor array in common centroid
# ------------------------------------------------------------------
from dataclasses import dataclass
from functools import cached_property
from fractions import Fraction

from eldgrain.magic import LayoutError, Script

# ------------------------------------------------------------------
# Drawing rules (nm)
# ------------------------------------------------------------------
MODEL           = "sky130_fd_pr__cap_mim_m3_1"
UNIT_MIN        = 2000    # the kit's smallest side
UNIT_MAX        = 30000   # the kit's largest side
GAP_COLUMN      = 1200    # capm spacing across columns
CONTACT_INSET   = 100     # capm past the mimcc area
PLATE_INSET     = 90      # capm edge to metal4 plate
TRACK           = 400     # metal4 lines, stubs, rungs
SPACE           = 400     # metal4 spacing, wide-metal value
VIA3            = 320     # Magic's via3 with border
VIA3_REACH      = 40      # metal past via3
PLATE_MARGIN    = 200     # metal3 strip past capm
SIDE_STRAP      = 600     # metal3 strap each side, ring ties
TRUNK           = 600     # metal4 trunk width
TRUNK_OFFSET    = 300     # strap to trunk gap, clear of ring ties
TRUNK_MIN       = 1200    # trunk length, label room
SHIELD_SPACE    = 1340    # capm to unrelated metal3, capm.11

# The shield moves the route's coupling to B onto the second
# capacitor, which pays only where that capacitor is large. In
# tests/test_mim_shield.py the bare route won at 1:12, 1:24 and 1:48
# and the shield at 1:76, so the threshold lies between 48 and 76.
SHIELD_RATIO    = 60

# A channel between two rows holds a lower line for the row below and
# an upper line for the row above, with room for a route and an exit
# where the array has them; see channel_height.
LINE_OFFSET     = SPACE - PLATE_INSET
GAP_ROW         = 2 * TRACK + 3 * SPACE - 2 * PLATE_INSET

BOTTOM          = "B"     # bottom-plate port
DUMMY           = None    # grid cell of a dummy


# ------------------------------------------------------------------
# Arrangement
# ------------------------------------------------------------------
def grid_shape(total: int, centred: bool) -> tuple:
    """Fewest cells, then the squarest shape.

    A centred grid has odd sides, so that one unit sits on the centre,
    and no grid is wider than twice its height.
    """
    if total < 1:
        raise LayoutError(f"an array needs units, not {total}")
    best = None
    for rows in range(1, total + 1):
        columns = max(rows, -(-total // rows))
        if centred:
            if rows % 2 == 0:
                continue
            columns += 1 - columns % 2
        if columns > 2 * rows:
            continue
        key = (rows * columns, columns - rows)
        if best is None or key < best[0]:
            best = (key, rows, columns)
    if best is None:
        raise LayoutError(f"no grid holds {total} units")
    return best[1], best[2]


def symmetric_pairs(rows: int, columns: int) -> list:
    """Cells paired through the centre"""
    pairs = []
    for row in range(rows):
        for column in range(columns):
            image = (rows - 1 - row, columns - 1 - column)
            if (row, column) < image:
                pairs.append(((row, column), image))
    return pairs


def squared_distance(cell: tuple, rows: int, columns: int) -> Fraction:
    """Squared distance from the centre, in pitches"""
    dy = Fraction(2 * cell[0] - (rows - 1), 2)
    dx = Fraction(2 * cell[1] - (columns - 1), 2)
    return dx * dx + dy * dy


def arrange(ratio: list) -> list:
    """Capacitor index of each cell, bottom row first, None for a dummy.

    Every capacitor holds whole pairs of cells that are images of each
    other through the centre, so each one's centroid is the centre. A
    capacitor with an odd count also holds the centre cell.
    """
    if len(ratio) < 2:
        raise LayoutError(f"an array needs two or more capacitors, not {ratio}")
    if any(not isinstance(count, int) or count < 1 for count in ratio):
        raise LayoutError(f"unit counts must be whole and positive, not {ratio}")
    odd = [index for index, count in enumerate(ratio) if count % 2]
    if len(odd) > 1:
        names = ", ".join(f"C{index + 1}" for index in odd)
        raise LayoutError(f"unit counts {ratio} are odd for {names}, "
                          f"only one capacitor can take the centre unit")
    total = sum(ratio)
    rows, columns = grid_shape(total, centred=bool(odd))
    grid = [[DUMMY] * columns for _ in range(rows)]
    pairs = symmetric_pairs(rows, columns)
    centre = (rows // 2, columns // 2) if rows % 2 and columns % 2 else None

    def far(pair):
        return (-squared_distance(pair[0], rows, columns), pair[0])

    # fill dummies, farthest pairs
    spare = rows * columns - total - (1 if centre and not odd else 0)
    if spare % 2:
        raise LayoutError(f"{spare} fill dummies do not pair through the centre")
    pairs.sort(key=far)
    free = pairs[spare // 2:]

    placed = {index: [] for index in range(len(ratio))}
    if odd:
        grid[centre[0]][centre[1]] = odd[0]
        placed[odd[0]].append(centre)

    # smaller capacitors first, spread out
    order = sorted(range(len(ratio)), key=lambda index: (ratio[index], index))
    for index in order[:-1]:
        for _ in range(ratio[index] // 2):
            free.sort(key=lambda pair: spread_key(pair, placed[index], rows, columns))
            pair = free.pop(0)
            for row, column in pair:
                grid[row][column] = index
            placed[index].extend(pair)
    for pair in free:
        for row, column in pair:
            grid[row][column] = order[-1]
    return grid


def spread_key(pair: tuple, taken: list, rows: int, columns: int) -> tuple:
    """Farthest from own units, then central"""
    nearest = min([(cell[0] - row) ** 2 + (cell[1] - column) ** 2
                   for cell in pair for row, column in taken] or [0])
    return (-nearest, squared_distance(pair[0], rows, columns), pair[0])


def with_ring(grid: list) -> list:
    """One ring of dummy units"""
    columns = len(grid[0]) + 2
    return ([[DUMMY] * columns]
            + [[DUMMY] + list(row) + [DUMMY] for row in grid]
            + [[DUMMY] * columns])


def counts(grid: list, capacitors: int) -> list:
    return [sum(row.count(index) for row in grid) for index in range(capacitors)]


# ------------------------------------------------------------------
# Wiring plan
# ------------------------------------------------------------------
# B is the summing node, so each capacitor's wiring must couple to B in
# proportion to its units. Every unit owns the same wiring: a stub up to
# a piece of the lower line of the channel above, and a stub down to a
# piece of the upper line of the channel below, each piece one pitch
# less one space long. What joins the pieces belongs to the second
# capacitor, whose unit count makes it small per unit, or is kept out
# of B's sight.
#
# The first capacitor's units rise to a route line in the channel above
# their row, which runs left to its trunk between two guard lines of the
# second capacitor, over a metal3 shield of the second capacitor where
# SHIELD_RATIO allows. Magic counts fringe from a metal3 edge up to any
# metal4 across the channel, and metal4 beside the route does not block
# it; only metal3 in between does.
@dataclass
class Piece:
    x0:     int
    x1:     int
    index:  int                 # capacitor
    cells:  list                # units joined on it


@dataclass
class Wiring:
    lines:    dict              # (channel, side): pieces, left to right
    routes:   dict              # channel: last first-capacitor column
    exits:    dict              # channel: second-capacitor exit columns
    rungs:    list              # (channel, column), lower to upper line
    taps:     dict              # channel: shield via column, reach down, reach up
    height:   int               # every channel, capm to capm
    anchor:   int | None        # channel whose upper guard holds the second trunk


class Joins:
    """Connected units, union-find"""

    def __init__(self, parent: dict | None = None):
        self.parent = dict(parent or {})

    def find(self, cell: tuple) -> tuple:
        self.parent.setdefault(cell, cell)
        while self.parent[cell] != cell:
            self.parent[cell] = self.parent[self.parent[cell]]
            cell = self.parent[cell]
        return cell

    def join(self, first: tuple, second: tuple) -> bool:
        first, second = self.find(first), self.find(second)
        if first == second:
            return False
        self.parent[max(first, second)] = min(first, second)
        return True


def channel_height(with_route: bool, with_exit: bool) -> int:
    """Capm to capm across one channel.

    A route sits SHIELD_SPACE above the lower capm edge, where its
    shield can go, and the shield keeps the same space from the upper
    capm edge.
    """
    extra = TRACK + SPACE if with_exit else 0
    if not with_route:
        return GAP_ROW + extra
    stack = SHIELD_SPACE + TRACK + SPACE + extra + TRACK + LINE_OFFSET
    return max(2 * SHIELD_SPACE + TRACK, stack)


def guard(pieces: list, start: int, end: int, joins: Joins) -> list:
    """Second-capacitor line along a route, from start to end.

    Second-capacitor pieces join across a space or a dummy column, one
    next to a dummy column reaches across it to a space from the next
    piece, and a second-capacitor first piece reaches back to start.
    """
    joined = []
    for piece in pieces:
        last = joined[-1] if joined else None
        if last is not None and last.x1 < end:
            if last.index == piece.index == 1:
                last.x1 = piece.x1
                last.cells += piece.cells
                joins.join(last.cells[0], piece.cells[0])
                continue
            if piece.x0 - last.x1 > SPACE:
                if piece.index == 1:
                    piece.x0 = last.x1 + SPACE
                elif last.index == 1:
                    last.x1 = piece.x0 - SPACE
        joined.append(piece)
    if joined and joined[0].index == 1 and joined[0].x0 < end:
        joined[0].x0 = min(joined[0].x0, start)
    return joined


def bridge(pieces: list, left: tuple, right: tuple):
    """Two neighbouring pieces made one"""
    first = next(piece for piece in pieces if left in piece.cells)
    second = next(piece for piece in pieces if right in piece.cells)
    if first is not second:
        first.x1 = second.x1
        first.cells += second.cells
        pieces.remove(second)


# ------------------------------------------------------------------
# Drawn array
# ------------------------------------------------------------------
@dataclass
class MimArray:
    unit:   int                 # capm side, nm
    grid:   list                # capacitor index per cell, ring included
    names:  list                # top-plate port per capacitor

    def __post_init__(self):
        if not UNIT_MIN <= self.unit <= UNIT_MAX:
            raise LayoutError(f"unit side {self.unit} nm is outside "
                              f"{UNIT_MIN} to {UNIT_MAX} nm")
        if self.unit % 10:
            raise LayoutError(f"unit side {self.unit} nm puts unit centres off the grid")
        if len(self.names) != 2:
            raise LayoutError(f"the array routes two capacitors in metal4, "
                              f"not {len(self.names)}")

    @property
    def ports(self) -> list:
        return list(self.names) + [BOTTOM]

    @property
    def pitch_x(self) -> int:
        return self.unit + GAP_COLUMN

    def centre_x(self, column: int) -> int:
        return column * self.pitch_x + self.unit // 2

    @property
    def pitch_y(self) -> int:
        return self.unit + self.wiring.height

    def origin(self, row: int, column: int) -> tuple:
        return column * self.pitch_x, row * self.pitch_y

    def line_y(self, channel: int, side: str) -> tuple:
        """Bottom and top of one line of a channel"""
        base = channel * self.pitch_y + self.unit
        if side == "lower":
            bottom = base + LINE_OFFSET
        elif side == "upper":
            bottom = base + self.wiring.height - LINE_OFFSET - TRACK
        elif side == "route":
            bottom = base + SHIELD_SPACE
        else:
            bottom = self.line_y(channel, "upper")[0] - SPACE - TRACK
        return bottom, bottom + TRACK

    def units(self) -> list:
        """Port and capm centre per unit"""
        placed = []
        for row, cells in enumerate(self.grid):
            for column, index in enumerate(cells):
                x, y = self.origin(row, column)
                name = None if index is DUMMY else self.names[index]
                placed.append((name, x + self.unit // 2, y + self.unit // 2))
        return placed

    # --------------------------------------------------------------
    # Wiring plan
    # --------------------------------------------------------------
    @cached_property
    def wiring(self) -> Wiring:
        """Pieces, routes, exits, rungs, shield taps and channel height.

        The second capacitor's units join through rungs across channels,
        then bridges along lines, no more of either than they need. One
        group that reaches a guard keeps its trunk at the guard's end;
        otherwise each group leaves on an exit line from its rightmost
        unit to the right trunk. Every channel takes the height of the
        tallest, so all pieces see the same surroundings and placement
        stays symmetric through the centre.
        """
        grid = self.grid
        rows, columns = len(grid), len(grid[0])
        ring = grid[0] + grid[-1] + [cells[0] for cells in grid] + [cells[-1] for cells in grid]
        if rows < 3 or columns < 3 or any(held is not DUMMY for held in ring):
            raise LayoutError("the array needs its ring of dummy units")
        cells = {index: [(row, column) for row in range(rows) for column in range(columns)
                         if grid[row][column] == index] for index in (0, 1)}
        for index, held in cells.items():
            if not held:
                raise LayoutError(f"capacitor {self.names[index]} has no unit")

        # one piece per unit on each side
        half = (self.pitch_x - SPACE) // 2
        lines = {}
        for index in (0, 1):
            for row, column in cells[index]:
                x = self.centre_x(column)
                for key in ((row, "lower"), (row - 1, "upper")):
                    lines.setdefault(key, []).append(Piece(x - half, x + half, index, [(row, column)]))
        for pieces in lines.values():
            pieces.sort(key=lambda piece: piece.x0)

        # first capacitor, one route per row
        routes = {}
        for row, column in cells[0]:
            routes[row] = max(routes.get(row, column), column)
        joins = Joins()
        start = -SIDE_STRAP - TRUNK_OFFSET
        for channel, last in routes.items():
            end = self.centre_x(last) + TRACK // 2
            for side in ("lower", "upper"):
                if (channel, side) in lines:
                    lines[channel, side] = guard(lines[channel, side], start, end, joins)

        # shield via past the route
        taps = {}
        if len(cells[1]) >= SHIELD_RATIO * len(cells[0]):
            for channel, last in routes.items():
                for column in range(last + 1, columns):
                    below = grid[channel][column] == 1
                    above = grid[channel + 1][column] == 1
                    if below or above:
                        taps[channel] = (column, below, above)
                        if below and above:
                            joins.join((channel, column), (channel + 1, column))
                        break

        # second capacitor: groups, exits, heights
        candidates = []
        for row, column in cells[1]:
            if grid[row + 1][column] == 1 and not (row in routes and column <= routes[row]):
                candidates.append(("rung", row, column))
            if grid[row][column + 1] == 1:
                candidates.append(("bridge", row, column))
        spread = Joins(joins.parent)
        for kind, row, column in candidates:
            spread.join((row, column), (row + 1, column) if kind == "rung" else (row, column + 1))
        groups = {}
        for cell in cells[1]:
            groups.setdefault(spread.find(cell), []).append(cell)
        # trunk on a guard, else exits
        exits = {}
        anchor = max(routes)
        guard_line = lines.get((anchor, "upper"), [])
        if len(groups) > 1 or not guard_line or guard_line[0].index != 1 \
                or guard_line[0].x0 > start:
            anchor = None
            for group in groups.values():
                row, column = max(group, key=lambda cell: (cell[1], -abs(2 * cell[0] - rows + 1),
                                                           -cell[0]))
                exits.setdefault(row - 1, []).append(column)
        height = max(channel_height(channel in routes, channel in exits)
                     for channel in range(rows - 1))

        # A bridge runs over the metal3 of a column gap and couples
        # about three times what a rung does.
        rungs = []
        for kind, row, column in sorted(candidates, key=lambda item: (item[0] != "rung", item)):
            if kind == "rung" and joins.join((row, column), (row + 1, column)):
                rungs.append((row, column))
            elif kind == "bridge" and joins.join((row, column), (row, column + 1)):
                bridge(lines[row, "lower"], (row, column), (row, column + 1))
        for channel, (column, below, above) in taps.items():
            if below and above:
                rungs.append((channel, column))
        return Wiring(lines, routes, exits, rungs, taps, height, anchor)

    # --------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------
    def draw(self, script: Script):
        U = self.unit
        wiring = self.wiring
        rows, columns = len(self.grid), len(self.grid[0])
        right = (columns - 1) * self.pitch_x + U
        top = (rows - 1) * self.pitch_y + U

        # Bottom plates join in a metal3 strip along each row and a
        # strap down each side. The channels stay clear of metal3, and
        # the left strap opens where a route leaves.
        for row in range(rows):
            y = row * self.pitch_y
            script.paint("m3", -PLATE_MARGIN, y - PLATE_MARGIN,
                         right + PLATE_MARGIN, y + U + PLATE_MARGIN)
        script.paint("m3", right, -PLATE_MARGIN, right + SIDE_STRAP, top + PLATE_MARGIN)
        low = -PLATE_MARGIN
        for channel in sorted(wiring.routes):
            script.paint("m3", -SIDE_STRAP, low, 0, channel * self.pitch_y + U + PLATE_MARGIN)
            low = (channel + 1) * self.pitch_y - PLATE_MARGIN
        script.paint("m3", -SIDE_STRAP, low, 0, top + PLATE_MARGIN)

        # units and their stubs
        for row, cells in enumerate(self.grid):
            for column, index in enumerate(cells):
                x, y = self.origin(row, column)
                script.paint("mimcap", x, y, x + U, y + U)
                if index is DUMMY:
                    self.draw_tie(script, row, column, columns)
                    continue
                script.paint("m4", x + PLATE_INSET, y + PLATE_INSET,
                             x + U - PLATE_INSET, y + U - PLATE_INSET)
                script.paint("mimcc", x + CONTACT_INSET, y + CONTACT_INSET,
                             x + U - CONTACT_INSET, y + U - CONTACT_INSET)
                centre = self.centre_x(column)
                script.paint("m4", centre - TRACK // 2, y + U // 2,
                             centre + TRACK // 2, self.line_y(row, "lower")[1])
                script.paint("m4", centre - TRACK // 2, self.line_y(row - 1, "upper")[0],
                             centre + TRACK // 2, y + U // 2)

        # pieces and rungs
        for (channel, side), pieces in wiring.lines.items():
            y0, y1 = self.line_y(channel, side)
            for piece in pieces:
                script.paint("m4", piece.x0, y0, piece.x1, y1)
        for channel, column in wiring.rungs:
            x = self.centre_x(column)
            script.paint("m4", x - TRACK // 2, self.line_y(channel, "lower")[1],
                         x + TRACK // 2, self.line_y(channel, "upper")[0])

        # routes left, exits right
        guard_end = -SIDE_STRAP - TRUNK_OFFSET
        outside = SIDE_STRAP + TRUNK_OFFSET
        left_trunk = (guard_end - SPACE - TRUNK, guard_end - SPACE)
        right_trunk = (right + outside, right + outside + TRUNK)
        spans = {0: [], 1: []}
        vias = []
        for channel, last in wiring.routes.items():
            y0, y1 = self.line_y(channel, "route")
            script.paint("m4", left_trunk[0], y0, self.centre_x(last) + TRACK // 2, y1)
            spans[0].append((y0, y1))
            for column, held in enumerate(self.grid[channel]):
                if held == 0:
                    x = self.centre_x(column)
                    script.paint("m4", x - TRACK // 2, self.line_y(channel, "lower")[1],
                                 x + TRACK // 2, y0)
            # shield and its tap
            if channel in wiring.taps:
                column, below, above = wiring.taps[channel]
                x = self.centre_x(column)
                script.paint("m4", x - TRACK // 2,
                             self.line_y(channel, "lower")[1] if below else y0,
                             x + TRACK // 2,
                             self.line_y(channel, "upper")[0] if above else y1)
                script.paint("m3", left_trunk[0], y0, x + VIA3 // 2 + VIA3_REACH, y1)
                vias.append((x, (y0 + y1) // 2))
        for channel, exits in wiring.exits.items():
            y0, y1 = self.line_y(channel, "exit")
            first = min(self.centre_x(column) for column in exits) - TRACK // 2
            script.paint("m4", first, y0, right_trunk[1], y1)
            spans[1].append((y0, y1))
            for column in exits:
                x = self.centre_x(column)
                script.paint("m4", x - TRACK // 2, y1, x + TRACK // 2, self.line_y(channel, "upper")[0])
        # vias over both metals
        for x, y in vias:
            script.paint("via3", x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)

        # The first trunk grows down from the top route, leaving room
        # above it for a second trunk on the guard's end.
        trunks = {0: left_trunk, 1: right_trunk}
        if wiring.anchor is not None:
            y0, y1 = self.line_y(wiring.anchor, "upper")
            script.paint("m4", left_trunk[0], y0, guard_end, y1)
            spans[1].append((y0, y0 + TRUNK_MIN))
            trunks[1] = left_trunk
        for index, (x0, x1) in trunks.items():
            low = min(span[0] for span in spans[index])
            high = max(span[1] for span in spans[index])
            if index == 0:
                low = min(low, high - TRUNK_MIN)
            else:
                high = max(high, low + TRUNK_MIN)
            script.paint("m4", x0, low, x1, high)
            script.port(self.names[index], "m4", x0, low, x1, high)

        script.port(BOTTOM, "m3", -SIDE_STRAP, -PLATE_MARGIN,
                    0, -PLATE_MARGIN + SIDE_STRAP)

    def draw_tie(self, script: Script, row: int, column: int, columns: int):
        """Dummy top plate to B.

        A dummy keeps its capm, but its metal4 shrinks to one contact in
        the corner nearest the array's edge and a short bar to a via:
        a full dummy plate, or a long bar, couples the outer units'
        plates and lines to B, which the centre unit never sees. The via
        sits on a side strap, else in the gap to a neighbouring dummy.
        """
        x, y = self.origin(row, column)
        U = self.unit
        cells = self.grid[row]
        if column == 0:
            left, via_x = True, -SIDE_STRAP // 2
        elif column == columns - 1:
            left, via_x = False, x + U + SIDE_STRAP // 2
        elif cells[column - 1] is DUMMY:
            left, via_x = True, x - GAP_COLUMN // 2
        else:
            left, via_x = False, x + U + GAP_COLUMN // 2
        # lower half ties low
        if 2 * row < len(self.grid) - 1:
            contact_y = y + CONTACT_INSET
        else:
            contact_y = y + U - CONTACT_INSET - VIA3
        contact_x = x + CONTACT_INSET if left else x + U - CONTACT_INSET - VIA3
        centre_y = contact_y + VIA3 // 2
        script.paint("mimcc", contact_x, contact_y, contact_x + VIA3, contact_y + VIA3)
        script.paint("m4", min(contact_x, via_x - VIA3 // 2) - VIA3_REACH, centre_y - TRACK // 2,
                     max(contact_x + VIA3, via_x + VIA3 // 2) + VIA3_REACH, centre_y + TRACK // 2)
        script.paint("via3", via_x - VIA3 // 2, centre_y - VIA3 // 2,
                     via_x + VIA3 // 2, centre_y + VIA3 // 2)


# ------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------
def um(nm: int) -> str:
    return f"{nm / 1000:g}"


def generate(device: str, unit: int, ratio: list):
    if device != "cap_mim_m3_1":
        raise LayoutError(f"the MiM array draws cap_mim_m3_1, not {device}")
    grid = with_ring(arrange(list(ratio)))
    names = [f"C{index + 1}" for index in range(len(ratio))]
    array = MimArray(unit=unit, grid=grid, names=names)
    members = {name: {"terminal": name} for name in names}
    intent = {"groups": [{"name": "caps", "rows": False, "members": members}]}
    drawn = counts(grid, len(ratio))
    netlist = {
        "template": "mim.spice.j2",
        "ports": array.ports,
        "model": MODEL,
        "width": um(unit),
        "length": um(unit),
        "capacitors": [{"name": name, "units": count}
                       for name, count in zip(names, drawn)],
        "dummies": sum(row.count(DUMMY) for row in grid),
    }
    return array, intent, netlist
