# Write the row-cell layouts and their LEF

import argparse
import sys
import time
from pathlib import Path

from .cells import CELLS, ParameterError
from .lef import LefError, write_lef
from .library import build_cell


def write_gds(cell_name, out_dir, **values):
    layout, _cell = build_cell(cell_name, **values)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell_name}.gds"
    layout.write(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="write jolatch layouts and LEF views")
    parser.add_argument("cells", nargs="*", help="cells to write (default: all)")
    parser.add_argument("--gds", default="build/gds", help="folder for CELL.gds")
    parser.add_argument("--lef", default=None, help="also write CELL.lef into this folder")
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS)
    start = time.monotonic()
    try:
        for name in names:
            if name not in CELLS:
                raise ParameterError(f"unknown cell '{name}'")
            path = write_gds(name, Path(args.gds))
            print(f"gds: wrote {path}")
            if args.lef:
                lef_dir = Path(args.lef)
                lef_dir.mkdir(parents=True, exist_ok=True)
                out = lef_dir / f"{name}.lef"
                write_lef(str(path), name, str(out), directions=CELLS[name].pins)
                print(f"lef: wrote {out}")
    except (ParameterError, LefError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 2
    print(f"build: {len(names)} cells in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
