# Datasheet tables of the row and block cells

import argparse
import csv
import datetime
import json
import re
import sys
import tomllib
from collections import Counter
from pathlib import Path

from liberty.parser import parse_liberty

from . import usage
from .arcs import CELL_ARCS
from .sizing import parse_length, rst_table
from .specify import _text, _value, constraint_limit, high_pulse, pins_of, timed_groups

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "doc" / "cells" / "tables"
LIBERTY = {"typ": ROOT / "lib" / "jolatch_typ_1p20V_25C.lib", "slow": ROOT / "lib" / "jolatch_slow_1p08V_125C.lib"}
# Liberty files of their own, for the cells that have them
OWN_LIBERTY = {"jl_array4x8": {"typ": ROOT / "lib" / "jl_array4x8_typ_1p20V_25C.lib",
                               "slow": ROOT / "lib" / "jl_array4x8_slow_1p08V_125C.lib"}}
RUNS = {"jolatch": ROOT / "build" / "signoff" / "jolatch", "jolatch-skew": ROOT / "build" / "signoff" / "jolatch-skew"}
COMMAND = "python3 -m jolatch.datasheet"

# Grid points read from Liberty: delays as the Verilog models take them, the pulse width at the
# sharpest clock, which latch4t_write1 uses as well
DELAY_POINT = (1, 1)
CONSTRAINT_POINT = (1, 1)
PULSE_POINT = 0

WEAKEST_DRIVERS = "sg13g2_inv_1, or the QN of jl_latch4t_1, jl_tglatch_1 or jl_tglatchr_1"
PASS_INPUTS = {"jl_latch4t_1": "D", "jl_tglatch_1": "D", "jl_tglatchr_1": "D", "jl_tgsel_1": "A0, A1"}
PASS_ROWS = [("jolatch", "pass_sta_inputs"), ("jolatch", "pass_sta_chains")]

# Block cells, whose pages give their Liberty figures alone
BLOCKS = ("jl_slice4", "jl_array4x8")

# Rows of each configuration that each cell's page shows
ROWS = {
    "jl_latch4t_1": [("jolatch", "latch4t_fmin"), ("jolatch-skew", "latch4t_fmin"), ("jolatch-skew", "latch4t_write1"),
                     ("jolatch-skew", "latch4t_cold_pulse")] + PASS_ROWS,
    "jl_tglatch_1": [("jolatch", "tglatch_fmin"), ("jolatch-skew", "tglatch_fmin")] + PASS_ROWS,
    "jl_tglatchr_1": [("jolatch-skew", "retention")] + PASS_ROWS,
    "jl_tgsel_1": PASS_ROWS,
    "jl_clkbuf_1": [],
    "jl_clkbuf_2": [],
    "jl_clkbuf_4": [],
}
CLKBUF_LINE = re.compile(r"^(jl_clkbuf_\d): duty CKP (\S+) % CKN (\S+) %, skew (\S+) ps (\S+) ps, "
                         r"crossing (\S+) % (\S+) %$")
CLKBUF_LIMITS = {"duty": (48, 52), "skew": (None, 10), "crossing": (40, 60)}


class DatasheetError(RuntimeError):
    """A source the tables need is missing or cannot be read."""


def schematic_devices(cell):
    """Devices of the schematic as (name, drain, gate, source, model, W um, L um)."""
    devices = []
    inside = False
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in params or "l" not in params:
                raise DatasheetError(f"{words[0]} of {cell} has no w= or l=")
            devices.append((words[0], words[1], words[2], words[3], words[5],
                            parse_length(params["w"]), parse_length(params["l"])))
    if not devices:
        raise DatasheetError(f"cells/{cell}.spice holds no device of {cell}")
    return devices


