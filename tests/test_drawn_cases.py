# ------------------------------------------------------------------
# test_drawn_cases.py: centroid check on layouts drawn by Magic
# ------------------------------------------------------------------
import hashlib
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from eldgrain import build, geometry, magic
from eldgrain.primitives import diff_pair
from eldgrain.primitives.rows import Array
from test_passive_positions import digest_file, record_digest

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).resolve().parents[1]


def draw_case(name: str, folder: Path):
    """Draw, extract and check one pair case from tests/cases."""
    case = json.loads((CASES / f"{name}.json").read_text())
    rows = [diff_pair.build_row(units, case["per_unit"]) for units in case["rows"]]
    array = Array(device=case["device"], width=case["width"],
                  length=case["length"], rows=rows, bulk="B",
                  ports=diff_pair.PORTS)
    script = magic.Script(name)
    array.draw(script)
    mag, gds = folder / f"{name}.mag", folder / f"{name}.gds"
    draw = folder / "draw.tcl"
    draw.write_text(script.finish(mag, gds))
    magic.run(draw, folder / "draw.log", cwd=folder)
    magic.extract(name, gds, folder, folder / "extract.log")
    intent = folder / f"{name}.json"
    intent.write_text(json.dumps({"cell": name, "groups": [diff_pair.INTENT]}))
    return geometry.check_centroids(gds, folder / f"{name}.ext", intent, name)


def test_aabb_over_bbaa_fails_each_row_and_keeps_the_array(tmp_path):
    report = draw_case("pair_aabb_rows", tmp_path)
    rows = [result for result in report.results if result.row is not None]
    whole = [result for result in report.results if result.row is None]
    assert len(rows) == 2
    assert not any(result.passed for result in rows)
    assert len(whole) == 1 and whole[0].passed
    assert not report.passed
    assert "centroid off" in geometry.format_report(report)


def test_abba_over_baab_passes(tmp_path):
    report = draw_case("pair_abba_rows", tmp_path)
    assert len(report.results) == 3
    assert report.passed


# ------------------------------------------------------------------
# Untied ring beside a tied one, drawn by Magic (review R5)
# ------------------------------------------------------------------
def test_drawn_untied_ring_fails_where_extraction_sees_one_substrate(tmp_path):
    from eldgrain.primitives import mirror, rings
    from eldgrain.primitives.rows import Row

    name = "ring_untied_drawn"
    script = magic.Script(name)
    tied, intent, _ = rings.generate("nfet_01v8", "ptap", "mirror", "VSS", bulk="VSS",
                                     width=1000, length=500, ratio=[2, 3], units=1, rows=1)
    tied.draw(script)

    # a second group 40 um to the right, its own bulk W, its ring unstrapped
    script.origin, script.extent = (40000, 0), None
    row = Row(gates=["W", "H", "K", "K", "H", "W"],
              regions=["T", "T", "E", "T", "F", "T", "T"])
    Array("nfet_01v8", 1000, 500, [row], "W", ["H", "K", "T", "E", "F", "W"]).draw(script)
    rings.draw_tap_ring(script, rings.grow(tuple(script.extent), rings.GAP), "psd", "psc")

    mag, gds = tmp_path / f"{name}.mag", tmp_path / f"{name}.gds"
    (tmp_path / "draw.tcl").write_text(script.finish(mag, gds))
    magic.run(tmp_path / "draw.tcl", tmp_path / "draw.log", cwd=tmp_path)
    magic.extract(name, gds, tmp_path, tmp_path / "extract.log")

    # extraction knows one substrate node only, so it cannot tell the rings apart
    ext = (tmp_path / f"{name}.ext").read_text()
    assert len([line for line in ext.splitlines() if line.startswith("substrate ")]) == 1

    intent["cell"] = name
    intent["groups"].append({"name": "second", "rows": True,
                             "members": {"H": {"gate": "H"}, "K": {"gate": "K"}}})
    intent["rings"] = [{**intent["rings"][0], "guards": ["mirror"]},
                       {"name": "second", "layer": "ptap", "net": "VSS",
                        "guards": ["second"]}]
    (tmp_path / f"{name}.json").write_text(json.dumps(intent))
    report = geometry.check_cell(gds, tmp_path / f"{name}.ext",
                                 tmp_path / f"{name}.json", name)
    verdicts = {ring.name: ring for ring in report.ring_results}
    assert verdicts["guard"].passed
    assert not verdicts["second"].passed
    assert verdicts["second"].problems == ["ring untied"]


