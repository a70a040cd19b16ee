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
