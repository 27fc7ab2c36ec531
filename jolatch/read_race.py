# Array read race with RA[1] trailing RA[0]

import argparse
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .arcs import SLEW_HIGH, SLEW_LOW
from .array_constraints import ConstraintsError, array_inputs
from .benches import ARRAY_BITS, RACE_READS, RACE_RELATED, BenchError, address_tables
from .characterise import CORNERS, CharacteriseError, bench_context, bench_header, check_output, ports_of, run_deck
from .usage import UsageError, setting

CELL = "jl_array4x8"
WORDS = 4
# The grid's sharpest slew with its lightest load, and read_race's own point
POINTS = {"sharp": (0.0186, 0.001), "loaded": (0.174, 0.0234)}
# Lags of RA[1] behind RA[0], as shares of the difference of their tables at the point
SHARES = (0.0, 0.5, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.2, 1.4, 1.7, 2.0)
LEAD_NS = 0.2              # .ic has set the words and nothing moves before the first edge
SETTLE = 3.0               # run time after RA[1]'s edge, in RA[0]'s slowest tables at the point
STEP_PS = 10.0             # longest time step


class RaceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    point: str
    read: tuple                # (edge of Q, start word, end word)
    corner: str
    netlist: str
    folder: str
    lags_ns: tuple
    settle_ns: float
    header: str = None


def slowest_ns(tables, related):
    return max(value for (pin, _edge, _bit), value in tables.items() if pin == related) * 1e9


def lags_ns(tables, point):
    """The lags of a point in ns, from the difference of the slowest RA[0] and RA[1] tables there."""
    difference = slowest_ns(tables, "RA[0]") - slowest_ns(tables, "RA[1]")
    if difference <= 0:
        raise RaceError(f"at {point} RA[0]'s slowest table is not longer than RA[1]'s ({difference * 1e3:.1f} ps)")
    return tuple(round(share * difference, 6) for share in SHARES)


def stored(read):
    """Each word's byte before a read: the new word at the new level, the others at the old."""
    edge, _start, end = read
    new = 0xFF if edge == "rise" else 0x00
    return {word: new if word == end else 0xFF ^ new for word in range(WORDS)}


def deck(run, corner):
    """One read at every lag: RA[0] moves at LEAD_NS plus half its ramp, RA[1] the lag later."""
    slew, load = POINTS[run.point]
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    edge, start, end = run.read
    title = f"{CELL} read_race lag {edge} {start} to {end} at {run.point} at {corner.name}"
    lines = bench_header(corner, run.netlist, title, run.header)
    lines.append(f"Xdut {' '.join(ports_of(run.netlist, CELL))} {CELL}")
    quiet = [f"WD[{bit}]" for bit in range(ARRAY_BITS)] + [f"WSEL[{word}]" for word in range(WORDS)] + ["WPH"]
    lines += [f"V{pin.replace('[', '_').replace(']', '')} {pin} 0 0" for pin in quiet]
    lines += [f"VRA_{stage}_ RA[{stage}] 0 PWL(0 0 1 0)" for stage in (0, 1)]
    lines += [f"CQ{bit} Q[{bit}] 0 {load}p" for bit in range(ARRAY_BITS)]
    lines += [f".ic v(Xdut.xbit{bit}_xword{word}_x)={((value >> bit) & 1) * corner.vdd}"
              for word, value in stored(run.read).items() for bit in range(ARRAY_BITS)]
    lines += [".control", "set num_threads=1"]
    t0 = LEAD_NS + ramp / 2
    cross = "rise" if edge == "rise" else "fall"
    for number, lag in enumerate(run.lags_ns):
        for stage, at in ((0, t0), (1, t0 + lag)):
            old, new = ((start >> stage) & 1) * corner.vdd, ((end >> stage) & 1) * corner.vdd
            lines.append(f"alter @VRA_{stage}_[pwl] = [ 0 {old} {at - ramp / 2:.6g}e-9 {old} "
                         f"{at + ramp / 2:.6g}e-9 {new} 1e-6 {new} ]")
        lines.append(f"tran {STEP_PS / 10:g}p {t0 + lag + run.settle_ns:.6g}n 0 {STEP_PS:g}p")
        # The sentinels stay where a measurement fails
        for stage in (0, 1):
            lines += [f"let ra{stage} = -1", f"meas tran ra{stage} when v(RA[{stage}])={corner.vdd / 2:.6g} cross=1"]
        for bit in range(ARRAY_BITS):
            lines += [f"let q{bit} = -1", f"meas tran q{bit} when v(Q[{bit}])={corner.vdd / 2:.6g} {cross}=1"]
        lines.append(f"echo LAG {number} $&ra0 $&ra1 " + " ".join(f"$&q{bit}" for bit in range(ARRAY_BITS)))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_lags(text, count):
    """Crossing times in s of RA[0], RA[1] and each Q bit for each lag; every lag once, each measured."""
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != "LAG":
            continue
        if len(parts) != 4 + ARRAY_BITS:
            raise RaceError(f"garbled line: {line.strip()}")
        try:
            number, times = int(parts[1]), [float(part) for part in parts[2:]]
        except ValueError:
            raise RaceError(f"garbled line: {line.strip()}") from None
        if number in found:
            raise RaceError(f"lag {number} printed twice")
        if min(times) < 0:
            raise RaceError(f"lag {number}: a crossing was not measured")
        found[number] = (times[0], times[1], times[2:])
    missing = [number for number in range(count) if number not in found]
    if missing:
        raise RaceError(f"{len(missing)} of {count} lags missing, first {missing[0]}")
    return found


