# ------------------------------------------------------------------
# test_pnp.py: PNP array netlist, layout and area ratio
# ------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from eldgrain import build, geometry, magic
from eldgrain.magic import LayoutError
from eldgrain.primitives import pnp

CELL  = "pnp_3x3"
MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

# ------------------------------------------------------------------
# Hand values
# ------------------------------------------------------------------
EMITTER_UM       = 3.40
HAND_RATIO       = 8 * EMITTER_UM * EMITTER_UM / (EMITTER_UM * EMITTER_UM)
RATIO_TOLERANCE  = 0.01
BOLTZMANN        = 1.380649e-23      # J/K
CHARGE           = 1.602176634e-19   # C
KELVIN           = 273.15 + 27
HAND_DELTA_VBE   = BOLTZMANN * KELVIN / CHARGE * math.log(8)   # 53.8 mV
DELTA_TOLERANCE  = 0.10
EMITTER_CURRENT  = "1u"

NWELL    = (64, 20)
DIFF     = (65, 20)
PSDM     = (94, 20)
FIGURE   = re.compile(r"^(vbe_e[12]) = (\S+)\s*$", re.MULTILINE)
INTEGER  = re.compile(r"-?\d+")


class ReadError(Exception):
    pass


# ------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------
@dataclass
class Pnp:
    line:       int
    x_nm:       Fraction          # extraction point
    y_nm:       Fraction
    base:       str
    emitter:    str
    collector:  str
    area_um2:   Fraction          # emitter area, Magic's a1


def parse_pnp(tokens: list, unit_nm: Fraction, number: int) -> Pnp:
    """Base, emitter and collector of one msubckt line."""
    fields = [text for text, _ in tokens[1:]]
    if len(fields) < 6 or not all(INTEGER.fullmatch(text) for text in fields[2:6]):
        raise ValueError("no device coordinates")
    rest = tokens[7:]
    while rest and not rest[0][1] and "=" in rest[0][0]:
        rest = rest[1:]
    # the substrate field stands alone before the terminal triples
    rest = rest[1:]
    if len(rest) != 9:
        raise ValueError(f"{len(rest)} terminal fields, expected base, emitter and collector")
    base, emitter, collector = (rest[index][0] for index in (0, 3, 6))
    attributes = rest[5][0].split(",")
    if len(attributes) != 2 or not all(INTEGER.fullmatch(value) for value in attributes):
        raise ValueError(f"emitter area and perimeter do not parse: {rest[5][0]}")
    area_um2 = int(attributes[0]) * unit_nm * unit_nm / 1000000
    x = (int(fields[2]) + Fraction(1, 2)) * unit_nm
    y = (int(fields[3]) + Fraction(1, 2)) * unit_nm
    return Pnp(number, x, y, base, emitter, collector, area_um2)


def read_pnps(path: Path) -> list:
    """Every pnp_05v5 device of a Magic .ext, or an error."""
    if not path.is_file():
        raise ReadError(f"no .ext file at {path}")
    unit_nm, pnps = None, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if words[:1] == ["scale"]:
            try:
                unit_nm = Fraction(words[3]) / 100000
            except (IndexError, ValueError):
                raise ReadError(f"{path}:{number}: scale line does not parse") from None
        elif words[:1] == ["device"] and "pnp_05v5" in line:
            if unit_nm is None:
                raise ReadError(f"{path}:{number}: device before any scale line")
            try:
                pnps.append(parse_pnp(geometry.tokenize(line), unit_nm, number))
            except ValueError as error:
                raise ReadError(f"{path}:{number}: {error}") from None
    if not pnps:
        raise ReadError(f"{path} has no pnp_05v5 device")
    return pnps


def ext_emitter_areas(pnps: list) -> dict:
    """Emitter area per emitter net, um2, from Magic's terminal areas."""
    areas = {}
    for device in pnps:
        areas[device.emitter] = areas.get(device.emitter, 0) + device.area_um2
    return areas


