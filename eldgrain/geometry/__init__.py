# ------------------------------------------------------------------
# __init__.py: centroid and ring checks of layout intent
# ------------------------------------------------------------------
# every name of the parts, read as eldgrain.geometry.NAME
from eldgrain.geometry.centroids import (GRID_NM, ROW_NM, check_group, measure, selector_nets,
                                         split_rows)
from eldgrain.geometry.checks import (check_cell, check_centroids, check_digest, check_ports,
                                     check_rings, check_source, digest_path, extraction_digest,
                                     file_digest, run_checks)
from eldgrain.geometry.cli import ArgumentParser, main
from eldgrain.geometry.intent import (GROUP_KEYS, RING_KEYS, SELECTOR_KEYS, Group, Intent, Ring,
                                      canonical, read_groups, read_intent_file, read_rings,
                                      selects)
from eldgrain.geometry.layout import (DIFF_LAYER, INTEGER, LEADING_FIELDS, NSDM_LAYER,
                                      NWELL_LAYER, POLY_LAYER, PORT_LAYERS, POSITION_MODELS,
                                      POSITION_SHAPES, PSDM_LAYER, RING_LAYERS, TAP_LAYER, TOKEN,
                                      Device, Extraction, Gate, GateMap, GeometryError,
                                      contour_moments, gate_areas, join_names, layer_region,
                                      open_layout, parse_device, place_devices, place_passives,
                                      port_texts, position_shape, read_extraction, read_gates,
                                      tokenize)
from eldgrain.geometry.report import Report, Result, RingResult, format_report
from eldgrain.geometry.rings import (CONDUCTORS, CUTS, LABEL_LAYERS, NetTrace, check_ring,
                                     drawn_rings, guarded_gates, holes_of, miscount, outside,
                                     position, positions, ring_entries, ring_shapes)