def liberty_cells(own=()):
    """{cell: {corner: its Liberty group}} of the library's files, and of the own files of the cells named."""
    cells = {}
    files = [LIBERTY] + [OWN_LIBERTY[cell] for cell in own if cell in OWN_LIBERTY]
    for paths in files:
        for corner, path in paths.items():
            if not path.is_file():
                raise DatasheetError(f"{path} is missing")
            for group in parse_liberty(path.read_text()).get_groups("cell"):
                cells.setdefault(str(group.args[0]), {})[corner] = group
    return cells


def liberty_rows(groups):
    """(figure, typ, slow) rows of one cell's Liberty groups."""
    rows = [("Area (um2)", *(f"{float(groups[c]['area']):.2f}" for c in LIBERTY)),
            ("Leakage, mean over states (nW)",
             *(f"{float(groups[c]['cell_leakage_power']) / 1000:.3f}" for c in LIBERTY))]
    pins = {c: {str(pin.args[0]): pin for pin in pins_of(groups[c])} for c in LIBERTY}
    for name, pin in pins["typ"].items():
        if _text(pin["direction"]) == "input":
            rows.append((f"{name} capacitance (fF)", *(f"{float(pins[c][name]['capacitance']) * 1000:.2f}"
                                                       for c in LIBERTY)))
    # Give a bus's bits one row, at the slowest bit; a related bus as wide is read bit to bit
    widths = Counter(re.sub(r"\[\d+\]$", "", name) for name in pins["typ"] if name.endswith("]"))
    slowest = {}
    for name, pin in pins["typ"].items():
        if _text(pin["direction"]) != "output":
            continue
        bus = re.sub(r"\[\d+\]$", "", name)
        limits = [float(pins[c][name]["max_capacitance"]) for c in LIBERTY]
        slowest.setdefault(f"{bus} max_capacitance (pF)", []).append(limits)
        for number, timing in enumerate(pin.get_groups("timing")):
            kind = _text(timing["timing_type"] or "combinational")
            related, when = _text(timing["related_pin"]), timing["when"]
            related_bus = re.sub(r"\[\d+\]$", "", related)
            if bus != name and related_bus != related and widths[related_bus] == widths[bus]:
                related = related_bus
            start = f"{related} rising" if kind == "rising_edge" else related
            for table, edge in (("cell_rise", "rising"), ("cell_fall", "falling")):
                label = f"{start} to {bus} {edge}" + (f" when {_text(when)}" if when else "")
                values = [_value(pins[c][name].get_groups("timing")[number], table, DELAY_POINT) * 1000
                          for c in LIBERTY]
                slowest.setdefault(f"{label} (ps)", []).append(values)
    for label, found in slowest.items():
        if "max_capacitance" in label:
            rows.append((label, *(f"{min(values[c] for values in found):.4f}" for c in range(len(LIBERTY)))))
        else:
            rows.append((label, *(f"{max(values[c] for values in found):.1f}" for c in range(len(LIBERTY)))))
    pins = {c: dict(timed_groups(groups[c])) for c in LIBERTY}
    for name, pin in pins["typ"].items():
        for number, timing in enumerate(pin.get_groups("timing")):
            kind = _text(timing["timing_type"] or "")
            if not kind.startswith(("setup", "hold")):
                continue
            values = []
            for c in LIBERTY:
                group = pins[c][name].get_groups("timing")[number]
                values.append(constraint_limit(group, CONSTRAINT_POINT) * 1000)
            check, edge = kind.split("_")
            rows.append((f"{check.capitalize()} of {name} to {_text(timing['related_pin'])} {edge} (ps)",
                         *(f"{value:.1f}" for value in values)))
        if high_pulse(pin):
            values = [_value(high_pulse(pins[c][name]), "rise_constraint", PULSE_POINT) * 1000
                      for c in LIBERTY]
            rows.append((f"Shortest {name} high pulse (ps)", *(f"{value:.1f}" for value in values)))
    return rows


