# Cell characterisation in ngspice

import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from statistics import mean

from .arcs import CELL_ARCS, INPUT_THRESHOLD, OUTPUT_THRESHOLD, SLEW_HIGH, SLEW_LOW


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "typ": Corner("typ", "tt", 1.20, 25),
    "slow": Corner("slow", "ss", 1.08, 125),
    "fast": Corner("fast", "ff", 1.32, -40),
}

HOLD_NS = 1000.0           # last PWL point, past every run
PRELUDE_STEP_NS = 2.0      # time each prelude step is given to settle
PRELUDE_EDGE_NS = 0.05     # edge of prelude steps
SETTLE_NS = 2.0            # time after the measured edge at no load
STORED_LEAD_NS = 0.2       # time before the edge where .ic has set the stored nodes and nothing moves
LEAKAGE_SETTLE_NS = 10.0   # a leakage state settles this long from its stored levels before it is judged
LEAKAGE_STEP_NS = 0.1
LEVEL_BAND = 0.1           # a stored node must end within this share of VDD from its level
TRAN_OPTIONS = ".option noinit klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16"


class CharacteriseError(RuntimeError):
    """A run that cannot be used: ngspice failed, or a figure is missing or garbled."""


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise CharacteriseError("PDK_ROOT must point at a folder that holds ihp-sg13g2")
    return Path(root) / "ihp-sg13g2"


def header(corner, netlist, title, reltol=1e-4):
    models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return [
        f"* {title}",
        f".lib {models} mos_{corner.process}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp}",
        TRAN_OPTIONS.replace("reltol=1e-4", f"reltol={reltol:g}"),
        f"VVDD VDD 0 {corner.vdd}",
        "VVSS VSS 0 0",
    ]


def bench_header(corner, netlist, title, header_path=None):
    """A command bench's first lines: signoff's header of the corner where it gives one, else the
    characteriser's, then the supplies."""
    if not header_path:
        return header(corner, netlist, title)
    return [f"* {title}", f".include {Path(header_path).resolve()}", f".include {Path(netlist).resolve()}",
            TRAN_OPTIONS, f"VVDD VDD 0 {corner.vdd}", "VVSS VSS 0 0"]


def bench_context(signoff, corners, netlist, runs):
    """Corners, netlist, header and run folder of a command bench: with signoff, the one corner that
    signoff's environment names with its netlist, header and folder; else those given."""
    if not signoff:
        return corners or list(CORNERS), netlist, None, Path(runs)
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner not in CORNERS:
        raise CharacteriseError(f"SIGNOFF_CORNER is {corner!r}, not one of {', '.join(CORNERS)}")
    return ([corner], os.environ.get("SIGNOFF_NETLIST") or netlist, os.environ.get("SIGNOFF_HEADER"),
            Path(os.environ.get("SIGNOFF_DIR", runs)))


def ports_of(netlist, cell):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharacteriseError(f"{netlist} has no subcircuit {cell}")
    return match.group(1).split()


def source(pin):
    """Name of the voltage source that drives a pin; bus brackets are not allowed in it."""
    return "V" + re.sub(r"\W", "_", pin)


def waveform(scenario, arc_related, cell_arcs, vdd, ramp_ns, step_ns=PRELUDE_STEP_NS, last_ns=None):
    """PWL points of every input for one scenario; returns (points by pin, t0 in ns).

    Each prelude step is given step_ns, and the last one last_ns where it is set.
    """
    related = () if arc_related is None else (arc_related,) if isinstance(arc_related, str) else tuple(arc_related)
    levels = {pin: 0 for pin in cell_arcs.inputs}
    levels.update({pin: level for pin, level in scenario.held.items()})
    for pin in related:
        levels[pin] = scenario.related_start
    points = {pin: [] for pin in cell_arcs.inputs}
    time_ns = 0.0

    def settle(pin, level, start, edge):
        value = level * vdd
        previous = points[pin][-1][1] if points[pin] else None
        if previous is None:
            points[pin].append((0.0, value))
        elif abs(previous - value) > 1e-12:
            points[pin].append((start, previous))
            points[pin].append((start + edge, value))

    for pin in cell_arcs.inputs:
        settle(pin, levels[pin], 0.0, 0.0)
    # A step moves one pin or a tuple of pins together
    for step_pins, level in scenario.prelude:
        step_pins = (step_pins,) if isinstance(step_pins, str) else step_pins
        if all(levels[pin] == level for pin in step_pins):
            continue
        time_ns += step_ns
        for pin in step_pins:
            settle(pin, level, time_ns, PRELUDE_EDGE_NS)
            levels[pin] = level
    t0 = time_ns + (step_ns if last_ns is None else last_ns)
    for pin in related:
        if levels[pin] != scenario.related_start:
            raise CharacteriseError(f"{pin} ends its prelude away from its start level")
        settle(pin, 1 - scenario.related_start, t0, ramp_ns)

    # Hold every level to the end and move complements against their partners
    for pin in cell_arcs.inputs:
        points[pin].append((HOLD_NS, points[pin][-1][1]))
    for pin, partner in cell_arcs.complements.items():
        points[pin] = [(t, vdd - v) for t, v in points[partner]]
    return points, t0


