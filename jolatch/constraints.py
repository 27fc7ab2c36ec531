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

from .arcs import CELL_ARCS, CONSTRAINT_SLEWS_NS, INPUT_THRESHOLD, SLEW_HIGH, SLEW_LOW
from .characterise import CORNERS, CharacteriseError, header, parse_results, ports_of, run_deck
from .liberty import CONSTRAINT_TEMPLATE, PULSE_TEMPLATE

KINDS = ("setup", "hold", "pulse")
STEPS = 12                 # bisection steps after the two bracket checks
LEAD_NS = 0.1              # quiet time before the first edge
MARGIN_NS = 0.5            # bracket reach beyond both ramps
SETTLE_NS = 3.0            # time after the last edge before QN is judged
BAND = 0.1                 # QN must end this share of VDD from its rail
PRELUDE_EDGE_NS = 0.05     # edges that store the old level before a pulse
PULSE_START_NS = 1.0       # start of the CLK pulse's rising ramp
TRAN_STEP_NS = 0.05
EDGES = ("rise", "fall")   # D's edge, so the new level is 1 then 0


@dataclass(frozen=True)
class Trial:
    number: int
    value: float
    qn: float
    verdict: int           # 0 fails, 1 passes, 2 could not be judged


def ramp(slew_ns):
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def _drivers(cell):
    """Enable, data and any complement of the enable of a latch cell."""
    cell_arcs = CELL_ARCS[cell]
    if not cell_arcs.latch:
        raise CharacteriseError(f"{cell} is no latch")
    enable, data = cell_arcs.latch.enable, cell_arcs.latch.data
    complements = [pin for pin, partner in cell_arcs.complements.items() if partner == enable]
    return enable, data, complements


def _clock_lines(cell, vdd, points):
    """alter lines for CLK and its complements; points are (time vector, level 0 or 1) pairs."""
    enable, _data, complements = _drivers(cell)
    lines = []
    for pin in [enable] + complements:
        inverted = pin != enable
        values = " ".join(f"$&{name} {vdd * (level != inverted):.6g}" for name, level in points)
        lines.append(f"alter @V{pin}[pwl] = [ {values} ]")
    return lines


def _vectors(name, values_ns):
    # Add an unused last element, because ngspice will not index a vector of one
    return f"compose {name} values " + " ".join(f"{value * 1e-9:.6g}" for value in values_ns) + " 0"


def _trial_lines(cell, vdd, level_var, stop_var):
    """Run one transient and judge QN against the new level held in level_var."""
    # The sentinel stays when meas fails, and vectors are kept off the node names (v(qn) is the vector qn).
    return [
        f"tran {TRAN_STEP_NS}n $&{stop_var}",
        "let qnend = -1",
        f"let tjudge = {stop_var} - {TRAN_STEP_NS * 1e-9:.6g}",
        "meas tran qnend find v(QN) at=$&tjudge",
        "set verdict = 0",
        "if qnend < -0.5",
        "  set verdict = 2",
        "else",
        f"  if abs(qnend - (1 - {level_var}) * {vdd}) < {BAND * vdd:.6g}",
        "    set verdict = 1",
        "  end",
        "end",
        "echo TRIAL $&row $&col $&edge $&trial $&value $&qnend $verdict",
        "destroy all",
    ]


def _bisection_lines(body, pass_end, fail_end, steps):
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
        "  echo RESULT $&row $&col $&edge FAILED FAILED",
        "else",
        "  echo RESULT $&row $&col $&edge $&passend $&failend",
        "end",
    ]
    return lines


def _deck_start(cell, corner, netlist, title):
    cell_arcs = CELL_ARCS[cell]
    lines = header(corner, netlist, title)
    lines.append(f"Xdut {' '.join(ports_of(netlist, cell))} {cell}")
    for pin in cell_arcs.inputs:
        lines.append(f"V{pin} {pin} 0 PWL(0 0 1 0)")
    lines += [".control", "set num_threads=1"]
    return lines


def edge_deck(cell, corner, netlist, kind, data_slews=CONSTRAINT_SLEWS_NS,
              clock_slews=CONSTRAINT_SLEWS_NS, bracket=None, steps=STEPS):
    """Setup or hold of D against CLK falling over a slew grid, bisected inside ngspice.

    bracket, in ns as (passing end, failing end), replaces the bracket
    that each grid point takes from its own ramps.
    """
    if kind not in ("setup", "hold"):
        raise CharacteriseError(f"unknown edge constraint {kind}")
    _enable, data, _complements = _drivers(cell)
    vdd = corner.vdd
    lines = _deck_start(cell, corner, netlist, f"{cell} {kind} of {data} at {corner.name}")

    # Place each grid point's edges from its ramps
    lines += [
        _vectors("dslews", data_slews),
        _vectors("cslews", clock_slews),
        f"let lead = {LEAD_NS * 1e-9:.6g}",
        f"let settle = {SETTLE_NS * 1e-9:.6g}",
        "let row = 0",
        f"while row < {len(data_slews)}",
        "let col = 0",
        f"while col < {len(clock_slews)}",
        "let edge = 0",
        "while edge < 2",
        f"let rampd = dslews[row] / {SLEW_HIGH - SLEW_LOW}",
        f"let rampc = cslews[col] / {SLEW_HIGH - SLEW_LOW}",
        f"let reach = (rampd + rampc) / 2 + {MARGIN_NS * 1e-9:.6g}",
    ]
    if bracket:
        pass_end, fail_end = (f"{value * 1e-9:.6g}" for value in bracket)
        lines += [f"let reach = abs({pass_end}) + abs({fail_end})"]
    else:
        pass_end, fail_end = "reach", "-reach"
    lines += [
        "let tclk = lead + reach + (rampd + rampc) / 2",
        "let tstop = tclk + reach + (rampd + rampc) / 2 + settle",
        "let cstart = tclk - rampc / 2",
        "let cstop = tclk + rampc / 2",
        "let tlast = 1e-6",
        "let tzero = 0",
        "let newlevel = 1 - edge",
    ]
    lines += _clock_lines(cell, vdd, (("tzero", 1), ("cstart", 1), ("cstop", 0), ("tlast", 0)))

    # Move D to the new level before CLK falls, or away from it after
    if kind == "setup":
        move = ["let dmid = tclk - value", "let dfrom = (1 - newlevel) * " + f"{vdd}",
                "let dto = newlevel * " + f"{vdd}"]
    else:
        move = ["let dmid = tclk + value", "let dfrom = newlevel * " + f"{vdd}",
                "let dto = (1 - newlevel) * " + f"{vdd}"]
    body = move + [
        "let dstart = dmid - rampd / 2",
        "let dstop = dmid + rampd / 2",
        f"alter @V{data}[pwl] = [ 0 $&dfrom $&dstart $&dfrom $&dstop $&dto $&tlast $&dto ]",
    ] + _trial_lines(cell, vdd, "newlevel", "tstop")
    lines += _bisection_lines(body, pass_end, fail_end, steps)
    lines += ["let edge = edge + 1", "end", "let col = col + 1", "end", "let row = row + 1", "end"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
