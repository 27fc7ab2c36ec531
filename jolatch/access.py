# Pin access on Metal2 tracks

import argparse
import sys

import klayout.db as db

from .tech import DBU, LAYERS, TEMPLATE

VIA_LANDINGS = ((0.21, 0.29), (0.29, 0.21))   # Metal1 around one Via1, either way round


class AccessError(ValueError):
    """The layout cannot be judged: missing file, cell, boundary or pin shape."""


def _layer(layout, name):
    info = LAYERS[name]
    return layout.find_layer(info.number, info.datatype)


def read_pins(gds_path, cell_name):
    """Pin regions of one cell by name, from Metal1 pin shapes under Metal1 labels."""
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise AccessError(f"cannot read {gds_path}: {error}") from None
    if not layout.has_cell(cell_name):
        raise AccessError(f"{gds_path} has no cell '{cell_name}'")
    cell = layout.cell(cell_name)
    boundary = _layer(layout, "prBoundary")
    if boundary is None or cell.shapes(boundary).is_empty():
        raise AccessError(f"{cell_name} has no prBoundary box")
    width = db.Region(cell.shapes(boundary)).bbox().width() * DBU
    pin_layer, text_layer = _layer(layout, "Metal1.pin"), _layer(layout, "Metal1.text")
    if pin_layer is None or text_layer is None:
        raise AccessError(f"{cell_name} has no Metal1 pins")
    region = db.Region(cell.shapes(pin_layer)).merged()
    pins = {}
    for shape in cell.shapes(text_layer).each():
        if not shape.is_text():
            continue
        point = shape.text_trans.disp
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        under = region.interacting(probe)
        if under.is_empty():
            raise AccessError(f"{cell_name}: label {shape.text_string} has no pin shape under it")
        pins.setdefault(shape.text_string, db.Region()).insert(under)
    return width, {name: part.merged() for name, part in pins.items()}


def tracks_reached(region, width, pitch=TEMPLATE.m2_pitch):
    """Metal2 tracks inside the cell on which the pin holds a whole Via1 landing."""
    reached = []
    box = region.bbox()
    step = 5
    count = int(round(width / pitch))
    for index in range(1, count):
        track = int(round(index * pitch / DBU))
        for landing_w, landing_h in VIA_LANDINGS:
            half_w, height = int(round(landing_w / 2 / DBU)), int(round(landing_h / DBU))
            if track - half_w < box.left or track + half_w > box.right:
                continue
            found = False
            for bottom in range(box.bottom, box.top - height + 1, step):
                landing = db.Region(db.Box(track - half_w, bottom, track + half_w, bottom + height))
                if (landing - region).is_empty():
                    found = True
                    break
            if found:
                reached.append(round(index * pitch, 3))
                break
    return reached


def check_access(gds_path, cell_name, supplies=("VDD", "VSS")):
    """Map each signal pin to the tracks it reaches; raise if any pin reaches none."""
    width, pins = read_pins(gds_path, cell_name)
    result = {}
    for name in sorted(pins):
        if name in supplies:
            continue
        result[name] = tracks_reached(pins[name], width)
    blocked = [name for name, tracks in result.items() if not tracks]
    if blocked:
        raise AccessError(f"{cell_name}: pins {', '.join(blocked)} reach no Metal2 track")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="check that every pin reaches a Metal2 track")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        for name, tracks in check_access(args.gds, args.cell).items():
            print(f"access: {args.cell} {name} reaches x = {', '.join(f'{t:.2f}' for t in tracks)} um")
    except AccessError as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
