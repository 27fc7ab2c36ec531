# Register-file power at typ

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .specify import pins_of
from .study import BUILDS, ROOT, results_of

COMMAND = "python3 -m jolatch.study_power"
BLOCK = ROOT / "blocks" / "regfile"
ARRAY_LIB = ROOT / "lib" / "jl_array4x8_typ_1p20V_25C.lib"
SCOPE = "tb_regfile.dut"
ARRAY = "words"
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
PARTS = ("internal", "switching", "leakage", "total")
READ = re.compile(r"^tb: cycle (\d+) raddr (\d) rdata (\S+?)( fresh)?$")

# The hand check reads the array's tables at the slew that reaches RA and the load on Q in the
# routed macro build at typ (0.057 to 0.073 ns and 3.3 to 4.7 fF)
HAND_SLEW_NS = 0.06
HAND_LOAD_PF = 0.004
# Bound OpenSTA's array figure over the hand figure. Both take the same tables and edges, so they
# agree closely, and a factor of 2 either way fails
RATIO_LIMITS = (0.8, 1.25)
# Allow for the rounding of report_power -digits 6, far below this share of a total
SUM_TOLERANCE = 1e-5


class PowerError(RuntimeError):
    """A step failed, or a file it needs is missing or cannot be read."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PowerError(f"{what}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise PowerError(f"{what}: {text!r} is not a finite number")
    return value


def check_sum(parts, total, what):
    if abs(sum(parts) - total) > SUM_TOLERANCE * abs(total):
        raise PowerError(f"{what}: the parts add up to {sum(parts):.6e} W, not to the total {total:.6e} W")


# Read OpenSTA's reports

def read_power_report(text):
    """{group: {part: watts}} of report_power; the groups must add up to the total."""
    if "(Watts)" not in text:
        raise PowerError("power report: no header in watts")
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in GROUPS:
            continue
        if words[0] in rows:
            raise PowerError(f"power report: {words[0]} is given twice")
        if len(words) != 6 or not words[5].endswith("%"):
            raise PowerError(f"power report: cannot read the line {line.strip()!r}")
        values = [number(word, f"power report, {words[0]}") for word in words[1:5]]
        check_sum(values[:3], values[3], f"power report, {words[0]}")
        rows[words[0]] = dict(zip(PARTS, values))
    missing = [group for group in GROUPS if group not in rows]
    if missing:
        raise PowerError(f"power report: no {missing[0]} line")
    total = rows["Total"]
    if total["total"] <= 0:
        raise PowerError(f"power report: the total is {total['total']:.6e} W")
    for part in PARTS:
        check_sum([rows[group][part] for group in GROUPS[:-1]], total[part], f"power report, {part} of the groups")
    return rows


def read_instance_report(text, instance, design_total):
    """{part: watts} of one instance in report_power -instances, which cannot exceed the design's total."""
    if "(Watts)" not in text:
        raise PowerError("instance power report: no header in watts")
    found = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[-1] != instance:
            continue
        if found is not None:
            raise PowerError(f"instance power report: {instance} is given twice")
        if len(words) != 5:
            raise PowerError(f"instance power report: cannot read the line {line.strip()!r}")
        found = dict(zip(PARTS, (number(word, f"instance power report, {instance}") for word in words[:4])))
    if found is None:
        raise PowerError(f"instance power report: no line for {instance}")
    check_sum([found[part] for part in PARTS[:3]], found["total"], f"instance power report, {instance}")
    if found["total"] > design_total:
        raise PowerError(f"instance power report: {instance} draws {found['total']:.6e} W, "
                         f"more than the whole block's {design_total:.6e} W")
    return found


def read_annotation(text):
    """Pins of each activity origin; every pin must take its activity from the VCD."""
    counts_text, marker, listed = text.partition("Unannotated pins:")
    counts = {}
    for line in counts_text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or not words[1].isdigit():
            raise PowerError(f"activity annotation: cannot read the line {line.strip()!r}")
        if words[0] in counts:
            raise PowerError(f"activity annotation: {words[0]} is given twice")
        counts[words[0]] = int(words[1])
    if counts.get("vcd", 0) == 0:
        raise PowerError("activity annotation: no pin takes its activity from the VCD")
    if "unannotated" not in counts or not marker:
        raise PowerError("activity annotation: no count or list of unannotated pins")
    pins = listed.split()
    if counts["unannotated"] or pins:
        raise PowerError(f"activity annotation: {max(counts['unannotated'], len(pins))} pins have no activity "
                         f"from the VCD, among them {pins[:3]}")
    others = sorted(set(counts) - {"vcd", "unannotated", "constant"})
    if others:
        raise PowerError(f"activity annotation: pins with {others[0]} activity, which the simulation did not give")
    return counts


