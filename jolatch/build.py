# Write the layouts, schematics of generated sizes, and LEF

import argparse
import sys
import time
from pathlib import Path

import klayout.db as db

from .cells import CELLS, ParameterError
from .lef import LefError, write_lef
from .library import build_cell
from .array import draw_array
from .slice import draw_slice, slice_ports, slice_schematic

# Block cells: the library's slice, and the sizes that only the drawn checks judge
SLICES = {"jl_slice4": 4}
SLICE_SIZES = {"jl_slice2": 2, "jl_slice8": 8, "jl_slice32": 32}
ARRAYS = {"jl_array4x8": (4, 8)}
# Layers an array takes whole: the block's router keeps to Metal5 and above over it
ARRAY_OBSTRUCTS = ("Metal1", "Metal2", "Metal3", "Metal4")


def write_gds(cell_name, out_dir, **values):
    if cell_name in ARRAYS:
        layout = db.Layout()
        layout.dbu = 0.001
        draw_array(layout, layout.create_cell(cell_name), *ARRAYS[cell_name])
    elif cell_name in SLICES or cell_name in SLICE_SIZES:
        layout = db.Layout()
        layout.dbu = 0.001
        draw_slice(layout, layout.create_cell(cell_name), {**SLICES, **SLICE_SIZES}[cell_name])
    else:
        layout, _cell = build_cell(cell_name, **values)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell_name}.gds"
    layout.write(str(path))
    return path


# Hand-written schematics under an array, for a configuration that lists the array alone
ARRAY_PARTS = ("jl_slice4", "jl_tglatchr_1", "jl_tgsel_1", "jl_clkbuf_2", "jl_clkbuf_4")


def whole_schematic(cell_name):
    """The array's schematic followed by those of the cells it instantiates, each as written in cells/."""
    folder = Path(__file__).resolve().parents[1] / "cells"
    parts = [f"* {cell_name} with its parts, joined by jolatch.build from cells/; do not edit", ""]
    for name in (cell_name, *ARRAY_PARTS):
        parts += [(folder / f"{name}.spice").read_text(), ""]
    return "\n".join(parts)


def pins_of(cell_name):
    """LEF directions of a cell's pins."""
    if cell_name in CELLS:
        return CELLS[cell_name].pins
    if cell_name in ARRAYS:
        words, bits = ARRAYS[cell_name]
        ports = ([f"WD[{b}]" for b in range(bits)] + [f"WSEL[{w}]" for w in range(words)] + ["WPH"]
                 + [f"RA[{k}]" for k in range(words.bit_length() - 1)])
        directions = {port: "INPUT" for port in ports}
        directions.update({f"Q[{b}]": "OUTPUT" for b in range(bits)})
        return dict(directions, VDD="INOUT", VSS="INOUT")
    ports = slice_ports({**SLICES, **SLICE_SIZES}[cell_name])
    return {port: ("OUTPUT" if port == "Q" else "INOUT" if port in ("VDD", "VSS") else "INPUT")
            for port in ports}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write jolatch layouts and LEF views")
    parser.add_argument("cells", nargs="*", help="cells to write (default: all)")
    parser.add_argument("--gds", default="build/gds", help="folder for CELL.gds")
    parser.add_argument("--lef", default=None, help="also write CELL.lef into this folder")
    parser.add_argument("--schematics", default="build/cells",
                        help="folder for the generated schematics of the slice sizes")
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS) + list(SLICES) + list(SLICE_SIZES) + list(ARRAYS)
    start = time.monotonic()
    try:
        for name in names:
            if name not in CELLS and name not in SLICES and name not in SLICE_SIZES and name not in ARRAYS:
                raise ParameterError(f"unknown cell '{name}'")
            path = write_gds(name, Path(args.gds))
            print(f"gds: wrote {path}")
            if name in SLICE_SIZES or name in ARRAYS:
                folder = Path(args.schematics)
                folder.mkdir(parents=True, exist_ok=True)
                text = whole_schematic(name) if name in ARRAYS else slice_schematic(SLICE_SIZES[name], with_row_cells=True)
                (folder / f"{name}.spice").write_text(text)
                print(f"schematic: wrote {folder / name}.spice")
            if args.lef and name not in SLICE_SIZES:
                lef_dir = Path(args.lef)
                lef_dir.mkdir(parents=True, exist_ok=True)
                out = lef_dir / f"{name}.lef"
                cell_class = "CORE" if name in CELLS else "BLOCK"
                obstruct = ARRAY_OBSTRUCTS if name in ARRAYS else ()
                write_lef(str(path), name, str(out), cell_class=cell_class, directions=pins_of(name),
                          obstruct=obstruct)
                print(f"lef: wrote {out}")
    except (ParameterError, LefError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 2
    print(f"build: {len(names)} cells in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
