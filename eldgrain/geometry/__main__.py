# ------------------------------------------------------------------
# __main__.py: python -m eldgrain.geometry CELL
# ------------------------------------------------------------------
import sys

from eldgrain.geometry.cli import main

if __name__ == "__main__":
    sys.exit(main())
