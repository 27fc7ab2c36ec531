# Bit-slice generator

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .cells import CELLS, HALF, LANDING_LONG, LANDING_SHORT, PIN_STRIP, ParameterError
from .devices import Canvas, dbu, draw_row
from .tech import DBU, LAYERS, RULES, TEMPLATE, snap

SITE = TEMPLATE.site_width
VIA = RULES["V1.a"]
M2_WIDTH = 0.20                       # Mn.a
M2_LINE = 0.26                        # full-height select and clock lines
M3_WIDTH = 0.20
M3_TRACKS = tuple(round(0.54 + 0.48 * index, 3) for index in range(7))
VIA_CAP = VIA / 2 + RULES["Vn.c1"]    # metal from a via centre to a line end
STUB_MIN = RULES["Mn.d"] / M2_WIDTH + 0.03  # shortest Metal2 stub that meets Mn.d after snapping
INVERTER_SITES = 3
WORD_SIZES = (2, 4, 8, 16, 32)

INVERTER_SIZES = {"buf1": (0.60, 0.90), "buf2": (0.78, 1.20), "rest": (0.60, 0.90), "out": (0.78, 1.20)}
CELL_PORTS = {
    "jl_tglatchr_1": ("D", "CLK", "CLKN", "QN", "VDD", "VSS"),
    "jl_tgsel_1": ("A0", "A1", "S", "SN", "Y", "VDD", "VSS"),
}



@dataclass(frozen=True)
class Placed:
    name: str                         # instance name in the schematic
    cell: str                         # cell drawn there
    x: float                          # left edge, um


@dataclass
class SlicePlan:
    words: int
    parts: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)        # net -> [(instance, pin)]
    lines: dict = field(default_factory=dict)       # port -> [(instance, pin)], each on a full-height Metal2 line
    width: float = 0.0


def inverter_name(words, role):
    return f"jl_slice{words}_{role}"


def draw_inverter(layout, cell, w_n=0.60, w_p=0.90):
    """Three-site inverter for the slice's data buffer and read path: A at x = 0.48, Y at 0.96."""
    t = TEMPLATE
    canvas = Canvas(layout, cell)
    draw_row(canvas, INVERTER_SITES)
    n0, p0 = t.nmos_bottom, t.pmos_bottom
    x_supply, gate, x_y = 0.26, 0.45, 0.845
    canvas.box("Activ", x_supply - 0.15, n0, x_y + 0.15, n0 + w_n)
    canvas.box("Activ", x_supply - 0.15, p0, x_y + 0.15, p0 + w_p)
    canvas.box("GatPoly", gate, n0 - RULES["Gat.c"], gate + 0.13, p0 + w_p + RULES["Gat.c"])
    vss = canvas.diff_contacts(x_supply, n0, n0 + w_n)
    vdd = canvas.diff_contacts(x_supply, p0, p0 + w_p)
    canvas.box("Metal1", x_supply - HALF, 0, x_supply + HALF, vss[1])
    canvas.box("Metal1", x_supply - HALF, vdd[0], x_supply + HALF, t.height)
    low = canvas.diff_contacts(x_y, n0, n0 + w_n)
    high = canvas.diff_contacts(x_y, p0, p0 + w_p)
    canvas.box("Metal1", x_y - HALF, low[0], x_y + HALF, high[1])

    # Put the input pad and both pins in the middle of the band, clear of the supply straps
    y_mid = snap((n0 + w_n + p0) / 2)
    canvas.poly_pad(0.48, y_mid)
    canvas.pin("A", 0.48 - LANDING_SHORT / 2, y_mid - PIN_STRIP / 2, 0.48 + LANDING_SHORT / 2,
               y_mid + PIN_STRIP / 2)
    canvas.pin("Y", 0.96 - LANDING_SHORT / 2, y_mid - PIN_STRIP / 2, 0.96 + LANDING_SHORT / 2,
               y_mid + PIN_STRIP / 2)
    return {"sites": INVERTER_SITES}