# ------------------------------------------------------------------
# Cases of the review of release 0.1, drawn by Magic
# ------------------------------------------------------------------
def draw_cell(cell: str, folder: Path, case: str = None) -> tuple:
    """Draw a library cell, apply a case's Magic lines, extract it."""
    build.write_layout_script(cell, folder)
    for part in ("mag", "gds", "ext"):
        (folder / part).mkdir(exist_ok=True)
    magic.run(folder / "tcl" / f"{cell}.tcl", folder / "draw.log", cwd=folder)
    mag, gds = folder / "mag" / f"{cell}.mag", folder / "gds" / f"{cell}.gds"
    if case:
        # Magic names the GDS cell after the path that it loaded
        lines = ["drc off", f"cd {magic.braced(mag.parent.resolve())}", f"load {cell}",
                 (CASES / case).read_text(), f"save {cell}",
                 f"gds write {magic.braced(gds.resolve())}", "quit -noprompt"]
        (folder / "case.tcl").write_text("\n".join(lines) + "\n")
        magic.run(folder / "case.tcl", folder / "case.log", cwd=folder)
    build.extract_cell(cell, folder)
    return gds, folder / "ext" / f"{cell}.ext", folder / "intent" / f"{cell}.json"


def test_label_on_two_unconnected_pieces_fails_the_group(tmp_path):
    gds, ext, intent = draw_cell("mirror_p_small", tmp_path, "mirror_p_small_split_gate.tcl")
    # the mutation took: two nodes carry the name G
    assert [line.split()[1] for line in ext.read_text().splitlines()
            if line.startswith("node ")].count('"G"') == 2
    report = geometry.check_cell(gds, ext, intent, "mirror_p_small")
    assert not report.passed
    assert report.results[0].problems == ["label G on 2 unconnected nets"]
    text = geometry.format_report(report)
    assert "centroid off (label G on 2 unconnected nets)" in text
    assert "centroid: FAIL (1 of 1 groups)" in text


def test_ring_cell_with_no_ring_in_its_intent_fails(tmp_path):
    gds, ext, intent = draw_cell("ring_ptap_pair_n", tmp_path)
    assert geometry.check_cell(gds, ext, intent, "ring_ptap_pair_n").passed
    data = json.loads(intent.read_text())
    data["rings"] = []
    intent.write_text(json.dumps(data))
    report = geometry.check_cell(gds, ext, intent, "ring_ptap_pair_n")
    assert report.centroids_passed
    assert not report.passed
    assert [ring.layer for ring in report.unlisted] == ["ptap"]
    text = geometry.format_report(report)
    assert "not in intent" in text
    assert text.endswith("ring: FAIL (1 of 1 rings)\n")


def test_dnwell_cell_missing_one_of_its_two_rings_fails(tmp_path):
    gds, ext, intent = draw_cell("ring_dnwell_pair_n", tmp_path)
    data = json.loads(intent.read_text())
    data["rings"] = [ring for ring in data["rings"] if ring["layer"] != "nwell"]
    intent.write_text(json.dumps(data))
    report = geometry.check_cell(gds, ext, intent, "ring_dnwell_pair_n")
    assert not report.passed
    assert [ring.layer for ring in report.unlisted] == ["nwell"]
    assert geometry.format_report(report).endswith("ring: FAIL (1 of 2 rings)\n")


# ------------------------------------------------------------------
# Rings round passive cells, drawn by Magic (issue 15)
# ------------------------------------------------------------------
def ring_verdicts(report) -> dict:
    return {ring.name: ring.problems for ring in report.ring_results}


def test_res_rb_ring_is_found_without_its_intent_entry(tmp_path):
    gds, ext, intent = draw_cell("res_rb", tmp_path)
    report = geometry.check_cell(gds, ext, intent, "res_rb")
    assert report.passed
    assert ring_verdicts(report) == {"guard": []}
    data = json.loads(intent.read_text())
    del data["rings"]
    intent.write_text(json.dumps(data))
    report = geometry.check_cell(gds, ext, intent, "res_rb")
    assert [ring.layer for ring in report.unlisted] == ["ptap"]
    assert geometry.format_report(report).endswith("ring: FAIL (1 of 1 rings)\n")


