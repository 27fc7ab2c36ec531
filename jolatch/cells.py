# Row cell layouts

import math
from dataclasses import dataclass

from .clkbuf import CLKBUF_DEFAULTS, draw_clkbuf_1, draw_clkbuf_4
from .devices import CONT, ENDCAP, PAD, Canvas, draw_row
from .tech import MOS_MAX_L, MOS_MIN_L, RULES, TEMPLATE, on_grid, snap

HALF = CONT / 2
M1 = RULES["M1.a"]
M1_SPACE = RULES["M1.b"]
GATE_CONT = RULES["Cnt.f"]          # contact on diffusion to gate
CONT_EDGE = RULES["Cnt.c"] + HALF   # contact centre to diffusion end
POLY_ACTIV = RULES["Gat.d"]
POLY_SPACE = RULES["Gat.b"]
ENDCAP_POLY = RULES["Gat.c"]
PAD_ACTIV = RULES["Cnt.e"] + 0.02   # contact on poly to diffusion, plus room for Metal1 endcaps
LANDING_LONG = 0.29                 # Metal1 around a Via1 with endcaps on one axis (V1.a + 2 V1.c1)
LANDING_SHORT = 0.21                # and with side enclosure on the other (V1.a + 2 V1.c)


class ParameterError(ValueError):
    """A PCell parameter outside what the generator can draw."""


@dataclass(frozen=True)
class Limits:
    low: float
    high: float


def check_parameters(cell, values, limits):
    """Stop on an unknown name, a value off the grid or outside its limits."""
    for name in values:
        if name not in limits:
            raise ParameterError(f"{cell}: unknown parameter '{name}'")
    for name, value in values.items():
        bound = limits[name]
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ParameterError(f"{cell}: parameter '{name}' must be a number, got {value!r}")
        if not on_grid(value):
            raise ParameterError(f"{cell}: parameter '{name}' = {value} um is off the 0.005 um grid")
        if value < bound.low - 1e-9:
            raise ParameterError(
                f"{cell}: parameter '{name}' = {value} um is under the minimum of {bound.low} um")
        if value > bound.high + 1e-9:
            raise ParameterError(
                f"{cell}: parameter '{name}' = {value} um is over the maximum of {bound.high} um")


def sites_for(right_edge):
    """Whole sites that hold everything up to right_edge plus the side clearance."""
    return math.ceil(snap(right_edge + TEMPLATE.edge_space) / TEMPLATE.site_width - 1e-9)


def gate(canvas, left, length, bottom, top):
    canvas.box("GatPoly", left, bottom - ENDCAP_POLY, left + length, top + ENDCAP_POLY)


def wire(canvas, x0, y0, x1, y1, width=M1):
    """Metal1 centre-line wire, horizontal or vertical."""
    half = width / 2
    if abs(y0 - y1) < 1e-9:
        canvas.box("Metal1", min(x0, x1), y0 - half, max(x0, x1), y0 + half)
    else:
        canvas.box("Metal1", x0 - half, min(y0, y1), x0 + half, max(y0, y1))


def landing(canvas, track, yc):
    """Metal1 that holds a Via1 centred on a Metal2 track, endcaps along x."""
    canvas.box("Metal1", track - LANDING_LONG / 2, yc - LANDING_SHORT / 2,
               track + LANDING_LONG / 2, yc + LANDING_SHORT / 2)


# Parameters of jl_latch4t_1, in um
LATCH4T_DEFAULTS = {
    "w_pass": 0.60, "l_pass": 0.13,
    "w_n": 0.60, "l_n": 0.13,
    "w_p": 0.30, "l_p": 0.13,
    "w_rest": 0.30, "l_rest": 0.50,
}

NMOS_MAX_W = snap(TEMPLATE.nmos_top - TEMPLATE.nmos_bottom)
PMOS_MAX_W = snap(TEMPLATE.pmos_top - TEMPLATE.pmos_bottom)
CONTACTED_W = snap(CONT + 2 * RULES["Cnt.c"])

LATCH4T_LIMITS = {
    "w_pass": Limits(CONTACTED_W, NMOS_MAX_W), "l_pass": Limits(MOS_MIN_L, 1.0),
    "w_n": Limits(CONTACTED_W, NMOS_MAX_W), "l_n": Limits(MOS_MIN_L, 1.0),
    "w_p": Limits(CONTACTED_W, PMOS_MAX_W), "l_p": Limits(MOS_MIN_L, 1.0),
    "w_rest": Limits(CONTACTED_W, PMOS_MAX_W), "l_rest": Limits(MOS_MIN_L, MOS_MAX_L),
}


