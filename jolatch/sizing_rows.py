# jl_tglatchr_1 and clock buffer sizing runs

import argparse
import datetime
import os
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field, fields
from pathlib import Path

from jolatch import sizing
from jolatch.sizing import (Corner, Device, SizingError, check_log, greatest_failed, least_margin,
                            least_written, parse_length, parse_number, slowest_write, volts)

ROOT = sizing.ROOT
CELLS = ROOT / "cells"
BENCHES = sizing.BENCHES
BUILD = sizing.BUILD

LATCH = "jl_tglatchr_1"
CLKBUFS = ("jl_clkbuf_1", "jl_clkbuf_4")
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

CORNERS = {**sizing.CORNERS, "ff_hot": Corner("ff_hot", "ff", 1.32, 125)}
LATCH_CORNERS = ("typ", "slow", "fast", "ss_cold", "sf_cold", "sf_hot", "fs_hot", "ff_hot")
CLKBUF_CORNERS = ("typ", "slow", "fast")

# Devices of each schematic and their models
CLKBUF_DEVICES = {
    "XM1N": NMOS, "XM1P": PMOS, "XMTN": NMOS, "XMTP": PMOS, "XM2N": NMOS, "XM2P": PMOS,
    "XM3N": NMOS, "XM3P": PMOS, "XM4N": NMOS, "XM4P": PMOS, "XM5N": NMOS, "XM5P": PMOS,
}
DEVICES = {
    LATCH: {"XMTN": NMOS, "XMTP": PMOS, "XMN": NMOS, "XMP": PMOS, "XMFN": NMOS, "XMFP": PMOS},
    "jl_clkbuf_1": CLKBUF_DEVICES,
    "jl_clkbuf_4": CLKBUF_DEVICES,
}

# Sizes the jl_tglatchr_1 generator accepts, in um
LATCH_WIDTH_LIMITS = {NMOS: (0.30, 0.64), PMOS: (0.30, 0.99)}
FEEDBACK = ("XMFN", "XMFP")
FEEDBACK_LENGTH_LIMITS = (0.13, 1.00)
GATE_LENGTH = 0.13
GRID = sizing.GRID

# The narrowest contacted device of the row generator and the kit's shortest channel
CONTACTED_WIDTH = 0.30
MIN_LENGTH = 0.13

# Clock buffer sizes recommended for the next layout, as NAME: (W, L) in um
RECOMMENDED = {
    "jl_clkbuf_1": {
        "XMTN": (0.80, 0.13), "XMTP": (0.70, 0.13), "XM2P": (0.95, 0.13), "XM3P": (0.95, 0.13),
        "XM4N": (0.40, 0.13), "XM5N": (0.40, 0.13), "XM4P": (0.95, 0.13), "XM5P": (0.95, 0.13),
    },
    "jl_clkbuf_4": {
        "XMTN": (1.60, 0.13), "XM2P": (4.20, 0.13), "XM3P": (4.20, 0.13),
        "XM4N": (1.80, 0.13), "XM5N": (1.80, 0.13), "XM4P": (4.20, 0.13), "XM5P": (4.20, 0.13),
    },
}

# Bench settings, written over the "set" lines of each deck
WIDTH_MAX = 2e-9
STEPS = 11
WRITE_SETTINGS = {"width_max": WIDTH_MAX, "steps": STEPS}
LOADS = (1e-15, 2e-15, 5e-15, 10e-15, 20e-15, 30e-15, 50e-15, 100e-15)
PERIOD = 1e-9
START = 3e-9


def phase_settings(loads=LOADS):
    return {"loads": "( " + " ".join(f"{load:.6g}" for load in loads) + " )", "start": START}


# Judged limits
HIGH = 0.9
LOW = 0.1
CLOCK_WIDTH_TOLERANCE = 1e-12
DUTY_LIMITS = (48.0, 52.0)
SKEW_LIMIT = 10e-12
CROSSING_LIMITS = (40.0, 60.0)
PERIOD_TOLERANCE = 1e-12
# RS[0] of the 4x8 array, which the strongest drive must reach
ARRAY_LINE_LOAD = 30e-15

