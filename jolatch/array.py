# Register-file array generator

import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .cells import CELLS, ParameterError
from .devices import Canvas, dbu
from .devices import draw_row
from .slice import (M3_TRACKS, M3_WIDTH, STUB_MIN, VIA, VIA_CAP, WORD_SIZES, _assign_tracks,
                    _pin_regions, _stub, _via1, draw_slice, landing_of)
from .tech import DBU, LAYERS, RULES, TEMPLATE, snap

HEIGHT = TEMPLATE.height
# The kit's NAND2 makes each word's write clock from WPH and WSEL. The _2 drive keeps its edge at
# jl_clkbuf_2's CK within that buffer's max_transition (0.17 ns): the _1 gives 0.21 ns at slow.
GATE_CELL = "sg13g2_nand2_1"
BIT_SIZES = range(1, 65)
STRAP_WIDTH = 0.80                    # Metal4 supply straps
# Metal5 supply rails, one over each Metal1 rail, wide enough for the kit's TopVia1 (0.62 um of Metal5)
RAIL5_WIDTH = 0.80
PAD = 0.40                            # square metal around one via of the supply stacks, for Mn.d
# Metal2 per um and each line's load in one slice beyond its Metal2, for choosing a drive before
# extraction. The loads are the largest per slice of each kind of line in the extracted jl_array4x8
# (python3 -m jolatch.array_lines, 20 December 2026).
LINE_FF_PER_UM = 0.12
PIN_FF = {"WCK": 2.1, "WCKN": 2.2, "RS": 3.1, "RSN": 3.4}
# The drive ladder by max_capacitance. A pair's larger load times LOAD_MARGIN must lie within the
# drive's limit, because a pair's unequal loads cost skew: jl_clkbuf_1 missed 10 ps at 17.5 and
# 20.7 fF, where equal loads of 30 fF held at a CK slew of 0.0966 ns.
DRIVE_LIMIT_FF = {"jl_clkbuf_1": 20.0, "jl_clkbuf_2": 50.0, "jl_clkbuf_4": 100.0}
LOAD_MARGIN = 1.5
MOVE_SITES = 8                        # how far a periphery cell may move off its place


@dataclass
class ArrayPlan:
    words: int
    bits: int
    slice_width: float = 0.0
    width: float = 0.0
    periphery: list = field(default_factory=list)   # (name, cell, x, row): row "write" or "read"
    drivers: dict = field(default_factory=dict)      # line port -> chosen clock buffer
    loads_ff: dict = field(default_factory=dict)


def check_size(words, bits):
    if not isinstance(words, int) or isinstance(words, bool) or words not in WORD_SIZES:
        raise ParameterError(f"jl_array: words = {words} is not a power of two from 2 to 32")
    if not isinstance(bits, int) or isinstance(bits, bool) or bits not in BIT_SIZES:
        raise ParameterError(f"jl_array: bits = {bits} is not a whole number from 1 to 64")


def kit_cell(layout, name):
    """Copy one kit standard cell into the layout at build time."""
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "", "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    if not root or not path.exists():
        raise ParameterError("PDK_ROOT must point at a folder that holds ihp-sg13g2")
    kit = db.Layout()
    kit.read(str(path))
    if not kit.has_cell(name):
        raise ParameterError(f"the kit has no cell {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(kit.cell(name))
    return cell


def line_positions(layout, slice_cell):
    """x of every full-height Metal2 line of the slice, by port."""
    pin = layout.layer(LAYERS["Metal2.pin"].number, LAYERS["Metal2.pin"].datatype)
    text = layout.layer(LAYERS["Metal2.text"].number, LAYERS["Metal2.text"].datatype)
    region = db.Region(slice_cell.shapes(pin)).merged()
    lines = {}
    for shape in slice_cell.shapes(text).each():
        point = shape.text_trans.disp
        for polygon in region.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1,
                                                            point.y + 1))).each():
            box = polygon.bbox()
            lines.setdefault(shape.text_string, []).append(round(box.center().x * DBU, 3))
    return {port: sorted(set(xs)) for port, xs in lines.items()}


def choose_driver(load_ff, line="a line"):
    """Weakest clock buffer that holds the load with the margin."""
    for cell, limit in sorted(DRIVE_LIMIT_FF.items(), key=lambda item: item[1]):
        if load_ff * LOAD_MARGIN <= limit:
            return cell
    strongest = max(DRIVE_LIMIT_FF, key=DRIVE_LIMIT_FF.get)
    raise ParameterError(f"jl_array: {line} carries {load_ff:.1f} fF, beyond every clock buffer "
                         f"({strongest} holds {DRIVE_LIMIT_FF[strongest] / LOAD_MARGIN:.1f} fF with the margin)")


