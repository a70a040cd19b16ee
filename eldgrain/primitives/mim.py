# ------------------------------------------------------------------
# mim.py: unit-cell MiM capacitor array in common centroid
# ------------------------------------------------------------------
from dataclasses import dataclass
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
TRACK           = 400     # metal4 tracks, stubs, tie bars
SPACE           = 400     # metal4 spacing, wide-metal value
VIA3            = 320     # Magic's via3 with border
TIE_REACH       = 200     # metal4 past tie via centre
PLATE_MARGIN    = 200     # metal3 strip past capm
SIDE_STRAP      = 400     # metal3 strap each side
TRUNK           = 600     # metal4 trunk width
TRUNK_OFFSET    = 100     # strap to trunk gap
TRUNK_MIN       = 1200    # trunk length, label room

# Each row channel holds two tracks, a lower one for the row below and
# an upper one for the row above, so no stub crosses a track.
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

    @property
    def pitch_y(self) -> int:
        return self.unit + GAP_ROW

    def origin(self, row: int, column: int) -> tuple:
        return column * self.pitch_x, row * self.pitch_y

    def units(self) -> list:
        """Port and capm centre per unit"""
        placed = []
        for row, cells in enumerate(self.grid):
            for column, index in enumerate(cells):
                x, y = self.origin(row, column)
                name = None if index is DUMMY else self.names[index]
                placed.append((name, x + self.unit // 2, y + self.unit // 2))
        return placed

    def routes(self) -> list:
        """Row, capacitor and direction (upward or not) of each track.

        The first capacitor always reaches up, to the lower track of the
        channel above, and runs left. The second runs right, and reaches
        down to the upper track of the channel below only in rows that
        hold the first, so that its tracks share no channel with the
        first capacitor's elsewhere.
        """
        routes = []
        for row, cells in enumerate(self.grid):
            if 0 in cells:
                routes.append((row, 0, True))
            if 1 in cells:
                routes.append((row, 1, 0 not in cells))
        return routes

    # --------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------
    def draw(self, script: Script):
        U = self.unit
        rows, columns = len(self.grid), len(self.grid[0])
        right = (columns - 1) * self.pitch_x + U
        top = (rows - 1) * self.pitch_y + U

        # Bottom plates join in a metal3 strip along each row and a
        # strap down each side. The row channels stay clear of metal3,
        # which keeps the tracks' capacitance to B small.
        for row in range(rows):
            _, y = self.origin(row, 0)
            script.paint("m3", -PLATE_MARGIN, y - PLATE_MARGIN,
                         right + PLATE_MARGIN, y + U + PLATE_MARGIN)
        script.paint("m3", -SIDE_STRAP, -PLATE_MARGIN, 0, top + PLATE_MARGIN)
        script.paint("m3", right, -PLATE_MARGIN, right + SIDE_STRAP, top + PLATE_MARGIN)

        for row, cells in enumerate(self.grid):
            for column, index in enumerate(cells):
                x, y = self.origin(row, column)
                script.paint("mimcap", x, y, x + U, y + U)
                script.paint("m4", x + PLATE_INSET, y + PLATE_INSET,
                             x + U - PLATE_INSET, y + U - PLATE_INSET)
                script.paint("mimcc", x + CONTACT_INSET, y + CONTACT_INSET,
                             x + U - CONTACT_INSET, y + U - CONTACT_INSET)
                if index is DUMMY:
                    self.draw_tie(script, row, column, columns)

        # tracks and side trunks
        outside = SIDE_STRAP + TRUNK_OFFSET
        left_trunk = (-outside - TRUNK, -outside)
        right_trunk = (right + outside, right + outside + TRUNK)
        spans = {0: [], 1: []}
        for row, index, upward in self.routes():
            _, y = self.origin(row, 0)
            centres = [self.origin(row, column)[0] + U // 2
                       for column, held in enumerate(self.grid[row]) if held == index]
            if upward:
                # lower track above
                y0 = y + U - PLATE_INSET + SPACE
                stub = (y + U // 2, y0 + TRACK)
            else:
                # upper track below
                y0 = y + PLATE_INSET - SPACE - TRACK
                stub = (y0, y + U // 2)
            if index == 0:
                x0, x1 = left_trunk[0], max(centres) + TRACK // 2
            else:
                x0, x1 = min(centres) - TRACK // 2, right_trunk[1]
            script.paint("m4", x0, y0, x1, y0 + TRACK)
            spans[index].append((y0, y0 + TRACK))
            for x in centres:
                script.paint("m4", x - TRACK // 2, stub[0], x + TRACK // 2, stub[1])

        for index, (x0, x1) in ((0, left_trunk), (1, right_trunk)):
            if not spans[index]:
                raise LayoutError(f"capacitor {self.names[index]} has no unit")
            low = min(span[0] for span in spans[index])
            high = max(max(span[1] for span in spans[index]), low + TRUNK_MIN)
            script.paint("m4", x0, low, x1, high)
            script.port(self.names[index], "m4", x0, low, x1, high)

        script.port(BOTTOM, "m3", -SIDE_STRAP, -PLATE_MARGIN,
                    0, -PLATE_MARGIN + SIDE_STRAP)

    def draw_tie(self, script: Script, row: int, column: int, columns: int):
        """Dummy top plate to B"""
        x, y = self.origin(row, column)
        U = self.unit
        centre_y = y + U // 2
        # last column ties leftwards
        if column < columns - 1:
            via_x = x + U + GAP_COLUMN // 2
            x0, x1 = x + U // 2, via_x + TIE_REACH
        else:
            via_x = x - GAP_COLUMN // 2
            x0, x1 = via_x - TIE_REACH, x + U // 2
        script.paint("m4", x0, centre_y - TRACK // 2, x1, centre_y + TRACK // 2)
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
