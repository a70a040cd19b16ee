# ------------------------------------------------------------------
# cascode.py: matched cascode stacks in common centroid
# ------------------------------------------------------------------
from eldgrain.magic import LayoutError
from eldgrain.primitives.diff_pair import row_units
from eldgrain.primitives.rows import BREAK, Array, Row

PORTS = ["G", "GC", "S", "XA", "XB", "DA", "DB"]

# current devices and cascodes each share a centroid, row by row
INTENT = [
    {"name": "current", "rows": True,
     "members": {"A": {"gate": "G", "diffusion": "XA"},
                 "B": {"gate": "G", "diffusion": "XB"}}},
    {"name": "cascode", "rows": True,
     "members": {"A": {"gate": "GC", "diffusion": "DA"},
                 "B": {"gate": "GC", "diffusion": "DB"}}},
]


def ports(bulk: str) -> list:
    return PORTS + ([] if bulk == "S" else [bulk])


def build_row(units: list, per_unit: int, length: int, cascode_length: int,
              bulk: str) -> Row:
    """Stacks in line on one diffusion: S G X GC D GC X G S per unit."""
    gates, regions, lengths = [bulk], ["S", "S"], [length]
    for stack in units:
        for _ in range(per_unit):
            gates   += ["G", "GC", "GC", "G"]
            regions += ["X" + stack, "D" + stack, "X" + stack, "S"]
            lengths += [length, cascode_length, cascode_length, length]
    gates.append(bulk)
    regions.append("S")
    lengths.append(length)
    return Row(gates=gates, regions=regions, lengths=lengths)


# ------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------
def generate(device: str, width: int, length: int, cascode_length: int,
             fingers: int, rows: int, bulk: str = "B"):
    if rows < 1:
        raise LayoutError(f"a stack pair needs one row or more, not {rows}")
    # two units a stack a row, two fingers of each device a unit
    if fingers < 1 or fingers % (4 * rows):
        raise LayoutError(f"{fingers} fingers per device do not fill {rows} rows of ABBA stacks")
    per_unit = fingers // (4 * rows)
    array = Array(device=device, width=width, length=length,
                  rows=[build_row(row_units(index), per_unit, length,
                                  cascode_length, bulk)
                        for index in range(rows)],
                  bulk=bulk, ports=ports(bulk))
    netlist = {
        "template": "cascode.spice.j2",
        "ports": ports(bulk),
        "bulk": bulk,
        "fingers": fingers,
        "dummies": 2 * rows,
    }
    return array, {"groups": INTENT}, netlist


# ------------------------------------------------------------------
# Cascode pair without its current devices
# ------------------------------------------------------------------
# For a block whose current devices stand in a mirror of their own:
# the two cascodes share the gate GC and keep their own sources XA,
# XB and drains DA, DB. Where an A unit meets a B unit the sources
# differ, so the diffusion breaks there. A dummy gate would be a
# device between the two sources, cut off, which the saturation
# bench counts as a dead device.
PAIR_PORTS = ["GC", "XA", "XB", "DA", "DB"]

PAIR_INTENT = {"name": "cascode", "rows": True,
               "members": {"A": {"gate": "GC", "diffusion": "DA"},
                           "B": {"gate": "GC", "diffusion": "DB"}}}


def pair_row(units: list, per_unit: int, bulk: str) -> Row:
    """Units of PER_UNIT fingers round their drains, a break between."""
    gates, regions = [bulk], ["X" + units[0]] * 2
    previous = None
    for stack in units:
        if previous is not None and stack != previous:
            gates.append(BREAK)
            regions.append("X" + stack)
        for index in range(per_unit):
            gates.append("GC")
            regions.append(("D" if index % 2 == 0 else "X") + stack)
        previous = stack
    gates.append(bulk)
    regions.append("X" + units[-1])
    return Row(gates=gates, regions=regions)


def pair_ports(bulk: str) -> list:
    return PAIR_PORTS + ([] if bulk in PAIR_PORTS else [bulk])


def generate_pair(device: str, width: int, length: int, fingers: int, rows: int = 1,
                  bulk: str = "B"):
    if rows < 1:
        raise LayoutError(f"a cascode pair needs one row or more, not {rows}")
    # two units of each cascode a row, an even finger count a unit
    if fingers < 1 or fingers % (4 * rows):
        raise LayoutError(f"{fingers} fingers per cascode do not fill {rows} rows of ABBA "
                          f"units of an even finger count")
    per_unit = fingers // (2 * rows)
    units = [row_units(index) for index in range(rows)]
    array = Array(device=device, width=width, length=length,
                  rows=[pair_row(row, per_unit, bulk) for row in units],
                  bulk=bulk, ports=pair_ports(bulk))
    netlist = {
        "template": "cascode_pair.spice.j2",
        "ports": pair_ports(bulk),
        "bulk": bulk,
        "fingers": fingers,
        # each row end's dummy sits on the source of the unit beside it
        "dummy_nets": ["X" + row[end] for row in units for end in (0, -1)],
    }
    return array, {"groups": [PAIR_INTENT]}, netlist