TRIAL_FIELDS = ("step", "width", "clock_width", "clockn_width", "x_end", "qn_end")
POINT_FIELDS = (
    "index", "load", "half", "ck_rise", "ck_fall", "ck_next", "a_fall", "b_rise", "a_rise", "b_fall",
    "ckp_rise", "ckn_fall", "ckp_fall", "ckn_rise", "ckp_next", "ckn_next", "cross_rise", "cross_fall",
    "ckp_low", "ckp_high", "ckn_low", "ckn_high",
)
SHORT_FIELDS = ("index", "load", "half", "ckp_low", "ckp_high", "ckn_low", "ckn_high")
HOLD_VALUES = ("vm", "hold1_x", "hold1_qn", "hold1_d", "hold0_x", "hold0_qn", "hold0_d")


@dataclass(frozen=True)
class BenchFormat:
    scalars: tuple
    rows: dict = field(default_factory=dict)


PHASE_FORMAT = BenchFormat((), {"point": POINT_FIELDS, "short": SHORT_FIELDS})
FORMATS = {
    "tglatchr_write1": BenchFormat(("vm", "fight_x"), {"trial": TRIAL_FIELDS}),
    "tglatchr_write0": BenchFormat(("vm", "fight_x"), {"trial": TRIAL_FIELDS}),
    "tglatchr_hold": BenchFormat(HOLD_VALUES),
    "clkbuf_1_phase": PHASE_FORMAT,
    "clkbuf_4_phase": PHASE_FORMAT,
}


@dataclass
class Output:
    values: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)


@dataclass(frozen=True)
class Trial:
    step: int
    width: float
    clock_width: float
    clockn_width: float
    x_end: float
    qn_end: float


@dataclass
class WriteFigures:
    bench: str
    corner: Corner
    vm: float
    fight_x: float
    margin: float
    min_width: float | None
    max_fail: float | None
    trials: int
    seconds: float = 0.0


@dataclass
class HoldFigures:
    corner: Corner
    vm: float
    hold1_x: float
    hold1_qn: float
    hold0_x: float
    hold0_qn: float
    margin1: float
    margin0: float
    holds1: bool
    holds0: bool
    seconds: float = 0.0


@dataclass
class PhasePoint:
    cell: str
    variant: str
    corner: Corner
    load: float
    ck_duty: float
    ckp_duty: float
    ckn_duty: float
    skew_rise: float
    skew_fall: float
    crossing_rise: float
    crossing_fall: float
    inv1_rise: float
    inv1_fall: float
    tg_rise: float
    tg_fall: float
    delay_rise: float
    delay_fall: float
    faults: tuple = ()

    @property
    def passed(self):
        return not self.faults and not limit_misses(self)


@dataclass
class PhaseFigures:
    cell: str
    variant: str
    corner: Corner
    points: list
    seconds: float = 0.0


# Schematic sizes

def read_sizes(text, cell):
    return sizing.read_cell_sizes(text, cell, DEVICES[cell])


def grid_problems(device):
    return [f"{device.name} {label} {value:.4g} um is off the {GRID} um grid"
            for label, value in (("W", device.width), ("L", device.length)) if not sizing.on_grid(value)]


def latch_size_problems(devices):
    problems = []
    for device in devices.values():
        low, high = LATCH_WIDTH_LIMITS[device.model]
        if not low - 1e-9 <= device.width <= high + 1e-9:
            problems.append(f"{device.name} W {device.width:.4g} um is outside {low} to {high} um")
        if device.name in FEEDBACK:
            low, high = FEEDBACK_LENGTH_LIMITS
            if not low - 1e-9 <= device.length <= high + 1e-9:
                problems.append(f"{device.name} L {device.length:.4g} um is outside {low} to {high} um")
        elif abs(device.length - GATE_LENGTH) > 1e-9:
            problems.append(f"{device.name} L {device.length:.4g} um is not the drawn {GATE_LENGTH} um")
        problems += grid_problems(device)
    return problems


def clkbuf_size_problems(devices):
    problems = []
    for device in devices.values():
        if device.width < CONTACTED_WIDTH - 1e-9:
            problems.append(f"{device.name} W {device.width:.4g} um is below {CONTACTED_WIDTH} um")
        if device.length < MIN_LENGTH - 1e-9:
            problems.append(f"{device.name} L {device.length:.4g} um is below {MIN_LENGTH} um")
        problems += grid_problems(device)
    return problems