def run_of(config):
    """Words that name a signoff run, from its report."""
    report = RUNS[config] / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report.relative_to(ROOT)} is missing: run signoff run signoff/{config}.toml")
    data = json.loads(report.read_text())
    date = datetime.date.fromtimestamp(report.stat().st_mtime).isoformat()
    return f"``signoff run signoff/{config}.toml`` of {date} (signoff {data['version']}, SIGNOFF {data['verdict']})", data


def spec_values(config):
    path = RUNS[config] / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path.relative_to(ROOT)} is missing")
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def worst_by_point(values, row, lowest=False):
    """Worst value of a row at each corner and condition, over mismatch samples, in the order of the run:
    the largest, or the lowest for a row bounded from below only."""
    pick = min if lowest else max
    found = {}
    for entry in values:
        if entry["row"] != row:
            continue
        where, value = re.sub(r" sample \d+$", "", entry["where"]), float(entry["value"])
        found[where] = pick(found.get(where, value), value)
    if not found:
        raise DatasheetError(f"the run has no value of {row}")
    return found


def meets(value, spec):
    """Whether a value lies within a row's bounds; a bound is met when the value equals it."""
    low, high = spec.get("min"), spec.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def limit_words(spec):
    bounds = [f"{bound:g}" for bound in (spec.get("min"), spec.get("max")) if bound is not None]
    words = " to ".join(bounds) if len(bounds) == 2 else ("at least " if "min" in spec else "at most ") + bounds[0]
    return f"{words} {spec.get('unit', '')}".rstrip()


def bench_rows(cell):
    rows, runs = [], []
    for config, row in ROWS[cell]:
        words = run_of(config)[0]
        if words not in runs:
            runs.append(words)
        spec = {entry["name"]: entry for entry in report_spec(config)}[row]
        lowest = "min" in spec and "max" not in spec
        for where, value in worst_by_point(spec_values(config), row, lowest).items():
            rows.append((row, config, where, f"{value:.4g}", limit_words(spec), "met" if meets(value, spec) else "missed"))
    return rows, runs


def report_spec(config):
    path = ROOT / "signoff" / f"{config}.toml"
    settings = tomllib.loads(path.read_text())
    rows = list(settings.get("spec", []))
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return rows


def clkbuf_expected():
    """Every corner, load and share of CK's limit of the clkbuf_phase rows of the main configuration."""
    rows = [row for row in report_spec("jolatch") if row["figure"].startswith("clkbuf_phase.")]
    loads = {float(load) for row in rows for load in row.get("at", {}).get("cload", [])}
    shares = {float(share) for row in rows for share in row.get("at", {}).get("ckshare", [])}
    if not loads or not shares:
        raise DatasheetError("the configuration gives no load or no CK share of clkbuf_phase")
    return {(corner, load, share) for corner in ("typ", "slow", "fast") for load in loads for share in shares}


def run_point(name):
    """Corner, load and share of CK's limit of a run folder named CORNER_KEY_VALUE_KEY_VALUE."""
    corner, *rest = name.split("_")
    values = dict(zip(rest[::2], rest[1::2]))
    if len(rest) != 4 or sorted(values) != ["ckshare", "cload"]:
        raise DatasheetError(f"cannot read the point of the run {name}")
    try:
        return corner, float(values["cload"]), float(values["ckshare"])
    except ValueError:
        raise DatasheetError(f"cannot read the point of the run {name}") from None


