# Complementary clock buffer

import math
from dataclasses import dataclass

from .devices import CONT, ENDCAP, PAD, Canvas, draw_row
from .tech import GRID, MOS_MIN_L, RULES, TEMPLATE, on_grid, snap

HALF = CONT / 2
M1 = RULES["M1.a"]
M1_SPACE = RULES["M1.b"]
RAIL_SPACE = RULES["M1.e"]                  # Metal1 running beside a rail for more than 1 um
GATE_CONT = RULES["Cnt.f"]
CONT_EDGE = RULES["Cnt.c"] + HALF           # contact centre to diffusion end
POLY = RULES["Gat.a1"]                      # width of poly runs and bars
POLY_SPACE = RULES["Gat.b"]
POLY_ACTIV = RULES["Gat.d"]
ENDCAP_POLY = RULES["Gat.c"]
BREAK = 2 * CONT_EDGE + RULES["Act.b"]      # contact to contact across a diffusion break
PAD_ACTIV = RULES["Cnt.e"] + HALF           # poly contact centre to diffusion edge
STRAP_CLEAR = M1 + M1_SPACE                 # pad metal centre to a strap centre
WIRE = 0.21                                 # CK, CKP and CKN wires hold a landing anywhere along them
PSD_OVERHANG = 0.07                         # pSD past the left edge, as far as the kit's cells draw it

# Widest fingers, which fix the levels of the middle band and of the CK channel
N0 = TEMPLATE.nmos_bottom
P0 = TEMPLATE.pmos_bottom
FINGER_MAX_N = 0.60
FINGER_MAX_P = 0.95
LENGTH_MAX = 0.20

# Levels of the middle band
Y_LOW = snap(N0 + FINGER_MAX_N + PAD_ACTIV)     # lower pad row
Y_HIGH = snap(P0 - PAD_ACTIV)                   # upper pad row

# Keep PMOS contacts high enough that their metal clears the upper pad row
P_CONTACT_FLOOR = snap(Y_HIGH + HALF + 2 * ENDCAP + M1_SPACE)

# Narrowest fingers that still hold their contacts above that floor
FINGER_MIN_N = snap(CONT + 2 * RULES["Cnt.c"])
FINGER_MIN_P = snap(P_CONTACT_FLOOR + CONT + RULES["Cnt.c"] - P0)

# Poly channel above the PMOS row that carries CK, from the gate end caps up to the N-well tie
CHANNEL_BOTTOM = snap(P0 + FINGER_MAX_P + ENDCAP_POLY + POLY_SPACE)
CHANNEL_TOP = snap(TEMPLATE.height - TEMPLATE.tie_height / 2 - POLY_ACTIV)

# CK wire over the pass gate, which must keep M1.e from the VDD rail along its whole length
Y_CK = snap(TEMPLATE.height - TEMPLATE.rail_width / 2 - RAIL_SPACE - WIRE / 2)
CHANNEL_PAD_SHIFT = snap(BREAK - M1 / 2 - M1_SPACE - HALF - ENDCAP)  # wire clear of the supply strap

# Levels over the pass gate: the VDD tie run of its NMOS gates, the B bar and the VSS tie run of
# its PMOS gates. The VSS tie pad sits beside the supply column before the pass gate and must
# stay Gat.d under that column's PMOS diffusion, which leaves room for NMOS fingers of 0.415 um.
FINGER_MIN_TG = FINGER_MIN_N
FINGER_MAX_TG_N = 0.40
Y_TIE_N = snap(N0 + FINGER_MAX_TG_N + POLY_ACTIV + POLY / 2)
Y_B = snap(Y_TIE_N + POLY / 2 + POLY_SPACE + PAD / 2)
Y_TIE_P = snap(Y_B + PAD / 2 + POLY_SPACE + POLY / 2)
Y_PAD_N = snap(N0 + FINGER_MAX_TG_N + PAD_ACTIV)               # VDD tie pad, above the NMOS row
TIE_P_SHIFT = snap(PAD / 2 + POLY_SPACE - HALF - GATE_CONT)    # VSS tie pad, clear of the gate before it

# Keep the pass gate's PMOS end caps clear of the channel pad
FINGER_MAX_TG_P = snap(Y_CK - PAD / 2 - POLY_SPACE - ENDCAP_POLY - P0)

# Devices by schematic group: fingers for each drive, and the gate net
FINGERS = {
    1: {"in": 1, "tg": 2, "out": 1, "cross": 1},
    2: {"in": 2, "tg": 2, "out": 2, "cross": 3},
    4: {"in": 2, "tg": 4, "out": 6, "cross": 5},
}

