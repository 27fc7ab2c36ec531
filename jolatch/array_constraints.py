# Array write constraints bench

import argparse
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .arcs import SLEW_HIGH, SLEW_LOW
from .characterise import CORNERS, CharacteriseError, bench_context, bench_header, check_output, ports_of, run_deck

CELL = "jl_array4x8"
WORDS, BITS = 4, 8
OLD, NEW = 0xAA, 0x55      # every word holds OLD; the case writes NEW, so each bit flips, both ways
WRITTEN, SECOND = 1, 2     # the word that a case writes, and the word whose select races WPH
OTHER = 3                  # the word read while a case judges a word that must not be disturbed
T_RISE_NS = 1.0            # WPH's rising edge (50 %)
T_HIGH_NS = 1.0            # WPH's high time, except in the pulse cases
SETTLE_NS = 1.5            # contents are judged this long after the last edge
LATE_NS = 0.6              # a select that is not the case's own moves this long after WPH falls
BAND = 0.1                 # a stored node must end within this share of VDD from its rail
PAST = 0.3                 # the second run of each case moves the edge this share of the limit further
SLEWS_NS = (0.0186, 0.174)  # the Liberty's smallest index, and the pins' max_transition
LIBS = {"typ": "jl_array4x8_typ_1p20V_25C.lib", "slow": "jl_array4x8_slow_1p08V_125C.lib",
        "fast": "jl_array4x8_fast_1p32V_m40C.lib"}


class ConstraintsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    """One race of the write interface against a WPH edge.

    pin is the moving input (WD for every data bit), table the Liberty group that limits it,
    edge WPH's edge, kind how the moved edge relates to it: setup places it the limit before
    the WPH edge, hold the limit after, pulse sets WPH's high time to it. A word that is read
    latches more slowly, so a case whose write must finish reads the written word, and one
    whose write must not happen reads OTHER.
    """

    name: str
    pin: str
    kind: str                  # setup, hold or pulse
    table: tuple               # (timing_type, constraint group) or ("min_pulse_width", "rise_constraint")
    wph_edge: str              # rise or fall
    read: int                  # the word that RA addresses
    about: str
    shortest: bool = False     # WPH is high for the Liberty's shortest pulse, as the limit assumes
    word: int = WRITTEN        # the word that the case writes
    old: int = OLD             # the byte that every word holds before the case
    past: bool = True          # the case also runs PAST its limit, to show that the limit is tight
    row: str = ""              # the figure that the case counts in, when not its own name
    default: bool = True       # run without --case, as signoff's rows do

    @property
    def figure(self):
        return self.row or self.name


def _every_word_cases():
    """WD's setup into each word over two old bytes, 55 over AA moving each bit's neighbours the other
    way and 55 over 00 leaving them standing, and WD's hold back to three old bytes (with --case)."""
    setups = tuple(Case(f"wd_setup_w{word}_{old:02x}", "WD", "setup", ("setup_falling", None), "fall", word,
                        f"WD moves to 55 over {old:02X} the setup before WPH falls, into word {word}",
                        word=word, old=old, past=False, row="wd_setup_words")
                   for word in range(WORDS) for old in (OLD, 0x00))
    holds = tuple(Case(f"wd_hold_w{word}_{old:02x}", "WD", "hold", ("hold_falling", None), "fall", word ^ 1,
                       f"WD moves back to {old:02X} the hold after WPH falls, word {word} holding 55",
                       word=word, old=old, past=False, row="wd_hold_words", default=False)
                  for word in range(WORDS) for old in (OLD, 0x00, 0xFF))
    return setups + holds


