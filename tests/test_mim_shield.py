# ------------------------------------------------------------------
# test_mim_shield.py: C1 route shield against the drawn ratio
# ------------------------------------------------------------------
import re
from pathlib import Path

from eldgrain import magic
from eldgrain.primitives import mim
from test_benches import BENCHES, figures, run_deck

# ------------------------------------------------------------------
# Draws and bench
# ------------------------------------------------------------------
UNIT        = 2000                  # nm, as mim_1_100
# Pairs of ratios for the bench's two arrays. 1:24 failed the
# threshold of 18 that release 0.1 drew by, and stays in.
RATIOS      = [([1, 12], [1, 24]),
               ([1, 48], [1, 76])]
VARIANTS    = {"shielded":   1,     # forced SHIELD_RATIO
               "unshielded": 10 ** 6}
# the bench's arrays a and b: cell, drawn ratio
BENCH_CELLS = (("a", "mim_1_10", 10), ("b", "mim_1_100", 100))

NETLIST_LINES = (
    "ext2spice lvs",
    "ext2spice hierarchy off",
    "ext2spice subcircuit top on",
    "ext2spice cthresh 0",
    "ext2spice merge none",
)


def cell_name(ratio: list) -> str:
    return f"mim_{ratio[0]}_{ratio[1]}"


# ------------------------------------------------------------------
# Drawn and extracted by Magic
# ------------------------------------------------------------------
def draw(ratio: list, folder: Path) -> tuple:
    """Shield taps and extracted netlist of one array"""
    name = cell_name(ratio)
    folder.mkdir(parents=True)
    array, _, _ = mim.generate("cap_mim_m3_1", unit=UNIT, ratio=ratio)
    script = magic.Script(name)
    array.draw(script)
    mag, gds = folder / f"{name}.mag", folder / f"{name}.gds"
    (folder / "draw.tcl").write_text(script.finish(mag, gds))
    log = magic.run(folder / "draw.tcl", folder / "draw.log", cwd=folder)
    assert re.findall(r"magic drc count = (\d+)", log) == ["0"], f"{folder}: DRC errors"

    # netlist with every capacitance
    netlist = folder / f"{name}.spice"
    magic.extract(name, gds, folder, folder / "extract.log", netlist_options=NETLIST_LINES)
    text = netlist.read_text()
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE), f"{netlist}: merged units"

    # Magic leaves the substrate an internal node with no DC path, which
    # ngspice cannot solve; in a chip it sits on ground, so a 1 mohm tie
    # puts it there, as signoff does for an untied substrate.
    substrate, = re.findall(r'^substrate "([^"]+)"', (folder / f"{name}.ext").read_text(),
                            re.MULTILINE)
    assert text.rstrip().endswith(".ends")
    text = text.rstrip()[:-len(".ends")] + f"Rsubstrate {substrate} 0 1m\n.ends\n"
    return array.wiring.taps, text


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------
def retarget(bench: str, ratios: list) -> str:
    """The bench's two arrays swapped for other ratios"""
    for (letter, cell, drawn), ratio in zip(BENCH_CELLS, ratios, strict=True):
        bench, cells = re.subn(rf"\b{cell}\b", cell_name(ratio), bench)
        bench, errors = re.subn(rf"(ratio_{letter} / ){drawn}\b", rf"\g<1>{ratio[1]}", bench)
        assert (cells, errors) == (2, 1), f"benches/mim.sp no longer holds {cell} as expected"
    return bench


def ratio_errors(variant: str, folder: Path, monkeypatch) -> dict:
    """Per cent ratio error of every array, one ngspice run a pair"""
    monkeypatch.setattr(mim, "SHIELD_RATIO", VARIANTS[variant])
    errors = {}
    for pair in RATIOS:
        netlists = {}
        for ratio in pair:
            taps, netlists[cell_name(ratio)] = draw(ratio, folder / cell_name(ratio))
            assert bool(taps) == (variant == "shielded"), f"{variant} {ratio}: taps {taps}"
        bench = folder / f"bench_{cell_name(pair[0])}"
        bench.mkdir()
        deck = retarget((BENCHES / "mim.sp").read_text(), list(pair))
        values = figures(run_deck(deck, netlists, bench), "ratio_error_pct")
        assert len(values) == 2
        errors.update(zip((cell_name(ratio) for ratio in pair), values))
    return errors


# ------------------------------------------------------------------
# Threshold
# ------------------------------------------------------------------
def test_the_generator_shields_where_the_shield_pays(tmp_path, monkeypatch):
    threshold = mim.SHIELD_RATIO
    ratios = [ratio for pair in RATIOS for ratio in pair]
    # cases on both sides of the drawn threshold
    assert any(ratio[1] < threshold * ratio[0] for ratio in ratios)
    assert any(ratio[1] >= threshold * ratio[0] for ratio in ratios)
    errors = {variant: ratio_errors(variant, tmp_path / variant, monkeypatch)
              for variant in VARIANTS}

    # figures for the README
    rows = [f"{'ratio':<6} {'shielded %':>11} {'unshielded %':>13}  smaller     drawn"]
    misses = []
    for ratio in ratios:
        drawn = "shielded" if ratio[1] >= threshold * ratio[0] else "unshielded"
        shielded = errors["shielded"][cell_name(ratio)]
        unshielded = errors["unshielded"][cell_name(ratio)]
        smaller = "shielded" if abs(shielded) < abs(unshielded) else "unshielded"
        label = f"{ratio[0]}:{ratio[1]}"
        rows.append(f"{label:<6} {shielded:>+11.3f} {unshielded:>+13.3f}  {smaller:<12}{drawn}")
        if smaller != drawn:
            misses.append(f"{label} {smaller} is smaller, SHIELD_RATIO {threshold} "
                          f"draws {drawn}")
    print(f"\nMiM ratio error, tt, 27 C, unit {UNIT} nm, benches/mim.sp")
    print("\n".join(rows))
    assert not misses, "; ".join(misses)