CLKBUF_DEFAULTS = {
    1: {"w_in_n": 0.60, "w_in_p": 0.90, "w_tg_n": 0.80, "w_tg_p": 0.70,
        "w_out_n": 0.60, "w_out_p": 0.95, "w_cross_n": 0.40, "w_cross_p": 0.95, "l": 0.13},
    2: {"w_in_n": 1.00, "w_in_p": 1.60, "w_tg_n": 0.80, "w_tg_p": 1.20,
        "w_out_n": 1.20, "w_out_p": 1.90, "w_cross_n": 1.20, "w_cross_p": 2.85, "l": 0.13},
    4: {"w_in_n": 1.20, "w_in_p": 1.90, "w_tg_n": 1.20, "w_tg_p": 1.80,
        "w_out_n": 2.70, "w_out_p": 4.20, "w_cross_n": 2.10, "w_cross_p": 4.20, "l": 0.13},
}

# Device of each gate name in a strip plan, and its size group
GROUPS = {"M1": "in", "MT": "tg", "M2": "out", "M3": "out", "M4": "cross", "M5": "cross"}


def _error(message):
    # Import here because cells.py imports this module to register the cells
    from .cells import ParameterError
    return ParameterError(message)


def _bounds(drive, name):
    """Lowest and highest value of one parameter, and its grid."""
    if name == "l":
        return MOS_MIN_L, LENGTH_MAX, 1
    group, side = name[2:].rsplit("_", 1)
    count = FINGERS[drive][group]
    if group == "tg":
        low, high = FINGER_MIN_TG, FINGER_MAX_TG_P if side == "p" else FINGER_MAX_TG_N
    elif side == "p":
        low, high = FINGER_MIN_P, FINGER_MAX_P
    else:
        low, high = FINGER_MIN_N, FINGER_MAX_N
    return round(count * low, 3), round(count * high, 3), count


def check_clkbuf(drive, values):
    """Stop on an unknown drive or name, a value off the grid or outside its limits."""
    if drive not in FINGERS:
        raise _error(f"jl_clkbuf: drive {drive!r} is not one of {', '.join(map(str, FINGERS))}")
    cell = f"jl_clkbuf_{drive}"
    defaults = CLKBUF_DEFAULTS[drive]
    for name in values:
        if name not in defaults:
            raise _error(f"{cell}: unknown parameter '{name}'")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise _error(f"{cell}: parameter '{name}' must be a number, got {value!r}")
        low, high, count = _bounds(drive, name)
        if not on_grid(value / count):
            grid = round(0.005 * count, 3)
            where = f" (it is drawn as {count} equal fingers)" if count > 1 else ""
            raise _error(f"{cell}: parameter '{name}' = {value} um is off the {grid} um grid{where}")
        if value < low - 1e-9:
            raise _error(f"{cell}: parameter '{name}' = {value} um is under the minimum of {low} um")
        if value > high + 1e-9:
            raise _error(f"{cell}: parameter '{name}' = {value} um is over the maximum of {high} um")


@dataclass
class Column:
    x: float
    net: str
    n_contact: float = 0.0      # height that both neighbouring fingers share
    p_contact: float = 0.0
    p_floor: float = P0         # lowest PMOS contact enclosure edge


@dataclass
class Gate:
    x: float
    device: str
    w_n: float
    w_p: float


def _centred_on_grid(low, high):
    """Contact range, one grid step shorter where its centre would fall between grid points.

    A contact column is centred on its range, and a centre off the grid would snap its
    contacts out of square.
    """
    if not on_grid((low + high) / 2):
        high = snap(high - GRID)
    return low, high


def _fingers(device, nets, count):
    """Gates of one device after a column of nets[0], over columns that alternate between nets."""
    items = []
    for index in range(count):
        items += [device, nets[(index + 1) % 2]]
    return items


def _plan(drive):
    """Strips of the row, left to right: column nets at even places, devices at odd ones.

    The outputs face the cross pair across the first break, so strip one must end on CKP and
    strip two must start on CKN and end on a supply, which fixes the parity of the finger counts.
    """
    count = FINGERS[drive]
    if drive == 1:
        first = ["A", "M1", "S", "M2", "CKP", "M5", "S", "M4", "CKN", "M3", "S"]
        return [first, ["CK"] + _fingers("MT", ("CK", "B"), count["tg"])]
    first = (["S"] + _fingers("M1", ("S", "A"), count["in"])
             + _fingers("M2", ("S", "CKP"), count["out"])
             + _fingers("M5", ("S", "CKP"), count["cross"]))
    second = (["CKN"] + _fingers("M4", ("CKN", "S"), count["cross"])
              + _fingers("M3", ("S", "CKN"), count["out"]))
    return [first, second, ["CK"] + _fingers("MT", ("CK", "B"), count["tg"])]