def pwl(points):
    return " ".join(f"{t:.6g}e-9 {v:.6g}" for t, v in points)


def related_edge(start):
    return "rise" if start == 0 else "fall"


def max_step(load, base_ps=10.0):
    """Largest time step in ps: base_ps at light loads, longer where the output edge is slow."""
    return base_ps * (1 + load / 0.05)


def prelude_step(load, per_pf):
    """Time each prelude step is given, so that the loaded output settles before the edge."""
    return PRELUDE_STEP_NS + per_pf * load


def scenario_waveform(scenario, arc_related, cell_arcs, vdd, ramp_ns, load):
    """waveform() with the step times of the cell: a block spends the long settle on the last step only."""
    settle = prelude_step(load, cell_arcs.settle_ns_per_pf)
    if scenario.stored and not scenario.prelude:
        return waveform(scenario, arc_related, cell_arcs, vdd, ramp_ns, STORED_LEAD_NS)
    if cell_arcs.prelude_step_ns == PRELUDE_STEP_NS:
        return waveform(scenario, arc_related, cell_arcs, vdd, ramp_ns, settle)
    return waveform(scenario, arc_related, cell_arcs, vdd, ramp_ns, cell_arcs.prelude_step_ns, settle)


def window(t0, ramp, load, per_pf):
    """Start and stop of a measured edge's run, in ns."""
    return t0 - 0.01, t0 + ramp + SETTLE_NS + per_pf * load


def members(cell_arcs, arc_index):
    """Indexes of the arcs that the runs of one arc measure: itself and those that run with it."""
    return [arc_index] + [index for index, arc in enumerate(cell_arcs.arcs) if arc.runs_with == arc_index]


def deck_head(cell, corner, netlist, title, outputs, load, stored):
    """Lines of a deck up to its control block: the cell, a source on every input, a load on each
    output and the stored nodes set by .ic."""
    lines = header(corner, netlist, title)
    lines.append(f"Xdut {' '.join(ports_of(netlist, cell))} {cell}")
    lines += [f"{source(pin)} {pin} 0 PWL(0 0 1 0)" for pin in CELL_ARCS[cell].inputs]
    lines += [f"CL{number} {output} 0 {load}" for number, output in enumerate(outputs)]
    lines += [f".ic v(Xdut.{node})={level * corner.vdd}" for node, level in stored.items()]
    return lines + [".control", "set num_threads=1"]