def gds_emitter_areas(path: Path, cell: str, pnps: list) -> dict:
    """Emitter area per emitter net, um2, from the drawn shapes."""
    if not path.is_file():
        raise ReadError(f"no GDS file at {path}")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        raise ReadError(f"cell {cell} is absent from {path}")

    def region(pair):
        index = layout.find_layer(*pair)
        if index is None:
            raise ReadError(f"{path} has no layer {pair[0]}/{pair[1]}")
        return db.Region(top.begin_shapes_rec(index)).merged()

    wells = region(NWELL)
    emitters = region(DIFF) & region(PSDM)
    dbu_nm = Fraction(str(layout.dbu)) * 1000
    areas, used = {}, set()
    for device in pnps:
        point = db.DPoint(float(device.x_nm / dbu_nm), float(device.y_nm / dbu_nm))
        bases = [well for well in wells.each() if well.to_dtype(1.0).inside(point)]
        if len(bases) != 1:
            raise ReadError(f"device at line {device.line} lies in {len(bases)} n-wells")
        inside = list((emitters & db.Region(bases[0])).merged().each())
        if len(inside) != 1:
            raise ReadError(f"base of line {device.line} holds {len(inside)} emitters")
        key = str(inside[0])
        if key in used:
            raise ReadError(f"emitter of line {device.line} is named twice")
        used.add(key)
        area = Fraction(inside[0].area()) * dbu_nm * dbu_nm / 1000000
        areas[device.emitter] = areas.get(device.emitter, 0) + area
    return areas


def area_ratio(areas: dict) -> float:
    for net in ("E1", "E2"):
        if not areas.get(net):
            raise ReadError(f"no emitter area on {net}")
    return float(areas["E2"] / areas["E1"])


def agrees(measured: float, hand: float, tolerance: float) -> bool:
    return abs(measured / hand - 1) <= tolerance


# ------------------------------------------------------------------
# Builds and simulations in a scratch folder
# ------------------------------------------------------------------
def draw(folder: Path, cell: str = CELL) -> Path:
    """Draw and extract the cell as the Makefile does."""
    for name in ("mag", "gds", "ext", "log"):
        (folder / name).mkdir(parents=True, exist_ok=True)
    build.write_layout_script(cell, folder)
    magic.run(folder / "tcl" / f"{cell}.tcl", folder / "log" / "draw.log", cwd=folder)
    build.extract_cell(cell, folder)
    return folder


def kit() -> Path:
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"


def delta_vbe(netlist: str, folder: Path) -> float:
    """VBE1 - VBE2 at tt, 27 C, equal emitter currents, B and C at 0 V."""
    shutil.copy(kit() / "spinit", folder / ".spiceinit")
    (folder / f"{CELL}.spice").write_text(netlist)
    deck = "\n".join([
        "* pnp_3x3 delta VBE",
        f".lib {kit() / 'sky130.lib.spice'} tt",
        ".option temp = 27",
        f".include {CELL}.spice",
        f"X1 e1 e2 0 0 {CELL}",
        f"I1 0 e1 {EMITTER_CURRENT}",
        f"I2 0 e2 {EMITTER_CURRENT}",
        ".control",
        "op",
        'echo "vbe_e1 = $&v(e1)"',
        'echo "vbe_e2 = $&v(e2)"',
        ".endc",
        ".end",
    ]) + "\n"
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300, stdin=subprocess.DEVNULL)
    return read_delta(result.stdout + result.stderr, result.returncode)


def read_delta(output: str, returncode: int = 0) -> float:
    if returncode != 0 or re.search(r"^Error", output, re.MULTILINE):
        raise ReadError(f"ngspice failed:\n{output[-2000:]}")
    values = dict(FIGURE.findall(output))
    if set(values) != {"vbe_e1", "vbe_e2"}:
        raise ReadError(f"ngspice printed {sorted(values)}, not both VBE")
    try:
        return float(values["vbe_e1"]) - float(values["vbe_e2"])
    except ValueError:
        raise ReadError(f"VBE values do not parse: {values}") from None


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = draw(tmp_path_factory.mktemp("pnp"))
    pnps = read_pnps(folder / "ext" / f"{CELL}.ext")
    return folder, pnps


# ------------------------------------------------------------------
# Netlist and generator
# ------------------------------------------------------------------
def test_netlist_has_nine_devices_in_the_kit_order():
    text = build.render_netlist(CELL)
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert f".subckt {CELL} E1 E2 B C\n" in text
    assert [line[3] for line in lines] == ["E1"] + ["E2"] * 8
    # the kit's subcircuit pins are collector, base, emitter
    assert all(line[1:3] == ["C", "B"] and line[4:] == [MODEL] for line in lines)
    assert len(lines) == 9 and not any("m=" in " ".join(line).lower() for line in lines)