def clkbuf_points(cell, expected=None):
    """Per corner and load, the buffer's worst duty, skew and crossing over the CK slews of the
    clkbuf_phase runs, each a share of its CK max_transition at that corner.

    Every corner, load and share of the configuration must have its run.
    """
    expected = clkbuf_expected() if expected is None else expected
    folder = RUNS["jolatch"] / "spec" / "clkbuf_phase"
    raw = {}
    for log in sorted(folder.glob("*/run.log")):
        point = run_point(log.parent.name)
        lines = [CLKBUF_LINE.match(line.strip()) for line in log.read_text().splitlines()]
        found = [line for line in lines if line and line.group(1) == cell]
        if len(found) != 1:
            raise DatasheetError(f"{log.relative_to(ROOT)} holds {len(found)} summaries of {cell}")
        raw[point] = [float(value) for value in found[0].groups()[1:]]
    if not raw:
        raise DatasheetError(f"no clkbuf_phase run in {folder.relative_to(ROOT)}")
    missing = sorted(set(expected) - set(raw))
    if missing:
        raise DatasheetError(f"clkbuf_phase has no run at {missing[0][0]}, {missing[0][1] * 1e15:g} fF and "
                             f"{missing[0][2]:g} of CK's limit" + f", and {len(missing) - 1} more" * (len(missing) > 1))
    points = {}
    for (corner, load, _share), numbers in raw.items():
        figures = points.setdefault((corner, load), {"duty": [], "skew": [], "crossing": []})
        figures["duty"] += numbers[0:2]
        figures["skew"] += numbers[2:4]
        figures["crossing"] += numbers[4:6]
    return {key: {"duty": [min(values["duty"]), max(values["duty"])], "skew": [max(values["skew"])],
                  "crossing": [min(values["crossing"]), max(values["crossing"])]} for key, values in points.items()}


def within(kind, values):
    low, high = CLKBUF_LIMITS[kind]
    return all((low is None or value >= low) and value <= high for value in values)


def clkbuf_rows(points):
    rows = []
    order = ("typ", "slow", "fast")
    for (corner, load), figures in sorted(points.items(), key=lambda item: (order.index(item[0][0]), item[0][1])):
        met = all(within(kind, values) for kind, values in figures.items())
        rows.append((corner, f"{load * 1e15:g}", *(" / ".join(f"{value:.2f}" for value in figures[kind])
                                                   for kind in ("duty", "skew", "crossing")), "met" if met else "missed"))
    return rows


def clkbuf_limit_load(points):
    """Largest load up to which every limit held at every corner, or None."""
    loads = sorted({load for _corner, load in points})
    largest = None
    for load in loads:
        if not all(within(kind, values) for (corner, at), figures in points.items() if at == load
                   for kind, values in figures.items()):
            break
        largest = load
    return largest


def constraint_setting(name, text=None):
    """A number that the usage constraints set with one `set` line."""
    try:
        return usage.setting(name, text)
    except usage.UsageError as error:
        raise DatasheetError(str(error)) from None


def pass_rows(cell, bench, constraints=None):
    """The weakest driver and the derate of a cell's pass inputs, from the pass_sta rows."""
    kept = [(row, corner, float(value), status) for row, _c, corner, value, _l, status in bench
            if row in ("pass_sta_inputs", "pass_sta_chains")]
    inputs = [entry for entry in kept if entry[0] == "pass_sta_inputs"]
    if not inputs:
        raise DatasheetError("the bench table has no pass_sta_inputs row, so no driver can be stated")
    missed = [f"{row} at {corner}" for row, corner, _value, status in kept if status != "met"]
    worst, corner = min((value, corner) for _row, corner, value, _status in inputs)
    basis = (f"not met: {', '.join(missed)}" if missed else
             f"pass_sta within 10 % or pessimistic at {len(inputs)} corners with lib/jolatch.sdc, "
             f"worst {worst:+.1f} % at {corner}")
    derate = constraint_setting("jolatch_pass_derate", constraints)
    return [(f"Weakest driver of {PASS_INPUTS[cell]}", WEAKEST_DRIVERS, basis),
            ("Late derate on this cell and on its pass input's driver", f"{derate:g}",
             "lib/jolatch.sdc; the page \"The pass_sta bench and the usage constraints\" sizes it"),
            ("Loads at which pass_sta judges the paths",
             "Y: 0.001 pF up to its max_capacitance" if cell == "jl_tgsel_1" else "QN: 0.001 pF",
             "the kit grid's loads up to Y's limit, and the limit" if cell == "jl_tgsel_1" else
             "D reaches QN through the latch's inverter, so the bench fixes QN's load at the grid's lightest"),
            ("Timing remedy relied on", "the derate of lib/jolatch.sdc",
             "a restoring stage after the output is not required")]