def needed(crossings, tables, edge):
    """The least late derate on the tables at which STA's arrival, the later of each address bit's
    crossing plus its derated table, reaches each Q bit's crossing; by bit."""
    ra0, ra1, qs = crossings
    return [min((q - start) / tables[(related, edge, bit)] for related, start in zip(RACE_RELATED, (ra0, ra1)))
            for bit, q in enumerate(qs)]


def judge(runs, outputs, tables, derate):
    """Figures of each point: the largest derate needed, and how far past STA's arrival with the
    given derate that read's Q comes, in s."""
    worst = {}
    for run, output in zip(runs, outputs):
        edge = run.read[0]
        for number, crossings in read_lags(output, len(run.lags_ns)).items():
            ra0, ra1, qs = crossings
            for bit, factor in enumerate(needed(crossings, tables[run.point], edge)):
                arrival = max(start + derate * tables[run.point][(related, edge, bit)]
                              for related, start in zip(RACE_RELATED, (ra0, ra1)))
                late = qs[bit] - arrival
                where = f"Q[{bit}] {edge} {run.read[1]} to {run.read[2]}, lag {run.lags_ns[number] * 1e3:.1f} ps"
                if run.point not in worst or factor > worst[run.point][0]:
                    worst[run.point] = (factor, late, where)
    missing = [point for point in POINTS if point not in worst]
    if missing:
        raise RaceError(f"no reads at {', '.join(missing)}")
    return worst


def run_one(run):
    output = run_deck(deck(run, CORNERS[run.corner]), run.folder)
    check_output(output)
    return output


def run_corner(corner, netlist, lib_text, root, workers, header_path=None):
    tables = {point: address_tables(lib_text, slew, load) for point, (slew, load) in POINTS.items()}
    runs = [Run(point, read, corner, str(netlist), str(Path(root) / corner / f"{point}_{read[0]}_{read[1]}to{read[2]}"),
                lags_ns(tables[point], point), SETTLE * slowest_ns(tables[point], "RA[0]"), header_path)
            for point in POINTS for read in RACE_READS]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        outputs = list(pool.map(run_one, runs))
    return runs, outputs, tables


def main(argv=None):
    parser = argparse.ArgumentParser(description="jl_array4x8 reads with RA[1] trailing RA[0], against its Liberty "
                                     "and the derate of lib/jolatch.sdc")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--netlist", default="build/extracted/jl_array4x8.spice")
    parser.add_argument("--runs", default="build/read_race")
    parser.add_argument("--lib", default="lib", help="folder of the array's Liberty files")
    parser.add_argument("--sdc", default="lib/jolatch.sdc")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--signoff", action="store_true", help="run one corner as signoff's command bench")
    args = parser.parse_args(argv)
    workers = args.workers or max(1, min(4, os.cpu_count() or 1))
    try:
        corners, args.netlist, header_path, root = bench_context(args.signoff, args.corner, args.netlist, args.runs)
    except CharacteriseError as error:
        print(f"read_race: {error}", file=sys.stderr)
        return 2
    failed = False
    for corner in corners:
        started = time.monotonic()
        try:
            lib_text = array_inputs(args.netlist, args.lib, corner)
            sdc = Path(args.sdc)
            if not sdc.is_file():
                raise RaceError(f"no usage constraints {sdc}")
            derate = setting("jolatch_array_derate", sdc.read_text())
            runs, outputs, tables = run_corner(corner, args.netlist, lib_text, root, workers, header_path)
            worst = judge(runs, outputs, tables, derate)
        except (RaceError, BenchError, CharacteriseError, ConstraintsError, UsageError) as error:
            print(f"read_race: {corner}: {error}", file=sys.stderr)
            return 1
        print(f"read_race: {corner}: {len(runs)} decks of {len(SHARES)} lags in {time.monotonic() - started:.0f} s")
        for point, (factor, late, where) in worst.items():
            slew, load = POINTS[point]
            print(f"read_race: {corner} {point} ({slew} ns, {load * 1e3:g} fF): derate {factor:.4f} needed at {where}, "
                  f"Q {late * 1e12:+.1f} ps from STA's arrival with {derate:g}")
            prefix = "" if args.signoff else f"read_race.{corner}."
            print(f"{prefix}{point}_derate = {factor:.6g}")
            print(f"{prefix}{point}_late_ps = {late * 1e12:.6g}")
            failed |= factor > derate
    return 1 if failed and not args.signoff else 0


if __name__ == "__main__":
    sys.exit(main())