def test_generator_refuses_parameters_and_other_devices():
    with pytest.raises(LayoutError, match="no parameters"):
        pnp.generate("pnp_05v5_W3p40L3p40", rows=2)
    with pytest.raises(LayoutError, match="unknown PNP"):
        pnp.generate("pnp_05v5_W0p68L0p68")


def test_centre_unit_alone_is_e1():
    nets = [pnp.emitter_net(column, row) for row in range(3) for column in range(3)]
    assert nets.count("E1") == 1 and nets[4] == "E1"


# ------------------------------------------------------------------
# The drawn array
# ------------------------------------------------------------------
def test_extraction_finds_nine_pnps_on_the_ports(drawn):
    _, pnps = drawn
    assert len(pnps) == 9
    assert {(device.base, device.collector) for device in pnps} == {("B", "C")}
    assert sorted(device.emitter for device in pnps) == ["E1"] + ["E2"] * 8
    for device in pnps:
        assert device.area_um2 == pytest.approx(EMITTER_UM * EMITTER_UM, abs=1e-6)


def test_emitter_ratio_from_the_gds_is_eight(drawn):
    folder, pnps = drawn
    areas = gds_emitter_areas(folder / "gds" / f"{CELL}.gds", CELL, pnps)
    # hand value: 8 x 3.40 x 3.40 over 3.40 x 3.40
    assert float(areas["E1"]) == pytest.approx(11.56, abs=1e-6)
    assert agrees(area_ratio(areas), HAND_RATIO, RATIO_TOLERANCE)


def test_emitter_ratio_from_the_extraction_is_eight(drawn):
    _, pnps = drawn
    areas = ext_emitter_areas(pnps)
    assert float(areas["E2"]) == pytest.approx(92.48, abs=1e-6)
    assert agrees(area_ratio(areas), HAND_RATIO, RATIO_TOLERANCE)


def test_centroid_check_passes_on_the_drawn_array(drawn):
    folder, _ = drawn
    report = geometry.check_centroids(folder / "gds" / f"{CELL}.gds",
                                      folder / "ext" / f"{CELL}.ext",
                                      folder / "intent" / f"{CELL}.json", CELL)
    assert report.passed
    # hand value: the centre base spans 6.6 to 11.8 um, so 9.2 um
    assert report.results[0].centroids["E1"] == pytest.approx((9.2, 9.2))


def test_centroid_check_fails_with_e1_in_a_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(pnp, "emitter_net",
                        lambda column, row: "E1" if (column, row) == (0, 0) else "E2")
    folder = draw(tmp_path)
    report = geometry.check_centroids(folder / "gds" / f"{CELL}.gds",
                                      folder / "ext" / f"{CELL}.ext",
                                      folder / "intent" / f"{CELL}.json", CELL)
    assert not report.passed
    assert "centroid off (in x and y)" in geometry.format_report(report)


# ------------------------------------------------------------------
# Second simulation: delta VBE of the rendered netlist
# ------------------------------------------------------------------
def test_delta_vbe_is_thermal_voltage_times_log_eight(tmp_path):
    measured = delta_vbe(build.render_netlist(CELL), tmp_path)
    assert agrees(measured, HAND_DELTA_VBE, DELTA_TOLERANCE)


def test_delta_vbe_catches_half_the_e2_units(tmp_path):
    # four E2 units give (kT/q) ln 4, two thirds of the hand value
    text = build.render_netlist(CELL)
    kept = [line for line in text.splitlines()
            if not re.match(r"XQ[6-9] ", line)]
    measured = delta_vbe("\n".join(kept) + "\n", tmp_path)
    assert not agrees(measured, HAND_DELTA_VBE, DELTA_TOLERANCE)
    assert measured == pytest.approx(HAND_DELTA_VBE * math.log(4) / math.log(8), rel=0.05)


# ------------------------------------------------------------------
# Limits of the comparisons
# ------------------------------------------------------------------
@pytest.mark.parametrize("factor, inside", [(1.0099, True), (0.9901, True),
                                            (1.0101, False), (0.9899, False)])