def plan_slice(words):
    """Parts, nets and full-height lines of a slice for the given number of words."""
    if not isinstance(words, int) or isinstance(words, bool) or words not in WORD_SIZES:
        raise ParameterError(f"jl_slice: words = {words} is not a power of two from 2 to 32")
    plan = SlicePlan(words)
    x = 0.0

    def place(name, cell, sites):
        nonlocal x
        plan.parts.append(Placed(name, cell, round(x, 3)))
        x += sites * SITE

    def connect(net, instance, pin):
        plan.nets.setdefault(net, []).append((instance, pin))

    # Data buffer: two inverters from WD to DL
    place("xbuf1", inverter_name(words, "buf1"), INVERTER_SITES)
    place("xbuf2", inverter_name(words, "buf2"), INVERTER_SITES)
    connect("WD", "xbuf1", "A")
    connect("wdn", "xbuf1", "Y")
    connect("wdn", "xbuf2", "A")
    connect("DL", "xbuf2", "Y")

    # Place storage and read tree in post-order, so that each link spans one subtree
    latch_sites = _sites("jl_tglatchr_1")
    select_sites = _sites("jl_tgsel_1")
    stages = int(math.log2(words))

    def subtree(first, count):
        """Place the words first..first+count-1 and their selectors; return the output net."""
        if count == 1:
            name = f"xword{first}"
            place(name, "jl_tglatchr_1", latch_sites)
            connect("DL", name, "D")
            plan.lines[f"WCK[{first}]"] = [(name, "CLK")]
            plan.lines[f"WCKN[{first}]"] = [(name, "CLKN")]
            connect(f"qn{first}", name, "QN")
            return f"qn{first}"
        low = subtree(first, count // 2)
        high = subtree(first + count // 2, count // 2)
        stage = int(math.log2(count)) - 1
        index = first // count
        name = f"xsel{stage}_{index}"
        place(name, "jl_tgsel_1", select_sites)
        out = f"s{stage}_{index}"
        connect(low, name, "A0")
        connect(high, name, "A1")
        connect(out, name, "Y")
        plan.lines.setdefault(f"RS[{stage}]", []).append((name, "S"))
        plan.lines.setdefault(f"RSN[{stage}]", []).append((name, "SN"))

        # Restore the level after every second stage, except after the last
        if stage % 2 == 1 and stage < stages - 1:
            restore = f"xrest{stage}_{index}"
            place(restore, inverter_name(words, "rest"), INVERTER_SITES)
            connect(out, restore, "A")
            out = f"r{stage}_{index}"
            connect(out, restore, "Y")
        return out

    root = subtree(0, words)
    restorers = (stages - 1) // 2

    # Output: an odd count of inversions after QN, so that Q equals the stored bit
    outputs = 1 if restorers % 2 == 0 else 2
    net = root
    for index in range(outputs):
        name = f"xout{index}"
        place(name, inverter_name(words, "out"), INVERTER_SITES)
        connect(net, name, "A")
        net = "Q" if index == outputs - 1 else f"o{index}"
        connect(net, name, "Y")
    plan.width = round(x, 3)
    return plan


def _sites(cell):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell)
    return CELLS[cell].draw(layout, top)["sites"]


def _pin_regions(layout, cell):
    """Metal1 pin regions of a drawn cell by label."""
    pin = layout.layer(LAYERS["Metal1.pin"].number, LAYERS["Metal1.pin"].datatype)
    text = layout.layer(LAYERS["Metal1.text"].number, LAYERS["Metal1.text"].datatype)
    region = db.Region(cell.shapes(pin)).merged()
    pins = {}
    for shape in cell.shapes(text).each():
        point = shape.text_trans.disp
        pins[shape.text_string] = region.interacting(
            db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
    return pins


def landing_of(region, avoid=()):
    """Track and height of a Via1 landing inside a pin region, in um, preferring tracks not in avoid."""
    box = region.bbox()
    found = []
    for track_index in range(1, 200):
        track = track_index * SITE
        centre = dbu(track)
        if centre > box.right:
            break
        for width, height in ((LANDING_SHORT, LANDING_LONG), (LANDING_LONG, LANDING_SHORT)):
            half_w, half_h = dbu(width / 2), dbu(height / 2)
            for yc in range(box.bottom + half_h, box.top - half_h + 1, 5):
                landing = db.Region(db.Box(centre - half_w, yc - half_h, centre + half_w, yc + half_h))
                if (landing - region).is_empty():
                    found.append((track, yc * DBU))
                    break
            if found and found[-1][0] == track:
                break
    preferred = [spot for spot in found if round(spot[0], 3) not in avoid]
    if not (preferred or found):
        raise ParameterError("a pin of the slice holds no Via1 landing")
    return (preferred or found)[0]


def draw_slice(layout, cell, words=4):
    """One bit of every word: data buffer, latches, read tree and output inverter in one row."""
    plan = plan_slice(words)
    t = TEMPLATE
    canvas = Canvas(layout, cell)

    # Draw every part once and place it
    drawn = {}
    for part in plan.parts:
        if part.cell not in drawn:
            sub = layout.create_cell(part.cell)
            if part.cell in CELLS:
                CELLS[part.cell].draw(layout, sub)
            else:
                draw_inverter(layout, sub, *INVERTER_SIZES[part.cell.rsplit("_", 1)[1]])
            drawn[part.cell] = (sub, _pin_regions(layout, sub))
        sub, _pins = drawn[part.cell]
        cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(dbu(part.x), 0)))
    positions = {part.name: part for part in plan.parts}

    # Find each pin's landing in slice coordinates, lines first so that stubs avoid their tracks
    line_tracks = set()
    landings = {}
    for port, ends in plan.lines.items():
        for instance, pin in ends:
            part = positions[instance]
            track, y = landing_of(drawn[part.cell][1][pin])
            landings[(instance, pin)] = (round(part.x + track, 3), y)
            line_tracks.add(round(part.x + track, 3))
    for net, ends in plan.nets.items():
        for instance, pin in ends:
            part = positions[instance]
            avoid = {round(track - part.x, 3) for track in line_tracks}
            track, y = landing_of(drawn[part.cell][1][pin], avoid)
            landings[(instance, pin)] = (round(part.x + track, 3), y)

    # Run each select and clock line the whole height, with a Via1 at each pin
    for port, ends in plan.lines.items():
        for instance, pin in ends:
            x, y = landings[(instance, pin)]
            _via1(canvas, x, y)
            canvas.pin(port, x - M2_LINE / 2, 0, x + M2_LINE / 2, t.height, metal="Metal2")

    # Join each net on Metal3 through Metal2 stubs, one track for nets that overlap
    spans = []
    for net, ends in plan.nets.items():
        xs = [landings[end][0] for end in ends]
        if net in ("WD", "Q"):
            xs.append(0.0 if net == "WD" else plan.width)
        spans.append((min(xs), max(xs), net))
    tracks = _assign_tracks(spans)
    for net, ends in plan.nets.items():
        y3 = tracks[net]
        xs = []
        for end in ends:
            x, y = landings[end]
            _via1(canvas, x, y)
            _stub(canvas, x, y, y3)
            xs.append(x)
        left, right = min(xs) - VIA_CAP, max(xs) + VIA_CAP
        if net == "WD":
            right = max(right, STUB_MIN)
            canvas.pin("WD", 0, y3 - M3_WIDTH / 2, right, y3 + M3_WIDTH / 2, metal="Metal3")
        elif net == "Q":
            left = min(left, plan.width - STUB_MIN)
            canvas.pin("Q", left, y3 - M3_WIDTH / 2, plan.width, y3 + M3_WIDTH / 2, metal="Metal3")
        else:
            canvas.box("Metal3", left, y3 - M3_WIDTH / 2, right, y3 + M3_WIDTH / 2)

    # Close the row: boundary and supply pins of the slice itself
    canvas.box("prBoundary", 0, 0, plan.width, t.height)
    half = t.rail_width / 2
    canvas.pin("VSS", 0, -half, plan.width, half)
    canvas.pin("VDD", 0, t.height - half, plan.width, t.height + half)
    return {"width": plan.width, "plan": plan, "tracks": tracks}