CASES = (
    Case("wd_setup", "WD", "setup", ("setup_falling", None), "fall", WRITTEN,
         "WD moves to the new byte the setup before WPH falls"),
    Case("wd_hold", "WD", "hold", ("hold_falling", None), "fall", OTHER,
         "WD moves back to the old byte the hold after WPH falls"),
    Case("wsel_setup", f"WSEL[{WRITTEN}]", "setup", ("setup_falling", "rise_constraint"), "fall", WRITTEN,
         "the written word's select rises the setup before WPH falls"),
    Case("wsel_hold", f"WSEL[{SECOND}]", "hold", ("hold_falling", "rise_constraint"), "fall", OTHER,
         "a second word's select rises the hold after WPH falls"),
    Case("wsel_fall_hold", f"WSEL[{WRITTEN}]", "hold", ("hold_falling", "fall_constraint"), "fall", WRITTEN,
         "the written word's select falls the hold after WPH falls, WPH high for its shortest pulse", True),
    Case("wsel_fall_setup", f"WSEL[{SECOND}]", "setup", ("setup_rising", "fall_constraint"), "rise", OTHER,
         "a second word's select falls the setup before WPH rises"),
    Case("wph_pulse", "WPH", "pulse", ("min_pulse_width", "rise_constraint"), "fall", WRITTEN,
         "WPH is high for its shortest pulse"),
) + _every_word_cases()


# Read the limits from the Liberty at one slew, as STA interpolates them

def _interpolate(group, template, slew):
    values = np.atleast_2d(group.get_array("values"))
    first = template.get_array("index_1")[0]
    if values.shape[0] == 1:
        return float(np.interp(slew, first, values[0]))
    second = template.get_array("index_2")[0]
    if values.shape != (len(first), len(second)):
        raise ConstraintsError(f"table {group.args[0]} is {values.shape}, its template {len(first)} x {len(second)}")
    rows = [np.interp(slew, second, row) for row in values]
    return float(np.interp(slew, first, rows))


def read_limits(text, slew):
    """Limit in ns of every pin, timing type and constraint group of jl_array4x8 at one slew."""
    try:
        library = parse_liberty(text)
    except Exception as error:     # the parser raises its own types
        raise ConstraintsError(f"the Liberty does not parse: {error}") from None
    templates = {str(group.args[0]): group for group in library.get_groups("lu_table_template")}
    cells = [cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == CELL]
    if len(cells) != 1:
        raise ConstraintsError(f"the Liberty holds {len(cells)} cells named {CELL}")
    # A bus's own timing groups hold for each of its pins
    owners = [(str(pin.args[0]).strip('"'), pin) for pin in cells[0].get_groups("pin")]
    for bus in cells[0].get_groups("bus"):
        members = [str(pin.args[0]).strip('"') for pin in bus.get_groups("pin")]
        owners += [(name, pin) for name, pin in zip(members, bus.get_groups("pin"))]
        owners += [(name, bus) for name in members]
    limits = {}
    for name, owner in owners:
        for timing in owner.get_groups("timing"):
            kind = str(timing["timing_type"]).strip('"')
            for group in timing.groups:
                if group.group_name in ("rise_constraint", "fall_constraint"):
                    template = templates.get(str(group.args[0]))
                    if template is None:
                        raise ConstraintsError(f"{name}: no template {group.args[0]}")
                    key = (name, kind, group.group_name)
                    if key in limits:
                        raise ConstraintsError(f"{name}: two {group.group_name} groups of {kind}")
                    limits[key] = _interpolate(group, template, slew)
    return limits


def bit_level(value, bit):
    return (value >> bit) & 1


def moving_bits(case):
    """WD bits that the case moves, each with its direction: True where it moves up."""
    moved = {}
    for bit in range(BITS):
        old, new = bit_level(case.old, bit), bit_level(NEW, bit)
        if old != new:
            # A setup moves WD to the new level; a hold moves it back, the other way
            moved[bit] = new == 1 if case.kind == "setup" else old == 1
    return moved


