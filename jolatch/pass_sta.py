# OpenSTA against ngspice on a pass input

import argparse
import csv
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .arcs import INPUT_THRESHOLD, OUTPUT_THRESHOLD, SLEW_HIGH, SLEW_LOW
from .characterise import CORNERS, TRAN_OPTIONS, kit_root, ports_of, pwl, run_deck
from .liberty import LIBRARY_NAMES

BENCH = Path(__file__).resolve().parent.parent / "benches" / "pass_sta"
KIT_LIBERTY = {
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DRIVER = "sg13g2_inv_1"
CELL = "jl_tgsel_1"
PASS_INPUTS = {"A0": 0, "A1": 1}         # pass input and the select level that opens it
EDGES = ("rise", "fall")                  # edge at Y
INPUT_SLEW_NS = 0.0966                    # the kit grid's second slew, at the inverter's input
LOADS_PF = tuple(round(0.001 * step, 3) for step in range(1, 31))
TOLERANCE = 0.10                          # OpenSTA may be this much faster than ngspice
T0_NS = 1.0
SETTLE_NS = 2.0
SETTLE_NS_PER_PF = 40.0


class PassStaError(RuntimeError):
    """A comparison that cannot be made: a run failed, or a report is missing or garbled."""


@dataclass(frozen=True)
class Point:
    corner: str
    pass_input: str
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


# Time the path in ngspice

def spice_deck(corner, driver_netlist, cell_netlist, loads=LOADS_PF, slew=INPUT_SLEW_NS):
    """One deck that times both pass inputs over every side level, edge and load, as the
    bench's Verilog netlist wires them; the caller takes the slower side level."""
    vdd = corner.vdd
    models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    lines = [
        f"* pass_sta: {DRIVER} into {CELL} at {corner.name}",
        f".lib {models} mos_{corner.process}",
        f".include {Path(driver_netlist).resolve()}",
        f".include {Path(cell_netlist).resolve()}",
        f".temp {corner.temp}",
        TRAN_OPTIONS,
        f"VVDD VDD 0 {vdd}",
        "VVSS VSS 0 0",
    ]

    # Wire a driver and a selector for each pass input, the selector held open
    for index, (pass_input, select) in enumerate(PASS_INPUTS.items()):
        driver = {"A": f"IN{index}", "Y": f"DRIVE{index}", "VDD": "VDD", "VSS": "VSS"}
        cell = {pass_input: f"DRIVE{index}", "A1" if pass_input == "A0" else "A0": f"SIDE{index}",
                "S": f"S{index}", "SN": f"SN{index}", "Y": f"Y{index}", "VDD": "VDD", "VSS": "VSS"}
        lines += [
            f"Xdriver{index} {' '.join(driver[p] for p in ports_of(driver_netlist, DRIVER))} {DRIVER}",
            f"Xdut{index} {' '.join(cell[p] for p in ports_of(cell_netlist, CELL))} {CELL}",
            f"VIN{index} IN{index} 0 PWL(0 0 1 0)",
            f"VSIDE{index} SIDE{index} 0 0",
            f"VS{index} S{index} 0 {select * vdd}",
            f"VSN{index} SN{index} 0 {(1 - select) * vdd}",
            f"CL{index} Y{index} 0 1f",
        ]
    lines += [".control", "set num_threads=1"]

    # Move both inverters' inputs together. Y follows its inverter, so it moves the other way.
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    expected = []
    for level in (0, 1):
        for edge_index, edge in enumerate(EDGES):
            start = vdd if edge == "rise" else 0.0
            points = [(0, start), (T0_NS, start), (T0_NS + ramp, vdd - start), (1000, vdd - start)]
            input_edge = "fall" if edge == "rise" else "rise"
            for load_index, load in enumerate(loads):
                stop = T0_NS + ramp + SETTLE_NS + SETTLE_NS_PER_PF * load
                for index in range(len(PASS_INPUTS)):
                    lines += [f"alter @VIN{index}[pwl] = [ {pwl(points)} ]",
                              f"alter @VSIDE{index}[dc] = {level * vdd}",
                              f"alter CL{index} = {load}e-12"]
                lines.append(f"tran 2p {stop:.6g}n")
                for index in range(len(PASS_INPUTS)):
                    lines += [
                        f"meas tran d{index} trig v(in{index}) val={INPUT_THRESHOLD * vdd} "
                        f"{input_edge}=1 td={T0_NS / 2}n targ v(y{index}) "
                        f"val={OUTPUT_THRESHOLD * vdd} {edge}=1 td={T0_NS / 2}n",
                        f"echo RESULT {index} {level} {edge_index} {load_index} $&d{index}",
                    ]
                    expected.append((index, level, edge_index, load_index))
                lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", expected


RESULT = re.compile(r"^RESULT\s+(.*)$")


def parse_spice(text, expected):
    """Delays in ns by (pass input, side level, edge, load) index; every one must be there."""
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
        rows[key] = value
    missing = [key for key in expected if key not in rows]
    if missing:
        raise PassStaError(f"{len(missing)} of {len(expected)} ngspice results missing, first {missing[0]}")
    return rows


def slowest_side(rows, loads=LOADS_PF):
    """The slower side level of each pass input, edge and load, as Liberty's tables take it."""
    result = {}
    for pass_index, pass_input in enumerate(PASS_INPUTS):
        for edge_index, edge in enumerate(EDGES):
            for load_index, load in enumerate(loads):
                result[(pass_input, edge, load)] = max(
                    rows[(pass_index, level, edge_index, load_index)] for level in (0, 1))
    return result


# Time the path in OpenSTA

def sta_script(corner, lib_folder, netlist, loads=LOADS_PF, slew=INPUT_SLEW_NS):
    kit = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY[corner.name]
    own = Path(lib_folder).resolve() / f"{LIBRARY_NAMES[corner.name]}.lib"
    lines = [
        f"read_liberty {kit}",
        f"read_liberty {own}",
        f"read_verilog {Path(netlist).resolve()}",
        "link_design pass_sta",
        "create_clock -name virtual -period 100",
        "set_input_delay 0 -clock virtual [get_ports {IN0 IN1}]",
        "set_output_delay 0 -clock virtual [get_ports {Y0 Y1}]",
        f"set_input_transition {slew} [get_ports {{IN0 IN1}}]",
    ]
    # Open each selector's pass input, as the ngspice deck does
    for index, select in enumerate(PASS_INPUTS.values()):
        lines += [f"set_case_analysis {select} [get_ports S{index}]",
                  f"set_case_analysis {1 - select} [get_ports SN{index}]"]
    for load in loads:
        lines.append(f"set_load {load} [get_ports {{Y0 Y1}}]")
        for index, pass_input in enumerate(PASS_INPUTS):
            for edge in EDGES:
                lines += [
                    f'puts "REPORT {pass_input} {edge} {load}"',
                    f"report_checks -from [get_ports IN{index}] -{edge}_to [get_ports Y{index}] "
                    "-path_delay max -format full -digits 5",
                    'puts "END"',
                ]
    lines.append("exit")
    return "\n".join(lines) + "\n"


ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")


def parse_arrival(report):
    """Data arrival time in ns of one report_checks path; a report without one is an error."""
    # The arrival is printed in the path and again, negated, in the slack's sum
    values = [float(match.group(1)) for match in map(ARRIVAL.match, report.splitlines()) if match]
    if not values or values[0] < 0 or any(abs(abs(value) - values[0]) > 1e-9 for value in values):
        raise PassStaError(f"report has no single data arrival time ({values})")
    if not re.search(r"^Startpoint: IN\d", report, re.MULTILINE) or \
            not re.search(r"^Endpoint: Y\d", report, re.MULTILINE):
        raise PassStaError("report does not run from IN to Y")
    return values[0]


def parse_sta(text, loads=LOADS_PF):
    """Arrival times by (pass input, edge, load) from the script's marked reports."""
    blocks = re.findall(r"^REPORT (\S+) (\S+) (\S+)\n(.*?)^END$", text, re.MULTILINE | re.DOTALL)
    result = {}
    for pass_input, edge, load, report in blocks:
        try:
            result[(pass_input, edge, float(load))] = parse_arrival(report)
        except PassStaError as error:
            raise PassStaError(f"{pass_input} {edge} {load} pF: {error}") from None
    missing = [(p, e, l) for p in PASS_INPUTS for e in EDGES for l in loads if (p, e, l) not in result]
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
    return output


# Run and judge the bench

def run_corner(corner_name, netlists, lib_folder, folder, loads=LOADS_PF, slew=INPUT_SLEW_NS):
    """Both pass inputs at one corner: a list of Points."""
    corner = CORNERS[corner_name]
    started = time.monotonic()
    deck, expected = spice_deck(corner, netlists[DRIVER], netlists[CELL], loads, slew)
    spice = slowest_side(parse_spice(run_deck(deck, Path(folder) / "spice"), expected), loads)
    spice_time = time.monotonic() - started
    started = time.monotonic()
    sta = parse_sta(run_sta(sta_script(corner, lib_folder, BENCH / "pass_sta.v", loads, slew),
                            Path(folder) / "sta"), loads)
    print(f"pass_sta: {corner_name}: {len(expected)} ngspice runs in {spice_time:.1f} s, "
          f"{len(sta)} OpenSTA paths in {time.monotonic() - started:.1f} s", flush=True)
    return [Point(corner_name, pass_input, edge, load, sta[(pass_input, edge, load)],
                  spice[(pass_input, edge, load)])
            for pass_input in PASS_INPUTS for edge in EDGES for load in loads]


def largest_load(points):
    """Largest load up to which every point at it and below holds; None when the first fails."""
    loads = sorted({point.load_pf for point in points})
    best = None
    for load in loads:
        if not all(point.holds for point in points if point.load_pf == load):
            break
        best = load
    return best


def liberty_limit(lib_folder, corner_name):
    """Y's max_capacitance in pF in the selector's Liberty at one corner."""
    text = (Path(lib_folder) / f"{LIBRARY_NAMES[corner_name]}.lib").read_text()
    cell = re.search(rf"cell \(\"?{CELL}\"?\) \{{(.*?)\n  \}}", text, re.DOTALL)
    if not cell:
        raise PassStaError(f"{CELL} is not in the {corner_name} Liberty")
    pin = re.search(r"pin \(\"?Y\"?\) \{.*?max_capacitance : ([0-9.eE+-]+)", cell.group(1), re.DOTALL)
    if not pin:
        raise PassStaError(f"{CELL} Y has no max_capacitance in the {corner_name} Liberty")
    return float(pin.group(1))


def write_csv(points, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "pass_input", "edge", "load_pf", "sta_ps", "ngspice_ps",
                         "error_pct", "holds"])
        for point in points:
            writer.writerow([point.corner, point.pass_input, point.edge, f"{point.load_pf:g}",
                             f"{point.sta_ns * 1e3:.1f}", f"{point.spice_ns * 1e3:.1f}",
                             f"{point.error * 100:.1f}", "yes" if point.holds else "no"])


