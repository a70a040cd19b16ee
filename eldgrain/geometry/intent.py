# ------------------------------------------------------------------
# intent.py: groups and rings read from the intent file
# ------------------------------------------------------------------
import json
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

from eldgrain.geometry.layout import RING_LAYERS, Device, GeometryError

# ------------------------------------------------------------------
# Intent keys
# ------------------------------------------------------------------
SELECTOR_KEYS = ("gate", "diffusion", "terminal", "model")
GROUP_KEYS    = ("name", "rows", "members")
RING_KEYS     = ("name", "layer", "net", "guards", "each")


# ------------------------------------------------------------------
# Intent
# ------------------------------------------------------------------
@dataclass
class Group:
    name:     str
    rows:     bool
    members:  dict                  # member name to selector


@dataclass
class Ring:
    name:    str
    layer:   str                    # key of RING_LAYERS
    net:     str                    # port label text
    guards:  Optional[list]         # group names, None for every gate area
    each:    Optional[int] = None   # count of devices, one ring round each


@dataclass
class Intent:
    groups:  list
    rings:   list


def read_intent_file(path: Path, cell: str) -> Intent:
    if not path.is_file():
        raise GeometryError(f"no intent file at {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise GeometryError(f"intent {path} is not valid JSON, {error}") from None
    if not isinstance(data, dict):
        raise GeometryError(f"intent {path} is not a JSON object")
    if data.get("cell") != cell:
        raise GeometryError(f"intent {path} is for cell {data.get('cell')!r}, not {cell!r}")
    for key in ("groups", "rings"):
        if key in data and not isinstance(data[key], list):
            raise GeometryError(f"intent {path} has a {key} value that is not a list")
    group_entries = data.get("groups") or []
    ring_entries  = data.get("rings") or []
    if not group_entries and not ring_entries:
        raise GeometryError(
            f"intent {path} has no groups list and no rings list, or only empty ones")
    groups = read_groups(group_entries, path)
    return Intent(groups, read_rings(ring_entries, path, groups))


def read_groups(entries: list, path: Path) -> list:
    groups = []
    for position, entry in enumerate(entries, 1):
        where = f"intent {path} group {position}"
        if not isinstance(entry, dict):
            raise GeometryError(f"{where} is not an object")
        unknown = sorted(set(entry) - set(GROUP_KEYS))
        if unknown:
            raise GeometryError(f"{where} has unknown keys {unknown}")
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise GeometryError(f"{where} has no name")
        if any(group.name == name for group in groups):
            raise GeometryError(f"{where} repeats the name {name}")
        rows = entry.get("rows", False)
        if not isinstance(rows, bool):
            raise GeometryError(f"group {name} has a rows value that is not true or false")
        members = entry.get("members")
        if not isinstance(members, dict) or len(members) < 2:
            raise GeometryError(f"group {name} needs at least two members")
        for member, selector in members.items():
            if not isinstance(selector, dict) or not selector:
                raise GeometryError(f"group {name} member {member} has an empty selector")
            unknown = sorted(set(selector) - set(SELECTOR_KEYS))
            if unknown:
                raise GeometryError(f"group {name} member {member} has unknown selector keys {unknown}")
            # a terminal selector may list nets, any of which will do
            def net_names(key, value):
                if key == "terminal" and isinstance(value, list) and value:
                    return value
                return [value]
            if not all(isinstance(net, str) and net
                       for key, value in selector.items() for net in net_names(key, value)):
                raise GeometryError(f"group {name} member {member} has a selector value that is not a net name")
        groups.append(Group(name, rows, dict(members)))
    return groups


def read_rings(entries: list, path: Path, groups: list) -> list:
    group_names = {group.name for group in groups}
    rings = []
    for position, entry in enumerate(entries, 1):
        where = f"intent {path} ring {position}"
        if not isinstance(entry, dict):
            raise GeometryError(f"{where} is not an object")
        unknown = sorted(set(entry) - set(RING_KEYS))
        if unknown:
            raise GeometryError(f"{where} has unknown keys {unknown}")
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise GeometryError(f"{where} has no name")
        if any(ring.name == name for ring in rings):
            raise GeometryError(f"{where} repeats the name {name}")

        layer = entry.get("layer")
        if not isinstance(layer, str) or layer not in RING_LAYERS:
            raise GeometryError(
                f"ring {name} has an unknown layer {layer!r}, expected one of "
                f"{', '.join(RING_LAYERS)}")
        net = entry.get("net")
        if not isinstance(net, str) or not net:
            raise GeometryError(f"ring {name} has no net")

        guards = entry.get("guards")
        if "guards" not in entry:
            raise GeometryError(f"ring {name} has no guards")
        if guards == "all":
            guards = None
        elif (isinstance(guards, list) and guards
              and all(isinstance(item, str) and item for item in guards)):
            strangers = [item for item in guards if item not in group_names]
            if strangers:
                raise GeometryError(
                    f"ring {name} guards {', '.join(strangers)}, which names no group of the intent")
        else:
            raise GeometryError(
                f"ring {name} has guards {guards!r}, expected \"all\" or a list of group names")
        # true would name no count, so a missing device could pass unseen
        each = entry.get("each")
        if "each" in entry and (isinstance(each, bool) or not isinstance(each, int) or each < 1):
            raise GeometryError(
                f"ring {name} has an each value {each!r} that is not a whole number of devices, "
                f"1 or more")
        rings.append(Ring(name, layer, net, guards, each))
    return rings


def canonical(group: Group, aliases: dict) -> Group:
    """Selectors renamed to one name of each joined node."""
    def rename(value):
        if isinstance(value, list):
            return [aliases.get(net, net) for net in value]
        return aliases.get(value, value)
    members = {member: {key: value if key == "model" else rename(value)
                        for key, value in selector.items()}
               for member, selector in group.members.items()}
    return Group(group.name, group.rows, members)


def selects(selector: dict, device: Device) -> bool:
    if "gate" in selector and device.gate_net != selector["gate"]:
        return False
    if "diffusion" in selector and selector["diffusion"] not in device.terminals:
        return False
    # A model selector narrows by kind, as a string's segments among MOS
    # gates. The name must be whole, so nfet_01v8 leaves out nfet_01v8_lvt.
    if "model" in selector and selector["model"] not in (device.model,
                                                         device.model.split("__")[-1]):
        return False
    if "terminal" in selector:
        wanted = selector["terminal"]
        wanted = [wanted] if isinstance(wanted, str) else wanted
        if not set(wanted) & set([device.gate_net] + device.terminals):
            return False
    return True
