# ------------------------------------------------------------------
# sizing.py: self-biasing equations and the drawn-size check
# ------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import minimize_scalar

# ------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------
Q_DESIGN      = 2 / 3       # I_D3 / I_D4, drawn as 2:3 unit fingers
Q_TOLERANCE   = 0.01        # drawn q against the design q, relative
Q_RANGE       = (0.0, 2.0)  # open interval of equation (8)


class SizingError(Exception):
    pass


def checked_q(q) -> float:
    try:
        q = float(q)
    except (TypeError, ValueError):
        raise SizingError(f"q {q!r} is not a number") from None
    if not Q_RANGE[0] < q < Q_RANGE[1]:
        raise SizingError(f"q {q} lies outside ({Q_RANGE[0]:g}, {Q_RANGE[1]:g})")
    return q


def checked_positive(name: str, value) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SizingError(f"{name} {value!r} is not a number") from None
    if not value > 0 or math.isinf(value):
        raise SizingError(f"{name} {value} is not a positive number")
    return value


# ------------------------------------------------------------------
# Equations (14), (15) and constraint (9)
# ------------------------------------------------------------------
# From "A Self-Biased High Performance Folded Cascode CMOS Op-Amp",
# Section 2. Constraint (9) was derived for the paper's four-diode
# stack and is kept as the plan asks, beside the saturation bench.
def slew_ratio_external(q) -> float:
    """Equation (14): i_o1 / I_tot of the externally biased op-amp."""
    q = checked_q(q)
    return (1 + min(1.0, 1 / q - 0.5)) * q / (2 + q)


def slew_ratio_self_biased(q, theta=1.0) -> float:
    """Equation (15): i_o2 / I_tot, theta = beta4 / beta6."""
    q = checked_q(q)
    theta = checked_positive("theta", theta)
    if q >= 2:
        raise SizingError(f"q {q} leaves 1 - q/2 negative")
    bracket = ((1 + math.sqrt((1 - q / 2) * theta))
               / (1 + 2 * math.sqrt(theta) + math.sqrt(1 + q)))
    return (1 + min(1 / q, 1 + q)) * 4 * q / (2 + q) * bracket ** 2


def best_q(theta=1.0) -> float:
    """The q that maximises equation (15), found numerically."""
    theta = checked_positive("theta", theta)
    result = minimize_scalar(lambda q: -slew_ratio_self_biased(q, theta),
                             bounds=(0.05, 1.95), method="bounded",
                             options={"xatol": 1e-7})
    if not result.success:
        raise SizingError(f"no maximum of equation (15) found: {result.message}")
    return float(result.x)


def constraint_9_bound(q) -> float:
    """Largest beta6 / beta1 that constraint (9) allows."""
    return 2 / checked_q(q) - 1


def constraint_9_margin(beta6, beta1, q) -> float:
    """Bound less beta6 / beta1; negative where (9) is broken."""
    beta6 = checked_positive("beta6", beta6)
    beta1 = checked_positive("beta1", beta1)
    return constraint_9_bound(q) - beta6 / beta1


# ------------------------------------------------------------------
# Design point of the OTA
# ------------------------------------------------------------------
# Sizes in um. Matched devices of the paper's (1) and (2) share one
# entry. M3 and M3a take Q_DESIGN times the fingers of M4 and M10, so
# the 2:3 ratio is drawn in unit fingers of one size.
DEVICES = {
    # role         kind    width  length  fingers  matched
    "M1":         ("nfet",  5.0,   10.0,    8,      "M2"),
    "M1a":        ("pfet",  14.0,  3.5,     8,      "M2a"),
    "M4":         ("nfet",  8.0,   12.0,    12,     "M5"),
    "M10":        ("pfet",  3.0,   6.0,     12,     "M11"),
    "M6":         ("nfet",  1.5,   1.0,     4,      "M7"),
    "M8":         ("pfet",  12.0,  1.0,     4,      "M9"),
}
TAILS = {"M3": "M4", "M3a": "M10"}

# RB of the left branch, counted in segments from node 6. At fs,
# 85 C the PMOS side has only VSG10 for VSD8 + VSD10, so the bias_p
# tap sits three half-length segments below node 10. The taps are
# those that python -m eldgrain.sizing taps chooses.
STRING = {
    "segment":    2.5,      # um of res_xhigh_po_0p35 a segment
    "segments":   48,
    "tap_n":      20,       # bias of M6 and M7, above node 6
    "tap_p":      45,       # bias of M8 and M9, 3 below node 10
}

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8_lvt"}
RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po_0p35"


