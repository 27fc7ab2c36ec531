# Read delays of the array over its stored states

import argparse
import itertools
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .array_vectors import FULL, GRAY_WALK, INPUTS, READS
from .characterise import CORNERS, CharacteriseError, header, ports_of, run_deck, source

NETLIST = Path("build/extracted/jl_array4x8.spice")
SLEW_NS, LOAD_PF = 0.174, 0.0234          # the array's middle grid point
MOVES = tuple(zip(GRAY_WALK, GRAY_WALK[1:]))
RESULT = re.compile(r"^RESULT (\d) (?:(none)|(rise|fall) (\S+))$")


class StatesError(RuntimeError):
    """A run whose figures are missing or garbled."""


def candidates():
    """Words for every read: neighbouring bits the same way or not (flip), the other pair of words
    switching the same way, the other way, or the other way in alternate bits (mask)."""
    found = {}
    for flip, mask, new in itertools.product((0x00, 0xAA), (0x00, 0xFF, 0x5A, 0xA5), (0, 1)):
        byte = (FULL if new else 0) ^ flip
        found[f"flip {flip:02X} mask {mask:02X} to {byte:02X}"] = (FULL ^ byte, byte, FULL ^ byte ^ mask, byte ^ mask)
    return found


def deck(corner, netlist, words, before, after):
    vdd = CORNERS[corner].vdd
    lines = header(CORNERS[corner], netlist, f"jl_array4x8 read {before} to {after} at {corner}")
    lines.append(f"Xdut {' '.join(ports_of(netlist, 'jl_array4x8'))} jl_array4x8")
    ramp, t0 = SLEW_NS / 0.6, 0.3
    bit = (before ^ after).bit_length() - 1
    for pin in INPUTS:
        level = (before >> int(pin[3])) & 1 if pin.startswith("RA") else 0
        if pin == f"RA[{bit}]":
            end = 1 - level
            lines.append(f"{source(pin)} {pin} 0 PWL(0 {level * vdd} {t0}n {level * vdd} {t0 + ramp}n {end * vdd})")
        else:
            lines.append(f"{source(pin)} {pin} 0 {level * vdd}")
    lines += [f"CL{b} Q[{b}] 0 {LOAD_PF}p" for b in range(8)]
    lines += [f".ic v(Xdut.xbit{b}_xword{w}_x)={((value >> b) & 1) * vdd}" for w, value in enumerate(words) for b in range(8)]
    lines += [".control", "set num_threads=1", "tran 20p 4n"]
    edge = "rise" if (after >> bit) & 1 else "fall"
    for b in range(8):
        if not ((words[after] ^ words[before]) >> b) & 1:
            lines.append(f"echo RESULT {b} none")
            continue
        out = "rise" if (words[after] >> b) & 1 else "fall"
        lines += [f"meas tran d{b} trig v(RA[{bit}]) val={vdd / 2} {edge}=1 targ v(Q[{b}]) val={vdd / 2} {out}=1",
                  f"echo RESULT {b} {out} $&d{b}"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def figures(text):
    """{bit: (edge, ps)} of one run, leaving out the bits that the read does not switch; every bit once."""
    found, still = {}, set()
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            if line.startswith("RESULT"):
                raise StatesError(f"garbled result: {line.strip()}")
            continue
        bit = int(match.group(1))
        if bit in found or bit in still:
            raise StatesError(f"bit {bit} printed twice")
        if match.group(2):
            still.add(bit)
            continue
        try:
            found[bit] = (match.group(3), float(match.group(4)) * 1e12)
        except ValueError:
            raise StatesError(f"garbled result: {line.strip()}") from None
    if sorted(found | dict.fromkeys(still)) != list(range(8)):
        raise StatesError(f"results of bits {sorted(set(range(8)) - set(found) - still)} missing")
    return found


def slowest(rows):
    """{(address bit, edge, bit): (ps, name, move)} over rows of (name, move, figures)."""
    found = {}
    for name, (before, after), result in rows:
        stage = (before ^ after).bit_length() - 1
        for bit, (edge, ps) in result.items():
            key = (stage, edge, bit)
            if key not in found or ps > found[key][0]:
                found[key] = (ps, name, f"{before}-{after}")
    return found


def _run(job):
    corner, netlist, name, words, move, folder = job
    output = run_deck(deck(corner, netlist, words, *move), folder)
    return name, move, figures(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="RA to Q delays of jl_array4x8 over candidate stored states")
    parser.add_argument("--corner", default="typ", choices=sorted(CORNERS))
    parser.add_argument("--runs", default="build/read_states")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    if not NETLIST.is_file():
        print(f"read_states: {NETLIST} is missing; run make extract", file=sys.stderr)
        return 2
    states = candidates()
    vector_states = {f"vectors {' '.join(f'{w:02X}' for w in words)}": words for words in READS}
    states.update(vector_states)
    jobs = [(args.corner, str(NETLIST), name, words, move, f"{args.runs}/{args.corner}/{index}-{number}")
            for index, (name, words) in enumerate(states.items()) for number, move in enumerate(MOVES)]
    started = time.monotonic()
    print(f"read_states: {len(jobs)} runs at {args.corner}, {SLEW_NS} ns and {LOAD_PF} pF")
    try:
        with ProcessPoolExecutor(args.workers) as pool:
            rows = list(pool.map(_run, jobs))
    except (CharacteriseError, StatesError) as error:
        print(f"read_states: {error}", file=sys.stderr)
        return 1
    every = slowest(rows)
    mine = slowest([row for row in rows if row[0] in vector_states])
    print(f"{'RA':>3} {'edge':>5} {'bit':>3}  {'slowest (ps)':>12}  {'of the vectors':>14}  {'gap':>6}  slowest state")
    for key in sorted(every):
        ps, name, move = every[key]
        print(f"{key[0]:>3} {key[1]:>5} {key[2]:>3}  {ps:12.1f}  {mine[key][0]:14.1f}  "
              f"{(mine[key][0] / ps - 1) * 100:+5.1f}%  {name}, {move}")
    print(f"read_states: {len(jobs)} runs in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
