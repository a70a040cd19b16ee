# ------------------------------------------------------------------
# checks.py: centroid and ring checks of one cell
# ------------------------------------------------------------------
import hashlib
import re
from pathlib import Path

from eldgrain.geometry.centroids import check_group
from eldgrain.geometry.intent import canonical, read_intent_file
from eldgrain.geometry.layout import (GeometryError, check_device_kinds, gate_areas,
                                      open_layout, place_devices, port_texts, read_extraction,
                                      read_header)
from eldgrain.geometry.report import Report, RingResult
from eldgrain.geometry.rings import (NetTrace, check_ring, drawn_rings, miscount, positions,
                                     ring_entries)
from eldgrain.magic import digest_path

# ------------------------------------------------------------------
# Checks of one cell
# ------------------------------------------------------------------
def run_checks(gds_path, ext_path, intent_path, cell: str,
               centroids: bool = True, rings: bool = True) -> Report:
    gds_path, ext_path, intent_path = Path(gds_path), Path(ext_path), Path(intent_path)
    digest      = file_digest(gds_path)
    layout, top = open_layout(gds_path, cell)
    if file_digest(gds_path) != digest:
        raise GeometryError(f"{gds_path} changed while it was read")
    gate_map    = gate_areas(layout, top, gds_path, cell)
    intent      = read_intent_file(intent_path, cell)
    groups      = intent.groups if centroids else []
    ring_list   = intent.rings if rings else []
    if centroids and not rings and not groups:
        raise GeometryError(f"intent {intent_path} names no group for the centroid check")
    if rings and not centroids and not ring_list:
        raise GeometryError(f"intent {intent_path} names no ring for the ring check")

    # the .ext names devices and places the passives of drawn rings
    devices, split = [], {}
    if groups or rings:
        written = extraction_digest(ext_path)
        check_source(ext_path, cell, gds_path, digest, written)
        extraction = read_extraction(ext_path)
        if extraction_digest(ext_path) != written:
            raise GeometryError(f"{ext_path} changed while it was read")
        check_ports(ext_path, cell, layout, top, extraction.aliases)
        place_devices(extraction, gate_map, ext_path)
        check_device_kinds(extraction, gate_map, ext_path)
        devices = extraction.devices
        aliases = extraction.aliases
        for device in devices:
            device.gate_net  = aliases.get(device.gate_net, device.gate_net)
            device.terminals = [aliases.get(net, net) for net in device.terminals]
        groups = [canonical(group, aliases) for group in groups]
        intent.groups = [canonical(group, aliases) for group in intent.groups]
        for name, count in extraction.split.items():
            split[aliases.get(name, name)] = count

    entries, miscounts = ring_entries(ring_list, {group.name: group for group in intent.groups},
                                      gate_map, devices)
    report = Report(cell, [group.name for group in groups],
                    rings=[ring.name for ring, _ in entries + miscounts])
    for group in groups:
        report.results.extend(check_group(group, devices, gate_map.dbu_nm, split))
    taken = set()
    if entries:
        trace = NetTrace(layout, top)
        for ring, guarded in entries:
            report.ring_results.append(check_ring(ring, guarded, layout, top, trace, taken))
    report.ring_results.extend(miscount(ring, found) for ring, found in miscounts)
    if rings:
        # a ring drawn round devices, passives included, must be named
        report.rings_checked = True
        for layer, key in drawn_rings(layout, top, positions(gate_map, devices)):
            if (layer, key) not in taken:
                report.unlisted.append(RingResult(
                    "unlisted", layer, "-", "closed", None, False,
                    [f"drawn ring at {key} not in intent"]))
    return report


# ------------------------------------------------------------------
# The extraction's own cell
# ------------------------------------------------------------------
TECH = "sky130A"


