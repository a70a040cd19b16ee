# ------------------------------------------------------------------
# build.py: netlists, layout scripts and intent per cell
# ------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

import jinja2

from eldgrain import magic, sizing
from eldgrain.blocks import ota, ota_layout
from eldgrain.cells import CELLS
from eldgrain.primitives import cascode, diff_pair, mim, mirror, pnp, resistor, rings
from eldgrain.primitives.rows import FLAVOURS

GENERATORS = {"diff_pair": diff_pair.generate, "mirror": mirror.generate,
              "cascode": cascode.generate, "cascode_pair": cascode.generate_pair,
              "ring": rings.generate,
              "mim": mim.generate, "resistor": resistor.generate,
              "pnp": pnp.generate}
TEMPLATES = Path(__file__).parent / "templates"


def blocks() -> dict:
    """Block cell to its netlist values and layout, one per design point."""
    return {point: (ota.netlist_values, ota_layout.draw) for point in sizing.POINTS}


# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------
def generate(cell: str):
    if cell not in CELLS:
        raise magic.LayoutError(f"unknown cell {cell}")
    primitive, device, parameters = CELLS[cell]
    array, intent, netlist = GENERATORS[primitive](device, **parameters)
    intent = {"cell": cell, "primitive": primitive, **intent}
    return primitive, device, parameters, array, intent, netlist


def um(nm: int) -> str:
    return f"{nm / 1000:g}"


def render(cell: str, device: str, netlist: dict, sizes: dict) -> str:
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    values = {key: value for key, value in netlist.items()
              if key not in ("template", "inner")}
    if "inner" in netlist:
        inner = render(cell, device, netlist["inner"], sizes).splitlines()
        start = next(index for index, line in enumerate(inner)
                     if line.startswith(".subckt"))
        values["body"] = "\n".join(inner[start + 1:-1])
    if device in FLAVOURS:
        values.setdefault("model", FLAVOURS[device]["model"])
    return environment.get_template(netlist["template"]).render(
        cell=cell, **sizes, **values)


def render_block(cell: str, build: Path) -> str:
    """A block's netlist from the sizing code's output."""
    sizes = ota.read_sizes(build / "size" / f"{cell}.json", cell)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    values, _ = blocks()[cell]
    return environment.get_template("ota.spice.j2").render(
        **values(sizes)).rstrip() + "\n"


def render_netlist(cell: str) -> str:
    """MOS sizes come from the cell table, passives bring their own."""
    _, device, parameters, _, _, netlist = generate(cell)
    sizes = {}
    if device in FLAVOURS:
        sizes = {key: um(value) for key, value in parameters.items()
                 if key in ("width", "length", "cascode_length")}
    return render(cell, device, netlist, sizes).rstrip() + "\n"


def write_layout_script(cell: str, build: Path):
    if cell in blocks():
        # a block's sizes come from the sizing code's output, never retyped
        _, draw = blocks()[cell]
        script, intent = draw(ota.read_sizes(build / "size" / f"{cell}.json", cell))
    else:
        _, _, _, array, intent, _ = generate(cell)
        script = magic.Script(cell)
        array.draw(script)
        if script.ports != array.ports:
            raise magic.LayoutError(f"{cell}: ports {script.ports} differ from {array.ports}")
    tcl = build / "tcl" / f"{cell}.tcl"
    tcl.parent.mkdir(parents=True, exist_ok=True)
    tcl.write_text(script.finish((build / "mag" / cell).resolve().with_suffix(".mag"),
                                 (build / "gds" / f"{cell}.gds").resolve()))
    path = build / "intent" / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(intent, indent=2) + "\n")


def extract_cell(cell: str, build: Path) -> Path:
    """Magic's extraction of build/gds/CELL.gds into build/ext."""
    return magic.extract(cell, build / "gds" / f"{cell}.gds", build / "ext",
                         build / "log" / f"{cell}.extract.log")


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="eldgrain.build")
    parser.add_argument("stage", choices=["cells", "blocks", "netlist", "layout", "extract"])
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--build", default="build", type=Path)
    arguments = parser.parse_args(argv)
    if arguments.stage in ("cells", "blocks"):
        if arguments.cells:
            parser.error(f"{arguments.stage} takes no cell names, got {' '.join(arguments.cells)}")
        print(" ".join(CELLS if arguments.stage == "cells" else blocks()))
        return 0
    if not arguments.cells:
        parser.error(f"{arguments.stage} needs at least one cell name")
    try:
        for cell in arguments.cells:
            if arguments.stage == "netlist":
                path = arguments.build / "spice" / f"{cell}.spice"
                path.parent.mkdir(parents=True, exist_ok=True)
                text = (render_block(cell, arguments.build) if cell in blocks()
                        else render_netlist(cell))
                path.write_text(text)
            elif arguments.stage == "extract":
                extract_cell(cell, arguments.build)
            else:
                write_layout_script(cell, arguments.build)
    except (magic.LayoutError, sizing.SizingError, jinja2.TemplateError) as error:
        print(f"build: ERROR {error}", file=sys.stderr)
        return 2
    except OSError as error:
        # a folder where a file goes, or a file where a folder goes
        print(f"build: ERROR {error.strerror}: {error.filename}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
