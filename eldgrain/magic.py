# ------------------------------------------------------------------
# magic.py: Magic Tcl writer, batch runner and extraction
# ------------------------------------------------------------------
import hashlib
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

# ------------------------------------------------------------------
# Grid and kit
# ------------------------------------------------------------------
GRID_NM = 5
TIMEOUT_S = 600


class LayoutError(Exception):
    pass


def magicrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise LayoutError(f"no Magic start-up file at {path}")
    return path


# ------------------------------------------------------------------
# Tcl words
# ------------------------------------------------------------------
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def braced(path) -> str:
    """A path as one Tcl word, blanks, $ and [ left as they stand."""
    text = str(path)
    if any(character in text for character in "{}\\\n"):
        raise LayoutError(f"path {text} holds a brace, backslash or newline, "
                          f"which a braced Tcl word cannot carry")
    return "{" + text + "}"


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
            f"cd {braced(mag.parent)}",
            f"save {braced(self.cell)}",
            f"gds write {braced(gds)}",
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


# ------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------
# The netlist stands where signoff's extraction refuses a mismatch.
NETLIST_OPTIONS = ("ext2spice lvs",)


def extract_script(cell: str, gds: Path, netlist_options=NETLIST_OPTIONS) -> str:
    """Magic's part of the extraction, run in an empty scratch folder.

    Magic reads the GDS that the check reads, never a .mag, and writes
    the .ext of every cell in the GDS and the top cell's netlist there.
    """
    gds = Path(gds)
    if gds.suffix != ".gds":
        raise LayoutError(f"extraction reads a GDS file, not {gds}")
    if not CELL_NAME.fullmatch(cell):
        raise LayoutError(f"cell name {cell!r} is not one plain word")
    return "\n".join([
        "drc off",
        f"gds read {braced(gds)}",
        f"if {{[lsearch -exact [cellname list top] {cell}] < 0}} "
        f"{{puts \"extract: no top cell {cell} in the GDS\"; quit -noprompt}}",
        f"load {cell}",
        "select top cell",
        "extract all",
        *netlist_options,
        f"ext2spice -o {cell}.spice",
        "quit -noprompt",
    ]) + "\n"


def file_digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def digest_path(ext: Path) -> Path:
    """CELL.sha256 beside CELL.ext: the GDS's digest, then the .ext's."""
    return Path(ext).with_suffix(".sha256")


def extract(cell: str, gds: Path, ext_dir: Path, log: Path,
            netlist_options=NETLIST_OPTIONS) -> Path:
    """The cell's own .ext and netlist in EXT_DIR, and CELL.sha256.

    Magic's extract all writes the .ext of every sub-cell too, so it
    works in a scratch folder and only the cell's own files come out.
    """
    gds, ext_dir = Path(gds).resolve(), Path(ext_dir).resolve()
    script = extract_script(cell, gds, netlist_options)
    outputs = [ext_dir / f"{cell}.ext", ext_dir / f"{cell}.spice"]
    record = digest_path(outputs[0])
    for path in outputs + [record]:
        path.unlink(missing_ok=True)
    if not gds.is_file():
        raise LayoutError(f"no GDS file at {gds} to extract")
    ext_dir.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=f"{cell}.", suffix=".scratch", dir=ext_dir))
    try:
        # the two digests bracket Magic's read of the GDS
        before = file_digest(gds)
        (scratch / "extract.tcl").write_text(script)
        text = run(scratch / "extract.tcl", Path(log), cwd=scratch)
        if file_digest(gds) != before:
            raise LayoutError(f"{gds} changed while Magic read it, no extraction kept")
        for path in outputs:
            made = scratch / path.name
            if not made.is_file() or made.stat().st_size == 0:
                said = [line for line in text.splitlines() if line.startswith("extract: ")]
                reason = f" ({said[0][len('extract: '):]})" if said else ""
                raise LayoutError(f"Magic wrote no {path.suffix} for {cell}{reason}, see {log}")
        written = file_digest(scratch / outputs[0].name)
        for path in outputs:
            os.replace(scratch / path.name, path)
        # the record goes last, in one step
        (scratch / record.name).write_text(f"{before}  {gds.name}\n"
                                           f"{written}  {outputs[0].name}\n")
        os.replace(scratch / record.name, record)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return outputs[0]