# Count the edges in a VCD

def _timescale_ns(words):
    match = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", " ".join(words))
    if not match:
        raise PowerError(f"VCD: cannot read the timescale {' '.join(words)!r}")
    scale = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}[match.group(2)]
    return int(match.group(1)) * scale


def count_edges(text, scope):
    """Rising, falling and other (X or Z) changes of every bit in one scope of a VCD, and the
    simulated time in ns from the first to the last time stamp.

    Returns ({bit name: [rise, fall, other]}, span_ns). A bus bit is named like Q[3]; a bit's
    first value is its start and counts as no change."""
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise PowerError("VCD: no $enddefinitions")
    tokens = header.split()
    bits = {}
    path = []
    timescale = None
    seen_scope = False
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token == "$timescale":
            end = tokens.index("$end", index)
            timescale = _timescale_ns(tokens[index + 1:end])
            index = end
        elif token == "$scope":
            path.append(tokens[index + 2])
            seen_scope |= ".".join(path) == scope
            index += 3
        elif token == "$upscope":
            if not path:
                raise PowerError("VCD: $upscope outside every scope")
            path.pop()
            index += 1
        elif token == "$var":
            end = tokens.index("$end", index)
            fields = tokens[index + 1:end]
            if len(fields) not in (4, 5):
                raise PowerError(f"VCD: cannot read the variable {' '.join(fields)!r}")
            width, code, name = int(fields[1]), fields[2], fields[3]
            if ".".join(path) == scope:
                if len(fields) == 5:
                    match = re.fullmatch(r"\[(\d+):(\d+)\]", fields[4])
                    if not match or abs(int(match.group(1)) - int(match.group(2))) + 1 != width:
                        raise PowerError(f"VCD: cannot read the range of {name}: {fields[4]!r}")
                    high, low = int(match.group(1)), int(match.group(2))
                    step = -1 if high >= low else 1
                    names = [f"{name}[{bit}]" for bit in range(high, low + step, step)]
                elif width == 1:
                    names = [name]
                else:
                    raise PowerError(f"VCD: {name} has {width} bits and no range")
                bits.setdefault(code, []).append(names)
            index = end
        index += 1
    if timescale is None:
        raise PowerError("VCD: no $timescale")
    if not seen_scope:
        raise PowerError(f"VCD: no scope {scope}")

    counts = {name: [0, 0, 0] for groups in bits.values() for names in groups for name in names}
    last = {}
    first_time = current = None
    for line in body.splitlines()[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            stamp = int(number(line[1:], "VCD time"))
            if current is not None and stamp < current:
                raise PowerError(f"VCD: time goes back from {current} to {stamp}")
            current = stamp
            first_time = stamp if first_time is None else first_time
            continue
        if line[0] in "bB":
            parts = line[1:].split()
            if len(parts) != 2 or not re.fullmatch(r"[01xXzZ]+", parts[0]):
                raise PowerError(f"VCD: cannot read the change {line!r}")
            value, code = parts[0].lower(), parts[1]
        elif line[0] in "rR":
            continue
        elif line[0] in "01xXzZ" and len(line) > 1:
            value, code = line[0].lower(), line[1:]
        else:
            raise PowerError(f"VCD: cannot read the change {line!r}")
        if current is None:
            raise PowerError("VCD: a change before the first time stamp")
        if code not in bits:
            continue
        for names in bits[code]:
            # Extend a short vector as VCD does, with x or z where it starts so and with 0 otherwise
            fill = value[0] if value[0] in "xz" else "0"
            padded = value.rjust(len(names), fill)
            if len(padded) != len(names):
                raise PowerError(f"VCD: {len(value)} bits for the {len(names)} of {names[0]}")
            for name, bit in zip(names, padded):
                before = last.get(name)
                last[name] = bit
                if before is None or before == bit:
                    continue
                if (before, bit) == ("0", "1"):
                    counts[name][0] += 1
                elif (before, bit) == ("1", "0"):
                    counts[name][1] += 1
                else:
                    counts[name][2] += 1
    if first_time is None or current == first_time:
        raise PowerError("VCD: no simulated time")
    return counts, (current - first_time) * timescale


# Look up the array's energies

def _interpolate(table, template, slew, load):
    """One value of a power table at an input slew and output load; a point outside fails."""
    variables = [template.get(f"variable_{n}") for n in (1, 2) if template.get(f"variable_{n}")]
    axes = []
    for n, variable in enumerate(variables, 1):
        source = table if table.get(f"index_{n}") is not None else template
        axes.append(np.array(source.get_array(f"index_{n}")[0], dtype=float))
    values = np.array(table.get_array("values"), dtype=float)
    point = {"input_transition_time": slew, "total_output_net_capacitance": load}
    for variable, axis in zip(variables, axes):
        if variable not in point:
            raise PowerError(f"{ARRAY_LIB.name}: a power table of unknown variable {variable}")
        if not axis[0] <= point[variable] <= axis[-1]:
            raise PowerError(f"{ARRAY_LIB.name}: {point[variable]} lies outside the {variable} axis "
                             f"{axis[0]} to {axis[-1]}")
    if len(variables) == 1:
        return float(np.interp(point[variables[0]], axes[0], values.reshape(-1)))
    rows = [np.interp(point[variables[1]], axes[1], row) for row in values]
    return float(np.interp(point[variables[0]], axes[0], rows))


def array_energies(path=ARRAY_LIB, slew=HAND_SLEW_NS, load=HAND_LOAD_PF, cell_name="jl_array4x8"):
    """Internal energies in pJ of one cell: {pin: (rise, fall)} for a pin's own edges and
    {output: {related pin: (rise, fall)}} for an output's edges."""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"{path} is missing")
    library = parse_liberty(path.read_text())
    # Require volts and picofarads, from which OpenSTA takes its energies in pJ
    capacitance = [str(value).lower() for value in library.get("capacitive_load_unit") or []]
    if str(library.get("voltage_unit")).strip('"') != "1V" or capacitance not in (["1", "pf"], ["1.0", "pf"]):
        raise PowerError(f"{path.name}: energies are not in pJ")
    templates = {str(group.args[0]): group for group in library.get_groups("power_lut_template")}
    cells = [cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == cell_name]
    if len(cells) != 1:
        raise PowerError(f"{path.name}: {len(cells)} cells named {cell_name}")
    own, arcs = {}, {}
    for pin in pins_of(cells[0]):
        name = str(pin.args[0]).strip('"')
        for group in pin.get_groups("internal_power"):
            pair = []
            for edge in ("rise_power", "fall_power"):
                table = group.get_group(edge)
                if table is None or str(table.args[0]) not in templates:
                    raise PowerError(f"{path.name}: {name} has no {edge} table of a known template")
                pair.append(_interpolate(table, templates[str(table.args[0])], slew, load))
            related = group.get("related_pin")
            if related is None:
                own[name] = tuple(pair)
            else:
                arcs.setdefault(name, {})[str(related).strip('"')] = tuple(pair)
    if not own and not arcs:
        raise PowerError(f"{path.name}: {cell_name} has no internal_power")
    return own, arcs


