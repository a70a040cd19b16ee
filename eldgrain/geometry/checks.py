# ------------------------------------------------------------------
# checks.py: centroid and ring checks of one cell
# ------------------------------------------------------------------
from pathlib import Path

from eldgrain.geometry.centroids import check_group
from eldgrain.geometry.intent import canonical, read_intent_file
from eldgrain.geometry.layout import (GeometryError, check_device_kinds, gate_areas, label_texts,
                                      open_layout, place_devices, read_extraction, read_header)
from eldgrain.geometry.report import Report, RingResult
from eldgrain.geometry.rings import NetTrace, check_ring, drawn_rings, positions, ring_entries

# ------------------------------------------------------------------
# Checks of one cell
# ------------------------------------------------------------------
def run_checks(gds_path, ext_path, intent_path, cell: str,
               centroids: bool = True, rings: bool = True) -> Report:
    gds_path, ext_path, intent_path = Path(gds_path), Path(ext_path), Path(intent_path)
    layout, top = open_layout(gds_path, cell)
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
        check_source(ext_path, cell, layout, top)
        extraction = read_extraction(ext_path)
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

    entries = ring_entries(ring_list, {group.name: group for group in intent.groups},
                           gate_map, devices)
    report = Report(cell, [group.name for group in groups],
                    rings=[ring.name for ring, _ in entries])
    for group in groups:
        report.results.extend(check_group(group, devices, gate_map.dbu_nm, split))
    taken = set()
    if entries:
        trace = NetTrace(layout, top)
        for ring, guarded in entries:
            report.ring_results.append(check_ring(ring, guarded, layout, top, trace, taken))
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


def check_source(ext_path: Path, cell: str, layout, top):
    """The .ext is the cell's, of this kit, with its ports labelled in the GDS.

    Magic writes no cell name in the .ext, so the file name carries it.
    """
    if ext_path.name != f"{cell}.ext":
        raise GeometryError(f"extraction {ext_path} is not named for cell {cell}")
    techs, ports = read_header(ext_path)
    if techs != [TECH]:
        raise GeometryError(f"{ext_path} names tech {', '.join(techs) or 'none'}, not {TECH}")
    missing = sorted(set(ports) - label_texts(layout, top))
    if missing:
        raise GeometryError(f"{ext_path} has ports {', '.join(missing)} that the GDS of {cell} "
                            f"does not label, the GDS and the .ext are not of the same layout")


def check_cell(gds_path, ext_path, intent_path, cell: str) -> Report:
    return run_checks(gds_path, ext_path, intent_path, cell)


def check_centroids(gds_path, ext_path, intent_path, cell: str) -> Report:
    return run_checks(gds_path, ext_path, intent_path, cell, rings=False)


def check_rings(gds_path, ext_path, intent_path, cell: str) -> list:
    return run_checks(gds_path, ext_path, intent_path, cell, centroids=False).ring_results
