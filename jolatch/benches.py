# Figures of the benches from their ngspice output

import argparse
import math
import os
import re
import sys
from pathlib import Path

from .characterise import kit_root, run_deck

BAND = 0.1                 # share of VDD that an output may move from its rail while the cell stores

# Name the cases of the hold benches by the stored level, with D at the other level unless the name says
HOLD_CASES = {
    "tglatch_hold": ("0", "1"),
    "latch4t_hold": ("0", "1", "0low"),
}
RETENTION_CASES = ("dc0", "dc1", "hold0", "hold1")

# Follow the bisection of latch4t_write1.sp
WRITE_WIDTH_MAX = 8e-9
WRITE_RAMP = 0.031e-9
WRITE_TRIALS = 13
TRIAL = re.compile(r"trial (\S+): width (\S+) s, QN (\S+) V of (\S+) V")


class BenchError(ValueError):
    """Output that gives no figure: a line missing, printed twice or garbled."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is not finite: {text!r}")
    return value


def read_values(text, names, measured=False):
    """The value of each named 'name = number' line, which must be printed exactly once.

    measured takes ngspice's .meas lines, which follow the number with trig and targ times.
    """
    values = {}
    tail = r"(?:\s+targ=.*)?" if measured else ""
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=[ \t]*(.*?){tail}\s*$", text)
        if not found:
            raise BenchError(f"no line '{name} = number'")
        if len(found) > 1:
            raise BenchError(f"{name} printed {len(found)} times")
        values[name] = number(found[0], name)
    return values


def hold_figures(text, cases):
    """Shortest hold over the cases, and the clock rate whose half period it is."""
    values = read_values(text, [f"hold{case}_s" for case in cases] + [f"lost{case}" for case in cases])
    holds = {}
    for case in cases:
        hold, lost = values[f"hold{case}_s"], values[f"lost{case}"]
        if lost not in (0, 1):
            raise BenchError(f"lost{case} is {lost:g}, not 0 or 1")
        if hold <= 0:
            raise BenchError(f"hold{case}_s is {hold:g} s")
        holds[case] = (hold, bool(lost))
    worst = min(holds, key=lambda case: holds[case][0])
    hold, lost = holds[worst]
    return worst, {"hold_ns": hold * 1e9, "fmin_mhz": 1e-6 / (2 * hold), "bound": 0 if lost else 1}


def retention_figures(text):
    """Furthest move of QN from its rail over the cases, and the count of cases that left the band."""
    values = read_values(text, [f"droop_{case}_pct" for case in RETENTION_CASES])
    droops = [abs(value) for value in values.values()]
    lost = sum(droop > BAND * 100 for droop in droops)
    return {"droop_pct": max(droops), "lost": lost}


def read_trials(text):
    trials = []
    for line in text.splitlines():
        if not line.startswith("trial "):
            continue
        match = TRIAL.fullmatch(line.strip())
        if not match:
            raise BenchError(f"garbled trial line: {line.strip()!r}")
        index, width, qn, vdd = (number(field, "a trial field") for field in match.groups())
        if index != len(trials):
            raise BenchError(f"trial {index:g} follows {len(trials)} trials")
        trials.append((width, qn, vdd))
    if not trials:
        raise BenchError("no trial line")
    return trials


def write_figures(text):
    """Shortest CLK pulse that wrote, after replaying the deck's bisection; none if 8 ns did not write."""
    trials = read_trials(text)
    written = [qn <= BAND * vdd for _width, qn, vdd in trials]
    expected = WRITE_TRIALS if written[0] else 1
    if len(trials) != expected:
        raise BenchError(f"expected {expected} trials, found {len(trials)}")
    low, high, width = WRITE_RAMP, WRITE_WIDTH_MAX, WRITE_WIDTH_MAX
    for index, ((asked, _qn, _vdd), ok) in enumerate(zip(trials, written)):
        if abs(asked - width) > 1e-4 * width:
            raise BenchError(f"trial {index} ran {asked:.6g} s where the bisection gives {width:.6g} s")
        low, high = (low, asked) if ok else (asked, high)
        width = (low + high) / 2
    if not written[0]:
        return {"written": 0}
    return {"pulse_ns": high * 1e9, "written": 1}


# The array's bits of Q, for read_race
ARRAY_BITS = 8
ARRAY_CELL = "jl_array4x8"


