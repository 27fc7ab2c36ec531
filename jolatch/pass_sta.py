# OpenSTA against ngspice at the pass inputs

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from .arcs import INPUT_THRESHOLD, OUTPUT_THRESHOLD, SLEW_HIGH, SLEW_LOW
from .characterise import (CORNERS, TRAN_OPTIONS, CharacteriseError, check_output, kit_root, ports_of, pwl,
                           run_deck)
from .liberty import LIBRARY_NAMES
from . import usage

ROOT = Path(__file__).resolve().parent.parent
CONSTRAINTS = usage.PATH
KIT_LIBERTY = {
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
EDGES = ("rise", "fall")                  # edge at the path's end
INPUT_SLEW_NS = 0.0966                    # the kit grid's second slew, at the path's start
GRID_LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
FIXED_LOAD_PF = 0.001                     # a latch's QN and a chain's end: the grid's lightest load
WIRE_PF = 0.001                           # each net inside a chain
TOLERANCE = 0.10                          # OpenSTA may be this much faster than ngspice
T0_NS = 2.0
SETTLE_NS = 3.0
SETTLE_NS_PER_PF = 40.0
PROBE_DERATE = 2.0                        # second derate at which --size times the paths


class PassStaError(RuntimeError):
    """A comparison that cannot be made: a run failed, or a report is missing or garbled."""


# Describe the paths

@dataclass(frozen=True)
class Stage:
    cell: str
    data_in: str                          # the pin that the path enters
    data_out: str
    inverts: bool
    controls: tuple = ()                  # (pin, level) that hold the stage open
    side: str = ""                        # the other data input, held at both levels


DRIVERS = {
    "inv_1": Stage("sg13g2_inv_1", "A", "Y", True),
    "latch4t": Stage("jl_latch4t_1", "D", "QN", True, (("CLK", 1),)),
    "tglatch": Stage("jl_tglatch_1", "D", "QN", True, (("CLK", 1), ("CLKN", 0))),
    "tglatchr": Stage("jl_tglatchr_1", "D", "QN", True, (("CLK", 1), ("CLKN", 0))),
}
SINKS = {
    "tgsel.A0": Stage("jl_tgsel_1", "A0", "Y", False, (("S", 0), ("SN", 1)), side="A1"),
    "tgsel.A1": Stage("jl_tgsel_1", "A1", "Y", False, (("S", 1), ("SN", 0)), side="A0"),
    "latch4t.D": Stage("jl_latch4t_1", "D", "QN", True, (("CLK", 1),)),
    "tglatch.D": Stage("jl_tglatch_1", "D", "QN", True, (("CLK", 1), ("CLKN", 0))),
    "tglatchr.D": Stage("jl_tglatchr_1", "D", "QN", True, (("CLK", 1), ("CLKN", 0))),
}
END_BUFFER = Stage("sg13g2_buf_4", "A", "X", False)
# Launching latches of the mux41 chains: a CLK rising edge, with CLKN its complement
LAUNCH = {
    "latch4t": ("jl_latch4t_1", "QN", ("CLK",)),
    "tglatch": ("jl_tglatch_1", "QN", ("CLK", "CLKN")),
}


@dataclass(frozen=True)
class Case:
    """One path: kind 'input' (driver, pass input), 'driver' (driver into the pass input's
    Liberty capacitance) or 'chain' (a mux41 chain launched by a latch's CLK)."""
    name: str
    kind: str
    stages: tuple                         # Stage after Stage; a chain's first is its launching latch
    swept: bool                           # the end's load follows the sweep; otherwise FIXED_LOAD_PF
    launch: str = ""                      # chains: key of LAUNCH
    capacitance_of: tuple = ()            # driver cases: (cell, pin) whose Liberty capacitance loads it

    @property
    def inversions(self):
        return sum(stage.inverts for stage in self.stages)


def input_cases():
    cases = []
    for driver_name, driver in DRIVERS.items():
        for sink_name, sink in SINKS.items():
            cases.append(Case(f"{driver_name}>{sink_name}", "input", (driver, sink), sink.cell == "jl_tgsel_1"))
    return cases


def driver_cases():
    """Each driver into a plain capacitor of each pass input's Liberty capacitance."""
    cases = []
    for driver_name, driver in DRIVERS.items():
        for sink_name, sink in SINKS.items():
            cases.append(Case(f"{driver_name}>C({sink_name})", "driver", (driver,), False,
                              capacitance_of=(sink.cell, sink.data_in)))
    return cases


def chain_cases():
    """The chains of blocks/mux41: a low-speed unit's jl_latch4t_1 through its selector into the
    high-speed unit's jl_tglatch_1, and the high-speed unit's jl_tglatch_1 through its selector into
    the output buffer, each through both selector inputs."""
    cases = []
    for pin in ("A0", "A1"):
        sel = SINKS[f"tgsel.{pin}"]
        cases.append(Case(f"chain:latch4t>tgsel.{pin}>tglatch.D", "chain", (sel, SINKS["tglatch.D"]), False,
                          launch="latch4t"))
        cases.append(Case(f"chain:tglatch>tgsel.{pin}>buf_4", "chain", (sel, END_BUFFER), False,
                          launch="tglatch"))
    return cases


def all_cases():
    return input_cases() + driver_cases() + chain_cases()


@dataclass
class Part:
    """The instances, sources and loads of one case."""
    instances: list = field(default_factory=list)     # (cell, name, {pin: net})
    constants: dict = field(default_factory=dict)     # port: level
    sides: list = field(default_factory=list)         # ports held at both levels
    start: str = ""                                   # ramp port, or a chain's clock port
    clock_n: str = ""                                 # a chain's complementary clock port
    data: str = ""                                    # a chain's first D port
    end: str = ""                                     # end port
    wires: list = field(default_factory=list)         # nets with WIRE_PF
    launch_pin: str = ""                              # a chain's instance/CLK

    @property
    def inputs(self):
        return [port for port in (self.start, self.clock_n, self.data) if port] + list(self.constants) + self.sides


def build_part(k, case):
    part = Part(start=f"IN_{k}")
    net = part.start
    if case.kind == "chain":
        cell, out, clock_pins = LAUNCH[case.launch]
        part.data = f"D_{k}"
        pins = {"D": part.data, out: f"N{k}_0", clock_pins[0]: part.start}
        if len(clock_pins) > 1:
            part.clock_n = f"INN_{k}"
            pins[clock_pins[1]] = part.clock_n
        part.instances.append((cell, f"c{k}_launch", pins))
        part.launch_pin = f"c{k}_launch/{clock_pins[0]}"
        net = f"N{k}_0"
        part.wires.append(net)
    for index, stage in enumerate(case.stages):
        last = index == len(case.stages) - 1
        out = f"OUT_{k}" if last else f"N{k}_{index + 1}"
        pins = {stage.data_in: net, stage.data_out: out}
        for pin, level in stage.controls:
            port = f"K{k}_{index}_{pin}"
            pins[pin] = port
            part.constants[port] = level
        if stage.side:
            port = f"SIDE{k}_{index}"
            pins[stage.side] = port
            part.sides.append(port)
        part.instances.append((stage.cell, f"c{k}_s{index}", pins))
        if not last and case.kind == "chain":
            part.wires.append(out)
        net = out
    part.end = net
    return part


def build_circuit(cases):
    return [build_part(k, case) for k, case in enumerate(cases)]


def verilog(parts, module="pass_sta"):
    inputs = [port for part in parts for port in part.inputs]
    outputs = [part.end for part in parts]
    nets = sorted({net for part in parts for _c, _n, pins in part.instances for net in pins.values()}
                  - set(inputs) - set(outputs))
    lines = [f"// {module}: written by jolatch.pass_sta for one run",
             f"module {module} ({', '.join(inputs + outputs)});",
             f"  input {', '.join(inputs)};", f"  output {', '.join(outputs)};"]
    if nets:
        lines.append(f"  wire {', '.join(nets)};")
    for part in parts:
        for cell, name, pins in part.instances:
            lines.append(f"  {cell} {name} ({', '.join(f'.{p}({n})' for p, n in pins.items())});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# Read the Liberty

def liberty_groups(path):
    path = Path(path)
    if not path.is_file():
        raise PassStaError(f"{path} is missing")
    return {str(group.args[0]).strip('"'): group for group in parse_liberty(path.read_text()).get_groups("cell")}


def pin_group(cells, cell, pin):
    if cell not in cells:
        raise PassStaError(f"{cell} is not in the Liberty")
    for group in cells[cell].get_groups("pin"):
        if str(group.args[0]).strip('"') == pin:
            return group
    raise PassStaError(f"{cell} has no pin {pin} in the Liberty")


def pin_capacitance(cells, cell, pin):
    value = pin_group(cells, cell, pin)["capacitance"]
    if value is None:
        raise PassStaError(f"{cell} {pin} has no capacitance in the Liberty")
    return float(value)


def max_capacitance(cells, cell, pin):
    value = pin_group(cells, cell, pin)["max_capacitance"]
    if value is None:
        raise PassStaError(f"{cell} {pin} has no max_capacitance in the Liberty")
    return float(value)


def swept_loads(limit, grid=GRID_LOADS_PF):
    """The grid's loads up to the output's limit, and the limit itself."""
    if limit <= 0:
        raise PassStaError(f"max_capacitance {limit} pF is not positive")
    return tuple(sorted({load for load in grid if load <= limit} | {limit}))


# Time the paths in ngspice

def header_lines(corner, header=None):
    if header:
        return [f".include {Path(header).resolve()}"]
    models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return [f".lib {models} mos_{corner.process}", f".temp {corner.temp}"]


def levels_of(part):
    return (0, 1) if part.sides else (0,)


def loads_of(case, loads):
    return range(len(loads)) if case.swept else range(1)


def start_edge(case, edge):
    """The edge at the path's start that makes the given edge at its end."""
    if case.kind == "chain":
        return "rise"
    return "rise" if (edge == "rise") == (case.inversions % 2 == 0) else "fall"


def spice_deck(corner, cases, parts, members, netlists, loads, capacitances, header=None, slew=INPUT_SLEW_NS):
    """One deck that times the member cases over their side levels, both edges and their loads.
    A case that is not swept is read at the first load only."""
    vdd = corner.vdd
    chosen = [(k, cases[k], parts[k]) for k in members]
    cells = sorted({cell for _k, _c, part in chosen for cell, _n, _p in part.instances})
    missing = [cell for cell in cells if cell not in netlists]
    if missing:
        raise PassStaError(f"no netlist for {', '.join(missing)}")
    lines = [f"* pass_sta at {corner.name}", *header_lines(corner, header)]
    lines += [f".include {Path(netlists[cell]).resolve()}" for cell in cells]
    lines += [TRAN_OPTIONS, f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    for k, case, part in chosen:
        for cell, name, pins in part.instances:
            order = ports_of(netlists[cell], cell)
            nets = {**pins, "VDD": "VDD", "VSS": "VSS"}
            unknown = [port for port in order if port not in nets]
            if unknown:
                raise PassStaError(f"{cell} port {unknown[0]} is not wired in {name}")
            lines.append(f"X{name} {' '.join(nets[port] for port in order)} {cell}")
        for port, level in part.constants.items():
            lines.append(f"V{port} {port} 0 {level * vdd}")
        for port in part.inputs:
            if port not in part.constants:
                lines.append(f"V{port} {port} 0 0")
        for net in part.wires:
            lines.append(f"CW{net} {net} 0 {WIRE_PF}p")
        lines.append(f"CL{k} {part.end} 0 {capacitances.get(k, FIXED_LOAD_PF)}p")
    lines += [".control", "set num_threads=1"]

    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    expected = []
    levels = sorted({level for _k, _c, part in chosen for level in levels_of(part)})
    count = max(len(loads_of(case, loads)) for _k, case, _p in chosen)
    for level in levels:
        for edge_index, edge in enumerate(EDGES):
            for load_index in range(count):
                load = loads[load_index]
                timed = [(k, case, part) for k, case, part in chosen
                         if level in levels_of(part) and load_index in loads_of(case, loads)]
                stop = T0_NS + ramp + SETTLE_NS + SETTLE_NS_PER_PF * max(load, FIXED_LOAD_PF)
                for k, case, part in chosen:
                    for port in part.sides:
                        lines.append(f"alter @V{port}[dc] = {level * vdd}")
                    if case.kind == "chain":
                        # Store the old level while CLK is high, close, change D, and open at T0
                        final = 1 if edge == "rise" else 0
                        new = 1 - (final if case.inversions % 2 == 0 else 1 - final)
                        clock = [(0, vdd), (0.5, vdd), (0.5 + ramp, 0), (T0_NS, 0), (T0_NS + ramp, vdd),
                                 (1000, vdd)]
                        lines.append(f"alter @V{part.start}[pwl] = [ {pwl(clock)} ]")
                        if part.clock_n:
                            inverse = [(time, vdd - value) for time, value in clock]
                            lines.append(f"alter @V{part.clock_n}[pwl] = [ {pwl(inverse)} ]")
                        data = [(0, (1 - new) * vdd), (1.0, (1 - new) * vdd), (1.0 + ramp, new * vdd),
                                (1000, new * vdd)]
                        lines.append(f"alter @V{part.data}[pwl] = [ {pwl(data)} ]")
                    else:
                        begin = 0.0 if start_edge(case, edge) == "rise" else vdd
                        points = [(0, begin), (T0_NS, begin), (T0_NS + ramp, vdd - begin), (1000, vdd - begin)]
                        lines.append(f"alter @V{part.start}[pwl] = [ {pwl(points)} ]")
                    if case.swept:
                        lines.append(f"alter CL{k} = {load}e-12")
                lines.append(f"tran 2p {stop:.6g}n")
                for k, case, part in timed:
                    lines += [
                        f"meas tran m_d{k} trig v({part.start.lower()}) val={INPUT_THRESHOLD * vdd} "
                        f"{start_edge(case, edge)}=1 td={T0_NS / 2}n targ v({part.end.lower()}) "
                        f"val={OUTPUT_THRESHOLD * vdd} {edge}=1 td={T0_NS - 0.1}n",
                        f"echo RESULT {k} {level} {edge_index} {load_index} $&m_d{k}",
                    ]
                    expected.append((k, level, edge_index, load_index))
                lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", expected


RESULT = re.compile(r"^RESULT\s+(.*)$")


def parse_spice(text, expected):
    """Delays in ns by (case, side level, edge, load) index; every one must be there, once."""
    rows = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        parts = match.group(1).split()
        if len(parts) != 5:
            raise PassStaError(f"incomplete result (a measurement failed): {line.strip()}")
        try:
            key = tuple(int(part) for part in parts[:4])
            value = float(parts[4]) * 1e9
        except ValueError:
            raise PassStaError(f"garbled result: {line.strip()}") from None
        if key in rows:
            raise PassStaError(f"result {key} printed twice")
        if not value > 0:
            raise PassStaError(f"result {key} is not a positive delay: {value} ns")
        rows[key] = value
    missing = [key for key in expected if key not in rows]
    if missing:
        raise PassStaError(f"{len(missing)} of {len(expected)} ngspice results missing, first {missing[0]}")
    return rows


def slowest_side(rows, cases, parts, loads):
    """The slower side level of each case, edge and load, as Liberty's tables take it."""
    result = {}
    for k, case in enumerate(cases):
        for edge_index, edge in enumerate(EDGES):
            for load_index in loads_of(case, loads):
                result[(k, edge, load_index)] = max(rows[(k, level, edge_index, load_index)]
                                                    for level in levels_of(parts[k]))
    return result


# Time the paths in OpenSTA

def sta_script(corner_name, lib_folder, netlist, cases, parts, loads, capacitances, constraints=None,
               derate=None, slew=INPUT_SLEW_NS):
    kit = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY[corner_name]
    own = Path(lib_folder).resolve() / f"{LIBRARY_NAMES[corner_name]}.lib"
    chains = [part for case, part in zip(cases, parts) if case.kind == "chain"]
    ramps = [part.start for case, part in zip(cases, parts) if case.kind != "chain"]
    lines = [
        f"read_liberty {kit}",
        f"read_liberty {own}",
        f"read_verilog {Path(netlist).resolve()}",
        "link_design pass_sta",
        "create_clock -name virtual -period 100",
        f"set_input_delay 0 -clock virtual [get_ports {{{' '.join(ramps)}}}]",
        f"set_input_transition {slew} [get_ports {{{' '.join(ramps)}}}]",
    ]
    if chains:
        data = " ".join(part.data for part in chains)
        lines += [f"create_clock -name launch -period 100 -waveform {{0 50}} "
                  f"[get_ports {{{' '.join(part.start for part in chains)}}}]",
                  "set_clock_transition " + f"{slew} [get_clocks launch]",
                  f"set_input_delay -10 -clock launch [get_ports {{{data}}}]",
                  f"set_input_transition {slew} [get_ports {{{data}}}]"]
        inverse = [part.clock_n for part in chains if part.clock_n]
        if inverse:
            lines += [f"create_clock -name launch_n -period 100 -waveform {{50 100}} "
                      f"[get_ports {{{' '.join(inverse)}}}]",
                      f"set_clock_transition {slew} [get_clocks launch_n]"]
    lines.append(f"set_output_delay 0 -clock virtual [get_ports {{{' '.join(part.end for part in parts)}}}]")
    for part in parts:
        for port, level in part.constants.items():
            lines.append(f"set_case_analysis {level} [get_ports {port}]")
        for net in part.wires:
            lines.append(f"set_load {WIRE_PF} [get_nets {net}]")
    for k, case in enumerate(cases):
        if not case.swept:
            lines.append(f"set_load {capacitances.get(k, FIXED_LOAD_PF)} [get_ports {parts[k].end}]")
    if constraints:
        lines.append(f"read_sdc {Path(constraints).resolve()}")
    if derate is not None:
        lines.append(f"set_timing_derate -late -cell_delay {derate} [jolatch_pass_instances]")
    swept = [parts[k].end for k, case in enumerate(cases) if case.swept]
    for load_index, load in enumerate(loads):
        if swept:
            lines.append(f"set_load {load} [get_ports {{{' '.join(swept)}}}]")
        for k, case in enumerate(cases):
            if load_index not in loads_of(case, loads):
                continue
            start = f"[get_pins {parts[k].launch_pin}]" if case.kind == "chain" else f"[get_ports {parts[k].start}]"
            for edge in EDGES:
                lines += [
                    f'puts "REPORT {k} {edge} {load_index}"',
                    f"report_checks -from {start} -{edge}_to [get_ports {parts[k].end}] "
                    "-path_delay max -format full -digits 5",
                    'puts "END"',
                ]
    lines.append("exit")
    return "\n".join(lines) + "\n"


ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")


def parse_arrival(report, start, end):
    """Data arrival time in ns of one report_checks path from start to end; a report without a
    single arrival, or of another path, is an error."""
    # The arrival is printed in the path and again, negated, in the slack's sum
    values = [float(match.group(1)) for match in map(ARRIVAL.match, report.splitlines()) if match]
    if not values or values[0] <= 0 or any(abs(abs(value) - values[0]) > 1e-9 for value in values):
        raise PassStaError(f"report has no single data arrival time ({values})")
    begin = re.search(r"^Startpoint: (\S+)", report, re.MULTILINE)
    finish = re.search(r"^Endpoint: (\S+)", report, re.MULTILINE)
    if not begin or not finish or begin.group(1) != start or finish.group(1) != end:
        raise PassStaError(f"report does not run from {start} to {end}")
    return values[0]


def parse_sta(text, cases, parts, loads):
    """Arrival times by (case, edge, load index) from the script's marked reports."""
    blocks = re.findall(r"^REPORT (\S+) (\S+) (\S+)\n(.*?)^END$", text, re.MULTILINE | re.DOTALL)
    result = {}
    for k, edge, load_index, report in blocks:
        try:
            key = (int(k), edge, int(load_index))
        except ValueError:
            raise PassStaError(f"garbled OpenSTA report mark: {k} {edge} {load_index}") from None
        if key in result:
            raise PassStaError(f"OpenSTA report {key} printed twice")
        if not 0 <= key[0] < len(cases) or edge not in EDGES:
            raise PassStaError(f"OpenSTA report of an unknown path {key}")
        case, part = cases[key[0]], parts[key[0]]
        start = part.launch_pin.split("/")[0] if case.kind == "chain" else part.start
        try:
            result[key] = parse_arrival(report, start, part.end)
        except PassStaError as error:
            raise PassStaError(f"{case.name} {edge} load {load_index}: {error}") from None
    missing = [(k, e, l) for k, case in enumerate(cases) for e in EDGES
               for l in loads_of(case, loads) if (k, e, l) not in result]
    if missing:
        raise PassStaError(f"{len(missing)} OpenSTA reports missing, first {missing[0]}")
    return result


def run_sta(script_text, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sta.tcl").write_text(script_text)
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "sta.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    (folder / "sta.out").write_text(output)
    if done.returncode != 0:
        raise PassStaError(f"sta exited with {done.returncode} in {folder}")
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    if errors:
        raise PassStaError(f"sta reported: {errors[0]}")
    return output


# Run and judge the bench

@dataclass(frozen=True)
class Point:
    corner: str
    case: str
    kind: str
    edge: str
    load_pf: float
    sta_ns: float
    spice_ns: float

    @property
    def error(self):
        return (self.sta_ns - self.spice_ns) / self.spice_ns

    @property
    def holds(self):
        return holds(self.sta_ns, self.spice_ns)


def holds(sta_ns, spice_ns, tolerance=TOLERANCE):
    """True when OpenSTA's delay is within the tolerance of ngspice's, or above it."""
    if spice_ns <= 0:
        raise PassStaError(f"ngspice delay {spice_ns} ns is not positive")
    return sta_ns >= spice_ns * (1 - tolerance) - 1e-12


def corner_setup(corner_name, lib_folder, cases):
    """The swept loads (up to Y's max_capacitance) and the driver cases' capacitors at one corner."""
    cells = liberty_groups(Path(lib_folder) / f"{LIBRARY_NAMES[corner_name]}.lib")
    loads = swept_loads(max_capacitance(cells, "jl_tgsel_1", "Y"))
    capacitances = {k: pin_capacitance(cells, *case.capacitance_of)
                    for k, case in enumerate(cases) if case.kind == "driver"}
    return loads, capacitances


JUDGED = (("sdc", CONSTRAINTS, None),)
SIZING = (("plain", None, None), ("derate_1", CONSTRAINTS, 1.0), ("derate_probe", CONSTRAINTS, PROBE_DERATE))


def run_corner(corner_name, netlists, lib_folder, folder, cases=None, variants=JUDGED, header=None,
               slew=INPUT_SLEW_NS):
    """Every case at one corner: {label: [Point]}, with OpenSTA run once for each variant
    (label, constraints or None, derate or None for the constraints' own). ngspice runs two decks: the cases with a side input, over
    both side levels, and the rest at one."""
    cases = cases or all_cases()
    corner = CORNERS[corner_name]
    folder = Path(folder)
    loads, capacitances = corner_setup(corner_name, lib_folder, cases)
    parts = build_circuit(cases)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "pass_sta.v"
    netlist.write_text(verilog(parts))
    started = time.monotonic()
    rows = {}
    groups = {"sides": [k for k, part in enumerate(parts) if part.sides],
              "plain": [k for k, part in enumerate(parts) if not part.sides]}
    for name, members in groups.items():
        if not members:
            continue
        deck, expected = spice_deck(corner, cases, parts, members, netlists, loads, capacitances, header, slew)
        try:
            output = run_deck(deck, folder / f"spice_{name}")
            check_output(output)
        except CharacteriseError as error:
            raise PassStaError(str(error)) from None
        found = parse_spice(output, expected)
        if set(found) & set(rows):
            raise PassStaError("two decks printed the same result")
        rows.update(found)
    spice = slowest_side(rows, cases, parts, loads)
    print(f"pass_sta: {corner_name}: {len(rows)} ngspice measurements in {time.monotonic() - started:.1f} s",
          flush=True)
    result = {}
    for label, constraints, derate in variants:
        started = time.monotonic()
        sta = parse_sta(run_sta(sta_script(corner_name, lib_folder, netlist, cases, parts, loads, capacitances,
                                           constraints, derate, slew), folder / f"sta_{label}"),
                        cases, parts, loads)
        result[label] = [Point(corner_name, case.name, case.kind, edge,
                                loads[load_index] if case.swept else capacitances.get(k, FIXED_LOAD_PF),
                                sta[(k, edge, load_index)], spice[(k, edge, load_index)])
                          for k, case in enumerate(cases) for edge in EDGES for load_index in loads_of(case, loads)]
        print(f"pass_sta: {corner_name}: {len(sta)} OpenSTA paths ({label}) in {time.monotonic() - started:.1f} s",
              flush=True)
    return result


def most_optimistic(points):
    """The point whose OpenSTA delay falls furthest below ngspice's."""
    if not points:
        raise PassStaError("no point to take the most optimistic of")
    return min(points, key=lambda p: p.error)


def needed_derate(plain, probe, probe_derate=PROBE_DERATE, tolerance=TOLERANCE):
    """The least late derate that brings every point within the tolerance: OpenSTA's delay is
    a + b d in the derate d, read from the same points at d = 1 and d = probe_derate."""
    if len(plain) != len(probe) or not plain:
        raise PassStaError("the two OpenSTA runs do not hold the same points")
    worst = 0.0
    for one, two in zip(plain, probe):
        if (one.corner, one.case, one.edge, one.load_pf) != (two.corner, two.case, two.edge, two.load_pf):
            raise PassStaError(f"points differ: {one.case} and {two.case}")
        slope = (two.sta_ns - one.sta_ns) / (probe_derate - 1)
        if slope <= 0:
            raise PassStaError(f"{one.case} {one.edge} at {one.corner}: the derate does not reach the path")
        fixed = one.sta_ns - slope
        worst = max(worst, (one.spice_ns * (1 - tolerance) - fixed) / slope)
    return worst


def split_rows(points):
    """For each input case, edge and corner at its lightest load: the path's error, and the driver's
    own error into the pass input's Liberty capacitance, in ps."""
    drivers = {(p.corner, p.case.split(">")[0], p.case.split("(")[1].rstrip(")"), p.edge): p
               for p in points if p.kind == "driver"}
    rows = []
    for p in points:
        if p.kind != "input":
            continue
        lightest = min(q.load_pf for q in points if q.kind == "input" and q.case == p.case and q.corner == p.corner)
        if p.load_pf != lightest:
            continue
        driver_name, sink = p.case.split(">")
        own = drivers.get((p.corner, driver_name, sink, p.edge))
        if own is None:
            raise PassStaError(f"no driver case for {p.case} {p.edge} at {p.corner}")
        rows.append((p, own))
    return rows


def write_csv(points, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "case", "kind", "edge", "load_pf", "sta_ps", "ngspice_ps", "error_pct", "holds"])
        for point in points:
            writer.writerow([point.corner, point.case, point.kind, point.edge, f"{point.load_pf:g}",
                             f"{point.sta_ns * 1e3:.1f}", f"{point.spice_ns * 1e3:.1f}",
                             f"{point.error * 100:.1f}", "yes" if point.holds else "no"])


def print_table(points):
    print(f"{'corner':6} {'case':40} {'edge':5} {'load pF':>8} {'OpenSTA ps':>11} {'ngspice ps':>11} "
          f"{'error %':>8}  holds")
    for p in points:
        print(f"{p.corner:6} {p.case:40} {p.edge:5} {p.load_pf:8.4f} {p.sta_ns * 1e3:11.1f} "
              f"{p.spice_ns * 1e3:11.1f} {p.error * 100:8.1f}  {'yes' if p.holds else 'no'}")


def figures(points):
    """The judged figures of one corner: the worst error of the input paths and of the chains."""
    result = {}
    for kind, name in (("input", "inputs_error_pct"), ("chain", "chains_error_pct")):
        result[name] = most_optimistic([p for p in points if p.kind == kind]).error * 100
    return result


def netlist_paths(folder, cases, own_netlist=None):
    cells = sorted({stage.cell for case in cases for stage in case.stages}
                   | {LAUNCH[case.launch][0] for case in cases if case.kind == "chain"})
    paths = {cell: Path(folder) / f"{cell}.spice" for cell in cells}
    if own_netlist:
        paths["jl_tgsel_1"] = Path(own_netlist)
    for cell, path in paths.items():
        if not path.is_file():
            raise PassStaError(f"no extracted netlist {path}; run make extract")
    return paths


def signoff_main(args):
    """One corner as signoff's command bench: the selector's netlist from signoff, the others
    from build/extracted, and the judged figures printed as name = value."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner not in CORNERS:
        print(f"pass_sta: SIGNOFF_CORNER is {corner!r}, not one of {', '.join(CORNERS)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", args.runs))
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None or abs(float(vdd) - CORNERS[corner].vdd) > 1e-9:
        print(f"pass_sta: SIGNOFF_VDD {vdd} is not the {corner} Liberty's {CORNERS[corner].vdd} V", file=sys.stderr)
        return 2
    try:
        cases = all_cases()
        netlists = netlist_paths(args.netlists, cases, os.environ.get("SIGNOFF_NETLIST"))
        points = run_corner(corner, netlists, args.lib, folder, cases,
                            header=os.environ.get("SIGNOFF_HEADER"))["sdc"]
        found = figures(points)
    except PassStaError as error:
        print(f"pass_sta: {error}", file=sys.stderr)
        return 1
    write_csv(points, folder / "results.csv")
    for name, value in found.items():
        print(f"{name} = {value:.2f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenSTA against ngspice at the library's pass inputs")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--runs", default="build/pass_sta")
    parser.add_argument("--signoff", action="store_true", help="run one corner as signoff's command bench")
    parser.add_argument("--size", action="store_true",
                        help="time the paths without the constraints and print the least derate that holds")
    args = parser.parse_args(argv)
    if args.signoff:
        return signoff_main(args)
    corners = args.corner or list(CORNERS)
    started = time.monotonic()
    cases = all_cases()
    try:
        netlists = netlist_paths(args.netlists, cases)
        variants = SIZING if args.size else JUDGED
        with ProcessPoolExecutor(max_workers=len(corners)) as pool:
            futures = [pool.submit(run_corner, corner, netlists, args.lib, Path(args.runs) / corner, cases, variants)
                       for corner in corners]
            timed = [future.result() for future in futures]
        # Judge the constraints, or when sizing show the paths without them
        points = [p for result in timed for p in result[variants[0][0]]]
        derates, split = [], []
        if args.size:
            for corner, result in zip(corners, timed):
                judged = [[p for p in result[label] if p.kind != "driver"] for label in ("derate_1", "derate_probe")]
                derates.append((needed_derate(*judged), corner))
            split = split_rows(points)
    except PassStaError as error:
        print(f"pass_sta: {error}", file=sys.stderr)
        return 1
    write_csv(points, Path(args.runs) / "results.csv")
    print_table(points)
    if args.size:
        print("pass_sta: without the constraints, the path's error and the driver's own error into the pass "
              "input's Liberty capacitance")
    for path, own in split:
        share = (path.sta_ns - path.spice_ns) - (own.sta_ns - own.spice_ns)
        print(f"  {path.corner:5} {path.case:22} {path.edge:4} path {path.error * 100:+6.1f} %  "
              f"driver {own.error * 100:+6.1f} % ({(own.sta_ns - own.spice_ns) * 1e3:+6.1f} ps)  "
              f"pass input {share * 1e3:+6.1f} ps")
    failed = False
    for corner in corners:
        here = [p for p in points if p.corner == corner]
        for name, value in figures(here).items():
            print(f"pass_sta.{corner}.{name} = {value:.2f}")
            failed |= value < -TOLERANCE * 100
    if args.size:
        needed, where = max(derates)
        rounded = math.ceil(needed * 20 - 1e-9) / 20
        for value, corner in derates:
            print(f"pass_sta.{corner}.needed_derate = {value:.3f}")
        print(f"pass_sta: the least derate that holds is {needed:.3f} (at {where}); "
              f"rounded up to {rounded:.2f}")
        return 0
    print(f"pass_sta: wrote {Path(args.runs) / 'results.csv'} in {time.monotonic() - started:.1f} s")
    print("pass_sta: FAIL" if failed else "pass_sta: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
