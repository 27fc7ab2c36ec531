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

# The array's constraint tables end at 0.174 ns, the word gates' slew limit on WPH and WSEL, and WD's
# max_transition is held there too: STA interpolating between 0.0186 and 0.6408 ns passed limits that
# fail at 0.174 ns (python3 -m jolatch.array_constraints, 21 December 2026)
ARRAY_CONSTRAINT_SLEWS_NS = (0.0186, 0.174)


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple
    constraint_slews: tuple
    tag: str = ""                  # names the constraint and pulse templates of a grid that shares the others

    @property
    def delay_template(self):
        return f"delay_{len(self.slews)}x{len(self.loads)}"

    @property
    def power_template(self):
        return f"energy_{len(self.slews)}x{len(self.loads)}"

    @property
    def input_power_template(self):
        return f"energy_{len(self.slews)}"

    @property
    def constraint_template(self):
        return f"constraint_{self._tagged}{len(self.constraint_slews)}x{len(self.constraint_slews)}"

    @property
    def pulse_template(self):
        return f"pulse_{self._tagged}{len(self.constraint_slews)}"

    @property
    def _tagged(self):
        return f"{self.tag}_" if self.tag else ""


KIT_GRID = Grid(SLEWS_NS, LOADS_PF, CONSTRAINT_SLEWS_NS)
BLOCK_GRID = Grid(BLOCK_SLEWS_NS, BLOCK_LOADS_PF, BLOCK_SLEWS_NS[::2])
ARRAY_GRID = Grid(BLOCK_SLEWS_NS, BLOCK_LOADS_PF, ARRAY_CONSTRAINT_SLEWS_NS, "write")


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
    stored: dict = field(default_factory=dict)    # inner node -> level, set by .ic instead of a prelude
    energy: bool = True            # the run counts in the arc's energy


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str                     # positive_unate, negative_unate or non_unate
    kind: str = "combinational"    # or rising_edge
    when: str = ""
    scenarios: tuple = ()
    union: tuple = ()              # arcs whose runs make this one, instead of runs of its own
    runs_with: int = -1            # arc whose runs measure this one too, its related pin moving alongside


@dataclass(frozen=True)
class Latch:
    enable: str
    data: str
    node: str = "x"                # stored node in the extracted netlist, at the level of D


@dataclass(frozen=True)
class Write:
    """One stored bit, or a word written at once, seen from the pins, for the setup, hold and
    pulse-width runs. A word's data pins move together and every output must show it."""

    enable: str                    # transparent while high, closed by its falling edge
    data: object                   # a pin, or a tuple of pins that move together
    output: object                 # output that shows the bit, or a tuple of them
    inverted: object               # the output shows the bit inverted: one bool, or one for each output
    held: dict = field(default_factory=dict)   # other inputs during those runs
    bus: str = ""                  # bus whose Liberty group takes the data pins' constraints
    stored: dict = field(default_factory=dict)  # inner node -> level, set by .ic, where no edge stores it
    kinds: tuple = ("setup", "hold", "pulse")
    edges: dict = field(default_factory=dict)   # kind -> edges of the data pin to run (default both)
    # Data pins that move beside the judged ones and are not judged: they stay at the level that the
    # judged pins leave ("from") or take ("to"), or move the other way at the same instant ("against")
    others: tuple = ()
    neighbours: str = ""

    @property
    def data_pins(self):
        return (self.data,) if isinstance(self.data, str) else tuple(self.data)

    @property
    def outputs(self):
        return (self.output,) if isinstance(self.output, str) else tuple(self.output)


@dataclass(frozen=True)
class Bank:
    """Liberty latch_bank of a block: one bit for each bit of the buses that its pins name."""

    state: str
    state_n: str
    width: int
    enable: str
    data: str


@dataclass(frozen=True)
class Idle:
    """Edges of an input that switch no output, whose energy the input pin's own power gives.

    Each scenario moves the pin from related_start to the other level.
    """

    pin: str
    scenarios: tuple

    @property
    def related(self):
        return self.pin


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
    banks: tuple = ()
    buses: dict = field(default_factory=dict)         # bus -> width, bits numbered from width - 1 down
    pin_states: tuple = ()         # input levels for pin capacitance (default: every legal state)
    prelude_step_ns: float = 2.0   # time each prelude step is given, before the last
    step_ps: float = 10.0          # longest time step at no load
    steps: int = 12                # bisection steps of each setup, hold and pulse width
    library: str = "jolatch"       # Liberty files that hold the cell
    constraint_reltol: float = 1e-4   # ngspice's reltol in the setup, hold and pulse-width runs
    # Time from the last edge of a setup, hold or pulse-width run to its verdict. At slow, jl_latch4t_1's
    # keeper lifts a weak 1 slowly, so its D-rising setup drops by a few ps for every ns added here.
    constraint_settle_ns: float = 3.0
    # The Liberty's shortest enable pulse is this many times the shortest that writes, and a
    # select's hold_pulse is bisected against a pulse of that width (see constraints.pulse_hold_deck)
    pulse_ratio: float = 1.0
    idle: tuple = ()               # Idle entries: inputs with energy of their own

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


