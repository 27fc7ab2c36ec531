# Complementary clock buffer

import math
from dataclasses import dataclass

from .devices import CONT, ENDCAP, PAD, Canvas, draw_row
from .tech import MOS_MIN_L, RULES, TEMPLATE, on_grid, snap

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
LANDING_LONG = 0.29
LANDING_SHORT = 0.21
OUTPUT_WIRE = LANDING_SHORT                 # CKP and CKN wires hold a landing anywhere along them
PSD_OVERHANG = 0.07                         # pSD past the left edge, as far as the kit's cells draw it

# Widest fingers, which fix the levels of the middle band
N0 = TEMPLATE.nmos_bottom
P0 = TEMPLATE.pmos_bottom
FINGER_MAX_N = 0.60
FINGER_MAX_P = 0.90
LENGTH_MAX = 0.20

# Levels of the middle band
Y_LOW = snap(N0 + FINGER_MAX_N + PAD_ACTIV)     # lower pad row
Y_HIGH = snap(P0 - PAD_ACTIV)                   # upper pad row
Y_TIE_P = snap(Y_HIGH - 0.03)                   # PMOS pass gate run and its pad
Y_TIE_N = snap(Y_TIE_P - POLY - POLY_SPACE)     # NMOS pass gate run
Y_PAD_N = snap(Y_HIGH - 0.02)                   # NMOS pass gate pad under the VDD jog

# Keep PMOS contacts high enough that their metal clears the upper pad row
P_CONTACT_FLOOR = snap(Y_HIGH + HALF + 2 * ENDCAP + M1_SPACE)

# Join the NMOS CK columns of a two-finger pass gate with a wire just off the VSS rail
BOTTOM_WIRE = snap(TEMPLATE.rail_width / 2 + RAIL_SPACE + M1 / 2)
B_CONTACT_FLOOR = snap(BOTTOM_WIRE + M1 / 2 + M1_SPACE + ENDCAP)

# Narrowest fingers that still hold their contacts above those floors
FINGER_MIN_N = snap(CONT + 2 * RULES["Cnt.c"])
FINGER_MIN_P = snap(P_CONTACT_FLOOR + CONT + RULES["Cnt.c"] - P0)
FINGER_MIN_SPLIT_TG_N = snap(B_CONTACT_FLOOR + CONT + RULES["Cnt.c"] - N0)

# Poly channel above the PMOS row that carries CK, clear of the gate end caps
CHANNEL_BOTTOM = snap(P0 + FINGER_MAX_P + ENDCAP_POLY + POLY_SPACE)
CHANNEL_TOP = snap(CHANNEL_BOTTOM + 0.20)
Y_TOP_PAD = snap(TEMPLATE.height - TEMPLATE.rail_width / 2 - M1_SPACE - HALF)
TOP_PAD_SHIFT = 0.145                          # pad beside a CK column, clear of the next end cap

# NMOS pass gate pad and run beside the supply column before them, clear of the last inverter's
# gate and of its B pad
PAD_N_SHIFT = 0.15
RUN_N_SHIFT = 0.16

# Devices by schematic group: fingers for each drive, and the gate net
FINGERS = {
    1: {"in": 1, "tg": 1, "out": 1, "cross": 1},
    4: {"in": 2, "tg": 2, "out": 4, "cross": 1},
}