def size_problems(cell, devices):
    return latch_size_problems(devices) if cell == LATCH else clkbuf_size_problems(devices)


def parse_size_option(text):
    match = re.fullmatch(r"(\w+):(\w+)=([0-9.]+)/([0-9.]+)", text)
    if not match or match.group(1) not in DEVICES:
        raise argparse.ArgumentTypeError(f"expected CELL:NAME=W/L in um, got {text!r}")
    return match.group(1), match.group(2).upper(), (float(match.group(3)), float(match.group(4)))


# ngspice runs

def prepare_run(bench, corner, cells, folder, settings=None, deck=None):
    paths = sizing.kit_paths()
    if deck is None:
        deck = (BENCHES / f"{bench}.cir").read_text()
    deck = sizing.apply_settings(deck, settings or {})

    # clear the folder of an earlier run
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # write deck, corner and cells beside the kit's spiceinit
    shutil.copy(paths["spiceinit"], folder / ".spiceinit")
    (folder / f"{bench}.cir").write_text(deck)
    includes = ""
    for cell, text in cells.items():
        (folder / f"{cell}.spice").write_text(text)
        includes += f".include {cell}.spice\n"
    (folder / "corner.inc").write_text(
        f"* corner {corner.name}\n"
        f".lib cornerMOSlv.lib mos_{corner.process}\n"
        f".param vdd={corner.vdd}\n"
        f".temp {corner.temp}\n"
        f"{includes}"
        f".include {paths['stdcells']}\n"
    )
    return folder / f"{bench}.cir"


def parse_output(bench, stdout, stderr, returncode=0):
    check_log(stdout, stderr, returncode)
    form = FORMATS[bench]

    # collect the bench's own lines
    output = Output()
    done = False
    for line in stdout.splitlines():
        if not line.startswith(bench + "."):
            continue
        match = re.fullmatch(rf"{re.escape(bench)}\.(\w+) =(.*)", line.strip())
        if not match:
            raise SizingError(f"cannot parse {line!r}")
        name, value = match.groups()
        if name == "done":
            if done or parse_number(value.strip(), line) != 1:
                raise SizingError(f"unexpected {line!r}")
            done = True
        elif name in form.rows:
            names = form.rows[name]
            words = value.split()
            if len(words) != len(names):
                raise SizingError(f"a {name} needs {len(names)} fields, got {len(words)}: {line!r}")
            numbers = [parse_number(word, line) for word in words]
            if numbers[0] != int(numbers[0]):
                raise SizingError(f"{names[0]} is not a whole number: {line!r}")
            output.rows.append({"kind": name, **dict(zip(names, numbers))})
        elif name in form.scalars:
            if name in output.values:
                raise SizingError(f"{name} printed twice")
            output.values[name] = parse_number(value.strip(), line)
        else:
            raise SizingError(f"unknown result {name!r} in {line!r}")

    # demand every figure of the bench
    for name in form.scalars:
        if name not in output.values:
            raise SizingError(f"{bench} printed no {name}")
    if form.rows and not output.rows:
        raise SizingError(f"{bench} printed no {' or '.join(form.rows)}")
    if not done:
        raise SizingError(f"{bench} printed no done")
    return output


def run_output(bench, corner, cells, folder, settings):
    deck = prepare_run(bench, corner, cells, folder, settings)
    return parse_output(bench, *sizing.run_ngspice(deck))


# Write through the transmission gate

def is_written(bench, trial, vdd):
    if bench == "tglatchr_write1":
        return trial.x_end >= HIGH * vdd and trial.qn_end <= LOW * vdd
    return trial.x_end <= LOW * vdd and trial.qn_end >= HIGH * vdd




def replay_bisection(bench, trials, vdd, width_max=WIDTH_MAX, steps=STEPS):
    if not trials:
        raise SizingError("no trial to judge")
    written = [is_written(bench, trial, vdd) for trial in trials]
    expected = steps + 1 if written[0] else 1
    if len(trials) != expected:
        raise SizingError(f"expected {expected} trials, got {len(trials)}")

    # follow the deck's bisection with this side's judgement
    low, high = 0.0, width_max
    width = width_max
    for index, trial in enumerate(trials):
        if trial.step != index:
            raise SizingError(f"trial {index} is numbered {trial.step}")
        if abs(trial.width - width) > 1e-5 * width:
            raise SizingError(f"trial {index} ran {trial.width:.6g} s where the bisection gives {width:.6g} s")
        for label, measured in (("CLK was high", trial.clock_width), ("CLKN was low", trial.clockn_width)):
            if abs(measured - trial.width) > CLOCK_WIDTH_TOLERANCE:
                raise SizingError(f"trial {index}: {label} {measured:.6g} s, asked {trial.width:.6g} s")
        if written[index]:
            high = trial.width
        else:
            low = trial.width
        width = (low + high) / 2

    return least_written(trials, written), greatest_failed(trials, written)