def case_limits(case, limits):
    """The limit of each moved edge: per moving data bit for WD, else one value."""
    timing, group = case.table
    if case.pin != "WD":
        key = (case.pin, timing, group)
        if key not in limits:
            raise ConstraintsError(f"the Liberty gives no {group} of {timing} on {case.pin}")
        return {case.pin: limits[key]}
    found = {}
    for bit, moves_up in moving_bits(case).items():
        key = (f"WD[{bit}]", timing, "rise_constraint" if moves_up else "fall_constraint")
        if key not in limits:
            raise ConstraintsError(f"the Liberty gives no {key[2]} of {timing} on {key[0]}")
        found[key[0]] = limits[key]
    return found


def moved_value(limit, past):
    """The edge's offset, or the pulse's width, at the limit or PAST of it further toward failing."""
    return limit - PAST * abs(limit) if past else limit


# Write one run

def _pwl(name, pin, points, vdd):
    text = " ".join(f"{t:.6g}n {level * vdd:.6g}" for t, level in points)
    return f"{name} {pin} 0 PWL({text})"


def _edges(levels, ramp):
    """PWL points from (time of the 50 % point, new level) moves, starting at the first level.

    Two moves closer than a ramp make a triangle that peaks short of the rail, as the
    characteriser's narrow pulses do.
    """
    start, moves = levels
    points = [(0.0, start)]
    for t, level in moves:
        if len(points) > 1 and t - ramp / 2 <= points[-1][0]:
            (t0, from_level), (t1, peak) = points[-2], points[-1]
            width = t - (t1 - ramp / 2)
            if width <= -ramp:
                raise ConstraintsError(f"a pulse of {width:.3f} ns cannot be drawn with a {ramp:.3f} ns ramp")
            share = (width + ramp) / (2 * ramp)
            points[-1] = (t0 + (width + ramp) / 2, from_level + (peak - from_level) * share)
            points.append((t0 + width + ramp, level))
            continue
        points += [(t - ramp / 2, points[-1][1]), (t + ramp / 2, level)]
    return points


def waveforms(case, values, ramp):
    """Each input's (start level, moves), and the time of the last edge, in ns."""
    t_rise = T_RISE_NS
    if case.kind == "pulse":
        t_fall = t_rise + values["WPH"]
    elif case.shortest:
        t_fall = t_rise + values["WPH width"]
    else:
        t_fall = t_rise + T_HIGH_NS
    edge = t_fall if case.wph_edge == "fall" else t_rise
    late = t_fall + LATE_NS
    inputs = {"WPH": (0, [(t_rise, 1), (t_fall, 0)])}
    for bit in range(BITS):
        old, new = bit_level(case.old, bit), bit_level(NEW, bit)
        pin = f"WD[{bit}]"
        if case.pin == "WD" and pin not in values:
            inputs[pin] = (new, [])
        elif case.pin == "WD" and case.kind == "setup":
            inputs[pin] = (old, [(edge - values[pin], new)])
        elif case.pin == "WD":
            inputs[pin] = (new, [(edge + values[pin], old)])
        else:
            inputs[pin] = (new, [])
    for word in range(WORDS):
        inputs[f"WSEL[{word}]"] = (0, [])
    written, second = f"WSEL[{case.word}]", f"WSEL[{SECOND}]"
    if case.name == "wsel_setup":
        inputs[written] = (0, [(edge - values[written], 1), (late, 0)])
    elif case.name == "wsel_fall_hold":
        inputs[written] = (1, [(edge + values[written], 0)])
    else:
        inputs[written] = (1, [(late, 0)])
    if case.name == "wsel_hold":
        inputs[second] = (0, [(edge + values[second], 1), (late + 0.2, 0)])
    elif case.name == "wsel_fall_setup":
        inputs[second] = (1, [(edge - values[second], 0)])
    for stage, pin in enumerate(("RA[0]", "RA[1]")):
        inputs[pin] = ((case.read >> stage) & 1, [])
    last = max(t for _start, moves in inputs.values() for t, _level in moves)
    return inputs, last + ramp / 2


