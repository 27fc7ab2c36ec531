# Row cell layouts

import math
from dataclasses import dataclass

from .clkbuf import CLKBUF_DEFAULTS, draw_clkbuf_1, draw_clkbuf_2, draw_clkbuf_4
from .devices import CONT, ENDCAP, PAD, Canvas, draw_row, strip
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
PIN_STRIP = 0.45                    # length of a 0.21 um pin strip that meets M1.d
WIDE_GATE_CONT = RULES["Cnt.f"] + 0.03  # beside a wider diffusion, for Gat.d to its contact column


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
    "w_pass": 0.78, "l_pass": 0.50,
    "w_n": 0.78, "l_n": 0.50,
    "w_p": 0.30, "l_p": 0.13,
    "w_rest": 0.30, "l_rest": 1.00,
}

NMOS_MAX_W = snap(TEMPLATE.nmos_top - TEMPLATE.nmos_bottom)
LATCH4T_PMOS_RAISE = 0.04
PMOS_MAX_W = snap(TEMPLATE.pmos_top - TEMPLATE.pmos_bottom)
CONTACTED_W = snap(CONT + 2 * RULES["Cnt.c"])

LATCH4T_LIMITS = {
    "w_pass": Limits(CONTACTED_W, NMOS_MAX_W), "l_pass": Limits(MOS_MIN_L, 1.0),
    "w_n": Limits(CONTACTED_W, NMOS_MAX_W), "l_n": Limits(MOS_MIN_L, 1.0),
    "w_p": Limits(CONTACTED_W, PMOS_MAX_W - LATCH4T_PMOS_RAISE), "l_p": Limits(MOS_MIN_L, 1.0),
    "w_rest": Limits(CONTACTED_W, PMOS_MAX_W - LATCH4T_PMOS_RAISE),
    "l_rest": Limits(MOS_MIN_L, MOS_MAX_L),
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

    # Raise the PMOS row a little to fit two wires over full-height NMOS
    n0, p0 = t.nmos_bottom, snap(t.pmos_bottom + LATCH4T_PMOS_RAISE)
    n_top = n0 + max(p["w_pass"], p["w_n"])
    n_strip = max(strip(n0, n0 + w)[1] for w in (p["w_pass"], p["w_n"]))
    p_strip = min(strip(p0, p0 + w)[0] for w in (p["w_p"], p["w_rest"], max(p["w_p"], p["w_rest"])))
    y_low = snap(max(n_top + RULES["Cnt.e"], n_strip + M1_SPACE) + HALF)
    y_high = snap(min(p0 - RULES["Cnt.e"], p_strip - M1_SPACE) - HALF)
    if y_high - y_low < M1 + M1_SPACE - 1e-9:
        raise ParameterError("jl_latch4t_1: the NMOS and PMOS rows leave no room for two wires")

    # Place the columns from left to right
    x_qn = 2 * 0.24
    pad_shift = 0.085
    x_gx = snap(x_qn + LANDING_SHORT / 2 + M1_SPACE + HALF + ENDCAP - pad_shift)
    x_gx = max(x_gx, snap(x_qn + HALF + GATE_CONT + p["l_n"] / 2))
    gx_left = snap(x_gx - p["l_n"] / 2)
    x_supply = snap(gx_left + max(p["l_n"], p["l_p"]) + _gate_cont(p["w_p"], p["w_rest"]) + HALF)
    gr_left = snap(x_supply + HALF + _gate_cont(p["w_p"], p["w_rest"]))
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

    # Draw the inverter gate through both rows, changing length clear of both diffusions
    y_change = snap((y_low + y_high) / 2)
    canvas.box("GatPoly", gx_left, n0 - ENDCAP_POLY, gx_left + p["l_n"], y_change)
    canvas.box("GatPoly", gx_left, y_change, gx_left + p["l_p"], p0 + w_p + ENDCAP_POLY)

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
    canvas.pin("QN", x_qn - LANDING_SHORT / 2, y_high - LANDING_LONG / 2,
               x_qn + LANDING_SHORT / 2, y_high + LANDING_LONG / 2)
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


# Parameters of the transmission-gate latches, in um
TGLATCH_DEFAULTS = {"w_tn": 0.60, "w_tp": 0.90, "w_n": 0.60, "w_p": 0.90}
TGLATCHR_DEFAULTS = dict(TGLATCH_DEFAULTS, w_fn=0.30, l_fn=1.00, w_fp=0.30, l_fp=0.50)
TGLATCH_LIMITS = {
    "w_tn": Limits(CONTACTED_W, 0.64), "w_tp": Limits(CONTACTED_W, 1.06),
    "w_n": Limits(CONTACTED_W, 0.64), "w_p": Limits(CONTACTED_W, 1.06),
}
TGLATCHR_LIMITS = dict(
    TGLATCH_LIMITS,
    w_tp=Limits(CONTACTED_W, 0.99), w_p=Limits(CONTACTED_W, 0.99),
    w_fn=Limits(CONTACTED_W, 0.64), l_fn=Limits(MOS_MIN_L, 1.0),
    w_fp=Limits(CONTACTED_W, 1.06), l_fp=Limits(MOS_MIN_L, 1.0),
)


def _transmission_gate(canvas, p, n_top, p_top):
    """Left part of both latches: CLK pad, [D] T [X] in both rows.

    Returns the x positions of the X column and the gate, and the poly level of CLK.
    """
    t = TEMPLATE
    n0, p0 = t.nmos_bottom, t.pmos_bottom
    spacing = 0.15                                   # contact to gate, room for the D landing
    x_clk = 0.48
    x_d = snap(x_clk + LANDING_SHORT / 2 + M1_SPACE + HALF)
    g_t = snap(x_d + HALF + spacing)
    x_x = snap(g_t + 0.13 + spacing + HALF)
    canvas.box("Activ", x_d - CONT_EDGE, n0, x_x + CONT_EDGE, n0 + p["w_tn"])
    canvas.box("Activ", x_d - CONT_EDGE, p0, x_x + CONT_EDGE, p0 + p["w_tp"])

    # Draw CLK: NMOS gate up to a crossing under the D strap, to its pad on the left
    y_clk = snap(n_top + POLY_ACTIV + 0.13 + POLY_SPACE)
    canvas.box("GatPoly", g_t, n0 - ENDCAP_POLY, g_t + 0.13, y_clk + 0.13)
    canvas.box("GatPoly", x_clk - PAD / 2, y_clk, g_t + 0.13, y_clk + 0.13)
    y_pad = snap(y_clk + 0.065)
    canvas.poly_pad(x_clk, y_pad)
    canvas.pin("CLK", x_clk - LANDING_SHORT / 2, y_pad - HALF - ENDCAP,
               x_clk + LANDING_SHORT / 2, y_pad - HALF - ENDCAP + PIN_STRIP)

    # Strap D and X between the rows; D lands on the next track right
    low = canvas.diff_contacts(x_d, n0, n0 + p["w_tn"])
    high = canvas.diff_contacts(x_d, p0, p0 + p["w_tp"])
    wire(canvas, x_d, low[0], x_d, high[1])
    y_mid = snap((n_top + p0) / 2)
    canvas.pin("D", x_d - HALF, y_mid - LANDING_SHORT / 2, 0.96 + LANDING_LONG / 2,
               y_mid + LANDING_SHORT / 2)
    x_low = canvas.diff_contacts(x_x, n0, n0 + p["w_tn"])
    x_high = canvas.diff_contacts(x_x, p0, p0 + p["w_tp"])
    wire(canvas, x_x, x_low[0], x_x, x_high[1])
    return x_x, g_t


def _inverter_gate_pad(canvas, x_gate, length, y_low, x_from):
    """Pad on the inverter gate at y_low, shifted left, wired from x_from."""
    x_pad = snap(x_gate - 0.085)
    canvas.poly_pad(x_pad, y_low)
    canvas.box("GatPoly", x_pad, y_low - PAD / 2, x_gate + length / 2, y_low + PAD / 2)
    wire(canvas, x_from, y_low, x_pad + HALF + ENDCAP, y_low)
    return x_pad + HALF + ENDCAP


def draw_tglatch(layout, cell, **values):
    """jl_tglatch_1: transmission gate and inverter, dynamic.

    NMOS row: [D] CLK [X]     [VSS] X [QN]
    PMOS row: [D] CLKN [X]    [VDD] X [QN]
    CLKN leaves the PMOS gate over the top and comes down between X and the inverter.
    """
    check_parameters("jl_tglatch_1", values, TGLATCH_LIMITS)
    p = dict(TGLATCH_DEFAULTS, **values)
    t = TEMPLATE
    canvas = Canvas(layout, cell)
    n0, p0 = t.nmos_bottom, t.pmos_bottom
    n_top = n0 + max(p["w_tn"], p["w_n"])
    p_top = p0 + max(p["w_tp"], p["w_p"])
    y_low = snap(n_top + PAD_ACTIV + HALF)
    y_high = snap(p0 - PAD_ACTIV - HALF)

    # Place the inverter right of the CLKN drop
    x_x, g_t = _transmission_gate(canvas, p, n_top, p_top)
    x_clkn = snap(x_x + CONT_EDGE + POLY_ACTIV + 0.065)
    x_supply = snap(x_clkn + 0.065 + POLY_ACTIV + CONT_EDGE)
    g_i = snap(x_supply + HALF + GATE_CONT)
    x_qn = snap(g_i + 0.13 - 0.085 + HALF + ENDCAP + M1_SPACE + HALF)
    sites = sites_for(x_qn + CONT_EDGE)
    draw_row(canvas, sites)

    # Draw the inverter
    canvas.box("Activ", x_supply - CONT_EDGE, n0, x_qn + CONT_EDGE, n0 + p["w_n"])
    canvas.box("Activ", x_supply - CONT_EDGE, p0, x_qn + CONT_EDGE, p0 + p["w_p"])
    canvas.box("GatPoly", g_i, n0 - ENDCAP_POLY, g_i + 0.13, p0 + p["w_p"] + ENDCAP_POLY)
    vss = canvas.diff_contacts(x_supply, n0, n0 + p["w_n"])
    vdd = canvas.diff_contacts(x_supply, p0, p0 + p["w_p"])
    wire(canvas, x_supply, 0, x_supply, vss[1])
    wire(canvas, x_supply, vdd[0], x_supply, t.height)
    qn_low = canvas.diff_contacts(x_qn, n0, n0 + p["w_n"])
    qn_high = canvas.diff_contacts(x_qn, p0, p0 + p["w_p"])
    wire(canvas, x_qn, qn_low[0], x_qn, qn_high[1])
    _inverter_gate_pad(canvas, g_i + 0.065, 0.13, y_low, x_x)

    # Draw CLKN: PMOS gate over the top, across, down to its pad between the columns
    y_top = snap(p_top + ENDCAP_POLY + POLY_SPACE)
    canvas.box("GatPoly", g_t, p0 - ENDCAP_POLY, g_t + 0.13, y_top + 0.13)
    canvas.box("GatPoly", g_t, y_top, x_clkn + 0.065, y_top + 0.13)
    canvas.box("GatPoly", x_clkn - 0.065, y_high, x_clkn + 0.065, y_top + 0.13)
    x_clkn_pad = snap(x_x + HALF + M1_SPACE + HALF)
    canvas.poly_pad(x_clkn_pad, y_high)
    canvas.box("GatPoly", x_clkn - 0.065, y_high - PAD / 2, x_clkn_pad, y_high + PAD / 2)
    track = _track_right_of(x_clkn_pad - HALF)
    canvas.pin("CLKN", x_clkn_pad - HALF, y_high - HALF - ENDCAP,
               track + LANDING_LONG / 2, y_high + HALF + ENDCAP)

    # Land QN on the track left of its strap
    track_qn = _track_left_of(x_qn + LANDING_SHORT / 2)
    canvas.pin("QN", track_qn - LANDING_LONG / 2, y_high - LANDING_SHORT / 2,
               x_qn + HALF, y_high + LANDING_SHORT / 2)
    return {"sites": sites}


def draw_tglatchr(layout, cell, **values):
    """jl_tglatchr_1: transmission gate, inverter and weak feedback inverter.

    NMOS row: [D] CLK [X] QN [VSS] X [QN]
    PMOS row: [D] CLKN [X] QN [VDD] X [QN]
    CLKN runs in poly over the top to its pad above the QN column.
    """
    check_parameters("jl_tglatchr_1", values, TGLATCHR_LIMITS)
    p = dict(TGLATCHR_DEFAULTS, **values)
    t = TEMPLATE
    canvas = Canvas(layout, cell)
    n0, p0 = t.nmos_bottom, t.pmos_bottom
    n_top = n0 + max(p["w_tn"], p["w_n"], p["w_fn"])
    p_top = p0 + max(p["w_tp"], p["w_p"], p["w_fp"])
    y_low = snap(n_top + PAD_ACTIV + HALF)
    y_high = snap(p0 - PAD_ACTIV - HALF)

    # Place the feedback gate and the inverter after the shared X column
    x_x, g_t = _transmission_gate(canvas, p, n_top, p_top)
    g_f = snap(x_x + HALF + WIDE_GATE_CONT)
    l_f = max(p["l_fn"], p["l_fp"])
    x_supply = snap(g_f + l_f + WIDE_GATE_CONT + HALF)
    g_i = snap(x_supply + HALF + GATE_CONT)
    x_qn = snap(g_i + 0.13 - 0.085 + HALF + ENDCAP + M1_SPACE + HALF)
    sites = sites_for(x_qn + CONT_EDGE)
    draw_row(canvas, sites)

    # Draw the feedback devices on X's diffusion and the inverter beside them
    canvas.box("Activ", x_x - CONT_EDGE, n0, x_supply + CONT_EDGE, n0 + p["w_fn"])
    canvas.box("Activ", x_x - CONT_EDGE, p0, x_supply + CONT_EDGE, p0 + p["w_fp"])
    y_change = snap((y_low + y_high) / 2)
    canvas.box("GatPoly", g_f, n0 - ENDCAP_POLY, g_f + p["l_fn"], y_change)
    canvas.box("GatPoly", g_f, y_change, g_f + p["l_fp"], p0 + p["w_fp"] + ENDCAP_POLY)
    canvas.box("Activ", x_supply - CONT_EDGE, n0, x_qn + CONT_EDGE, n0 + p["w_n"])
    canvas.box("Activ", x_supply - CONT_EDGE, p0, x_qn + CONT_EDGE, p0 + p["w_p"])
    canvas.box("GatPoly", g_i, n0 - ENDCAP_POLY, g_i + 0.13, p0 + p["w_p"] + ENDCAP_POLY)
    vss = canvas.diff_contacts(x_supply, n0, n0 + max(p["w_n"], p["w_fn"]))
    vdd = canvas.diff_contacts(x_supply, p0, p0 + max(p["w_p"], p["w_fp"]))
    wire(canvas, x_supply, 0, x_supply, vss[1])
    wire(canvas, x_supply, vdd[0], x_supply, t.height)
    qn_low = canvas.diff_contacts(x_qn, n0, n0 + p["w_n"])
    qn_high = canvas.diff_contacts(x_qn, p0, p0 + p["w_p"])
    wire(canvas, x_qn, qn_low[0], x_qn, qn_high[1])

    # Route X to the inverter gate and QN to the feedback gate
    _inverter_gate_pad(canvas, g_i + 0.065, 0.13, y_low, x_x)
    x_fpad = snap(max(g_f + PAD / 2, x_x + HALF + M1_SPACE + HALF + ENDCAP))
    canvas.poly_pad(x_fpad, y_high)
    canvas.box("GatPoly", g_f, y_high - PAD / 2, g_f + min(p["l_fn"], p["l_fp"]), y_low + PAD / 2)
    wire(canvas, x_fpad - HALF - ENDCAP, y_high, x_qn, y_high)

    # Draw CLKN: PMOS gate over the top to its pad above the QN column
    y_pad = snap(p_top + RULES["Cnt.e"] + HALF)
    y_top = snap(p_top + ENDCAP_POLY + POLY_SPACE)
    x_pad = snap(g_i + 0.13 + POLY_SPACE + PAD / 2)
    canvas.box("GatPoly", g_t, p0 - ENDCAP_POLY, g_t + 0.13, y_top + 0.13)
    canvas.box("GatPoly", g_t, y_top, x_pad + PAD / 2, y_top + 0.13)
    canvas.poly_pad(x_pad, y_pad)
    track = _track_left_of(x_pad + LANDING_SHORT / 2)
    canvas.pin("CLKN", min(track - LANDING_LONG / 2, x_pad + HALF + ENDCAP - PIN_STRIP),
               y_pad - LANDING_SHORT / 2, x_pad + HALF + ENDCAP, y_pad + LANDING_SHORT / 2)

    # Land QN on a track of its own, clear of the VDD strap above the wire
    track_qn = _track_left_of(x_qn + LANDING_SHORT / 2)
    if track_qn == track and y_high + LANDING_SHORT / 2 + M1_SPACE <= vdd[0] + 1e-9:
        track_qn = snap(track_qn - TEMPLATE.m2_pitch)
    canvas.pin("QN", track_qn - LANDING_LONG / 2, y_high - LANDING_SHORT / 2,
               x_qn + HALF, y_high + LANDING_SHORT / 2)
    return {"sites": sites}


def _gate_cont(width, other):
    """Contact-to-gate space where a shared contact column joins two widths."""
    return GATE_CONT if abs(width - other) < 1e-9 else WIDE_GATE_CONT


def _track_at_or_right_of(x):
    pitch = TEMPLATE.m2_pitch
    return snap(math.ceil(x / pitch - 1e-9) * pitch)


def _track_right_of(x):
    pitch = TEMPLATE.m2_pitch
    return snap(math.ceil((x + LANDING_SHORT / 2) / pitch - 1e-9) * pitch)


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
    "jl_tglatch_1": CellSpec(draw_tglatch, TGLATCH_DEFAULTS,
                             {"D": "INPUT", "CLK": "INPUT", "CLKN": "INPUT", "QN": "OUTPUT",
                              **SUPPLIES}),
    "jl_tglatchr_1": CellSpec(draw_tglatchr, TGLATCHR_DEFAULTS,
                              {"D": "INPUT", "CLK": "INPUT", "CLKN": "INPUT", "QN": "OUTPUT",
                               **SUPPLIES}),
    "jl_clkbuf_1": CellSpec(draw_clkbuf_1, CLKBUF_DEFAULTS[1],
                            {"CK": "INPUT", "CKP": "OUTPUT", "CKN": "OUTPUT", **SUPPLIES}),
    "jl_clkbuf_2": CellSpec(draw_clkbuf_2, CLKBUF_DEFAULTS[2],
                            {"CK": "INPUT", "CKP": "OUTPUT", "CKN": "OUTPUT", **SUPPLIES}),
    "jl_clkbuf_4": CellSpec(draw_clkbuf_4, CLKBUF_DEFAULTS[4],
                            {"CK": "INPUT", "CKP": "OUTPUT", "CKN": "OUTPUT", **SUPPLIES}),
}
