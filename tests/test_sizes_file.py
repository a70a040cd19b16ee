# ------------------------------------------------------------------
# test_sizes_file.py: block paths refuse a damaged sizes file
# ------------------------------------------------------------------
import copy
import json

import pytest

from eldgrain import build, sizing
from eldgrain.blocks import ota

STAGES = ("netlist", "layout")
OUTPUTS = {"netlist": "spice/ota.spice", "layout": "tcl/ota.tcl"}


@pytest.fixture(scope="module")
def healthy():
    # as the sizing code writes it, through JSON
    return json.loads(json.dumps(sizing.point_sizes("ota")))


def run(tmp_path, sizes, stage, capsys):
    folder = tmp_path / "size"
    folder.mkdir(exist_ok=True)
    text = sizes if isinstance(sizes, str) else json.dumps(sizes)
    (folder / "ota.json").write_text(text)
    code = build.main([stage, "ota", "--build", str(tmp_path)])
    return code, capsys.readouterr().err


def edited(healthy, edit):
    sizes = copy.deepcopy(healthy)
    edit(sizes)
    return sizes


def device(role, **values):
    return lambda sizes: sizes["devices"][role].update(values)


def pair(role, partner, **values):
    return lambda sizes: (device(role, **values)(sizes), device(partner, **values)(sizes))


def string(**values):
    return lambda sizes: sizes["string"].update(values)


# ------------------------------------------------------------------
# Damaged files
# ------------------------------------------------------------------
# The cases of the review of the OTA, and one past each limit.
DAMAGE = [
    ("m3_none",          device("M3", fingers=0),                  "M3 fingers is 0"),
    ("m3_seven",         device("M3", fingers=7),                  "M3 fingers is 7"),
    ("m3_q_two",         device("M3", fingers=24),                 "M3 fingers is 24"),
    ("m4_negative",      device("M4", width=-8),                   "M4 width -8"),
    ("m4_m5_sixteen",    pair("M4", "M5", fingers=16),             "no whole finger count for M3"),
    ("m5_resized",       device("M5", width=1, length=0.5),        "M5 length is 0.5"),
    ("m11_wider",        device("M11", width=3.5),                 "M11 width is 3.5"),
    ("taps_reversed",    string(tap_n=45, tap_p=20),               "do not lie in order"),
    ("tap_past_string",  string(tap_p=60),                         "do not lie in order"),
    ("tap_at_end",       string(tap_p=48),                         "do not lie in order"),
    ("tap_at_start",     string(tap_n=0),                          "do not lie in order"),
    ("unknown_model",    device("M1", model="sky130_fd_pr__banana"), "unknown model"),
    ("string_model",     string(model="sky130_fd_pr__banana"),     "the string model"),
    ("q_two",            lambda sizes: sizes.update(q=2),          "lies outside (0, 2)"),
    ("q_word",           lambda sizes: sizes.update(q="0.5"),      "is not a number"),
    ("fingers_word",     device("M3", fingers="eight"),            "M3 fingers is 'eight'"),
    ("fingers_float",    device("M4", fingers=12.0),               "M4 fingers 12.0 is not a whole"),
    ("fingers_true",     device("M6", fingers=True),               "M6 fingers True"),
    ("tap_word",         string(tap_n="20"),                       "tap_n '20' is not a whole"),
    ("width_nan",        device("M1", width=float("nan")),         "not a positive number"),
    ("constraint_9",     pair("M6", "M7", width=2.01),             "breaks constraint (9)"),
    ("extra_device",     lambda sizes: sizes["devices"].update(M12=sizes["devices"]["M1"]),
                         "M12 is no device"),
    ("missing_device",   lambda sizes: sizes["devices"].pop("M9"), "M9 is missing"),
    ("missing_key",      lambda sizes: sizes["devices"]["M8"].pop("length"),
                         "M8 needs model, width, length and fingers"),
    ("missing_tap",      lambda sizes: sizes["string"].pop("tap_p"), "lacks tap_p"),
    ("missing_q",        lambda sizes: sizes.pop("q"),             "point, q, devices and string"),
    ("missing_point",    lambda sizes: sizes.pop("point"),         "point, q, devices and string"),
    ("unknown_point",    lambda sizes: sizes.update(point="nokit_ota"),
                         "names 'nokit_ota', no design point"),
    ("point_list",       lambda sizes: sizes.update(point=["ota"]), "names ['ota'], no design point"),
]


@pytest.mark.parametrize("stage", STAGES)
@pytest.mark.parametrize("name, edit, message", DAMAGE, ids=[case[0] for case in DAMAGE])
def test_damaged_sizes_are_refused_before_rendering(tmp_path, capsys, healthy, stage,
                                                    name, edit, message):
    code, error = run(tmp_path, edited(healthy, edit), stage, capsys)
    assert code == 2
    assert message in error, error
    assert error.count("\n") == 1 and "Traceback" not in error
    assert not (tmp_path / OUTPUTS[stage]).exists()


