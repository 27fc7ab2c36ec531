# jl_latch4t_1 sizing runs

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .characterise import CORNERS as LIBERTY_CORNERS, Corner

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "jl_latch4t_1.spice"
BENCHES = ROOT / "benches" / "sizing"
BUILD = ROOT / "build" / "sizing"

CELL_NAME = "jl_latch4t_1"
PDK = "ihp-sg13g2"


CORNERS = {
    **LIBERTY_CORNERS,
    "ss_cold": Corner("ss_cold", "ss", 1.08, -40),
    "sf_cold": Corner("sf_cold", "sf", 1.08, -40),
    "fs_hot": Corner("fs_hot", "fs", 1.20, 125),
    "sf_hot": Corner("sf_hot", "sf", 1.20, 125),
}

# Bench and corners of every job, one ngspice process each
JOBS = (
    [("latch4t_write1", name) for name in ("typ", "slow", "fast", "ss_cold", "sf_cold")]
    + [("latch4t_write0", name) for name in ("fs_hot", "sf_hot")]
)

# Devices of the schematic and their models
DEVICES = {
    "XMPASS": "sg13_lv_nmos",
    "XMN": "sg13_lv_nmos",
    "XMP": "sg13_lv_pmos",
    "XMREST": "sg13_lv_pmos",
}

# Sizes the layout generator accepts, in um
WIDTH_LIMITS = {"sg13_lv_nmos": (0.30, 0.78), "sg13_lv_pmos": (0.30, 1.29)}
LENGTH_LIMITS = (0.13, 1.00)
GRID = 0.005

# Bisection settings, written over the "set" lines of each deck
WIDTH_MAX = 8e-9
STEPS = 12
SETTINGS = {"width_max": WIDTH_MAX, "steps": STEPS}

# Judged limits
WRITE1_PULSE_LIMIT = 2e-9
HIGH = 0.9
LOW = 0.1
CLOCK_WIDTH_TOLERANCE = 1e-12

UNITS = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    width: float
    length: float


@dataclass(frozen=True)
class Trial:
    step: int
    width: float
    clock_width: float
    x_end: float
    qn_end: float


@dataclass
class Output:
    values: dict = field(default_factory=dict)
    trials: list = field(default_factory=list)


@dataclass
class Figures:
    bench: str
    corner: Corner
    vm: float
    level: float
    margin: float
    hold_x: float
    hold_qn: float
    holds: bool
    min_width: float | None
    max_fail: float | None
    trials: int
    seconds: float = 0.0


