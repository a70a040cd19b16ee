# ------------------------------------------------------------------
# test_benches.py: bench measurements against planted netlists
# ------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from eldgrain import build
from eldgrain.cells import CELLS

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FIGURE  = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


# ------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------
def kit() -> Path:
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"


def run_deck(body: str, netlists: dict, folder: Path, section: str = "tt",
             seed: int = None) -> str:
    """Run a deck at 27 C with the given cell netlists, tt unless told."""
    shutil.copy(kit() / "spinit", folder / ".spiceinit")
    if seed is not None:
        with open(folder / ".spiceinit", "a") as spiceinit:
            spiceinit.write(f"\nset rndseed = {seed}\n")
    for cell, text in netlists.items():
        (folder / f"{cell}.spice").write_text(text)
    title, rest = body.split("\n", 1)
    header = [title, f".lib {kit() / 'sky130.lib.spice'} {section}", ".param vdd = 1.8",
              ".option temp = 27"]
    header += [f".include {cell}.spice" for cell in netlists]
    (folder / "run.sp").write_text("\n".join(header) + "\n" + rest)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=300,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error", output, re.MULTILINE):
        raise RuntimeError(f"ngspice failed:\n{output[-2000:]}")
    return output


def figures(output: str, name: str) -> list:
    return [float(value) for key, value in FIGURE.findall(output) if key == name]


def netlists(primitive: str) -> dict:
    return {cell: build.render_netlist(cell) for cell, entry in CELLS.items()
            if entry[0] == primitive}


# ------------------------------------------------------------------
# Mirror ratio
# ------------------------------------------------------------------
def plant_fingers(text: str, device: str, fingers: int) -> str:
    """Keep the first FINGERS lines of one device of a mirror netlist."""
    lines = text.splitlines()
    own = [line for line in lines if line.startswith(f"X{device}_")]
    drop = set(own[fingers:])
    extra = [own[0].replace(f"X{device}_0 ", f"X{device}_{len(own) + index} ")
             for index in range(max(0, fingers - len(own)))]
    kept = [line for line in lines if line not in drop]
    at = kept.index(own[0])
    return "\n".join(kept[:at] + extra + kept[at:]) + "\n"


@pytest.mark.parametrize("fingers, expected", [(4, -100 / 3), (8, 100 / 3)])
def test_mirror_bench_reads_a_planted_ratio(tmp_path, fingers, expected):
    # hand values: D2 with 4 or 8 fingers beside D1's 4 carries 1.0
    # or 2.0 uA against 1.5 uA, so -33.3 % or +33.3 %
    cells = netlists("mirror")
    cells["mirror_n_small"] = plant_fingers(cells["mirror_n_small"], "M2", fingers)
    values = figures(run_deck((BENCHES / "mirror.sp").read_text(), cells, tmp_path),
                     "ratio_error_pct")
    assert len(values) == 14
    assert values[0] == pytest.approx(expected, abs=0.05)
    assert all(abs(value) < 0.01 for value in values[1:])


def test_mirror_bench_fails_on_a_missing_cell(tmp_path):
    cells = netlists("mirror")
    del cells["mirror3_p_ota"]
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_deck((BENCHES / "mirror.sp").read_text(), cells, tmp_path)


# ------------------------------------------------------------------
# Pair offset
# ------------------------------------------------------------------
def widen(text: str, device: str, factor: float) -> str:
    def scale(match):
        return f"W={float(match.group(1)) * factor:g}"
    return "\n".join(re.sub(r"W=(\S+)", scale, line) if line.startswith(f"X{device}")
                     else line for line in text.splitlines()) + "\n"


SWEEP = """* balance point of one planted pair
Vcm   cm   0  0.9
Vstep cmp  cm 0
Xns   cmp  cm nsa nsb nss 0 pair_n_small
Ins   nss  0  1u
Vnsa  nsa  0  1.2
Vnsb  nsb  0  1.2
.control
dc vstep -20m 20m 0.1m
let difference = i(vnsa) - i(vnsb)
wrdata sweep.txt difference
.endc
.end
"""