def _via1(canvas, x, y):
    canvas.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def _stub(canvas, x, y1, y3):
    """Metal2 from a Via1 at y1 to a Via2 at y3, long enough for its area rule."""
    low, high = sorted((y1, y3))
    low, high = low - VIA_CAP, high + VIA_CAP
    if high - low < STUB_MIN:
        grow = (STUB_MIN - (high - low)) / 2
        low, high = low - grow, high + grow
    canvas.box("Metal2", x - M2_WIDTH / 2, snap(low), x + M2_WIDTH / 2, snap(high))
    canvas.box("Via2", x - VIA / 2, y3 - VIA / 2, x + VIA / 2, y3 + VIA / 2)


def _assign_tracks(spans, levels=M3_TRACKS):
    """Metal3 track of each net, nets that overlap in x on different tracks."""
    clearance = VIA_CAP * 2 + RULES["Mn.b"]
    taken = {track: [] for track in levels}
    result = {}
    for left, right, net in sorted(spans):
        for track in levels:
            if all(right + clearance <= other_left or left >= other_right + clearance
                   for other_left, other_right in taken[track]):
                taken[track].append((left, right))
                result[net] = track
                break
        else:
            raise ParameterError(f"jl_slice: no Metal3 track is free for net {net}")
    return result


def slice_ports(words):
    stages = int(math.log2(words))
    ports = ["WD"] + [f"WCK[{w}]" for w in range(words)] + [f"WCKN[{w}]" for w in range(words)]
    ports += [f"RS[{k}]" for k in range(stages)] + [f"RSN[{k}]" for k in range(stages)]
    return ports + ["Q", "VDD", "VSS"]