def design_sizes(devices: dict = None, string: dict = None, q: float = Q_DESIGN) -> dict:
    """Every device of the OTA with its drawn size, checked."""
    devices = DEVICES if devices is None else devices
    string = STRING if string is None else string
    q = checked_q(q)
    sizes = {}
    for role, (kind, width, length, fingers, matched) in devices.items():
        if kind not in MODELS:
            raise SizingError(f"{role} has an unknown kind {kind!r}")
        entry = dict(model=MODELS[kind], width=checked_positive(f"{role} width", width),
                     length=checked_positive(f"{role} length", length), fingers=fingers)
        if not isinstance(fingers, int) or fingers < 1:
            raise SizingError(f"{role} needs a whole positive finger count, got {fingers!r}")
        sizes[role] = entry
        sizes[matched] = dict(entry)
    for tail, mirror in TAILS.items():
        if mirror not in sizes:
            raise SizingError(f"tail {tail} needs its mirror {mirror}")
        fingers = q * sizes[mirror]["fingers"]
        if abs(fingers - round(fingers)) > 1e-9 or round(fingers) < 1:
            raise SizingError(f"q {q:.4f} of {sizes[mirror]['fingers']} {mirror} fingers "
                              f"is no whole finger count for {tail}")
        sizes[tail] = dict(sizes[mirror], fingers=int(round(fingers)))
    for cascode, input_device in (("M6", "M1"), ("M8", "M1a")):
        beta6 = sizes[cascode]["fingers"] * sizes[cascode]["width"] / sizes[cascode]["length"]
        beta1 = sizes[input_device]["fingers"] * sizes[input_device]["width"] / sizes[input_device]["length"]
        if constraint_9_margin(beta6, beta1, q) < 0:
            raise SizingError(f"{cascode}/{input_device} = {beta6 / beta1:.4f} breaks constraint (9), "
                              f"bound {constraint_9_bound(q):.4f}")
    segments = string["segments"]
    if not (isinstance(segments, int) and 0 < string["tap_n"] < string["tap_p"] < segments):
        raise SizingError(f"string taps {string['tap_n']} and {string['tap_p']} do not lie "
                          f"in order inside {segments} segments")
    return {"q": q, "devices": sizes,
            "string": dict(string, model=RESISTOR_MODEL,
                           length=checked_positive("segment", string["segment"]))}


# ------------------------------------------------------------------
# Net names of the OTA
# ------------------------------------------------------------------
# Nodes 6 and 10 keep the paper's numbers. The folding nodes are the
# drains of M4 and M10, where the input pairs fold. Each role is found
# in a flat netlist by its gate and one of its diffusion nets.
ROLES = {
    # role   kind     gate       diffusion
    "M1":   ("nfet",  "inp",     "tail_n"),
    "M1a":  ("pfet",  "inp",     "tail_p"),
    "M3":   ("nfet",  "n6",      "tail_n"),
    "M4":   ("nfet",  "n6",      "fold_n1"),
    "M6":   ("nfet",  "bias_n",  "fold_n1"),
    "M3a":  ("pfet",  "n10",     "tail_p"),
    "M10":  ("pfet",  "n10",     "fold_p1"),
    "M8":   ("pfet",  "bias_p",  "fold_p1"),
}


@dataclass
class Device:
    line:    int
    nets:    tuple              # drain, gate, source, bulk
    model:   str
    width:   float              # um, multipliers included
    length:  float              # um


# ------------------------------------------------------------------
# Flat netlist
# ------------------------------------------------------------------
PARAMETER   = re.compile(r"^([a-z]+)=(.+)$", re.IGNORECASE)
MULTIPLIERS = ("m", "mult")     # ngspice's instance m, the kit's mult
FINGERS     = "nf"


def parameter_value(path, number, field, text) -> float:
    # plain um, as Magic writes them, or with a u suffix
    value = text[:-1] if text[-1:] in "uU" else text
    try:
        value = float(value)
    except ValueError:
        raise SizingError(f"{path}:{number}: {field} is not a number") from None
    if not value > 0 or math.isinf(value):
        raise SizingError(f"{path}:{number}: {field} is not a positive number")
    return value