@pytest.mark.parametrize("device, sense", [("B", -1), ("A", 1)])
def test_pair_bench_agrees_with_a_swept_balance_point(tmp_path, device, sense):
    cells = netlists("diff_pair")
    cells["pair_n_small"] = widen(cells["pair_n_small"], device, 1.1)
    bench = tmp_path / "bench"
    bench.mkdir()
    values = figures(run_deck((BENCHES / "pair.sp").read_text(), cells, bench),
                     "offset_uv")
    assert len(values) == 4

    # second simulation: the GA step at which both drain currents agree
    sweep = tmp_path / "sweep"
    sweep.mkdir()
    run_deck(SWEEP, {"pair_n_small": cells["pair_n_small"]}, sweep)
    step, difference = numpy.loadtxt(sweep / "sweep.txt", unpack=True)
    order = numpy.argsort(difference)
    balance_uv = 1e6 * numpy.interp(0.0, difference[order], step[order])

    # a wider A acts as a higher GA, and the balance lies at minus the offset
    assert numpy.sign(values[0]) == sense
    assert values[0] == pytest.approx(-balance_uv, rel=0.05)
    assert all(abs(value) < 1 for value in values[1:])


# ------------------------------------------------------------------
# Cascode match
# ------------------------------------------------------------------
def plant_stack(text: str, fingers: int) -> str:
    """Stack B of a cascode netlist with FINGERS of its four."""
    lines = text.splitlines()
    current = [line for line in lines if line.startswith("XMB")]
    cascode = [line for line in lines if line.startswith("XCB")]
    kept = [line for line in lines if line not in current[fingers:] + cascode[fingers:]]
    extra = []
    for index in range(len(current), fingers):
        extra += [current[0].replace("XMB0 ", f"XMB{index} "),
                  cascode[0].replace("XCB0 ", f"XCB{index} ")]
    at = kept.index(current[0])
    return "\n".join(kept[:at] + extra + kept[at:]) + "\n"


@pytest.mark.parametrize("fingers, expected", [(3, -25.0), (5, 25.0)])
def test_cascode_bench_reads_a_planted_stack(tmp_path, fingers, expected):
    # hand values: stack B with 3 or 5 finger pairs beside A's 4, at
    # equal terminal voltages, carries 3/4 or 5/4 of A's 1 uA
    cells = netlists("cascode")
    cells["cascode_n_small"] = plant_stack(cells["cascode_n_small"], fingers)
    values = figures(run_deck((BENCHES / "cascode.sp").read_text(), cells, tmp_path),
                     "match_error_pct")
    assert len(values) == 4
    assert values[0] == pytest.approx(expected, abs=0.05)
    assert all(abs(value) < 0.01 for value in values[1:])


# ------------------------------------------------------------------
# Resistor taps and PNP delta VBE
# ------------------------------------------------------------------
def test_resistor_bench_reads_a_doubled_segment(tmp_path):
    # hand values: segment 2 of res_small drawn twice as long makes the
    # string five segments long, so T1 sits at 4/5 V and T2 at 1/5 V,
    # 50 mV from the 3/4 and 1/4 V of equal segments
    cells = netlists("resistor")
    cells["res_small"] = cells["res_small"].replace("XR2 T1 N2 SUB sky130_fd_pr__res_xhigh_po_0p35 L=5",
                                                    "XR2 T1 N2 SUB sky130_fd_pr__res_xhigh_po_0p35 L=10")
    assert "L=10" in cells["res_small"]
    values = figures(run_deck((BENCHES / "resistor.sp").read_text(), cells, tmp_path),
                     "tap_error_mv")
    assert len(values) == 4
    assert values[0] == pytest.approx(50, abs=1)
    assert values[1] == pytest.approx(-50, abs=1)
    assert all(abs(value) < 0.2 for value in values[2:])