def _drive(plan, ports, bits, lines, pin_ff):
    """Record the loads of a line pair and choose its clock buffer."""
    for port in ports:
        plan.loads_ff[port] = estimate_load(port, bits, lines, pin_ff[port.split("[")[0]])
    driver = choose_driver(max(plan.loads_ff[port] for port in ports), " and ".join(ports))
    plan.drivers.update({port: driver for port in ports})
    return driver


def estimate_load(port, bits, lines, pin_ff):
    """Load of one clock or select line: every pin it reaches in every slice, and its Metal2."""
    count = len(lines[port])
    return bits * count * (pin_ff + HEIGHT * LINE_FF_PER_UM)


def draw_array(layout, cell, words=4, bits=8, pin_ff=None):
    """bits slices of words words each, stacked with alternate rows flipped, over one periphery row."""
    check_size(words, bits)
    plan = ArrayPlan(words, bits)
    canvas = Canvas(layout, cell)
    stages = int(math.log2(words))

    # Draw the slice once, and every periphery cell once
    slice_cell = layout.create_cell(f"jl_slice{words}")
    info = draw_slice(layout, slice_cell, words)
    plan.slice_width = info["width"]
    lines = line_positions(layout, slice_cell)
    pin_ff = pin_ff or PIN_FF
    cells = {}

    def sub(name):
        if name not in cells:
            if name == GATE_CELL:
                sub_cell = kit_cell(layout, name)
            else:
                sub_cell = layout.create_cell(name)
                CELLS[name].draw(layout, sub_cell)
            box = db.Region(sub_cell.shapes(layout.layer(189, 4))).bbox()
            cells[name] = (sub_cell, _pin_regions(layout, sub_cell), box.width() * DBU)
        return cells[name]

    # Choose each line's drive from its load
    groups = {"write": [], "read": []}
    for word in range(words):
        ports = (f"WCK[{word}]", f"WCKN[{word}]")
        driver = _drive(plan, ports, bits, lines, pin_ff)
        target = sum(lines[port][0] for port in ports) / 2
        groups["write"].append((target, [(f"xgate{word}", GATE_CELL), (f"xwck{word}", driver)]))
    for stage in range(stages):
        ports = (f"RS[{stage}]", f"RSN[{stage}]")
        driver = _drive(plan, ports, bits, lines, pin_ff)
        target = sum(sum(lines[port]) / len(lines[port]) for port in ports) / 2
        groups["read"].append((target, [(f"xrs{stage}", driver)]))

    # Place the write clocks in a row under the slices and the read selects in a row over them,
    # each cell moved right until none of its pins must land on a slice line's track
    line_x = {round(x, 3) for xs in lines.values() for x in xs}

    def clear_of_lines(part, x0):
        avoid = {round(x - x0, 3) for x in line_x}
        for pin, region in sub(part)[1].items():
            if pin in ("VDD", "VSS"):
                continue
            track, _y = landing_of(region, avoid)
            if round(x0 + track, 3) in line_x:
                return False
        return True

    right = plan.slice_width
    for row, members in groups.items():
        x = 0.0
        for target, parts in sorted(members):
            width = sum(sub(part)[2] for _name, part in parts)
            start = max(x, math.floor((target - width / 2) / TEMPLATE.site_width) * TEMPLATE.site_width)
            for name, part in parts:
                for _step in range(MOVE_SITES):
                    if clear_of_lines(part, start):
                        break
                    start += TEMPLATE.site_width
                else:
                    raise ParameterError(f"jl_array: {name} finds no place clear of the slice lines")
                plan.periphery.append((name, part, round(start, 3), row))
                start += sub(part)[2]
            x = start
        right = max(right, x)
    plan.width = round(right, 3)
    rows = {"write": (0.0, True), "read": (HEIGHT * (bits + 1), bits % 2 == 1)}

    # Fill each periphery row's gaps with bare row cells, so rails, wells and ties run through
    fillers = {}
    for row in rows:
        taken = sorted((x0, x0 + sub(part)[2]) for _name, part, x0, member in plan.periphery if member == row)
        edge = 0.0
        for start, end in taken + [(plan.width, plan.width)]:
            gap = int(round((start - edge) / TEMPLATE.site_width))
            if gap > 0:
                name = f"jl_array_fill_{gap}"
                if name not in fillers:
                    fillers[name] = layout.create_cell(name)
                    draw_row(Canvas(layout, fillers[name]), gap)
                    cells[name] = (fillers[name], {}, gap * TEMPLATE.site_width)
                plan.periphery.append((f"xfill_{row}_{len(plan.periphery)}", name, round(edge, 3), row))
            edge = max(edge, end)
    for name, part, x0, row in plan.periphery:
        y0, flipped = rows[row]
        trans = (db.Trans(db.Trans.M0, dbu(x0), dbu(y0 + HEIGHT)) if flipped else db.Trans(dbu(x0), dbu(y0)))
        cell.insert(db.CellInstArray(sub(part)[0].cell_index(), trans))

    # Stack the slices, every second one flipped to share its rails
    for bit in range(bits):
        y0 = HEIGHT * (bit + 1)
        trans = (db.Trans(0, dbu(y0)) if bit % 2 == 0 else
                 db.Trans(db.Trans.M0, 0, dbu(y0 + HEIGHT)))
        cell.insert(db.CellInstArray(slice_cell.cell_index(), trans))

    # Find the periphery pins in array coordinates, off the lines' tracks
    landings = {}
    for name, part, x0, row in plan.periphery:
        y0, flipped = rows[row]
        for pin, region in sub(part)[1].items():
            if pin in ("VDD", "VSS"):
                continue
            avoid = {round(x - x0, 3) for x in line_x}
            track, y = landing_of(region, avoid)
            landings[(name, pin)] = (round(x0 + track, 3), round(y0 + (HEIGHT - y if flipped else y), 3))

    # Join each row's nets and the lines on Metal3
    write_nets, read_nets = {}, {}
    for word in range(words):
        gate, buffer = f"xgate{word}", f"xwck{word}"
        write_nets.setdefault("WPH", []).append(landings[(gate, "A")])
        write_nets[f"g{word}"] = [landings[(gate, "Y")], landings[(buffer, "CK")]]
        # The gate inverts, so the buffer's CKN is the write clock and CKP its complement
        write_nets[f"WCK[{word}]"] = [landings[(buffer, "CKN")]] + [(x, None) for x in lines[f"WCK[{word}]"]]
        write_nets[f"WCKN[{word}]"] = [landings[(buffer, "CKP")]] + [(x, None) for x in lines[f"WCKN[{word}]"]]
    for stage in range(stages):
        buffer = f"xrs{stage}"
        read_nets[f"RS[{stage}]"] = [landings[(buffer, "CKP")]] + [(x, None) for x in lines[f"RS[{stage}]"]]
        read_nets[f"RSN[{stage}]"] = [landings[(buffer, "CKN")]] + [(x, None) for x in lines[f"RSN[{stage}]"]]
    tracks = {}
    for nets, (y0, flipped) in ((write_nets, rows["write"]), (read_nets, rows["read"])):
        levels = tuple(sorted(round(y0 + (HEIGHT - y if flipped else y), 3) for y in M3_TRACKS if y < 3.3))
        edge = y0 + HEIGHT if y0 == 0.0 else y0     # where the slice lines end
        spans = [(min(x for x, _y in ends), max(x for x, _y in ends), net) for net, ends in nets.items()]
        tracks.update(_assign_tracks(spans, levels))
        for net, ends in nets.items():
            y3 = tracks[net]
            for x, y in ends:
                if y is None:
                    # Carry a slice line on from the nearest slice to the track
                    low, high = sorted((y3, edge))
                    canvas.box("Metal2", x - 0.13, low - VIA_CAP, x + 0.13, high + VIA_CAP)
                    canvas.box("Via2", x - VIA / 2, y3 - VIA / 2, x + VIA / 2, y3 + VIA / 2)
                else:
                    _via1(canvas, x, y)
                    _stub(canvas, x, y, y3)
            xs = [x for x, _y in ends]
            left, right = min(xs) - VIA_CAP, max(xs) + VIA_CAP
            if right - left < STUB_MIN:
                left, right = (left + right - STUB_MIN) / 2, (left + right + STUB_MIN) / 2
            canvas.box("Metal3", left, y3 - M3_WIDTH / 2, right, y3 + M3_WIDTH / 2)

    # Bring the inputs to the bottom edge, and the read address to the top edge
    top_edge = HEIGHT * (bits + 2)
    inputs = {"WPH": landings[("xgate0", "A")]}
    inputs.update({f"WSEL[{word}]": landings[(f"xgate{word}", "B")] for word in range(words)})
    for port, (x, y) in inputs.items():
        if port != "WPH":
            _via1(canvas, x, y)
        high = max(y, tracks["WPH"]) + VIA_CAP if port == "WPH" else y + VIA_CAP
        canvas.pin(port, x - 0.10, 0, x + 0.10, max(high, STUB_MIN), metal="Metal2")
    for stage in range(stages):
        x, y = landings[(f"xrs{stage}", "CK")]
        _via1(canvas, x, y)
        low = min(y - VIA_CAP, top_edge - STUB_MIN)
        canvas.pin(f"RA[{stage}]", x - 0.10, low, x + 0.10, top_edge, metal="Metal2")

    # Label each slice's data pins, carrying Q to the array's right edge
    for bit in range(bits):
        y0 = HEIGHT * (bit + 1)
        wd_y, q_y = info["tracks"]["WD"], info["tracks"]["Q"]
        if bit % 2:
            wd_y, q_y = HEIGHT - wd_y, HEIGHT - q_y
        canvas.pin(f"WD[{bit}]", 0, y0 + wd_y - M3_WIDTH / 2, 0.5, y0 + wd_y + M3_WIDTH / 2, metal="Metal3")
        # Keep the pin at the edge: a router reaches a pin shape that runs far under the obstruction
        # only through gcells that the obstruction leaves without tracks
        low, high = y0 + q_y - M3_WIDTH / 2, y0 + q_y + M3_WIDTH / 2
        canvas.box("Metal3", plan.slice_width - 0.5, low, plan.width, high)
        canvas.pin(f"Q[{bit}]", plan.width - 0.5, low, plan.width, high, metal="Metal3")

    # Close the block: boundary and supplies
    top = HEIGHT * (bits + 2)
    canvas.box("prBoundary", 0, 0, plan.width, top)
    _supplies(canvas, layout, cell, plan, bits)
    return {"plan": plan, "height": top}


