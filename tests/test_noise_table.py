# ------------------------------------------------------------------
# test_noise_table.py: per-device noise shares of the OTA
# ------------------------------------------------------------------
import math
import sys

import pytest

from ota_runner import ROOT, ota_netlist, run_command

sys.path.insert(0, str(ROOT / "benches"))
import noise_table  # noqa: E402


def output(devices: dict, inoise: float, onoise: float = None) -> str:
    """A printed noise plot with one line for each finger and part."""
    lines = [f"inoise_spectrum = {inoise}"]
    total = 0.0
    for name, (value, flicker) in devices.items():
        lines.append(f"onoise.m.xdut.{name}.msky130_fd_pr__nfet_01v8 = {value}")
        lines.append(f"onoise.m.xdut.{name}.msky130_fd_pr__nfet_01v8.1overf = {flicker}")
        total += value * value
    lines.append(f"onoise_spectrum = {math.sqrt(total) if onoise is None else onoise}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------
@pytest.mark.parametrize("order", [("xm4_0", "xm1_0"), ("xm1_0", "xm4_0")])
def test_fingers_add_by_power_and_the_largest_comes_first(order):
    # hand: M4 fingers 3 and 4 uV add to 5 uV, M1 gives 1 uV; gain
    # 5.099 / 0.051 = 100, so 50 nV and 10 nV at the input
    values = {"xm4_0": (3e-6, 1e-6), "xm4_1": (4e-6, 0.0), "xm1_0": (1e-6, 1e-6)}
    devices = {name: values[name] for name in order + ("xm4_1",)}
    onoise = math.sqrt(9e-12 + 16e-12 + 1e-12)
    text = noise_table.table(*noise_table.contributions(output(devices, onoise / 100)))
    lines = text.splitlines()
    assert lines[0] == f"total_nv = {1e9 * onoise / 100:.3f}"
    assert lines[1] == "m4_nv = 50.000"
    assert lines[2] == f"m4_share_pct = {100 * 25 / 26:.2f}"
    assert lines[3] == f"m4_flicker_pct = {100 * 1 / 25:.2f}"
    assert lines[4] == "m1_nv = 10.000"


@pytest.mark.parametrize("text, message", [
    ("onoise_spectrum = 1e-6\n", "no positive inoise"),
    ("inoise_spectrum = 1e-8\nonoise_spectrum = 1e-6\n", "no device contribution"),
    ("inoise_spectrum = 1e-8\nonoise_spectrum = lots\n", "not a number"),
])
def test_missing_or_garbled_output_fails(text, message):
    with pytest.raises(noise_table.NoiseError, match=message):
        noise_table.contributions(text)


def test_contributions_that_miss_the_total_fail():
    text = output({"xm4_0": (3e-6, 1e-6)}, 1e-8, onoise=4e-6)
    with pytest.raises(noise_table.NoiseError, match="against onoise"):
        noise_table.table(*noise_table.contributions(text))


# ------------------------------------------------------------------
# On the OTA
# ------------------------------------------------------------------
def test_table_total_is_the_noise_bench_figure(tmp_path):
    # second simulation: the noise bench's own density at tt, 27 C
    from test_ota_benches import BENCHES, run_deck

    netlist = ota_netlist(tmp_path)
    result = run_command("noise_table.py", tmp_path, netlist)
    assert result["code"] == 0, result["err"]
    bench = tmp_path / "bench"
    bench.mkdir()
    figures = run_deck(bench, (BENCHES / "noise.sp").read_text(), netlist)
    assert result["total_nv"] == pytest.approx(figures["vn_1k_nv"], rel=1e-3)
    assert result["m4_share_pct"] > result["m1_share_pct"]


def test_a_netlist_without_the_cell_fails(tmp_path):
    result = run_command("noise_table.py", tmp_path, "* nothing\n")
    assert result["code"] == 2 and "no subcircuit ota" in result["err"]


# ------------------------------------------------------------------
# Roles read from nets
# ------------------------------------------------------------------
def devices(flip: bool = False) -> list:
    """One finger a role, named as extraction names them."""
    found = []
    for number, (role, (kind, gate, (first, second))) in enumerate(noise_table.ROLES.items()):
        drain, source = (second, first) if flip else (first, second)
        found.append(noise_table.sat.Device(f"x{number}", f"sky130_fd_pr__{kind}_01v8",
                                            (drain, gate, source, "vss")))
    return found


@pytest.mark.parametrize("flip", [False, True])
def test_roles_come_from_nets_in_either_order(flip):
    roles = noise_table.role_map(devices(flip))
    assert roles["x0"] == "M1" and roles["x6"] == "M5" and roles["x13"] == "M9"
    dummy = noise_table.sat.Device("x99", "sky130_fd_pr__nfet_01v8", ("vss", "vss", "vss", "vss"))
    assert noise_table.role_map(devices(flip) + [dummy])["x99"] == noise_table.DUMMY


def test_a_netlist_without_a_role_fails():
    with pytest.raises(noise_table.NoiseError, match="no device of role M5"):
        noise_table.role_map([device for device in devices() if device.name != "x6"])


def test_extracted_names_take_their_roles():
    roles = {"x3": "M4", "x8": "M4", "x1": "M1"}
    text = output({"x3": (3e-6, 1e-6), "x8": (4e-6, 0.0), "x1": (1e-6, 0.0)}, 5.099e-8)
    _, _, power, _ = noise_table.contributions(text, roles)
    assert power == pytest.approx({"M4": 25e-12, "M1": 1e-12})
    with pytest.raises(noise_table.NoiseError, match="names no device"):
        noise_table.contributions(text, {"x3": "M4", "x8": "M4"})
