# Comparison of the row cells with the kit's latch and mux2

import argparse
import datetime
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .benches import BenchError, run_text
from .characterise import CORNERS, ports_of

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "compare"
TABLE = ROOT / "doc" / "comparison_table.rst"
KIT_LEF = Path("libs.ref") / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"

DRIVER = "sg13g2_inv_1"         # drives every data pin and is the load of every output
CLOCK = "jl_clkbuf_1"           # makes every clock and select pin
COMPARED_CORNERS = ("typ", "slow")

PERIOD_NS = 10.0
RAMP_NS = 0.161                 # a 20 to 80 % slew of 0.0966 ns, the Liberty grid's second point
START_NS = 2.0
CYCLES = 5                      # the first one sets the state, the other four are measured
WINDOW = (0.9, 4.9)             # energy window in periods after START_NS: four whole cycles
LEAK_WRITE_NS, LEAK_CLOSE_NS, LEAK_READ_NS = 2.0, 3.0, 2000.0
# Use gear, because trapezoidal integration rings in the supply currents and once left a kit latch
# drawing 51 nA long after its edges. The inner nodes of a stack then take about 1 us to settle.
OPTIONS = ".option method=gear reltol=1e-4"


@dataclass(frozen=True)
class Subject:
    cell: str
    kind: str                   # latch or selector


SUBJECTS = (
    Subject("jl_latch4t_1", "latch"),
    Subject("jl_tglatchr_1", "latch"),
    Subject("sg13g2_dlhq_1", "latch"),
    Subject("jl_tgsel_1", "selector"),
    Subject("sg13g2_mux2_1", "selector"),
)

# Connect each port name to its bench net, the kit latch's GATE and the mux2's S to the buffer's CKP
NETS = {"D": "d", "CLK": "ckp", "GATE": "ckp", "CLKN": "ckn", "S": "ckp", "SN": "ckn",
        "A0": "a0", "A1": "a1", "Q": "q", "QN": "q", "Y": "q", "X": "q", "VDD": "vdda", "VSS": "vss"}
ROLES = {"D": "d", "CLK": "clock", "GATE": "clock", "CLKN": "clockn", "S": "clock", "SN": "clockn",
         "A0": "a0", "A1": "a1"}


class CompareError(RuntimeError):
    """A run that gives no figure: ngspice failed, or a result is missing or garbled."""


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise CompareError(f"no extracted netlist {path}; run make extract")
    return path


def instance(name, cell, nets):
    """One instance line with each port on the net that NETS or nets gives it."""
    ports = ports_of(netlist(cell), cell)
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise CompareError(f"{cell} has ports that the comparison does not drive: {' '.join(unknown)}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g}n {v}" for t, v in points) + ")"


def toggles(start, edges):
    """PWL points of a source that starts at level start (0 or 1) and moves at each edge time, in ns."""
    points, level = [(0.0, "{vdd}" if start else "0")], start
    for edge in edges:
        before = "{vdd}" if level else "0"
        level = 1 - level
        points += [(edge, before), (edge + RAMP_NS, "{vdd}" if level else "0")]
    return points


def schedule(kind):
    """Edge times in ns of the ideal sources, and the times at which each delay is measured.

    Sources feed the drivers, so a data net moves opposite to its source. Returns
    (starts, edges by source, clock-to-output times, data-to-output times, transitions in the window).
    """
    period = PERIOD_NS
    rises = [START_NS + k * period for k in range(CYCLES)]
    falls = [rise + period / 2 for rise in rises]
    if kind == "latch":
        # Change D while the latch is closed, then hold it open and move D twice
        moves = [rise + 0.75 * period for rise in rises]
        tail = START_NS + CYCLES * period
        clock = sorted(rises + falls) + [tail]
        data = moves + [tail + period / 2, tail + period]
        return ({"ck": 0, "din": 1}, {"ck": clock, "din": data},
                [rises[1], rises[2]], [tail + period / 2, tail + period], 4)
    # Select between A0 low and A1 high, then move A1 with S high and A0 with S low
    tail = START_NS + CYCLES * period
    clock = sorted(rises + falls) + [tail, tail + 1.5 * period]
    return ({"ck": 0, "din0": 1, "din1": 0},
            {"ck": clock, "din0": [tail + 2 * period, tail + 2.5 * period],
             "din1": [tail + 0.5 * period, tail + period]},
            [rises[1], falls[1]],
            [tail + 0.5 * period, tail + period, tail + 2 * period, tail + 2.5 * period], 8)


def stop_ns(kind):
    return START_NS + (CYCLES + (1.5 if kind == "latch" else 3)) * PERIOD_NS


