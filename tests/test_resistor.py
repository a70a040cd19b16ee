# ------------------------------------------------------------------
# test_resistor.py: string order, hand values and drawn squares
# ------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from eldgrain import build
from eldgrain.cells import CELLS
from eldgrain.magic import LayoutError
from eldgrain.primitives import resistor

ROOT          = Path(__file__).resolve().parents[1]
BUILD         = ROOT / "build"
MARKER        = (66, 13)          # poly resistor body in the GDS
STRING_LIMIT  = 0.10              # simulated string against the hand value
TAP_LIMIT_V   = 1e-3              # tap voltage against equal segments
TEMPERATURE   = 27                # the project's tt corner
FIGURE        = re.compile(r"^(\w+(?:\(\w+\))?) = (\S+)\s*$", re.MULTILINE)
RESISTOR_CELLS = [cell for cell, entry in CELLS.items() if entry[0] == "resistor"]


def halves(order: list, segments: int) -> str:
    """Row pattern with A for the first half, B the second, D a dummy."""
    return "".join("D" if number == resistor.DUMMY
                   else "A" if number <= segments // 2 else "B" for number in order)


# ------------------------------------------------------------------
# Order of the bars
# ------------------------------------------------------------------
@pytest.mark.parametrize("segments", range(4, 42, 2))
def test_halves_share_a_centroid(segments):
    order = resistor.row_order(segments)
    assert sorted(number for number in order if number) == list(range(1, segments + 1))
    assert order[0] == order[-1] == resistor.DUMMY
    half = segments // 2
    sites = {"first": [], "second": []}
    for site, number in enumerate(order):
        if number:
            sites["first" if number <= half else "second"].append(site)
    # exact mean sites, so the drawn centres agree to the nm
    first = Fraction(sum(sites["first"]), half)
    second = Fraction(sum(sites["second"]), half)
    assert first == second == Fraction(len(order) - 1, 2)


def test_small_string_is_abba_and_odd_halves_take_a_centre_dummy():
    assert halves(resistor.row_order(4), 4) == "DABBAD"
    assert halves(resistor.row_order(6), 6) == "DABBDAABD"
    order = resistor.row_order(18)
    assert halves(order, 18) == "DABBAABABBDAABBAABBAD"
    assert order.count(resistor.DUMMY) == 3


@pytest.mark.parametrize("segments", [5, 19, 2, 3, 0, -4])
def test_odd_and_short_strings_raise(segments):
    with pytest.raises(LayoutError, match="two halves"):
        resistor.row_order(segments)


def test_taps_just_inside_the_string_are_named():
    names = resistor.node_names(18, [1, 17])
    assert names[:3] == ["A", "T1", "N2"]
    assert names[-2:] == ["T2", "B"]


@pytest.mark.parametrize("taps", [[0, 14], [6, 18], [6, 19], [-1, 6]])
def test_taps_out_of_range_raise(taps):
    with pytest.raises(LayoutError, match="outside segments"):
        resistor.node_names(18, taps)


def test_taps_twice_or_out_of_order_raise():
    with pytest.raises(LayoutError, match="twice"):
        resistor.node_names(18, [6, 6])
    with pytest.raises(LayoutError, match="ascending"):
        resistor.node_names(18, [14, 6])
    with pytest.raises(LayoutError, match="not a list"):
        resistor.node_names(18, [])


def test_halves_are_selected_by_the_nodes_that_only_they_touch():
    _, intent, netlist = resistor.generate("res_xhigh_po_0p35", 350, 5000, 18, [6, 14])
    members = intent["groups"][0]["members"]
    assert members["first"]["terminal"] == ["A", "N1", "N2", "N3", "N4", "N5", "T1", "N7", "N8"]
    assert members["second"]["terminal"] == ["N10", "N11", "N12", "N13", "T2", "N15", "N16", "N17", "B"]
    assert netlist["ports"] == ["A", "B", "T1", "T2", "SUB"]


def test_other_widths_and_devices_raise():
    with pytest.raises(LayoutError, match="width"):
        resistor.generate("res_xhigh_po_0p35", 690, 5000, 4, [1, 3])
    with pytest.raises(LayoutError, match="draws res_xhigh_po_0p35"):
        resistor.generate("nokit_res", 350, 5000, 4, [1, 3])
    with pytest.raises(LayoutError, match="too short"):
        resistor.generate("res_xhigh_po_0p35", 350, 505, 4, [1, 3])


def test_netlist_lists_each_segment_in_string_order():
    text = build.render_netlist("res_rb")
    lines = [line.split() for line in text.splitlines() if line.startswith("XR")]
    assert [line[0] for line in lines] == [f"XR{index}" for index in range(1, 19)]
    assert lines[0][1:4] == ["A", "N1", "SUB"] and lines[-1][1:4] == ["N17", "B", "SUB"]
    assert lines[5][2] == "T1" and lines[13][2] == "T2"
    assert all(line[4:] == [resistor.MODEL, "L=5"] for line in lines)
    assert len(re.findall(r"^XDUMMY\d+ SUB SUB SUB ", text, re.MULTILINE)) == 3


# ------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------
NUMBER = r"(\d+(?:\.\d*)?(?:e-?\d+)?)"
KIT_PATTERNS = {
    # name            file                                  pattern
    "sheet":        ("continuous/parameters_res_nom.spice",
                     rf"sw_sky130_fd_pr__res_xhigh_po_rs = \{{{NUMBER}\+corner_factor"),
    "length_loss":  ("continuous/models_resistors.spice", rf"leff = \{{l-{NUMBER}\}}"),
    "width_loss":   ("continuous/models_resistors.spice", rf"weff = \{{w-{NUMBER}\+2\*sw_polycd\}}"),
    "narrow":       ("continuous/models_resistors.spice",
                     rf"rbody0 = \{{sw_sky130_fd_pr__res_xhigh_po_rs\*leff/"
                     rf"\(weff-{NUMBER}\*max\({NUMBER}-w,0\)\)\}}"),
    "head":         ("continuous/models_resistors.spice",
                     rf"rhead0 = \{{{NUMBER}/\(weff-{NUMBER}\*max\({NUMBER}-w,0\)\+{NUMBER}\)\}}"),
}


def combined() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "combined"


def xhigh_section(text: str) -> str:
    match = re.search(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?^\.ends",
                      text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise ValueError("no sky130_fd_pr__res_xhigh_po subcircuit in the model file")
    return match.group(0)


def model_values(kit: Path) -> dict:
    """Sheet, width, length and head values of res_xhigh_po at tt."""
    values = {}
    for name, (file, pattern) in KIT_PATTERNS.items():
        path = kit / file
        if not path.is_file():
            raise FileNotFoundError(f"no model file at {path}")
        text = path.read_text()
        if file.endswith("models_resistors.spice"):
            text = xhigh_section(text)
        matches = re.findall(re.sub(r" = ", r"\\s*=\\s*", pattern), text)
        if len(matches) != 1:
            raise ValueError(f"{path}: {len(matches)} lines give the {name} value")
        found = matches[0] if isinstance(matches[0], tuple) else (matches[0],)
        values[name] = tuple(float(number) for number in found)
    # the narrow-width term is one formula in the body and the head
    if values["narrow"] != values["head"][1:3]:
        raise ValueError("body and head give different narrow-width terms")
    return values


def hand_segment(values: dict, length_um: float, width_um: float) -> dict:
    """One segment from sheet resistance, effective squares and two heads."""
    sheet = values["sheet"][0]
    narrow, limit = values["narrow"]
    width = width_um - values["width_loss"][0] - narrow * max(limit - width_um, 0)
    squares = (length_um - values["length_loss"][0]) / width
    head_value, _, _, head_offset = values["head"]
    head = head_value / (width + head_offset)
    return {"squares": squares, "body": sheet * squares, "head": head,
            "segment": sheet * squares + 2 * head,
            "drawn": sheet * length_um / width_um + 2 * head}


def test_hand_values_of_one_segment():
    values = model_values(combined())
    segment = hand_segment(values, 5.0, 0.35)
    # by hand at tt, 2000 ohm/sq over 4.941 by 0.2712 um and two heads of 112 ohm
    assert values["sheet"] == (2000.0,)
    assert segment["body"] == pytest.approx(36443, rel=1e-3)
    assert segment["head"] == pytest.approx(111.95, rel=1e-3)
    assert segment["segment"] == pytest.approx(36667, rel=1e-3)
    # drawn squares alone, 14.29 of them, read 21 % low
    assert segment["drawn"] == pytest.approx(28795, rel=1e-3)


def test_missing_or_garbled_model_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_values(tmp_path)
    for file in {file for file, _ in KIT_PATTERNS.values()}:
        (tmp_path / file).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(combined() / file, tmp_path / file)
    assert model_values(tmp_path)["sheet"] == (2000.0,)
    path = tmp_path / "continuous" / "parameters_res_nom.spice"
    path.write_text(re.sub(r"^.*sw_sky130_fd_pr__res_xhigh_po_rs.*$", "", path.read_text(),
                           flags=re.MULTILINE))
    with pytest.raises(ValueError, match="sheet"):
        model_values(tmp_path)


# ------------------------------------------------------------------
# Operating point of the rendered netlist
# ------------------------------------------------------------------
def operating_point(netlist: str, cell: str, ports: list, library: Path,
                    folder: Path) -> dict:
    """Node voltages and string resistance with 1 V from A to B."""
    if not re.search(rf"^X\S+ .*\b{resistor.MODEL}\b", netlist, re.MULTILINE):
        raise RuntimeError(f"netlist of {cell} has no {resistor.MODEL}")
    if not library.is_file():
        raise RuntimeError(f"no model library at {library}")
    shutil.copy(library.parent / "spinit", folder / ".spiceinit")
    (folder / f"{cell}.spice").write_text(netlist)
    taps = [port for port in ports if port.startswith("T")]
    deck = [
        f"{cell} operating point",
        f".lib {library} tt",
        f".option temp = {TEMPERATURE}",
        f".include {cell}.spice",
        f"X1 {' '.join(ports)} {cell}",
        "VA A 0 1",
        "VB B 0 0",
        "VSUB SUB 0 0",
        ".control",
        "op",
        *[f"print v({tap})" for tap in taps],
        "let r_string = -1/i(va)",
        "print r_string",
        ".endc",
        ".end",
    ]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=300,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise RuntimeError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.MULTILINE | re.IGNORECASE):
        raise RuntimeError(f"ngspice failed:\n{output[-2000:]}")
    printed = {name.lower(): value for name, value in FIGURE.findall(output)}
    wanted = [f"v({tap.lower()})" for tap in taps] + ["r_string"]
    missing = [name for name in wanted if name not in printed]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)}:\n{output[-2000:]}")
    values = {name: float(printed[name]) for name in wanted}
    if not all(math.isfinite(value) for value in values.values()) or values["r_string"] <= 0:
        raise RuntimeError(f"ngspice gave no finite string resistance: {values}")
    return values