def hand_energy(edges, own, arcs):
    """Internal energy in pJ of the edges in a simulation, from the Liberty's energies.

    A pin's own edges take its own energies. An output's edges take the energies of its related
    pins, each weighted by that pin's share of the related pins' edges (equally if none moved)."""
    def moves(name):
        if name not in edges:
            raise PowerError(f"the VCD has no edges of {name}")
        return edges[name][0] + edges[name][1]

    energy = 0.0
    for name, (rise, fall) in own.items():
        moves(name)
        energy += edges[name][0] * rise + edges[name][1] * fall
    for output, related in arcs.items():
        moves(output)
        total = sum(moves(name) for name in related)
        weights = {name: moves(name) / total if total else 1 / len(related) for name in related}
        rise = sum(weights[name] * related[name][0] for name in related)
        fall = sum(weights[name] * related[name][1] for name in related)
        energy += edges[output][0] * rise + edges[output][1] * fall
    return energy


def check_ratio(found, hand):
    """OpenSTA's figure over the hand figure, which must lie within RATIO_LIMITS."""
    if hand <= 0:
        raise PowerError(f"the hand figure is {hand:.6e}, so nothing can be compared with it")
    ratio = found / hand
    low, high = RATIO_LIMITS
    if not low <= ratio <= high:
        raise PowerError(f"OpenSTA's array power is {ratio:.3f} times the hand figure, outside {low} to {high}")
    return ratio


