# ------------------------------------------------------------------
# sizing.py: self-biasing equations and the drawn-size check
# ------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from collections import Counter, defaultdict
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
        # the template and the generator draw one finger a device line
        problem = outside_bins(entry["model"], entry["length"], entry["width"])
        if problem:
            raise SizingError(f"{role} {problem}; the template draws no series stack")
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
# Named design points
# ------------------------------------------------------------------
# One template and one generator draw every point, each as a cell of
# the point's name, and each sizes file names its point.
POINTS = {
    # cell     devices   string   q
    "ota":    (DEVICES,  STRING,  Q_DESIGN),
}


def point_sizes(point: str) -> dict:
    """The sizes of one named design point, checked."""
    if not isinstance(point, str) or point not in POINTS:
        raise SizingError(f"{point!r} is no design point of eldgrain/sizing.py, "
                          f"which holds {', '.join(POINTS)}")
    devices, string, q = POINTS[point]
    return {"point": point, **design_sizes(devices, string, q)}


# ------------------------------------------------------------------
# Net names of the OTA
# ------------------------------------------------------------------
# Nodes 6 and 10 keep the paper's numbers. The folding nodes are the
# drains of M4 and M10, where the input pairs fold. Each role is found
# in a flat netlist by its gate and both of its diffusion nets, in
# either order, with the nets of eldgrain/blocks/ota.py.
ROLES = {
    # role   kind     gate       diffusions
    "M1":   ("nfet",  "inp",     ("tail_n",  "fold_p1")),
    "M2":   ("nfet",  "inn",     ("tail_n",  "fold_p2")),
    "M1a":  ("pfet",  "inp",     ("tail_p",  "fold_n1")),
    "M2a":  ("pfet",  "inn",     ("tail_p",  "fold_n2")),
    "M3":   ("nfet",  "n6",      ("tail_n",  "vss")),
    "M4":   ("nfet",  "n6",      ("fold_n1", "vss")),
    "M5":   ("nfet",  "n6",      ("fold_n2", "vss")),
    "M6":   ("nfet",  "bias_n",  ("fold_n1", "n6")),
    "M7":   ("nfet",  "bias_n",  ("fold_n2", "out")),
    "M3a":  ("pfet",  "n10",     ("tail_p",  "vdd")),
    "M10":  ("pfet",  "n10",     ("fold_p1", "vdd")),
    "M11":  ("pfet",  "n10",     ("fold_p2", "vdd")),
    "M8":   ("pfet",  "bias_p",  ("fold_p1", "n10")),
    "M9":   ("pfet",  "bias_p",  ("fold_p2", "out")),
}
CELL = "ota"


@dataclass
class Device:
    line:       int
    name:       str
    nets:       tuple           # drain, gate, source, bulk
    model:      str
    width:      float           # um of one finger
    length:     float           # um, summed over a series stack
    multiplier: int = 1         # m and mult, fingers of the line
    series:     tuple = ()      # a stack's fingers, in order along it

    @property
    def shorted(self) -> bool:
        return self.nets[0] == self.nets[2]

    @property
    def diffusions(self) -> set:
        return {self.nets[0], self.nets[2]}


# ------------------------------------------------------------------
# Kit models the check reads
# ------------------------------------------------------------------
# Smallest L and W in um over the bins of each MOS model of the 1.8 V
# family. The kit's bin files (libs.ref/sky130_fd_pr/spice, lmin and
# wmin of <model>__<corner>.pm3.spice, alike at tt, ss, ff, sf and fs)
# bin nfet_01v8 and pfet_01v8_hvt from W = 0.36, but the combined
# library that the benches include (libs.tech/combined, the model's
# subcircuit in continuous/models_fet.spice) bins them from 0.42, and
# ngspice finds no model for W = 0.40 there. Each smallest figure is
# the larger of the two. The largest are the combined library's lmax
# and wmax: ngspice runs L = 20.2 and stops at 20.21, so a longer
# device is a series stack. tests/test_sizing.py reads the files
# against the table.
KIT_MODELS = {
    # model                           L      W      L max   W max
    "sky130_fd_pr__nfet_01v8":      (0.15,  0.42,  20.2,   1010.0),
    "sky130_fd_pr__nfet_01v8_lvt":  (0.15,  0.42,  20.2,   1010.0),
    "sky130_fd_pr__pfet_01v8":      (0.15,  0.42,  20.2,   1010.0),
    "sky130_fd_pr__pfet_01v8_lvt":  (0.35,  0.42,  20.2,   1010.0),
    "sky130_fd_pr__pfet_01v8_hvt":  (0.15,  0.42,  20.2,   1010.0),
}
# Terminals and parameters of each passive as the combined library's
# subcircuit takes them (rescap/sky130_fd_pr__model__res.model.spice,
# continuous/models_capacitors.spice), with ngspice's instance m.
KIT_PASSIVES = {
    # model                                terminals  parameters
    "sky130_fd_pr__res_xhigh_po_0p35":    (3,         ("l", "mult", "m")),
    "sky130_fd_pr__res_xhigh_po_0p69":    (3,         ("l", "mult", "m")),
    "sky130_fd_pr__res_xhigh_po_1p41":    (3,         ("l", "mult", "m")),
    "sky130_fd_pr__res_xhigh_po_2p85":    (3,         ("l", "mult", "m")),
    "sky130_fd_pr__res_xhigh_po_5p73":    (3,         ("l", "mult", "m")),
    "sky130_fd_pr__cap_mim_m3_1":         (2,         ("w", "l", "mult", "m")),
}
BIN_TOLERANCE = 1e-9        # um, against the float of a plain number


