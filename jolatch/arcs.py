# Timing arcs of the row cells

from dataclasses import dataclass, field

# Library thresholds and index grids, as the kit's own Liberty states them
INPUT_THRESHOLD = 0.5
OUTPUT_THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
CONSTRAINT_SLEWS_NS = (0.0186, 0.51636, 1.263, 2.5074)


@dataclass(frozen=True)
class Scenario:
    """One way to make an arc switch: levels before, then the measured edge.

    prelude holds (pin, level) steps applied one after another, each
    with a short edge and time to settle; held gives pins that stay at
    one level; edge is the level the related pin moves to at the end.
    """

    held: dict
    prelude: tuple
    related_start: int
    output_edge: str               # "rise" or "fall" of the output
    supplied: bool = True          # the output is charged from VDD, not from an input


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str                     # positive_unate, negative_unate or non_unate
    kind: str = "combinational"    # or rising_edge
    when: str = ""
    scenarios: tuple = ()
    union: tuple = ()              # arcs whose runs make this one, instead of runs of its own


@dataclass(frozen=True)
class Latch:
    enable: str
    data: str
    node: str = "x"                # stored node in the extracted netlist, at the level of D


@dataclass(frozen=True)
class CellArcs:
    inputs: tuple
    outputs: dict                  # output pin -> Liberty function
    arcs: tuple
    complements: dict = field(default_factory=dict)   # pin -> pin that moves opposite
    latch: Latch = None
    states: tuple = ()             # leakage states: dicts of input levels plus stored node
    settle_ns_per_pf: float = 40.0  # run time after the edge per pF of load


def _sel_scenarios(related, select, held_select):
    """A0 -> Y or A1 -> Y with the selector held, each other data level."""
    other = "A1" if related == "A0" else "A0"
    result = []
    for level in (0, 1):
        for start, edge in ((0, "rise"), (1, "fall")):
            held = {"S": held_select, other: level}
            result.append(Scenario(held, (), start, edge, supplied=False))
    return tuple(result)


def _select_scenarios(positive, related_start_levels):
    """S -> Y with A0 and A1 apart; positive is A1 = 1, A0 = 0."""
    result = []
    a1, a0 = (1, 0) if positive else (0, 1)
    for start in related_start_levels:
        final = 1 - start
        out_final = a1 if final else a0
        edge = "rise" if out_final else "fall"
        result.append(Scenario({"A0": a0, "A1": a1}, (), start, edge, supplied=False))
    return tuple(result)


TGSEL = CellArcs(
    inputs=("A0", "A1", "S", "SN"),
    outputs={"Y": "(S&A1)|(!S&A0)"},
    complements={"SN": "S"},
    arcs=(
        Arc("A0", "Y", "positive_unate", scenarios=_sel_scenarios("A0", "S", 0)),
        Arc("A1", "Y", "positive_unate", scenarios=_sel_scenarios("A1", "S", 1)),
        Arc("S", "Y", "positive_unate", when="!A0&A1",
            scenarios=_select_scenarios(True, (0, 1))),
        Arc("S", "Y", "negative_unate", when="A0&!A1",
            scenarios=_select_scenarios(False, (0, 1))),
        Arc("S", "Y", "non_unate", union=(2, 3)),
    ),
    states=tuple({"A0": a0, "A1": a1, "S": s} for s in (0, 1) for a1 in (0, 1) for a0 in (0, 1)),
)


def _latch_arcs(clock):
    """D -> QN while transparent, and the clock's opening edge -> QN."""
    transparent = (
        Scenario({clock: 1}, (), 0, "fall"),
        Scenario({clock: 1}, (), 1, "rise"),
    )
    # Store the opposite level first, then present D, then open the latch
    opening = (
        Scenario({}, ((clock, 1), ("D", 0), (clock, 0), ("D", 1)), 0, "fall"),
        Scenario({}, ((clock, 1), ("D", 1), (clock, 0), ("D", 0)), 0, "rise"),
    )
    return (
        Arc("D", "QN", "negative_unate", scenarios=transparent),
        Arc(clock, "QN", "non_unate", kind="rising_edge", scenarios=opening),
    )


def _latch_cell(with_clkn, settle_ns_per_pf=40.0):
    inputs = ("D", "CLK", "CLKN") if with_clkn else ("D", "CLK")
    states = tuple({"D": d, "CLK": clk, "stored": q}
                   for clk in (0, 1) for d in (0, 1) for q in (0, 1) if not clk or q == d)
    return CellArcs(
        inputs=inputs,
        outputs={"QN": "IQN"},
        complements={"CLKN": "CLK"} if with_clkn else {},
        arcs=_latch_arcs("CLK"),
        latch=Latch(enable="CLK", data="D"),
        states=states,
        settle_ns_per_pf=settle_ns_per_pf,
    )


def _clkbuf():
    return CellArcs(
        inputs=("CK",),
        outputs={"CKP": "CK", "CKN": "!CK"},
        arcs=(
            Arc("CK", "CKP", "positive_unate",
                scenarios=(Scenario({}, (), 0, "rise"), Scenario({}, (), 1, "fall"))),
            Arc("CK", "CKN", "negative_unate",
                scenarios=(Scenario({}, (), 0, "fall"), Scenario({}, (), 1, "rise"))),
        ),
        states=({"CK": 0}, {"CK": 1}),
    )


CELL_ARCS = {
    # The skewed inverter's small PMOS takes about 10 ns to lift 0.3 pF at slow
    "jl_latch4t_1": _latch_cell(False, settle_ns_per_pf=120.0),
    "jl_tgsel_1": TGSEL,
    "jl_tglatch_1": _latch_cell(True),
    "jl_tglatchr_1": _latch_cell(True),
    "jl_clkbuf_1": _clkbuf(),
    "jl_clkbuf_4": _clkbuf(),
}