def read_devices(path: Path) -> list:
    """MOS lines of a flat netlist, as Magic or a template writes them."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no netlist at {path}")
    lines, numbers = [], []
    for number, text in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
            numbers.append(number)
    devices, names = [], {}
    for number, text in zip(numbers, lines):
        fields = text.split()
        if not fields or not fields[0][0] in "xX" or not any("fet" in field for field in fields):
            continue
        # one flat cell, so a repeated name is a netlist read twice
        name = fields[0].lower()
        if name in names:
            raise SizingError(f"{path}:{number}: device {fields[0]} is named twice "
                              f"(first at line {names[name]})")
        names[name] = number
        if len(fields) < 6:
            raise SizingError(f"{path}:{number}: device line does not parse: {text.strip()}")
        model = fields[5]
        if "fet" not in model:
            raise SizingError(f"{path}:{number}: the sixth field {model} is no MOS model")
        sizes, multiplier = {}, 1
        for field in fields[6:]:
            match = PARAMETER.match(field)
            if not match:
                continue
            key, value = match.group(1).lower(), match.group(2)
            if key in ("w", "l"):
                sizes[key] = parameter_value(path, number, field, value)
            elif key in MULTIPLIERS:
                count = parameter_value(path, number, field, value)
                if count != int(count):
                    raise SizingError(f"{path}:{number}: {field} is not a whole count")
                multiplier *= int(count)
            elif key == FINGERS and parameter_value(path, number, field, value) != 1:
                # The kit's models read W as the sum of nf fingers, netgen
                # may split it; the drawn q must not hang on either reading.
                raise SizingError(f"{path}:{number}: {field} is refused, "
                                  f"write one line a finger")
        if set(sizes) != {"w", "l"}:
            raise SizingError(f"{path}:{number}: device has no positive W and L: {text.strip()}")
        # SPICE names are case-blind, Magic keeps the labels' case
        devices.append(Device(number, tuple(net.lower() for net in fields[1:5]), model,
                              sizes["w"] * multiplier, sizes["l"]))
    if not devices:
        raise SizingError(f"{path} holds no MOS device")
    return devices


def role_devices(devices: list, role: str) -> list:
    kind, gate, diffusion = ROLES[role]
    chosen = [device for device in devices
              if kind in device.model and device.nets[1] == gate
              and diffusion in (device.nets[0], device.nets[2])]
    if not chosen:
        raise SizingError(f"no {kind} device with gate {gate} on {diffusion} for {role}")
    return chosen


def beta(devices: list, role: str) -> tuple:
    """Summed W/L of a role's fingers and their one length."""
    chosen = role_devices(devices, role)
    lengths = {device.length for device in chosen}
    if len(lengths) > 1:
        raise SizingError(f"{role} has fingers of lengths {sorted(lengths)}")
    return sum(device.width / device.length for device in chosen), lengths.pop()


# ------------------------------------------------------------------
# Drawn-size check
# ------------------------------------------------------------------
@dataclass
class Finding:
    name:    str
    value:   float
    limit:   str
    passed:  bool


def check_drawn(path: Path, q_design: float = Q_DESIGN) -> list:
    """Drawn q of both tails and constraint (9) of both sides."""
    q_design = checked_q(q_design)
    devices = read_devices(path)
    values = {role: beta(devices, role) for role in ROLES}
    findings = []
    for tail, mirror in (("M3", "M4"), ("M3a", "M10")):
        q = values[tail][0] / values[mirror][0]
        error = q / q_design - 1
        findings.append(Finding(f"q {tail}/{mirror}", q,
                                f"{q_design:.4f} within {Q_TOLERANCE:.0%}",
                                abs(error) <= Q_TOLERANCE))
        same = math.isclose(values[tail][1], values[mirror][1], rel_tol=1e-9)
        findings.append(Finding(f"L {tail} = L {mirror}", values[tail][1],
                                f"{values[mirror][1]:g} um", same))
    for cascode, input_device, tail, mirror in (("M6", "M1", "M3", "M4"),
                                                ("M8", "M1a", "M3a", "M10")):
        q = values[tail][0] / values[mirror][0]
        if not Q_RANGE[0] < q < Q_RANGE[1]:
            findings.append(Finding(f"(9) {cascode}/{input_device}", q,
                                    "q inside (0, 2)", False))
            continue
        ratio = values[cascode][0] / values[input_device][0]
        bound = constraint_9_bound(q)
        findings.append(Finding(f"(9) {cascode}/{input_device}", ratio,
                                f"at most {bound:.4f}", ratio <= bound))
    return findings


def format_findings(findings: list) -> str:
    width = max(len(finding.name) for finding in findings)
    lines = [f"{finding.name:<{width}}  {finding.value:10.4f}  {finding.limit:<22}  "
             f"{'pass' if finding.passed else 'FAIL'}" for finding in findings]
    failed = sum(not finding.passed for finding in findings)
    lines.append("sizing: PASS" if not failed else f"sizing: FAIL ({failed} of {len(findings)})")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