def cold_pulse_row(bench, constraints=None):
    """jl_latch4t_1's cold pulse of the usage constraints, with the row that holds it."""
    settles = [(float(value), corner, status) for row, _c, corner, value, _l, status in bench
               if row == "latch4t_cold_pulse"]
    if not settles:
        raise DatasheetError("the bench table has no latch4t_cold_pulse row, so the cold pulse cannot be stated")
    pulse = constraint_setting("jolatch_latch4t_cold_pulse", constraints)
    missed = [corner for _value, corner, status in settles if status != "met"]
    value, corner = max((value, corner) for value, corner, _status in settles)
    basis = (f"latch4t_cold_pulse missed at {', '.join(missed)}" if missed else
             f"QN settles within {value:.3g} ns of the pulse's end, worst at {corner}, with an ideal CLK of 31 ps "
             "edges and nominal devices. Driven from a jl_clkbuf and under mismatch, QN settles later, in many "
             "samples more than 1 ns after the pulse")
    return ("Shortest CLK high pulse (lib/jolatch.sdc)", f"{pulse:g} ns", basis)


def usage_rows(cell, bench, constraints=None):
    rows = []
    if cell in PASS_INPUTS:
        rows += pass_rows(cell, bench, constraints)
    if cell in ("jl_latch4t_1", "jl_tglatch_1"):
        rates = [(float(value), f"{corner} in {config}") for row, config, corner, value, _l, _s in bench if "fmin" in row]
        value, where = max(rates)
        basis = {"jl_tglatch_1": f"worst, at {where}. The rate is for nominal devices. Under mismatch some latches "
                                 "at 125 C lose their level at this rate, so clock the latch faster",
                 "jl_latch4t_1": f"worst of the corners run, which are at 1.32 V when hot, at {where}. At ff, 1.08 V, "
                                 "125 C a stored 0 is lost at this rate"}[cell]
        rows.append(("Lowest clock rate (50 % duty)", f"{value:.3g} MHz", basis))
    if cell == "jl_latch4t_1":
        pulses = [(float(value), corner) for row, _c, corner, value, _l, _s in bench if row == "latch4t_write1"]
        value, where = max(pulses)
        rows.append(("Shortest CLK high pulse that writes a 1 when cold", f"{value:.3g} ns", f"worst, at {where}"))
        rows.append(cold_pulse_row(bench, constraints))
    if cell == "jl_tglatchr_1":
        rows.append(retention_row(bench))
    return rows


def retention_row(bench):
    """The static latch's lowest clock rate, from the retention rows of its bench table."""
    kept = [(corner, float(value), status) for row, _c, corner, value, _l, status in bench if row == "retention"]
    if not kept:
        raise DatasheetError("the bench table has no retention row, so the lowest clock rate cannot be stated")
    missed = [corner for corner, _value, status in kept if status != "met"]
    if missed:
        return ("Lowest clock rate", "not stated", f"retention missed at {', '.join(missed)}")
    droop, corner = max((value, corner) for corner, value, _status in kept)
    return ("Lowest clock rate", "none (static)",
            f"retention over 1 ms and in DC at {len(kept)} corners, worst droop {droop:.3g} % at {corner}")