def most_optimistic(points):
    """The point whose OpenSTA delay falls furthest below ngspice's."""
    if not points:
        raise PassStaError("no point to take the most optimistic of")
    return min(points, key=lambda p: p.error)


def print_table(points, loads):
    print(f"{'corner':6} {'load pF':>8} {'worst input and edge':>21} {'OpenSTA ps':>11} "
          f"{'ngspice ps':>11} {'error %':>8}  holds")
    for corner in dict.fromkeys(point.corner for point in points):
        for load in loads:
            here = [p for p in points if p.corner == corner and p.load_pf == load]
            worst = most_optimistic(here)
            print(f"{corner:6} {load:8.3f} {worst.pass_input + ' ' + worst.edge:>21} "
                  f"{worst.sta_ns * 1e3:11.1f} {worst.spice_ns * 1e3:11.1f} "
                  f"{worst.error * 100:8.1f}  {'yes' if all(p.holds for p in here) else 'no'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenSTA against ngspice for a kit inv_1 driving "
                                                 "jl_tgsel_1's pass inputs")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--runs", default="build/pass_sta")
    parser.add_argument("--loads", type=float, nargs="+", help="loads in pF (default: 1 to 30 fF)")
    parser.add_argument("--slew", type=float, default=INPUT_SLEW_NS,
                        help=f"input slew of the inverter in ns (default {INPUT_SLEW_NS})")
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    loads = tuple(sorted(args.loads)) if args.loads else LOADS_PF
    netlists = {name: Path(args.netlists) / f"{name}.spice" for name in (DRIVER, CELL)}
    for name, path in netlists.items():
        if not path.exists():
            print(f"pass_sta: no extracted netlist {path}; run signoff extract "
                  f"signoff/jolatch.toml {name}", file=sys.stderr)
            return 2
    started = time.monotonic()
    try:
        limits = {corner: liberty_limit(args.lib, corner) for corner in corners}
        # Time the Liberty's own limit too, so that the verdict never rests on a neighbour
        loads = tuple(sorted(set(loads) | set(limits.values())))
        with ProcessPoolExecutor(max_workers=len(corners)) as pool:
            futures = [pool.submit(run_corner, corner, netlists, args.lib,
                                   Path(args.runs) / corner, loads, args.slew) for corner in corners]
            points = [point for future in futures for point in future.result()]
    except PassStaError as error:
        print(f"pass_sta: {error}", file=sys.stderr)
        return 1
    write_csv(points, Path(args.runs) / "results.csv")
    print_table(points, loads)
    largest = largest_load(points)
    failed = []
    for corner in corners:
        at_limit = [p for p in points if p.corner == corner and p.load_pf == limits[corner]]
        worst = most_optimistic(at_limit)
        print(f"pass_sta.{corner}_error_pct = {worst.error * 100:.2f}")
        if not all(p.holds for p in at_limit):
            failed.append(corner)
    print(f"pass_sta.max_load_pf = {largest if largest is not None else 0:g}")
    print(f"pass_sta: wrote {Path(args.runs) / 'results.csv'} in {time.monotonic() - started:.1f} s")
    if largest is None:
        print("pass_sta: FAIL, OpenSTA is optimistic by more than 10 % at the lightest load")
        return 1
    print(f"pass_sta: within 10 % or pessimistic up to {largest:g} pF over "
          f"{', '.join(corners)}; Y max_capacitance is {', '.join(f'{limits[c]:g}' for c in corners)} pF")
    if failed:
        print(f"pass_sta: FAIL at Y's max_capacitance at {', '.join(failed)}")
        return 1
    print("pass_sta: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
