# Latch timing constraints in ngspice

import argparse
import re
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from .arcs import CELL_ARCS, CONSTRAINT_SLEWS_NS, SLEW_HIGH, SLEW_LOW
from .characterise import (CORNERS, CharacteriseError, check_output, header, parse_results, ports_of, run_deck,
                           source)

# setup_rising places D against the enable's rising edge; hold_pulse holds D after the falling edge
# of the shortest pulse that writes, as a word select must so that its write is not cut short
KINDS = ("setup", "hold", "pulse", "setup_rising", "hold_pulse")
STEPS = 12                 # bisection steps after the two bracket checks
LEAD_NS = 0.1              # quiet time before the first edge
MARGIN_NS = 0.5            # bracket reach beyond both ramps
BAND = 0.1                 # QN must end this share of VDD from its rail
STAND = 0.5                # a held QN may move this share of VDD at most
PRELUDE_EDGE_NS = 0.05     # edges that store the old level before a pulse
PULSE_START_NS = 1.0       # start of the CLK pulse's rising ramp
PULSE_REACH_NS = 1.0       # flat top of the passing end of a pulse bracket
PULSE_FLOOR = 0.9          # failing end of a pulse bracket, in ramps below zero width
TRAN_STEP_NS = 0.1         # also the longest step in runs over 5 ns
EDGES = ("rise", "fall")   # D's edge, so the new level is 1 then 0
# Liberty names a constraint by D's own edge: in a setup run edge 0 moves D up to the new level 1,
# in a hold run edge 0 moves D down from the new level 1 back to the old one
CONSTRAINT_TABLES = {"setup": ("rise_constraint", "fall_constraint"),
                     "hold": ("fall_constraint", "rise_constraint"),
                     "setup_rising": ("rise_constraint", "fall_constraint"),
                     "hold_pulse": ("fall_constraint", "rise_constraint")}
TIMING_TYPES = {"setup": "setup_falling", "hold": "hold_falling", "setup_rising": "setup_rising",
                "hold_pulse": "hold_falling"}


# Waveforms of the data pins that move beside the judged ones, in the judged pins' levels and times
NEIGHBOURS = {"from": "0 $&dfrom $&tlast $&dfrom", "to": "0 $&dto $&tlast $&dto",
              "against": "0 $&dto $&dstart $&dto $&dstop $&dfrom $&tlast $&dfrom"}


def edges_of(write, kind):
    """Edges of the data pin that a write's runs of one kind take: both unless it names them,
    and the falling edge alone for hold_pulse."""
    return tuple(write.edges.get(kind, (0,) if kind == "hold_pulse" else (0, 1)))


@dataclass(frozen=True)
class Trial:
    number: int
    value: float
    qn: float
    verdict: int           # 0 fails, 1 passes, 2 could not be judged


def _drivers(cell, bit=0):
    """The stored bit's pins, and the complements of its enable."""
    cell_arcs = CELL_ARCS[cell]
    writes = cell_arcs.stored_bits()
    if not writes:
        raise CharacteriseError(f"{cell} is no latch")
    if not 0 <= bit < len(writes):
        raise CharacteriseError(f"{cell} has no stored bit {bit}")
    write = writes[bit]
    complements = [pin for pin, partner in cell_arcs.complements.items() if partner == write.enable]
    return write, complements


def _clock_lines(cell, points, bit=0):
    """alter lines for CLK and its complements from (time, level, complement level) vectors."""
    write, complements = _drivers(cell, bit)
    lines = [f"alter @{source(write.enable)}[pwl] = [ " + " ".join(f"$&{t} $&{v}" for t, v, _n in points) + " ]"]
    for pin in complements:
        lines.append(f"alter @{source(pin)}[pwl] = [ " + " ".join(f"$&{t} $&{n}" for t, _v, n in points) + " ]")
    return lines