# ------------------------------------------------------------------
# Tap choice from simulated margins
# ------------------------------------------------------------------
# benches/taps.py prints, for every pair of taps near the drawn one,
# the worst saturation margin of the NMOS and of the PMOS devices at
# one point, and signoff sim keeps each point's output in a folder of
# its own (command.log). tap_n trades M4 against M6 and tap_p M8
# against M10, so each side's worst over every point is kept apart.
# The best pair has the greatest lesser side, and among pairs within
# TAP_TIE_MV of it the greatest other side (R7, R12). Without the tie
# a few uV of coupling from tap_n into the PMOS side would pick tap_n.
TAP_TIE_MV = 1.0
TAP_FIGURE = re.compile(r"^taps_n(\d+)_p(\d+)_(nfet|pfet)_mv = (\S+)$")
SIDES      = ("nfet", "pfet")


def read_tap_margins(folder: Path) -> dict:
    """Point name to {(tap_n, tap_p): {side: margin in mV}}."""
    folder = Path(folder)
    logs = sorted(folder.glob("*/command.log"))
    if not logs:
        raise SizingError(f"no point of the taps bench under {folder}")
    points = {}
    for log in logs:
        margins = {}
        for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
            if not line.startswith("taps_"):
                continue
            match = TAP_FIGURE.match(line.strip())
            if not match:
                raise SizingError(f"{log}:{number}: line does not parse: {line.strip()}")
            try:
                value = float(match.group(4))
            except ValueError:
                raise SizingError(f"{log}:{number}: margin {match.group(4)} is not a number") from None
            taps = (int(match.group(1)), int(match.group(2)))
            margins.setdefault(taps, {})[match.group(3)] = value
        if not margins:
            raise SizingError(f"{log} holds no tap margin")
        lacking = [taps for taps, sides in margins.items() if set(sides) != set(SIDES)]
        if lacking:
            raise SizingError(f"{log}: taps {lacking[0]} lack a side")
        points[log.parent.name] = margins
    candidates = {frozenset(margins) for margins in points.values()}
    if len(candidates) != 1:
        raise SizingError("the points do not share one set of candidate taps")
    return points


def choose_taps(points: dict) -> list:
    """(lesser side, greater side, taps, worst point), best first."""
    candidates = next(iter(points.values())).keys()
    ranked = []
    for taps in candidates:
        worst = {side: min(((margins[taps][side], name) for name, margins in points.items()))
                 for side in SIDES}
        low, high = sorted(worst.values())
        ranked.append((low[0], high[0], taps, low[1]))
    best = max(entry[0] for entry in ranked)

    def order(entry):
        low, high, taps, _ = entry
        tied = low >= best - TAP_TIE_MV
        # ties go to the greater other side, then the lower taps
        return (not tied, -high if tied else -low, taps)

    return sorted(ranked, key=order)


def format_taps(ranked: list, drawn: tuple, shown: int = 5) -> str:
    lines = [f"{'taps':<9} {'lesser mV':>9} {'greater mV':>10}  point"]
    for low, high, taps, point in ranked[:shown]:
        lines.append(f"{taps[0]:>3} {taps[1]:>3}   {low:9.3f} {high:10.3f}  {point}")
    held = {entry[2]: entry for entry in ranked}
    if drawn not in held:
        raise SizingError(f"the drawn taps {drawn} are not among the candidates")
    verdict = "PASS" if held[drawn] == ranked[0] else "FAIL"
    lines.append(f"drawn {drawn[0]} {drawn[1]}: lesser {held[drawn][0]:.3f} mV, "
                 f"best {ranked[0][2][0]} {ranked[0][2][1]} at {ranked[0][0]:.3f} mV")
    lines.append(f"taps: {verdict}")
    return "\n".join(lines) + "\n"


def write_sizes(path: Path) -> dict:
    sizes = design_sizes()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(sizes, indent=2) + "\n")
    return sizes


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m eldgrain.sizing")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="drawn q and (9) of a flat netlist")
    check.add_argument("netlist", type=Path)
    check.add_argument("--q", type=float, default=Q_DESIGN)
    write = commands.add_parser("write", help="device sizes of the design point")
    write.add_argument("out", type=Path)
    taps = commands.add_parser("taps", help="the drawn taps against the taps bench's runs")
    taps.add_argument("folder", type=Path)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "taps":
            text = format_taps(choose_taps(read_tap_margins(arguments.folder)),
                               (STRING["tap_n"], STRING["tap_p"]))
            sys.stdout.write(text)
            return 0 if text.endswith("taps: PASS\n") else 1
        if arguments.command == "write":
            write_sizes(arguments.out)
            print(f"sizing: wrote {arguments.out}")
            return 0
        findings = check_drawn(arguments.netlist, arguments.q)
    except SizingError as error:
        print(f"sizing: ERROR {error}", file=sys.stderr)
        return 2
    text = format_findings(findings)
    sys.stdout.write(text)
    return 0 if all(finding.passed for finding in findings) else 1


if __name__ == "__main__":
    sys.exit(main())