@pytest.mark.parametrize("stage", STAGES)
@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"q": 0.5}'],
                         ids=["empty", "cut", "list", "q_alone"])
def test_garbled_sizes_are_refused(tmp_path, capsys, stage, text):
    code, error = run(tmp_path, text, stage, capsys)
    assert code == 2 and error.startswith("build: ERROR sizes")


@pytest.mark.parametrize("stage", STAGES)
def test_missing_sizes_are_refused(tmp_path, capsys, stage):
    code = build.main([stage, "ota", "--build", str(tmp_path)])
    assert code == 2 and "no sizes at" in capsys.readouterr().err


# ------------------------------------------------------------------
# Files that hold together
# ------------------------------------------------------------------
# Each of these passes the sizing code's rules, so its message names
# the design point rather than a broken rule.
CONSISTENT = [
    ("tap_before_end",   string(tap_p=47),                         "tap_p is 47"),
    ("tap_after_start",  string(tap_n=1),                          "tap_n is 1"),
    ("taps_apart",       string(tap_n=1, tap_p=47),                "tap_n is 1"),
    ("constraint_9_at",  pair("M6", "M7", width=2.0),              "M6 width is 2.0"),
    ("tails_narrower",   lambda sizes: [device(role, width=2.0)(sizes)
                                        for role in ("M3", "M4", "M5")], "M4 width is 2.0"),
    ("q_half",           lambda sizes: (sizes.update(q=0.5),
                                        [device(role, fingers=16)(sizes)
                                         for role in ("M4", "M5", "M10", "M11")]),
                         "M4 fingers is 16"),
]


@pytest.mark.parametrize("stage", STAGES)
@pytest.mark.parametrize("name, edit, message", CONSISTENT, ids=[case[0] for case in CONSISTENT])
def test_sizes_that_hold_together_must_be_the_design_point(tmp_path, capsys, healthy, stage,
                                                           name, edit, message):
    sizes = edited(healthy, edit)
    # the sizing code's own rules pass these
    rules = {key: value for key, value in sizes.items() if key != "point"}
    assert ota.consistent_sizes(rules)["devices"]["M3"]["fingers"] == 8
    code, error = run(tmp_path, sizes, stage, capsys)
    assert code == 2
    assert message in error and "design point ota" in error, error
    assert not (tmp_path / OUTPUTS[stage]).exists()


@pytest.mark.parametrize("stage", STAGES)
def test_the_design_point_renders(tmp_path, capsys, healthy, stage):
    code, error = run(tmp_path, healthy, stage, capsys)
    assert code == 0, error
    assert (tmp_path / OUTPUTS[stage]).stat().st_size > 0


def test_integer_widths_read_as_the_design_point(healthy):
    assert (ota.checked_sizes(edited(healthy, pair("M1", "M2", width=5)))
            == sizing.point_sizes("ota"))


def test_constraint_9_bound_is_two_at_the_design_q(healthy):
    # M6 at 4 x 2.0/1 against M1 at 8 x 5/10: 8/4 = 2 = 2/q - 1
    assert sizing.constraint_9_bound(healthy["q"]) == pytest.approx(2.0)


# ------------------------------------------------------------------
# A second design point
# ------------------------------------------------------------------
# The review's case of issue 24: M1 at 20/5 with 8 fingers and M4 at
# 8/20 with 18, so M3 draws 12. It passed consistent_sizes() and was
# refused as not the design point. The point is named here only, as
# the front end's own point is the front end's to choose.
SECOND = "ota_second"


@pytest.fixture
def second(monkeypatch):
    devices = dict(sizing.DEVICES, M1=("nfet", 20.0, 5.0, 8, "M2"),
                   M4=("nfet", 8.0, 20.0, 18, "M5"))
    monkeypatch.setitem(sizing.POINTS, SECOND, (devices, sizing.STRING, sizing.Q_DESIGN))
    return json.loads(json.dumps(sizing.point_sizes(SECOND)))


def run_point(tmp_path, sizes, stage, capsys, cell=SECOND):
    folder = tmp_path / "size"
    folder.mkdir(exist_ok=True)
    (folder / f"{cell}.json").write_text(json.dumps(sizes))
    code = build.main([stage, cell, "--build", str(tmp_path)])
    return code, capsys.readouterr().err


def test_second_point_is_written_with_its_name(tmp_path, capsys, second):
    out = tmp_path / "size" / f"{SECOND}.json"
    assert sizing.main(["write", "--point", SECOND, str(out)]) == 0
    written = json.loads(out.read_text())
    assert written == second and written["point"] == SECOND
    assert written["devices"]["M3"]["fingers"] == 12


def test_second_point_renders_as_its_own_cell(tmp_path, capsys, second):
    code, error = run_point(tmp_path, second, "netlist", capsys)
    assert code == 0, error
    text = (tmp_path / "spice" / f"{SECOND}.spice").read_text()
    assert f".subckt {SECOND} VDD VSS INP INN OUT" in text and f".ends {SECOND}" in text
    assert sum(line.startswith("XM3_") for line in text.splitlines()) == 12
    assert "XM1_0 fold_p1 INP tail_n VSS sky130_fd_pr__nfet_01v8 W=20.0 L=5.0" in text
    assert "XM4_17 fold_n1 n6 VSS VSS sky130_fd_pr__nfet_01v8 W=8.0 L=20.0" in text


