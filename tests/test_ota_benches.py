# ------------------------------------------------------------------
# test_ota_benches.py: OTA decks against hand figures
# ------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

from ota_runner import ROOT, kit, ota_netlist

BENCHES = ROOT / "benches"
FIGURE  = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


def run_deck(tmp_path: Path, deck: str, netlist: str) -> dict:
    """One deck at tt, 27 C, as signoff would feed it."""
    (tmp_path / "ota.spice").write_text(netlist)
    title, rest = deck.split("\n", 1)
    header = [title, f".lib {kit() / 'sky130.lib.spice'} tt", ".temp 27",
              ".param vdd=1.8", ".param cload=5e-12", ".include ota.spice"]
    (tmp_path / "run.sp").write_text("\n".join(header) + "\n" + rest)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:]
    figures = {}
    for key, value in FIGURE.findall(result.stdout):
        try:
            figures[key] = float(value)
        except ValueError:
            pass
    return figures


def test_slew_current_agrees_with_the_load_times_the_slew_rate(tmp_path):
    # hand: while slewing the output drives CL and Cf in series with
    # Cs and the input gates, about 5 pF + 10 pF x 10.5 pF / 20.5 pF =
    # 10.1 pF, so i_o = 10.1 pF x SR within the gates' few per cent
    figures = run_deck(tmp_path, (BENCHES / "slew.sp").read_text(), ota_netlist(tmp_path))
    load = 5e-12 + 10e-12 * 10.5e-12 / 20.5e-12
    hand = load * figures["slew_rise_v_us"] * 1e6
    assert figures["load_rise"] == pytest.approx(hand, rel=0.1)
    # the ratio is the load current over the quiescent supply current
    assert figures["io_itot"] == pytest.approx(figures["load_rise"] / abs(figures["idle"]), rel=1e-3)


def test_supply_current_is_four_reference_currents(tmp_path):
    # hand, plan Table 4: I_D3a + 2 I_D10 = I_ref + 3 I_ref at q = 2/3
    figures = run_deck(tmp_path, (BENCHES / "reference.sp").read_text(), ota_netlist(tmp_path))
    assert figures["supply_over_iref"] == pytest.approx(4.0, rel=0.05)
    assert figures["supply_ua"] == pytest.approx(
        run_deck(tmp_path, (BENCHES / "op.sp").read_text(), ota_netlist(tmp_path))["idd_ua"], rel=1e-6)


def test_start_up_settles_on_the_operating_point(tmp_path):
    # second simulation: both ramps end at op.sp's supply current
    netlist = ota_netlist(tmp_path)
    figures = run_deck(tmp_path, (BENCHES / "startup.sp").read_text(), netlist)
    idd = run_deck(tmp_path, (BENCHES / "op.sp").read_text(), netlist)["idd_ua"]
    assert figures["startup_slow_idd_ua"] == pytest.approx(idd, rel=1e-3)
    assert figures["startup_fast_idd_ua"] == pytest.approx(idd, rel=1e-3)
    assert 0 < figures["startup_fast_settle_us"] < 50
