# ------------------------------------------------------------------
# cascode.py: matched cascode stacks in common centroid
# ------------------------------------------------------------------
from eldgrain.magic import LayoutError
from eldgrain.primitives.diff_pair import row_units
from eldgrain.primitives.rows import Array, Row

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