def compare_string(cell: str, simulated: dict) -> list:
    """Problems of a simulated string against the hand values."""
    parameters = CELLS[cell][2]
    segments, taps = parameters["segments"], parameters["taps"]
    segment = hand_segment(model_values(combined()),
                           parameters["segment"] / 1000, parameters["width"] / 1000)
    hand = segments * segment["segment"]
    problems = []
    error = simulated["r_string"] / hand - 1
    if abs(error) > STRING_LIMIT:
        problems.append(f"string {simulated['r_string']:.4g} ohm is {error:+.1%} from {hand:.4g} ohm")
    for index, tap in enumerate(taps, 1):
        expected = 1 - tap / segments
        voltage = simulated[f"v(t{index})"]
        if abs(voltage - expected) > TAP_LIMIT_V:
            problems.append(f"T{index} at {voltage:.6f} V, equal segments give {expected:.6f} V")
    return problems


def kit_library() -> Path:
    return combined() / "sky130.lib.spice"


@pytest.mark.parametrize("cell", RESISTOR_CELLS)
def test_simulated_string_agrees_with_the_hand_values(tmp_path, cell):
    _, _, _, _, _, netlist = build.generate(cell)
    simulated = operating_point(build.render_netlist(cell), cell, netlist["ports"],
                                kit_library(), tmp_path)
    assert compare_string(cell, simulated) == []
    # res_rb by hand, 18 x 36.67 kohm = 660.0 kohm
    if cell == "res_rb":
        assert simulated["r_string"] == pytest.approx(660.0e3, rel=0.01)


