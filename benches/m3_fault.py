# ------------------------------------------------------------------
# m3_fault.py: M3 tail fault in four readings at one corner
# ------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sat  # noqa: E402
from eldgrain import sizing  # noqa: E402

CELL = "ota"

# The review's readings are for a 2:3 mirror of single units; the OTA
# draws 8:12 fingers. M5 keeps its 12 fingers, so an M4 fault also
# skews the M4:M5 mirror that feeds the output.
READINGS = {
    # reading      removed finger lines                       drawn q
    "healthy":    (),                                         # 8/12
    "m3_less":    ("XM3_7",),                                 # 7/12
    "m4_less":    ("XM4_11",),                                # 8/11
    "m3_third":   ("XM3_4", "XM3_5", "XM3_6", "XM3_7"),       # 4/12
    "m4_equal":   ("XM4_8", "XM4_9", "XM4_10", "XM4_11"),     # 8/8
}
NMOS_Q    = "q M3/M4"
NMOS_NINE = "(9) M6/M1"


class FaultError(Exception):
    pass


# ------------------------------------------------------------------
# Netlist surgery
# ------------------------------------------------------------------
def remove_fingers(text: str, names: tuple, cell: str = CELL) -> str:
    """The netlist with the named instance lines of CELL left out."""
    wanted = {name.lower() for name in names}
    kept, found, inside, seen_cell = [], {}, False, False
    dropping = False
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if number == 1:
                raise FaultError("line 1: continuation before any line")
            # continuation of the line above
            if not dropping:
                kept.append(line)
            continue
        dropping = False
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            inside, seen_cell = True, True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword in wanted:
            if keyword in found:
                raise FaultError(f"line {number}: {fields[0]} is named twice "
                                 f"(first at line {found[keyword]})")
            found[keyword] = number
            dropping = True
            continue
        kept.append(line)
    if not seen_cell:
        raise FaultError(f"the netlist has no subcircuit {cell}")
    if inside:
        raise FaultError(f"subcircuit {cell} has no .ends")
    missing = sorted(wanted - set(found))
    if missing:
        raise FaultError(f"subcircuit {cell} has no {', '.join(missing)} to remove")
    return "\n".join(kept) + "\n"


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
def simulate(deck: Path) -> str:
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True, timeout=sat.TIMEOUT_S,
                            stdin=subprocess.DEVNULL,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    log = deck.with_suffix(".log")
    log.write_text(output)
    if result.returncode != 0 or re.search(r"^(Error|.*error:)", output,
                                           re.MULTILINE | re.IGNORECASE):
        raise FaultError(f"ngspice failed, see {log}")
    return output


# same circuit as benches/ac.sp, read at 1 Hz only
def write_gain_deck(header: Path, netlist: Path, folder: Path) -> Path:
    lines = ["* m3_fault: open-loop gain at 1 Hz",
             f".include {header}", f".include {netlist}",
             "Vdd   vdd   0     {vdd}",
             "Vcm   cm    0     {vdd/2}",
             "Vin   inp   cm    dc 0 ac 1",
             f"Xdut  vdd   0     inp inn out  {CELL}",
             "Lfb   out   inn   1e9",
             "Cfb   inn   0     1",
             "Cl    out   0     {cload}",
             ".control",
             "ac lin 1 1 1",
             "let gain = vdb(out)",
             'echo "gain_db = $&gain"',
             ".endc", ".end"]
    deck = folder / "gain_run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_gain(output: str) -> float:
    values = re.findall(r"^gain_db = (\S+)\s*$", output, re.MULTILINE)
    if len(values) != 1:
        raise FaultError(f"the gain run printed {len(values)} gains, not one")
    try:
        gain = float(values[0])
    except ValueError:
        raise FaultError(f"gain {values[0]} is not a number") from None
    if gain != gain or abs(gain) == float("inf"):
        raise FaultError(f"gain {gain} is not a finite number")
    return gain


def unsaturated(header: Path, netlist: Path, folder: Path) -> int:
    judged, _ = sat.split_dummies(sat.read_devices(netlist))
    deck = sat.write_deck(str(header), str(netlist), judged, folder)
    idd, values = sat.read_values(simulate(deck), judged)
    verdicts = sat.judge(values, idd, sat.MARGIN_V, sat.parallel_groups(judged))
    return sum(verdict.state != "saturated" for verdict in verdicts)


def drawn(netlist: Path) -> tuple:
    """NMOS drawn q, its constraint (9) margin and the failing findings."""
    findings = {finding.name: finding for finding in sizing.check_drawn(netlist)}
    for name in (NMOS_Q, NMOS_NINE):
        if name not in findings:
            raise FaultError(f"the sizing check gave no finding {name}")
    q = findings[NMOS_Q].value
    margin = sizing.constraint_9_bound(q) - findings[NMOS_NINE].value
    return q, margin, sum(not finding.passed for finding in findings.values())


def measure(netlist: Path, header: Path) -> dict:
    place = netlist.parent
    for run in ("gain", "sat"):
        (place / run).mkdir(exist_ok=True)
    q, margin, fails = drawn(netlist)
    return dict(gain_db=read_gain(simulate(write_gain_deck(header, netlist, place / "gain"))),
                unsaturated=unsaturated(header, netlist, place / "sat"),
                q=q, constraint_9_margin=margin, sizing_fails=fails)


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
def report(figures: dict) -> str:
    healthy = figures["healthy"]["gain_db"]
    lines = []
    for reading, values in figures.items():
        lines.append(f"{reading}_gain_db = {values['gain_db']:.4f}")
        if reading != "healthy":
            lines.append(f"{reading}_gain_drop_db = {healthy - values['gain_db']:.4f}")
        lines += [f"{reading}_unsaturated = {values['unsaturated']}",
                  f"{reading}_q = {values['q']:.4f}",
                  f"{reading}_constraint_9_margin = {values['constraint_9_margin']:.4f}",
                  f"{reading}_sizing_fails = {values['sizing_fails']}"]
    return "\n".join(lines) + "\n"


def run(netlist: Path, header: Path, folder: Path) -> str:
    if not netlist.is_file():
        raise FaultError(f"no netlist at {netlist}")
    text = netlist.read_text(errors="replace")
    # all copies before any run
    copies = {}
    for reading, names in READINGS.items():
        copy = folder.resolve() / reading / "cells.spice"
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(remove_fingers(text, names))
        sat.read_devices(copy)
        copies[reading] = copy
    return report({reading: measure(copy, header.resolve())
                   for reading, copy in copies.items()})


def main() -> int:
    try:
        names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise FaultError(f"{', '.join(missing)} not set")
        sys.stdout.write(run(Path(os.environ["SIGNOFF_NETLIST"]),
                             Path(os.environ["SIGNOFF_HEADER"]),
                             Path(os.environ["SIGNOFF_DIR"])))
        return 0
    except (FaultError, sat.SatError, sizing.SizingError,
            subprocess.TimeoutExpired, OSError) as error:
        print(f"m3_fault: ERROR {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
