# Clock buffer phases on the extracted cell

import argparse
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .characterise import CORNERS, header, run_deck

ROOT = Path(__file__).resolve().parents[1]

# Loads on CKP and CKN in fF: equal ones up to max_capacitance, and the array's unequal pairs
EQUAL = (1, 2, 5, 10, 20, 30, 50)
UNEQUAL = ((17.5, 20.7), (20.7, 17.5), (25.0, 26.9), (26.9, 25.0), (40, 45), (45, 40))
LOADS = tuple((load, load) for load in EQUAL) + UNEQUAL

RESULT = re.compile(r"^phase (\d+): duty ([-\d.e+]+) ([-\d.e+]+) skew ([-\d.e+]+) ([-\d.e+]+) "
                    r"crossing ([-\d.e+]+) ([-\d.e+]+)", re.MULTILINE)


def deck(cell, netlist, corner):
    """One deck that runs a copy of the cell at every load pair."""
    lines = header(corner, netlist, f"{cell} phases at {corner.name}")
    lines += ["", "* Run CK at 250 MHz with a 50 % duty and edges of 0.0966 ns from 20 to 80 %, as clkbuf_phase",
              f"Vck ck 0 PULSE(0 {corner.vdd} 1n 0.161n 0.161n 1.839n 4n)"]
    for index, (p_load, n_load) in enumerate(LOADS):
        lines += [f"x{index} ck p{index} n{index} VDD VSS {cell}",
                  f"Cp{index} p{index} 0 {p_load}f", f"Cn{index} n{index} 0 {n_load}f"]
    half = corner.vdd / 2
    lines += ["", ".control", "set num_threads = 1", "tran 2p 18n 0 10p"]
    for index in range(len(LOADS)):
        p, n = f"v(p{index})", f"v(n{index})"
        lines += [
            f"meas tran prise when {p}={half} rise=3", f"meas tran pfall when {p}={half} fall=3",
            f"meas tran pnext when {p}={half} rise=4", f"meas tran nfall when {n}={half} fall=3",
            f"meas tran nrise when {n}={half} rise=3", f"meas tran nnext when {n}={half} fall=4",
            f"meas tran xrise when {p}={n} rise=3", f"meas tran xfall when {p}={n} fall=3",
            f"meas tran vrise find {p} at=xrise", f"meas tran vfall find {p} at=xfall",
            "let dutyp = 100 * (pfall - prise) / (pnext - prise)",
            "let dutyn = 100 * (nnext - nrise) / (pnext - prise)",
            "let skewr = 1e12 * (prise - nfall)", "let skewf = 1e12 * (pfall - nrise)",
            f"let crossr = 100 * vrise / {corner.vdd}", f"let crossf = 100 * vfall / {corner.vdd}",
            f'echo "phase {index}: duty $&dutyp $&dutyn skew $&skewr $&skewf crossing $&crossr $&crossf"',
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_corner(cell, netlist, name, out):
    corner = CORNERS[name]
    output = run_deck(deck(cell, netlist, corner), out / name)
    found = {int(m.group(1)): [float(v) for v in m.groups()[1:]] for m in RESULT.finditer(output)}
    if len(found) != len(LOADS):
        raise RuntimeError(f"{name}: {len(found)} of {len(LOADS)} load pairs measured, see {out / name}")
    return name, [found[index] for index in range(len(LOADS))]


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure a clock buffer's phases on its extracted netlist")
    parser.add_argument("cell", nargs="?", default="jl_clkbuf_2")
    parser.add_argument("--netlist", help="default build/extracted/CELL.spice")
    parser.add_argument("--corners", nargs="*", default=["typ", "slow", "fast"])
    parser.add_argument("--out", default="build/clkbuf_phases")
    args = parser.parse_args(argv)
    netlist = Path(args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice")
    out = Path(args.out) / args.cell
    start = time.monotonic()
    print(f"{args.cell}: {netlist}, corners {' '.join(args.corners)}, {len(LOADS)} load pairs", flush=True)

    # Run two corners at a time, each ngspice on one thread
    with ProcessPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_corner, args.cell, netlist, name, out) for name in args.corners]
        results = dict(job.result() for job in jobs)

    # Print every load pair, then the worst figures of each corner. A skew is CKP's edge less
    # CKN's, so a positive one means CKP is late.
    failed = False
    print(f"{'corner':6} {'CKP/CKN fF':>11} {'duty P':>7} {'duty N':>7} {'skew r':>7} {'skew f':>7} "
          f"{'cross r':>7} {'cross f':>7}")
    for name in args.corners:
        for (p_load, n_load), figures in zip(LOADS, results[name]):
            print(f"{name:6} {p_load:>5g}/{n_load:<5g} " + " ".join(f"{v:7.2f}" for v in figures))
    for name in args.corners:
        rows = results[name]
        duty = [v for row in rows for v in row[0:2]]
        skew = [abs(v) for row in rows for v in row[2:4]]
        cross = [v for row in rows for v in row[4:6]]
        worst = max(range(len(rows)), key=lambda index: max(map(abs, rows[index][2:4])))
        print(f"{name}: skew up to {max(skew):.2f} ps (at {LOADS[worst][0]:g}/{LOADS[worst][1]:g} fF), "
              f"duty {min(duty):.2f} to {max(duty):.2f} %, crossing {min(cross):.2f} to {max(cross):.2f} %")
        failed |= max(skew) > 10 or min(duty) < 48 or max(duty) > 52 or min(cross) < 40 or max(cross) > 60
    print(f"clkbuf_phases: {'outside' if failed else 'within'} the limits, "
          f"{time.monotonic() - start:.0f} s", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
