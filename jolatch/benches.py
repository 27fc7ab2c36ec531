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


# read_access: the bits of Q, the Liberty point that the deck runs at (0.174 ns, 0.0234 pF), and the
# reads: RA[0] alone, then both address bits at once, timed from RA[1]
ACCESS_BITS = 8
ACCESS_POINT = (1, 1)
ACCESS_ARRAY = "jl_array4x8"
ACCESS_READS = (("RA[0]", ""), ("RA[1]", "both_"))


def access_tables(liberty_text, related="RA[0]"):
    """Liberty delay of each Q bit and edge from related, in seconds, at the deck's grid point."""
    from liberty.parser import parse_liberty

    from .specify import _text, _value, pins_of
    cells = [cell for cell in parse_liberty(liberty_text).get_groups("cell") if cell.args[0] == ACCESS_ARRAY]
    if len(cells) != 1:
        raise BenchError(f"the Liberty holds {len(cells)} cells {ACCESS_ARRAY}")
    found = {}
    for pin in pins_of(cells[0]):
        name = str(pin.args[0])
        for timing in pin.get_groups("timing"):
            if _text(timing["related_pin"]) != related:
                continue
            for edge in ("rise", "fall"):
                if (edge, name) in found:
                    raise BenchError(f"{related} to {name} has two timing groups")
                found[(edge, name)] = _value(timing, f"cell_{edge}", ACCESS_POINT) * 1e-9
    wanted = [(edge, f"Q[{bit}]") for edge in ("rise", "fall") for bit in range(ACCESS_BITS)]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise BenchError(f"the Liberty has no {missing[0][0]} delay from {related} to {missing[0][1]}")
    return found


def access_figures(text, liberty_text):
    """Largest gap between the Liberty's RA to Q delays and the bench's, as a share of the bench's.

    Returns ((related pin, edge, bit), figures).
    """
    names = [f"{prefix}{edge}{bit}" for _related, prefix in ACCESS_READS for edge in ("rise", "fall")
             for bit in range(ACCESS_BITS)]
    values = read_values(text, names, measured=True)
    errors = {}
    for related, prefix in ACCESS_READS:
        tables = access_tables(liberty_text, related)
        for edge in ("rise", "fall"):
            for bit in range(ACCESS_BITS):
                measured = values[f"{prefix}{edge}{bit}"]
                if measured <= 0:
                    raise BenchError(f"{prefix}{edge}{bit} is {measured:g} s")
                errors[(related, edge, bit)] = 100 * (tables[(edge, f"Q[{bit}]")] - measured) / measured
    worst = max(errors, key=lambda key: abs(errors[key]))
    return worst, {"error_pct": abs(errors[worst]),
                   "rise_ps": max(values[f"rise{bit}"] for bit in range(ACCESS_BITS)) * 1e12,
                   "fall_ps": max(values[f"fall{bit}"] for bit in range(ACCESS_BITS)) * 1e12,
                   "both_rise_ps": max(values[f"both_rise{bit}"] for bit in range(ACCESS_BITS)) * 1e12,
                   "both_fall_ps": max(values[f"both_fall{bit}"] for bit in range(ACCESS_BITS)) * 1e12}


def access_liberty(corner):
    """The array's committed Liberty at a corner of signoff's configuration."""
    from .liberty import library_name
    path = Path("lib") / f"{library_name(ACCESS_ARRAY, corner)}.lib"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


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
    if bench == "read_access":
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if corner not in ("typ", "slow", "fast"):
            raise BenchError(f"SIGNOFF_CORNER is {corner!r}, not a corner with the array's Liberty")
        (related, edge, bit), found = access_figures(text, access_liberty(corner))
        print(f"{bench}: largest gap at the {edge} of Q[{bit}] from {related}")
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