def cell_page(cell, groups, now):
    parts = [f".. Made by {COMMAND} on {now}. Do not edit by hand.", ""]
    parts += ["Sizes", "-----", "", f"From the schematic ``cells/{cell}.spice``, read by ``{COMMAND}``.", ""]
    parts.append(rst_table([("Device", "Drain", "Gate", "Source", "Model", "W (um)", "L (um)")]
                           + [(name, drain, gate, source, model, f"{width:.2f}", f"{length:.2f}")
                              for name, drain, gate, source, model, width, length in schematic_devices(cell)]))
    parts += ["", "Liberty figures", "---------------", "",
              f"From ``lib/`` at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), read by ``{COMMAND}``. "
              "Delays are at an input slew of 0.0966 ns and a load of 0.0234 pF, setup and hold at slews of "
              "0.51636 ns on both pins, and the shortest pulse at a clock slew of 0.0186 ns.", ""]
    parts.append(rst_table([("Figure", "typ", "slow")] + liberty_rows(groups)))
    bench, runs = bench_rows(cell) if ROWS[cell] else ([], [])
    if bench:
        parts += ["", "Bench results", "-------------", "",
                  f"From {' and '.join(runs)}, read by ``{COMMAND}``. Each value is the worst at its corner, "
                  "over mismatch samples where the row takes them.", ""]
        parts.append(rst_table([("Row", "Configuration", "Corner", "Worst", "Limit", "Status")] + bench))
    if cell.startswith("jl_clkbuf"):
        words, _report = run_of("jolatch")
        points = clkbuf_points(cell)
        parts += ["", "Bench results", "-------------", "",
                  f"From the clkbuf_phase runs of {words}, read by ``{COMMAND}``. CK runs at 250 MHz, and CKP and "
                  "CKN each carry the load, and CK's slew is a tenth, half and all of the cell's CK max_transition at "
                  "that corner. Each row gives the worst of the three: the lowest and highest duty of CKP and CKN, "
                  "the largest skew of both edges, and the lowest and highest crossing.", ""]
        parts.append(rst_table([("Corner", "Load (fF)", "Duty (%)", "Skew (ps)", "Crossing (% of VDD)", "Limits")]
                               + clkbuf_rows(points)))
        largest = clkbuf_limit_load(points)
        usage = [("Load on CKP and CKN with every phase limit met",
                  "none of the loads" if largest is None else f"up to {largest * 1e15:g} fF", "all three corners")]
    else:
        usage = usage_rows(cell, bench)
    parts += ["", "Usage limits", "------------", "", f"Drawn from the tables above by ``{COMMAND}``.", ""]
    parts.append(rst_table([("Limit", "Value", "Basis")] + usage))
    return "\n".join(parts)


def block_page(cell, groups, now):
    grid = CELL_ARCS[cell].grid
    parts = [f".. Made by {COMMAND} on {now}. Do not edit by hand.", "",
             f"From ``lib/`` at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), read by ``{COMMAND}``. "
             f"Delays are at an input slew of {grid.slews[DELAY_POINT[0]]:g} ns and a load of "
             f"{grid.loads[DELAY_POINT[1]]:g} pF, the middle of the block grid, setup and hold at slews of "
             f"{grid.constraint_slews[CONSTRAINT_POINT[0]]:g} ns on both pins, and the shortest pulse at a clock "
             f"slew of {grid.constraint_slews[PULSE_POINT]:g} ns.", ""]
    parts.append(rst_table([("Figure", "typ", "slow")] + liberty_rows(groups)))
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="write the datasheet tables of the row and block cells")
    parser.add_argument("cells", nargs="*", help="cells (default: every row and block cell)")
    args = parser.parse_args(argv)
    now = datetime.date.today().isoformat()
    try:
        liberty = liberty_cells(own=args.cells or BLOCKS)
        OUT.mkdir(parents=True, exist_ok=True)
        for cell in args.cells or list(ROWS) + list(BLOCKS):
            if cell not in liberty or set(liberty[cell]) != set(LIBERTY):
                raise DatasheetError(f"{cell} is not in every Liberty file")
            if cell not in ROWS and cell not in BLOCKS:
                raise DatasheetError(f"{cell} is neither a row cell nor a block cell of the datasheets")
            path = OUT / f"{cell}.rst"
            page = block_page if cell in BLOCKS else cell_page
            path.write_text(page(cell, liberty[cell], now))
            print(f"datasheet: wrote {path.relative_to(ROOT)}")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
