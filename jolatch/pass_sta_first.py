# The first pass_sta bench against the current runner

import argparse
import csv
import io
import os
import subprocess
import sys
import tarfile
import tempfile
import time
from pathlib import Path

from .pass_sta import EDGES, PassStaError, all_cases, netlist_paths, run_corner

ROOT = Path(__file__).resolve().parent.parent
# The first bench: a kit inv_1 into A0 and A1 of jl_tgsel_1, whose run of 19 December 2026 the
# page "The pass_sta bench and the usage constraints" quotes
FIRST_COMMIT = "0bf3520ac57e33c17e7f7cd6afeb75df50bc2a8b"
CORNER = "typ"
CASES = {"A0": "inv_1>tgsel.A0", "A1": "inv_1>tgsel.A1"}
COLUMNS = ("corner", "pass_input", "edge", "load_pf", "sta_ps", "ngspice_ps")


def read_first(text):
    """The first bench's results.csv as {(pass input, edge, load in pF): (OpenSTA ps, ngspice ps)}."""
    reader = csv.DictReader(io.StringIO(text))
    missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise PassStaError(f"the first bench's results have no column {missing[0]}")
    rows = {}
    for line in reader:
        if line["pass_input"] not in CASES or line["edge"] not in EDGES:
            raise PassStaError(f"the first bench's results hold an unknown path: {line}")
        try:
            key = (line["pass_input"], line["edge"], round(float(line["load_pf"]), 6))
            value = (float(line["sta_ps"]), float(line["ngspice_ps"]))
        except (TypeError, ValueError):
            raise PassStaError(f"garbled row in the first bench's results: {line}") from None
        if not all(number > 0 for number in value):
            raise PassStaError(f"a delay of the first bench is not positive: {line}")
        if key in rows:
            raise PassStaError(f"the first bench's results hold {key} twice")
        rows[key] = value
    return rows


def compare(first, current):
    """Rows (key, first, current, OpenSTA gap, ngspice gap) in ps over the current runner's points,
    each of which the first bench must also hold; both are taken to 0.1 ps, as the first bench wrote them."""
    rows = []
    for key in sorted(current):
        if key not in first:
            raise PassStaError(f"the first bench did not time {key}")
        now = tuple(round(value, 1) for value in current[key])
        rows.append((key, first[key], now, abs(now[0] - first[key][0]), abs(now[1] - first[key][1])))
    if not rows:
        raise PassStaError("the current runner timed no point")
    return rows


def run_first(folder, netlists, lib, loads):
    """Unpack the first bench from git and run it at typ; its results.csv as text."""
    folder = Path(folder)
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", "--format=tar", FIRST_COMMIT, "jolatch",
                              "benches/pass_sta"], capture_output=True, check=False)
    if archive.returncode != 0:
        raise PassStaError(f"git archive of {FIRST_COMMIT[:7]} failed: {archive.stderr.decode().strip()}")
    with tarfile.open(fileobj=io.BytesIO(archive.stdout)) as tar:
        if hasattr(tarfile, "data_filter"):
            tar.extractall(folder, filter="data")
        else:
            tar.extractall(folder)

    # Run the unpacked package, not this one
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    command = [sys.executable, "-m", "jolatch.pass_sta", "--corner", CORNER, "--netlists", str(Path(netlists).resolve()),
               "--lib", str(Path(lib).resolve()), "--runs", str(folder / "runs"), "--loads", *map(str, loads)]
    done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=1800)
    for line in done.stdout.splitlines():
        print(f"  first bench: {line}", flush=True)
    # Accept the first bench's verdict of FAIL: it exits with 1 whenever OpenSTA reads 10 % short,
    # which these paths do, and its figures are still whole
    if done.returncode not in (0, 1) or not (folder / "runs" / "results.csv").is_file():
        raise PassStaError(f"the first bench exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    return (folder / "runs" / "results.csv").read_text()


def run_current(folder, netlists, lib):
    """The current runner on the same two paths without the constraints, by (pass input, edge, load)."""
    cases = [case for case in all_cases() if case.name in CASES.values()]
    names = {name: pin for pin, name in CASES.items()}
    points = run_corner(CORNER, netlist_paths(netlists, cases), lib, folder, cases,
                        variants=(("plain", None, None),))["plain"]
    return {(names[p.case], p.edge, round(p.load_pf, 6)): (p.sta_ns * 1e3, p.spice_ns * 1e3) for p in points}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the first pass_sta bench and the current runner on the "
                                                 "same paths, Liberty and netlists")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--runs", default="build/pass_sta_first")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        print(f"pass_sta_first: the current runner, kit inv_1 into A0 and A1 at {CORNER}, no constraints", flush=True)
        current = run_current(Path(args.runs) / "current", args.netlists, args.lib)
        loads = sorted({load for _pin, _edge, load in current})
        print(f"pass_sta_first: the first bench of commit {FIRST_COMMIT[:7]} at {', '.join(map(str, loads))} pF",
              flush=True)
        with tempfile.TemporaryDirectory(prefix="pass_sta_first_") as folder:
            first = read_first(run_first(folder, args.netlists, args.lib, loads))
        rows = compare(first, current)
    except PassStaError as error:
        print(f"pass_sta_first: {error}", file=sys.stderr)
        return 1

    # Print both and the largest gap
    print(f"{'input':5} {'edge':4} {'load pF':>7} {'first OpenSTA':>13} {'ngspice':>8} {'now OpenSTA':>11} "
          f"{'ngspice':>8} {'gap ps':>7}")
    for (pin, edge, load), (first_sta, first_spice), (sta, spice), sta_gap, spice_gap in rows:
        print(f"{pin:5} {edge:4} {load:7.3f} {first_sta:13.1f} {first_spice:8.1f} {sta:11.1f} {spice:8.1f} "
              f"{max(sta_gap, spice_gap):7.1f}")
    print(f"pass_sta_first: largest gap {max(row[3] for row in rows):.1f} ps in OpenSTA and "
          f"{max(row[4] for row in rows):.1f} ps in ngspice over {len(rows)} points, "
          f"in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