def array_liberty(corner):
    """The array's committed Liberty at a corner of signoff's configuration."""
    from .liberty import library_name
    path = Path("lib") / f"{library_name(ARRAY_CELL, corner)}.lib"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


# read_race: each move of both address bits at once, with the edge that the deck's stored words give
# Q, and the Liberty point that the deck runs at
RACE_READS = (("rise", 0, 3), ("fall", 3, 0), ("rise", 1, 2), ("fall", 2, 1),
              ("fall", 1, 2), ("rise", 2, 1), ("fall", 0, 3), ("rise", 3, 0))
RACE_RELATED = ("RA[0]", "RA[1]")
RACE_SLEW_NS = 0.174
RACE_LOAD_PF = 0.0234
SLEW_AXIS = "input_net_transition"
LOAD_AXIS = "total_output_net_capacitance"


def race_names():
    return [f"{edge}_{start}to{end}_q{bit}" for edge, start, end in RACE_READS for bit in range(ARRAY_BITS)]


def _between(axis, value, what):
    """Index of the grid interval that holds value, and the share of the way across it."""
    if len(axis) == 1:
        if not math.isclose(axis[0], value, rel_tol=1e-6):
            raise BenchError(f"the table's one {what} is {axis[0]:g}, not {value:g}")
        return 0, 0.0
    if not axis[0] * (1 - 1e-6) <= value <= axis[-1] * (1 + 1e-6):
        raise BenchError(f"{what} {value:g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
    index = min(max(sum(point <= value for point in axis) - 1, 0), len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def table_at(table, templates, slew, load):
    """A delay table's value at one slew and load, interpolated between its grid points."""
    template = templates.get(str(table.args[0]) if table.args else "")
    axes = {}
    for order in ("1", "2"):
        source = table if f"index_{order}" in table else template
        if source is None or f"index_{order}" not in source:
            raise BenchError(f"table {table.args} has no index_{order}")
        variable = str(template[f"variable_{order}"]) if template is not None else ""
        axes[variable or order] = [float(point) for point in source.get_array(f"index_{order}")[0]]
    if set(axes) != {SLEW_AXIS, LOAD_AXIS}:
        raise BenchError(f"table {table.args} is not indexed by slew and load: {sorted(axes)}")
    values = table.get_array("values")
    slew_first = next(iter(axes)) == SLEW_AXIS
    row, across = _between(axes[SLEW_AXIS], slew, "slew")
    column, down = _between(axes[LOAD_AXIS], load, "load")

    # Interpolate between the four grid points around the point
    def at(i, j):
        i, j = min(i, len(axes[SLEW_AXIS]) - 1), min(j, len(axes[LOAD_AXIS]) - 1)
        return float(values[i, j] if slew_first else values[j, i])
    low = at(row, column) * (1 - down) + at(row, column + 1) * down
    high = at(row + 1, column) * (1 - down) + at(row + 1, column + 1) * down
    return low * (1 - across) + high * across


def address_tables(liberty_text, slew=RACE_SLEW_NS, load=RACE_LOAD_PF):
    """Delay of each address bit to each Q bit in seconds, by (related pin, edge, bit)."""
    from liberty.parser import parse_liberty

    from .specify import _text, pins_of
    library = parse_liberty(liberty_text)
    templates = {str(group.args[0]): group for group in library.get_groups("lu_table_template")}
    cells = [cell for cell in library.get_groups("cell") if cell.args[0] == ARRAY_CELL]
    if len(cells) != 1:
        raise BenchError(f"the Liberty holds {len(cells)} cells {ARRAY_CELL}")
    found = {}
    for pin in pins_of(cells[0]):
        name = str(pin.args[0])
        for timing in pin.get_groups("timing"):
            related = _text(timing["related_pin"])
            if related not in RACE_RELATED:
                continue
            for edge in ("rise", "fall"):
                if (related, edge, name) in found:
                    raise BenchError(f"{related} to {name} has two timing groups")
                tables = timing.get_groups(f"cell_{edge}")
                if len(tables) != 1:
                    raise BenchError(f"{related} to {name} has {len(tables)} cell_{edge} tables")
                found[(related, edge, name)] = table_at(tables[0], templates, slew, load) * 1e-9
    delays = {}
    for related in RACE_RELATED:
        for edge in ("rise", "fall"):
            for bit in range(ARRAY_BITS):
                if (related, edge, f"Q[{bit}]") not in found:
                    raise BenchError(f"the Liberty has no {edge} delay from {related} to Q[{bit}]")
                delays[(related, edge, bit)] = found[(related, edge, f"Q[{bit}]")]
    return delays


def race_tables(liberty_text, slew=RACE_SLEW_NS, load=RACE_LOAD_PF):
    """Single-input delay of each edge and bit in seconds, the larger of the RA[0] and RA[1] tables.

    Returns {(edge, bit): (seconds, related pin)}.
    """
    found = address_tables(liberty_text, slew, load)
    return {(edge, bit): max((found[(related, edge, bit)], related) for related in RACE_RELATED)
            for edge in ("rise", "fall") for bit in range(ARRAY_BITS)}


def race_figures(text, liberty_text):
    """Slowest race read of each edge and bit against the single-input tables.

    Returns ({(edge, bit): (race s, move, table s, related pin)}, figures).
    """
    values = read_values(text, race_names(), measured=True)
    races = {}
    for edge, start, end in RACE_READS:
        for bit in range(ARRAY_BITS):
            name = f"{edge}_{start}to{end}_q{bit}"
            if values[name] <= 0:
                raise BenchError(f"{name} is {values[name]:g} s")
            if (edge, bit) not in races or values[name] > races[(edge, bit)][0]:
                races[(edge, bit)] = (values[name], f"{start} to {end}")
    tables = race_tables(liberty_text)
    rows = {key: (*races[key], *tables[key]) for key in races}
    worst = max(rows, key=lambda key: rows[key][0] / rows[key][2])
    ratio = rows[worst][0] / rows[worst][2]
    return rows, {"worst_ps": max(row[0] for row in rows.values()) * 1e12,
                  "table_ps": rows[worst][2] * 1e12,
                  "excess_pct": (ratio - 1) * 100,
                  "derate": ratio}


TROUBLE = re.compile(r"^[ \t]*error\b|failed!|simulation interrupted|timestep too small", re.IGNORECASE | re.MULTILINE)


def deck_header(corner, netlists, seed=None):
    """Models, temperature, supply and cells, as signoff puts them in front of a bench."""
    section = f"mos_{corner.process}" + ("_mismatch" if seed else "")
    lines = [f".lib {kit_root() / 'libs.tech' / 'ngspice' / 'models' / 'cornerMOSlv.lib'} {section}"]
    if seed:
        lines.append(f".option seed={seed}")
    lines += [f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    return "\n".join(lines) + "\n"


def run_text(title, body, corner, netlists, folder, seed=None):
    """Run a deck body after the header in its own folder; return ngspice's output."""
    text = f"* {title}\n{deck_header(corner, netlists, seed)}{body}"
    output = run_deck(text if text.rstrip().endswith(".end") else text + ".end\n", folder)
    match = TROUBLE.search(output)
    if match:
        line = output[output.rfind("\n", 0, match.start()) + 1:output.find("\n", match.start())]
        raise BenchError(f"ngspice reported trouble in {folder}: {line.strip()}")
    return output


def run_bench(deck, corner, netlists, folder, seed=None):
    """Run one of the decks in benches/ at a corner, as signoff would, and return its output."""
    lines = Path(deck).read_text().splitlines(keepends=True)
    return run_text(lines[0].strip(), "".join(lines[1:]), corner, netlists, folder, seed)


def figures(bench, text):
    if bench in HOLD_CASES:
        worst, found = hold_figures(text, HOLD_CASES[bench])
        print(f"{bench}: shortest hold in case {worst}")
        return found
    if bench == "retention":
        return retention_figures(text)
    if bench == "latch4t_write1":
        return write_figures(text)
    if bench == "read_race":
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if corner not in ("typ", "slow", "fast"):
            raise BenchError(f"SIGNOFF_CORNER is {corner!r}, not a corner with the array's Liberty")
        rows, found = race_figures(text, array_liberty(corner))
        for (edge, bit), (race, move, table, related) in sorted(rows.items(), key=lambda item: (item[0][1], item[0][0])):
            print(f"{bench}: Q[{bit}] {edge} {race * 1e12:.1f} ps ({move}), table {table * 1e12:.1f} ps "
                  f"from {related}, ratio {race / table:.4f}")
        return found
    raise BenchError(f"no figures are known for bench {bench}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the figures of one bench run from its ngspice output")
    parser.add_argument("bench")
    parser.add_argument("log", nargs="?", help="ngspice output (default: run.log in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    log = Path(args.log) if args.log else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        found = figures(args.bench, log.read_text(errors="replace"))
    except (OSError, BenchError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
