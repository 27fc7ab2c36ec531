# Register-file period search

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .study import BUILDS, ROOT, WORK, StudyError, read_build, run_timing

SEARCH = WORK / "search"
STEP_NS = 0.05          # candidate periods lie on this grid


def on_grid(value):
    return round(round(value / STEP_NS) * STEP_NS, 4)


def bisect_periods(passes, low, high, runs):
    """Shortest passing period by bisection, one flow run a call to passes(period).

    high must pass and is run first; low is taken to fail without a run. Returns (shortest
    passing period, longest failing period or None where low was never run, [(period, passed)]).
    """
    if runs < 1:
        raise StudyError("the search needs at least one run")
    low, high = on_grid(low), on_grid(high)
    if not low < high:
        raise StudyError(f"the bracket {low} to {high} ns is empty")
    tried = [(high, passes(high))]
    if not tried[0][1]:
        raise StudyError(f"the longest period of the search, {high} ns, fails")
    failing = None
    while len(tried) < runs:
        middle = on_grid((low + high) / 2)
        if middle in (low, high):
            break
        passed = passes(middle)
        tried.append((middle, passed))
        if passed:
            high = middle
        else:
            low = failing = middle
    return high, failing, tried


def met(figures):
    """The search's verdict: setup at slow, hold at fast and every pulse width at least zero."""
    return (figures["setup_slow"] >= 0 and figures["hold_fast"] >= 0
            and figures["pulse_slow"] >= 0 and figures["pulse_fast"] >= 0)


def flow(build, period, folder, cores):
    """Run the flow of one build at one period from an empty folder, then time it; its figures."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    environment = dict(os.environ, REGFILE_PERIOD=f"{period:g}")
    print(f"search: {build} flow at {period:g} ns into {folder.relative_to(ROOT)}", flush=True)
    start = time.time()
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
                               f"DESIGN_CONFIG={ROOT / 'blocks' / 'regfile' / f'{build}.mk'}",
                               f"WORK_HOME={folder}", f"NUM_CORES={cores}"],
                              env=environment, stdout=log, stderr=subprocess.STDOUT, timeout=3600)
    if done.returncode:
        raise StudyError(f"the {build} flow at {period:g} ns failed, see {folder / 'flow.log'}")
    (folder / "wall_seconds").write_text(f"{round(time.time() - start)}\n")
    (folder / "period").write_text(f"{period:g}\n")
    figures = read_build(build, run_timing(build, folder, period), folder, power=False)
    print(f"search: {build} at {period:g} ns: setup slack at slow {figures['setup_slow']:.3f} ns, "
          f"hold slack at fast {figures['hold_fast']:.3f} ns, pulse-width slack "
          f"{min(figures['pulse_slow'], figures['pulse_fast']):.3f} ns, {'met' if met(figures) else 'not met'}", flush=True)
    return figures


def search(build, low, high, runs, cores):
    """Search one build's shortest period and move its final run to build/regfile/BUILD."""
    folders = {}

    def passes(period):
        folders[period] = SEARCH / build / f"{period:g}"
        return met(flow(build, period, folders[period], cores))

    shortest, failing, tried = bisect_periods(passes, low, high, runs)
    lines = [f"{period:g} {'met' if passed else 'not_met'}" for period, passed in tried]
    (SEARCH / build / "runs.txt").write_text("\n".join(lines) + "\n")
    final = WORK / build
    shutil.rmtree(final, ignore_errors=True)
    shutil.copytree(folders[shortest], final, symlinks=True)
    below = f", {failing:g} ns fails" if failing is not None else f", {low:g} ns not run"
    print(f"search: {build} shortest period {shortest:g} ns in {len(tried)} runs{below}; "
          f"its run is now {final.relative_to(ROOT)}", flush=True)
    return shortest


def read_period(folder):
    """The period in ns that a run was made at."""
    path = Path(folder) / "period"
    if not path.is_file():
        raise StudyError(f"{path} is missing: run the search first")
    try:
        return float(path.read_text().strip())
    except ValueError:
        raise StudyError(f"{path} holds no period") from None


def slower_first(periods):
    """The two builds of {build: shortest period}, the one with the longer period first."""
    if set(periods) != set(BUILDS):
        raise StudyError(f"periods of {', '.join(sorted(periods))}, not of {', '.join(BUILDS)}")
    slower = max(BUILDS, key=lambda build: (periods[build], -BUILDS.index(build)))
    return slower, next(build for build in BUILDS if build != slower)


def common(cores):
    """Run the faster build at the slower build's shortest period, into build/regfile/common/BUILD."""
    periods = {build: read_period(WORK / build) for build in BUILDS}
    slower, faster = slower_first(periods)
    period = periods[slower]
    if periods[faster] == period:
        print(f"search: both builds' shortest period is {period:g} ns, so their own runs are the common ones")
        shutil.rmtree(WORK / "common", ignore_errors=True)
        return period
    flow(faster, period, WORK / "common" / faster, cores)
    return period


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jolatch.period_search",
                                     description="find a register-file build's shortest clock period by flow runs, "
                                                 "or run the faster build at the slower one's (common)")
    parser.add_argument("build", choices=(*BUILDS, "common"))
    parser.add_argument("--low", type=float, default=0.8, help="period in ns taken to fail (default 0.8)")
    parser.add_argument("--high", type=float, default=5.0, help="period in ns that must pass, run first (default 5.0)")
    parser.add_argument("--runs", type=int, default=6, help="flow runs at most (default 6)")
    parser.add_argument("--cores", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    try:
        if args.build == "common":
            common(args.cores)
        else:
            search(args.build, args.low, args.high, args.runs, args.cores)
    except StudyError as error:
        print(f"search: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