class Row:
    """The strips of one cell placed left to right, with drawing helpers in um."""

    def __init__(self, canvas, drive, sizes):
        self.canvas = canvas
        self.length = sizes["l"]
        self.pitch = snap(2 * (HALF + GATE_CONT) + self.length)
        fingers = FINGERS[drive]
        self.finger = {}
        for group, count in fingers.items():
            self.finger[group] = (snap(sizes[f"w_{group}_n"] / count),
                                  snap(sizes[f"w_{group}_p"] / count))
        self.strips = []
        plan = _plan(drive)
        x = max(TEMPLATE.edge_space, RULES["pSD.c"] - PSD_OVERHANG) + CONT_EDGE
        for number, strip in enumerate(plan):
            if number:
                x = snap(x + BREAK)
            columns, gates = [], []
            for place, item in enumerate(strip):
                if place % 2 == 0:
                    columns.append(Column(x, item))
                else:
                    # Keep the gate centre exact: with an odd length it lies between grid
                    # points, and snapping it would move both gate edges off their spacing
                    w_n, w_p = self.finger[GROUPS[item]]
                    gates.append(Gate(x + self.pitch / 2, item, w_n, w_p))
                    x = snap(x + self.pitch)
            for index, column in enumerate(columns):
                beside = gates[max(index - 1, 0):index + 1]
                column.n_contact = min(g.w_n for g in beside)
                column.p_contact = min(g.w_p for g in beside)
                # The pass gate has no pad row over its PMOS contacts
                if number < len(plan) - 1:
                    column.p_floor = P_CONTACT_FLOOR - RULES["Cnt.c"]
            self.strips.append((columns, gates))

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, snap(x0), snap(y0), snap(x1), snap(y1))

    def hwire(self, y, x0, x1, width=M1):
        self.box("Metal1", x0, y - width / 2, x1, y + width / 2)

    def vwire(self, x, y0, y1, width=M1):
        self.box("Metal1", x - width / 2, y0, x + width / 2, y1)

    def pad(self, x, y, metal=True):
        """Poly pad with one contact, and Metal1 with endcaps along y unless the caller draws it."""
        self.box("GatPoly", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.box("Cont", x - HALF, y - HALF, x + HALF, y + HALF)
        if metal:
            self.box("Metal1", x - HALF, y - HALF - ENDCAP, x + HALF, y + HALF + ENDCAP)

    def poly_run(self, y, x0, x1):
        self.box("GatPoly", x0, y - POLY / 2, x1, y + POLY / 2)

    def column(self, name, index):
        """The index-th column of a net, counted from the left."""
        found = [c for columns, _ in self.strips for c in columns if c.net == name]
        return found[index]

    def gates_of(self, device):
        return [g for _, gates in self.strips for g in gates if g.device == device]

    def draw_diffusion(self):
        half = self.length / 2
        for columns, gates in self.strips:
            for index, gate in enumerate(gates):
                left, right = columns[index].x, columns[index + 1].x
                self.box("Activ", left, N0, right, N0 + gate.w_n)
                self.box("Activ", left, P0, right, P0 + gate.w_p)
            for index, column in enumerate(columns):
                self.box("Activ", column.x - CONT_EDGE, N0, column.x + CONT_EDGE, N0 + column.n_contact)
                self.box("Activ", column.x - CONT_EDGE, P0, column.x + CONT_EDGE, P0 + column.p_contact)

                # Carry a wide finger's diffusion past the column centre, short of the narrow gate
                beside = gates[max(index - 1, 0):index + 1]
                if len(beside) == 1:
                    continue
                for wide, narrow in (beside, beside[::-1]):
                    edge = narrow.x - (1 if narrow.x > column.x else -1) * (half + POLY_ACTIV)
                    if wide.w_n > narrow.w_n:
                        self.box("Activ", column.x, N0, edge, N0 + wide.w_n)
                    if wide.w_p > narrow.w_p:
                        self.box("Activ", column.x, P0, edge, P0 + wide.w_p)

    def contacts(self, column):
        """Contact both rows of a column; returns the Metal1 extents (NMOS, PMOS)."""
        n_metal = self.canvas.diff_contacts(column.x, *_centred_on_grid(N0, N0 + column.n_contact))
        p_range = _centred_on_grid(max(P0, column.p_floor), P0 + column.p_contact)
        p_metal = self.canvas.diff_contacts(column.x, *p_range)
        return n_metal, p_metal

    def common_gate(self, gate, top=None):
        half = self.length / 2
        top = top if top is not None else P0 + gate.w_p + ENDCAP_POLY
        self.box("GatPoly", gate.x - half, N0 - ENDCAP_POLY, gate.x + half, top)

    def gate_pad(self, gate, strap, y):
        """Pad on a gate, shifted away from the strap beside it so their metals clear."""
        toward = 1 if gate.x > strap else -1
        x = snap(strap + toward * STRAP_CLEAR)
        self.pad(x, y)
        return x


def draw_clkbuf(layout, cell, drive=1, **sizes):
    """jl_clkbuf_1, jl_clkbuf_2 and jl_clkbuf_4: CK to CKP through two inverters, CK to CKN through a
    transmission gate and an inverter, with a cross-coupled pair between CKP and CKN.

    drive 1:  [A CK S A CKP CKN S CKP CKN B S] [CK MT B MT CK]
    drive 2:  [S CK A CK S A CKP A S CKN CKP CKN S CKN CKP] [CKN CKP S CKP CKN CKP S B CKN B S]
              [CK MT B MT CK]
    drive 4:  [S CK A CK S (A CKP A S) x3 (CKN CKP CKN S) x2 CKN CKP]
              [CKN (CKP S CKP CKN) x2 CKP S (B CKN B S) x3] [CK (MT B MT CK) x2]
    Columns are diffusion nets, the names between them are gates. CK runs in a poly channel
    above the PMOS row from the first inverter to the transmission gate, whose CK columns are
    joined by the CK pin wire under the VDD rail. B runs in poly from the last inverter's gates
    under the first CK column to pads on the B columns.
    """
    check_clkbuf(drive, sizes)
    values = dict(CLKBUF_DEFAULTS[drive], **sizes)
    t = TEMPLATE
    canvas = Canvas(layout, cell)
    row = Row(canvas, drive, values)
    tg_columns, tg_gates = row.strips[-1]
    first_ck, last_ck = tg_columns[0], tg_columns[-1]
    supply = row.strips[-2][0][-1]
    vdd_line = snap(last_ck.x + STRAP_CLEAR)
    sites = math.ceil(snap(vdd_line + PAD / 2 + t.edge_space) / t.site_width - 1e-9)
    draw_row(canvas, sites)
    row.draw_diffusion()

    # Widen the PMOS implant past the left edge so it encloses the first column by pSD.c
    psd_top = t.height - t.tie_height / 2 - RULES["pSD.d1"]
    canvas.box("pSD", -PSD_OVERHANG, t.psd_bottom, 0, psd_top)
    half = row.length / 2

    # Contact the columns: supplies to the rails, CK up to its wire, every other net strapped
    for columns, _ in row.strips:
        for column in columns:
            n_metal, p_metal = row.contacts(column)
            if column.net == "S":
                top = n_metal[1] if column is not supply else Y_TIE_P + HALF + ENDCAP
                row.vwire(column.x, 0, top)
                row.vwire(column.x, p_metal[0], t.height)
            elif column.net == "CK":
                row.vwire(column.x, n_metal[0], Y_CK + WIRE / 2)
            else:
                row.vwire(column.x, n_metal[0], p_metal[1])

    # Draw the gates of the inverters, the first one up into the CK channel
    for _, gates in row.strips:
        for gate in gates:
            if gate.device == "M1":
                row.common_gate(gate, CHANNEL_TOP)
            elif gate.device != "MT":
                row.common_gate(gate)

    # Run CK above the PMOS row to a pad beside the first CK column, and join the CK columns
    pad_x = snap(first_ck.x - CHANNEL_PAD_SHIFT)
    first = row.gates_of("M1")[0]
    row.box("GatPoly", first.x - half, CHANNEL_BOTTOM, pad_x + PAD / 2, CHANNEL_TOP)
    row.pad(pad_x, Y_CK, metal=False)
    canvas.pin("CK", snap(pad_x - HALF - ENDCAP), Y_CK - WIRE / 2, last_ck.x + M1 / 2, Y_CK + WIRE / 2)

    if drive == 1:
        _route_shared(row)
    else:
        _route_split(row)

    # Run B from the last inverter's gates to a pad on every B column
    b_columns = [c for c in tg_columns if c.net == "B"]
    row.poly_run(Y_B, row.gates_of("M3")[0].x - half, b_columns[-1].x)
    for column in b_columns:
        row.pad(column.x, Y_B)

    # Tie the NMOS pass gates to VDD through a line down from the rail past the last CK column
    for gate in tg_gates:
        row.box("GatPoly", gate.x - half, N0 - ENDCAP_POLY, gate.x + half, Y_TIE_N + POLY / 2)
    row.poly_run(Y_TIE_N, tg_gates[0].x - half, vdd_line)
    row.pad(vdd_line, Y_PAD_N)
    row.vwire(vdd_line, Y_PAD_N, t.height)

    # Tie the PMOS pass gates to VSS through a pad on the supply column before them
    for gate in tg_gates:
        row.box("GatPoly", gate.x - half, Y_TIE_P - POLY / 2, gate.x + half,
                P0 + gate.w_p + ENDCAP_POLY)
    tie_x = snap(supply.x + TIE_P_SHIFT)
    row.poly_run(Y_TIE_P, tie_x, tg_gates[-1].x + half)
    row.pad(tie_x, Y_TIE_P)
    return {"sites": sites}


def _mark_output(row, name, y, x0, x1):
    """Pin over a whole output wire, which holds a landing on every track it spans."""
    row.canvas.pin(name, x0, y - WIRE / 2, x1, y + WIRE / 2)


def _route_shared(row):
    """Drive 1: every gate has its own pad beside the supply column next to it."""
    a, ckp, ckn = row.column("A", 0), row.column("CKP", 0), row.column("CKN", 0)
    m2, m5, m4 = (row.gates_of(name)[0] for name in ("M2", "M5", "M4"))

    # Route A from its strap to the second inverter
    x = row.gate_pad(m2, ckp.x, Y_LOW)
    row.hwire(Y_LOW, a.x - M1 / 2, x)

    # Cross-couple: CKN to M5 on the lower row, CKP to M4 on the upper row
    x_ckn = row.gate_pad(m5, ckp.x, Y_LOW)
    row.hwire(Y_LOW, x_ckn, ckn.x + M1 / 2, WIRE)
    x_ckp = row.gate_pad(m4, ckn.x, Y_HIGH)
    row.hwire(Y_HIGH, ckp.x - M1 / 2, x_ckp, WIRE)

    # Mark the outputs on their wires
    _mark_output(row, "CKP", Y_HIGH, ckp.x - M1 / 2, x_ckp + HALF)
    _mark_output(row, "CKN", Y_LOW, x_ckn - HALF, ckn.x + M1 / 2)


def _route_split(row):
    """Drives 2 and 4: multi-finger gates joined by poly bars, the cross pair across a break."""
    half = row.length / 2
    a = row.column("A", 0)
    ckp = [c for c in row.strips[0][0] if c.net == "CKP"]
    ckn = [c for c in row.strips[1][0] if c.net == "CKN"]
    m2, m5, m4 = row.gates_of("M2"), row.gates_of("M5"), row.gates_of("M4")

    # Route A to a pad on the bar of the second inverter
    x = row.gate_pad(m2[0], ckp[0].x, Y_LOW)
    row.poly_run(Y_LOW, x, m2[-1].x + half)
    row.hwire(Y_LOW, a.x - M1 / 2, x)

    # Join the CKP and CKN columns of each output
    row.hwire(Y_HIGH, ckp[0].x - M1 / 2, ckp[-1].x + M1 / 2, WIRE)
    x_left = snap(ckn[0].x - PAD / 2)
    row.hwire(Y_LOW, x_left - HALF, ckn[-1].x + M1 / 2, WIRE)

    # Cross-couple over the break: M5's bar reaches under CKP to CKN, M4's under CKN to CKP
    row.poly_run(Y_LOW, m5[0].x - half, x_left)
    row.pad(x_left, Y_LOW)
    x_right = snap(ckp[-1].x + PAD / 2)
    row.poly_run(Y_HIGH, x_right, m4[-1].x + half)
    row.pad(x_right, Y_HIGH)
    row.hwire(Y_HIGH, ckp[-1].x, x_right + HALF, WIRE)

    # Mark the outputs on their wires
    _mark_output(row, "CKP", Y_HIGH, ckp[0].x - M1 / 2, x_right + HALF)
    _mark_output(row, "CKN", Y_LOW, x_left - HALF, ckn[-1].x + M1 / 2)


def _registered(drive):
    """Drawing function of one library cell, whose drive is fixed by its name."""
    def draw(layout, cell, **sizes):
        check_clkbuf(drive, sizes)
        return draw_clkbuf(layout, cell, drive, **sizes)
    draw.__name__ = f"draw_clkbuf_{drive}"
    return draw


draw_clkbuf_1 = _registered(1)
draw_clkbuf_2 = _registered(2)
draw_clkbuf_4 = _registered(4)