def evaluate_write(bench, corner, output, width_max=WIDTH_MAX, steps=STEPS):
    values = output.values
    trials = [Trial(int(row["step"]), *(row[name] for name in TRIAL_FIELDS[1:])) for row in output.rows]
    if bench == "tglatchr_write1":
        margin = values["fight_x"] - values["vm"]
    else:
        margin = values["vm"] - values["fight_x"]
    min_width, max_fail = replay_bisection(bench, trials, corner.vdd, width_max, steps)
    return WriteFigures(bench, corner, values["vm"], values["fight_x"], margin, min_width, max_fail, len(trials))


def write_problems(figures):
    label = f"{figures.bench} {figures.corner.name}"
    found = []
    if figures.margin <= 0:
        found.append(f"{label}: X against the feedback {figures.fight_x:.3f} V does not pass "
                     f"the threshold {figures.vm:.3f} V")
    if figures.min_width is None:
        found.append(f"{label}: no write with a {WIDTH_MAX * 1e9:g} ns pulse")
    return found




# Retention in DC

def evaluate_hold(corner, output):
    values = output.values
    vdd = corner.vdd
    return HoldFigures(
        corner, values["vm"], values["hold1_x"], values["hold1_qn"], values["hold0_x"], values["hold0_qn"],
        margin1=values["hold1_x"] - values["vm"], margin0=values["vm"] - values["hold0_x"],
        holds1=values["hold1_x"] >= HIGH * vdd and values["hold1_qn"] <= LOW * vdd,
        holds0=values["hold0_x"] <= LOW * vdd and values["hold0_qn"] >= HIGH * vdd)


def hold_problems(figures):
    found = []
    for level, holds, x, qn in ((1, figures.holds1, figures.hold1_x, figures.hold1_qn),
                                (0, figures.holds0, figures.hold0_x, figures.hold0_qn)):
        if not holds:
            found.append(f"tglatchr_hold {figures.corner.name}: a {level} is not held "
                         f"(X {x:.3f} V, QN {qn:.3f} V)")
    return found


def least_hold_margin(all_figures):
    return min(all_figures, key=lambda item: min(item.margin1, item.margin0))


# Phase of the clock buffers

def percent(part, whole):
    return 100 * part / whole if whole > 0 else float("nan")


def swing_faults(row, vdd):
    return [f"{name.upper()} swings only {row[f'{name}_low']:.3f} to {row[f'{name}_high']:.3f} V"
            for name in ("ckp", "ckn") if row[f"{name}_low"] > LOW * vdd or row[f"{name}_high"] < HIGH * vdd]


def short_point(cell, variant, corner, row):
    faults = swing_faults(row, 2 * row["half"])
    if not faults:
        raise SizingError(f"{cell} {corner.name}: the deck skipped {row['load']:.4g} F, "
                          f"whose outputs swing rail to rail")
    figures = [item.name for item in fields(PhasePoint) if item.type in (float, "float")]
    return PhasePoint(cell, variant, corner, row["load"], faults=tuple(faults),
                      **{name: float("nan") for name in figures if name != "load"})


