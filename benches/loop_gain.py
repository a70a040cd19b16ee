# ------------------------------------------------------------------
# loop_gain.py: loop gain of the OTA's self-biased reference
# ------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

CELL        = "ota"
PORTS       = "vdd 0 inp out out"     # VDD VSS INP INN OUT, follower
NODES       = ("n6", "n10")
SWEEP       = "dec 20 1 1g"
INDUCTOR_H  = 1e9
CAPACITOR_F = 1
GATE        = "loop_gate"
INJECT      = "loop_inject"
TIMEOUT_S   = 600


class LoopError(Exception):
    pass


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------
def logical_lines(text: str) -> list:
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise LoopError(f"line {number}: continuation before any line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_cell(path: Path, cell: str = CELL) -> tuple:
    """Ports and body lines of the cell's subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no netlist at {path}")
    ports, body, inside = None, [], False
    for number, line in logical_lines(path.read_text(errors="replace")):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            if ports is not None:
                raise LoopError(f"{path}:{number}: subcircuit {cell} defined twice")
            ports, inside = fields[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append((number, line))
    if ports is None:
        raise LoopError(f"{path} has no subcircuit {cell}")
    if inside:
        raise LoopError(f"{path}: subcircuit {cell} has no .ends")
    return ports, body


def mos_nets(line: str) -> tuple:
    """Drain, gate, source and bulk of a MOS instance, else None."""
    fields = line.split()
    if not fields or fields[0][0].lower() != "x":
        return None
    positional = []
    for field in fields:
        if "=" in field:
            break
        positional.append(field)
    if len(positional) < 2 or "fet" not in positional[-1].lower():
        return None
    if len(positional) != 6:
        raise LoopError(f"MOS instance does not parse: {line.strip()}")
    return tuple(positional[1:5])


def break_loop(ports: list, body: list, node: str) -> tuple:
    """Subcircuit text with the gates on NODE moved, and their names."""
    node = node.lower()
    if len(ports) != 5:
        raise LoopError(f"{CELL} has {len(ports)} ports, not VDD VSS INP INN OUT")
    nets = {field.lower() for _, line in body for field in line.split()[1:] if "=" not in field}
    nets |= {port.lower() for port in ports}
    taken = sorted(net for net in nets if net in (GATE, INJECT) or net.startswith("load_"))
    if taken:
        raise LoopError(f"net {', '.join(taken)} already exists in {CELL}")
    vss = ports[1]
    moved, kept, replicas, buffered = [], [], [], {}
    for _, line in body:
        terminals = mos_nets(line)
        if terminals is None or terminals[1].lower() != node:
            kept.append(line)
            continue
        fields = line.split()
        moved.append(fields[0])
        kept.append(" ".join([fields[0], fields[1], GATE] + fields[3:]))
        # The break takes the gates' load off the node. A replica on the
        # node puts it back; its other terminals sit on buffered copies
        # of their nets, so its current flows into the buffers.
        copies = []
        for net in (terminals[0], terminals[2], terminals[3]):
            buffered.setdefault(net.lower(), net)
            copies.append(f"load_{net.lower()}")
        replicas.append(" ".join([f"XLOAD_{fields[0]}", copies[0], fields[2], copies[1],
                                  copies[2]] + fields[5:]))
    if not moved:
        raise LoopError(f"no MOS gate on {node} in {CELL}")
    lines = [f".subckt {CELL}_break_{node} {' '.join(ports)} {INJECT}"] + kept
    lines += ["* gate load replicas"] + replicas
    lines += [f"E_load_{key} load_{key} {vss} {net} {vss} 1" for key, net in buffered.items()]
    lines += [f"L_break {node} {GATE} {INDUCTOR_H:g}",
              f"C_break {GATE} {INJECT} {CAPACITOR_F:g}",
              ".ends"]
    return "\n".join(lines) + "\n", moved


# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------
def write_deck(header: str, netlist: str, cell_text: str, node: str, folder: Path) -> Path:
    lines = [f"* loop_{node}: return ratio of the reference loop at {node}",
             f".include {header}", f".include {netlist}", cell_text.rstrip(),
             "Vdd      vdd      0   {vdd}",
             "Vcm      inp      0   {vdd/2}",
             f"Vinject  {INJECT}  0   dc 0 ac 1",
             f"Xdut     {PORTS}  {INJECT}  {CELL}_break_{node}",
             "Cl       out      0   {cload}",
             ".control",
             f"ac {SWEEP}",
             f"let ratio = -v(xdut.{node}) / v(xdut.{GATE})",
             "set wr_singlescale",
             "set wr_vecnames",
             "wrdata ratio.txt real(ratio) imag(ratio)",
             ".endc", ".end"]
    deck = folder / f"loop_{node}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(deck: Path) -> list:
    """(frequency, complex ratio) over the sweep."""
    folder = deck.parent
    table = folder / "ratio.txt"
    table.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=TIMEOUT_S, stdin=subprocess.DEVNULL,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    log = deck.with_suffix(".log")
    log.write_text(output)
    if result.returncode != 0 or re.search(r"^(Error|.*error:)", output, re.MULTILINE | re.IGNORECASE):
        raise LoopError(f"ngspice failed, see {log}")
    if not table.is_file():
        raise LoopError(f"ngspice wrote no {table}")
    return read_table(table.read_text())


def read_table(text: str) -> list:
    rows = text.split("\n")[1:]
    points = []
    for row in rows:
        if not row.strip():
            continue
        try:
            frequency, real, imaginary = (float(field) for field in row.split())
        except ValueError:
            raise LoopError(f"row does not parse: {row.strip()}") from None
        points.append((frequency, complex(real, imaginary)))
    if len(points) < 2:
        raise LoopError("the sweep wrote fewer than two points")
    if not all(math.isfinite(abs(value)) and abs(value) > 0 for _, value in points):
        raise LoopError("the loop gain is zero or not finite")
    return points


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def unwrapped_phases(points: list) -> list:
    """Phase in degrees, continuous from the first point."""
    phases, previous = [], None
    for _, value in points:
        phase = math.degrees(math.atan2(value.imag, value.real))
        if previous is not None:
            phase += 360 * round((previous - phase) / 360)
        phases.append(phase)
        previous = phase
    return phases


def figures(points: list) -> dict:
    """Low-frequency gain and phase, unity crossings, phase margin."""
    magnitudes = [abs(value) for _, value in points]
    phases = unwrapped_phases(points)
    if magnitudes[-1] >= 1:
        raise LoopError(f"|T| is {magnitudes[-1]:.3g} at {points[-1][0]:.3g} Hz, "
                        "the sweep ends above unity")
    result = {"gain_db": 20 * math.log10(magnitudes[0]), "phase_deg": phases[0]}
    crossings = []
    for index in range(1, len(points)):
        if (magnitudes[index - 1] < 1) == (magnitudes[index] < 1):
            continue
        # interpolation in log frequency and log magnitude
        share = -math.log(magnitudes[index - 1]) / math.log(magnitudes[index] / magnitudes[index - 1])
        low, high = points[index - 1][0], points[index][0]
        frequency = low * (high / low) ** share
        phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
        crossings.append((frequency, phase))
    result["crossings"] = len(crossings)
    if crossings:
        # the margin of the last crossing from above, where |T| leaves 1 for good
        frequency, phase = crossings[-1]
        result["crossing_khz"] = frequency / 1e3
        result["pm_deg"] = 180 + phase - 360 * round(phases[0] / 360)
    return result


def report(node: str, result: dict) -> str:
    lines = [f"loop_{node}_{key} = {value:.6g}" for key, value in result.items()]
    return "\n".join(lines) + "\n"


def run(netlist: Path, header: Path, folder: Path, nodes=NODES) -> str:
    ports, body = read_cell(netlist)
    text = ""
    for node in nodes:
        cell_text, moved = break_loop(ports, body, node)
        text += f"* {node}: {len(moved)} gates moved to {GATE}\n"
        subfolder = folder / f"loop_{node}"
        subfolder.mkdir(parents=True, exist_ok=True)
        deck = write_deck(str(Path(header).resolve()), str(Path(netlist).resolve()),
                          cell_text, node, subfolder)
        text += report(node, figures(simulate(deck)))
    return text


def main() -> int:
    try:
        names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise LoopError(f"{', '.join(missing)} not set")
        sys.stdout.write(run(Path(os.environ["SIGNOFF_NETLIST"]),
                             Path(os.environ["SIGNOFF_HEADER"]),
                             Path(os.environ["SIGNOFF_DIR"])))
        return 0
    except (LoopError, subprocess.TimeoutExpired, OSError) as error:
        print(f"loop_gain: ERROR {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