def test_cut_res_rb_ring_fails_open(tmp_path):
    gds, ext, intent = draw_cell("res_rb", tmp_path, "res_rb_ring_cut.tcl")
    # the cut took: the ring's p-tap holds no hole
    layout, top = geometry.open_layout(gds, "res_rb")
    assert [polygon.holes() for polygon in geometry.ring_shapes(layout, top, "ptap").each()] == [0]
    report = geometry.check_cell(gds, ext, intent, "res_rb")
    assert report.centroids_passed
    assert ring_verdicts(report) == {"guard": ["ring open"]}
    text = geometry.format_report(report)
    assert "guard   ring ptap   SUB  open    tied    FAIL ring open" in text
    assert text.endswith("ring: FAIL (1 of 1 rings)\n")


def test_res_small_ring_without_its_label_fails_untied(tmp_path):
    gds, ext, intent = draw_cell("res_small", tmp_path, "res_small_ring_untied.tcl")
    # the move took: the one SUB text stands outside the ring
    layout, top = geometry.open_layout(gds, "res_small")
    texts = [(shape.text.x, shape.text.y)
             for shape in top.shapes(layout.find_layer(68, 5)).each() if shape.is_text()
             and shape.text.string == "SUB"]
    assert texts == [(7500, 500)]
    report = geometry.check_cell(gds, ext, intent, "res_small")
    assert ring_verdicts(report) == {"guard": ["ring untied"]}
    assert not report.passed


def test_pnp_rings_cut_fail_as_the_devices_own(tmp_path):
    gds, ext, intent = draw_cell("pnp_3x3", tmp_path, "pnp_3x3_rings_cut.tcl")
    report = geometry.check_cell(gds, ext, intent, "pnp_3x3")
    verdicts = ring_verdicts(report)
    assert len(verdicts) == 18 and not report.unlisted
    assert {name: problems for name, problems in verdicts.items() if problems} == {
        "base_5": ["ring open"], "collector_2": ["ring open"]}
    assert geometry.format_report(report).endswith("ring: FAIL (2 of 18 rings)\n")


# ------------------------------------------------------------------
# An extraction of another layout (review of issue 15)
# ------------------------------------------------------------------
def test_pfet_extraction_over_the_nfet_pair_fails(tmp_path):
    # pair_p_small.ext copied over pair_n_small.ext: the same gates
    gds, ext, intent = draw_cell("pair_n_small", tmp_path / "n")
    _, other, _ = draw_cell("pair_p_small", tmp_path / "p")
    assert geometry.check_cell(gds, ext, intent, "pair_n_small").passed
    shutil.copy(other, ext)
    record_digest(gds, ext)
    with pytest.raises(geometry.GeometryError,
                       match="pfet_01v8_lvt .* wrong for its model in psdm, lvtn, nwell"):
        geometry.check_cell(gds, ext, intent, "pair_n_small")


def test_aabb_gds_beside_an_abba_mag_extracts_as_aabb(tmp_path, monkeypatch):
    # the AABB fault's GDS copied over the built one, its .mag left ABBA
    folder = tmp_path / "abba"
    gds, ext, intent = draw_cell("pair_n_small", folder)
    assert geometry.check_cell(gds, ext, intent, "pair_n_small").passed
    monkeypatch.setattr(diff_pair, "ROW_PATTERN", ("A", "A", "B", "B"))
    aabb, _, _ = draw_cell("pair_n_small", tmp_path / "aabb")
    mag = folder / "mag" / "pair_n_small.mag"
    before = mag.read_bytes()
    shutil.copy(aabb, gds)
    build.extract_cell("pair_n_small", folder)
    report = geometry.check_cell(gds, ext, intent, "pair_n_small")
    assert not report.passed
    assert "FAIL centroid off (in x)" in geometry.format_report(report)
    # Magic read the GDS in a scratch folder, and wrote no .mag
    assert mag.read_bytes() == before
    assert sorted(path.name for path in (folder / "ext").iterdir()) == [
        "pair_n_small.ext", "pair_n_small.sha256", "pair_n_small.spice"]