def draw_latch4t(layout, cell, **values):
    """jl_latch4t_1: pass NMOS, skewed inverter and long PMOS restorer.

    NMOS row: [QN] X [VSS]   [X] CLK [D]
    PMOS row: [QN] X [VDD] QN [X]
    """
    check_parameters("jl_latch4t_1", values, LATCH4T_LIMITS)
    p = dict(LATCH4T_DEFAULTS, **values)
    t = TEMPLATE
    canvas = Canvas(layout, cell)
    n0, p0 = t.nmos_bottom, t.pmos_bottom
    n_top = n0 + max(p["w_pass"], p["w_n"])
    y_low = snap(n_top + PAD_ACTIV + HALF)          # X from the drain to the inverter gate
    y_high = snap(p0 - PAD_ACTIV - HALF)            # QN to the restorer gate

    # Place the columns from left to right
    x_qn = 2 * 0.24
    pad_shift = 0.085
    x_gx = snap(x_qn + LANDING_SHORT / 2 + M1_SPACE + HALF + ENDCAP - pad_shift)
    x_gx = max(x_gx, snap(x_qn + HALF + GATE_CONT + p["l_n"] / 2))
    gx_left = snap(x_gx - p["l_n"] / 2)
    x_supply = snap(gx_left + max(p["l_n"], p["l_p"]) + GATE_CONT + HALF)
    gr_left = snap(x_supply + HALF + GATE_CONT)
    x_x = snap(gr_left + p["l_rest"] + GATE_CONT + HALF)
    x_clk = snap(x_x + HALF + M1_SPACE + HALF)
    x_clk = max(x_clk, snap(x_x + HALF + GATE_CONT + p["l_pass"] / 2))
    gclk_left = snap(x_clk - p["l_pass"] / 2)
    x_d = snap(max(x_clk + HALF + M1_SPACE + HALF, gclk_left + p["l_pass"] + GATE_CONT + HALF))
    right = x_d + CONT_EDGE
    sites = sites_for(right)
    draw_row(canvas, sites)

    # Draw the NMOS inverter and the pass gate
    w_n, w_pass = p["w_n"], p["w_pass"]
    canvas.box("Activ", x_qn - CONT_EDGE, n0, x_supply + CONT_EDGE, n0 + w_n)
    canvas.box("Activ", x_x - CONT_EDGE, n0, x_d + CONT_EDGE, n0 + w_pass)
    gate(canvas, gclk_left, p["l_pass"], n0, n0 + w_pass)

    # Draw the PMOS inverter and the restorer
    w_p, w_rest = p["w_p"], p["w_rest"]
    canvas.box("Activ", x_qn - CONT_EDGE, p0, x_supply + CONT_EDGE, p0 + w_p)
    canvas.box("Activ", x_supply - CONT_EDGE, p0, x_x + CONT_EDGE, p0 + w_rest)
    canvas.box("GatPoly", gr_left, y_high - HALF - RULES["Cnt.d"],
               gr_left + p["l_rest"], p0 + w_rest + ENDCAP_POLY)

    # Draw the inverter gate through both rows, widest length of the two
    canvas.box("GatPoly", gx_left, n0 - ENDCAP_POLY, gx_left + p["l_n"], p0)
    canvas.box("GatPoly", gx_left, n0 + w_n, gx_left + p["l_p"], p0 + w_p + ENDCAP_POLY)

    # Contact the diffusions
    qn_n = canvas.diff_contacts(x_qn, n0, n0 + w_n)
    vss = canvas.diff_contacts(x_supply, n0, n0 + w_n)
    x_n = canvas.diff_contacts(x_x, n0, n0 + w_pass)
    d_n = canvas.diff_contacts(x_d, n0, n0 + w_pass)
    qn_p = canvas.diff_contacts(x_qn, p0, p0 + w_p)
    vdd = canvas.diff_contacts(x_supply, p0, p0 + max(w_p, w_rest))
    x_p = canvas.diff_contacts(x_x, p0, p0 + w_rest)

    # Tie the supplies to the rails
    wire(canvas, x_supply, 0, x_supply, vss[1])
    wire(canvas, x_supply, vdd[0], x_supply, t.height)

    # Route X: strap between the drains and over to the inverter gate
    wire(canvas, x_x, x_n[0], x_x, x_p[1])
    x_pad = snap(x_gx + pad_shift)
    canvas.poly_pad(x_pad, y_low)
    canvas.box("GatPoly", gx_left, y_low - PAD / 2, x_pad, y_low + PAD / 2)
    wire(canvas, x_pad - HALF - ENDCAP, y_low, x_x, y_low)

    # Route QN: strap between the drains and over to the restorer gate
    wire(canvas, x_qn, qn_n[0], x_qn, qn_p[1])
    x_rpad = snap(gr_left + PAD / 2)
    canvas.poly_pad(x_rpad, y_high)
    wire(canvas, x_qn, y_high, x_rpad + HALF + ENDCAP, y_high)

    # Route CLK up past the X strap and over to a free track
    canvas.poly_pad(x_clk, y_low)
    y_clk = snap(max(x_p[1], n_top) + M1_SPACE + LANDING_SHORT / 2)
    track_clk = _track_left_of(x_clk)
    wire(canvas, x_clk, y_low - HALF - ENDCAP, x_clk, y_clk + LANDING_SHORT / 2)

    # Route D up past the CLK landing and over to a free track
    y_d = snap(y_clk + LANDING_SHORT + M1_SPACE)
    track_d = _track_left_of(x_d)
    wire(canvas, x_d, d_n[0], x_d, y_d + LANDING_SHORT / 2)

    # Mark the pins: every pin holds a Via1 landing on a Metal2 track
    canvas.pin("QN", x_qn - LANDING_SHORT / 2, y_low - LANDING_LONG / 2,
               x_qn + LANDING_SHORT / 2, y_low + LANDING_LONG / 2)
    canvas.pin("CLK", track_clk - LANDING_LONG / 2, y_clk - LANDING_SHORT / 2,
               x_clk + M1 / 2, y_clk + LANDING_SHORT / 2)
    canvas.pin("D", track_d - LANDING_LONG / 2, y_d - LANDING_SHORT / 2,
               x_d + M1 / 2, y_d + LANDING_SHORT / 2)
    return {"sites": sites}


