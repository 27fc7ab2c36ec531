# Timing arcs of the row and block cells

from dataclasses import dataclass, field

# Library thresholds and index grids, as the kit's own Liberty states them
INPUT_THRESHOLD = 0.5
OUTPUT_THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
CONSTRAINT_SLEWS_NS = (0.0186, 0.51636, 1.263, 2.5074)

# Block cells take three points on each delay axis and the outer two on each constraint axis,
# over the slews and loads of the blocks that use them
BLOCK_SLEWS_NS = (0.0186, 0.174, 0.6408)
BLOCK_LOADS_PF = (0.001, 0.0234, 0.108)


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple
    constraint_slews: tuple

    @property
    def delay_template(self):
        return f"delay_{len(self.slews)}x{len(self.loads)}"

    @property
    def power_template(self):
        return f"energy_{len(self.slews)}x{len(self.loads)}"

    @property
    def constraint_template(self):
        return f"constraint_{len(self.constraint_slews)}x{len(self.constraint_slews)}"

    @property
    def pulse_template(self):
        return f"pulse_{len(self.constraint_slews)}"


KIT_GRID = Grid(SLEWS_NS, LOADS_PF, CONSTRAINT_SLEWS_NS)
BLOCK_GRID = Grid(BLOCK_SLEWS_NS, BLOCK_LOADS_PF, BLOCK_SLEWS_NS[::2])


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
class Write:
    """One stored bit seen from the pins, for the setup, hold and pulse-width runs."""

    enable: str                    # transparent while high, closed by its falling edge
    data: str
    output: str                    # output that shows the bit
    inverted: bool                 # the output shows the bit inverted
    held: dict = field(default_factory=dict)   # other inputs during those runs


@dataclass(frozen=True)
class Bank:
    """Liberty latch_bank of a block: one bit for each bit of the enable bus."""

    state: str
    state_n: str
    width: int
    enable: str
    data: str


@dataclass(frozen=True)
class CellArcs:
    inputs: tuple
    outputs: dict                  # output pin -> Liberty function
    arcs: tuple
    complements: dict = field(default_factory=dict)   # pin -> pin that moves opposite
    latch: Latch = None
    states: tuple = ()             # leakage states: dicts of input levels plus stored node
    settle_ns_per_pf: float = 40.0  # run time after the edge per pF of load
    grid: Grid = KIT_GRID
    writes: tuple = ()             # stored bits of a block; a row latch has one from its latch
    bank: Bank = None
    buses: dict = field(default_factory=dict)         # bus -> width, bits numbered from width - 1 down
    pin_states: tuple = ()         # input levels for pin capacitance (default: every legal state)
    prelude_step_ns: float = 2.0   # time each prelude step is given, before the last
    step_ps: float = 10.0          # longest time step at no load
    steps: int = 12                # bisection steps of each setup, hold and pulse width
    constraint_reltol: float = 1e-4   # ngspice's reltol in the setup, hold and pulse-width runs

    def stored_bits(self):
        """Write entries of every stored bit."""
        if self.writes:
            return self.writes
        if self.latch:
            return (Write(self.latch.enable, self.latch.data, next(iter(self.outputs)), True),)
        return ()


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