# Simulate the routed netlist

def kit_models(folder):
    """A copy of the kit's cell models that Icarus can compile, with the UDPs beside it.

    Icarus refuses 'ifnone' before an edge-sensitive path, so those paths are dropped."""
    root = os.environ.get("PDK_ROOT")
    kit = Path(root or "", "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    if not root or not (kit / "sg13g2_stdcell.v").is_file():
        raise PowerError(f"no kit models in {kit}: PDK_ROOT must point at a folder that holds ihp-sg13g2")
    text = re.sub(r"\n\s*ifnone\s*\n[^\n]*", "", (kit / "sg13g2_stdcell.v").read_text())
    path = Path(folder) / "sg13g2_stdcell.v"
    path.write_text(text)
    return [path, kit / "sg13g2_udp.v"]


def simulation_sdf(text, build):
    """The SDF that Icarus can read, written from OpenSTA's.

    Icarus stops at the first IOPATH of a bus bit, so the array's cell is left out and the array
    keeps the typical delays of its model's specify block. Icarus ignores COND delays and cannot
    parse the '&' of OpenSTA's conditions, so those are left out too, and each arc's IOPATH without
    COND sets every conditional path of the kit model."""
    cell = re.compile(r'\n \(CELL\n  \(CELLTYPE "jl_array4x8"\)\n.*?\n \)(?=\n)', re.DOTALL)
    arrays = len(cell.findall(text))
    if arrays != (build == "macro"):
        raise PowerError(f"the SDF holds {arrays} jl_array4x8 cells, not {int(build == 'macro')}")
    text = cell.sub("", text)
    text = re.sub(r"\n[ \t]*\(COND [^\n]*\n[ \t]*\(IOPATH [^\n]*\)\)\)(?=\n)", "", text)
    if "(COND" in text:
        raise PowerError("the SDF holds a COND delay of another form, which Icarus would stop at")
    bus = re.search(r"\(IOPATH \S*\[\S* \S+|\(IOPATH \S+ \S*\[", text)
    if bus:
        raise PowerError(f"the SDF holds an IOPATH of a bus bit, which Icarus would stop at: {bus.group(0)}")
    return text


def check_simulation(output, sdf_text, sdf_name):
    """Lines of the simulation other than the testbench's: only known warnings may appear.

    Returns the number of SDF warnings. The header's voltage, process and temperature have no
    typical value, which Icarus reports as an error and which is harmless."""
    header = {index for index, line in enumerate(sdf_text.splitlines(), 1)
              if re.match(r"\s*\((VOLTAGE|PROCESS|TEMPERATURE) ", line)}
    name = re.escape(sdf_name)
    warnings = 0
    for line in output.splitlines():
        if not line.strip() or line.startswith("tb: "):
            continue
        if re.fullmatch(r"VCD info: dumpfile \S+ opened for output\.", line) \
                or re.fullmatch(r"\S+tb_regfile\.v:\d+: \$finish called at \d+ \(\d+\w+\)", line):
            continue
        # Accept the array model's note that each bus path takes its lowest bit's delay
        if line == "sorry: multi-bit module path delays are currently not fully supported." \
                or line.strip() == ": using the LSB delay for all bits.":
            continue
        if re.fullmatch(rf"SDF WARNING: \S*{name}:\d+: TIMINGCHECK not supported\.", line):
            warnings += 1
            continue
        match = re.fullmatch(rf"SDF ERROR: \S*{name}:(\d+): Chosen value not defined\.", line)
        if match and int(match.group(1)) in header:
            continue
        raise PowerError(f"simulation: {line.strip()}")
    return warnings


def read_reads(output, cycles):
    """tb lines of the reads; the run must end with its done line and rdata must never be X."""
    lines = [line for line in output.splitlines() if line.startswith("tb: ")]
    if not lines or not lines[-1].startswith(f"tb: done, {cycles} cycles"):
        raise PowerError("simulation: the testbench did not finish")
    reads = lines[:-1]
    for line in reads:
        match = READ.match(line)
        if not match or not re.fullmatch(r"[0-9a-fxz]{2}", match.group(3)):
            raise PowerError(f"simulation: cannot read the line {line!r}")
        if re.search(r"[xz]", match.group(3)):
            raise PowerError(f"simulation: rdata is {match.group(3)} at cycle {match.group(1)}")
    if len(reads) != cycles - 4:
        raise PowerError(f"simulation: {len(reads)} reads of {cycles - 4}")
    return reads


def compare_reads(gates, reference):
    if len(gates) != len(reference):
        raise PowerError(f"simulation: {len(gates)} reads against {len(reference)} of the RTL")
    for gate, rtl in zip(gates, reference):
        if gate != rtl:
            raise PowerError(f"simulation: the routed netlist reads {gate!r} where the RTL reads {rtl!r}")


def run(command, what, log, **options):
    """Run a tool, keep its output in log and fail on a non-zero exit."""
    done = subprocess.run(command, capture_output=True, text=True, timeout=1800, **options)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode:
        raise PowerError(f"{what} failed with exit code {done.returncode}, see {log}")
    return done


def check_sta_log(text, log):
    for line in text.splitlines():
        if re.match(r"(Warning|Error)\b", line):
            raise PowerError(f"OpenSTA: {line.strip()} (see {log})")


def sta_step(step, build, results, out, period, vcd=None):
    if not shutil.which("sta"):
        raise PowerError("OpenSTA (sta) is not on PATH")
    if "FLOW_HOME" not in os.environ:
        raise PowerError("FLOW_HOME is not set")
    environment = dict(os.environ, STEP=step, BUILD=build, RESULTS=str(results), OUT=str(out), ROOT=str(ROOT),
                       PLATFORM_DIR=str(Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"),
                       JOLATCH_SDC=str(ROOT / "lib" / "jolatch.sdc"), REGFILE_PERIOD=f"{period:g}")
    if vcd:
        environment["VCD"] = str(vcd)
    log = out / f"{step}.log"
    done = run(["sta", "-no_init", "-no_splash", "-exit", str(BLOCK / "power.tcl")], f"OpenSTA's {step} step", log,
               env=environment)
    check_sta_log(done.stdout + done.stderr, log)


def simulate(sources, out, name, plusargs, defines=()):
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        raise PowerError("Icarus Verilog is not on PATH")
    compiled = out / f"{name}.vvp"
    run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-s", "tb_regfile",
         "-o", str(compiled), *defines, *map(str, sources)], f"compiling the {name} simulation", out / f"{name}_compile.log")
    done = run(["vvp", "-n", str(compiled), *plusargs], f"the {name} simulation",
               out / f"{name}.log", cwd=out)
    return done.stdout + done.stderr


