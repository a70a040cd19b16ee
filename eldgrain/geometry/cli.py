# ------------------------------------------------------------------
# cli.py: command line of the geometry check
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from eldgrain.geometry.checks import check_cell
from eldgrain.geometry.layout import GeometryError
from eldgrain.geometry.report import format_report

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
class ArgumentParser(argparse.ArgumentParser):
    def error(self, message):
        raise GeometryError(f"bad arguments, {message}")


def main(argv=None) -> int:
    out = None
    try:
        parser = ArgumentParser(prog="python -m eldgrain.geometry",
                                description="Centroid and ring checks of layout intent.")
        parser.add_argument("cell")
        parser.add_argument("--build", type=Path, default=Path("build"))
        parser.add_argument("--out", type=Path)
        args = parser.parse_args(argv)
        build = args.build
        out = args.out or build / "geometry" / f"{args.cell}.txt"
        if out.is_dir():
            raise GeometryError(f"report path {out} is a folder, not a file")

        report = check_cell(build / "gds" / f"{args.cell}.gds",
                            build / "ext" / f"{args.cell}.ext",
                            build / "intent" / f"{args.cell}.json",
                            args.cell)
        text = format_report(report)
        try:
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
        except OSError as error:
            reason = (error.strerror or str(error)).lower()
            raise GeometryError(f"cannot write the report {out}, {reason}") from None
        sys.stdout.write(text)
        return 0 if report.passed else 1
    except Exception as error:
        # any crash is an error, never a pass or a check failure
        detail = str(error) if isinstance(error, GeometryError) else f"{type(error).__name__}: {error}"
        message = f"geometry: ERROR {detail}"
        print(message, file=sys.stderr)
        # overwrite an older report so that it cannot be read as this run's
        if out is not None:
            try:
                out.parent.mkdir(parents=True, exist_ok=True)
                out.write_text(message + "\n")
            except OSError:
                pass
        return 2
