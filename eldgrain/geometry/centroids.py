# ------------------------------------------------------------------
# centroids.py: centroid check of matched groups
# ------------------------------------------------------------------
from fractions import Fraction

from eldgrain.geometry.intent import Group, selects
from eldgrain.geometry.layout import GeometryError
from eldgrain.geometry.report import Result

# ------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------
GRID_NM       = 5               # spread of one grid step fails
ROW_NM        = 1               # y centres this close share a row


# ------------------------------------------------------------------
# Centroid check
# ------------------------------------------------------------------
def measure(group: str, row, member_gates: dict, dbu_nm: Fraction) -> Result:
    """Compare member centroids over the gates given for each member."""
    to_um = dbu_nm / 1000
    exact = {}
    centroids = {}
    problems = []
    for member, gates in member_gates.items():
        if gates is None:
            problems.append(f"member {member} has no position")
        elif not gates:
            problems.append(f"member {member} missing from row")
        if not gates:
            centroids[member] = None
            continue
        # area-weighted mean of gate centres, exact in dbu
        area = sum(gate.double_area for gate in gates)
        x = Fraction(sum(gate.moment_x for gate in gates), 3 * area)
        y = Fraction(sum(gate.moment_y for gate in gates), 3 * area)
        exact[member] = (x, y)
        centroids[member] = (float(x * to_um), float(y * to_um))

    spread_x = spread_y = None
    if len(exact) >= 2:
        xs = [point[0] for point in exact.values()]
        ys = [point[1] for point in exact.values()]
        spread_x = (max(xs) - min(xs)) * dbu_nm
        spread_y = (max(ys) - min(ys)) * dbu_nm
        axes = [axis for axis, spread in (("x", spread_x), ("y", spread_y)) if spread >= GRID_NM]
        if axes:
            problems.insert(0, "in " + " and ".join(axes))

    return Result(
        group       = group,
        row         = row,
        centroids   = centroids,
        spread_x_nm = None if spread_x is None else float(spread_x),
        spread_y_nm = None if spread_y is None else float(spread_y),
        passed      = not problems,
        problems    = problems,
    )


def split_rows(gates: list, dbu_nm: Fraction) -> list:
    """Group gates whose y centres lie within ROW_NM of a row's lowest."""
    rows = []
    for gate in sorted(gates, key=lambda gate: gate.centre_y):
        if rows and (gate.centre_y - rows[-1][0].centre_y) * dbu_nm <= ROW_NM:
            rows[-1].append(gate)
        else:
            rows.append([gate])
    return rows


def selector_nets(selector: dict) -> set:
    nets = set()
    for value in selector.values():
        nets.update(value if isinstance(value, list) else [value])
    return nets


def check_group(group: Group, devices: list, dbu_nm: Fraction, split: dict = None) -> list:
    # A device on either piece of a split net names the same node,
    # so the members cannot be told from the floating piece.
    split = split or {}
    broken = sorted(net for selector in group.members.values()
                    for net in selector_nets(selector) if net in split)
    if broken:
        problems = [f"label {net} on {split[net]} unconnected nets" for net in dict.fromkeys(broken)]
        return [Result(group.name, None, {member: None for member in group.members},
                       None, None, False, problems)]
    owner = {}
    member_gates = {}
    for member, selector in group.members.items():
        chosen = [device for device in devices if selects(selector, device)]
        for device in chosen:
            if id(device) in owner:
                raise GeometryError(
                    f"group {group.name}: device {device.model} of ext line {device.line} "
                    f"is selected by members {owner[id(device)]} and {member}")
            owner[id(device)] = member
        # a member with any device off the gates (resistor, capacitor, PNP) has no position
        if not chosen or any(device.gate is None for device in chosen):
            member_gates[member] = None
        else:
            member_gates[member] = [device.gate for device in chosen]

    results = [measure(group.name, None, member_gates, dbu_nm)]
    if group.rows:
        placed = [gate for gates in member_gates.values() if gates for gate in gates]
        to_um = dbu_nm / 1000
        for row in split_rows(placed, dbu_nm):
            in_row = {id(gate) for gate in row}
            row_y = float(sum(gate.centre_y for gate in row) / len(row) * to_um)
            row_gates = {
                member: None if gates is None else [gate for gate in gates if id(gate) in in_row]
                for member, gates in member_gates.items()
            }
            results.append(measure(group.name, row_y, row_gates, dbu_nm))
    return results