def evaluate_point(cell, variant, corner, row):
    vdd = 2 * row["half"]
    if abs(vdd - corner.vdd) > 1e-6:
        raise SizingError(f"{cell} {corner.name}: the deck ran at {vdd:.4g} V, expected {corner.vdd:.4g} V")
    if row.get("kind") == "short":
        return short_point(cell, variant, corner, row)

    # judge whether the point can be measured at all
    faults = swing_faults(row, vdd)
    ck_period = row["ck_next"] - row["ck_rise"]
    if abs(ck_period - PERIOD) > PERIOD_TOLERANCE:
        raise SizingError(f"{cell} {corner.name}: CK period {ck_period:.6g} s, expected {PERIOD:.6g} s")
    ckp_period = row["ckp_next"] - row["ckp_rise"]
    ckn_period = row["ckn_next"] - row["ckn_fall"]
    for name, period in (("CKP", ckp_period), ("CKN", ckn_period)):
        if abs(period - ck_period) > PERIOD_TOLERANCE:
            faults.append(f"{name} period {period * 1e12:.1f} ps is not the clock's")
    delays = {"ckp_rise": row["ckp_rise"] - row["ck_rise"], "ckn_fall": row["ckn_fall"] - row["ck_rise"],
              "ckp_fall": row["ckp_fall"] - row["ck_fall"], "ckn_rise": row["ckn_rise"] - row["ck_fall"]}
    for name, delay in delays.items():
        if not 0 < delay < PERIOD:
            faults.append(f"{name} follows CK by {delay * 1e12:.1f} ps")

    return PhasePoint(
        cell, variant, corner, row["load"],
        ck_duty=percent(row["ck_fall"] - row["ck_rise"], ck_period),
        ckp_duty=percent(row["ckp_fall"] - row["ckp_rise"], ckp_period),
        ckn_duty=percent(row["ckn_next"] - row["ckn_rise"], ckn_period),
        skew_rise=row["ckp_rise"] - row["ckn_fall"],
        skew_fall=row["ckp_fall"] - row["ckn_rise"],
        crossing_rise=100 * row["cross_rise"] / vdd,
        crossing_fall=100 * row["cross_fall"] / vdd,
        inv1_rise=row["a_fall"] - row["ck_rise"], inv1_fall=row["a_rise"] - row["ck_fall"],
        tg_rise=row["b_rise"] - row["ck_rise"], tg_fall=row["b_fall"] - row["ck_fall"],
        delay_rise=delays["ckp_rise"], delay_fall=delays["ckp_fall"],
        faults=tuple(faults))


def limit_misses(point):
    found = []
    for name, duty in (("CKP", point.ckp_duty), ("CKN", point.ckn_duty)):
        if not DUTY_LIMITS[0] <= duty <= DUTY_LIMITS[1]:
            found.append(f"{name} duty {duty:.2f}%")
    for edge, skew in (("rising", point.skew_rise), ("falling", point.skew_fall)):
        if abs(skew) > SKEW_LIMIT:
            found.append(f"skew {skew * 1e12:.1f} ps on the {edge} edge")
    for edge, level in (("rising", point.crossing_rise), ("falling", point.crossing_fall)):
        if not CROSSING_LIMITS[0] <= level <= CROSSING_LIMITS[1]:
            found.append(f"crossing {level:.1f}% on the {edge} edge")
    return found


def evaluate_phase(cell, variant, corner, output, loads=LOADS):
    if len(output.rows) != len(loads):
        raise SizingError(f"{cell} {corner.name}: {len(output.rows)} loads run, expected {len(loads)}")
    points = []
    for index, (row, load) in enumerate(zip(output.rows, loads)):
        if row["index"] != index or abs(row["load"] - load) > 1e-6 * load:
            raise SizingError(f"{cell} {corner.name}: point {index} ran {row['load']:.4g} F, expected {load:.4g} F")
        points.append(evaluate_point(cell, variant, corner, row))
    return points


def loads_passed(points, corners=CLKBUF_CORNERS):
    by_load = {}
    for point in points:
        by_load.setdefault(point.load, {})[point.corner.name] = point
    passed = {}
    for load in sorted(by_load):
        if sorted(by_load[load]) != sorted(corners):
            raise SizingError(f"{load * 1e15:g} fF was run at {sorted(by_load[load])}, expected {sorted(corners)}")
        passed[load] = all(point.passed for point in by_load[load].values())
    return passed


def max_capacitance(points, corners=CLKBUF_CORNERS):
    greatest = None
    for load, passed in loads_passed(points, corners).items():
        if not passed:
            break
        greatest = load
    return greatest


def largest_passing_load(points, corners=CLKBUF_CORNERS):
    passing = [load for load, passed in loads_passed(points, corners).items() if passed]
    return max(passing) if passing else None


def worst_skew(points):
    return max(points, key=lambda point: max(abs(point.skew_rise), abs(point.skew_fall)))


