# ------------------------------------------------------------------
# sizing.py: self-biasing equations and the drawn-size check
# ------------------------------------------------------------------
import argparse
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
        devices.append(Device(number, tuple(fields[1:5]), model,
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
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m eldgrain.sizing")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--q", type=float, default=Q_DESIGN)
    arguments = parser.parse_args(argv)
    try:
        findings = check_drawn(arguments.netlist, arguments.q)
    except SizingError as error:
        print(f"sizing: ERROR {error}", file=sys.stderr)
        return 2
    text = format_findings(findings)
    sys.stdout.write(text)
    return 0 if all(finding.passed for finding in findings) else 1


if __name__ == "__main__":
    sys.exit(main())