def timing_deck(subject):
    """Delays and energy of one cell fed by the kit driver and jl_clkbuf_1, against the same drivers alone."""
    starts, edges, clock_times, data_times, _count = schedule(subject.kind)
    data_pins = ("d",) if subject.kind == "latch" else ("a0", "a1")
    lines = [OPTIONS, "Vdda vdda 0 {vdd}", "Vddr vddr 0 {vdd}", "Vddl vddl 0 {vdd}", "Vss vss 0 0"]
    for source, start in starts.items():
        lines.append(f"V{source} {source} 0 {pwl(toggles(start, edges[source]))}")

    # Feed the cell from its own copies of the drivers, and the same copies with nothing to drive
    for group, supply in (("", "vdda"), ("ref", "vddr")):
        for pin in data_pins:
            source = "din" if pin == "d" else f"din{pin[1]}"
            lines.append(f"xdrv{pin}{group} {pin}{group} {source} {supply} vss {DRIVER}")
        lines.append(f"xclk{group} ck ckp{group} ckn{group} {supply} vss {CLOCK}")
    lines.append(instance("xdut", subject.cell, NETS))
    lines.append(f"xload qb q vddl vss {DRIVER}")

    trig = "ckp"
    lines += [".control", "set num_threads = 1", f"tran 5p {stop_ns(subject.kind):.6g}n 0 10p",
              "let up = v(vdda)[0]", "let middle = up / 2", "set half = \"$&middle\""]
    for number, at in enumerate(clock_times):
        lines += [f"meas tran clock{number} trig v({trig}) val=$half cross=1 td={at:.6g}n "
                  f"targ v(q) val=$half cross=1 td={at:.6g}n",
                  f"echo \"RESULT clock{number} $&clock{number}\""]
    for number, at in enumerate(data_times):
        pin = "d" if subject.kind == "latch" else ("a1" if number < 2 else "a0")
        lines += [f"meas tran data{number} trig v({pin}) val=$half cross=1 td={at:.6g}n "
                  f"targ v(q) val=$half cross=1 td={at:.6g}n",
                  f"echo \"RESULT data{number} $&data{number}\""]
    start, stop = (START_NS + share * PERIOD_NS for share in WINDOW)
    lines += [f"meas tran charge integ i(vdda) from={start:.6g}n to={stop:.6g}n",
              f"meas tran chargeref integ i(vddr) from={start:.6g}n to={stop:.6g}n",
              "let energy = up * (chargeref - charge)",
              "echo \"RESULT energy $&energy\"", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_states(kind):
    if kind == "latch":
        return [{"clock": clock, "d": d, "stored": stored} for clock in (0, 1) for d in (0, 1)
                for stored in (0, 1) if not clock or stored == d]
    return [{"a0": a0, "a1": a1, "clock": s} for s in (0, 1) for a1 in (0, 1) for a0 in (0, 1)]


def leakage_deck(subject):
    """Power from every source of the cell in each state, read once the state has settled.

    A latch that is closed in a state first stores its level with the clock high.
    """
    ports = ports_of(netlist(subject.cell), subject.cell)
    inputs = [port for port in ports if port in ROLES]
    lines = []
    for number, state in enumerate(leakage_states(subject.kind)):
        lines += [f".subckt state{number}", f"xdut {' '.join(ports)} {subject.cell}",
                  "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0"]
        for port in inputs:
            role = ROLES[port]
            if role.startswith("clock"):
                level = state["clock"] if role == "clock" else 1 - state["clock"]
                points = [(0, level)]
                if subject.kind == "latch" and not state["clock"]:
                    points = [(0, 1 - level), (LEAK_WRITE_NS, 1 - level), (LEAK_WRITE_NS + RAMP_NS, level)]
            elif subject.kind == "latch" and not state["clock"]:
                points = [(0, state["stored"]), (LEAK_CLOSE_NS, state["stored"]),
                          (LEAK_CLOSE_NS + RAMP_NS, state[role])]
            else:
                points = [(0, state[role])]
            levels = [(t, "{vdd}" if v else "0") for t, v in points]
            lines.append(f"V{port} {port} 0 " + (pwl(levels) if len(levels) > 1 else levels[0][1]))
        lines += [".ends", f"xstate{number} state{number}"]
    lines += [".control", "set num_threads = 1", f"tran 1n {LEAK_READ_NS:.6g}n 0 1n", "let up = v(vdd)[0]"]
    for number, state in enumerate(leakage_states(subject.kind)):
        terms = ["- up * i(v.xstate{0}.vvdd)".format(number)]
        for port in inputs:
            terms.append(f"- v(xstate{number}.{port.lower()}) * i(v.xstate{number}.v{port.lower()})")
        lines += [f"let power = {' '.join(terms)}",
                  f"let last = power[length(power) - 1]",
                  f"echo \"RESULT leak{number} $&last\""]
    lines += ["quit", ".endc", ".end"]
    return f"{OPTIONS}\nVvddtop vdd 0 {{vdd}}\n" + "\n".join(lines) + "\n"


RESULT = re.compile(r"^RESULT\s+(\S+)\s*(.*)$")


def parse(text, names):
    """The value of every named RESULT line; each must appear once, as one finite number."""
    values = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        name, rest = match.groups()
        if name in values:
            raise CompareError(f"{name} printed twice")
        try:
            value = float(rest)
        except ValueError:
            raise CompareError(f"garbled result: {line.strip()}") from None
        if not math.isfinite(value):
            raise CompareError(f"result is not finite: {line.strip()}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise CompareError(f"{len(missing)} of {len(names)} results missing, first {missing[0]}")
    return values


def worst(values):
    """The largest of one kind of delay over its edges, in any order."""
    if not values:
        raise CompareError("no delay to take the worst of")
    return max(values)


def figures(kind, timing, leakage):
    """Table figures of one cell at one corner from its parsed runs."""
    _starts, _edges, clock_times, data_times, count = schedule(kind)
    clock = [timing[f"clock{n}"] for n in range(len(clock_times))]
    data = [timing[f"data{n}"] for n in range(len(data_times))]
    powers = [leakage[f"leak{n}"] for n in range(len(leakage_states(kind)))]
    if min(clock + data) <= 0:
        raise CompareError(f"a delay is not positive: clock {clock}, data {data}")
    return {
        "clock_ps": worst(clock) * 1e12,
        "data_ps": worst(data) * 1e12,
        "energy_fj": timing["energy"] / count * 1e15,
        "leakage_nw": sum(powers) / len(powers) * 1e9,
    }


def run_one(subject, corner_name, what, folder):
    corner = CORNERS[corner_name]
    cells = [subject.cell] + ([DRIVER, CLOCK] if what == "timing" else [])
    deck = timing_deck(subject) if what == "timing" else leakage_deck(subject)
    title = f"{subject.cell} {what} at {corner_name}"
    try:
        output = run_text(title, deck, corner, [netlist(cell) for cell in dict.fromkeys(cells)], folder)
    except (BenchError, RuntimeError) as error:
        raise CompareError(f"{title}: {error}") from None
    if what == "timing":
        _starts, _edges, clock_times, data_times, _count = schedule(subject.kind)
        names = [f"clock{n}" for n in range(len(clock_times))] + [f"data{n}" for n in range(len(data_times))]
        return parse(output, names + ["energy"])
    return parse(output, [f"leak{n}" for n in range(len(leakage_states(subject.kind)))])


def area(cell):
    """Area in um2 from the LEF SIZE of a jolatch cell or a kit cell."""
    if cell.startswith("jl_"):
        path = ROOT / "lef" / f"{cell}.lef"
        text = path.read_text()
    else:
        path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / KIT_LEF
        text = path.read_text()
        match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
        if not match:
            raise CompareError(f"no MACRO {cell} in {path}")
        text = match.group(1)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if not size:
        raise CompareError(f"no SIZE for {cell} in {path}")
    return float(size.group(1)) * float(size.group(2))


def number(value, digits):
    return f"{value:.{digits}f}"


def table(results, command, date, runs):
    """The comparison as one RST list-table."""
    heads = ["Cell", "Area (um2)", "CLK or S to output (ps)", "D or A to output (ps)",
             "Energy per output transition (fJ)", "Leakage (nW)"]
    lines = [f"Made by ``{command}`` on {date}, from {runs} ngspice runs on extracted netlists. "
             "Each pair of figures is typ / slow.", "", ".. list-table::", "   :header-rows: 1", ""]
    rows = [heads]
    for subject in SUBJECTS:
        figures_at = [results[(subject.cell, corner)] for corner in COMPARED_CORNERS]
        rows.append([subject.cell, number(area(subject.cell), 2)]
                    + [" / ".join(number(figure[key], digits) for figure in figures_at)
                       for key, digits in (("clock_ps", 0), ("data_ps", 0), ("energy_fj", 2),
                                           ("leakage_nw", 3))])
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jolatch.compare",
                                     description="compare jolatch row cells with sg13g2_dlhq_1 and sg13g2_mux2_1")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--update-doc", action="store_true", help=f"write the table to {TABLE.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        for cell in dict.fromkeys([DRIVER, CLOCK] + [subject.cell for subject in SUBJECTS]):
            netlist(cell)
        jobs = [(subject, corner, what) for corner in COMPARED_CORNERS for subject in SUBJECTS
                for what in ("timing", "leakage")]
        print(f"compare: {len(jobs)} ngspice runs on {args.workers} workers", flush=True)
        runs = {}
        with ProcessPoolExecutor(max_workers=args.workers) as pool:
            futures = {pool.submit(run_one, subject, corner, what, RUNS / corner / subject.cell / what):
                       (subject, corner, what) for subject, corner, what in jobs}
            for done, future in enumerate(as_completed(futures), 1):
                subject, corner, what = futures[future]
                runs[(subject.cell, corner, what)] = future.result()
                print(f"compare: [{done}/{len(jobs)}] {subject.cell} {corner} {what}", flush=True)
        results = {(subject.cell, corner): figures(subject.kind, runs[(subject.cell, corner, "timing")],
                                                   runs[(subject.cell, corner, "leakage")])
                   for subject in SUBJECTS for corner in COMPARED_CORNERS}
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    date = datetime.date.today().isoformat()
    text = table(results, "python3 -m jolatch.compare" + " --update-doc" * args.update_doc, date, len(jobs))
    print(text, end="")
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / "comparison_table.rst").write_text(text)
    if args.update_doc:
        TABLE.write_text(text)
        print(f"compare: wrote {TABLE.relative_to(ROOT)}")
    print(f"compare: {len(jobs)} ngspice runs, wall time {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
