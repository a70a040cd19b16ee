# ------------------------------------------------------------------
# test_mim.py: MiM array arrangement, drawing and capacitance
# ------------------------------------------------------------------
import json
import math
import os
import re
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest

from eldgrain import build, geometry, magic
from eldgrain.cells import CELLS
from eldgrain.magic import LayoutError
from eldgrain.primitives import mim

# ------------------------------------------------------------------
# Paths and limits
# ------------------------------------------------------------------
CASES        = Path(__file__).parent / "cases"
PDK_ROOT     = Path(os.environ.get("PDK_ROOT", "nokit"))
LIBRARY      = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
CORNER       = "tt"
MIM_CELLS    = ("mim_1_10", "mim_1_100")
CENTROID_NM  = 5
HAND_LIMIT   = 0.05         # ngspice against hand value
RATIO_LIMIT  = 0.01         # ngspice C2/C1 against ratio
FREQUENCY    = 1e6
TIMEOUT_S    = 300


class MeasurementError(Exception):
    pass


# ------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read(path: Path) -> str:
    if not path.is_file():
        raise MeasurementError(f"missing file {path}")
    return path.read_text(errors="replace")


def lib_section(library: Path, corner: str) -> str:
    match = re.search(rf"^\.lib\s+{corner}\s*$(.*?)^\.endl\b",
                      read(library), re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise MeasurementError(f"{library} has no .lib {corner} section")
    return match.group(1)


def section_include(library: Path, section: str, part: str) -> Path:
    names = [name for name in re.findall(r"^\.include\s+\"?([^\s\"]+)\"?", section,
                                         re.MULTILINE | re.IGNORECASE)
             if part in Path(name).name]
    if len(names) != 1:
        raise MeasurementError(f"{library} includes {len(names)} files named *{part}*, expected one")
    return library.parent / names[0]


def section_parameter(section: str, name: str, library: Path) -> Fraction:
    found = re.findall(rf"^\.param\s+{name}\s*=\s*({NUMBER})\s*$", section,
                       re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasurementError(f"{library} sets {name} {len(found)} times in one section")
    return Fraction(found[0])


def corner_value(text: str, name: str, corner_factor: Fraction, path: Path) -> Fraction:
    """Nominal plus corner offset"""
    lines = [line for line in text.splitlines()
             if re.match(rf"\.param\s+{name}\s*=", line, re.IGNORECASE)]
    if len(lines) != 1:
        raise MeasurementError(f"{path} sets {name} {len(lines)} times, expected once")
    match = re.match(rf"\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*"
                     rf"({NUMBER})\s*\}}\s*(.*)$", lines[0], re.IGNORECASE)
    if match is None:
        raise MeasurementError(f"{path}: {name} does not parse: {lines[0].strip()}")
    # Monte Carlo term, zero at tt
    tail = match.group(3).strip()
    if tail and "mc_pr_switch" not in tail.lower():
        raise MeasurementError(f"{path}: {name} has a term that the corner does not zero: {tail}")
    return Fraction(match.group(1)) + corner_factor * Fraction(match.group(2))


def model_expressions(text: str, path: Path) -> dict:
    match = re.search(r"^\.subckt\s+sky130_fd_pr__cap_mim_m3_1\b(.*?)^\.ends\b", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise MeasurementError(f"{path} has no sky130_fd_pr__cap_mim_m3_1 subcircuit")
    body = re.sub(r"\n\+", " ", match.group(1))
    expressions = {}
    for name, expression in re.findall(r"(\w+)\s*=\s*\{([^{}]*)\}", body):
        expressions.setdefault(name.lower(), re.sub(r"\s+", "", expression).lower())
    return expressions


def check_model(path: Path):
    """Ca (W + dw) (L + dw) or nothing"""
    found = model_expressions(read(path), path)
    area = found.get("carea", "")
    expected = {"wc": "w+sw_cap_mim_dw*1e6", "lc": "l+sw_cap_mim_dw*1e6"}
    wrong = [name for name, value in expected.items() if found.get(name) != value]
    # mismatch term, zero at tt
    plain = "sw_cap_mim_ca*wc*lc"
    if not (area == plain or (area.startswith(plain + "*(1+") and "mc_mm_switch" in area)):
        wrong.append("carea")
    if found.get("c") != "carea":
        wrong.append("c")
    if wrong:
        raise MeasurementError(f"{path}: the MiM model differs from Ca (W + dw) (L + dw) "
                               f"in {', '.join(wrong)}")


def kit_values(library: Path, corner: str = CORNER) -> tuple:
    """Area value (F/um2) and width bias (um)"""
    section = lib_section(library, corner)
    for switch in ("MC_MM_SWITCH", "MC_PR_SWITCH"):
        if section_parameter(section, switch, library) != 0:
            raise MeasurementError(f"{library} corner {corner} has {switch} on")
    factor = section_parameter(section, "corner_factor", library)
    parameters = section_include(library, section, "parameters_cap_")
    text = read(parameters)
    area = corner_value(text, "sw_cap_mim_ca", factor, parameters)
    bias = corner_value(text, "sw_cap_mim_dw", factor, parameters) * 1000000
    check_model(section_include(library, section, "models_capacitors"))
    if area <= 0 or bias < 0:
        raise MeasurementError(f"{parameters}: MiM values {area}, {bias} are not physical")
    return float(area), float(bias)


# ------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------
# The kit writes the perimeter term as a width bias, C = Ca (W+dw)(L+dw).
# Its perimeter value is Cp = Ca dw / 2 per um of 2 (W + L). The corner
# term Ca dw^2 is left out, 0.045 fF a unit, 0.5% of a 2 um unit.
def unit_capacitance(side_um: float, area: float, bias: float) -> float:
    perimeter = area * bias / 2
    return area * side_um * side_um + perimeter * 2 * (side_um + side_um)


def hand_capacitances(cell: str, area: float, bias: float) -> dict:
    _, _, parameters = CELLS[cell]
    unit = unit_capacitance(parameters["unit"] / 1000, area, bias)
    return {f"C{index + 1}": count * unit for index, count in enumerate(parameters["ratio"])}


# ------------------------------------------------------------------
# ngspice measurement
# ------------------------------------------------------------------
def simulated_capacitances(netlist: Path, library: Path, folder: Path) -> dict:
    """Top plate to B, AC at tt"""
    text = read(netlist)
    read(library)
    header = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if header is None:
        raise MeasurementError(f"{netlist} has no subcircuit")
    cell, ports = header.group(1), header.group(2).split()
    tops = [port for port in ports if port != mim.BOTTOM]
    if mim.BOTTOM not in ports or not tops:
        raise MeasurementError(f"{netlist}: ports {ports} have no bottom plate or no top plate")
    # Every top plate is driven at once, and each capacitor's current
    # flows in its own source.
    lines = [f"* capacitance of {cell}",
             f'.lib "{library}" {CORNER}',
             f'.include "{netlist}"',
             f"X1 {' '.join(ports)} {cell}",
             f"V{mim.BOTTOM} {mim.BOTTOM} 0 dc 0"]
    lines += [f"V{port} {port} 0 dc 0 ac 1" for port in tops]
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"let cap_{port} = abs(i(V{port}))/(2*pi*{FREQUENCY:g})" for port in tops]
    lines += [f"print cap_{port}" for port in tops]
    lines += [".endc", ".end"]
    deck = folder / f"{cell}_capacitance.sp"
    deck.write_text("\n".join(lines) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                timeout=TIMEOUT_S, cwd=folder, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice timed out on {deck}") from None
    output = result.stdout + result.stderr
    (folder / f"{cell}_capacitance.log").write_text(output)
    errors = re.findall(r"^.*\berror\b.*$", output, re.MULTILINE | re.IGNORECASE)
    if result.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed on {deck}: {' / '.join(errors[:3]) or result.returncode}")
    values = {}
    for port in tops:
        found = re.findall(rf"^cap_{port.lower()}\s*=\s*({NUMBER})\s*$", output, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"ngspice printed {len(found)} values for {port}, expected one")
        value = float(found[0])
        if not value > 1e-18:
            raise MeasurementError(f"{netlist}: no capacitance on {port} ({value:g} F)")
        values[port] = value
    return values


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------
def relative_error(reference: float, value: float) -> float:
    for number in (reference, value):
        if not (isinstance(number, float) and math.isfinite(number) and number > 0):
            raise MeasurementError(f"{number!r} is no capacitance")
    return abs(value - reference) / reference


def worst_error(reference: dict, values: dict) -> tuple:
    """Farthest capacitor and its error"""
    missing = sorted(set(reference) ^ set(values))
    if missing or not reference:
        raise MeasurementError(f"no pair of values for {', '.join(missing) or 'any capacitor'}")
    errors = {name: relative_error(reference[name], values[name]) for name in reference}
    name = max(errors, key=lambda key: (errors[key], key))
    return name, errors[name]


# ------------------------------------------------------------------
# Arrangement
# ------------------------------------------------------------------
def cells_of(grid, index):
    return [(row, column) for row, cells in enumerate(grid)
            for column, held in enumerate(cells) if held == index]


def grid_centroid(grid, index):
    cells = cells_of(grid, index)
    return (Fraction(sum(cell[0] for cell in cells), len(cells)),
            Fraction(sum(cell[1] for cell in cells), len(cells)))


def is_point_symmetric(grid):
    rows, columns = len(grid), len(grid[0])
    return all(grid[row][column] == grid[rows - 1 - row][columns - 1 - column]
               for row in range(rows) for column in range(columns))


@pytest.mark.parametrize("ratio", [[1, 10], [10, 1], [2, 3], [3, 2], [1, 100], [4, 12], [2, 2, 4]])
def test_arrangement_keeps_counts_and_centre(ratio):
    grid = mim.arrange(ratio)
    rows, columns = len(grid), len(grid[0])
    centre = (Fraction(rows - 1, 2), Fraction(columns - 1, 2))
    assert mim.counts(grid, len(ratio)) == ratio
    assert is_point_symmetric(grid)
    for index in range(len(ratio)):
        assert grid_centroid(grid, index) == centre


def test_both_orders_of_one_ratio_mirror_each_other():
    forward, backward = mim.arrange([1, 10]), mim.arrange([10, 1])
    assert (len(forward), len(forward[0])) == (len(backward), len(backward[0])) == (3, 5)
    swap = {0: 1, 1: 0, None: None}
    assert backward == [[swap[held] for held in row] for row in forward]
    assert forward[1][2] == 0 and backward[1][2] == 1


@pytest.mark.parametrize("ratio", [[1, 3], [3, 5], [2, 5, 7], [1, 1]])
def test_two_odd_counts_cannot_share_the_centre(ratio):
    with pytest.raises(LayoutError, match="only one capacitor can take the centre"):
        mim.arrange(ratio)


@pytest.mark.parametrize("ratio", [[1], [0, 4], [2, -2], [2.0, 4]])
def test_arrangement_refuses_bad_ratios(ratio):
    with pytest.raises(LayoutError):
        mim.arrange(ratio)


@pytest.mark.parametrize("ratio, shape, dummies", [
    ([1, 10],  (3, 5),  4),       # 11 units in the smallest odd grid
    ([1, 100], (9, 13), 16),
    ([2, 3],   (3, 3),  4),
    ([2, 2],   (2, 2),  0),       # no dummy needed
    ([2, 6],   (2, 4),  0),
])
def test_fill_dummies_where_counts_need_them(ratio, shape, dummies):
    grid = mim.arrange(ratio)
    assert (len(grid), len(grid[0])) == shape
    assert sum(row.count(mim.DUMMY) for row in grid) == dummies
    # fill dummies at the corners
    if dummies:
        assert grid[0][0] is mim.DUMMY and grid[-1][-1] is mim.DUMMY


def test_even_total_in_an_odd_grid_puts_a_dummy_in_the_centre():
    grid = mim.arrange([2, 2, 2, 2, 2, 2, 2])
    rows, columns = len(grid), len(grid[0])
    assert rows % 2 and columns % 2
    assert grid[rows // 2][columns // 2] is mim.DUMMY


def components(cells):
    """Edge-connected groups"""
    left, groups = set(cells), 0
    while left:
        groups += 1
        stack = [left.pop()]
        while stack:
            row, column = stack.pop()
            for near in ((row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1)):
                if near in left:
                    left.remove(near)
                    stack.append(near)
    return groups


@pytest.mark.parametrize("ratio", [[4, 12], [12, 4], [6, 30], [3, 10]])
def test_smaller_capacitor_is_spread(ratio):
    grid = mim.arrange(ratio)
    smaller = ratio.index(min(ratio))
    cells = cells_of(grid, smaller)
    assert components(cells) == len(cells)


def test_ring_surrounds_the_arrangement():
    grid = mim.with_ring(mim.arrange([2, 3]))
    assert (len(grid), len(grid[0])) == (5, 5)
    assert all(held is mim.DUMMY for held in grid[0] + grid[-1])
    assert all(row[0] is mim.DUMMY and row[-1] is mim.DUMMY for row in grid)


# ------------------------------------------------------------------
# Placed units
# ------------------------------------------------------------------
def placed_centroids(array):
    sums = {}
    for name, x, y in array.units():
        if name is not None:
            sums.setdefault(name, []).append((x, y))
    return {name: (Fraction(sum(x for x, _ in points), len(points)),
                   Fraction(sum(y for _, y in points), len(points)))
            for name, points in sums.items()}


@pytest.mark.parametrize("cell", MIM_CELLS)
def test_placed_units_share_one_centroid(cell):
    array, intent, netlist = build.generate(cell)[3:]
    centroids = placed_centroids(array)
    ratio = CELLS[cell][2]["ratio"]
    assert sorted(centroids) == [f"C{index + 1}" for index in range(len(ratio))]
    xs = [point[0] for point in centroids.values()]
    ys = [point[1] for point in centroids.values()]
    assert max(xs) - min(xs) < CENTROID_NM and max(ys) - min(ys) < CENTROID_NM
    assert intent["groups"][0]["members"] == {name: {"terminal": name} for name in centroids}
    assert [item["units"] for item in netlist["capacitors"]] == ratio


@pytest.mark.parametrize("ratio", [[2, 3], [12, 4], [1, 100]])
def test_placed_centroid_is_the_array_centre(ratio):
    array, _, _ = mim.generate("cap_mim_m3_1", unit=2000, ratio=ratio)
    units = array.units()
    middle = (Fraction(min(x for _, x, _ in units) + max(x for _, x, _ in units), 2),
              Fraction(min(y for _, _, y in units) + max(y for _, _, y in units), 2))
    assert set(placed_centroids(array).values()) == {middle}


def test_netlist_lists_units_top_plate_first():
    text = build.render_netlist("mim_1_10")
    units = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(units) == 35
    assert units[0] == ["XC1_0", "C1", "B", "sky130_fd_pr__cap_mim_m3_1", "W=4", "L=4"]
    assert sum(unit[1] == "C2" for unit in units) == 10
    assert sum(unit[1:3] == ["B", "B"] for unit in units) == 24
    assert not any("m=" in " ".join(unit).lower() for unit in units)


def test_generator_refuses_what_it_cannot_draw():
    with pytest.raises(LayoutError, match="outside"):
        mim.generate("cap_mim_m3_1", unit=1000, ratio=[1, 10])
    with pytest.raises(LayoutError, match="off the grid"):
        mim.generate("cap_mim_m3_1", unit=2005, ratio=[1, 10])
    with pytest.raises(LayoutError, match="two capacitors"):
        mim.generate("cap_mim_m3_1", unit=2000, ratio=[2, 4, 6])
    with pytest.raises(LayoutError, match="cap_mim_m3_1"):
        mim.generate("nokit_cap", unit=2000, ratio=[1, 10])


# ------------------------------------------------------------------
# Wiring plan
# ------------------------------------------------------------------
def cell_array(cell):
    return build.generate(cell)[3]


def painted(script, layer):
    """Boxes painted on one layer, nm"""
    boxes, box = [], None
    for line in script.lines:
        if line.startswith("box "):
            box = [round(float(value[:-2]) * 1000) for value in line.split()[1:]]
        elif line == f"paint {layer}":
            boxes.append(box)
    return boxes


def overlap(first, second):
    width = min(first[2], second[2]) - max(first[0], second[0])
    height = min(first[3], second[3]) - max(first[1], second[1])
    return max(width, 0) * max(height, 0)


@pytest.mark.parametrize("cell", MIM_CELLS)
def test_every_unit_owns_a_piece_on_each_side(cell):
    array = cell_array(cell)
    half = (array.pitch_x - mim.SPACE) // 2
    for row, cells in enumerate(array.grid):
        for column, index in enumerate(cells):
            if index is mim.DUMMY:
                continue
            centre = array.centre_x(column)
            for key in ((row, "lower"), (row - 1, "upper")):
                found = [piece for piece in array.wiring.lines[key] if (row, column) in piece.cells]
                assert len(found) == 1 and found[0].index == index
                assert found[0].x0 <= centre - half and found[0].x1 >= centre + half
                # first capacitor, no more than its own
                if index == 0:
                    assert (found[0].x0, found[0].x1) == (centre - half, centre + half)


@pytest.mark.parametrize("cell", MIM_CELLS)
def test_route_runs_between_guard_lines(cell):
    array = cell_array(cell)
    wiring = array.wiring
    (channel, last), = wiring.routes.items()
    start = -mim.SIDE_STRAP - mim.TRUNK_OFFSET
    end = array.centre_x(last) + mim.TRACK // 2
    upper = [piece for piece in wiring.lines[channel, "upper"] if piece.x0 < end]
    assert [piece.index for piece in upper] == [1]
    assert upper[0].x0 <= start and upper[0].x1 >= end
    lower = [piece for piece in wiring.lines[channel, "lower"] if piece.x0 < end]
    assert [piece.index for piece in lower] == [1, 0]
    assert lower[0].x0 <= start and lower[1].x0 - lower[0].x1 == mim.SPACE


@pytest.mark.parametrize("cell, shielded", [("mim_1_10", False), ("mim_1_100", True)])
def test_route_shield_only_where_the_ratio_pays(cell, shielded):
    wiring = cell_array(cell).wiring
    assert bool(wiring.taps) == shielded
    assert wiring.height >= 2 * mim.SHIELD_SPACE + mim.TRACK


@pytest.mark.parametrize("cell", MIM_CELLS)
def test_dummies_keep_their_metal4_off_the_plates(cell):
    array = cell_array(cell)
    script = magic.Script(cell)
    array.draw(script)
    metal = painted(script, "m4")
    U = array.unit
    plate = (U - 2 * mim.PLATE_INSET) ** 2
    for row, cells in enumerate(array.grid):
        for column, index in enumerate(cells):
            x, y = array.origin(row, column)
            covered = sum(overlap(box, (x, y, x + U, y + U)) for box in metal)
            if index is mim.DUMMY:
                assert covered < U * U // 8
            else:
                assert covered >= plate


def test_drawing_needs_the_dummy_ring():
    array = mim.MimArray(unit=2000, grid=mim.arrange([2, 3]), names=["C1", "C2"])
    with pytest.raises(LayoutError, match="ring of dummy units"):
        array.units()


# ------------------------------------------------------------------
# Drawn by Magic
# ------------------------------------------------------------------
def draw_grid(name, unit, grid, folder):
    """Magic DRC count and centroid report"""
    array = mim.MimArray(unit=unit, grid=grid, names=["C1", "C2"])
    script = magic.Script(name)
    array.draw(script)
    mag, gds = folder / f"{name}.mag", folder / f"{name}.gds"
    (folder / "draw.tcl").write_text(script.finish(mag, gds))
    log = magic.run(folder / "draw.tcl", folder / "draw.log", cwd=folder)
    count = re.findall(r"magic drc count = (\d+)", log)
    assert len(count) == 1, "Magic printed no DRC count"
    magic.extract(name, gds, folder, folder / "extract.log")
    intent = folder / f"{name}.json"
    members = {"C1": {"terminal": "C1"}, "C2": {"terminal": "C2"}}
    intent.write_text(json.dumps({"cell": name, "groups": [
        {"name": "caps", "rows": False, "members": members}]}))
    report = geometry.check_centroids(gds, folder / f"{name}.ext", intent, name)
    return int(count[0]), report


def test_drawn_two_to_three_is_clean_and_centred(tmp_path):
    grid = mim.with_ring(mim.arrange([2, 3]))
    count, report = draw_grid("mim_two_three", 2000, grid, tmp_path)
    assert count == 0
    assert report.passed


@pytest.mark.parametrize("ratio", [[1, 20], [12, 4]])
def test_drawn_shield_and_exits_are_clean_and_centred(ratio, tmp_path):
    # [1, 20] draws the route shield, [12, 4] several routes and exits
    grid = mim.with_ring(mim.arrange(ratio))
    count, report = draw_grid(f"mim_{ratio[0]}_{ratio[1]}", 2000, grid, tmp_path)
    assert count == 0
    assert report.passed


def test_drawn_unit_one_column_off_fails(tmp_path):
    case = json.loads((CASES / "mim_off_centre.json").read_text())
    grid = [[None if held is None else held - 1 for held in row] for row in case["grid"]]
    count, report = draw_grid("mim_off_centre", case["unit"], grid, tmp_path)
    assert count == 0
    assert not report.passed
    assert "centroid off (in x)" in geometry.format_report(report)


# ------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------
def test_kit_values_at_tt():
    area, bias = kit_values(LIBRARY)
    # hand values, 2 fF/um2 and 0.15 um
    assert area == pytest.approx(2e-15, rel=1e-9)
    assert bias == pytest.approx(0.15, rel=1e-9)
    assert unit_capacitance(4, area, bias) == pytest.approx(34.4e-15, rel=1e-9)
    assert unit_capacitance(2, area, bias) == pytest.approx(9.2e-15, rel=1e-9)


def test_kit_values_take_the_corner_offset():
    area, bias = kit_values(CASES / "mim_lib_case.spice")
    assert area == pytest.approx(2.1e-15, rel=1e-9)
    assert bias == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("library, message", [
    ("mim_lib_nokit.spice",              "missing file"),
    ("mim_lib_without_tt.spice",         "no .lib tt section"),
    ("mim_lib_missing_parameters.spice", "missing file"),
    ("mim_lib_garbled_parameters.spice", "does not parse"),
    ("mim_lib_model_changed.spice",      "differs from Ca"),
])
def test_kit_values_fail_on_missing_or_garbled_files(library, message):
    with pytest.raises(MeasurementError, match=message):
        kit_values(CASES / library)


# ------------------------------------------------------------------
# Comparison limits
# ------------------------------------------------------------------
@pytest.mark.parametrize("value, passes", [
    (104.99, True), (105.01, False), (95.01, True), (94.99, False)])
def test_relative_error_at_the_hand_limit(value, passes):
    assert (relative_error(100.0, value) <= HAND_LIMIT) == passes


@pytest.mark.parametrize("value, passes", [
    (100.99, True), (101.01, False), (99.01, True), (98.99, False)])
def test_relative_error_at_the_ratio_limit(value, passes):
    assert (relative_error(100.0, value) <= RATIO_LIMIT) == passes


@pytest.mark.parametrize("order", [("C1", "C2"), ("C2", "C1")])
def test_worst_error_in_both_orders(order):
    values = {"C1": 103.0, "C2": 94.0}
    reference = {name: 100.0 for name in order}
    ordered = {name: values[name] for name in order}
    assert worst_error(reference, ordered) == ("C2", pytest.approx(0.06))


@pytest.mark.parametrize("reference, values", [
    ({"C1": 100.0, "C2": 100.0}, {"C1": 100.0}),
    ({}, {}),
    ({"C1": 100.0}, {"C1": 0.0}),
    ({"C1": 100.0}, {"C1": float("nan")}),
])
def test_comparison_fails_without_a_pair_of_values(reference, values):
    with pytest.raises(MeasurementError):
        worst_error(reference, values)


# ------------------------------------------------------------------
# Hand calculation against ngspice
# ------------------------------------------------------------------
@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim_capacitance")
    results = {}
    for cell in MIM_CELLS:
        netlist = folder / f"{cell}.spice"
        netlist.write_text(build.render_netlist(cell))
        results[cell] = simulated_capacitances(netlist, LIBRARY, folder)
    return results


@pytest.mark.parametrize("cell, hand", [
    # 34.4 fF per 4 um unit, 9.2 fF per 2 um unit
    ("mim_1_10",  {"C1": 34.4e-15, "C2": 344e-15}),
    ("mim_1_100", {"C1": 9.2e-15,  "C2": 920e-15}),
])
def test_ngspice_agrees_with_the_hand_calculation(simulated, cell, hand):
    computed = hand_capacitances(cell, *kit_values(LIBRARY))
    assert computed == pytest.approx(hand, rel=1e-9)
    name, error = worst_error(computed, simulated[cell])
    assert error <= HAND_LIMIT, f"{cell} {name}: {error:.2%} from the hand value"


@pytest.mark.parametrize("cell", MIM_CELLS)
def test_ngspice_ratio_is_the_drawn_ratio(simulated, cell):
    ratio = CELLS[cell][2]["ratio"]
    measured = simulated[cell]["C2"] / simulated[cell]["C1"]
    assert relative_error(float(ratio[1] / ratio[0]), measured) <= RATIO_LIMIT


@pytest.mark.parametrize("netlist, message", [
    ("mim_nokit.spice",         "missing file"),
    ("mim_no_capacitor.spice",  "no capacitance on C1"),
    ("mim_unknown_model.spice", "ngspice failed"),
])
def test_measurement_fails_on_missing_or_garbled_netlists(tmp_path, netlist, message):
    with pytest.raises(MeasurementError, match=message):
        simulated_capacitances(CASES / netlist, LIBRARY, tmp_path)


def test_measurement_fails_without_the_model_library(tmp_path):
    netlist = tmp_path / "mim_1_10.spice"
    netlist.write_text(build.render_netlist("mim_1_10"))
    with pytest.raises(MeasurementError, match="missing file"):
        simulated_capacitances(netlist, CASES / "mim_lib_nokit.spice", tmp_path)
    with pytest.raises(MeasurementError, match="ngspice failed"):
        simulated_capacitances(netlist, CASES / "mim_lib_without_tt.spice", tmp_path)