def test_comparison_fails_past_each_limit():
    # res_rb by hand gives 660.0 kohm, T1 at 0.666667 V and T2 at 0.222222 V
    hand = 18 * hand_segment(model_values(combined()), 5.0, 0.35)["segment"]
    good = {"r_string": hand, "v(t1)": 1 - 6 / 18, "v(t2)": 1 - 14 / 18}
    assert compare_string("res_rb", good) == []
    for factor in (1.101, 0.899, 2.0, 0.5):
        assert compare_string("res_rb", {**good, "r_string": hand * factor})
    for tap in ("v(t1)", "v(t2)"):
        for shift in (1.1e-3, -1.1e-3):
            assert compare_string("res_rb", {**good, tap: good[tap] + shift})


def test_netlist_without_a_resistor_fails(tmp_path):
    _, _, _, _, _, netlist = build.generate("res_small")
    text = "\n".join(line for line in build.render_netlist("res_small").splitlines()
                     if not line.startswith("X")) + "\n"
    with pytest.raises(RuntimeError, match="has no"):
        operating_point(text, "res_small", netlist["ports"], kit_library(), tmp_path)


def test_string_without_its_segments_fails_in_ngspice(tmp_path):
    # Dummies alone pass the netlist test, and ngspice then finds no tap
    # and no current.
    _, _, _, _, _, netlist = build.generate("res_small")
    text = "\n".join(line for line in build.render_netlist("res_small").splitlines()
                     if not line.startswith("XR")) + "\n"
    with pytest.raises(RuntimeError, match="ngspice failed") as failure:
        operating_point(text, "res_small", netlist["ports"], kit_library(), tmp_path)
    assert "vector t1 is not available" in str(failure.value)