def test_second_point_and_the_core_point_build_side_by_side(tmp_path, capsys, second):
    assert run_point(tmp_path, second, "netlist", capsys)[0] == 0
    core = json.loads(json.dumps(sizing.point_sizes("ota")))
    assert run_point(tmp_path, core, "netlist", capsys, cell="ota")[0] == 0
    assert "XM3_11" in (tmp_path / "spice" / f"{SECOND}.spice").read_text()
    assert "XM3_8" not in (tmp_path / "spice" / "ota.spice").read_text()


@pytest.mark.parametrize("stage", STAGES)
def test_second_point_differing_from_its_name_is_refused(tmp_path, capsys, second, stage):
    sizes = edited(second, pair("M1", "M2", width=21.0))
    assert ota.consistent_sizes({key: sizes[key] for key in ("q", "devices", "string")})
    code, error = run_point(tmp_path, sizes, stage, capsys)
    assert code == 2
    assert f"M1 width is 21.0 where the design point {SECOND}" in error, error
    assert not (tmp_path / OUTPUTS[stage].replace("ota", SECOND)).exists()


@pytest.mark.parametrize("stage", STAGES)
def test_core_sizes_under_the_second_name_are_refused(tmp_path, capsys, second, stage):
    sizes = dict(json.loads(json.dumps(sizing.point_sizes("ota"))), point=SECOND)
    code, error = run_point(tmp_path, sizes, stage, capsys)
    assert code == 2 and f"where the design point {SECOND}" in error, error


@pytest.mark.parametrize("stage", STAGES)
def test_a_file_of_one_point_under_another_cell_is_refused(tmp_path, capsys, second, stage):
    # both orders: the second point as ota, the core point as the second
    code, error = run_point(tmp_path, second, stage, capsys, cell="ota")
    assert code == 2 and f"holds the design point {SECOND}, not ota" in error, error
    core = json.loads(json.dumps(sizing.point_sizes("ota")))
    code, error = run_point(tmp_path, core, stage, capsys)
    assert code == 2 and f"holds the design point ota, not {SECOND}" in error, error


def test_second_point_layout_is_named_for_its_cell(tmp_path, capsys, monkeypatch):
    # the generator draws M4 at 12 fingers, so this point grows it in L
    devices = dict(sizing.DEVICES, M1=("nfet", 20.0, 5.0, 8, "M2"),
                   M4=("nfet", 8.0, 20.0, 12, "M5"))
    monkeypatch.setitem(sizing.POINTS, SECOND, (devices, sizing.STRING, sizing.Q_DESIGN))
    code, error = run_point(tmp_path, sizing.point_sizes(SECOND), "layout", capsys)
    assert code == 0, error
    script = (tmp_path / "tcl" / f"{SECOND}.tcl").read_text().splitlines()
    assert script[1:3] == [f"cellname rename (UNNAMED) {SECOND}", f"load {SECOND}"]
    assert f"save {{{SECOND}}}" in script
    assert json.loads((tmp_path / "intent" / f"{SECOND}.json").read_text())["cell"] == SECOND


# A listed miss (misses:second_point_layout in signoff/pending): the
# generator draws each tail mirror as two rows round a dummy unit, and
# 18 M4 fingers are 9 units a side, which two mirrored rows cannot hold.
@pytest.mark.xfail(strict=True, reason="misses:second_point_layout, 9 units do not divide "
                                       "into 2 rows")
def test_review_point_is_drawn(tmp_path, capsys, second):
    code, error = run_point(tmp_path, second, "layout", capsys)
    assert code == 0, error


def test_unknown_point_is_not_written(tmp_path, capsys):
    out = tmp_path / "nokit.json"
    assert sizing.main(["write", "--point", "nokit_ota", str(out)]) == 2
    assert "no design point" in capsys.readouterr().err and not out.exists()


def test_blocks_are_the_design_points(capsys, second):
    assert build.main(["blocks"]) == 0
    assert capsys.readouterr().out.split() == ["ota", SECOND]


# ------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------
def test_output_path_that_is_a_folder_is_one_line(tmp_path, capsys, healthy):
    (tmp_path / "spice" / "ota.spice").mkdir(parents=True)
    code, error = run(tmp_path, healthy, "netlist", capsys)
    assert code == 2 and error == f"build: ERROR Is a directory: {tmp_path}/spice/ota.spice\n"


def test_build_that_is_a_file_is_one_line(tmp_path, capsys):
    path = tmp_path / "file"
    path.write_text("")
    code = build.main(["netlist", "pair_n_small", "--build", str(path)])
    error = capsys.readouterr().err
    assert code == 2 and error.startswith("build: ERROR Not a directory") and error.count("\n") == 1