def _supplies(canvas, layout, cell, plan, bits):
    """Metal4 straps at free places over every Metal1 rail, Metal5 rails over the rows."""
    top = HEIGHT * (bits + 2)
    m2 = db.Region(cell.begin_shapes_rec(layout.layer(10, 0)))
    m3 = db.Region(cell.begin_shapes_rec(layout.layer(30, 0)))
    clear = dbu(RULES["Mn.b"] + 0.01)

    # Find two tracks free at every rail for VDD and VSS, as far apart as they can be, over the
    # slices, whose rails are the only ones that every row has there
    free = []
    for index in range(1, int(round(plan.slice_width / TEMPLATE.site_width))):
        x = index * TEMPLATE.site_width
        ok = True
        for y in (HEIGHT * row for row in range(bits + 3)):
            pad = db.Region(db.Box(dbu(x - PAD / 2), dbu(y - PAD / 2), dbu(x + PAD / 2), dbu(y + PAD / 2)))
            if not (pad.sized(clear) & m2).is_empty() or not (pad.sized(clear) & m3).is_empty():
                ok = False
        if ok:
            free.append(round(x, 3))
    if len(free) < 2:
        raise ParameterError("jl_array: the slice leaves no free place for the supply straps")
    straps = {"VDD": free[0], "VSS": free[-1]}

    # Drop a via stack onto each rail of the strap's net
    for net, x in straps.items():
        canvas.box("Metal4", x - STRAP_WIDTH / 2, 0, x + STRAP_WIDTH / 2, top)
        for row in range(bits + 3):
            y = HEIGHT * row
            if (row % 2 == 0) != (net == "VDD"):
                continue
            for via, metal in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4")):
                canvas.box(via, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
                canvas.box(metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    # Run a Metal5 rail over every Metal1 rail, joined to its net's strap. The rails of the top
    # and bottom edges lie wholly inside, so that a block's grid can drop a TopVia1 on them too.
    for row in range(bits + 3):
        y = HEIGHT * row
        net = "VDD" if row % 2 == 0 else "VSS"
        low = min(max(0.0, y - RAIL5_WIDTH / 2), top - RAIL5_WIDTH)
        high = low + RAIL5_WIDTH
        canvas.pin(net, 0, low, plan.width, high, metal="Metal5")
        x = straps[net]
        mid = (low + high) / 2
        canvas.box("Via4", x - VIA / 2, mid - VIA / 2, x + VIA / 2, mid + VIA / 2)