def parse_length(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in UNITS:
        raise SizingError(f"cannot read the length {text!r}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def read_cell_sizes(text, cell, expected):
    """Devices of one subcircuit by name; every expected device, of its model, exactly once."""
    devices = {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if not keyword.startswith("x") or len(words) < 6:
            raise SizingError(f"unexpected line in {cell}: {line.strip()}")
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in params or "l" not in params:
            raise SizingError(f"{words[0]} has no w= or l=")
        if words[0] in devices:
            raise SizingError(f"{words[0]} appears twice in {cell}")
        devices[words[0]] = Device(words[0], words[5], parse_length(params["w"]), parse_length(params["l"]))
    if set(devices) != set(expected):
        raise SizingError(f"{cell} holds {sorted(devices)}, expected {sorted(expected)}")
    for name, model in expected.items():
        if devices[name].model != model:
            raise SizingError(f"{name} is {devices[name].model}, expected {model}")
    return devices


def read_sizes(text):
    return read_cell_sizes(text, CELL_NAME, DEVICES)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def size_problems(devices):
    problems = []
    for device in devices.values():
        low, high = WIDTH_LIMITS[device.model]
        if not low - 1e-9 <= device.width <= high + 1e-9:
            problems.append(f"{device.name} W {device.width:.4g} um is outside {low} to {high} um")
        if not LENGTH_LIMITS[0] - 1e-9 <= device.length <= LENGTH_LIMITS[1] + 1e-9:
            problems.append(
                f"{device.name} L {device.length:.4g} um is outside {LENGTH_LIMITS[0]} to {LENGTH_LIMITS[1]} um")
        for label, value in (("W", device.width), ("L", device.length)):
            if not on_grid(value):
                problems.append(f"{device.name} {label} {value:.4g} um is off the {GRID} um grid")
    return problems


def resize(text, sizes):
    lines = text.splitlines(keepends=True)
    for name, (width, length) in sizes.items():
        pattern = re.compile(rf"^({re.escape(name)}\s.*?\bw=)\S+(\s.*?\bl=)\S+", re.IGNORECASE)
        hits = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(hits) != 1:
            raise SizingError(f"{name} found {len(hits)} times in the schematic")
        lines[hits[0]] = pattern.sub(rf"\g<1>{width:.3f}u\g<2>{length:.3f}u", lines[hits[0]])
    return "".join(lines)


def parse_size_option(text):
    match = re.fullmatch(r"(\w+)=([0-9.]+)/([0-9.]+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"expected NAME=W/L in um, got {text!r}")
    return match.group(1).upper(), (float(match.group(2)), float(match.group(3)))


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")
    kit = Path(pdk_root) / PDK
    paths = {
        "spiceinit": kit / "libs.tech" / "ngspice" / ".spiceinit",
        "models": kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib",
        "stdcells": kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice",
    }
    for path in paths.values():
        if not path.is_file():
            raise SizingError(f"missing kit file {path}")
    return paths


def apply_settings(deck, settings):
    for name, value in settings.items():
        pattern = re.compile(rf"^set {name} = .*$", re.MULTILINE)
        if len(pattern.findall(deck)) != 1:
            raise SizingError(f"the deck does not set {name} exactly once")
        deck = pattern.sub(f"set {name} = {value}", deck)
    return deck


def prepare_run(bench, corner, cell_text, folder, settings=None, deck=None):
    paths = kit_paths()
    if deck is None:
        deck = (BENCHES / f"{bench}.cir").read_text()
    deck = apply_settings(deck, settings or {})

    # clear the folder of an earlier run
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # write deck, corner and cell beside the kit's spiceinit
    shutil.copy(paths["spiceinit"], folder / ".spiceinit")
    (folder / f"{bench}.cir").write_text(deck)
    (folder / f"{CELL_NAME}.spice").write_text(cell_text)
    (folder / "corner.inc").write_text(
        f"* corner {corner.name}\n"
        f".lib cornerMOSlv.lib mos_{corner.process}\n"
        f".param vdd={corner.vdd}\n"
        f".temp {corner.temp}\n"
        f".include {CELL_NAME}.spice\n"
        f".include {paths['stdcells']}\n"
    )
    return folder / f"{bench}.cir"


def run_ngspice(deck):
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=PDK)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
        capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (deck.parent / "ngspice.out").write_text(result.stdout)
    (deck.parent / "ngspice.err").write_text(result.stderr)
    return result.stdout, result.stderr, result.returncode


def parse_number(text, line):
    try:
        return float(text)
    except ValueError:
        raise SizingError(f"not a number in {line!r}") from None


def check_log(stdout, stderr, returncode=0):
    """Stop on a non-zero exit and on every error or warning that ngspice prints."""
    if returncode != 0:
        raise SizingError(f"ngspice exited with {returncode}")

    # Reject every error or warning ngspice reports. A failed gmin stepping is let
    # through only when a later stepping of the same operating point completes.
    for text in (stdout, stderr):
        stepping = None
        for line in text.splitlines():
            if re.fullmatch(r"Warning: (Dynamic|True) gmin stepping failed", line.strip()):
                stepping = line.strip()
            elif re.fullmatch(r"Note: (Dynamic gmin|True gmin|Source) stepping completed", line.strip()):
                stepping = None
            elif re.search(r"\berror\b|\bwarning\b|failed|abort", line, re.IGNORECASE):
                raise SizingError(f"ngspice reported: {line.strip()}")
        if stepping:
            raise SizingError(f"ngspice reported: {stepping}, and no stepping completed")


def parse_output(bench, stdout, stderr, returncode=0):
    check_log(stdout, stderr, returncode)

    # collect the bench's own lines
    output = Output()
    scalars = {"vm", "x_pass", "fight_x", "hold_x", "hold_qn", "done"}
    for line in stdout.splitlines():
        if not line.startswith(bench + "."):
            continue
        match = re.fullmatch(rf"{re.escape(bench)}\.(\w+) =(.*)", line.strip())
        if not match:
            raise SizingError(f"cannot parse {line!r}")
        name, value = match.groups()
        if name == "trial":
            fields = value.split()
            if len(fields) != 5:
                raise SizingError(f"a trial needs 5 fields: {line!r}")
            numbers = [parse_number(text, line) for text in fields]
            if numbers[0] != int(numbers[0]):
                raise SizingError(f"step is not a whole number: {line!r}")
            output.trials.append(Trial(int(numbers[0]), *numbers[1:]))
        elif name in scalars:
            if name in output.values:
                raise SizingError(f"{name} printed twice")
            output.values[name] = parse_number(value.strip(), line)
        else:
            raise SizingError(f"unknown result {name!r} in {line!r}")

    # demand every figure of the bench
    level = "x_pass" if bench == "latch4t_write1" else "fight_x"
    for name in ("vm", level, "hold_x", "hold_qn", "done"):
        if name not in output.values:
            raise SizingError(f"{bench} printed no {name}")
    if not output.trials:
        raise SizingError(f"{bench} printed no trial")
    return output


def is_written(bench, trial, vdd):
    if bench == "latch4t_write1":
        return trial.x_end >= HIGH * vdd and trial.qn_end <= LOW * vdd
    return trial.x_end <= 0.5 * vdd and trial.qn_end >= HIGH * vdd


def least_written(trials, written):
    widths = [trial.width for trial, ok in zip(trials, written) if ok]
    return min(widths) if widths else None


def greatest_failed(trials, written):
    widths = [trial.width for trial, ok in zip(trials, written) if not ok]
    return max(widths) if widths else None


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
        if abs(trial.clock_width - trial.width) > CLOCK_WIDTH_TOLERANCE:
            raise SizingError(f"trial {index}: CLK was high {trial.clock_width:.6g} s, asked {trial.width:.6g} s")
        if written[index]:
            high = trial.width
        else:
            low = trial.width
        width = (low + high) / 2

    return least_written(trials, written), greatest_failed(trials, written)


def evaluate(bench, corner, output, width_max=WIDTH_MAX, steps=STEPS):
    values = output.values
    if bench == "latch4t_write1":
        level = values["x_pass"]
        margin = level - values["vm"]
    else:
        level = values["fight_x"]
        margin = values["vm"] - level
    min_width, max_fail = replay_bisection(bench, output.trials, corner.vdd, width_max, steps)
    holds = values["hold_x"] >= HIGH * corner.vdd and values["hold_qn"] <= LOW * corner.vdd
    return Figures(bench, corner, values["vm"], level, margin, values["hold_x"], values["hold_qn"],
                   holds, min_width, max_fail, len(output.trials))


def problems(figures):
    found = []
    label = f"{figures.bench} {figures.corner.name}"
    if not figures.holds:
        found.append(f"{label}: the restorer does not hold a 1 (X {figures.hold_x:.3f} V, QN {figures.hold_qn:.3f} V)")
    if figures.min_width is None:
        found.append(f"{label}: no write with a {WIDTH_MAX * 1e9:g} ns pulse")
    elif figures.bench == "latch4t_write1" and figures.min_width > WRITE1_PULSE_LIMIT:
        found.append(f"{label}: write pulse {figures.min_width * 1e9:.3f} ns is over "
                     f"{WRITE1_PULSE_LIMIT * 1e9:g} ns")
    if figures.bench == "latch4t_write0" and figures.margin <= 0:
        found.append(f"{label}: X against the restorer {figures.level:.3f} V is not below "
                     f"the threshold {figures.vm:.3f} V")
    return found


def slowest_write(all_figures):
    return max(all_figures, key=lambda item: float("inf") if item.min_width is None else item.min_width)


def least_margin(all_figures):
    return min(all_figures, key=lambda item: item.margin)


def run_job(bench, corner_name, cell_text, build=BUILD):
    start = time.monotonic()
    corner = CORNERS[corner_name]
    deck = prepare_run(bench, corner, cell_text, build / f"{bench}_{corner_name}", SETTINGS)
    output = parse_output(bench, *run_ngspice(deck))
    figures = evaluate(bench, corner, output)
    figures.seconds = time.monotonic() - start
    return figures


def volts(value):
    return f"{value:.3f}"


def nanoseconds(value):
    return "none" if value is None else f"{value * 1e9:.3f}"


def table_rows(bench, all_figures):
    level = "X after 1 ns (V)" if bench == "latch4t_write1" else "X against restorer (V)"
    rows = [("Corner", "Process", "VDD (V)", "Temp (C)", "VM (V)", level, "Margin (V)",
             "Shortest pulse (ns)", "Held X (V)", "Held QN (V)")]
    for figures in all_figures:
        if figures.bench != bench:
            continue
        corner = figures.corner
        rows.append((corner.name, corner.process, f"{corner.vdd:.2f}", f"{corner.temp:g}",
                     volts(figures.vm), volts(figures.level), volts(figures.margin),
                     nanoseconds(figures.min_width), volts(figures.hold_x), volts(figures.hold_qn)))
    return rows


def rst_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(rows[0]), rule, *map(line, rows[1:]), rule]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jolatch.sizing",
                                     description=f"Size {CELL_NAME} on its schematic in ngspice.")
    parser.add_argument("--size", action="append", type=parse_size_option, default=[],
                        metavar="NAME=W/L", help="try another size in um, for example XMP=0.30/0.60")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)) or 1)
    parser.add_argument("--build", type=Path, default=BUILD)
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    # read and check the sizes
    cell_text = resize(CELL.read_text(), dict(arguments.size))
    devices = read_sizes(cell_text)
    for device in devices.values():
        print(f"{device.name:7} {device.model}  W {device.width:.3f} um  L {device.length:.3f} um")
    found = size_problems(devices)
    if found:
        raise SizingError("; ".join(found))

    # run one ngspice process per job
    workers = max(1, min(arguments.workers, len(JOBS)))
    print(f"running {len(JOBS)} ngspice jobs on {workers} workers in {arguments.build}", flush=True)
    results = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, bench, corner, cell_text, arguments.build): (bench, corner)
                   for bench, corner in JOBS}
        for done, future in enumerate(as_completed(futures), 1):
            figures = future.result()
            results[futures[future]] = figures
            print(f"[{done}/{len(JOBS)}] {figures.bench} {figures.corner.name}: VM {volts(figures.vm)} V, "
                  f"margin {volts(figures.margin)} V, shortest pulse {nanoseconds(figures.min_width)} ns, "
                  f"{figures.trials} trials, {figures.seconds:.1f} s", flush=True)
    all_figures = [results[job] for job in JOBS]

    # print the tables and keep a copy for the user guide
    tables = "\n".join(rst_table(table_rows(bench, all_figures))
                       for bench in ("latch4t_write1", "latch4t_write0"))
    print(tables, end="")
    (arguments.build / "summary.rst").write_text(tables)

    # judge the figures
    writes = [figures for figures in all_figures if figures.bench == "latch4t_write1"]
    slowest = slowest_write(writes)
    tightest = least_margin(writes)
    print(f"slowest write of a 1: {nanoseconds(slowest.min_width)} ns at {slowest.corner.name}")
    print(f"least margin of X over VM after 1 ns: {volts(tightest.margin)} V at {tightest.corner.name}")
    found = [problem for figures in all_figures for problem in problems(figures)]
    for problem in found:
        print(f"FAIL {problem}")
    trials = sum(figures.trials for figures in all_figures)
    print(f"{len(all_figures)} ngspice runs, {trials} transient trials, "
          f"wall time {time.monotonic() - start:.1f} s")
    print("sizing failed" if found else "sizing passed")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