def _track_left_of(x):
    pitch = TEMPLATE.m2_pitch
    return snap(math.floor((x - LANDING_SHORT / 2) / pitch + 1e-9) * pitch)


# Parameters of jl_tgsel_1, in um
TGSEL_DEFAULTS = {"w_n": 0.60, "w_p": 0.90, "l": 0.13}
TGSEL_LIMITS = {
    "w_n": Limits(CONTACTED_W, 0.64),
    "w_p": Limits(CONTACTED_W, 1.06),
    "l": Limits(MOS_MIN_L, 0.20),
}


def draw_tgsel(layout, cell, **values):
    """jl_tgsel_1: two transmission gates with a common output Y.

    NMOS row: [A1] S [Y] SN [A0]
    PMOS row: [A1] SN [Y] S [A0]
    S crosses between the rows in poly; SN runs in poly round the top and right side.
    """
    check_parameters("jl_tgsel_1", values, TGSEL_LIMITS)
    p = dict(TGSEL_DEFAULTS, **values)
    t = TEMPLATE
    canvas = Canvas(layout, cell)
    n0, p0 = t.nmos_bottom, t.pmos_bottom
    n_top, p_top = n0 + p["w_n"], p0 + p["w_p"]
    length = p["l"]
    spacing = 0.15                                   # contact to gate, room for pin landings

    # Place the columns from left to right
    x_s = 0.48
    x_a1 = snap(x_s + LANDING_SHORT / 2 + M1_SPACE + HALF)
    g1 = snap(x_a1 + HALF + spacing)
    x_y = snap(g1 + length + spacing + HALF)
    g2 = snap(x_y + HALF + spacing)
    x_a0 = snap(g2 + length + spacing + HALF)
    diff_right = x_a0 + CONT_EDGE
    sn_left = snap(diff_right + POLY_ACTIV)
    sn_width = 0.13
    x_sn = 2.40
    sites = sites_for(max(sn_left + sn_width, x_sn + PAD / 2))
    draw_row(canvas, sites)

    # Draw the diffusions
    canvas.box("Activ", x_a1 - CONT_EDGE, n0, diff_right, n_top)
    canvas.box("Activ", x_a1 - CONT_EDGE, p0, diff_right, p_top)

    # Levels of the poly crossings
    y_sn = snap(n_top + POLY_ACTIV)                  # SN into the second NMOS gate
    y_s = snap(y_sn + 0.13 + POLY_SPACE)             # S from the first NMOS gate to the second PMOS gate
    y_top = snap(p_top + ENDCAP_POLY + POLY_SPACE)   # SN over the PMOS row

    # Draw S: first NMOS gate, crossing, second PMOS gate, and its pad on the left
    canvas.box("GatPoly", g1, n0 - ENDCAP_POLY, g1 + length, y_s + 0.13)
    canvas.box("GatPoly", x_s - PAD / 2, y_s, g2 + length, y_s + 0.13)
    canvas.box("GatPoly", g2, y_s, g2 + length, p_top + ENDCAP_POLY)
    y_spad = snap(y_s + 0.065)
    canvas.poly_pad(x_s, y_spad)

    # Draw SN: second NMOS gate, out to the right, up the side, over the top, first PMOS gate
    canvas.box("GatPoly", g2, n0 - ENDCAP_POLY, g2 + length, y_sn + 0.13)
    canvas.box("GatPoly", g2, y_sn, sn_left + sn_width, y_sn + 0.13)
    canvas.box("GatPoly", sn_left, y_sn, sn_left + sn_width, y_top + 0.13)
    canvas.box("GatPoly", g1, y_top, sn_left + sn_width, y_top + 0.13)
    canvas.box("GatPoly", g1, p0 - ENDCAP_POLY, g1 + length, y_top + 0.13)
    y_snpad = snap(y_top - POLY_SPACE - PAD / 2)
    canvas.poly_pad(x_sn, y_snpad)

    # Contact the diffusions and strap each net between the rows
    for x, name in ((x_a1, "A1"), (x_y, "Y"), (x_a0, "A0")):
        low = canvas.diff_contacts(x, n0, n_top)
        high = canvas.diff_contacts(x, p0, p_top)
        wire(canvas, x, low[0], x, high[1])

    # Mark the pins, each with a Via1 landing on a Metal2 track
    y_mid = snap((n_top + p0) / 2)
    canvas.pin("S", x_s - LANDING_SHORT / 2, y_spad - HALF - ENDCAP,
               x_s + LANDING_SHORT / 2, p_top)
    canvas.pin("A1", x_a1 - HALF, y_mid - LANDING_SHORT / 2, 0.96 + LANDING_LONG / 2,
               y_mid + LANDING_SHORT / 2)
    canvas.pin("Y", 1.44 - LANDING_SHORT / 2, y_mid - LANDING_LONG / 2,
               1.44 + LANDING_SHORT / 2, y_mid + LANDING_LONG / 2)
    canvas.pin("A0", 1.92 - LANDING_LONG / 2, y_mid - LANDING_SHORT / 2, x_a0 + HALF,
               y_mid + LANDING_SHORT / 2)
    canvas.pin("SN", x_sn - LANDING_SHORT / 2, y_snpad - HALF - ENDCAP,
               x_sn + LANDING_SHORT / 2, t.height - t.rail_width / 2 - M1_SPACE)
    return {"sites": sites}


@dataclass(frozen=True)
class CellSpec:
    draw: object
    defaults: dict
    pins: dict


SUPPLIES = {"VDD": "INOUT", "VSS": "INOUT"}

CELLS = {
    "jl_latch4t_1": CellSpec(draw_latch4t, LATCH4T_DEFAULTS,
                             {"D": "INPUT", "CLK": "INPUT", "QN": "OUTPUT", **SUPPLIES}),
    "jl_tgsel_1": CellSpec(draw_tgsel, TGSEL_DEFAULTS,
                           {"A0": "INPUT", "A1": "INPUT", "S": "INPUT", "SN": "INPUT",
                            "Y": "OUTPUT", **SUPPLIES}),
    "jl_clkbuf_1": CellSpec(draw_clkbuf_1, CLKBUF_DEFAULTS[1],
                            {"CK": "INPUT", "CKP": "OUTPUT", "CKN": "OUTPUT", **SUPPLIES}),
    "jl_clkbuf_4": CellSpec(draw_clkbuf_4, CLKBUF_DEFAULTS[4],
                            {"CK": "INPUT", "CKP": "OUTPUT", "CKN": "OUTPUT", **SUPPLIES}),
}