def slice_schematic(words, with_row_cells=False):
    """SPICE of a slice written from the same plan as the layout, never read from it.

    with_row_cells copies in the hand-written schematics of the row cells it uses.
    """
    plan = plan_slice(words)
    name = f"jl_slice{words}"
    lines = [f"* {name} schematic, generated by jolatch.slice from the slice plan; do not edit", ""]
    if with_row_cells:
        folder = Path(__file__).resolve().parents[1] / "cells"
        for row_cell in CELL_PORTS:
            lines += [(folder / f"{row_cell}.spice").read_text(), ""]
    roles = sorted({part.cell for part in plan.parts if part.cell not in CELL_PORTS})
    for role in roles:
        w_n, w_p = INVERTER_SIZES[role.rsplit("_", 1)[1]]
        lines += [f".subckt {role} A Y VDD VSS",
                  f"XMN Y A VSS VSS sg13_lv_nmos w={w_n:.2f}u l=0.13u ng=1 m=1",
                  f"XMP Y A VDD VDD sg13_lv_pmos w={w_p:.2f}u l=0.13u ng=1 m=1",
                  f".ends {role}", ""]
    lines.append(f".subckt {name} " + " ".join(slice_ports(words)))
    pins_of = {}
    for net, ends in plan.nets.items():
        for instance, pin in ends:
            pins_of[(instance, pin)] = net
    for port, ends in plan.lines.items():
        for instance, pin in ends:
            pins_of[(instance, pin)] = port
    for part in plan.parts:
        ports = CELL_PORTS.get(part.cell, ("A", "Y", "VDD", "VSS"))
        nets = [pins_of.get((part.name, pin), pin) for pin in ports]
        lines.append(f"{part.name} {' '.join(nets)} {part.cell}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)