def expected_contents(case):
    """What each word must hold after the case at its limit."""
    return {word: NEW if word == case.word else case.old for word in range(WORDS)}


def stored_node(word, bit):
    return f"xbit{bit}_xword{word}_x"


def deck(case, values, corner, netlist, slew, header_path=None):
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    inputs, last = waveforms(case, values, ramp)
    tend = last + SETTLE_NS
    lines = bench_header(corner, netlist, f"{CELL} array_constraints {case.name} at {corner.name}", header_path)
    lines.append(f"Xdut {' '.join(ports_of(netlist, CELL))} {CELL}")
    for pin, (start, moves) in inputs.items():
        lines.append(_pwl("V" + pin.replace("[", "_").replace("]", ""), pin, _edges((start, moves), ramp), corner.vdd))
    lines += [f".ic v(Xdut.{stored_node(word, bit)})={bit_level(case.old, bit) * corner.vdd}"
              for word in range(WORDS) for bit in range(BITS)]
    lines += [".control", "set num_threads=1", f"tran 10p {tend:.6g}n 0 50p"]
    for word in range(WORDS):
        for bit in range(BITS):
            lines += ["let s = -1", f"meas tran s find v(Xdut.{stored_node(word, bit)}) at={tend - 0.01:.6g}n",
                      f"echo STORED {word} {bit} $&s"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Judge the contents

def read_stored(text):
    """Voltage of every stored node from a run's STORED lines; every node once, each a number."""
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != "STORED":
            continue
        if len(parts) != 4:
            raise ConstraintsError(f"garbled line: {line.strip()}")
        try:
            word, bit, value = int(parts[1]), int(parts[2]), float(parts[3])
        except ValueError:
            raise ConstraintsError(f"garbled line: {line.strip()}") from None
        if (word, bit) in found:
            raise ConstraintsError(f"node of word {word} bit {bit} printed twice")
        if value < -0.5:
            raise ConstraintsError(f"the stored node of word {word} bit {bit} was not measured")
        found[(word, bit)] = value
    missing = [(w, b) for w in range(WORDS) for b in range(BITS) if (w, b) not in found]
    if missing:
        raise ConstraintsError(f"{len(missing)} of {WORDS * BITS} stored nodes missing, first word "
                               f"{missing[0][0]} bit {missing[0][1]}")
    return found


def wrong_bits(stored, expected, vdd, bits=None):
    """Stored bits not within BAND of the expected level; bits limits the count to (word, bit) pairs."""
    wrong = 0
    for (word, bit), value in stored.items():
        if bits is not None and (word, bit) not in bits:
            continue
        if abs(value - bit_level(expected[word], bit) * vdd) >= BAND * vdd:
            wrong += 1
    return wrong


def figures(case, limit_stored, past_stored, vdd):
    """Judged figures of one case at one slew: wrong bits at the limit, and past it where it runs there."""
    expected = expected_contents(case)
    result = {"limit_wrong_bits": wrong_bits(limit_stored, expected, vdd)}
    if not case.past:
        return result
    if case.pin == "WD":
        # Each edge of WD has its own limit, so judge the bits that rise and those that fall apart
        for sense, up in (("rise", True), ("fall", False)):
            bits = {(case.word, bit) for bit, moves_up in moving_bits(case).items() if moves_up == up}
            result[f"past_wrong_bits_{sense}"] = wrong_bits(past_stored, expected, vdd, bits)
    else:
        result["past_wrong_bits"] = wrong_bits(past_stored, expected, vdd)
    return result


# Run the cases

@dataclass(frozen=True)
class Job:
    case: Case
    past: bool
    slew: float
    values: tuple              # (pin, value in ns) pairs
    corner: str
    netlist: str
    folder: str
    header: str = None


def run_job(job):
    corner = CORNERS[job.corner]
    text = deck(job.case, dict(job.values), corner, job.netlist, job.slew, job.header)
    output = run_deck(text, job.folder)
    check_output(output)
    return read_stored(output)


def make_jobs(corner, lib_text, netlist, root, header_path=None, cases=CASES, slews=SLEWS_NS, at=None):
    """Two runs of each case at each slew; at, in ns, replaces the Liberty's limit of every moved edge."""
    jobs = []
    for slew in slews:
        limits = read_limits(lib_text, slew)
        for case in cases:
            found = case_limits(case, limits)
            if at is not None:
                found = dict.fromkeys(found, at)
            fixed = {}
            if case.shortest:
                key = ("WPH", "min_pulse_width", "rise_constraint")
                if key not in limits:
                    raise ConstraintsError("the Liberty gives no min_pulse_width of WPH")
                fixed["WPH width"] = limits[key]
            for past in (False, True)[:1 + case.past]:
                values = tuple((pin, moved_value(value, past)) for pin, value in sorted(found.items()))
                values += tuple(fixed.items())
                place = "" if at is None else f"_at{at:g}"
                folder = Path(root) / corner / f"{case.name}_{slew * 1e3:.0f}ps{place}_{'past' if past else 'limit'}"
                jobs.append(Job(case, past, slew, values, corner, str(netlist), str(folder), header_path))
    return jobs


def judge(jobs, results, vdd):
    """Figures of every case and slew from the stored contents of its two runs."""
    runs = {(job.case.name, job.slew, job.past): stored for job, stored in zip(jobs, results)}
    found = {}
    for job in jobs:
        if job.past:
            continue
        limit = runs[(job.case.name, job.slew, False)]
        past = runs.get((job.case.name, job.slew, True))
        if past is None and job.case.past:
            raise ConstraintsError(f"{job.case.name} at {job.slew} ns has no run past its limit")
        for name, value in figures(job.case, limit, past, vdd).items():
            found[f"{job.case.name}_{job.slew * 1e3:.0f}ps.{name}"] = value
    return found


def summary(found, cases=CASES):
    """The judged figures of each case's row: wrong bits at its limits, summed over the slews and the
    row's cases, and the fewest wrong bits past its limits, over the slews and WD's two edges. signoff
    takes a word character name, so the row and the figure are joined by an underscore."""
    rows = {case.name: case.figure for case in cases}
    result = {}
    for name, value in found.items():
        point, figure = name.split(".", 1)
        case = rows.get(point.rsplit("_", 1)[0], point.rsplit("_", 1)[0])
        if figure == "limit_wrong_bits":
            key = f"{case}_limit_wrong_bits"
            result[key] = result.get(key, 0) + value
        else:
            key = f"{case}_past_wrong_bits"
            result[key] = min(result.get(key, value), value)
    return result


def simulation_key(job):
    """A job's deck without its title line: two jobs whose decks differ only there run once."""
    text = deck(job.case, dict(job.values), CORNERS[job.corner], job.netlist, job.slew, job.header)
    return text.split("\n", 1)[1]


def distinct_jobs(jobs):
    """The first job of each distinct deck, in order: wd_setup writes 55 over AA into word 1, as
    wd_setup_w1_aa does, and runs once for both."""
    unique = {}
    for job in jobs:
        unique.setdefault(simulation_key(job), job)
    return list(unique.values())


def run_corner(corner, netlist, lib_text, root, workers, header_path=None, cases=CASES, slews=SLEWS_NS, at=None):
    jobs = make_jobs(corner, lib_text, netlist, root, header_path, cases, slews, at)
    unique = distinct_jobs(jobs)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        stored = dict(zip(map(simulation_key, unique), pool.map(run_job, unique)))
    results = [stored[simulation_key(job)] for job in jobs]
    return jobs, judge(jobs, results, CORNERS[corner].vdd)


def report(jobs, found):
    print(f"{'case':16} {'slew ps':>7} {'limit ns':>9} {'past ns':>8}  wrong bits at the limit / past")
    for job in jobs:
        if job.past:
            continue
        values = {pin: value for pin, value in job.values if pin != "WPH width"}
        past = next((j for j in jobs if j.past and j.case == job.case and j.slew == job.slew), None)
        past_values = {pin: value for pin, value in past.values if pin != "WPH width"} if past else {}
        key = f"{job.case.name}_{job.slew * 1e3:.0f}ps"
        afters = [value for name, value in found.items() if name.startswith(key + ".past")]
        spread = lambda vals: "-" if not vals else f"{min(vals):.3f}" if len(vals) == 1 else \
            f"{min(vals):.3f}..{max(vals):.3f}"
        print(f"{job.case.name:16} {job.slew * 1e3:7.1f} {spread(list(values.values())):>9} "
              f"{spread(list(past_values.values())):>8}  {found[key + '.limit_wrong_bits']} / "
              f"{' '.join(str(v) for v in afters) or '-'}")


def array_inputs(netlist, lib_folder, corner):
    """The array's Liberty text at a corner, once its netlist and Liberty are both found."""
    if not Path(netlist).is_file():
        raise ConstraintsError(f"no netlist {netlist}; run make extract")
    lib_path = Path(lib_folder) / LIBS[corner]
    if not lib_path.is_file():
        raise ConstraintsError(f"no Liberty {lib_path}")
    return lib_path.read_text()


def chosen_cases(names=None):
    """The cases named, or in the rows named; without names, those that signoff's rows count."""
    if not names:
        return tuple(case for case in CASES if case.default)
    return tuple(case for case in CASES if case.name in names or case.figure in names)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write races of jl_array4x8 at its Liberty's limits and past them")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--netlist", default="build/extracted/jl_array4x8.spice")
    parser.add_argument("--runs", default="build/array_constraints")
    parser.add_argument("--lib", default="lib", help="folder of the array's Liberty files")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--case", action="append", choices=sorted({n for case in CASES for n in (case.name, case.figure)}),
                        help="a case, or a row of cases such as wd_hold_words (default: the cases of signoff's rows)")
    parser.add_argument("--slew", action="append", type=float, help="slew in ns (default: both of SLEWS_NS)")
    parser.add_argument("--at", type=float, help="run the cases at this offset or width in ns instead of the "
                        "Liberty's limit (and 30 %% past it), to find where a limit lies")
    parser.add_argument("--signoff", action="store_true", help="run one corner as signoff's command bench")
    args = parser.parse_args(argv)
    workers = args.workers or max(1, min(4, os.cpu_count() or 1))
    try:
        corners, args.netlist, header_path, root = bench_context(args.signoff, args.corner, args.netlist, args.runs)
    except CharacteriseError as error:
        print(f"array_constraints: {error}", file=sys.stderr)
        return 2
    failed = False
    for corner in corners:
        started = time.monotonic()
        try:
            lib_text = array_inputs(args.netlist, args.lib, corner)
            cases = chosen_cases(args.case)
            jobs, found = run_corner(corner, args.netlist, lib_text, root, workers, header_path, cases,
                                     tuple(args.slew or SLEWS_NS), args.at)
        except (ConstraintsError, CharacteriseError) as error:
            print(f"array_constraints: {corner}: {error}", file=sys.stderr)
            return 1
        print(f"array_constraints: {corner}: {len(distinct_jobs(jobs))} runs for {len(jobs)} cases in {time.monotonic() - started:.0f} s")
        report(jobs, found)
        for name, value in summary(found, cases).items():
            print(f"{name} = {value}" if args.signoff else f"array_constraints.{corner}.{name} = {value}")
            failed |= (name.endswith("limit_wrong_bits") and value > 0) or (name.endswith("past_wrong_bits") and value < 1)
    return 1 if failed and not args.signoff else 0


if __name__ == "__main__":
    sys.exit(main())
