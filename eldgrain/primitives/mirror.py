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


CENTRED_UNITS = 12          # most units a centred row is searched over
DUMMY_UNIT    = -1


def centred(counts: list) -> list:
    """Unit order round a dummy unit at the row's centre.

    A dummy at the centre lets two or more devices with odd unit
    counts share the centroid, as 2:3:3 in one row does. Every order
    whose positions sum to zero for each device is a candidate; the
    one with the fewest neighbouring units of one device is drawn,
    the first in sorted order among equals.
    """
    total = sum(counts)
    if total % 2 or total > CENTRED_UNITS:
        raise LayoutError(f"unit counts {counts} do not centre round one dummy unit "
                          f"(an even total of at most {CENTRED_UNITS})")
    half = total // 2
    positions = [position for position in range(-half, half + 1) if position]
    best = None
    for order in distinct_orders(list(counts)):
        sums = [0] * len(counts)
        for position, device in zip(positions, order):
            sums[device] += position
        if any(sums):
            continue
        repeats = sum(first == second for first, second in zip(order, order[1:]))
        if best is None or repeats < best[0]:
            best = (repeats, list(order))
    if best is None:
        raise LayoutError(f"unit counts {counts} have no centred order")
    return best[1][:half] + [DUMMY_UNIT] + best[1][half:]


def distinct_orders(counts: list):
    """Every distinct order of a multiset of units, in sorted order."""
    if not any(counts):
        yield ()
        return
    for device, count in enumerate(counts):
        if count:
            counts[device] -= 1
            for rest in distinct_orders(counts):
                yield (device,) + rest
            counts[device] += 1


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


def gate_names(count: int, own_gates: tuple = ()) -> list:
    """Gate net of each device; a device in OWN_GATES gets a bus of its own."""
    for device in own_gates:
        if not isinstance(device, int) or not 1 <= device <= count:
            raise LayoutError(f"own gate {device!r} names no device of {count}")
    return [f"G{index + 1}" if index + 1 in own_gates else "G" for index in range(count)]


def ports(ratio: list, bulk: str = "B", own_gates: tuple = ()) -> list:
    """Ports in netlist order; a bulk on S joins the well to the source."""
    extra = [net for net in gate_names(len(ratio), own_gates) if net != "G"]
    return (["G"] + extra + ["S"] + ([] if bulk == "S" else [bulk])
            + [f"D{index + 1}" for index in range(len(ratio))])


def build_row(order: list, per_unit: int, bulk: str = "B", gates_of: list = None) -> Row:
    # a dummy at each end, its diffusion on S and its gate on the bulk
    gates, regions = [bulk], ["S", "S"]
    for device in order:
        if device == DUMMY_UNIT:
            gates += [bulk] * per_unit
            regions += ["S"] * per_unit
            continue
        drain = f"D{device + 1}"
        gates += [gates_of[device] if gates_of else "G"] * per_unit
        regions += [drain if index % 2 == 0 else "S" for index in range(per_unit)]
    gates.append(bulk)
    regions.append("S")
    return Row(gates=gates, regions=regions)


# ------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------
# A device named in own_gates (counted from 1) has its gate bus and
# strap apart from G, for a block that joins it to G by one wire. A
# centred mirror puts a dummy unit at each row's centre, and odd rows
# run back to front.
def generate(device: str, width: int, length: int, ratio: list, units: int,
             rows: int, per_unit: int = 2, bulk: str = "B", own_gates: tuple = (),
             centre_dummy: bool = False):
    if len(ratio) < 2 or min(ratio) < 1:
        raise LayoutError(f"a mirror needs two or more devices, not {ratio}")
    if per_unit < 2 or per_unit % 2:
        raise LayoutError("a unit has an even finger count, drain in the middle")
    counts = row_counts(ratio, units, rows)
    order = centred(counts) if centre_dummy else palindrome(counts)
    orders = [order[::-1] if index % 2 else order for index in range(rows)]
    gates_of = gate_names(len(ratio), tuple(own_gates))
    array = Array(device=device, width=width, length=length,
                  rows=[build_row(row_order, per_unit, bulk, gates_of) for row_order in orders],
                  bulk=bulk, ports=ports(ratio, bulk, tuple(own_gates)))
    members = {f"D{index + 1}": {"gate": gates_of[index], "diffusion": f"D{index + 1}"}
               for index in range(len(ratio))}
    intent = {"groups": [{"name": "mirror", "rows": True, "members": members}]}
    netlist = {
        "template": "mirror.spice.j2",
        "ports": ports(ratio, bulk, tuple(own_gates)),
        "bulk": bulk,
        "devices": [
            {"name": f"M{index + 1}", "drain": f"D{index + 1}", "gate": gates_of[index],
             "fingers": part * units * per_unit}
            for index, part in enumerate(ratio)
        ],
        "dummies": (2 + (per_unit if centre_dummy else 0)) * rows,
    }
    return array, intent, netlist