def test_missing_or_empty_model_library_fails(tmp_path):
    _, _, _, _, _, netlist = build.generate("res_small")
    text = build.render_netlist("res_small")
    with pytest.raises(RuntimeError, match="no model library"):
        operating_point(text, "res_small", netlist["ports"], tmp_path / "sky130.lib.spice", tmp_path)
    empty = tmp_path / "kit" / "sky130.lib.spice"
    empty.parent.mkdir()
    empty.write_text(".lib tt\n.endl tt\n")
    shutil.copy(combined() / "spinit", empty.parent / "spinit")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        operating_point(text, "res_small", netlist["ports"], empty, tmp_path)


# ------------------------------------------------------------------
# Squares drawn in the GDS
# ------------------------------------------------------------------
def drawn_bars(gds: Path, cell: str) -> list:
    """Width and length in nm of each resistor marker, bars standing."""
    if not gds.is_file():
        raise FileNotFoundError(f"no GDS at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds} holds no cell {cell}")
    index = layout.find_layer(*MARKER)
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    if region.is_empty():
        raise ValueError(f"{gds} has no {MARKER[0]}/{MARKER[1]} shape")
    nm = round(layout.dbu * 1000)
    bars = []
    for polygon in region.merged().each():
        if not polygon.is_box():
            raise ValueError(f"{gds}: marker {polygon} is not a rectangle")
        box = polygon.bbox()
        bars.append((box.width() * nm, box.height() * nm))
    return bars


def squares_problems(bars: list, width: int, segment: int, count: int) -> list:
    problems = []
    if len(bars) != count:
        problems.append(f"{len(bars)} bars drawn, {count} listed")
    for drawn_width, length in bars:
        if (drawn_width, length) != (width, segment):
            problems.append(f"bar of {length / drawn_width:.4f} squares "
                            f"({drawn_width} x {length} nm), the parameters give "
                            f"{segment / width:.4f} ({width} x {segment} nm)")
    return problems


@pytest.mark.parametrize("cell", RESISTOR_CELLS)
def test_built_gds_draws_the_squares_of_the_parameters(cell):
    parameters = CELLS[cell][2]
    _, _, _, _, _, netlist = build.generate(cell)
    bars = drawn_bars(BUILD / "gds" / f"{cell}.gds", cell)
    count = parameters["segments"] + netlist["dummies"]
    assert squares_problems(bars, parameters["width"], parameters["segment"], count) == []
    # 5 um over 0.35 um by hand, 14.29 squares a bar
    squares = sum(Fraction(length, width) for width, length in bars)
    assert float(squares / count) == pytest.approx(14.2857, rel=1e-4)


def write_markers(path: Path, boxes: list):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bars")
    for box in boxes:
        top.shapes(layout.layer(*MARKER)).insert(db.Box(*box))
    layout.write(str(path))


def test_squares_fail_one_grid_step_off_and_on_a_missing_bar(tmp_path):
    gds = tmp_path / "bars.gds"
    write_markers(gds, [(0, 0, 350, 5000), (830, 0, 1180, 5005)])
    bars = drawn_bars(gds, "bars")
    assert squares_problems(bars, 350, 5000, 2) == [
        "bar of 14.3000 squares (350 x 5005 nm), the parameters give 14.2857 (350 x 5000 nm)"]
    assert squares_problems(bars[:1], 350, 5000, 2) == ["1 bars drawn, 2 listed"]


def test_missing_gds_or_marker_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        drawn_bars(tmp_path / "none.gds", "bars")
    layout = db.Layout()
    top = layout.create_cell("bars")
    top.shapes(layout.layer(66, 20)).insert(db.Box(0, 0, 350, 5000))
    layout.write(str(tmp_path / "poly.gds"))
    with pytest.raises(ValueError, match="no 66/13"):
        drawn_bars(tmp_path / "poly.gds", "bars")