def _held_lines(cell, bit):
    """Fixed levels of the inputs that a bit's runs do not move: its held pins, and every other low."""
    cell_arcs = CELL_ARCS[cell]
    write, complements = _drivers(cell, bit)
    moved = {write.enable, *write.data_pins, *write.others, *complements}
    levels = {}
    for pin in cell_arcs.inputs:
        if pin not in moved and pin not in cell_arcs.complements:
            levels[pin] = write.held.get(pin, 0)
    for pin, partner in cell_arcs.complements.items():
        if partner in levels:
            levels[pin] = 1 - levels[partner]
    value = {0: "0", 1: "$&up"}
    return [f"alter @{source(pin)}[pwl] = [ 0 {value[level]} $&tlast {value[level]} ]" for pin, level in levels.items()]


def _larger(a, b):
    return f"(({a}) + ({b}) + abs(({a}) - ({b}))) / 2"


def _list(name, values):
    # Add an unused last element, because ngspice will not index a vector of one
    return f"compose {name} values " + " ".join(str(value) for value in values) + " 0"


def _vectors(name, values_ns):
    return _list(name, [f"{value * 1e-9:.6g}" for value in values_ns])


def _trial_lines(level_var, stop_var, stand_from=None, outputs=("QN",), inverted=True, tag="TRIAL"):
    """Run one transient and judge every output against the new level held in level_var.

    With stand_from, each output must also stay within half its swing of that level from
    then on, as an output that holds must not glitch. An output that cannot be measured
    makes the trial unjudged. inverted is one flag for every output or a tuple of one each.
    """
    flags = tuple(inverted) if isinstance(inverted, (tuple, list)) else (inverted,) * len(outputs)
    if len(flags) != len(outputs):
        raise CharacteriseError(f"{len(flags)} inversion flags for {len(outputs)} outputs")
    # The sentinel stays when meas fails, and vectors are kept off the node names (v(qn) is the vector qn).
    lines = [
        f"tran {TRAN_STEP_NS}n $&{stop_var}",
        f"let tjudge = {stop_var} - {TRAN_STEP_NS * 1e-9:.6g}",
        "let missed = 0",
        "let unjudged = 0",
    ]
    for output, flag in zip(outputs, flags):
        shown = f"(1 - {level_var})" if flag else level_var
        lines += [
            "let qnend = -1",
            f"meas tran qnend find v({output}) at=$&tjudge",
            "if qnend < -0.5",
            "  let unjudged = 1",
            "else",
            f"  if abs(qnend - {shown} * up) >= {BAND} * up",
            "    let missed = 1",
            "  end",
            "end",
        ]
        if stand_from:
            lines += [
                "let qnlow = -1",
                "let qnhigh = -1",
                f"meas tran qnlow min v({output}) from=$&{stand_from} to=$&tjudge",
                f"meas tran qnhigh max v({output}) from=$&{stand_from} to=$&tjudge",
                "if qnlow < -0.5",
                "  let unjudged = 1",
                "end",
                f"if {shown} = 0",
                f"  if qnhigh > {STAND} * up",
                "    let missed = 1",
                "  end",
                "else",
                f"  if qnlow < (1 - {STAND}) * up",
                "    let missed = 1",
                "  end",
                "end",
            ]
    return lines + [
        "set verdict = 1",
        "if missed = 1",
        "  set verdict = 0",
        "end",
        "if unjudged = 1",
        "  set verdict = 2",
        "end",
        f"echo {tag} $&row $&col $&edge $&trial $&value $&qnend $verdict",
        "destroy all",
    ]


def _bisection_lines(body, pass_end, fail_end, steps, tag="RESULT"):
    """Check the bracket's ends, then bisect; body runs one trial at vector value."""
    lines = [
        f"let passend = {pass_end}",
        f"let failend = {fail_end}",
        "let trial = 0",
        "set broken = 0",
        f"while trial < {steps + 2}",
        "  if trial = 0",
        "    let value = passend",
        "  else",
        "    if trial = 1",
        "      let value = failend",
        "    else",
        "      let value = (passend + failend) / 2",
        "    end",
        "  end",
    ]
    lines += ["  " + line for line in body]
    lines += [
        "  if $verdict = 2",
        "    set broken = 1",
        "  end",
        "  if trial = 0",
        "    if $verdict = 0",
        "      set broken = 1",
        "    end",
        "  end",
        "  if trial = 1",
        "    if $verdict = 1",
        "      set broken = 1",
        "    end",
        "  end",
        "  if $broken = 1",
        "    break",
        "  end",
        "  if trial > 1",
        "    if $verdict = 1",
        "      let passend = value",
        "    else",
        "      let failend = value",
        "    end",
        "  end",
        "  let trial = trial + 1",
        "end",
        "if $broken = 1",
        f"  echo {tag} $&row $&col $&edge FAILED FAILED",
        "else",
        f"  echo {tag} $&row $&col $&edge $&passend $&failend",
        "end",
    ]
    return lines


