# ------------------------------------------------------------------
# test_drawn_cases.py: centroid check on layouts drawn by Magic
# ------------------------------------------------------------------
import json
from pathlib import Path

from eldgrain import geometry, magic
from eldgrain.primitives import diff_pair
from eldgrain.primitives.rows import Array

CASES = Path(__file__).parent / "cases"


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
    extract = folder / "extract.tcl"
    extract.write_text(magic.extract_script(name, mag, folder))
    magic.run(extract, folder / "extract.log", cwd=folder)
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
    (tmp_path / "extract.tcl").write_text(magic.extract_script(name, mag, tmp_path))
    magic.run(tmp_path / "extract.tcl", tmp_path / "extract.log", cwd=tmp_path)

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