def check_source(ext_path: Path, cell: str, gds_path: Path, digest: str, written: str):
    """The .ext is the cell's, of this kit, and the one that Magic wrote
    from this very GDS.

    Magic writes no cell name in the .ext, so the file name carries it.
    """
    if ext_path.name != f"{cell}.ext":
        raise GeometryError(f"extraction {ext_path} is not named for cell {cell}")
    check_digest(ext_path, gds_path, digest, written)
    techs, _ = read_header(ext_path)
    if techs != [TECH]:
        raise GeometryError(f"{ext_path} names tech {', '.join(techs) or 'none'}, not {TECH}")


def check_ports(ext_path: Path, cell: str, layout, top, aliases: dict):
    """The GDS's ports and the .ext's, both ways.

    A second label on a port's pin is a second name of that port: Magic
    writes one port line under one of the names and joins the other to
    it by an equiv line.
    """
    _, ports = read_header(ext_path)
    drawn = port_texts(layout, top)
    missing = sorted(set(ports) - drawn)
    if missing:
        raise GeometryError(f"{ext_path} has ports {', '.join(missing)} that the GDS of {cell} "
                            f"does not label as ports, the GDS and the .ext are not of the same layout")
    nodes = {aliases.get(port, port) for port in ports}
    unlisted = sorted(name for name in drawn - set(ports)
                      if aliases.get(name, name) not in nodes)
    if unlisted:
        raise GeometryError(f"the GDS of {cell} labels ports {', '.join(unlisted)} that {ext_path} "
                            f"neither lists nor joins to a port, the GDS and the .ext are not of "
                            f"the same layout")


# ------------------------------------------------------------------
# Digests of the GDS that Magic read and the .ext it wrote
# ------------------------------------------------------------------
# The extraction step writes CELL.sha256 beside CELL.ext, as sha256sum
# does for two files: the GDS's digest and name, then the .ext's.
DIGEST_LINES = re.compile(r"([0-9a-f]{64})  ([^\s/]+)\n([0-9a-f]{64})  ([^\s/]+)\n")


def file_digest(path: Path) -> str:
    if not path.is_file():
        raise GeometryError(f"no GDS file at {path}")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def extraction_digest(path: Path) -> str:
    if not path.is_file():
        raise GeometryError(f"no .ext file at {path}")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def check_digest(ext_path: Path, gds_path: Path, digest: str, written: str):
    path = digest_path(ext_path)
    if not path.is_file():
        raise GeometryError(f"no extraction digests at {path}, nothing says which GDS Magic "
                            f"read and which .ext it wrote")
    match = DIGEST_LINES.fullmatch(path.read_text(errors="replace"))
    if match is None:
        raise GeometryError(f"{path} is not two lines of SHA-256 digests and file names, "
                            f"the GDS's and the .ext's")
    if match[2] != gds_path.name:
        raise GeometryError(f"{path} is the digest of {match[2]}, not of {gds_path.name}")
    if match[4] != ext_path.name:
        raise GeometryError(f"{path} is the digest of {match[4]}, not of {ext_path.name}")
    if match[1] != digest:
        raise GeometryError(
            f"{ext_path} was extracted from another {gds_path.name} (SHA-256 {match[1][:12]}, "
            f"the GDS has {digest[:12]}), the GDS and the .ext are not of the same layout")
    if match[3] != written:
        raise GeometryError(
            f"{ext_path} is not the .ext that Magic wrote from {gds_path.name} (SHA-256 "
            f"{written[:12]}, {path.name} records {match[3][:12]}), another extraction or "
            f"an edit wrote over it")


def check_cell(gds_path, ext_path, intent_path, cell: str) -> Report:
    return run_checks(gds_path, ext_path, intent_path, cell)


def check_centroids(gds_path, ext_path, intent_path, cell: str) -> Report:
    return run_checks(gds_path, ext_path, intent_path, cell, rings=False)


def check_rings(gds_path, ext_path, intent_path, cell: str) -> list:
    return run_checks(gds_path, ext_path, intent_path, cell, centroids=False).ring_results