def test_ratio_limit(factor, inside):
    assert agrees(HAND_RATIO * factor, HAND_RATIO, RATIO_TOLERANCE) is inside


@pytest.mark.parametrize("factor, inside", [(1.099, True), (0.901, True),
                                            (1.101, False), (0.899, False)])
def test_delta_vbe_limit(factor, inside):
    assert agrees(HAND_DELTA_VBE * factor, HAND_DELTA_VBE, DELTA_TOLERANCE) is inside


def test_hand_delta_vbe_is_53_8_mv():
    assert HAND_DELTA_VBE == pytest.approx(0.05378, abs=1e-5)


# ------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------
def test_missing_ext_fails(tmp_path):
    with pytest.raises(ReadError, match="no .ext file"):
        read_pnps(tmp_path / f"{CELL}.ext")


# Short extraction texts written here, in Magic's form
EXT_HEAD = "timestamp 0\nversion 8.3\ntech sky130A\nstyle ngspice()\n"
EXT_SCALE = "scale 1000 1 500000\n"
PNP_LINE = ('device msubckt sky130_fd_pr__pnp_05v5_W3p40L3p40 {x} 0 {end} 1 "None" "B" 0 0 '
            '"{emitter}" 0 {area} "C" 0 0\n')


def written(tmp_path, text):
    path = tmp_path / f"{CELL}.ext"
    path.write_text(text)
    return path


def test_ext_without_pnp_fails(tmp_path):
    nfet = ('device msubckt sky130_fd_pr__nfet_01v8 1700 0 1701 1 l=100 w=400 "C" "B" 200 0 '
            '"E1" 400 20000,500 "E2" 400 20000,500\n')
    with pytest.raises(ReadError, match="no pnp_05v5 device"):
        read_pnps(written(tmp_path, EXT_HEAD + EXT_SCALE + nfet))


def test_ext_with_a_garbled_area_fails(tmp_path):
    lines = (PNP_LINE.format(x=0, end=1, emitter="E1", area="462400,2720")
             + PNP_LINE.format(x=1320, end=1321, emitter="E2", area="11.56um2"))
    with pytest.raises(ReadError, match="do not parse"):
        read_pnps(written(tmp_path, EXT_HEAD + EXT_SCALE + lines))


def test_ext_without_scale_fails(tmp_path):
    lines = (PNP_LINE.format(x=0, end=1, emitter="E1", area="462400,2720")
             + PNP_LINE.format(x=1320, end=1321, emitter="E2", area="462400,2720"))
    with pytest.raises(ReadError, match="before any scale"):
        read_pnps(written(tmp_path, EXT_HEAD + lines))


def test_missing_gds_fails(tmp_path, drawn):
    _, pnps = drawn
    with pytest.raises(ReadError, match="no GDS file"):
        gds_emitter_areas(tmp_path / f"{CELL}.gds", CELL, pnps)


def test_base_with_two_emitters_fails(tmp_path, drawn):
    _, pnps = drawn
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    top.shapes(layout.layer(*NWELL)).insert(db.Box(-1000, -1000, 30000, 30000))
    top.shapes(layout.layer(*DIFF)).insert(db.Box(0, 0, 3400, 3400))
    top.shapes(layout.layer(*DIFF)).insert(db.Box(5000, 0, 8400, 3400))
    top.shapes(layout.layer(*PSDM)).insert(db.Box(-500, -500, 9000, 4000))
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(ReadError, match="holds 2 emitters"):
        gds_emitter_areas(tmp_path / "two.gds", CELL, pnps)


def test_ratio_without_e1_fails():
    with pytest.raises(ReadError, match="no emitter area on E1"):
        area_ratio({"E2": Fraction(9248, 100)})


def test_simulation_output_without_both_vbe_fails():
    with pytest.raises(ReadError, match="not both VBE"):
        read_delta("vbe_e1 = 0.679572\n")
    with pytest.raises(ReadError, match="ngspice failed"):
        read_delta("Error: unknown subckt\n")
    with pytest.raises(ReadError, match="do not parse"):
        read_delta("vbe_e1 = 0.68\nvbe_e2 = nan(x)\n")