def outside_bins(model: str, length: float, width: float) -> str:
    """Why L or W lies outside the bins of MODEL, empty where both lie inside."""
    low_length, low_width, high_length, high_width = KIT_MODELS[model]
    for key, value, low, high in (("L", length, low_length, high_length),
                                  ("W", width, low_width, high_width)):
        if value < low - BIN_TOLERANCE:
            return f"{key}={value:g} is below the smallest bin of {model}, {low:g} um"
        if value > high + BIN_TOLERANCE:
            return f"{key}={value:g} is above the largest bin of {model}, {high:g} um"
    return ""


# ------------------------------------------------------------------
# Netlist as ngspice reads it
# ------------------------------------------------------------------
# ngspice 45 drops leading blanks, cuts in-line comments and only then
# joins continuations. A card that starts with *, # or $, or is empty
# once cut, is a comment, and a + line continues the card before the
# comments above it. The file is read as an included file, so its
# first line is no title. Numbers are ASCII: \d and float() would
# also read Arabic-Indic digits and the underscores of 5_0.
COMMENT_LEADS = ("*", "#", "$")
BLANKS        = " \t\n\v\f\r"   # C's isspace, where ngspice splits fields
BLANK_RUN     = re.compile(r"[ \t\n\v\f\r]+")
INCLUDES      = (".inc", ".lib")  # prefixes, as ngspice 45 takes .incl
SECTION_END   = ".endl"
GROUND        = ("0", "gnd")  # ngspice's global ground, in every cell
KIT_PREFIX    = "sky130_fd_pr__"
PARAMETER     = re.compile(r"^([a-z_][a-z0-9_]*)=(.+)$", re.IGNORECASE | re.ASCII)
NUMBER        = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$", re.ASCII)
SUFFIXED      = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?[a-zA-Z]+$", re.ASCII)
NOT_FINITE    = ("nan", "inf", "infinity")
MULTIPLIERS   = ("m", "mult")   # ngspice's instance m, the kit's mult
FINGERS       = "nf"