def worst_duty(points):
    return max(points, key=lambda point: max(abs(point.ckp_duty - 50), abs(point.ckn_duty - 50)))


def worst_crossing(points):
    return max(points, key=lambda point: max(abs(point.crossing_rise - 50), abs(point.crossing_fall - 50)))


# Jobs

def bench_of(cell):
    return cell.removeprefix("jl_") + "_phase"


def run_write(bench, corner_name, cells, build=BUILD):
    start = time.monotonic()
    corner = CORNERS[corner_name]
    output = run_output(bench, corner, cells, build / f"{bench}_{corner_name}", WRITE_SETTINGS)
    figures = evaluate_write(bench, corner, output)
    figures.seconds = time.monotonic() - start
    return figures


def run_hold(corner_name, cells, build=BUILD):
    start = time.monotonic()
    corner = CORNERS[corner_name]
    output = run_output("tglatchr_hold", corner, cells, build / f"tglatchr_hold_{corner_name}", {})
    figures = evaluate_hold(corner, output)
    figures.seconds = time.monotonic() - start
    return figures


def run_phase(cell, variant, corner_name, cells, build=BUILD):
    start = time.monotonic()
    corner = CORNERS[corner_name]
    bench = bench_of(cell)
    output = run_output(bench, corner, cells, build / f"{bench}_{variant}_{corner_name}", phase_settings())
    figures = PhaseFigures(cell, variant, corner, evaluate_phase(cell, variant, corner, output))
    figures.seconds = time.monotonic() - start
    return figures


def describe(result):
    if isinstance(result, WriteFigures):
        return (f"{result.bench} {result.corner.name}: margin {result.margin:.3f} V, "
                f"shortest pulse {picoseconds(result.min_width)} ps, {result.trials} trials")
    if isinstance(result, HoldFigures):
        return (f"tglatchr_hold {result.corner.name}: held 1 at {result.hold1_x:.3f} V, "
                f"held 0 at {result.hold0_x:.3f} V")
    passed = sum(point.passed for point in result.points)
    return (f"{bench_of(result.cell)} {result.variant} {result.corner.name}: "
            f"{passed} of {len(result.points)} loads pass")


# Tables



def picoseconds(value):
    return "none" if value is None else fixed(value * 1e12, 1)


def fixed(value, digits):
    return "-" if value != value else f"{value:.{digits}f}"


def femtofarads(value):
    return "none" if value is None else f"{value * 1e15:g}"


def corner_columns(corner):
    return (corner.name, corner.process, f"{corner.vdd:.2f}", f"{corner.temp:g}")


def write_rows(all_figures, bench):
    rows = [("Corner", "Process", "VDD (V)", "Temp (C)", "VM (V)", "X against feedback (V)", "Margin (V)",
             "Shortest pulse (ps)")]
    for figures in all_figures:
        if figures.bench == bench:
            rows.append((*corner_columns(figures.corner), volts(figures.vm), volts(figures.fight_x),
                         volts(figures.margin), picoseconds(figures.min_width)))
    return rows


def hold_rows(all_figures):
    rows = [("Corner", "Process", "VDD (V)", "Temp (C)", "VM (V)", "X of 1 (V)", "QN of 1 (V)", "Margin of 1 (V)",
             "X of 0 (V)", "QN of 0 (V)", "Margin of 0 (V)")]
    for figures in all_figures:
        rows.append((*corner_columns(figures.corner), volts(figures.vm), volts(figures.hold1_x),
                     volts(figures.hold1_qn), volts(figures.margin1), volts(figures.hold0_x),
                     volts(figures.hold0_qn), volts(figures.margin0)))
    return rows


def miss_kinds(point):
    kinds = []
    for text in list(point.faults) + limit_misses(point):
        for keyword, kind in (("swing", "swing"), ("period", "period"), ("follows", "delay"), ("duty", "duty"),
                              ("skew", "skew"), ("crossing", "crossing")):
            if keyword in text and "nan" not in text and kind not in kinds:
                kinds.append(kind)
    return kinds