# ------------------------------------------------------------------
# The digests of the GDS that Magic read and the .ext (review F6)
# ------------------------------------------------------------------
def test_extraction_records_the_digests_of_the_gds_and_the_ext(tmp_path):
    gds, ext, intent = draw_cell("pair_n_small", tmp_path)
    digests = [hashlib.sha256(path.read_bytes()).hexdigest() for path in (gds, ext)]
    assert digest_file(ext).read_text() == (f"{digests[0]}  pair_n_small.gds\n"
                                            f"{digests[1]}  pair_n_small.ext\n")
    assert geometry.check_cell(gds, ext, intent, "pair_n_small").passed


def test_aabb_gds_over_an_abba_extraction_fails_by_its_digest(tmp_path, monkeypatch):
    # The AABB fault's GDS copied over the built ABBA one, its .ext
    # kept: counts, models and positions agree, only the digest differs.
    gds, ext, intent = draw_cell("pair_n_small", tmp_path / "abba")
    monkeypatch.setattr(diff_pair, "ROW_PATTERN", ("A", "A", "B", "B"))
    aabb, _, _ = draw_cell("pair_n_small", tmp_path / "aabb")
    shutil.copy(aabb, gds)
    with pytest.raises(geometry.GeometryError,
                       match="was extracted from another pair_n_small.gds"):
        geometry.check_cell(gds, ext, intent, "pair_n_small")


def test_a_gds_changed_while_magic_reads_it_leaves_no_extraction(tmp_path):
    cell = "pair_n_small"
    gds, _, _ = draw_cell(cell, tmp_path)
    # one byte more on the GDS once Magic has read it
    change = (f"set change [open {magic.braced(gds.resolve())} a]; "
              f"puts -nonewline $change x; close $change")
    with pytest.raises(magic.LayoutError, match=f"{gds.resolve()} changed while Magic read it"):
        magic.extract(cell, gds, tmp_path / "ext", tmp_path / "changed.log",
                      netlist_options=magic.NETLIST_OPTIONS + (change,))
    assert sorted(path.name for path in (tmp_path / "ext").iterdir()) == []


def test_extraction_reads_a_gds_and_never_a_mag(tmp_path):
    with pytest.raises(magic.LayoutError, match="reads a GDS file, not"):
        magic.extract_script("pair_n_small", Path("mag/pair_n_small.mag"))
    with pytest.raises(magic.LayoutError, match="reads a GDS file, not"):
        magic.extract("pair_n_small", tmp_path / "pair_n_small.mag", tmp_path, tmp_path / "log")


def stale_extraction(folder: Path, cell: str):
    """Outputs of an older extraction that a failed one must not leave."""
    for suffix in (".ext", ".spice", ".sha256"):
        (folder / f"{cell}{suffix}").write_text("* older extraction\n")


@pytest.mark.parametrize("cell, gds, options, message", [
    ("pair_n_small", "absent.gds", {}, "no GDS file at .*absent.gds"),
    ("pair_p_small", "pair_n_small.gds", {},
     r"Magic wrote no .ext for pair_p_small \(no top cell pair_p_small in the GDS\), see"),
    # Magic stops before ext2spice
    ("pair_n_small", "pair_n_small.gds", {"netlist_options": ("quit -noprompt",)},
     "Magic wrote no .spice for pair_n_small, see"),
])
def test_an_extraction_that_leaves_no_ext_or_netlist_fails(tmp_path, cell, gds, options, message):
    draw_cell("pair_n_small", tmp_path)
    stale_extraction(tmp_path / "ext", cell)
    with pytest.raises(magic.LayoutError, match=message):
        magic.extract(cell, tmp_path / "gds" / gds, tmp_path / "ext", tmp_path / "case.log",
                      **options)
    for suffix in (".ext", ".spice", ".sha256"):
        assert not (tmp_path / "ext" / f"{cell}{suffix}").exists()
    assert not list((tmp_path / "ext").glob("*.scratch"))


