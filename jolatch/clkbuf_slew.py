# Clock buffer phases against CK slew

import argparse
import math
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .characterise import CORNERS, CharacteriseError, header, run_deck

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "clkbuf_slew"
GRID_SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408)
LOADS_FF = (1, 2, 5, 10, 20, 30, 50, 100)
CELL_LOAD_LIMIT_FF = {"jl_clkbuf_1": 20, "jl_clkbuf_2": 50, "jl_clkbuf_4": 100}
STEP_NS = 0.01
PERIOD_NS = 4.0
EDGE_SHARE = 0.6                     # CK's 20-80 % slew over its 0-100 % ramp
WORKERS = 3

# Phase limits of the clkbuf_duty, clkbuf_skew and clkbuf_crossing rows
DUTY_PCT = (48.0, 52.0)
SKEW_MAX_PS = 10.0
CROSSING_PCT = (40.0, 60.0)

# Largest CK slew (20-80 %, ns) at which every phase holds at each corner and at every load up to
# max_capacitance, from `python3 -m jolatch.clkbuf_slew` on 20 December 2026. Each corner's Liberty
# gives its value as CK's max_transition; a drive without a run keeps the grid's.
CK_MAX_TRANSITION_NS = {
    "jl_clkbuf_1": {"typ": 0.16, "slow": 0.20, "fast": 0.11},
    "jl_clkbuf_2": {"typ": 0.20, "slow": 0.24, "fast": 0.17},
    "jl_clkbuf_4": {"typ": 0.18, "slow": 0.28, "fast": 0.17},
}


def ck_limit(cell, corner):
    """CK's max_transition of a clock buffer at one corner, or None where no run has set it."""
    return CK_MAX_TRANSITION_NS.get(cell, {}).get(corner)


FIGURES = ("duty_ckp", "duty_ckn", "skew_rise", "skew_fall", "cross_rise", "cross_fall")
LINE = re.compile(r"^phase load_ff=(\S+)((?: \w+=\S+)*)\s*$", re.MULTILINE)


class SlewError(RuntimeError):
    """A run that cannot be judged: ngspice failed, or a figure is missing or garbled."""


def edge_ns(slew_ns):
    return slew_ns / EDGE_SHARE


def loads_of(cell):
    return [load for load in LOADS_FF if load <= CELL_LOAD_LIMIT_FF[cell]]