def _slice_arcs(words=4):
    """jl_slice: Q shows the word that RS addresses; each word is transparent while its WCK is high."""
    stages = words.bit_length() - 1
    wck = [f"WCK[{w}]" for w in range(words)]
    rs = [f"RS[{k}]" for k in range(stages)]
    inputs = ("WD", *wck, *rs, *[f"WCKN[{w}]" for w in range(words)], *[f"RSN[{k}]" for k in range(stages)])
    complements = {f"WCKN[{w}]": wck[w] for w in range(words)}
    complements.update({f"RSN[{k}]": rs[k] for k in range(stages)})

    def address(word):
        return {rs[k]: (word >> k) & 1 for k in range(stages)}

    def selected(word):
        return "&".join(f"{'' if (word >> k) & 1 else '!'}{rs[k]}" for k in reversed(range(stages)))

    def store(values):
        steps = []
        for word, level in values.items():
            steps += [("WD", level), (wck[word], 1), (wck[word], 0)]
        return tuple(steps)

    function = "|".join(f"({selected(word)}&IQ[{word}])" for word in range(words))
    arcs = []

    # Read: one address bit moves between two words that differ. The new word is open, which is
    # 1 to 2 % slower than stored, and the first stage's other selectors switch the other way,
    # since their links couple to the path (up to 14 % slower than the same way).
    for stage in range(stages):
        scenarios = []
        for rest in range(words):
            if (rest >> stage) & 1:
                continue
            for start in (0, 1):
                for edge, new in (("rise", 1), ("fall", 0)):
                    old_word, new_word = rest | (start << stage), rest | ((1 - start) << stage)
                    values = {}
                    if stage == 0:
                        for other in range(words):
                            if other >> 1 != old_word >> 1:
                                values[other] = new if (other & 1) == start else 1 - new
                    values[old_word] = 1 - new
                    held = {pin: level for pin, level in address(old_word).items() if pin != rs[stage]}
                    steps = store(values) + (("WD", new), (wck[new_word], 1))
                    scenarios.append(Scenario(held, steps, start, edge))
        arcs.append(Arc(rs[stage], "Q", "non_unate", scenarios=tuple(scenarios)))

    # Write through: WD reaches Q while the addressed word is the one open
    scenarios = []
    for word in range(words):
        held = dict(address(word), **{wck[word]: 1})
        scenarios += [Scenario(held, (), 0, "rise"), Scenario(held, (), 1, "fall")]
    through = "|".join(f"({wck[word]}&{selected(word)})" for word in range(words))
    arcs.append(Arc("WD", "Q", "positive_unate", when=through, scenarios=tuple(scenarios)))

    # Opening edge of each word's clock, with the old level stored first
    for word in range(words):
        opening = tuple(Scenario(address(word), ((wck[word], 1), ("WD", 1 - new), (wck[word], 0), ("WD", new)),
                                 0, edge) for edge, new in (("rise", 1), ("fall", 0)))
        arcs.append(Arc(wck[word], "Q", "non_unate", kind="rising_edge", when=selected(word), scenarios=opening))

    writes = tuple(Write(wck[word], "WD", "Q", False, address(word)) for word in range(words))
    base = {"WD": 0, **{pin: 0 for pin in wck}, **{pin: 0 for pin in rs}}
    patterns = ((0,) * words, (1,) * words, tuple(w % 2 for w in range(words)),
                tuple(1 - w % 2 for w in range(words)))
    states = tuple(dict(base, nodes={f"xword{w}_x": level for w, level in enumerate(pattern)})
                   for pattern in patterns)
    pin_states = (dict(base), {pin: 1 for pin in base})
    return CellArcs(
        inputs=inputs,
        outputs={"Q": function},
        arcs=tuple(arcs),
        complements=complements,
        states=states,
        grid=BLOCK_GRID,
        writes=writes,
        bank=Bank("IQ", "IQN", words, "WCK", "WD"),
        buses={"WCK": words, "WCKN": words, "RS": stages, "RSN": stages},
        pin_states=pin_states,
        prelude_step_ns=0.5,
        step_ps=100.0,
        steps=9,
        constraint_reltol=1e-3,
    )


CELL_ARCS = {
    # The skewed inverter's small PMOS takes about 10 ns to lift 0.3 pF at slow
    "jl_latch4t_1": _latch_cell(False, settle_ns_per_pf=120.0),
    "jl_tgsel_1": TGSEL,
    "jl_tglatch_1": _latch_cell(True),
    "jl_tglatchr_1": _latch_cell(True),
    "jl_clkbuf_1": _clkbuf(),
    "jl_clkbuf_4": _clkbuf(),
    "jl_slice4": _slice_arcs(4),
}