def _deck_start(cell, corner, netlist, title, bit=0):
    cell_arcs = CELL_ARCS[cell]
    write, _complements = _drivers(cell, bit)
    lines = header(corner, netlist, title, cell_arcs.constraint_reltol)
    lines.append(f"Xdut {' '.join(ports_of(netlist, cell))} {cell}")
    for pin in cell_arcs.inputs:
        lines.append(f"{source(pin)} {pin} 0 PWL(0 0 1 0)")
    lines += [f".ic v(Xdut.{node})={level * corner.vdd}" for node, level in write.stored.items()]
    lines += [
        ".control",
        "set num_threads=1",
        f"let up = {corner.vdd}",
        "let down = 0",
        "let tzero = 0",
        "let tlast = 1e-6",
        f"let lead = {LEAD_NS * 1e-9:.6g}",
        f"let settle = {cell_arcs.constraint_settle_ns * 1e-9:.6g}",
    ]
    return lines + _held_lines(cell, bit)


def edge_deck(cell, corner, netlist, kind, data_slews=None, clock_slews=None, bracket=None, steps=STEPS,
              bit=0):
    """Setup or hold of D against CLK falling over a slew grid, bisected inside ngspice.

    Each grid point's bracket reaches past both ramps; bracket, in ns
    as (passing end, failing end), replaces it.
    """
    if kind not in ("setup", "hold", "setup_rising"):
        raise CharacteriseError(f"unknown edge constraint {kind}")
    write, _complements = _drivers(cell, bit)
    if write.others and write.neighbours not in NEIGHBOURS:
        raise CharacteriseError(f"{cell} bit {bit}: unknown neighbours {write.neighbours!r}")
    data = write.bus or write.data_pins[0]
    data_slews = data_slews or CELL_ARCS[cell].grid.constraint_slews
    clock_slews = clock_slews or CELL_ARCS[cell].grid.constraint_slews
    rising = kind == "setup_rising"
    lines = _deck_start(cell, corner, netlist, f"{cell} {kind} of {data} against {write.enable} at {corner.name}",
                        bit)
    edges = edges_of(write, kind)
    lines += [_vectors("dslews", data_slews), _vectors("cslews", clock_slews), _list("edges", edges)]
    if bracket:
        pass_end, fail_end = (f"{value * 1e-9:.6g}" for value in bracket)
    else:
        pass_end, fail_end = "reach", "-reach"

    # Walk the grid and the edges of D
    lines += [
        "let row = 0",
        f"while row < {len(data_slews)}",
        "let col = 0",
        f"while col < {len(clock_slews)}",
        "let place = 0",
        f"while place < {len(edges)}",
        "let edge = edges[place]",
        f"let rampd = dslews[row] / {SLEW_HIGH - SLEW_LOW:.6g}",
        f"let rampc = cslews[col] / {SLEW_HIGH - SLEW_LOW:.6g}",
        f"let reach = (rampd + rampc) / 2 + {MARGIN_NS * 1e-9:.6g}",
        "let newlevel = 1 - edge",
    ]

    # Place D's move against the CLK edge by the ramps' middles, the library's 50 % points, and start
    # the first edge once the quiet time LEAD_NS has passed
    setup = kind in ("setup", "setup_rising")
    sign = "0 - " if setup else ""
    old, new = ("(1 - newlevel)", "newlevel") if setup else ("newlevel", "(1 - newlevel)")
    body = [
        f"let offset = {sign}value",
        f"let tclk = lead + {_larger('rampc / 2', 'rampd / 2 - offset')}",
        f"let tstop = tclk + {_larger('rampc / 2', 'offset + rampd / 2')} + settle",
        "let cstart = tclk - rampc / 2",
        "let cstop = tclk + rampc / 2",
        "let dstart = tclk + offset - rampd / 2",
        "let dstop = tclk + offset + rampd / 2",
        f"let dfrom = {old} * up",
        f"let dto = {new} * up",
    ]
    if rising:
        body += _clock_lines(cell, (("tzero", "down", "up"), ("cstart", "down", "up"),
                                    ("cstop", "up", "down"), ("tlast", "up", "down")), bit)
    else:
        body += _clock_lines(cell, (("tzero", "up", "down"), ("cstart", "up", "down"),
                                    ("cstop", "down", "up"), ("tlast", "down", "up")), bit)
    body += [f"alter @{source(pin)}[pwl] = [ 0 $&dfrom $&dstart $&dfrom $&dstop $&dto $&tlast $&dto ]"
             for pin in write.data_pins]
    body += [f"alter @{source(pin)}[pwl] = [ {NEIGHBOURS[write.neighbours]} ]" for pin in write.others]
    # A word that a rising-edge setup keeps closed must not glitch either
    stand = "dstart" if kind in ("hold", "setup_rising") else None
    body += _trial_lines("newlevel", "tstop", stand, write.outputs, write.inverted)
    lines += _bisection_lines(body, pass_end, fail_end, steps)
    lines += ["let place = place + 1", "end", "let col = col + 1", "end", "let row = row + 1", "end"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _pulse_lines(cell, bit, width):
    """Shape a CLK pulse from pstart by its 50 % width (a vector's name) and its ramps; sets tstop."""
    full = _clock_lines(cell, (("tzero", "up", "down"), ("lead", "up", "down"), ("sfall", "down", "up"),
                               ("pstart", "down", "up"), ("ptop", "up", "down"),
                               ("pdrop", "up", "down"), ("pend", "down", "up"), ("tlast", "down", "up")), bit)
    peaked = _clock_lines(cell, (("tzero", "up", "down"), ("lead", "up", "down"), ("sfall", "down", "up"),
                                 ("pstart", "down", "up"), ("ptop", "vpeak", "vpeakn"),
                                 ("pend", "down", "up"), ("tlast", "down", "up")), bit)
    body = [
        "let ptop = pstart + rampc",
        f"let pdrop = pstart + {width}",
        f"let pend = pstart + {width} + rampc",
        "let tstop = pend + settle",
        f"if {width} > rampc",
    ]
    body += ["  " + line for line in full]
    body += [
        "else",
        f"  let ptop = pstart + ({width} + rampc) / 2",
        f"  let vpeak = up * ({width} + rampc) / (2 * rampc)",
        "  let vpeakn = up - vpeak",
    ]
    body += ["  " + line for line in peaked]
    return body + ["end"]


def pulse_deck(cell, corner, netlist, clock_slews=None, bracket=None, steps=STEPS, bit=0):
    """Shortest CLK high pulse that writes the new level over a D stored the other way.

    A pulse narrower than its ramp is a triangle that peaks below VDD.
    A slow CLK can write with a peak under half VDD, so the default
    bracket fails with a bump of 5 % of VDD and a width can come
    out negative. bracket, in ns as (passing end, failing end),
    replaces the default.
    """
    write, _complements = _drivers(cell, bit)
    enable = write.enable
    clock_slews = clock_slews or CELL_ARCS[cell].grid.constraint_slews
    lines = _deck_start(cell, corner, netlist, f"{cell} {enable} pulse width at {corner.name}", bit)
    lines += [
        _vectors("cslews", clock_slews),
        f"let pstart = {PULSE_START_NS * 1e-9:.6g}",
        f"let sfall = lead + {PRELUDE_EDGE_NS * 1e-9:.6g}",
        f"let dstart = {3 * LEAD_NS * 1e-9:.6g}",
        f"let dstop = dstart + {PRELUDE_EDGE_NS * 1e-9:.6g}",
    ]
    if bracket:
        pass_end, fail_end = (f"{value * 1e-9:.6g}" for value in bracket)
    else:
        pass_end = f"rampc + {PULSE_REACH_NS * 1e-9:.6g}"
        fail_end = f"{-PULSE_FLOOR} * rampc"

    # Store the old level, then set D to the new one well before the pulse
    lines += [
        "let row = 0",
        "let col = 0",
        f"while col < {len(clock_slews)}",
        "let edge = 0",
        "while edge < 2",
        f"let rampc = cslews[col] / {SLEW_HIGH - SLEW_LOW:.6g}",
        "let newlevel = 1 - edge",
        "let dfrom = (1 - newlevel) * up",
        "let dto = newlevel * up",
    ]
    lines += [f"alter @{source(pin)}[pwl] = [ 0 $&dfrom $&dstart $&dfrom $&dstop $&dto $&tlast $&dto ]"
              for pin in write.data_pins]

    body = _pulse_lines(cell, bit, "value")
    body += _trial_lines("newlevel", "tstop", outputs=write.outputs, inverted=write.inverted)
    lines += _bisection_lines(body, pass_end, fail_end, steps)
    lines += ["let edge = edge + 1", "end", "let col = col + 1", "end"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_hold_deck(cell, corner, netlist, data_slews=None, clock_slews=None, steps=STEPS, bit=0):
    """Hold of D falling against CLK falling, where CLK's pulse is the Liberty's shortest.

    D is a word's own enable (its select): it rises well before the pulse and falls the hold
    after the pulse's 50 % fall. At each grid point a first bisection finds the shortest pulse
    that writes with D high throughout (tagged PTRIAL and PRESULT); the second bisects D's fall
    against that pulse times the cell's pulse_ratio, the width that the Liberty states, so that
    a select that falls early never cuts a write that STA passes on the pulse width alone.
    """
    write, _complements = _drivers(cell, bit)
    if edges_of(write, "hold_pulse") != (0,):
        raise CharacteriseError("hold_pulse runs the data pin's falling edge alone")
    data = write.bus or write.data_pins[0]
    data_slews = data_slews or CELL_ARCS[cell].grid.constraint_slews
    clock_slews = clock_slews or CELL_ARCS[cell].grid.constraint_slews
    lines = _deck_start(cell, corner, netlist, f"{cell} hold_pulse of {data} against {write.enable} at {corner.name}",
                        bit)
    lines += [
        _vectors("dslews", data_slews),
        _vectors("cslews", clock_slews),
        f"let sfall = lead + {PRELUDE_EDGE_NS * 1e-9:.6g}",
        f"let dstart = {3 * LEAD_NS * 1e-9:.6g}",
        "let edge = 0",
        "let newlevel = 1",
        "let row = 0",
        f"while row < {len(data_slews)}",
        "let col = 0",
        f"while col < {len(clock_slews)}",
        f"let rampd = dslews[row] / {SLEW_HIGH - SLEW_LOW:.6g}",
        f"let rampc = cslews[col] / {SLEW_HIGH - SLEW_LOW:.6g}",
        # Start the pulse late enough that D's earliest fall comes after its rise
        f"let pstart = {PULSE_START_NS * 1e-9:.6g} + 2 * rampd",
        "let dstop = dstart + rampd",
    ]

    # Fit the shortest pulse that writes with D high from dstart on
    fit = [f"alter @{source(pin)}[pwl] = [ 0 0 $&dstart 0 $&dstop $&up $&tlast $&up ]" for pin in write.data_pins]
    fit += _pulse_lines(cell, bit, "value")
    fit += _trial_lines("newlevel", "tstop", outputs=write.outputs, inverted=write.inverted, tag="PTRIAL")
    lines += _bisection_lines(fit, f"rampc + {PULSE_REACH_NS * 1e-9:.6g}", f"{-PULSE_FLOOR} * rampc", steps,
                              tag="PRESULT")
    lines += [f"let width = passend * {CELL_ARCS[cell].pulse_ratio:g}"]

    # Bisect D's fall against that pulse's 50 % fall
    hold = _pulse_lines(cell, bit, "width")
    hold += [
        "let tfall = pstart + width + rampc / 2",
        "let ddrop = tfall + value - rampd / 2",
        "let dend = tfall + value + rampd / 2",
        f"let tstop = {_larger('tstop', 'dend + settle')}",
    ]
    hold += [f"alter @{source(pin)}[pwl] = [ 0 0 $&dstart 0 $&dstop $&up $&ddrop $&up $&dend 0 $&tlast 0 ]"
             for pin in write.data_pins]
    hold += _trial_lines("newlevel", "tstop", outputs=write.outputs, inverted=write.inverted)
    lines += _bisection_lines(hold, f"(rampd + rampc) / 2 + {MARGIN_NS * 1e-9:.6g}",
                              "0 - width - rampc / 2 - rampd / 2", steps)
    lines += ["let col = col + 1", "end", "let row = row + 1", "end"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


TRIAL = re.compile(r"^TRIAL\s+(.*)$")


def parse_trials(text):
    """Trials of every bisection in the order run, keyed like the RESULT lines."""
    trials = {}
    for line in text.splitlines():
        match = TRIAL.match(line.strip())
        if not match:
            continue
        parts = match.group(1).split()
        if len(parts) != 7:
            raise CharacteriseError(f"incomplete trial (a measurement failed): {line.strip()}")
        try:
            key = tuple(int(part) for part in parts[:3])
            trial = Trial(int(parts[3]), float(parts[4]), float(parts[5]), int(parts[6]))
        except ValueError:
            raise CharacteriseError(f"garbled trial: {line.strip()}") from None
        trials.setdefault(key, []).append(trial)
    return trials


def bisect(passes, pass_end, fail_end, steps=STEPS):
    """Check both ends, then halve the bracket; returns (passing end, failing end, values tried)."""
    tried = [pass_end, fail_end]
    if not passes(pass_end):
        raise CharacteriseError(f"the bracket's passing end {pass_end:.6g} fails")
    if passes(fail_end):
        raise CharacteriseError(f"the bracket's failing end {fail_end:.6g} passes")
    for _step in range(steps):
        middle = (pass_end + fail_end) / 2
        tried.append(middle)
        if passes(middle):
            pass_end = middle
        else:
            fail_end = middle
    return pass_end, fail_end, tried


def replay(trials, steps=STEPS):
    """Bisect again in Python on the verdicts ngspice gave; returns the passing end."""
    if [trial.number for trial in trials] != list(range(len(trials))):
        raise CharacteriseError("trials are missing or out of order")
    if len(trials) != steps + 2:
        raise CharacteriseError(f"{len(trials)} trials, expected {steps + 2}")
    if any(trial.verdict not in (0, 1) for trial in trials):
        raise CharacteriseError("a trial could not be judged")
    verdicts = iter(trials)

    def passes(value):
        trial = next(verdicts)
        if abs(trial.value - value) > 1e-5 * abs(trials[0].value - trials[1].value):
            raise CharacteriseError(f"trial {trial.number} ran at {trial.value:.6g}, expected {value:.6g}")
        return trial.verdict == 1

    pass_end, _fail_end, _tried = bisect(passes, trials[0].value, trials[1].value, steps)
    return pass_end


def expected_keys(kind, rows=len(CONSTRAINT_SLEWS_NS), cols=len(CONSTRAINT_SLEWS_NS), edges=(0, 1)):
    rows = 1 if kind == "pulse" else rows
    return [(row, col, edge) for row in range(rows) for col in range(cols) for edge in edges]


def _retagged(text, tag):
    """The lines of a deck's first bisections (PRESULT, PTRIAL) under the names that the readers take."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        for prefix, name in ((f"{tag}RESULT", "RESULT"), (f"{tag}TRIAL", "TRIAL")):
            if stripped.startswith(prefix + " "):
                lines.append(name + stripped[len(prefix):])
    return "\n".join(lines)


def read_constraints(text, kind, expected=None, steps=STEPS):
    """Passing ends in seconds by (row, column, edge), each bisection replayed.

    A hold_pulse deck's pulse fits must be whole and replay as well, though only the holds are kept.
    """
    expected = expected or expected_keys(kind)
    check_output(text)
    if kind == "hold_pulse":
        read_constraints(_retagged(text, "P"), "pulse_fit", expected, steps)
    rows = parse_results(text, 2, expected)
    trials = parse_trials(text)
    values = {}
    for key in expected:
        run = trials.get(key, [])
        pass_end = replay(run, steps)
        if abs(pass_end - rows[key][0]) > 1e-5 * abs(run[0].value - run[1].value):
            raise CharacteriseError(f"{kind} {key}: ngspice gave {rows[key][0]:.6g}, its trials {pass_end:.6g}")
        values[key] = rows[key][0]
    return values


@dataclass(frozen=True)
class ConstraintJob:
    kind: str                      # setup, hold or pulse
    cell: str
    corner: str
    netlist: str
    folder: str
    bit: int = 0                   # stored bit of a block


def constraint_jobs(cells, corners, netlists, root):
    jobs = []
    for corner in corners:
        for cell in cells:
            writes = CELL_ARCS[cell].stored_bits()
            for bit in range(len(writes)):
                for kind in writes[bit].kinds:
                    folder = Path(root) / corner / cell / (kind if len(writes) == 1 else f"{kind}{bit}")
                    jobs.append(ConstraintJob(kind, cell, corner, str(netlists[cell]), str(folder), bit))
    return jobs


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def constraint_deck(job):
    corner = CORNERS[job.corner]
    steps = CELL_ARCS[job.cell].steps
    if job.kind == "pulse":
        return pulse_deck(job.cell, corner, job.netlist, steps=steps, bit=job.bit)
    if job.kind == "hold_pulse":
        return pulse_hold_deck(job.cell, corner, job.netlist, steps=steps, bit=job.bit)
    return edge_deck(job.cell, corner, job.netlist, job.kind, steps=steps, bit=job.bit)


def job_keys(job):
    points = len(CELL_ARCS[job.cell].grid.constraint_slews)
    write, _complements = _drivers(job.cell, job.bit)
    return expected_keys(job.kind, points, points, edges_of(write, job.kind))


def run_constraint_job(job):
    """Run one deck and read it; returns the job with its passing ends in seconds."""
    started = time.monotonic()
    used = child_cpu()
    output = run_deck(constraint_deck(job), job.folder)
    steps = CELL_ARCS[job.cell].steps
    values = read_constraints(output, job.kind, job_keys(job), steps)
    # A hold_pulse bisection runs a pulse fit before it
    runs = len(values) * (steps + 2) * (2 if job.kind == "hold_pulse" else 1)
    cpu = child_cpu() - used
    what = job.kind if len(CELL_ARCS[job.cell].stored_bits()) == 1 else f"{job.kind} of bit {job.bit}"
    print(f"char: {job.cell} {job.corner} {what}: {len(values)} bisections, {runs} runs in "
          f"{time.monotonic() - started:.1f} s ({cpu:.1f} s CPU)", flush=True)
    return job, values


def constraint_grid(values, edge, rows=len(CONSTRAINT_SLEWS_NS), cols=len(CONSTRAINT_SLEWS_NS)):
    """One edge's passing ends in ns, D's slew down and CLK's across."""
    grid = np.zeros((rows, cols))
    for row in range(rows):
        for col in range(cols):
            if (row, col, edge) not in values:
                raise CharacteriseError(f"constraint ({row}, {col}, {edge}) is missing")
            grid[row, col] = values[(row, col, edge)] * 1e9
    return grid


def _constraint_table(name, template, grid):
    # Round up, so the printed value still passes
    table = Group(name, [template])
    table.set_array("values", np.ceil(np.asarray(grid) * 1e6 - 1e-6) / 1e6)
    return table


def build_constraint_groups(cell, corner_name, results):
    """Setup and hold timing groups for each data pin and a pulse width group for each enable, by pin name.

    Words that share their data pins and enable share one group, which takes the largest limit of them.
    """
    grid = CELL_ARCS[cell].grid
    points = len(grid.constraint_slews)
    tables = {}
    for bit, write in enumerate(CELL_ARCS[cell].stored_bits()):
        runs = {job.kind: values for job, values in results
                if isinstance(job, ConstraintJob) and job.cell == cell and job.corner == corner_name
                and job.bit == bit}
        missing = [kind for kind in write.kinds if kind not in runs]
        if missing:
            raise CharacteriseError(f"{cell} at {corner_name} has no {', '.join(missing)} results"
                                    + f" for bit {bit}" * (bit > 0))
        for kind in ("setup", "hold", "setup_rising", "hold_pulse"):
            for edge in edges_of(write, kind) if kind in write.kinds else ():
                key = (write.bus or write.data, write.enable, kind, edge)
                table = constraint_grid(runs[kind], edge, points, points)
                tables[key] = np.maximum(tables[key], table) if key in tables else table
        if "pulse" in write.kinds:
            pulses = constraint_grid(runs["pulse"], 0, rows=1, cols=points)[0]
            pulses = np.maximum(pulses, constraint_grid(runs["pulse"], 1, rows=1, cols=points)[0])
            pulses = pulses * CELL_ARCS[cell].pulse_ratio
            key = (write.enable, write.enable, "pulse", 0)
            tables[key] = np.maximum(tables[key], pulses) if key in tables else pulses

    # Write each data pin's timing groups, with the edges it was run for, and each enable's pulse width once
    groups, timings = {}, {}
    for (pin, enable, kind, edge), table in tables.items():
        # Give the high pulse as the kit's Liberty does: OpenSTA ignores a min_pulse_width group
        if kind == "pulse":
            width = Group("timing")
            width.attributes += [Attribute("related_pin", EscapedString(pin)), Attribute("timing_type", "min_pulse_width")]
            width.groups.append(_constraint_table("rise_constraint", grid.pulse_template, table))
            groups.setdefault(pin, []).append(width)
            continue
        # A hold_pulse table joins the hold tables of its pin in one hold_falling group
        timing_type = TIMING_TYPES[kind]
        if (pin, enable, timing_type) not in timings:
            timing = timings[(pin, enable, timing_type)] = Group("timing")
            timing.attributes += [Attribute("related_pin", EscapedString(enable)),
                                  Attribute("timing_type", timing_type)]
            groups.setdefault(pin, []).append(timing)
        name = CONSTRAINT_TABLES[kind][edge]
        if any(group.group_name == name for group in timings[(pin, enable, timing_type)].groups):
            raise CharacteriseError(f"{pin}: two {name} tables of {timing_type}")
        timings[(pin, enable, timing_type)].groups.append(
            _constraint_table(name, grid.constraint_template, table))
    return groups


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure latch setup, hold and pulse width in ngspice")
    parser.add_argument("cells", nargs="*", help="cells (default: every latch)")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    cells = args.cells or [cell for cell, cell_arcs in CELL_ARCS.items() if cell_arcs.stored_bits()]
    corners = args.corner or list(CORNERS)
    netlists = {cell: Path(args.netlists) / f"{cell}.spice" for cell in cells}
    for path in netlists.values():
        if not path.exists():
            print(f"char: no extracted netlist {path}; run signoff extract first", file=sys.stderr)
            return 2
    started = time.monotonic()
    jobs = constraint_jobs(cells, corners, netlists, args.runs)
    try:
        with ProcessPoolExecutor(max_workers=args.workers) as pool:
            results = list(pool.map(run_constraint_job, jobs))
        for corner in corners:
            for cell in cells:
                groups = build_constraint_groups(cell, corner, results)
                print(f"char: {cell} {corner}")
                for pin, pin_groups in groups.items():
                    for group in pin_groups:
                        print(str(group))
    except CharacteriseError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    cpu = child_cpu()
    print(f"char: {len(jobs)} constraint decks in {time.monotonic() - started:.1f} s, {cpu:.1f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
