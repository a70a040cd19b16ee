# ------------------------------------------------------------------
# taps.py: worst saturation margins for each pair of string taps
# ------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sat  # noqa: E402

# Window of candidates around the drawn taps, in segments from node 6
WINDOW_N  = range(-5, 6)
WINDOW_P  = range(-4, 4)
STRING    = "res_xhigh_po"     # the string's model, in any netlist
ENDS      = ("n6", "n10")
TAPS      = ("bias_n", "bias_p")


class TapError(Exception):
    pass


# ------------------------------------------------------------------
# String
# ------------------------------------------------------------------
def segment(line: str) -> bool:
    """A string segment: ends on two nets, so no shorted dummy."""
    fields = line.split()
    return (len(fields) > 4 and fields[0][:1] in "xX" and STRING in fields[4].lower()
            and fields[1].lower() != fields[2].lower())


def string_nodes(lines: list) -> list:
    """Nodes of RB in order from node 6 to node 10.

    Extraction writes a segment's ends in either order, so the chain is
    walked through each node's neighbours.
    """
    neighbours = {}
    count = 0
    for line in lines:
        if segment(line):
            fields = line.split()
            first, second = fields[1].lower(), fields[2].lower()
            neighbours.setdefault(first, []).append(second)
            neighbours.setdefault(second, []).append(first)
            count += 1
    if not count:
        raise TapError("the netlist has no string segment")
    branches = [node for node, linked in neighbours.items() if len(linked) > 2]
    if branches:
        raise TapError(f"string branches at {branches[0]}")
    nodes = [ENDS[0]]
    while True:
        ahead = [node for node in neighbours.get(nodes[-1], [])
                 if len(nodes) < 2 or node != nodes[-2]]
        if not ahead or nodes[-1] == ENDS[1]:
            break
        nodes.append(ahead[0])
        if len(nodes) > count + 1:
            raise TapError("the string closes on itself")
    if nodes[-1] != ENDS[1] or len(nodes) != count + 1:
        raise TapError(f"the string does not run from {ENDS[0]} to {ENDS[1]} in one chain")
    missing = [tap for tap in TAPS if tap not in nodes]
    if missing:
        raise TapError(f"the string has no {', '.join(missing)} tap")
    return nodes


def retap(text: str, tap_n: int, tap_p: int) -> str:
    """The same netlist with the two taps moved along RB."""
    lines = text.splitlines()
    nodes = string_nodes(lines)
    segments = len(nodes) - 1
    if not 0 < tap_n < tap_p < segments:
        raise TapError(f"taps {tap_n} and {tap_p} do not lie in order inside {segments} segments")
    names = {0: ENDS[0], tap_n: TAPS[0], tap_p: TAPS[1], segments: ENDS[1]}
    renamed = {node: names.get(index, f"rbtap{index}") for index, node in enumerate(nodes)}
    out = []
    for line in lines:
        if segment(line):
            fields = line.split()
            fields[1], fields[2] = renamed[fields[1].lower()], renamed[fields[2].lower()]
            line = " ".join(fields)
        out.append(line)
    return "\n".join(out) + "\n"


def drawn_taps(text: str) -> tuple:
    nodes = string_nodes(text.splitlines())
    return nodes.index(TAPS[0]), nodes.index(TAPS[1]), len(nodes) - 1


# ------------------------------------------------------------------
# Sweep at one point
# ------------------------------------------------------------------
def worst_margins(netlist: Path, header: Path, folder: Path) -> dict:
    """Worst margin in V of the NMOS and of the PMOS devices."""
    folder.mkdir(parents=True, exist_ok=True)
    judged, _ = sat.split_dummies(sat.read_devices(netlist))
    deck = sat.write_deck(str(header), str(netlist), judged, folder)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=sat.TIMEOUT_S, stdin=subprocess.DEVNULL,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error", output, re.MULTILINE):
        (folder / "sat_run.log").write_text(output)
        raise TapError(f"ngspice failed in {folder}")
    idd, values = sat.read_values(output, judged)
    verdicts = sat.judge(values, idd, groups=sat.parallel_groups(judged))
    kinds = {device.name: ("nfet" if "nfet" in device.model else "pfet") for device in judged}
    return {kind: sat.worst([verdict for verdict in verdicts if kinds[verdict.name] == kind]).margin_v
            for kind in ("nfet", "pfet")}


def main() -> int:
    try:
        names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise TapError(f"{', '.join(missing)} not set")
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        text = netlist.read_text()
        tap_n, tap_p, segments = drawn_taps(text)
        print(f"drawn_tap_n = {tap_n}\ndrawn_tap_p = {tap_p}\nsegments = {segments}")
        for step_n in WINDOW_N:
            for step_p in WINDOW_P:
                candidate_n, candidate_p = tap_n + step_n, tap_p + step_p
                if not 0 < candidate_n < candidate_p < segments:
                    continue
                run = folder / f"n{candidate_n}_p{candidate_p}"
                run.mkdir(exist_ok=True)
                copy = run / "cells.spice"
                copy.write_text(retap(text, candidate_n, candidate_p))
                margins = worst_margins(copy, Path(os.environ["SIGNOFF_HEADER"]), run)
                for kind, margin in margins.items():
                    print(f"taps_n{candidate_n}_p{candidate_p}_{kind}_mv = {1e3 * margin:.3f}")
        return 0
    except (TapError, sat.SatError, OSError, subprocess.TimeoutExpired) as error:
        print(f"taps: ERROR {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