def finite_number(text: str) -> float:
    """A plain finite number of ASCII digits, or ValueError saying why not."""
    if text.lower().lstrip("+-") in NOT_FINITE:
        raise ValueError("is not a finite number")
    if not NUMBER.match(text):
        raise ValueError("is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError("is not a finite number")
    return value


def without_comment(line: str) -> str:
    """The line less its in-line comment, cut where ngspice 45 cuts it."""
    if line.startswith("*"):
        return line
    for index, character in enumerate(line):
        following = line[index + 1:index + 2]
        # ngspice looks one character ahead for ;, so a leading ; stays
        if following == ";":
            return line[:index + 1].rstrip()
        if character == "$" and index > 0 and line[index - 1] in " \t,":
            return line[:index].rstrip()
        if character == "/" and following == "/":
            return line[:index].rstrip()
    return line


def words(text: str) -> list:
    """Fields as ngspice splits them, at ASCII blanks alone."""
    text = text.strip(BLANKS)
    return BLANK_RUN.split(text) if text else []


def file_lines(data: bytes, path) -> list:
    """Lines as ngspice reads and prints them, broken at a newline alone.

    Python's splitlines would also break at a form feed or U+2028 and
    so end a comment where ngspice reads on. Two bytes that are not
    UTF-8 would read as one character, so none is taken.
    """
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise SizingError(f"{path}:{line}: byte 0x{data[error.start]:02x} is not UTF-8") from None
    return [line[:-1] if line.endswith("\r") else line for line in text.split("\n")]


def netlist_cards(path: Path) -> list:
    """(first line number, card) with comments out and continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no netlist at {path}")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from None
    cards = []
    for number, line in enumerate(file_lines(data, path), 1):
        line = without_comment(line.strip(BLANKS))
        if not line or line.startswith(COMMENT_LEADS):
            continue
        if line.startswith("+"):
            if not cards:
                raise SizingError(f"{path}:{number}: continuation before any card")
            cards[-1][1] += " " + line[1:]
            continue
        cards.append([number, line])
    return [tuple(card) for card in cards]


def cell_cards(path: Path, cell: str = CELL) -> tuple:
    """Nets tied outside the one subcircuit named CELL (its ports, ground
    and .global nets) and its cards, as ngspice would take them."""
    cell = cell.lower()
    found, depth, inside, ports, tied = [], 0, None, (), set(GROUND)
    for number, card in netlist_cards(path):
        fields = words(card)
        keyword = fields[0].lower()
        # A deck that instances the cell includes the kit and its own
        # files at its top level; the cell itself must be whole here.
        if keyword.startswith(INCLUDES) and inside is not None:
            raise SizingError(f"{path}:{number}: {fields[0]} is refused inside {cell}, the "
                              f"check reads one file")
        if (keyword.startswith(".lib") and len(fields) < 3) or keyword.startswith(SECTION_END):
            raise SizingError(f"{path}:{number}: {fields[0]} bounds a library section, which "
                              f"ngspice reads only where a .lib calls it")
        if keyword == ".global" and inside is None:
            tied.update(field.lower() for field in fields[1:])
        if keyword == ".subckt":
            name = fields[1].lower() if len(fields) > 1 else ""
            if inside is not None:
                raise SizingError(f"{path}:{number}: subcircuit {name or '?'} is defined "
                                  f"inside {cell}, the check reads a flat cell")
            if name == cell:
                if depth:
                    raise SizingError(f"{path}:{number}: subcircuit {cell} is defined "
                                      f"inside another subcircuit")
                inside = []
                ports = tuple(field.lower() for field in fields[2:]
                              if "=" not in field and field.lower() != "params:")
                found.append(number)
            depth += 1
        elif keyword == ".ends":
            if not depth:
                raise SizingError(f"{path}:{number}: .ends without .subckt")
            depth -= 1
            if inside is not None:
                cards, inside = inside, None
        elif inside is not None:
            inside.append((number, card))
    if depth:
        raise SizingError(f"{path}: a subcircuit has no .ends")
    if not found:
        raise SizingError(f"{path} holds no subcircuit {cell}")
    if len(found) > 1:
        raise SizingError(f"{path}: subcircuit {cell} is named twice "
                          f"(lines {', '.join(map(str, found))})")
    return tied | set(ports), cards


def parameter_value(path, number, field, text) -> float:
    # The kit sets .option scale=1.0u, so a plain W or L is in um and
    # ngspice reads 8u as 8e-12 m. The template, Magic and signoff's
    # extraction all write plain numbers.
    if SUFFIXED.match(text):
        raise SizingError(f"{path}:{number}: {field} carries a unit suffix, which the "
                          f"kit's scale of 1u would apply again; write plain um")
    # float() would also read 1_2, nan and inf
    if not NUMBER.match(text):
        raise SizingError(f"{path}:{number}: {field} is not a number")
    value = float(text)
    if not value > 0 or math.isinf(value):
        raise SizingError(f"{path}:{number}: {field} is not a positive number")
    return value


def card_device(path: Path, number: int, card: str):
    """The MOS device of one card of the cell, else the nets the card ties."""
    fields = words(re.sub(r"[ \t\v\f\r]*=[ \t\v\f\r]*", "=", card))
    letter = fields[0][0].lower()
    if letter == "c":
        return ()                           # parasitics, no DC path
    if letter == "r":
        if len(fields) < 4 or "=" in "".join(fields[1:3]):
            raise SizingError(f"{path}:{number}: R line does not parse: {card}")
        return tuple(net.lower() for net in fields[1:3])
    if letter == ".":
        raise SizingError(f"{path}:{number}: control line {fields[0]} inside the cell "
                          f"is refused")
    if letter != "x":
        raise SizingError(f"{path}:{number}: {fields[0]} is no X, C or R card: {card}")
    positional = 1
    while positional < len(fields) and "=" not in fields[positional]:
        positional += 1
    nets, model = fields[1:positional - 1], fields[positional - 1].lower()
    if positional < 3 or any("=" not in field for field in fields[positional:]):
        raise SizingError(f"{path}:{number}: device line does not parse: {card}")
    if not model.startswith(KIT_PREFIX):
        raise SizingError(f"{path}:{number}: {fields[0]} is an instance of {model}, "
                          f"the check reads a flat cell of kit devices")
    if model in KIT_PASSIVES:
        return passive_nets(path, number, card, model, nets, fields[positional:])
    if model not in KIT_MODELS:
        # ngspice stops on it, finding no model or no subcircuit
        raise SizingError(f"{path}:{number}: {fields[0]} is a {model}, which the check "
                          f"does not list")
    if len(nets) != 4:
        raise SizingError(f"{path}:{number}: MOS line has {len(nets)} nets, not 4: {card}")
    sizes, multiplier, given = {}, 1, set()
    for field in fields[positional:]:
        match = PARAMETER.match(field)
        if not match:
            raise SizingError(f"{path}:{number}: parameter {field} does not parse")
        key, value = match.group(1).lower(), match.group(2)
        if key in given:
            raise SizingError(f"{path}:{number}: {key} is given twice")
        given.add(key)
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
            raise SizingError(f"{path}:{number}: {field} is refused, write one line a finger")
    if set(sizes) != {"w", "l"}:
        raise SizingError(f"{path}:{number}: device has no positive W and L: {card}")
    problem = outside_bins(model, sizes["l"], sizes["w"])
    if problem:
        longer = sizes["l"] > KIT_MODELS[model][2] + BIN_TOLERANCE
        raise SizingError(f"{path}:{number}: {problem}"
                          + (", draw a series stack" if longer else ""))
    # SPICE names are case-blind, Magic keeps the labels' case
    return Device(number, fields[0].lower(), tuple(net.lower() for net in nets), model,
                  sizes["w"], sizes["l"], multiplier)


def passive_nets(path, number, card, model, nets, parameters) -> tuple:
    """The nets of a kit passive, read as its subcircuit takes them."""
    terminals, known = KIT_PASSIVES[model]
    if len(nets) != terminals:
        raise SizingError(f"{path}:{number}: {model} takes {terminals} nets, the line "
                          f"gives {len(nets)}: {card}")
    given = set()
    for field in parameters:
        match = PARAMETER.match(field)
        if not match or match.group(1).lower() not in known:
            raise SizingError(f"{path}:{number}: {model} takes no parameter {field}")
        if match.group(1).lower() in given:
            raise SizingError(f"{path}:{number}: {match.group(1)} is given twice")
        given.add(match.group(1).lower())
        parameter_value(path, number, field, match.group(2))
    return tuple(net.lower() for net in nets)


def read_cell(path: Path, cell: str = CELL) -> tuple:
    """MOS fingers of the cell, one a line, and the nets that its ports,
    ground, kit passives and R cards tie."""
    tied, cards = cell_cards(path, cell)
    fingers, names = [], {}
    for number, card in cards:
        name = words(card)[0].lower()
        if name in names:
            raise SizingError(f"{path}:{number}: device {words(card)[0]} is named twice "
                              f"(first at line {names[name]})")
        names[name] = number
        reading = card_device(path, number, card)
        if isinstance(reading, Device):
            fingers.append(reading)
        else:
            tied.update(reading)
    if not fingers:
        raise SizingError(f"{path} holds no MOS device in {cell}")
    return fingers, tied


def read_devices(path: Path, cell: str = CELL) -> list:
    """MOS devices of the cell as ngspice reads the netlist, a stack as one."""
    return merged_stacks(*read_cell(path, cell))


# ------------------------------------------------------------------
# Series stacks
# ------------------------------------------------------------------
# The kit's models stop at L = 20 um, so a longer device is drawn as
# fingers in series. A net joins two fingers into a stack where it is
# a diffusion of those two alone and touches nothing else, as DC sees
# the cell: no port, gate, bulk, third diffusion, kit passive or R
# card. A C card of extraction carries no DC current and does not
# touch. benches/sat.py finds its stacks with series_chains too.
def other_diffusion(finger, net: str) -> str:
    return finger.nets[2] if finger.nets[0] == net else finger.nets[0]


def series_chains(fingers: list, tied: set) -> list:
    """(fingers, nets) of each chain of two or more fingers in series, in
    order along it, the nets from one end through the inner ones to the
    other.

    FINGERS need only nets (drain, gate, source, bulk); TIED holds the
    nets of ports and of every card that is no MOS finger or C card.
    """
    counts = Counter()
    for finger in fingers:
        counts.update((finger.nets[0], finger.nets[2]))
    touched = set(tied) | {finger.nets[index] for finger in fingers for index in (1, 3)}
    # a finger with both diffusions on one net holds both counts itself
    touched |= {finger.nets[0] for finger in fingers if finger.nets[0] == finger.nets[2]}
    inner = {net for net, count in counts.items() if count == 2 and net not in touched}
    sharing = defaultdict(list)
    for finger in fingers:
        for net in {finger.nets[0], finger.nets[2]} & inner:
            sharing[net].append(finger)
    chains, placed = [], set()
    for finger in fingers:
        ends = [net for net in (finger.nets[0], finger.nets[2]) if net in inner]
        if len(ends) != 1 or id(finger) in placed:
            continue
        chain, nets = [finger], [other_diffusion(finger, ends[0]), ends[0]]
        while nets[-1] in inner:
            following = next(other for other in sharing[nets[-1]] if other is not chain[-1])
            chain.append(following)
            nets.append(other_diffusion(following, nets[-1]))
        placed.update(id(member) for member in chain)
        chains.append((chain, nets))
    looped = [finger for finger in fingers if id(finger) not in placed
              and {finger.nets[0], finger.nets[2]} & inner]
    if looped:
        names = ", ".join(finger.name for finger in looped[:3])
        names += " ..." if len(looped) > 3 else ""
        raise SizingError(f"{names} close a loop through nets that touch nothing else, "
                          f"which is no device")
    return chains


def stack_device(chain: list, nets: list) -> Device:
    """One device of a chain's W and summed L; a chain of unlike fingers is refused."""
    for own, other, net in zip(chain, chain[1:], nets[1:]):
        pairs = (("model", own.model, other.model), ("gate", own.nets[1], other.nets[1]),
                 ("bulk", own.nets[3], other.nets[3]), ("W", own.width, other.width),
                 ("L", own.length, other.length),
                 ("multiplier", own.multiplier, other.multiplier))
        for label, first, second in pairs:
            alike = (math.isclose(first, second, rel_tol=1e-9) if label in ("W", "L")
                     else first == second)
            if not alike:
                raise SizingError(f"line {own.line}: {own.name} and {other.name} in series "
                                  f"through {net} differ in {label} ({first} and {second}), "
                                  f"so they form no stack")
    first = chain[0]
    names = tuple(finger.name for finger in chain)
    return Device(first.line, "+".join(names), (nets[0], first.nets[1], nets[-1], first.nets[3]),
                  first.model, first.width, sum(finger.length for finger in chain),
                  first.multiplier, names)


def merged_stacks(fingers: list, tied: set) -> list:
    """The fingers in netlist order, each series stack as one device."""
    stacks = {}
    for chain, nets in series_chains(fingers, tied):
        device = stack_device(chain, nets)
        for finger in chain:
            stacks[id(finger)] = device
    return in_order(fingers, stacks)


def in_order(fingers: list, stacks: dict) -> list:
    """FINGERS in netlist order, each finger keyed in STACKS as its stack, once."""
    devices, seen = [], set()
    for finger in fingers:
        device = stacks.get(id(finger), finger)
        if id(device) not in seen:
            seen.add(id(device))
            devices.append(device)
    return devices


# ------------------------------------------------------------------
# Roles of the devices
# ------------------------------------------------------------------
# A device on a role's gate takes the role whose two diffusion nets it
# joins. One that joins any other pair is refused, so a finger with a
# diffusion left open never counts. LVS drops a device whose drain and
# source are one net, so no role counts it. Dummies have their gate on
# their bulk, which is no role's gate.
def role_of(device: Device):
    """The role of a device, None for one off every role's gate."""
    gate = device.nets[1]
    on_gate = [role for role, (_, role_gate, _) in ROLES.items() if role_gate == gate]
    if not on_gate or device.shorted:
        return None
    fitting = [role for role in on_gate if device.diffusions == set(ROLES[role][2])]
    if fitting:
        role = fitting[0]
        kind = ROLES[role][0]
        if device.model != MODELS[kind]:
            raise SizingError(f"line {device.line}: {device.name} has the nets of {role} "
                              f"but is a {device.model}, not a {MODELS[kind]}")
        return role
    drain, _, source, _ = device.nets
    touching = [f"{role} joins {' and '.join(ROLES[role][2])}" for role in on_gate
                if device.diffusions & set(ROLES[role][2])]
    raise SizingError(f"line {device.line}: {device.name} on gate {gate} joins {drain} "
                      f"and {source}, which fits no role: "
                      + ("; ".join(touching) if touching
                         else f"{', '.join(on_gate)} join other nets"))


def role_fingers(devices: list) -> dict:
    """Role to its fingers, every device on a role's gate placed or refused."""
    fingers = {role: [] for role in ROLES}
    for device in devices:
        role = role_of(device)
        if role is not None:
            fingers[role].append(device)
    for role, chosen in fingers.items():
        if chosen:
            continue
        kind, gate, diffusions = ROLES[role]
        shorted = sum(device.shorted and device.nets[1] == gate
                      and bool(device.diffusions & set(diffusions)) for device in devices)
        raise SizingError(f"no {kind} device with gate {gate} on {' and '.join(diffusions)} "
                          f"for {role}"
                          + (f" ({shorted} with drain and source on one net not counted)"
                             if shorted else ""))
    return fingers


def finger_sizes(fingers: list) -> list:
    """(W, L, fingers in series) of every device, a line of m = 2 giving
    two. A stack of two 6 um fingers is no unit of one 12 um finger,
    as the kit's bins and the stack's inner node both move its current."""
    return [(device.width, device.length, max(1, len(device.series))) for device in fingers
            for _ in range(device.multiplier)]


def beta(fingers: list, role: str) -> tuple:
    """Summed W/L of a role's fingers and their one length."""
    lengths = {device.length for device in fingers}
    if len(lengths) > 1:
        raise SizingError(f"{role} has fingers of lengths {sorted(lengths)}")
    return sum(width / length for width, length, _ in finger_sizes(fingers)), lengths.pop()


def same_size(own: tuple, other: tuple) -> bool:
    return (math.isclose(own[0], other[0], rel_tol=1e-9)
            and math.isclose(own[1], other[1], rel_tol=1e-9) and own[2] == other[2])


def unit_sizes(fingers: list) -> list:
    """The distinct (W, L, series) among fingers, put in order."""
    sizes = []
    for size in sorted(finger_sizes(fingers)):
        if not any(same_size(size, known) for known in sizes):
            sizes.append(size)
    return sizes


# ------------------------------------------------------------------
# Drawn-size check
# ------------------------------------------------------------------
# A partner is the matched device of DEVICES: M2 of M1, M5 of M4 and
# so on. Its fingers are paired with the device's in order of size,
# so a finger unlike its pair counts once wherever it stands. A line
# of m = 2 is two fingers of its W.
@dataclass
class Finding:
    name:    str
    value:   float
    limit:   str
    passed:  bool


def unlike_fingers(fingers: list, partner: list) -> int:
    """Pairs of fingers, in order of size, whose W or L differ."""
    sizes = [sorted(finger_sizes(group)) for group in (fingers, partner)]
    return sum(not same_size(own, other) for own, other in zip(*sizes))


def partner_findings(fingers: dict) -> list:
    findings = []
    for role, (_, _, _, _, partner) in DEVICES.items():
        own, other = len(finger_sizes(fingers[role])), len(finger_sizes(fingers[partner]))
        findings.append(Finding(f"fingers {partner} = {role}", other,
                                f"{own}, as {role}", other == own))
        own, other = fingers[role], fingers[partner]
        unlike = unlike_fingers(own, other)
        findings.append(Finding(f"W, L {partner} = {role}", unlike,
                                "0 fingers unlike", unlike == 0))
    return findings


def check_drawn(path: Path, q_design: float = Q_DESIGN, cell: str = CELL) -> list:
    """Drawn q and unit size of both tails, constraint (9), the partners."""
    q_design = checked_q(q_design)
    devices = read_devices(path, cell)
    fingers = role_fingers(devices)
    partners = {entry[4] for entry in DEVICES.values()}
    values = {role: beta(fingers[role], role) for role in ROLES if role not in partners}
    findings = []
    for tail, mirror in (("M3", "M4"), ("M3a", "M10")):
        q = values[tail][0] / values[mirror][0]
        error = q / q_design - 1
        findings.append(Finding(f"q {tail}/{mirror}", q,
                                f"{q_design:.4f} within {Q_TOLERANCE:.0%}",
                                abs(error) <= Q_TOLERANCE))
        # the 2:3 ratio is drawn in unit fingers of one W and L
        sizes = unit_sizes(fingers[tail] + fingers[mirror])
        findings.append(Finding(f"unit {tail}, {mirror}", len(sizes),
                                "1 W, L of both", len(sizes) == 1))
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
    # A finger off every role's gate with two nets on its diffusions,
    # as the M3-finger fault's finger with its gate on VSS, is no dummy.
    stray = [device for device in devices if role_of(device) is None and not device.shorted]
    stray_fingers = sum(device.multiplier for device in stray)
    names = ", ".join(device.name for device in stray[:3]) + (" ..." if len(stray) > 3 else "")
    findings.append(Finding("fingers of no role", stray_fingers,
                            "0" + (f", found {names}" if stray else ""), not stray))
    return findings + partner_findings(fingers)


def format_findings(findings: list) -> str:
    width = max(len(finding.name) for finding in findings)
    lines = [f"{finding.name:<{width}}  {finding.value:10.4f}  {finding.limit:<22}  "
             f"{'pass' if finding.passed else 'FAIL'}" for finding in findings]
    failed = sum(not finding.passed for finding in findings)
    lines.append("sizing: PASS" if not failed else f"sizing: FAIL ({failed} of {len(findings)})")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Tap choice from simulated margins
# ------------------------------------------------------------------
# benches/taps.py prints, for every pair of taps near the drawn one,
# the worst saturation margin of the NMOS and of the PMOS devices at
# one point, and signoff sim keeps each point's output in a folder of
# its own (command.log). signoff sim names a point tt_temp_27.0 and
# signoff run tt_temp_27, so the temperature is read as a number.
# Every point of the plan's grid must be there, and no other.
# tap_n trades M4 against M6 and tap_p M8
# against M10, so each side's worst over every point is kept apart.
# The best pair has the greatest lesser side, and among pairs within
# TAP_TIE_MV of it the greatest other side (R7, R12). Without the tie
# a few uV of coupling from tap_n into the PMOS side would pick tap_n.
# The drawn pair passes only as the best of a sweep that holds each of
# its neighbours, and with no negative margin.
TAP_TIE_MV    = 1.0
TAP_MARGIN_MV = 0.0         # least worst margin of the drawn taps
TAP_FIGURE    = re.compile(r"^taps_n(\d+)_p(\d+)_(nfet|pfet)_mv = (\S+)$", re.ASCII)
TAP_MARK      = "taps_"
SIDES         = ("nfet", "pfet")
TAP_CORNERS   = ("tt", "ss", "ff", "sf", "fs")
TAP_TEMPS     = (-40.0, 27.0, 85.0)
POINT_NAME    = re.compile(r"^([a-z]+)_temp_(-?\d+(?:\.\d+)?)$", re.ASCII)


def tap_point_logs(folder: Path) -> list:
    """command.log of every point of the grid, in the grid's order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SizingError(f"no point of the taps bench under {folder}")
    grid = [(corner, temp) for corner in TAP_CORNERS for temp in TAP_TEMPS]
    found = {}
    for place in sorted(path for path in folder.iterdir() if path.is_dir()):
        match = POINT_NAME.match(place.name)
        point = (match.group(1), float(match.group(2))) if match else None
        if point not in grid:
            temps = ", ".join(f"{temp:g}" for temp in TAP_TEMPS)
            raise SizingError(f"{place} is no point of the grid, {', '.join(TAP_CORNERS)} "
                              f"at {temps} C")
        if point in found:
            raise SizingError(f"{place} repeats the point of {found[point].parent}")
        log = place / "command.log"
        if not log.exists():
            raise SizingError(f"{place} holds no command.log")
        found[point] = log
    if not found:
        raise SizingError(f"no point of the taps bench under {folder}")
    missing = [f"{corner} at {temp:g} C" for corner, temp in grid if (corner, temp) not in found]
    if missing:
        raise SizingError(f"{folder} lacks {len(missing)} of the {len(grid)} points: "
                          f"{', '.join(missing)}")
    return [found[point] for point in grid]


def read_tap_margins(folder: Path) -> dict:
    """Point name to {(tap_n, tap_p): {side: margin in mV}}."""
    points = {}
    for log in tap_point_logs(folder):
        try:
            data = log.read_bytes()
        except OSError as error:
            raise SizingError(f"cannot read {log}: {error.strerror}") from None
        margins = {}
        for number, line in enumerate(file_lines(data, log), 1):
            # a figure indented or run into other text is still a figure
            line = line.strip(BLANKS)
            if TAP_MARK not in line:
                continue
            match = TAP_FIGURE.match(line)
            if not match:
                raise SizingError(f"{log}:{number}: line does not parse: {line}")
            text = match.group(4)
            # a nan compares false and would rank anywhere
            try:
                value = finite_number(text)
            except ValueError as reason:
                raise SizingError(f"{log}:{number}: margin {text} {reason}") from None
            taps, side = (int(match.group(1)), int(match.group(2))), match.group(3)
            if side in margins.get(taps, {}):
                raise SizingError(f"{log}:{number}: taps {taps} {side} given twice")
            margins.setdefault(taps, {})[side] = value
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


def tap_neighbours(drawn: tuple, segments: int) -> list:
    """Pairs one segment from the drawn taps, in order inside the string."""
    tap_n, tap_p = drawn
    pairs = [(tap_n - 1, tap_p), (tap_n + 1, tap_p), (tap_n, tap_p - 1), (tap_n, tap_p + 1)]
    return [(low, high) for low, high in pairs if 0 < low < high < segments]


def format_taps(ranked: list, drawn: tuple, shown: int = 5, segments: int = None) -> str:
    segments = STRING["segments"] if segments is None else segments
    lines = [f"{'taps':<9} {'lesser mV':>9} {'greater mV':>10}  point"]
    for low, high, taps, point in ranked[:shown]:
        lines.append(f"{taps[0]:>3} {taps[1]:>3}   {low:9.3f} {high:10.3f}  {point}")
    held = {entry[2]: entry for entry in ranked}
    if drawn not in held:
        raise SizingError(f"the drawn taps {drawn} are not among the candidates")
    missing = [pair for pair in tap_neighbours(drawn, segments) if pair not in held]
    if missing:
        raise SizingError(f"the candidates lack {missing[0]}, a neighbour of the drawn "
                          f"taps {drawn}, so no choice was made")
    best = held[drawn] == ranked[0]
    margin = held[drawn][0] >= TAP_MARGIN_MV
    lines.append(f"drawn {drawn[0]} {drawn[1]}: lesser {held[drawn][0]:.3f} mV, "
                 f"best {ranked[0][2][0]} {ranked[0][2][1]} at {ranked[0][0]:.3f} mV")
    if not margin:
        lines.append(f"drawn {drawn[0]} {drawn[1]}: lesser margin below "
                     f"{TAP_MARGIN_MV:g} mV")
    lines.append(f"taps: {'PASS' if best and margin else 'FAIL'}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def write_sizes(path: Path, point: str = CELL) -> dict:
    sizes = point_sizes(point)
    path = Path(path)
    if path.is_dir():
        raise SizingError(f"{path} is a folder, give the sizes a file name")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(sizes, indent=2) + "\n")
    except OSError as error:
        raise SizingError(f"cannot write {path}: {error.strerror}") from None
    return sizes


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m eldgrain.sizing")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="drawn q, (9) and partners of a flat netlist")
    check.add_argument("netlist", type=Path)
    check.add_argument("--q", type=float, default=Q_DESIGN)
    check.add_argument("--cell", default=CELL, help="the subcircuit to read")
    write = commands.add_parser("write", help="device sizes of a design point")
    write.add_argument("out", type=Path)
    write.add_argument("--point", default=CELL, help="the design point, a cell name")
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
            write_sizes(arguments.out, arguments.point)
            print(f"sizing: wrote {arguments.out}, design point {arguments.point}")
            return 0
        findings = check_drawn(arguments.netlist, arguments.q, arguments.cell)
    except SizingError as error:
        print(f"sizing: ERROR {error}", file=sys.stderr)
        return 2
    except OSError as error:
        # a file that vanished or turned unreadable while read
        print(f"sizing: ERROR {error}", file=sys.stderr)
        return 2
    text = format_findings(findings)
    sys.stdout.write(text)
    return 0 if all(finding.passed for finding in findings) else 1


if __name__ == "__main__":
    sys.exit(main())
