# ------------------------------------------------------------------
# mirror.py: ratioed current mirror from unit fingers
# ------------------------------------------------------------------
from eldgrain.magic import LayoutError
from eldgrain.primitives.rows import Array, Row


# ------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------
def palindrome(counts: list) -> list:
    """Unit order of one row, symmetric about its centre.

    Each device keeps its own centroid at the row's centre, so a row
    may hold at most one device with an odd unit count (it takes the
    centre unit).
    """
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise LayoutError(f"unit counts {counts} have more than one odd count in a row")
    # spread each device's pairs evenly over the half row
    keys = []
    for index, count in enumerate(counts):
        pairs = count // 2
        for step in range(pairs):
            keys.append(((step + 0.5) / pairs, -count, index))
    half = [index for _, _, index in sorted(keys)]
    centre = [odd[0]] if odd else []
    return half + centre + half[::-1]


def row_counts(ratio: list, units: int, rows: int) -> list:
    """Units per row of each device: ratio times units, over rows."""
    if rows < 1 or units < 1:
        raise LayoutError(f"a mirror needs units and rows, not {units} and {rows}")
    counts = []
    for part in ratio:
        total = part * units
        if total % rows:
            raise LayoutError(f"{total} units do not divide into {rows} rows")
        counts.append(total // rows)
    return counts


def ports(ratio: list, bulk: str = "B") -> list:
    """Ports in netlist order; a bulk on S joins the well to the source."""
    return (["G", "S"] + ([] if bulk == "S" else [bulk])
            + [f"D{index + 1}" for index in range(len(ratio))])


def build_row(order: list, per_unit: int, bulk: str = "B") -> Row:
    # a dummy at each end, its diffusion on S and its gate on the bulk
    gates, regions = [bulk], ["S", "S"]
    for device in order:
        drain = f"D{device + 1}"
        gates += ["G"] * per_unit
        regions += [drain if index % 2 == 0 else "S" for index in range(per_unit)]
    gates.append(bulk)
    regions.append("S")
    return Row(gates=gates, regions=regions)


# ------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------
def generate(device: str, width: int, length: int, ratio: list, units: int,
             rows: int, per_unit: int = 2, bulk: str = "B"):
    if len(ratio) < 2 or min(ratio) < 1:
        raise LayoutError(f"a mirror needs two or more devices, not {ratio}")
    if per_unit < 2 or per_unit % 2:
        raise LayoutError("a unit has an even finger count, drain in the middle")
    order = palindrome(row_counts(ratio, units, rows))
    array = Array(device=device, width=width, length=length,
                  rows=[build_row(order, per_unit, bulk) for _ in range(rows)],
                  bulk=bulk, ports=ports(ratio, bulk))
    members = {f"D{index + 1}": {"gate": "G", "diffusion": f"D{index + 1}"}
               for index in range(len(ratio))}
    intent = {"groups": [{"name": "mirror", "rows": True, "members": members}]}
    netlist = {
        "template": "mirror.spice.j2",
        "ports": ports(ratio, bulk),
        "bulk": bulk,
        "devices": [
            {"name": f"M{index + 1}", "drain": f"D{index + 1}",
             "fingers": part * units * per_unit}
            for index, part in enumerate(ratio)
        ],
        "dummies": 2 * rows,
    }
    return array, intent, netlist