# ------------------------------------------------------------------
# Ports as Magic reads them back from the GDS (review F7)
# ------------------------------------------------------------------
def test_gds_ports_are_the_ports_magic_reads(tmp_path):
    """Texts on and off pins of each kind, extracted by Magic."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("port_case")
    cases = [
        # text       text layer  pin box      port
        ("inside",   (70, 5),    (70, 16),    0),
        ("edge",     (70, 5),    (70, 16),    500),
        ("past",     (70, 5),    (70, 16),    505),
        ("drawing",  (70, 20),   (70, 16),    0),
        ("pinonly",  (70, 16),   None,        0),
        ("met2",     (69, 5),    (70, 16),    0),
        ("plain",    (70, 5),    None,        0),
        ("met1",     (68, 5),    (68, 16),    0),
        ("li",       (67, 5),    (67, 16),    0),
        ("sub",      (64, 59),   (122, 16),   0),
    ]
    for slot, (text, text_layer, pin, offset) in enumerate(cases):
        x = 3000 * slot
        metal = (text_layer[0], 20) if text_layer[0] in range(67, 73) else None
        if metal:
            top.shapes(layout.layer(*metal)).insert(db.Box(x, 0, x + 1000, 5000))
        if text_layer == (69, 5):
            top.shapes(layout.layer(70, 20)).insert(db.Box(x, 0, x + 1000, 5000))
        if pin:
            top.shapes(layout.layer(*pin)).insert(db.Box(x, 0, x + (500 if offset else 1000), 5000))
        top.shapes(layout.layer(*text_layer)).insert(
            db.Text(text, db.Trans(db.Vector(x + (offset or 500), 2500))))
    for part in ("gds", "ext"):
        (tmp_path / part).mkdir()
    gds = tmp_path / "gds" / "port_case.gds"
    layout.write(str(gds))
    magic.extract("port_case", gds, tmp_path / "ext", tmp_path / "extract.log")
    _, ports = geometry.layout.read_header(tmp_path / "ext" / "port_case.ext")
    assert set(ports) == {"inside", "edge", "drawing", "pinonly", "met1", "li", "sub"}
    assert geometry.port_texts(*geometry.open_layout(gds, "port_case")) == set(ports)


@pytest.mark.parametrize("gds_cell, ext_cell, port", [
    ("pair_p_small", "ring_nwell_pair_p", "B"),
    ("ring_dnwell_pair_n", "pair_n_small", "VDD"),
])
def test_an_extraction_short_of_a_gds_port_fails(tmp_path, gds_cell, ext_cell, port):
    # the other cell's .ext, recorded as read from this GDS, so that
    # the ports alone tell them apart
    gds, ext, intent = draw_cell(gds_cell, tmp_path / "gds_cell")
    _, other, _ = draw_cell(ext_cell, tmp_path / "ext_cell")
    shutil.copy(other, ext)
    record_digest(gds, ext)
    with pytest.raises(geometry.GeometryError, match=f"labels ports {port} that"):
        geometry.check_cell(gds, ext, intent, gds_cell)


def test_make_extracts_again_when_the_gds_changes(tmp_path):
    cell, build = "pair_n_small", tmp_path / "build"
    sources = [path.stat().st_mtime for path in (ROOT / "eldgrain").rglob("*.py")]
    start = max(sources + [(ROOT / "Makefile").stat().st_mtime]) + 1
    built = [("tcl", ".tcl", 0), ("intent", ".json", 0),
             ("mag", ".mag", 1), ("gds", ".gds", 1), ("ext", ".ext", 2), ("ext", ".spice", 2)]
    for folder, suffix, step in built:
        path = build / folder / f"{cell}{suffix}"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* case\n")
        os.utime(path, (start + step, start + step))

    def up_to_date():
        run = subprocess.run(["make", "-q", f"BUILD={build}", str(build / "ext" / f"{cell}.ext")],
                             cwd=ROOT, capture_output=True, text=True, timeout=120)
        assert run.returncode in (0, 1), run.stderr
        return run.returncode == 0

    assert up_to_date()
    gds, mag = build / "gds" / f"{cell}.gds", build / "mag" / f"{cell}.mag"
    os.utime(gds, (start + 3, start + 3))
    assert not up_to_date()
    # a newer .mag alone is not what Magic extracts
    os.utime(gds, (start + 1, start + 1))
    os.utime(mag, (start + 3, start + 3))
    assert up_to_date()



# ------------------------------------------------------------------
# An extraction bound to its own cell (issue 24, section 4)
# ------------------------------------------------------------------
EXTRACTION = ("pair_n_small.ext", "pair_n_small.spice", "pair_n_small.sha256")


def draw_parent(folder: Path) -> Path:
    """A cell that holds the clean ABBA pair_n_small as a sub-cell."""
    draw_cell("pair_n_small", folder)
    script = magic.Script("pair_parent")
    script.lines.append((CASES / "pair_parent_use.tcl").read_text())
    mag, gds = folder / "mag" / "pair_parent.mag", folder / "gds" / "pair_parent.gds"
    (folder / "parent.tcl").write_text(script.finish(mag.resolve(), gds.resolve()))
    # Magic finds pair_n_small.mag in the folder that it runs in
    magic.run((folder / "parent.tcl").resolve(), folder / "parent.log", cwd=folder / "mag")
    return gds


def test_a_parent_extracted_beside_its_child_leaves_the_child_as_it_was(tmp_path, monkeypatch):
    monkeypatch.setattr(diff_pair, "ROW_PATTERN", ("A", "A", "B", "B"))
    gds, ext, intent = draw_cell("pair_n_small", tmp_path / "aabb")
    assert "centroid: FAIL" in geometry.format_report(
        geometry.check_cell(gds, ext, intent, "pair_n_small"))
    before = {name: (ext.parent / name).read_bytes() for name in EXTRACTION}
    monkeypatch.undo()

    parent = draw_parent(tmp_path / "abba")
    magic.extract("pair_parent", parent, ext.parent, tmp_path / "parent_extract.log")
    # the parent's .ext calls the child, whose .ext Magic also wrote
    assert "use pair_n_small " in (ext.parent / "pair_parent.ext").read_text()
    assert {name: (ext.parent / name).read_bytes() for name in EXTRACTION} == before
    assert sorted(path.name for path in ext.parent.iterdir()) == sorted(
        EXTRACTION + ("pair_parent.ext", "pair_parent.spice", "pair_parent.sha256"))
    report = geometry.format_report(geometry.check_cell(gds, ext, intent, "pair_n_small"))
    assert "centroid: FAIL" in report


def test_a_child_ext_swapped_under_its_digests_fails(tmp_path, monkeypatch):
    # the clean pair's .ext over the AABB pair's, the digests kept
    monkeypatch.setattr(diff_pair, "ROW_PATTERN", ("A", "A", "B", "B"))
    gds, ext, intent = draw_cell("pair_n_small", tmp_path / "aabb")
    monkeypatch.undo()
    _, clean, _ = draw_cell("pair_n_small", tmp_path / "abba")
    shutil.copy(clean, ext)
    with pytest.raises(geometry.GeometryError,
                       match=r"pair_n_small.ext is not the .ext that Magic wrote from "
                             r"pair_n_small.gds .*another extraction or an edit wrote over it"):
        geometry.check_cell(gds, ext, intent, "pair_n_small")


# ------------------------------------------------------------------
# The extraction step on the command line (issue 24, section 5)
# ------------------------------------------------------------------
def run_module(module: str, *arguments, cwd=ROOT):
    return subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", module,
                           *map(str, arguments)], cwd=cwd, capture_output=True, text=True,
                          timeout=600, env=dict(os.environ, PYTHONPATH=str(ROOT)))


def test_the_extract_command_fails_in_one_line_where_magic_writes_no_ext(tmp_path):
    draw_cell("pair_n_small", tmp_path)
    # a GDS whose top cell is not the one named
    shutil.copy(tmp_path / "gds" / "pair_n_small.gds", tmp_path / "gds" / "pair_p_small.gds")
    stale_extraction(tmp_path / "ext", "pair_p_small")
    run = run_module("eldgrain.build", "extract", "pair_p_small", "--build", tmp_path)
    assert run.returncode == 2
    assert run.stdout == ""
    assert run.stderr.startswith("build: ERROR Magic wrote no .ext for pair_p_small (no top cell")
    assert run.stderr.count("\n") == 1
    assert sorted(path.name for path in (tmp_path / "ext").iterdir()) == sorted(EXTRACTION)


def test_make_extracts_through_the_extract_command(tmp_path):
    # the GDS taken as given, never drawn again from a script
    build_folder = tmp_path / "build"
    draw_cell("pair_n_small", build_folder)
    for name in EXTRACTION:
        (build_folder / "ext" / name).unlink()
    shutil.copy(build_folder / "gds" / "pair_n_small.gds", build_folder / "gds" / "pair_p_small.gds")
    for cell, code in (("pair_n_small", 0), ("pair_p_small", 2)):
        gds = build_folder / "gds" / f"{cell}.gds"
        run = subprocess.run(["make", f"BUILD={build_folder}", "-o", str(gds),
                              str(build_folder / "ext" / f"{cell}.ext")],
                             cwd=ROOT, capture_output=True, text=True, timeout=600)
        assert (run.returncode == 0) == (code == 0), run.stdout + run.stderr
        assert f"-m eldgrain.build extract {cell} --build {build_folder}" in run.stdout
        if code:
            assert f"build: ERROR Magic wrote no .ext for {cell}" in run.stderr
    assert sorted(path.name for path in (build_folder / "ext").iterdir()) == sorted(EXTRACTION)
    assert geometry.check_cell(*draw_paths(build_folder, "pair_n_small"), "pair_n_small").passed


def draw_paths(folder: Path, cell: str) -> tuple:
    return (folder / "gds" / f"{cell}.gds", folder / "ext" / f"{cell}.ext",
            folder / "intent" / f"{cell}.json")


# ------------------------------------------------------------------
# A pin with a second label (issue 24, section 6)
# ------------------------------------------------------------------
def test_a_second_label_on_a_pin_is_one_port_with_two_names(tmp_path):
    gds, ext, intent = draw_cell("pair_n_small", tmp_path, "pair_n_small_second_label.tcl")
    # the GDS carries both texts on the S pin, Magic one port of index 5
    layout, top = geometry.open_layout(gds, "pair_n_small")
    assert {"S", "SRC"} <= geometry.port_texts(layout, top)
    lines = ext.read_text().splitlines()
    assert [line.split()[:3] for line in lines if line.startswith("port ")
            and line.split()[2] == "5"] == [["port", '"SRC"', "5"]]
    assert 'equiv "SRC" "S"' in lines
    report = geometry.check_cell(gds, ext, intent, "pair_n_small")
    assert report.passed
    assert "centroid: PASS" in geometry.format_report(report)


# ------------------------------------------------------------------
# A clone under a path with a space (issue 24, section 6)
# ------------------------------------------------------------------
def test_a_cell_drawn_and_extracted_under_a_path_with_a_space(tmp_path):
    folder = tmp_path / "clone with space" / "build"
    cell = "pair_n_small"
    assert run_module("eldgrain.build", "layout", cell, "--build", folder).returncode == 0
    for part in ("mag", "gds"):
        (folder / part).mkdir()
    magic.run(folder / "tcl" / f"{cell}.tcl", folder / "draw.log", cwd=folder)
    extract = run_module("eldgrain.build", "extract", cell, "--build", folder)
    assert extract.returncode == 0, extract.stderr
    assert sorted(path.name for path in (folder / "ext").iterdir()) == sorted(EXTRACTION)
    check = run_module("eldgrain.geometry", cell, "--build", folder)
    assert check.returncode == 0, check.stderr
    assert "centroid: PASS" in (folder / "geometry" / f"{cell}.txt").read_text()


@pytest.mark.parametrize("path", ["/tmp/a{b/cell.mag", "/tmp/a}b/cell.mag", "/tmp/a\\b/cell.mag"])
def test_a_path_that_tcl_cannot_brace_is_refused(path):
    script = magic.Script("pair_n_small")
    with pytest.raises(magic.LayoutError, match="which a braced Tcl word cannot carry"):
        script.finish(Path(path), Path("/tmp/cell.gds"))
    with pytest.raises(magic.LayoutError, match="which a braced Tcl word cannot carry"):
        magic.extract_script("pair_n_small", Path(path).with_suffix(".gds"))