def phase_rows(points):
    rows = [("Load (fF)", "Corner", "CK duty (%)", "CKP duty (%)", "CKN duty (%)", "Skew rise (ps)",
             "Skew fall (ps)", "Cross rise (%)", "Cross fall (%)", "INV1-TG rise (ps)", "INV1-TG fall (ps)",
             "CK to CKP (ps)", "Result")]
    for point in sorted(points, key=lambda point: (point.load, CLKBUF_CORNERS.index(point.corner.name))):
        kinds = miss_kinds(point)
        rows.append((femtofarads(point.load), point.corner.name, fixed(point.ck_duty, 2), fixed(point.ckp_duty, 2),
                     fixed(point.ckn_duty, 2), picoseconds(point.skew_rise), picoseconds(point.skew_fall),
                     fixed(point.crossing_rise, 1), fixed(point.crossing_fall, 1),
                     picoseconds(point.inv1_rise - point.tg_rise), picoseconds(point.inv1_fall - point.tg_fall),
                     picoseconds(point.delay_rise), "pass" if not kinds else "miss: " + ", ".join(kinds)))
    return rows


def sizes_rows(devices_by_variant):
    variants = list(devices_by_variant)
    names = list(next(iter(devices_by_variant.values())))
    rows = [("Device", "Model", *(f"{variant} W/L (um)" for variant in variants))]
    for name in names:
        first = devices_by_variant[variants[0]][name]
        rows.append((name, first.model, *(f"{devices_by_variant[variant][name].width:.3f}/"
                                          f"{devices_by_variant[variant][name].length:.3f}" for variant in variants)))
    return rows


# Command

def cell_texts(overrides):
    texts = {cell: (CELLS / f"{cell}.spice").read_text() for cell in DEVICES}
    variants = {LATCH: {"schematic": sizing.resize(texts[LATCH], overrides.get(LATCH, {}))}}
    for cell in CLKBUFS:
        variants[cell] = {
            "schematic": texts[cell],
            "recommended": sizing.resize(texts[cell], {**RECOMMENDED[cell], **overrides.get(cell, {})}),
        }
    return variants


def jobs_for(groups, variants):
    jobs = []
    if "tglatchr" in groups:
        cells = {LATCH: variants[LATCH]["schematic"]}
        jobs += [(run_write, (bench, corner, cells)) for bench in ("tglatchr_write1", "tglatchr_write0")
                 for corner in LATCH_CORNERS]
        jobs += [(run_hold, (corner, cells)) for corner in LATCH_CORNERS]
    for variant in ("schematic", "recommended"):
        if f"clkbuf_{variant}" in groups:
            jobs += [(run_phase, (cell, variant, corner, {cell: variants[cell][variant]}))
                     for cell in CLKBUFS for corner in CLKBUF_CORNERS]
    return jobs


