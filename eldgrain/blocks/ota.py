# ------------------------------------------------------------------
# ota.py: self-biased folded-cascode OTA netlist from the sizes
# ------------------------------------------------------------------
import json
from pathlib import Path

from eldgrain import sizing

PORTS = ["VDD", "VSS", "INP", "INN", "OUT"]

# ------------------------------------------------------------------
# Connections
# ------------------------------------------------------------------
# Nets follow sizing.ROLES. The NMOS pair folds into the PMOS side
# (fold_p1, fold_p2) and the PMOS pair into the NMOS side. M4 and M10
# are diode-connected through their cascodes, and RB joins node 6 to
# node 10 with the two cascode biases on its taps.
CONNECTIONS = {
    # role    drain      gate     source    bulk
    "M1":   ("fold_p1", "INP",   "tail_n", "VSS"),
    "M2":   ("fold_p2", "INN",   "tail_n", "VSS"),
    "M1a":  ("fold_n1", "INP",   "tail_p", "tail_p"),
    "M2a":  ("fold_n2", "INN",   "tail_p", "tail_p"),
    "M3":   ("tail_n",  "n6",    "VSS",    "VSS"),
    "M4":   ("fold_n1", "n6",    "VSS",    "VSS"),
    "M5":   ("fold_n2", "n6",    "VSS",    "VSS"),
    "M6":   ("n6",      "bias_n", "fold_n1", "VSS"),
    "M7":   ("OUT",     "bias_n", "fold_n2", "VSS"),
    "M3a":  ("tail_p",  "n10",   "VDD",    "VDD"),
    "M10":  ("fold_p1", "n10",   "VDD",    "VDD"),
    "M11":  ("fold_p2", "n10",   "VDD",    "VDD"),
    "M8":   ("n10",     "bias_p", "fold_p1", "VDD"),
    "M9":   ("OUT",     "bias_p", "fold_p2", "VDD"),
}

# Dummies of each matched group, gate on the bulk and both diffusions
# on one net, as the layout draws them: at every row end, and the two
# fingers of the dummy unit at the centre of each tail mirror row.
# These counts are the schematic's own, so that LVS compares them with
# the drawing.
DUMMIES = {
    # group         like    drain      source     bulk      count
    "pair_n":     ("M1",   "tail_n",  "tail_n",  "VSS",    4),
    "pair_p":     ("M1a",  "tail_p",  "tail_p",  "tail_p", 4),
    "mirror_n":   ("M4",   "VSS",     "VSS",     "VSS",    8),
    "mirror_p":   ("M10",  "VDD",     "VDD",     "VDD",    8),
    "cascode_n":  ("M6",   "fold_n1", "fold_n1", "VSS",    2),
    "cascode_p":  ("M8",   "fold_p1", "fold_p1", "VDD",    2),
}
STRING_DUMMIES = 2


# ------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------
# A sizes file may be edited by hand, and make never remakes a newer
# one, so both block paths rebuild it through the sizing code and
# refuse any entry that the sizing code would not write. A file that
# holds together but is not its own named design point is refused as
# well, as the faults' clean copies would build that point instead.
STRING_KEYS = ("segment", "segments", "tap_n", "tap_p")
FILE_KEYS   = {"point", "q", "devices", "string"}


def read_sizes(path: Path, cell: str = "ota") -> dict:
    """The sizes of the design point that CELL draws, or SizingError."""
    path = Path(path)
    if not path.is_file():
        raise sizing.SizingError(f"no sizes at {path}, run python -m eldgrain.sizing write")
    try:
        sizes = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise sizing.SizingError(f"sizes {path} are not valid JSON, {error}") from None
    except OSError as error:
        raise sizing.SizingError(f"sizes {path} cannot be read, {error.strerror}") from None
    try:
        return checked_sizes(sizes, cell)
    except sizing.SizingError as error:
        raise sizing.SizingError(f"sizes {path}: {error}") from None


def whole(name: str, value) -> int:
    # JSON true is a Python int, and 8.0 is no finger count
    if isinstance(value, bool) or not isinstance(value, int):
        raise sizing.SizingError(f"{name} {value!r} is not a whole number")
    return value


def checked_sizes(sizes, cell: str = "ota") -> dict:
    """The sizes of CELL's own design point, or SizingError."""
    if not isinstance(sizes, dict) or set(sizes) != FILE_KEYS:
        raise sizing.SizingError("the file must hold point, q, devices and string alone")
    point = sizes["point"]
    if not isinstance(point, str) or point not in sizing.POINTS:
        raise sizing.SizingError(f"the file names {point!r}, no design point of "
                                 f"eldgrain/sizing.py, which holds {', '.join(sizing.POINTS)}")
    if point != cell:
        raise sizing.SizingError(f"the file holds the design point {point}, "
                                 f"not {cell}, the cell being built")
    rules = {key: value for key, value in sizes.items() if key != "point"}
    return design_point(dict(consistent_sizes(rules), point=point))