CLKBUF_DEFAULTS = {
    1: {"w_in_n": 0.60, "w_in_p": 0.90, "w_tg_n": 0.60, "w_tg_p": 0.90,
        "w_out_n": 0.60, "w_out_p": 0.90, "w_cross_n": 0.30, "w_cross_p": 0.45, "l": 0.13},
    4: {"w_in_n": 1.20, "w_in_p": 1.80, "w_tg_n": 1.20, "w_tg_p": 1.80,
        "w_out_n": 2.40, "w_out_p": 3.60, "w_cross_n": 0.60, "w_cross_p": 0.90, "l": 0.13},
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
    if side == "p":
        low, high = FINGER_MIN_P, FINGER_MAX_P
    elif group == "tg" and count > 1:
        low, high = FINGER_MIN_SPLIT_TG_N, FINGER_MAX_N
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


@dataclass
class Gate:
    x: float
    device: str
    w_n: float
    w_p: float


def _plan(drive):
    """Strips of the row, left to right: column nets at even places, devices at odd ones."""
    if drive == 1:
        # One output finger each: M5 and M4 share VSS/VDD between the outputs
        return [
            ["A", "M1", "S", "M2", "CKP", "M5", "S", "M4", "CKN", "M3", "S"],
            ["B", "MT", "CK"],
        ]
    # Even output fingers: the cross pair faces across a break
    return [
        ["S", "M1", "A", "M1", "S", "M2", "CKP", "M2", "S", "M2", "CKP", "M2", "S", "M5", "CKP"],
        ["CKN", "M4", "S", "M3", "CKN", "M3", "S", "M3", "CKN", "M3", "S"],
        ["CK", "MT", "B", "MT", "CK"],
    ]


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
        x = max(TEMPLATE.edge_space, RULES["pSD.c"] - PSD_OVERHANG) + CONT_EDGE
        for number, strip in enumerate(_plan(drive)):
            if number:
                x = snap(x + BREAK)
            columns, gates = [], []
            for place, item in enumerate(strip):
                if place % 2 == 0:
                    columns.append(Column(x, item))
                else:
                    w_n, w_p = self.finger[GROUPS[item]]
                    gates.append(Gate(snap(x + self.pitch / 2), item, w_n, w_p))
                    x = snap(x + self.pitch)
            for index, column in enumerate(columns):
                beside = gates[max(index - 1, 0):index + 1]
                column.n_contact = min(g.w_n for g in beside)
                column.p_contact = min(g.w_p for g in beside)
            self.strips.append((columns, gates))

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, snap(x0), snap(y0), snap(x1), snap(y1))

    def hwire(self, y, x0, x1, width=M1):
        self.box("Metal1", x0, y - width / 2, x1, y + width / 2)

    def vwire(self, x, y0, y1, width=M1):
        self.box("Metal1", x - width / 2, y0, x + width / 2, y1)

    def pad(self, x, y, upright=True):
        """Poly pad with one contact and Metal1 endcaps along y (upright) or x."""
        self.box("GatPoly", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.box("Cont", x - HALF, y - HALF, x + HALF, y + HALF)
        if upright:
            self.box("Metal1", x - HALF, y - HALF - ENDCAP, x + HALF, y + HALF + ENDCAP)
        else:
            self.box("Metal1", x - HALF - ENDCAP, y - HALF, x + HALF + ENDCAP, y + HALF)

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

    def contacts(self, column, n_range=None):
        """Contact both rows of a column; returns the Metal1 extents (NMOS, PMOS)."""
        low, high = n_range or (N0, N0 + column.n_contact)
        n_metal = self.canvas.diff_contacts(column.x, low, high)
        p_low = max(P0, P_CONTACT_FLOOR - RULES["Cnt.c"])
        p_metal = self.canvas.diff_contacts(column.x, p_low, P0 + column.p_contact)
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


def _track_near(x):
    pitch = TEMPLATE.m2_pitch
    return snap(round(x / pitch) * pitch)


def draw_clkbuf(layout, cell, drive=1, **sizes):
    """jl_clkbuf_1 and jl_clkbuf_4: CK to CKP through two inverters, CK to CKN through a
    transmission gate and an inverter, with a cross-coupled pair between CKP and CKN.

    drive 1:  [A CK S A CKP CKN S CKP CKN B S] [B MT CK]
    drive 4:  [S CK A CK S A CKP A S A CKP A S CKN CKP] [CKN CKP S B CKN B S B CKN B S] [CK MT B MT CK]
    Columns are diffusion nets, the names between them are gates. CK runs in a poly channel
    above the PMOS row from the first inverter to the transmission gate.
    """
    check_clkbuf(drive, sizes)
    values = dict(CLKBUF_DEFAULTS[drive], **sizes)
    t = TEMPLATE
    canvas = Canvas(layout, cell)
    row = Row(canvas, drive, values)
    last_ck = row.column("CK", -1)
    vss_line = snap(last_ck.x + STRAP_CLEAR)
    tie_pad_right = vss_line + PAD / 2
    sites = math.ceil(snap(tie_pad_right + t.edge_space) / t.site_width - 1e-9)
    draw_row(canvas, sites)
    row.draw_diffusion()

    # Widen the PMOS implant past the left edge so it encloses the first column by pSD.c
    psd_top = t.height - t.tie_height / 2 - RULES["pSD.d1"]
    canvas.box("pSD", -PSD_OVERHANG, t.psd_bottom, 0, psd_top)
    half = row.length / 2

    # Contact the columns: supplies to the rails, every other net strapped across the middle band
    ck_columns = [c for columns, _ in row.strips for c in columns if c.net == "CK"]
    shared_ck = len(ck_columns) > 1
    metal = {}
    for columns, _ in row.strips:
        for column in columns:
            n_range = None
            if shared_ck and column.net == "B":
                # Lift the B contact over the wire that joins the NMOS CK columns
                n_range = (B_CONTACT_FLOOR - RULES["Cnt.c"], N0 + column.n_contact)
            n_metal, p_metal = row.contacts(column, n_range)
            metal[id(column)] = (n_metal, p_metal)
            if column.net == "S":
                row.vwire(column.x, 0, n_metal[1])
                row.vwire(column.x, p_metal[0], t.height)
            elif column.net == "CK" and shared_ck and column is not last_ck:
                row.vwire(column.x, BOTTOM_WIRE - M1 / 2, n_metal[1])
            else:
                row.vwire(column.x, n_metal[0], p_metal[1])

    # Join the NMOS CK columns of a multi-finger pass gate under the B contact
    if shared_ck:
        row.hwire(BOTTOM_WIRE, ck_columns[0].x - M1 / 2, last_ck.x + M1 / 2)
        row.vwire(last_ck.x, BOTTOM_WIRE - M1 / 2, metal[id(last_ck)][0][1])

    # Draw the gates of the inverters, the first one up into the CK channel
    for _, gates in row.strips:
        for gate in gates:
            if gate.device == "M1":
                row.common_gate(gate, CHANNEL_TOP)
            elif gate.device != "MT":
                row.common_gate(gate)

    # Run CK above the PMOS row and drop it onto the pass gate's CK columns
    first = row.gates_of("M1")[0]
    row.box("GatPoly", first.x - half, CHANNEL_BOTTOM, last_ck.x + TOP_PAD_SHIFT + PAD / 2,
            CHANNEL_TOP)
    for column in ck_columns:
        p_top = metal[id(column)][1][1]
        if column is last_ck:
            x = snap(column.x + TOP_PAD_SHIFT)
            row.pad(x, Y_TOP_PAD, upright=False)
            row.vwire(column.x, p_top, Y_TOP_PAD + HALF)
        else:
            # Lower this pad a little so its upright metal clears the VDD rail
            x, y = snap(column.x - TOP_PAD_SHIFT), snap(Y_TOP_PAD - 0.05)
            row.pad(x, y)
            row.vwire(column.x, p_top, y + HALF + ENDCAP)

    if drive == 1:
        _route_shared(row)
    else:
        _route_split(row)

    # Tie the NMOS pass gates to VDD through a jog from the last PMOS supply before them
    tg_gates = row.gates_of("MT")
    supply = [c for c in row.strips[-2][0] if c.net == "S"][-1]
    pad_n = snap(supply.x + PAD_N_SHIFT)
    run_left = snap(supply.x + RUN_N_SHIFT)
    for gate in tg_gates:
        row.box("GatPoly", gate.x - half, N0 - ENDCAP_POLY, gate.x + half, Y_TIE_N + POLY / 2)
    row.poly_run(Y_TIE_N, run_left, tg_gates[-1].x + half)
    row.box("GatPoly", run_left, Y_TIE_N - POLY / 2, pad_n + PAD / 2, Y_PAD_N)
    row.pad(pad_n, Y_PAD_N)
    p_bottom = metal[id(supply)][1][0]
    row.vwire(supply.x, Y_PAD_N - HALF, p_bottom)
    row.hwire(Y_PAD_N, supply.x - M1 / 2, pad_n + HALF)

    # Tie the PMOS pass gates to VSS through a line up from the rail past the last column
    for gate in tg_gates:
        row.box("GatPoly", gate.x - half, Y_TIE_P - POLY / 2, gate.x + half,
                P0 + gate.w_p + ENDCAP_POLY)
    row.poly_run(Y_TIE_P, tg_gates[0].x - half, vss_line)
    row.pad(vss_line, Y_TIE_P)
    row.vwire(vss_line, 0, Y_TIE_P + HALF + ENDCAP)

    # Mark CK on the last CK column, with a landing in the middle of the PMOS row
    track = _track_near(last_ck.x)
    y_ck = snap(P0 + FINGER_MAX_P / 2 - LANDING_LONG / 2)
    canvas.pin("CK", track - LANDING_SHORT / 2, y_ck, track + LANDING_SHORT / 2, y_ck + LANDING_LONG)
    row.box("Metal1", min(track, last_ck.x) - M1 / 2, y_ck, max(track, last_ck.x) + M1 / 2,
            y_ck + LANDING_LONG)
    return {"sites": sites}


def _mark_output(row, name, y, x0, x1):
    """Pin over a whole output wire, which holds a landing on every track it spans."""
    row.canvas.pin(name, x0, y - OUTPUT_WIRE / 2, x1, y + OUTPUT_WIRE / 2)


def _route_shared(row):
    """Drive 1: every gate has its own pad beside the supply column next to it."""
    a, ckp, ckn = row.column("A", 0), row.column("CKP", 0), row.column("CKN", 0)
    b = row.column("B", 0)
    m2, m5, m4, m3 = (row.gates_of(name)[0] for name in ("M2", "M5", "M4", "M3"))

    # Route A from its strap to the second inverter
    x = row.gate_pad(m2, ckp.x, Y_LOW)
    row.hwire(Y_LOW, a.x - M1 / 2, x)

    # Cross-couple: CKN to M5 on the lower row, CKP to M4 on the upper row
    x_ckn = row.gate_pad(m5, ckp.x, Y_LOW)
    row.hwire(Y_LOW, x_ckn, ckn.x + M1 / 2, OUTPUT_WIRE)
    x_ckp = row.gate_pad(m4, ckn.x, Y_HIGH)
    row.hwire(Y_HIGH, ckp.x - M1 / 2, x_ckp, OUTPUT_WIRE)

    # Route B from the pass gate to the last inverter
    x = row.gate_pad(m3, ckn.x, Y_LOW)
    row.hwire(Y_LOW, x, b.x + M1 / 2)

    # Mark the outputs on their wires
    _mark_output(row, "CKP", Y_HIGH, ckp.x - M1 / 2, x_ckp + HALF)
    _mark_output(row, "CKN", Y_LOW, x_ckn - HALF, ckn.x + M1 / 2)


def _route_split(row):
    """Drive 4: multi-finger gates joined by poly bars, the cross pair across a break."""
    half = row.length / 2
    a = row.column("A", 0)
    ckp = [c for c in row.strips[0][0] if c.net == "CKP"]
    ckn = [c for c in row.strips[1][0] if c.net == "CKN"]
    b = row.column("B", 0)
    m2, m3 = row.gates_of("M2"), row.gates_of("M3")
    m5, m4 = row.gates_of("M5")[0], row.gates_of("M4")[0]

    # Route A to a pad on the bar of the second inverter
    x = row.gate_pad(m2[0], ckp[0].x, Y_LOW)
    row.poly_run(Y_LOW, x, m2[-1].x + half)
    row.hwire(Y_LOW, a.x - M1 / 2, x)

    # Join the CKP and CKN columns of each output
    row.hwire(Y_HIGH, ckp[0].x - M1 / 2, ckp[-1].x + M1 / 2, OUTPUT_WIRE)
    x_left = snap(ckn[0].x - PAD / 2)
    row.hwire(Y_LOW, x_left - HALF, ckn[-1].x + M1 / 2, OUTPUT_WIRE)

    # Cross-couple over the break: M5 reaches under CKP to CKN, M4 under CKN to CKP
    row.poly_run(Y_LOW, m5.x - half, x_left)
    row.pad(x_left, Y_LOW)
    x_right = snap(ckp[-1].x + PAD / 2)
    row.poly_run(Y_HIGH, x_right, m4.x + half)
    row.pad(x_right, Y_HIGH)
    row.hwire(Y_HIGH, ckp[-1].x, x_right + HALF, OUTPUT_WIRE)

    # Route B from the pass gate to a pad on the bar of the last inverter
    x = row.gate_pad(m3[-1], ckn[-1].x, Y_LOW)
    row.poly_run(Y_LOW, m3[0].x - half, x)
    row.hwire(Y_LOW, x, b.x + M1 / 2)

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
draw_clkbuf_4 = _registered(4)