def main(argv=None):
    groups = ("tglatchr", "clkbuf_schematic", "clkbuf_recommended")
    parser = argparse.ArgumentParser(prog="python3 -m jolatch.sizing_rows",
                                     description=f"Size {LATCH} and the clock buffers on their schematics in ngspice.")
    parser.add_argument("--size", action="append", type=parse_size_option, default=[], metavar="CELL:NAME=W/L",
                        help="try another size in um, for example jl_tglatchr_1:XMFN=0.30/0.80")
    parser.add_argument("--only", action="append", choices=groups, help="run only this group (repeatable)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)) or 1)
    parser.add_argument("--build", type=Path, default=BUILD)
    arguments = parser.parse_args(argv)
    selected = tuple(arguments.only or groups)
    start = time.monotonic()

    # read and check the sizes
    overrides = {}
    for cell, name, size in arguments.size:
        overrides.setdefault(cell, {})[name] = size
    variants = cell_texts(overrides)
    devices = {cell: {variant: read_sizes(text, cell) for variant, text in texts.items()}
               for cell, texts in variants.items()}
    found = []
    for cell, by_variant in devices.items():
        print(cell)
        for row in sizes_rows(by_variant)[1:]:
            print("  " + "  ".join(row))
        for variant, devices_of in by_variant.items():
            found += [f"{cell} {variant}: {problem}" for problem in size_problems(cell, devices_of)]
    if found:
        raise SizingError("; ".join(found))

    # run one ngspice process per job
    jobs = jobs_for(selected, variants)
    workers = max(1, min(arguments.workers, len(jobs)))
    print(f"running {len(jobs)} ngspice jobs on {workers} workers in {arguments.build}", flush=True)
    results = [None] * len(jobs)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(function, *job_arguments, arguments.build): index
                   for index, (function, job_arguments) in enumerate(jobs)}
        for done, future in enumerate(as_completed(futures), 1):
            result = future.result()
            results[futures[future]] = result
            print(f"[{done}/{len(jobs)}] {describe(result)}, {result.seconds:.1f} s", flush=True)

    # print the tables and keep a copy for the user guide
    writes = [result for result in results if isinstance(result, WriteFigures)]
    holds = [result for result in results if isinstance(result, HoldFigures)]
    phases = [result for result in results if isinstance(result, PhaseFigures)]
    sections = [(f"{LATCH} sizes", sizes_rows(devices[LATCH]))]
    if writes:
        for bench in ("tglatchr_write1", "tglatchr_write0"):
            sections.append((bench, write_rows(writes, bench)))
        sections.append(("tglatchr_hold", hold_rows(holds)))
    summary = {}
    for cell in CLKBUFS:
        sections.append((f"{cell} sizes", sizes_rows(devices[cell])))
        for variant in ("schematic", "recommended"):
            points = [point for result in phases if result.cell == cell and result.variant == variant
                      for point in result.points]
            if points:
                sections.append((f"{cell} {variant}", phase_rows(points)))
                summary[cell, variant] = points
    stamp = datetime.date.today().isoformat()
    text = f"made on {stamp} by python3 -m jolatch.sizing_rows\n\n" + "\n".join(
        f"{title}\n\n{sizing.rst_table(rows)}" for title, rows in sections)
    print(text, end="")
    arguments.build.mkdir(parents=True, exist_ok=True)
    (arguments.build / "summary_rows.rst").write_text(text)

    # judge the latch
    found = []
    if writes:
        for bench in ("tglatchr_write1", "tglatchr_write0"):
            of_bench = [figures for figures in writes if figures.bench == bench]
            slowest = slowest_write(of_bench)
            tightest = least_margin(of_bench)
            print(f"{bench}: slowest write {picoseconds(slowest.min_width)} ps at {slowest.corner.name}, "
                  f"least margin {volts(tightest.margin)} V at {tightest.corner.name}")
        tightest = least_hold_margin(holds)
        print(f"tglatchr_hold: least margin to VM {volts(min(tightest.margin1, tightest.margin0))} V "
              f"at {tightest.corner.name}")
        found += [problem for figures in writes for problem in write_problems(figures)]
        found += [problem for figures in holds for problem in hold_problems(figures)]

    # judge the clock buffers
    for (cell, variant), points in summary.items():
        greatest = max_capacitance(points)
        largest = largest_passing_load(points)
        line = f"{cell} {variant}: max_capacitance {femtofarads(greatest)}{'' if greatest is None else ' fF'}"
        if largest != greatest:
            line += f", although {femtofarads(largest)} fF passes"
        covered = [point for point in points if greatest is not None and point.load <= greatest]
        if covered:
            skew, duty, crossing = worst_skew(covered), worst_duty(covered), worst_crossing(covered)
            line += (f"; up to it the worst skew is {picoseconds(skew.skew_rise)}/{picoseconds(skew.skew_fall)} ps "
                     f"({femtofarads(skew.load)} fF {skew.corner.name}), duty {duty.ckp_duty:.2f}/{duty.ckn_duty:.2f}% "
                     f"({femtofarads(duty.load)} fF {duty.corner.name}), crossing {crossing.crossing_rise:.1f}/"
                     f"{crossing.crossing_fall:.1f}% ({femtofarads(crossing.load)} fF {crossing.corner.name})")
        print(line)
        if variant != "recommended":
            continue
        if greatest is None:
            found.append(f"{cell} recommended: misses a limit at {femtofarads(LOADS[0])} fF")
        elif cell == CLKBUFS[-1] and greatest < ARRAY_LINE_LOAD:
            found.append(f"{cell} recommended: max_capacitance {femtofarads(greatest)} fF is below "
                         f"the {femtofarads(ARRAY_LINE_LOAD)} fF of RS[0]")

    for problem in found:
        print(f"FAIL {problem}")
    print(f"{len(results)} ngspice runs, "
          f"{sum(result.trials for result in writes)} write trials, "
          f"{sum(len(result.points) for result in phases)} clock buffer loads, "
          f"wall time {time.monotonic() - start:.1f} s")
    print("sizing failed" if found else "sizing passed")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