def consistent_sizes(sizes) -> dict:
    """Sizes that keep the sizing code's rules, or SizingError."""
    if not isinstance(sizes, dict) or set(sizes) != {"q", "devices", "string"}:
        raise sizing.SizingError("the file must hold point, q, devices and string alone")
    devices, string = sizes["devices"], sizes["string"]
    if not isinstance(devices, dict) or not isinstance(string, dict):
        raise sizing.SizingError("devices and string must be tables")
    kinds = {model: kind for kind, model in sizing.MODELS.items()}
    table = {}
    for role, (_, _, _, _, matched) in sizing.DEVICES.items():
        entry = devices.get(role)
        if not isinstance(entry, dict) or set(entry) != {"model", "width", "length", "fingers"}:
            raise sizing.SizingError(f"{role} needs model, width, length and fingers alone")
        if entry["model"] not in kinds:
            raise sizing.SizingError(f"{role} has the unknown model {entry['model']!r}")
        table[role] = (kinds[entry["model"]], entry["width"], entry["length"],
                       whole(f"{role} fingers", entry["fingers"]), matched)
    for key in STRING_KEYS:
        if key not in string:
            raise sizing.SizingError(f"the string lacks {key}")
        if key != "segment":
            whole(f"string {key}", string[key])
    if isinstance(sizes["q"], bool) or not isinstance(sizes["q"], (int, float)):
        raise sizing.SizingError(f"q {sizes['q']!r} is not a number")
    expected = sizing.design_sizes(table, {key: string[key] for key in STRING_KEYS},
                                   sizes["q"])
    for role in sorted(set(devices) | set(expected["devices"])):
        if role not in expected["devices"]:
            raise sizing.SizingError(f"{role} is no device of the OTA")
        if role not in devices:
            raise sizing.SizingError(f"{role} is missing")
        differing(role, devices[role], expected["devices"][role])
    differing("the string", string, expected["string"])
    return expected


def design_point(expected: dict) -> dict:
    """EXPECTED unchanged where it equals its own named point."""
    point = expected["point"]
    design = sizing.point_sizes(point)
    tables = [(role, expected["devices"][role], design["devices"][role])
              for role in design["devices"]]
    tables += [("the string", expected["string"], design["string"]),
               ("the file", {"q": expected["q"]}, {"q": design["q"]})]
    for name, found, wanted in tables:
        for key in sorted(wanted):
            if found[key] != wanted[key]:
                raise sizing.SizingError(
                    f"{name} {key} is {found[key]!r} where the design point {point} of "
                    f"eldgrain/sizing.py gives {wanted[key]!r}, run python -m eldgrain.sizing write")
    return expected


def differing(name: str, found: dict, expected: dict):
    if not isinstance(found, dict):
        raise sizing.SizingError(f"{name} is no table")
    for key in sorted(set(found) | set(expected)):
        if key not in expected or found.get(key, None) != expected[key] or key not in found:
            raise sizing.SizingError(f"{name} {key} is {found.get(key, 'missing')!r}, "
                                     f"the sizing code gives {expected.get(key, 'none')!r}")


def string_nodes(string: dict) -> list:
    """Node names along RB from node 6 to node 10."""
    names = {0: "n6", string["tap_n"]: "bias_n", string["tap_p"]: "bias_p",
             string["segments"]: "n10"}
    return [names.get(index, f"rb{index}") for index in range(string["segments"] + 1)]


def netlist_values(sizes: dict) -> dict:
    """Values of templates/ota.spice.j2, the cell named for its point."""
    devices = sizes["devices"]
    missing = sorted(set(CONNECTIONS) - set(devices))
    if missing:
        raise sizing.SizingError(f"sizes lack {', '.join(missing)}")
    lines = []
    for role, (drain, gate, source, bulk) in CONNECTIONS.items():
        size = devices[role]
        lines += [dict(name=f"{role}_{finger}", nets=(drain, gate, source, bulk), **size)
                  for finger in range(size["fingers"])]
    dummies = []
    for group, (like, drain, source, bulk, count) in DUMMIES.items():
        size = devices[like]
        dummies += [dict(name=f"DUMMY_{group}_{index}", nets=(drain, bulk, source, bulk), **size)
                    for index in range(count)]
    return dict(cell=sizes["point"], ports=PORTS, devices=lines, dummies=dummies,
                string=sizes["string"], nodes=string_nodes(sizes["string"]),
                string_dummies=STRING_DUMMIES)
