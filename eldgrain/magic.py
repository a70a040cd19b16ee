# ------------------------------------------------------------------
# magic.py: Magic Tcl writer and batch runner
# ------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

# ------------------------------------------------------------------
# Grid and kit
# ------------------------------------------------------------------
GRID_NM = 5
TIMEOUT_S = 600


def magicrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise RuntimeError(f"no Magic start-up file at {path}")
    return path


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------
# Script writer
# ------------------------------------------------------------------
class Script:
    """Tcl for one flat cell, coordinates in integer nm."""

    def __init__(self, cell: str):
        self.cell = cell
        self.lines = [
            "drc off",
            f"cellname rename (UNNAMED) {cell}",
            f"load {cell}",
            "snap internal",
        ]
        self.ports = []
        self.extent = None
        self.origin = (0, 0)   # added to every coordinate

    @staticmethod
    def um(value: int) -> str:
        if value % GRID_NM:
            raise LayoutError(f"{value} nm is off the {GRID_NM} nm grid")
        return f"{value / 1000:.3f}um"

    def box(self, x0: int, y0: int, x1: int, y1: int):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty box {x0} {y0} {x1} {y1}")
        x0, x1 = x0 + self.origin[0], x1 + self.origin[0]
        y0, y1 = y0 + self.origin[1], y1 + self.origin[1]
        u = self.um
        self.lines.append(f"box {u(x0)} {u(y0)} {u(x1)} {u(y1)}")

    def paint(self, layer: str, x0: int, y0: int, x1: int, y1: int):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"paint {layer}")
        if self.extent is None:
            self.extent = [x0, y0, x1, y1]
        else:
            self.extent = [min(self.extent[0], x0), min(self.extent[1], y0),
                           max(self.extent[2], x1), max(self.extent[3], y1)]

    def port(self, name: str, layer: str, x0: int, y0: int, x1: int, y1: int):
        """Label a drawn shape as a port, in call order."""
        self.box(x0, y0, x1, y1)
        self.ports.append(name)
        self.lines.append(f"label {name} c {layer}")
        self.lines.append(f"port make {len(self.ports)}")

    def finish(self, mag: Path, gds: Path) -> str:
        tail = [
            "select top cell",
            "drc on",
            "drc check",
            "drc catchup",
            'puts "magic drc count = [drc list count total]"',
            f"cd {mag.parent}",
            f"save {self.cell}",
            f"gds write {gds}",
            "quit -noprompt",
        ]
        return "\n".join(self.lines + tail) + "\n"


# ------------------------------------------------------------------
# Batch runs
# ------------------------------------------------------------------
def run(script: Path, log: Path, cwd: Path | None = None) -> str:
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()),
               str(script)]
    try:
        result = subprocess.run(command, capture_output=True, text=True,
                                timeout=TIMEOUT_S, cwd=cwd,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise LayoutError("magic is not on PATH")
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic timed out on {script}")
    text = result.stdout + result.stderr
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    if result.returncode != 0:
        raise LayoutError(f"magic exited {result.returncode} on {script}, see {log}")
    return text


def extract_script(cell: str, gds: Path, ext_dir: Path) -> str:
    """Extraction of the GDS for the geometric check, and a flat netlist.

    Magic reads the GDS that the check reads, not the .mag beside it,
    in a scratch folder of its own, so that no .mag is read or written.
    """
    gds = Path(gds)
    if gds.suffix != ".gds":
        raise LayoutError(f"extraction reads a GDS file, not {gds}")
    scratch = ext_dir / f"{cell}.scratch"
    digest  = ext_dir / f"{cell}.gds.sha256"
    outputs = f"{{{ext_dir / (cell + '.ext')}}} {{{ext_dir / (cell + '.spice')}}}"
    return "\n".join([
        "drc off",
        f"file delete -force {{{digest}}}",
        f"if {{![file isfile {{{gds}}}]}} {{puts \"extract: no GDS {gds}\"; quit -noprompt}}",
        # tcllib's sha256, the digest that the check compares with the GDS
        "if {[catch {package require sha256} problem]} "
        "{puts \"extract: no Tcl package sha256, $problem\"; quit -noprompt}",
        f"set digest [sha2::sha256 -hex -file {{{gds}}}]",
        f"file delete -force {{{scratch}}}",
        f"file mkdir {{{scratch}}}",
        f"cd {{{scratch}}}",
        f"gds read {{{gds}}}",
        f"if {{[lsearch -exact [cellname list top] {cell}] < 0}} "
        f"{{puts \"extract: no top cell {cell} in {gds}\"; cd {{{ext_dir}}}; "
        f"file delete -force {{{scratch}}}; quit -noprompt}}",
        f"load {cell}",
        "select top cell",
        f"extract path {ext_dir}",
        "extract all",
        # the netlist stands where signoff's extraction refuses a mismatch
        "ext2spice lvs",
        f"ext2spice -p {ext_dir} -o {ext_dir / (cell + '.spice')}",
        f"cd {{{ext_dir}}}",
        f"file delete -force {{{scratch}}}",
        # a GDS that changed while Magic read it leaves no extraction
        f"if {{[sha2::sha256 -hex -file {{{gds}}}] ne $digest}} "
        f"{{puts \"extract: {gds} changed while it was read\"; "
        f"file delete -force {outputs}; quit -noprompt}}",
        f"set record [open {{{digest}}} w]",
        f"puts $record \"$digest  {gds.name}\"",
        "close $record",
        "quit -noprompt",
    ]) + "\n"