def table_deck(cell, corner, netlist, arc_index, slews=None, loads=None, scenario=None):
    """One deck that measures scenarios of one arc, and of the arcs that run with it, over the whole grid.

    With scenario, the deck runs that one alone and sets its stored nodes with .ic. A result's number
    is the scenario's, plus the count of scenarios times the arc's place among those measured.
    """
    cell_arcs = CELL_ARCS[cell]
    slews = slews or cell_arcs.grid.slews
    loads = loads or cell_arcs.grid.loads
    arc = cell_arcs.arcs[arc_index]
    measured = [cell_arcs.arcs[index] for index in members(cell_arcs, arc_index)]
    related = tuple(dict.fromkeys(other.related for other in measured))
    outputs = list(dict.fromkeys(other.output for other in measured))
    chosen = range(len(arc.scenarios)) if scenario is None else [scenario]
    stored = [number for number in chosen if arc.scenarios[number].stored]
    if stored and scenario is None:
        raise CharacteriseError(f"{cell} {arc.related}: a scenario with stored nodes needs a deck of its own")
    vdd = corner.vdd
    lines = deck_head(cell, corner, netlist, f"{cell} {arc.related} to {arc.output} at {corner.name}", outputs, "1f",
                      arc.scenarios[scenario].stored if scenario is not None else {})
    middle = INPUT_THRESHOLD * vdd
    out_middle = OUTPUT_THRESHOLD * vdd
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    count = len(arc.scenarios)
    for number in chosen:
        case = arc.scenarios[number]
        for slew_index, slew in enumerate(slews):
            ramp = slew / (SLEW_HIGH - SLEW_LOW)
            edge = related_edge(case.related_start)
            for load_index, load in enumerate(loads):
                points, t0 = scenario_waveform(case, related, cell_arcs, vdd, ramp, load)
                for pin in cell_arcs.inputs:
                    lines.append(f"alter @{source(pin)}[pwl] = [ {pwl(points[pin])} ]")
                start, stop = window(t0, ramp, load, cell_arcs.settle_ns_per_pf)
                lines += [f"alter CL{index} = {load}e-12" for index in range(len(outputs))]
                # Keep the figures' names off the node names: v(q) would read a vector q, not the output Q
                lines += [
                    f"tran {max_step(load, cell_arcs.step_ps):.6g}p {stop:.6g}n",
                    f"meas tran m_charge integ i(VVDD) from={start:.6g}n to={stop:.6g}n",
                    f"meas tran m_leak find i(VVDD) at={stop - 0.01:.6g}n",
                    f"let m_charge = m_charge / {len(measured)}",
                    f"let m_leak = m_leak / {len(measured)}",
                ]
                # Name each arc's figures apart, so that a failed measure cannot print another's
                for place, other in enumerate(measured):
                    # Each output moves its own way: the arcs that run together share the inputs only
                    out = other.scenarios[number].output_edge
                    slew_trig, slew_targ = (low, high) if out == "rise" else (high, low)
                    lines += [
                        f"meas tran m_delay{place} trig v({other.related}) val={middle} {edge}=1 td={start:.6g}n "
                        f"targ v({other.output}) val={out_middle} {out}=1 td={start:.6g}n",
                        f"meas tran m_slew{place} trig v({other.output}) val={slew_trig} {out}=1 td={start:.6g}n "
                        f"targ v({other.output}) val={slew_targ} {out}=1 td={start:.6g}n",
                        f"echo RESULT {number + place * count} {slew_index} {load_index} "
                        f"$&m_delay{place} $&m_slew{place} $&m_charge $&m_leak",
                    ]
                lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def idle_deck(cell, corner, netlist, idle_index, scenario):
    """One idle scenario at every grid slew with the lightest load: the supply charge, and how far
    each output moves, which must stay near zero."""
    cell_arcs = CELL_ARCS[cell]
    idle = cell_arcs.idle[idle_index]
    case = idle.scenarios[scenario]
    load = cell_arcs.grid.loads[0]
    vdd = corner.vdd
    outputs = list(cell_arcs.outputs)
    lines = deck_head(cell, corner, netlist, f"{cell} {idle.pin} switching no output at {corner.name}", outputs,
                      f"{load}p", case.stored)
    for slew_index, slew in enumerate(cell_arcs.grid.slews):
        ramp = slew / (SLEW_HIGH - SLEW_LOW)
        points, t0 = scenario_waveform(case, idle.pin, cell_arcs, vdd, ramp, load)
        for pin in cell_arcs.inputs:
            lines.append(f"alter @{source(pin)}[pwl] = [ {pwl(points[pin])} ]")
        start, stop = window(t0, ramp, load, cell_arcs.settle_ns_per_pf)
        lines += [
            f"tran {max_step(load, cell_arcs.step_ps):.6g}p {stop:.6g}n",
            f"meas tran m_charge integ i(VVDD) from={start:.6g}n to={stop:.6g}n",
            f"meas tran m_leak find i(VVDD) at={stop - 0.01:.6g}n",
        ]
        lines += [f"meas tran m_swing{number} pp v({output}) from={start:.6g}n to={stop:.6g}n"
                  for number, output in enumerate(outputs)]
        swings = " ".join(f"$&m_swing{number}" for number in range(len(outputs)))
        lines += [f"echo RESULT {scenario} {slew_index} 0 $&m_charge $&m_leak {swings}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def idle_energy(cell, corner, idle, rows):
    """Mean supply energy in pJ of the pin's rising (start 0) and falling (start 1) edges at each slew,
    less leakage. An output that moves over a tenth of the supply voids the run."""
    # The idle runs are those of the grid's lightest load
    windows = table_windows(cell, corner, idle)
    energy = {}
    for (number, i, j), values in rows.items():
        charge, leak, *swings = values
        if max(swings) > 0.1 * corner.vdd:
            raise CharacteriseError(f"{cell} {idle.pin}: an output moves {max(swings):.3g} V in idle run "
                                    f"{number} at slew {i}")
        start, stop = windows[(number, i, j)]
        edge = idle.scenarios[number].related_start
        energy.setdefault((edge, i), []).append(-(charge - leak * (stop - start) * 1e-9) * corner.vdd * 1e12)
    return {key: mean(values) for key, values in energy.items()}


PIN_SLEW_NS = 0.0966      # input edge for pin capacitance, the grid's second point
PIN_START_NS = 1.99        # window of the charge integral around that edge
PIN_STOP_NS = 5.15


def legal_states(cell_arcs):
    """Input levels the cell may see, complements following their partners.

    A block names a few states of its own, since it has too many to take each.
    """
    free = [pin for pin in cell_arcs.inputs if pin not in cell_arcs.complements]
    if cell_arcs.pin_states:
        chosen = [dict(state) for state in cell_arcs.pin_states]
    else:
        chosen = [{pin: (number >> index) & 1 for index, pin in enumerate(free)}
                  for number in range(2 ** len(free))]
    states = []
    for state in chosen:
        if sorted(state) != sorted(free):
            raise CharacteriseError(f"a pin state names {sorted(state)}, not the free inputs {sorted(free)}")
        for pin, partner in cell_arcs.complements.items():
            state[pin] = 1 - state[partner]
        states.append(state)
    return states


def pin_deck(cell, corner, netlist):
    """Charge into each input over one edge from every legal state; partners move too."""
    cell_arcs = CELL_ARCS[cell]
    ports = ports_of(netlist, cell)
    vdd = corner.vdd
    lines = header(corner, netlist, f"{cell} pin capacitance at {corner.name}")
    lines.append(f"Xdut {' '.join(ports)} {cell}")
    for pin in cell_arcs.inputs:
        lines.append(f"{source(pin)} {pin} 0 PWL(0 0 1 0)")
    lines += [".control", "set num_threads=1"]
    ramp = PIN_SLEW_NS / (SLEW_HIGH - SLEW_LOW)
    pairs = dict(cell_arcs.complements)
    pairs.update({partner: pin for pin, partner in cell_arcs.complements.items()})
    t0 = PIN_START_NS + 0.01
    stop = PIN_STOP_NS + 0.01
    for pin_index, pin in enumerate(cell_arcs.inputs):
        for state_index, state in enumerate(legal_states(cell_arcs)):
            for other in cell_arcs.inputs:
                level = state[other]
                if other in (pin, pairs.get(pin)):
                    points = [(0, level * vdd), (t0, level * vdd), (t0 + ramp, (1 - level) * vdd),
                              (HOLD_NS, (1 - level) * vdd)]
                else:
                    points = [(0, level * vdd), (HOLD_NS, level * vdd)]
                lines.append(f"alter @{source(other)}[pwl] = [ {pwl(points)} ]")
            lines += [
                f"tran {cell_arcs.step_ps:.6g}p {stop:.6g}n",
                f"meas tran q integ i({source(pin)}) from={t0 - 0.01:.6g}n to={stop - 0.01:.6g}n",
                f"meas tran il find i({source(pin)}) at={stop - 0.01:.6g}n",
                f"echo RESULT {pin_index} {state_index} {state[pin]} $&q $&il",
                "destroy all",
            ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", (t0 - 0.01, stop - 0.01)


def leakage_states(cell_arcs, vdd):
    """Each state's input levels in volts, complements following their partners, and its stored
    nodes (inner node of the subcircuit, level)."""
    found = []
    for state in cell_arcs.states:
        levels = {pin: state.get(pin, 0) for pin in cell_arcs.inputs}
        for pin, partner in cell_arcs.complements.items():
            levels[pin] = 1 - levels[partner]
        nodes = dict(state.get("nodes", {}))
        if "stored" in state:
            nodes[cell_arcs.latch.node] = state["stored"]
        found.append(({pin: level * vdd for pin, level in levels.items()}, nodes))
    return found


def leakage_deck(cell, corner, netlist):
    """Power from all sources at the DC operating point of each state, started at its stored levels by
    .nodeset, and the level of every stored node there."""
    cell_arcs = CELL_ARCS[cell]
    ports = ports_of(netlist, cell)
    vdd = corner.vdd
    states = leakage_states(cell_arcs, vdd)
    # Solve with loose tolerances and many iterations: tight ones can settle a latch half-way
    lines = header(corner, netlist, f"{cell} leakage at {corner.name}")[:4]
    lines.append(".option klu abstol=1e-9 vntol=1e-5 itl1=1000")
    for number, ((inputs, _nodes), state) in enumerate(zip(states, cell_arcs.states)):
        lines += [f".subckt state{number}", f"Xdut {' '.join(ports)} {cell}",
                  f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
        lines += [f"{source(pin)} {pin} 0 {volts}" for pin, volts in inputs.items()]
        lines += [".ends", f"X{number} state{number}"]
        if "stored" in state:
            stored = state["stored"] * vdd
            lines.append(f".nodeset v(X{number}.Xdut.{cell_arcs.latch.node})={stored}")
            lines.append(f".nodeset v(X{number}.QN)={vdd - stored}")
        for node, level in state.get("nodes", {}).items():
            lines.append(f".nodeset v(X{number}.Xdut.{node})={level * vdd}")
    lines += [".control", "set num_threads=1", "op"]
    for number, (inputs, _nodes) in enumerate(states):
        terms = [f"- {vdd} * i(v.x{number}.vvdd)"]
        terms += [f"- {volts} * i(v.x{number}.{source(pin).lower()})" for pin, volts in inputs.items()]
        lines += [f"let power{number} = {' '.join(terms)}",
                  f"echo RESULT {number} 0 0 $&power{number}"]
    for number, (_inputs, nodes) in enumerate(states):
        lines += [f"echo STORED {number} {node} $&v(x{number}.xdut.{node})" for node in nodes]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_deck(cell, corner, netlist):
    """Power from all sources LEAKAGE_SETTLE_NS after each state's stored nodes start at their levels
    by .ic, and the level of every stored node then."""
    cell_arcs = CELL_ARCS[cell]
    ports = ports_of(netlist, cell)
    vdd = corner.vdd
    states = leakage_states(cell_arcs, vdd)
    lines = header(corner, netlist, f"{cell} leakage at {corner.name}")[:5]
    for number, (inputs, nodes) in enumerate(states):
        lines += [f".subckt state{number}", f"Xdut {' '.join(ports)} {cell}",
                  f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
        lines += [f"{source(pin)} {pin} 0 {volts}" for pin, volts in inputs.items()]
        lines += [".ends", f"X{number} state{number}"]
        lines += [f".ic v(X{number}.Xdut.{node})={level * vdd}" for node, level in nodes.items()]
    judged = LEAKAGE_SETTLE_NS - 0.01
    lines += [".control", "set num_threads=1", f"tran {LEAKAGE_STEP_NS}n {LEAKAGE_SETTLE_NS}n"]
    for number, (inputs, nodes) in enumerate(states):
        terms = [f"- {vdd} * i(v.x{number}.vvdd)"]
        terms += [f"- {volts} * i(v.x{number}.{source(pin).lower()})" for pin, volts in inputs.items()]
        lines += [f"let draw{number} = {' '.join(terms)}", f"meas tran power{number} find draw{number} at={judged:.6g}n",
                  f"echo RESULT {number} 0 0 $&power{number}"]
        # Read each stored node back; the sentinel stays where meas fails
        for node in nodes:
            lines += ["let level = -1", f"meas tran level find v(x{number}.xdut.{node}) at={judged:.6g}n",
                      f"echo STORED {number} {node} $&level"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lost_nodes(text, cell_arcs, vdd):
    """Stored nodes of each leakage state that a deck read back more than LEVEL_BAND of VDD from their
    levels, by state; a missing, repeated, garbled or unmeasured node fails."""
    expected = {(number, node): level for number, (_inputs, nodes) in enumerate(leakage_states(cell_arcs, vdd))
                for node, level in nodes.items()}
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != "STORED":
            continue
        try:
            key, volts = (int(parts[1]), parts[2]), float(parts[3])
        except (IndexError, ValueError):
            raise CharacteriseError(f"garbled stored level: {line.strip()}") from None
        if len(parts) != 4 or key not in expected:
            raise CharacteriseError(f"garbled stored level: {line.strip()}")
        if key in found:
            raise CharacteriseError(f"stored level of state {key[0]} node {key[1]} printed twice")
        if volts < -0.5:
            raise CharacteriseError(f"the level of state {key[0]} node {key[1]} was not measured")
        found[key] = volts
    missing = [key for key in expected if key not in found]
    if missing:
        raise CharacteriseError(f"{len(missing)} of {len(expected)} stored levels missing, first state "
                                f"{missing[0][0]} node {missing[0][1]}")
    lost = {}
    for (number, node), volts in found.items():
        if abs(volts - expected[(number, node)] * vdd) >= LEVEL_BAND * vdd:
            lost.setdefault(number, []).append((node, volts))
    return lost


def leakage_rows(standing, held, cell_arcs, vdd):
    """Each state's power: at the operating point where that keeps every stored node, else from the
    held deck, whose transient must keep them; returns the rows and the deck that gave each."""
    expected = [(number, 0, 0) for number in range(len(cell_arcs.states))]
    rows = {"standing": parse_results(standing, 1, expected), "held": parse_results(held, 1, expected)}
    lost = {"standing": lost_nodes(standing, cell_arcs, vdd), "held": lost_nodes(held, cell_arcs, vdd)}
    chosen, source = {}, {}
    for key in expected:
        number = key[0]
        deck = next((name for name in ("standing", "held") if number not in lost[name]), None)
        if deck is None:
            node, volts = lost["held"][number][0]
            raise CharacteriseError(f"leakage state {number} loses {len(lost['held'][number])} stored nodes "
                                    f"{LEAKAGE_SETTLE_NS:g} ns after they are set as well: {node} is at {volts:.3g} V")
        chosen[key], source[number] = rows[deck][key], deck
    return chosen, source


RESULT = re.compile(r"^RESULT\s+(.*)$")
# ngspice output that voids a deck even where every RESULT line came out whole
TROUBLE = re.compile(r"^\s*Error\b|failed!|Warning from checkvalid|non-increasing|timestep too small"
                     r"|simulation interrupted", re.IGNORECASE | re.MULTILINE)


def check_output(text):
    match = TROUBLE.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.start())]
        raise CharacteriseError(f"ngspice reported trouble: {line.strip()}")


def parse_results(text, fields, expected):
    """Rows of RESULT lines as tuples of ints then floats; every row must be whole."""
    rows = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        parts = match.group(1).split()
        if len(parts) != 3 + fields:
            raise CharacteriseError(f"incomplete result (a measurement failed): {line.strip()}")
        try:
            key = tuple(int(part) for part in parts[:3])
            values = tuple(float(part) for part in parts[3:])
        except ValueError:
            raise CharacteriseError(f"garbled result: {line.strip()}") from None
        if key in rows:
            raise CharacteriseError(f"result {key} printed twice")
        rows[key] = values
    missing = [key for key in expected if key not in rows]
    if missing:
        raise CharacteriseError(f"{len(missing)} of {len(expected)} results missing, first {missing[0]}")
    return rows


def deck_stamp(deck_text):
    """Hash of a deck and of every file that it includes."""
    digest = hashlib.sha256(deck_text.encode())
    for match in re.finditer(r"^\.include\s+\"?([^\"\s]+)", deck_text, re.MULTILINE):
        path = Path(match.group(1))
        digest.update(path.read_bytes() if path.is_file() else b"missing")
    return digest.hexdigest()


def run_deck(deck_text, folder):
    """Run one ngspice deck in its own folder with one thread; return its output.

    With JOLATCH_REUSE=1 in the environment, a folder whose last run had the same deck and the
    same included netlists gives that run's output again, so that only the Liberty is written anew.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stamp = deck_stamp(deck_text)
    if os.environ.get("JOLATCH_REUSE") == "1" and (folder / "stamp").is_file() \
            and (folder / "stamp").read_text() == stamp and (folder / "ngspice.out").is_file():
        return (folder / "ngspice.out").read_text()
    (folder / "stamp").unlink(missing_ok=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=3600)
    output = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(output)
    if done.returncode != 0:
        raise CharacteriseError(f"ngspice exited with {done.returncode} in {folder}")
    (folder / "stamp").write_text(stamp)
    return output


@dataclass
class Job:
    kind: str                      # table, idle, pins or leakage
    cell: str
    corner: str
    netlist: str
    folder: str
    arc_index: int = -1
    scenario: int = -1             # a table job of one scenario, whose stored nodes need a deck of their own


def expected_table(arc, grid, measured=1, scenario=-1):
    """Result keys of a table job: every scenario, or the one, for each arc measured."""
    count = len(arc.scenarios)
    chosen = range(count) if scenario < 0 else [scenario]
    return [(number + place * count, i, j) for place in range(measured) for number in chosen
            for i in range(len(grid.slews)) for j in range(len(grid.loads))]


def run_job(job):
    """Run one deck and parse it; returns the job with its rows."""
    corner = CORNERS[job.corner]
    cell_arcs = CELL_ARCS[job.cell]
    started = time.monotonic()
    output = ""
    if job.kind == "table":
        arc = cell_arcs.arcs[job.arc_index]
        scenario = None if job.scenario < 0 else job.scenario
        output = run_deck(table_deck(job.cell, corner, job.netlist, job.arc_index, scenario=scenario), job.folder)
        measured = len(members(cell_arcs, job.arc_index))
        expected = expected_table(arc, cell_arcs.grid, measured, job.scenario)
        rows = parse_results(output, 4, expected)
        what = f"{arc.related}->{arc.output} {arc.when or arc.kind}"
        what += f", {measured} outputs" * (measured > 1) + f", scenario {job.scenario}" * (job.scenario >= 0)
    elif job.kind == "pins":
        deck, _window = pin_deck(job.cell, corner, job.netlist)
        output = run_deck(deck, job.folder)
        states = legal_states(cell_arcs)
        expected = [(p, s, states[s][pin]) for p, pin in enumerate(cell_arcs.inputs)
                    for s in range(len(states))]
        rows = parse_results(output, 2, expected)
        what = "pin capacitance"
    elif job.kind == "idle":
        idle = cell_arcs.idle[job.arc_index]
        output = run_deck(idle_deck(job.cell, corner, job.netlist, job.arc_index, job.scenario), job.folder)
        expected = [(job.scenario, i, 0) for i in range(len(cell_arcs.grid.slews))]
        rows = parse_results(output, 2 + len(cell_arcs.outputs), expected)
        what = f"{idle.pin} switching no output, scenario {job.scenario}"
    elif job.kind == "leakage":
        output = run_deck(leakage_deck(job.cell, corner, job.netlist), job.folder)
        held = run_deck(held_deck(job.cell, corner, job.netlist), Path(job.folder) / "held")
        check_output(held)
        rows, source = leakage_rows(output, held, cell_arcs, corner.vdd)
        expected = list(rows)
        moved = [number for number, deck in source.items() if deck == "held"]
        what = "leakage" + f", states {' '.join(map(str, moved))} held by a transient" * bool(moved)
    else:
        raise CharacteriseError(f"unknown job kind {job.kind}")
    check_output(output)
    print(f"char: {job.cell} {job.corner} {what}: {len(expected)} runs in "
          f"{time.monotonic() - started:.1f} s", flush=True)
    return job, rows


def make_jobs(cells, corners, netlists, root):
    jobs = []
    for corner in corners:
        for cell in cells:
            base = Path(root) / corner / cell
            netlist = str(netlists[cell])
            for index, arc in enumerate(CELL_ARCS[cell].arcs):
                if arc.union or arc.runs_with >= 0:
                    continue
                if any(scenario.stored for scenario in arc.scenarios):
                    jobs += [Job("table", cell, corner, netlist, str(base / f"arc{index}s{number}"), index, number)
                             for number in range(len(arc.scenarios))]
                else:
                    jobs.append(Job("table", cell, corner, netlist, str(base / f"arc{index}"), index))
            for index, idle in enumerate(CELL_ARCS[cell].idle):
                jobs += [Job("idle", cell, corner, netlist, str(base / f"idle{index}s{number}"), index, number)
                         for number in range(len(idle.scenarios))]
            jobs.append(Job("pins", cell, corner, netlist, str(base / "pins")))
            jobs.append(Job("leakage", cell, corner, netlist, str(base / "leakage")))
    return jobs


def run_any(job):
    """Run a table, pin or leakage job here, and a constraint job in jolatch.constraints."""
    if isinstance(job, Job):
        return run_job(job)
    from .constraints import run_constraint_job
    return run_constraint_job(job)


def run_all(jobs, workers=None):
    workers = workers or len(os.sched_getaffinity(0)) or 1
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run_any, jobs))


def table_windows(cell, corner, arc):
    """Start and stop of every run of one arc, as the deck placed them."""
    cell_arcs = CELL_ARCS[cell]
    windows = {}
    for number, scenario in enumerate(arc.scenarios):
        for i, slew in enumerate(cell_arcs.grid.slews):
            ramp = slew / (SLEW_HIGH - SLEW_LOW)
            for j, load in enumerate(cell_arcs.grid.loads):
                _points, t0 = scenario_waveform(scenario, arc.related, cell_arcs, corner.vdd, ramp, load)
                windows[(number, i, j)] = window(t0, ramp, load, cell_arcs.settle_ns_per_pf)
    return windows


def assemble(cell, corner_name, results):
    """Tables, pin capacitances and leakage of one cell at one corner from its jobs' rows."""
    from .liberty import energy_grid, worst_grid
    corner = CORNERS[corner_name]
    cell_arcs = CELL_ARCS[cell]
    tables, pins, leakage = {}, {}, {}
    measured = {}
    for job, rows in results:
        if job.kind == "table":
            measured.setdefault(job.arc_index, {}).update(rows)
    runs = {}
    for leader, rows in measured.items():
        count = len(cell_arcs.arcs[leader].scenarios)
        for place, index in enumerate(members(cell_arcs, leader)):
            runs[index] = {(number - place * count, i, j): values for (number, i, j), values in rows.items()
                           if place * count <= number < (place + 1) * count}
    pin_rows = next(rows for job, rows in results if job.kind == "pins")
    leak_rows = next(rows for job, rows in results if job.kind == "leakage")

    # Energy of each idle input's edges, which its own pin power gives and its arcs leave out
    idle_rows = {}
    for job, rows in results:
        if job.kind == "idle":
            idle_rows.setdefault(job.arc_index, {}).update(rows)
    idle, pin_power = {}, {}
    for index, entry in enumerate(cell_arcs.idle):
        if index not in idle_rows:
            raise CharacteriseError(f"{cell} has no idle runs of {entry.pin}")
        idle[entry.pin] = idle_energy(cell, corner, entry, idle_rows[index])
        slews = range(len(cell_arcs.grid.slews))
        pin_power[entry.pin] = tuple([idle[entry.pin][(start, i)] for i in slews] for start in (0, 1))

    # Build every arc's tables, joining runs where an arc is the union of others
    for index, arc in enumerate(cell_arcs.arcs):
        parts = arc.union or (index,)
        rows, scenarios, windows = {}, [], {}
        for part in parts:
            part_arc = cell_arcs.arcs[part]
            offset = len(scenarios)
            part_windows = table_windows(cell, corner, part_arc)
            for (number, i, j), values in runs[part].items():
                rows[(number + offset, i, j)] = values
                windows[(number + offset, i, j)] = part_windows[(number, i, j)]
            scenarios += list(part_arc.scenarios)
        grid = (cell_arcs.grid.slews, cell_arcs.grid.loads)
        # Each run's charge is shared by the outputs measured with it, and so is the idle part taken out
        share = len(members(cell_arcs, arc.runs_with if arc.runs_with >= 0 else index))
        less = {key: energy / share for key, energy in idle.get(arc.related, {}).items()}
        tables[index] = {
            "cell_rise": worst_grid(rows, scenarios, "rise", 0, *grid) * 1e9,
            "rise_transition": worst_grid(rows, scenarios, "rise", 1, *grid) * 1e9,
            "cell_fall": worst_grid(rows, scenarios, "fall", 0, *grid) * 1e9,
            "fall_transition": worst_grid(rows, scenarios, "fall", 1, *grid) * 1e9,
            "rise_power": energy_grid(rows, scenarios, "rise", windows, corner.vdd, *grid, idle=less),
            "fall_power": energy_grid(rows, scenarios, "fall", windows, corner.vdd, *grid, idle=less),
        }

    # Average charge over swing for each input and edge, less the source's leakage
    states = legal_states(cell_arcs)
    for p, pin in enumerate(cell_arcs.inputs):
        caps = {0: [], 1: []}
        for s, state in enumerate(states):
            charge, leak = pin_rows[(p, s, state[pin])]
            span = (PIN_STOP_NS - PIN_START_NS) * 1e-9
            caps[state[pin]].append(abs(charge - leak * span) / corner.vdd * 1e12)
        pins[pin] = (mean(caps[0]), mean(caps[1]))
    for (s, _i, _j), (power,) in leak_rows.items():
        leakage[s] = power * 1e12
    return {"tables": tables, "pins": pins, "leakage": leakage, "pin_power": pin_power}


def cell_area(cell, gds_folder="build/gds"):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(Path(gds_folder) / f"{cell}.gds"))
    box = db.Region(layout.cell(cell).shapes(layout.layer(189, 4))).bbox()
    if box.empty():
        raise CharacteriseError(f"{cell} has no boundary in {gds_folder}")
    return box.width() * box.height() * 1e-6


def write_libraries(cells, corners, results, out_folder, gds_folder="build/gds"):
    from .constraints import build_constraint_groups
    from .liberty import cell_group, header, library_name
    written = []
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    for library_cells in libraries_of(cells).values():
        for corner_name in corners:
            name = library_name(CELL_ARCS[library_cells[0]].library, corner_name)
            library = header(CORNERS[corner_name], name, tuple(CELL_ARCS[cell].grid for cell in library_cells))
            for cell in library_cells:
                mine = [(job, rows) for job, rows in results if job.cell == cell and job.corner == corner_name]
                data = assemble(cell, corner_name, [(job, rows) for job, rows in mine if isinstance(job, Job)])
                constraints = build_constraint_groups(cell, corner_name, mine) if CELL_ARCS[cell].stored_bits() else None
                library.groups.append(cell_group(cell, cell_area(cell, gds_folder), data, constraints, corner=corner_name))
            path = out / f"{name}.lib"
            path.write_text(f"/* {name}: generated by jolatch.characterise; do not edit */\n" + str(library) + "\n")
            written.append(path)
    return written


def libraries_of(cells):
    """Cells grouped by the Liberty files that hold them, in the order given."""
    found = {}
    for cell in cells:
        found.setdefault(CELL_ARCS[cell].library, []).append(cell)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise jolatch row and block cells in ngspice")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell of the jolatch files)")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--reuse", action="store_true",
                        help="take a run's output from its folder where the deck and netlists are unchanged")
    args = parser.parse_args(argv)
    if args.reuse:
        os.environ["JOLATCH_REUSE"] = "1"
    cells = args.cells or [cell for cell, cell_arcs in CELL_ARCS.items() if cell_arcs.library == "jolatch"]
    unknown = [cell for cell in cells if cell not in CELL_ARCS]
    if unknown:
        print(f"char: no arcs are described for {', '.join(unknown)}", file=sys.stderr)
        return 2
    corners = args.corner or list(CORNERS)
    netlists = {cell: Path(args.netlists) / f"{cell}.spice" for cell in cells}
    for cell, path in netlists.items():
        if not path.exists():
            print(f"char: no extracted netlist {path}; run signoff extract first", file=sys.stderr)
            return 2
    started = time.monotonic()
    from .constraints import constraint_jobs
    from .liberty import LibertyError
    jobs = make_jobs(cells, corners, netlists, args.runs)
    jobs += constraint_jobs(cells, corners, netlists, args.runs)
    try:
        results = run_all(jobs, args.workers)
        written = write_libraries(cells, corners, results, args.lib)
    except (CharacteriseError, LibertyError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    runs = sum(len(rows) for job, rows in results if isinstance(job, Job))
    bisections = sum(len(rows) for job, rows in results if not isinstance(job, Job))
    trials = sum(len(rows) * (CELL_ARCS[job.cell].steps + 2) for job, rows in results if not isinstance(job, Job))
    for path in written:
        print(f"char: wrote {path}")
    print(f"char: {len(jobs)} decks, {runs} table runs and {bisections} bisections "
          f"({trials} runs) in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