def _reads(words, stage):
    """Each read of a block whose address bit stage moves: (start, edge, new level, old word, new word,
    levels stored in the old word and, on the first stage, in the other pairs of words).

    On the first stage the other selectors switch the other way, since their links couple to the
    path (up to 14 % slower than the same way).
    """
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
                yield start, edge, new, old_word, new_word, values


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
    # 1 to 2 % slower than stored.
    for stage in range(stages):
        scenarios = []
        for start, edge, new, old_word, new_word, values in _reads(words, stage):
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
        banks=(Bank("IQ", "IQN", words, "WCK", "WD"),),
        buses={"WCK": words, "WCKN": words, "RS": stages, "RSN": stages},
        pin_states=pin_states,
        prelude_step_ns=0.5,
        step_ps=100.0,
        steps=9,
        constraint_reltol=1e-3,
    )


def _array_arcs(words=4, bits=8):
    """jl_array4x8: word w is open while WPH and WSEL[w] are high, and Q shows the word that RA addresses.

    Every arc's runs time all Q bits at once: the arc of Q[0] leads, and the other bits' arcs run
    with it. Stored words are set with .ic on each latch's inner node rather than by writes, which
    would take most of every run.
    """
    stages = words.bit_length() - 1
    full = (1 << bits) - 1
    wd = tuple(f"WD[{b}]" for b in range(bits))
    wsel = [f"WSEL[{w}]" for w in range(words)]
    ra = [f"RA[{k}]" for k in range(stages)]
    inputs = (*wd, *wsel, "WPH", *ra)

    def address(word):
        return {ra[k]: (word >> k) & 1 for k in range(stages)}

    def selected(word):
        return "&".join(f"{'' if (word >> k) & 1 else '!'}{ra[k]}" for k in reversed(range(stages)))

    def stored(values):
        """.ic levels of words, each given as the byte it holds."""
        return {f"xbit{b}_xword{w}_x": (value >> b) & 1 for w, value in values.items() for b in range(bits)}

    def whole(level):
        return full if level else 0

    arcs = []

    def every_bit(related, sense, kind, when, scenarios):
        """One arc to each Q bit; scenarios(bit) gives that bit's runs, the leader's with its own edges."""
        leader = len(arcs)
        for bit in range(bits):
            arcs.append(Arc(related(bit), f"Q[{bit}]", sense, kind, when, scenarios(bit),
                            runs_with=-1 if bit == 0 else leader))

    # Build every table from the judged changes of the array's vector sequence, which signoff
    # replays, so that each table is the slowest of exactly the states that signoff measures
    from .array_vectors import BITS, WORDS, replay, vectors
    if (words, bits) != (WORDS, BITS):
        raise ValueError(f"jl_array: the vector sequence is written for {WORDS} x {BITS}, not {words} x {bits}")
    changes = replay(vectors())

    def scenario(change, related, bit):
        held = {pin: level for pin, level in change.before.items() if pin not in related}
        contents = {word: value for word, value in enumerate(change.words)}
        edge = "rise" if (change.q_after >> bit) & 1 else "fall"
        return Scenario(held, (), change.before[related[0]], edge, stored=stored(contents))

    def tables(kind, pins):
        found = [change for change in changes if change.kind() == kind and set(pins) <= set(change.moved)]
        if not found:
            raise ValueError(f"jl_array: the vectors move {' '.join(pins)} in no {kind} change")
        return lambda bit: tuple(scenario(change, pins, bit) for change in found)

    # Read with every word closed: each address bit moving alone
    for stage in range(stages):
        every_bit(lambda bit, pin=ra[stage]: pin, "non_unate", "combinational", "", tables("read", (ra[stage],)))

    # Energy of an address edge that switches no Q, every word holding one byte
    idle = tuple(Idle(ra[stage], tuple(Scenario({pin: level for pin, level in change.before.items() if pin != ra[stage]},
                                                (), change.before[ra[stage]], "none",
                                                stored=stored(dict(enumerate(change.words))))
                                       for change in changes if change.kind() == "idle" and change.moved == (ra[stage],)))
                 for stage in range(stages))

    # Write through: WD reaches Q while the addressed word is open
    through = "|".join(f"(WPH&{wsel[word]}&{selected(word)})" for word in range(words))
    every_bit(lambda bit: wd[bit], "positive_unate", "combinational", through, tables("through", wd))

    # Opening edges: WPH with the word selected, and each word's select with WPH high
    opened = "|".join(f"({wsel[word]}&{selected(word)})" for word in range(words))
    every_bit(lambda bit: "WPH", "non_unate", "rising_edge", opened, tables("opening", ("WPH",)))
    for word in range(words):
        every_bit(lambda bit, pin=wsel[word]: pin, "non_unate", "rising_edge", f"WPH&{selected(word)}",
                  tables("opening", (wsel[word],)))

    # Judge each write on the word's stored nodes. The read load on a word that is addressed slows
    # its latch both ways: a write that must finish is run with the address on the word, and a
    # write that must not happen with the address on its neighbour. The Liberty takes the largest
    # limit of the four words.
    def nodes(word):
        return tuple(f"Xdut.{node}" for node in stored({word: 0}))

    writes = tuple(Write("WPH", wd, nodes(word), False, dict(address(word), **{wsel[word]: 1}), bus="WD",
                         kinds=("setup", "pulse"))
                   for word in range(words))
    writes += tuple(Write("WPH", wd, nodes(word), False, dict(address(word ^ 1), **{wsel[word]: 1}), bus="WD",
                          kinds=("hold",))
                    for word in range(words))

    # Select a word that holds AA while WPH is high and WD is 55, so that every bit flips and half
    # of them fall: a select that rises late writes the falling bits first. The word must be
    # written when WSEL rises before WPH falls (setup), and when it falls after the end of the
    # shortest pulse that writes (hold_pulse, so that an early fall never cuts a write short). It
    # must keep AA when WSEL rises after WPH falls (hold) or falls before WPH rises (setup_rising).
    # A bit that holds 1 shows the select's level inverted.
    new_byte = sum(1 << b for b in range(0, bits, 2))
    old_byte = full ^ new_byte
    new_data = {pin: (new_byte >> b) & 1 for b, pin in enumerate(wd)}
    shown = tuple(bool((old_byte >> b) & 1) for b in range(bits))
    finish = {"setup": (0,), "hold_pulse": (0,)}
    keep = {"hold": (1,), "setup_rising": (1,)}
    for edges, shift in ((finish, 0), (keep, 1)):
        writes += tuple(Write("WPH", wsel[word], nodes(word), shown, dict(address(word ^ shift), **new_data),
                              stored=stored({word: old_byte}), kinds=tuple(edges), edges=edges)
                        for word in range(words))

    # A bit whose neighbours stand or move the other way needs more setup than one that moves with
    # them, so bisect each half of a word's bits with the other half standing at either level and
    # moving against it
    for word in range(words):
        for parity in (0, 1):
            judged = tuple(b for b in range(bits) if b % 2 == parity)
            rest = tuple(wd[b] for b in range(bits) if b % 2 != parity)
            writes += tuple(Write("WPH", tuple(wd[b] for b in judged), tuple(nodes(word)[b] for b in judged), False,
                                  dict(address(word), **{wsel[word]: 1}), bus="WD", kinds=("setup",),
                                  others=rest, neighbours=mode)
                            for mode in ("from", "to", "against"))

    base = {pin: 0 for pin in inputs}
    patterns = ((0,) * words, (1,) * words, tuple(w % 2 for w in range(words)), tuple(1 - w % 2 for w in range(words)))
    states = tuple(dict(base, nodes=stored({word: whole(level) for word, level in enumerate(pattern)})) for pattern in patterns)
    functions = {f"Q[{b}]": "|".join(f"({selected(word)}&W{word}[{b}])" for word in range(words)) for b in range(bits)}
    return CellArcs(
        inputs=inputs,
        outputs=functions,
        arcs=tuple(arcs),
        states=states,
        grid=ARRAY_GRID,
        writes=writes,
        banks=tuple(Bank(f"W{word}", f"W{word}N", bits, f"WPH&{wsel[word]}", "WD") for word in range(words)),
        buses={"WD": bits, "WSEL": words, "RA": stages, "Q": bits},
        pin_states=(dict(base), dict({pin: 1 for pin in base}, WPH=0), dict(base, WPH=1)),
        settle_ns_per_pf=10.0,
        prelude_step_ns=0.5,
        step_ps=100.0,
        steps=9,
        # With reltol=1e-3 a select's hold_pulse at slow and 0.174 ns came out 3 ps short of what
        # the same deck gives at 1e-4 and the array_constraints bench confirms, so that the bench
        # wrote bits at the Liberty's limit; 1e-4 costs about 2.5 times the CPU time
        constraint_reltol=1e-4,
        # A stored node settles within 0.5 ns of a write at every corner
        constraint_settle_ns=1.5,
        # Against the shortest pulse that writes, a select must fall about 0.1 ns after WPH at typ,
        # since the gate closes sooner when both its inputs fall; half as long again a pulse
        # lets it fall before WPH
        pulse_ratio=1.5,
        library="jl_array4x8",
        idle=idle,
    )


CELL_ARCS = {
    # The skewed inverter's small PMOS takes about 10 ns to lift 0.3 pF at slow
    "jl_latch4t_1": _latch_cell(False, settle_ns_per_pf=120.0),
    "jl_tgsel_1": TGSEL,
    "jl_tglatch_1": _latch_cell(True),
    "jl_tglatchr_1": _latch_cell(True),
    "jl_clkbuf_1": _clkbuf(),
    "jl_clkbuf_2": _clkbuf(),
    "jl_clkbuf_4": _clkbuf(),
    "jl_slice4": _slice_arcs(4),
    "jl_array4x8": _array_arcs(4, 8),
}
