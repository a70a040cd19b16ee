# ------------------------------------------------------------------
# diff_pair.py: common-centroid differential pair with dummies
# ------------------------------------------------------------------
from eldgrain.magic import LayoutError
from eldgrain.primitives.rows import Array, Row

# ------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------
# Units along one row; odd rows swap A and B, so rows are mirrored.
ROW_PATTERN = ("A", "B", "B", "A")

PORTS = ["GA", "GB", "DA", "DB", "S", "B"]

# A and B share a centroid in every row and over the array
INTENT = {"name": "pair", "rows": True,
          "members": {"A": {"gate": "GA"}, "B": {"gate": "GB"}}}


def unit_fingers(fingers: int, rows: int) -> int:
    if rows < 1:
        raise LayoutError(f"a pair needs one row or more, not {rows}")
    units = ROW_PATTERN.count("A") * rows
    if fingers < 1 or fingers % (2 * units):
        raise LayoutError(
            f"{fingers} fingers per device do not fill {rows} rows of "
            f"{''.join(ROW_PATTERN)} in units of an even finger count")
    return fingers // units


def row_units(index: int):
    if index % 2 == 0:
        return list(ROW_PATTERN)
    return [{"A": "B", "B": "A"}[unit] for unit in ROW_PATTERN]


def unit(device: str, count: int):
    """Gates and regions of one unit, sources outside."""
    drain = "D" + device
    gates = ["G" + device] * count
    regions = ["S" if index % 2 == 0 else drain for index in range(count + 1)]
    return gates, regions


def build_row(units: list, per_unit: int, bulk: str = "B") -> Row:
    # a dummy at each end, its diffusion on S and its gate on the bulk
    gates, regions = [bulk], ["S", "S"]
    for device in units:
        unit_gates, unit_regions = unit(device, per_unit)
        gates += unit_gates
        regions += unit_regions[1:]
    gates.append(bulk)
    regions.append("S")
    return Row(gates=gates, regions=regions)


def ports(bulk: str) -> list:
    """Ports in netlist order; a bulk on S joins the well to the source."""
    return PORTS[:4] + ["S"] + ([] if bulk == "S" else [bulk])


# ------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------
def generate(device: str, width: int, length: int, fingers: int, rows: int,
             bulk: str = "B"):
    per_unit = unit_fingers(fingers, rows)
    array = Array(device=device, width=width, length=length,
                  rows=[build_row(row_units(index), per_unit, bulk)
                        for index in range(rows)],
                  bulk=bulk, ports=ports(bulk))
    intent = {"groups": [INTENT]}
    netlist = {
        "template": "diff_pair.spice.j2",
        "ports": ports(bulk),
        "bulk": bulk,
        "fingers": fingers,
        "dummies": 2 * rows,
    }
    return array, intent, netlist