def test_pnp_bench_reads_half_the_e2_devices(tmp_path):
    # hand value: four E2 devices in place of eight give ln 4 / ln 8,
    # two thirds of the delta VBE, so about -33 %
    cells = netlists("pnp")
    kept = [line for line in cells["pnp_3x3"].splitlines()
            if not line.startswith(("XQ6 ", "XQ7 ", "XQ8 ", "XQ9 "))]
    cells["pnp_3x3"] = "\n".join(kept) + "\n"
    values = figures(run_deck((BENCHES / "pnp.sp").read_text(), cells, tmp_path),
                     "delta_vbe_error_pct")
    assert len(values) == 1
    assert values[0] == pytest.approx(-100 / 3, abs=2)


def test_pnp_bench_on_the_drawn_array_is_near_log_eight(tmp_path):
    values = figures(run_deck((BENCHES / "pnp.sp").read_text(), netlists("pnp"), tmp_path),
                     "delta_vbe_error_pct")
    assert len(values) == 1 and abs(values[0]) < 5


# ------------------------------------------------------------------
# Mismatch sigma against Pelgrom
# ------------------------------------------------------------------
def kit_parameter(name: str) -> float:
    text = (kit() / "continuous" / "models_global.spice").read_text()
    match = re.search(rf"^\+ {name} = (\S+)", text, re.MULTILINE)
    assert match, f"{name} not found in the kit"
    return float(match.group(1))


PAIRS = """* thirty pairs at one common mode
Vcm   cm   0  0.9
Vstep cmp  cm 0
{pairs}
.control
op
set reference = $curplot
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
  let balance{$index} = i(vna{$index}) - i(vnb{$index})
end
alter vstep dc = 1m
op
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
  let driven = i(vna{$index}) - i(vnb{$index})
  let offset = 1e3 * {$reference}.balance{$index} / (driven - {$reference}.balance{$index})
  echo "offset_uv = $&offset"
end
.endc
.end
"""


def test_pair_offset_sigma_agrees_with_pelgrom(tmp_path):
    # hand: the kit draws one Vth offset per finger,
    #   sigma = A_VT x k(w, l) / sqrt(w l), A_VT = sw_mm_vth0 in V um,
    # with k the nfet's length and width factor of delvto. Eight
    # fingers of 5/10 a side give sigma_device = sigma_finger / sqrt 8,
    # and the input offset is sqrt 2 times that:
    #   3.356 mV um x 1.0125 / sqrt 50 / sqrt 8 x sqrt 2 = 240 uV
    a_vt = kit_parameter("sw_mm_vth0_sky130_fd_pr__nfet_01v8")
    w, l = 5.0, 10.0
    k = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    hand_uv = 1e6 * a_vt * k / math.sqrt(w * l) / math.sqrt(8) * math.sqrt(2)
    assert hand_uv == pytest.approx(240, abs=1)

    # second simulation: thirty pairs in one deck, each with its own draw
    pairs = "\n".join(f"Xn{index} cmp cm na{index} nb{index} ns{index} 0 pair_n_ota\n"
                      f"In{index} ns{index} 0 1u\n"
                      f"Vna{index} na{index} 0 1.2\n"
                      f"Vnb{index} nb{index} 0 1.2" for index in range(30))
    deck = PAIRS.replace("{pairs}", pairs)
    output = run_deck(deck, {"pair_n_ota": build.render_netlist("pair_n_ota")},
                      tmp_path, section="tt_mm", seed=11)
    offsets = figures(output, "offset_uv")
    assert len(offsets) == 30 and len(set(offsets)) == 30
    sigma = numpy.std(offsets, ddof=1)
    # a 30-sample sigma lies within 25 % of the true one at about 2 sigma
    assert sigma == pytest.approx(hand_uv, rel=0.25)


def test_without_mismatch_the_samples_agree(tmp_path):
    deck = (BENCHES / "pair_mismatch.sp").read_text()
    values = figures(run_deck(deck, netlists("diff_pair"), tmp_path, seed=7), "pair_n_offset_uv")
    assert len(values) == 1 and abs(values[0]) < 1
