# SG13G2 technology table

from dataclasses import dataclass

# Database unit of every layout, in micrometres
DBU = 0.001

# Manufacturing grid (SG13G2 Layout Rules, section 3.1 "Grid")
GRID = 0.005


@dataclass(frozen=True)
class Layer:
    name: str
    purpose: str
    number: int
    datatype: int


# Layers by the kit's names (SG13G2 Layout Rules, layer table)
LAYERS = {
    "Activ": Layer("Activ", "drawing", 1, 0),
    "GatPoly": Layer("GatPoly", "drawing", 5, 0),
    "Cont": Layer("Cont", "drawing", 6, 0),
    "nSD": Layer("nSD", "drawing", 7, 0),
    "Metal1": Layer("Metal1", "drawing", 8, 0),
    "Metal1.pin": Layer("Metal1", "pin", 8, 2),
    "Metal1.text": Layer("Metal1", "text", 8, 25),
    "pSD": Layer("pSD", "drawing", 14, 0),
    "Via1": Layer("Via1", "drawing", 19, 0),
    "Metal2": Layer("Metal2", "drawing", 10, 0),
    "Metal2.pin": Layer("Metal2", "pin", 10, 2),
    "Metal2.text": Layer("Metal2", "text", 10, 25),
    "Via2": Layer("Via2", "drawing", 29, 0),
    "Metal3": Layer("Metal3", "drawing", 30, 0),
    "Metal3.pin": Layer("Metal3", "pin", 30, 2),
    "Metal3.text": Layer("Metal3", "text", 30, 25),
    "Via3": Layer("Via3", "drawing", 49, 0),
    "Metal4": Layer("Metal4", "drawing", 50, 0),
    "Metal4.pin": Layer("Metal4", "pin", 50, 2),
    "Metal4.text": Layer("Metal4", "text", 50, 25),
    "Via4": Layer("Via4", "drawing", 66, 0),
    "Metal5": Layer("Metal5", "drawing", 67, 0),
    "Metal5.pin": Layer("Metal5", "pin", 67, 2),
    "Metal5.text": Layer("Metal5", "text", 67, 25),
    "NWell": Layer("NWell", "drawing", 31, 0),
    "prBoundary": Layer("prBoundary", "boundary", 189, 4),
}

# Metal layers that carry pins, with their pin and text purposes
PIN_LAYERS = {
    "Metal1": ("Metal1.pin", "Metal1.text"),
    "Metal2": ("Metal2.pin", "Metal2.text"),
    "Metal3": ("Metal3.pin", "Metal3.text"),
    "Metal4": ("Metal4.pin", "Metal4.text"),
    "Metal5": ("Metal5.pin", "Metal5.text"),
}

# Rules by name from SG13G2 Layout Rules Rev. 0.4, in um (areas in um2)
RULES = {
    "NW.c": 0.31,    # NWell enclosure of P+Activ
    "NW.d": 0.31,    # NWell space to external N+Activ
    "NW.e": 0.24,    # NWell enclosure of NWell tie
    "NW.f": 0.24,    # NWell space to substrate tie
    "Act.a": 0.15,   # Activ width
    "Act.b": 0.21,   # Activ space or notch
    "Act.c": 0.23,   # Activ drain/source extension
    "Act.d": 0.122,  # Activ area
    "Gat.a1": 0.13,  # GatPoly width for the channel length of a 1.2 V NFET
    "Gat.a2": 0.13,  # GatPoly width for the channel length of a 1.2 V PFET
    "Gat.b": 0.18,   # GatPoly space or notch
    "Gat.c": 0.18,   # GatPoly extension over Activ (end cap)
    "Gat.d": 0.07,   # GatPoly space to Activ
    "Gat.e": 0.09,   # GatPoly area
    "pSD.c": 0.18,   # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,  # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,   # pSD space to unrelated N+Activ in PWell
    "pSD.d1": 0.03,  # pSD space to N+Activ in NWell
    "pSD.i": 0.30,   # pSD enclosure of PFET gate
    "pSD.j": 0.30,   # pSD space to NFET gate
    "Cnt.a": 0.16,   # Cont width (exact)
    "Cnt.b": 0.18,   # Cont space
    "Cnt.c": 0.07,   # Activ enclosure of Cont
    "Cnt.d": 0.07,   # GatPoly enclosure of Cont
    "Cnt.e": 0.14,   # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,   # Cont on Activ space to GatPoly
    "Cnt.g2": 0.09,  # pSD overlap of Cont on pSD-Activ
    "M1.a": 0.16,    # Metal1 width
    "M1.b": 0.18,    # Metal1 space or notch
    "M1.c1": 0.05,   # Metal1 endcap enclosure of Cont
    "M1.d": 0.09,    # Metal1 area
    "M1.e": 0.22,    # Metal1 space where one line is wider than 0.3 um
    "V1.a": 0.19,    # Via1 width (exact)
    "V1.b": 0.22,    # Via1 space
    "V1.c1": 0.05,   # Metal1 endcap enclosure of Via1
    "Mn.a": 0.20,    # Metal(n) width
    "Mn.b": 0.21,    # Metal(n) space or notch
    "Mn.d": 0.144,   # Metal(n) area
    "Vn.c1": 0.05,   # Metal(n) endcap enclosure of Via(n)
}

# Minimum drawn sizes of the kit's low-voltage MOSFETs, in um
MOS_MIN_W = 0.15     # Act.a
MOS_MIN_L = 0.13     # Gat.a1, Gat.a2
MOS_MAX_L = 10.0     # longest gate the row cells accept


@dataclass(frozen=True)
class RowTemplate:
    """The jolatch row: the kit's CoreSite with rails and ties in every cell."""

    site_width: float = 0.48       # CoreSite width
    height: float = 3.78           # CoreSite height
    rail_width: float = 0.44       # Metal1 VDD and VSS, centred on the edges
    tie_height: float = 0.30       # tie diffusion strip under each rail
    tie_psd_margin: float = 0.03   # pSD.c1 around the substrate tie
    nwell_top_margin: float = 0.24  # NW.e above the N-well tie
    nwell_side: float = 0.24       # NW.e beyond the cell edge
    nwell_bottom: float = 1.75     # N-well edge, level with the kit's cells for abutment
    psd_bottom: float = 1.76       # pSD edge of the PMOS band, level with the kit's cells
    psd_side: float = 0.07         # pSD of the PMOS band past the side edges, as far as the kit's cells
    nmos_bottom: float = 0.50      # lowest NMOS diffusion edge (pSD.j to the tie)
    nmos_top: float = 1.28         # highest NMOS diffusion edge (NW.d and kit neighbours)
    pmos_bottom: float = 2.06      # lowest PMOS diffusion edge (NW.c)
    pmos_top: float = 3.30         # highest PMOS diffusion edge (pSD.i below the tie)
    m2_pitch: float = 0.48         # vertical Metal2 tracks, offset 0
    edge_space: float = 0.105      # Activ, GatPoly and Metal1 keep this far from the side edges


TEMPLATE = RowTemplate()


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def on_grid(value):
    """True when a length in um lies on the manufacturing grid."""
    return abs(value / GRID - round(value / GRID)) < 1e-6