def deck(cell, corner, slew_ns, netlist, loads=None):
    """One run of a cell at one corner and CK slew, an instance at each load (fF, whole numbers)."""
    loads = loads or loads_of(cell)
    edge = edge_ns(slew_ns)
    if edge >= PERIOD_NS / 2:
        raise SlewError(f"a CK slew of {slew_ns} ns does not fit in half of a {PERIOD_NS} ns period")
    lines = header(corner, netlist, f"{cell} phases at a CK slew of {slew_ns} ns, {corner.name}")
    lines += [f"Vck ck 0 PULSE(0 {corner.vdd} 1n {edge:.6g}n {edge:.6g}n {PERIOD_NS / 2 - edge:.6g}n {PERIOD_NS:g}n)"]
    tags = []
    for load in loads:
        tag = f"l{load}"
        tags.append(tag)
        lines += [f"x{tag} ck p{tag} n{tag} VDD VSS {cell}", f"Cp{tag} p{tag} 0 {load}f", f"Cn{tag} n{tag} 0 {load}f"]
    lines += [".control", "set num_threads = 1", "tran 2p 18n 0 10p", f"let half = {corner.vdd / 2}",
              f"let up = {corner.vdd}", f"foreach tag {' '.join(tags)}",
              "  meas tran prise when v(p$tag)=$&half rise=3",
              "  meas tran pfall when v(p$tag)=$&half fall=3",
              "  meas tran pnext when v(p$tag)=$&half rise=4",
              "  meas tran nfall when v(n$tag)=$&half fall=3",
              "  meas tran nrise when v(n$tag)=$&half rise=3",
              "  meas tran nnext when v(n$tag)=$&half fall=4",
              "  meas tran xrise when v(p$tag)=v(n$tag) rise=3",
              "  meas tran xfall when v(p$tag)=v(n$tag) fall=3",
              "  meas tran vrise find v(p$tag) at=xrise",
              "  meas tran vfall find v(p$tag) at=xfall",
              "  let dutyp = 100 * (pfall - prise) / (pnext - prise)",
              "  let dutyn = 100 * (nnext - nrise) / (pnext - prise)",
              "  let skewr = 1e12 * abs(prise - nfall)",
              "  let skewf = 1e12 * abs(pfall - nrise)",
              "  let crossr = 100 * vrise / up",
              "  let crossf = 100 * vfall / up",
              '  echo "phase load_ff=$tag duty_ckp=$&dutyp duty_ckn=$&dutyn skew_rise=$&skewr '
              'skew_fall=$&skewf cross_rise=$&crossr cross_fall=$&crossf"',
              "end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_figures(output, loads):
    """Figures by load (fF) from a run's output; every load must give every figure as a number."""
    found = {}
    for match in LINE.finditer(output):
        tag = match.group(1)
        if not re.fullmatch(r"l\d+", tag):
            raise SlewError(f"garbled load {tag!r}")
        values = dict(pair.split("=", 1) for pair in match.group(2).split())
        figures = {}
        for name in FIGURES:
            if name not in values:
                raise SlewError(f"load {tag}: {name} is missing")
            try:
                figures[name] = float(values[name])
            except ValueError:
                raise SlewError(f"load {tag}: {name} = {values[name]!r} is garbled") from None
            if not math.isfinite(figures[name]):
                raise SlewError(f"load {tag}: {name} = {values[name]!r} is garbled")
        found[int(tag[1:])] = figures
    missing = [load for load in loads if load not in found]
    if missing:
        raise SlewError(f"no figures at {', '.join(f'{load} fF' for load in missing)}")
    return found


def _margin(value, limits):
    return min(value - limits[0], limits[1] - value)


def worst(rows):
    """Worst duty, skew and crossing over rows of figures: duty and crossing nearest their limits."""
    if not rows:
        raise SlewError("no figures to judge")
    duty = min((row[name] for row in rows for name in ("duty_ckp", "duty_ckn")),
               key=lambda value: _margin(value, DUTY_PCT))
    skew = max(row[name] for row in rows for name in ("skew_rise", "skew_fall"))
    cross = min((row[name] for row in rows for name in ("cross_rise", "cross_fall")),
                key=lambda value: _margin(value, CROSSING_PCT))
    return {"duty": duty, "skew": skew, "crossing": cross}


def holds(figures):
    """True when worst figures meet every phase limit."""
    return (DUTY_PCT[0] <= figures["duty"] <= DUTY_PCT[1] and figures["skew"] <= SKEW_MAX_PS
            and CROSSING_PCT[0] <= figures["crossing"] <= CROSSING_PCT[1])


def largest_slew(holds_at, grid=GRID_SLEWS_NS, step=STEP_NS):
    """Largest slew, rounded down to the step, up to which holds_at is true from the first grid point
    that holds; None when no grid point holds.

    The grid points are tried in order until one fails above one that held, then the steps between
    them. A miss below the first point that held bounds no max_transition, and the table shows it.
    """
    held = None
    failed = None
    for slew in grid:
        if holds_at(slew):
            held = slew
        elif held is not None:
            failed = slew
            break
    if held is None or failed is None:
        return held
    count = math.floor(round(held / step, 6))
    best = count * step
    count += 1
    while count * step < failed - 1e-9 and holds_at(round(count * step, 6)):
        best = count * step
        count += 1
    return round(best, 6)


def _run(job):
    cell, corner_name, slew = job
    corner = CORNERS[corner_name]
    netlist = EXTRACTED / f"{cell}.spice"
    folder = RUNS / f"{cell}_{corner_name}_{slew:g}"
    text = deck(cell, corner, slew, netlist)
    try:
        output = _reused(folder, text, netlist) or run_deck(text, folder)
        return job, read_figures(output, loads_of(cell)), None
    except (CharacteriseError, SlewError) as error:
        return job, None, str(error)


def _reused(folder, text, netlist):
    """Output of an earlier run of the same deck, newer than its netlist, or None."""
    old_deck, old_output = folder / "deck.sp", folder / "ngspice.out"
    if not (old_deck.is_file() and old_output.is_file()) or old_deck.read_text() != text:
        return None
    if old_output.stat().st_mtime < netlist.stat().st_mtime:
        return None
    return old_output.read_text()


class Sweep:
    """Runs at most WORKERS decks at once and keeps every figure by (cell, corner, slew)."""

    def __init__(self, pool):
        self.pool = pool
        self.results = {}

    def run(self, jobs):
        jobs = [job for job in jobs if job not in self.results]
        for job, figures, error in self.pool.map(_run, jobs):
            if error:
                raise SlewError(f"{job[0]} {job[1]} at {job[2]} ns: {error}")
            self.results[job] = figures
            verdict = "holds" if holds(worst(figures.values())) else "fails"
            print(f"clkbuf_slew: {job[0]} {job[1]:4} {job[2]:.4g} ns {verdict}", flush=True)

    def holds_at(self, cell, slew, corners=tuple(CORNERS)):
        jobs = [(cell, corner, slew) for corner in corners]
        self.run(jobs)
        return all(holds(worst(self.results[job].values())) for job in jobs)


def table(sweep, cells):
    print(f"{'cell':12} {'corner':6} {'slew ns':>8} {'worst duty %':>12} {'worst skew ps':>13} "
          f"{'worst cross %':>13} {'skew load fF':>12}")
    for cell in cells:
        for (name, corner, slew), figures in sorted(sweep.results.items()):
            if name != cell:
                continue
            found = worst(figures.values())
            skew_load = max(figures, key=lambda load: max(figures[load]["skew_rise"], figures[load]["skew_fall"]))
            mark = "" if holds(found) else "  fails"
            print(f"{cell:12} {corner:6} {slew:8.4g} {found['duty']:12.2f} {found['skew']:13.2f} "
                  f"{found['crossing']:13.2f} {skew_load:12d}{mark}")


# Sweep loads beyond the phase rows

def sweep_slew(text, cell, corner_name):
    """A CK slew in ns from the command line: a number, or 'limit' for the cell's CK max_transition."""
    if text == "limit":
        limit = ck_limit(cell, corner_name)
        if limit is None:
            raise SlewError(f"{cell} has no CK limit at {corner_name}")
        return limit
    try:
        value = float(text)
    except ValueError:
        raise SlewError(f"CK slew {text!r} is neither a number of ns nor 'limit'") from None
    if not math.isfinite(value) or value <= 0:
        raise SlewError(f"CK slew {text!r} is not a positive number of ns")
    return value


def _run_loads(job):
    cell, corner_name, slew, loads = job
    corner = CORNERS[corner_name]
    netlist = EXTRACTED / f"{cell}.spice"
    folder = RUNS / f"{cell}_{corner_name}_{slew:g}_{'_'.join(str(load) for load in loads)}fF"
    text = deck(cell, corner, slew, netlist, loads)
    try:
        output = _reused(folder, text, netlist) or run_deck(text, folder)
        return job, read_figures(output, loads), None
    except (CharacteriseError, SlewError) as error:
        return job, None, str(error)


def largest_held(verdicts):
    """{(cell, slew as given): largest load up to which every corner holds, or None} from
    (cell, slew as given, load, holds) rows in any order."""
    by_load = {}
    for cell, text, load, held in verdicts:
        by_load.setdefault((cell, text), {}).setdefault(load, []).append(held)
    largest = {}
    for key, loads in by_load.items():
        largest[key] = None
        for load in sorted(loads):
            if not all(loads[load]):
                break
            largest[key] = load
    return largest


def load_sweep(cells, loads, slews, workers):
    """Phases of each cell at the given loads at every corner and CK slew, printed load by load;
    returns what largest_held gives."""
    named = [(text, (cell, corner, sweep_slew(text, cell, corner), tuple(loads)))
             for cell in cells for text in slews for corner in CORNERS]
    verdicts = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = pool.map(_run_loads, [job for _text, job in named])
        for (text, _job), (job, figures, error) in zip(named, results):
            cell, corner, slew, _loads = job
            if error:
                raise SlewError(f"{cell} {corner} at {slew} ns: {error}")
            for load in loads:
                found = worst([figures[load]])
                verdict = "holds" if holds(found) else "fails"
                print(f"clkbuf_slew: {cell} {corner:4} CK {slew:.4g} ns {load:4d} fF: duty {found['duty']:.2f} %, "
                      f"skew {found['skew']:.2f} ps, crossing {found['crossing']:.2f} %  {verdict}", flush=True)
                verdicts.append((cell, text, load, holds(found)))
    return largest_held(verdicts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phases of the clock buffers against CK slew, and CK's limit")
    parser.add_argument("--cells", nargs="*", default=None)
    parser.add_argument("--loads", type=int, nargs="+",
                        help="sweep these loads in fF on CKP and CKN instead of searching CK's limit")
    parser.add_argument("--slews", nargs="+", default=["limit"],
                        help="CK slews of the load sweep in ns, or 'limit' for each corner's CK max_transition")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    cells = args.cells or [cell for cell in CK_MAX_TRANSITION_NS if (EXTRACTED / f"{cell}.spice").is_file()]
    for cell in cells:
        if not (EXTRACTED / f"{cell}.spice").is_file():
            print(f"clkbuf_slew: {EXTRACTED / cell}.spice is missing; run make extract", file=sys.stderr)
            return 1
    if args.loads:
        if any(load <= 0 for load in args.loads):
            print("clkbuf_slew: every load must be a positive number of fF", file=sys.stderr)
            return 1
        print(f"clkbuf_slew: {', '.join(cells)} at {', '.join(map(str, args.loads))} fF, CK slews "
              f"{', '.join(args.slews)}, {args.workers} runs at once", flush=True)
        start = time.time()
        try:
            largest = load_sweep(cells, sorted(set(args.loads)), args.slews, args.workers)
        except SlewError as error:
            print(f"clkbuf_slew: {error}", file=sys.stderr)
            return 1
        for (cell, text), load in largest.items():
            reach = "none of the loads" if load is None else f"up to {load} fF"
            print(f"clkbuf_slew: {cell} at CK slew {text} holds at every corner {reach}")
        print(f"clkbuf_slew: done in {time.time() - start:.0f} s")
        return 0
    print(f"clkbuf_slew: {', '.join(cells)} at {', '.join(CORNERS)}, {args.workers} runs at once", flush=True)

    # Run every grid slew, then search each cell's limit between grid points
    start = time.time()
    limits = {}
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        sweep = Sweep(pool)
        try:
            sweep.run([(cell, corner, slew) for slew in GRID_SLEWS_NS for cell in cells for corner in CORNERS])
            for cell in cells:
                for corner in CORNERS:
                    limits[cell, corner] = largest_slew(
                        lambda slew, cell=cell, corner=corner: sweep.holds_at(cell, slew, (corner,)))
                    print(f"clkbuf_slew: {cell} holds up to {limits[cell, corner]} ns at {corner}", flush=True)
        except SlewError as error:
            print(f"clkbuf_slew: {error}", file=sys.stderr)
            return 1

    # Print the worst figures and the limits
    table(sweep, cells)
    for cell in cells:
        print(f"clkbuf_slew: {cell} CK max_transition " + ", ".join(f"{limits[cell, corner]} ns at {corner}"
                                                                     for corner in CORNERS))
    print(f"clkbuf_slew: done in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