def measure(build, folder, period, cycles=1000, seed=1):
    """Every step for one run of one build; the figures, also written to FOLDER/power/power.txt."""
    if build not in BUILDS:
        raise PowerError(f"the build must be one of {', '.join(BUILDS)}, not {build}")
    if not period > 0:
        raise PowerError(f"the period must be positive, not {period:g} ns")
    if cycles < 1000:
        raise PowerError(f"{cycles} cycles are too few: the power needs at least 1000")
    results = results_of(build, folder)
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise PowerError(f"{results / name} is missing")
    out = Path(folder) / "power"
    out.mkdir(parents=True, exist_ok=True)
    print(f"power: {build} build in {folder} at {period:g} ns, {cycles} cycles, seed {seed}", flush=True)

    # Write the typical delays and their copy for Icarus
    start = time.time()
    sta_step("sdf", build, results, out, period)
    sdf = out / "regfile_typ.sdf"
    if not sdf.is_file():
        raise PowerError(f"OpenSTA wrote no {sdf}")
    sim_sdf = out / "regfile_typ_icarus.sdf"
    sim_sdf.write_text(simulation_sdf(sdf.read_text(), build))
    print(f"power: 1/4 SDF at typ written in {time.time() - start:.1f} s", flush=True)

    # Simulate the RTL for the reads that the routed netlist must give
    start = time.time()
    plusargs = [f"+period={period:g}", f"+cycles={cycles}", f"+seed={seed}"]
    reference = read_reads(simulate([BLOCK / "tb_regfile.v", BLOCK / "regfile.v"], out, "rtl", plusargs), cycles)
    print(f"power: 2/4 RTL reference of {len(reference)} reads in {time.time() - start:.1f} s", flush=True)

    # Simulate the routed netlist with the delays, dumping the activity
    start = time.time()
    vcd = out / "regfile.vcd"
    sources = [BLOCK / "tb_regfile.v", results / "6_final.v", *kit_models(out)]
    if build == "macro":
        sources.append(ROOT / "cells" / "jl_array4x8.v")
    output = simulate(sources, out, "gates", [*plusargs, f"+vcd={vcd}"], [f'-DSDF="{sim_sdf}"'])
    warnings = check_simulation(output, sim_sdf.read_text(), sim_sdf.name)
    compare_reads(read_reads(output, cycles), reference)
    if not vcd.is_file():
        raise PowerError(f"the simulation wrote no {vcd}")
    print(f"power: 3/4 gate-level simulation with SDF in {time.time() - start:.1f} s: reads match the RTL, "
          f"{warnings} SDF warnings (TIMINGCHECK not supported)", flush=True)

    # Report the power of that activity
    start = time.time()
    sta_step("power", build, results, out, period, vcd)
    for name in ("annotation.rpt", "power.rpt") + (("array.rpt",) if build == "macro" else ()):
        if not (out / name).is_file():
            raise PowerError(f"OpenSTA wrote no {out / name}")
    annotated = read_annotation((out / "annotation.rpt").read_text())
    design = read_power_report((out / "power.rpt").read_text())["Total"]
    figures = {"period_ns": period, "cycles": cycles, "seed": seed, "annotated_pins": annotated["vcd"]}
    figures.update({f"{part}_mw": design[part] * 1e3 for part in PARTS})
    if build == "macro":
        array = read_instance_report((out / "array.rpt").read_text(), ARRAY, design["total"])
        figures.update({f"array_{part}_mw": array[part] * 1e3 for part in PARTS})
        edges, span = count_edges(vcd.read_text(), f"{SCOPE}.{ARRAY}")
        own, arcs = array_energies()
        hand = hand_energy(edges, own, arcs) / span
        figures["simulated_ns"] = span
        for pin in ("WPH", "WSEL", "WD", "RA", "Q"):
            figures[f"array_edges_{pin.lower()}"] = sum(counts[0] + counts[1] for name, counts in edges.items()
                                                      if re.fullmatch(rf"{pin}(\[\d+\])?", name))
        figures["array_hand_internal_mw"] = hand
        figures["array_ratio"] = check_ratio(figures["array_internal_mw"], hand)
    (out / "power.txt").write_text("".join(f"{name} {value:.6g}\n" for name, value in figures.items()))
    print(f"power: 4/4 power at typ in {time.time() - start:.1f} s: total {figures['total_mw']:.4f} mW "
          f"(internal {figures['internal_mw']:.4f}, switching {figures['switching_mw']:.4f}, "
          f"leakage {figures['leakage_mw']:.6f})", flush=True)
    if build == "macro":
        print(f"power: jl_array4x8 {figures['array_total_mw']:.4f} mW, internal {figures['array_internal_mw']:.4f} mW "
              f"against {hand:.4f} mW by hand, ratio {figures['array_ratio']:.3f}", flush=True)
    print(f"power: wrote {out / 'power.txt'}", flush=True)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="power at typ of one routed register-file build")
    parser.add_argument("build", choices=BUILDS)
    parser.add_argument("--folder", type=Path, required=True, help="the flow's WORK_HOME of the run")
    parser.add_argument("--period", type=float, required=True, help="clock period in ns")
    parser.add_argument("--cycles", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        measure(args.build, args.folder.resolve(), args.period, args.cycles, args.seed)
    except PowerError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
