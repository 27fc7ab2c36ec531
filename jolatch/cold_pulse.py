# Cold write bench of jl_latch4t_1 at the shortest pulse the views allow

import argparse
import math
import re
import sys
import time
from pathlib import Path

from liberty.parser import parse_liberty

from . import usage
from .characterise import CharacteriseError, check_output, kit_root, run_deck
from .sizing import CORNERS

ROOT = Path(__file__).resolve().parent.parent
SLOW_LIBERTY = ROOT / "lib" / "jolatch_slow_1p08V_125C.lib"
CONSTRAINTS = usage.PATH
CELL = "jl_latch4t_1"
SDC_VARIABLE = "jolatch_latch4t_cold_pulse"
RAMP_NS = 0.031                 # 0 to 100 %: the Liberty's sharpest slew of 0.0186 ns from 20 to 80 %
WINDOW_NS = 20.0                # time after the pulse in which QN must settle
SETTLED = 0.1                   # QN within this share of VDD from VSS
EXTRACTED = ROOT / "build" / "extracted"
SWEEP_RUNS = ROOT / "build" / "cold_pulse"
SWEEP_PULSES_NS = (0.20, 0.25, 0.30, 0.31, 0.32, 0.35, 0.40, 0.44, 0.445, 0.45, 0.50)
SWEEP_WINDOW_NS = 30.0
SWEEP_FIGURES = ("pulse_ns", "settle_ns", "qn_end_v")


class ColdPulseError(RuntimeError):
    """A pulse that cannot be read from the views."""


def liberty_pulse(text, cell=CELL, pin="CLK"):
    """The shortest CLK high pulse in ns that the Liberty allows: the least of its table."""
    for group in parse_liberty(text).get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        for pin_group in group.get_groups("pin"):
            if str(pin_group.args[0]).strip('"') != pin:
                continue
            widths = [timing for timing in pin_group.get_groups("timing")
                      if str(timing["timing_type"]).strip('"') == "min_pulse_width"]
            if not widths:
                break
            tables = widths[0].get_groups("rise_constraint")
            if not tables:
                raise ColdPulseError(f"{cell} {pin} min_pulse_width has no rise_constraint")
            values = [float(v) for row in tables[0]["values"] for v in str(row).strip('"').split(",")]
            if not values or min(values) <= 0:
                raise ColdPulseError(f"{cell} {pin} min_pulse_width holds no positive width")
            return min(values)
        raise ColdPulseError(f"{cell} {pin} has no min_pulse_width in the Liberty")
    raise ColdPulseError(f"{cell} is not in the Liberty")


def constraint_pulse(text, variable=SDC_VARIABLE):
    """The cold pulse in ns that the usage constraints set, from its one `set` line."""
    try:
        value = usage.setting(variable, text)
    except usage.UsageError as error:
        raise ColdPulseError(str(error)) from None
    if value <= 0:
        raise ColdPulseError(f"{variable} is not positive: {value}")
    return value


def views_pulse(liberty_text, sdc_text):
    """The shortest pulse that the views allow: the larger of the Liberty's and the constraints'."""
    return max(liberty_pulse(liberty_text), constraint_pulse(sdc_text))


def deck(pulse_ns, liberty_ns, sdc_ns, window_ns=WINDOW_NS, end_level=False):
    top = 2.0 + RAMP_NS
    drop = top + pulse_ns - RAMP_NS
    close = drop + RAMP_NS / 2
    stop = drop + RAMP_NS + window_ns
    end = 'echo "qn_end_v = $&last"\n' if end_level else ""
    return f"""jl_latch4t_1 writes a 1 with the shortest CLK pulse that the views allow
* Written by python3 -m jolatch.cold_pulse from the slow Liberty ({liberty_ns:.4g} ns) and
* lib/jolatch.sdc ({sdc_ns:.4g} ns); the larger, {pulse_ns:.4g} ns, is the pulse.
.option method=gear reltol=1e-4

Vdd vdd 0 {{vdd}}
Vss vss 0 0

* Drive D from the weakest driver the datasheet allows, low until 1 ns and then high
Vdrive drive 0 PWL(0 {{vdd}} 1n {{vdd}} 1.05n 0)
xdriver d drive vdd vss sg13g2_inv_1

* Scale a unit clock to VDD: open at the start to store 0, close at 0.5 ns, then the pulse,
* {pulse_ns:.4g} ns wide at 50 % with edges of {RAMP_NS} ns
Vunit unit 0 PWL(0 1 0.5n 1 0.531n 0 2n 0 {top:.6g}n 1 {drop:.6g}n 1 {drop + RAMP_NS:.6g}n 0 {stop:.6g}n 0)
Eclk clk 0 unit 0 {{vdd}}
xdut d clk qn vdd vss jl_latch4t_1
xload qnb qn vdd vss sg13g2_inv_1

.control
set num_threads = 1
tran 5p {stop:.6g}n 0 10p
let up = v(vdd)[0]
let last = v(qn)[length(v(qn)) - 1]
* Time from the pulse's closing edge to QN's last entry within {SETTLED * 100:.0f} % of VSS; a QN that
* has not settled by the end prints the window's length, {window_ns:g} ns
let m_level = {SETTLED} * up
if last > m_level
  let m_settle = {window_ns:g}
else
  meas tran m_entry when v(qn)=$&m_level fall=last
  let m_settle = (m_entry - {close:.6g}e-9) * 1e9
end
echo "pulse_ns = {pulse_ns:.4g}"
echo "settle_ns = $&m_settle"
{end}quit
.endc
.end
"""


# Sweep the pulse on the extracted cell

def sweep_deck(corner, pulse_ns, liberty_ns, sdc_ns, netlists):
    """The bench at one pulse with a longer window and QN's last level, and the corner's models,
    supply and extracted netlists after its title."""
    title, rest = deck(pulse_ns, liberty_ns, sdc_ns, SWEEP_WINDOW_NS, end_level=True).split("\n", 1)
    models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    head = [title, f".lib {models} mos_{corner.process}", f".param vdd={corner.vdd}", f".temp {corner.temp}"]
    head += [f".include {Path(path).resolve()}" for path in netlists]
    return "\n".join(head) + "\n" + rest


def read_sweep(output):
    """pulse_ns, settle_ns and qn_end_v of one sweep run; each must be printed once, as a number."""
    found = {}
    for name, text in re.findall(r"^(\w+) = (\S*)\s*$", output, re.MULTILINE):
        if name not in SWEEP_FIGURES:
            continue
        if name in found:
            raise ColdPulseError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ColdPulseError(f"{name} = {text!r} is garbled") from None
        if not math.isfinite(value):
            raise ColdPulseError(f"{name} = {text!r} is garbled")
        found[name] = value
    missing = [name for name in SWEEP_FIGURES if name not in found]
    if missing:
        raise ColdPulseError(f"the run printed no {', '.join(missing)}")
    return found


def sweep(corner_name, pulses, liberty_ns, sdc_ns, netlist_folder=EXTRACTED, runs=SWEEP_RUNS):
    """Each pulse at one corner, one ngspice run after another; rows of the figures."""
    netlists = [Path(netlist_folder) / f"{cell}.spice" for cell in (CELL, "sg13g2_inv_1")]
    for path in netlists:
        if not path.is_file():
            raise ColdPulseError(f"no extracted netlist {path}; run make extract")
    rows = []
    for pulse in pulses:
        folder = Path(runs) / f"{corner_name}_{pulse:g}"
        try:
            output = run_deck(sweep_deck(CORNERS[corner_name], pulse, liberty_ns, sdc_ns, netlists), folder)
            check_output(output)
        except CharacteriseError as error:
            raise ColdPulseError(f"{pulse:g} ns: {error}") from None
        figures = read_sweep(output)
        if abs(figures["pulse_ns"] - pulse) > 1e-6:
            raise ColdPulseError(f"the run of {pulse:g} ns printed a pulse of {figures['pulse_ns']:g} ns")
        written = figures["settle_ns"] < SWEEP_WINDOW_NS
        print(f"cold_pulse: {corner_name} pulse {pulse:.4g} ns: QN "
              + (f"settles {figures['settle_ns']:.3f} ns after the pulse" if written else
                 f"not settled in {SWEEP_WINDOW_NS:g} ns")
              + f", {figures['qn_end_v']:.3f} V at the end", flush=True)
        rows.append(figures)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the latch4t_cold_pulse bench at the shortest pulse "
                                                 "that the slow Liberty and the usage constraints allow")
    parser.add_argument("--liberty", default=str(SLOW_LIBERTY))
    parser.add_argument("--constraints", default=str(CONSTRAINTS))
    parser.add_argument("--out", default=str(ROOT / "benches" / "latch4t_cold_pulse.sp"))
    parser.add_argument("--sweep", action="store_true",
                        help="run the bench on the extracted cell at each of --pulses instead of writing it")
    parser.add_argument("--corner", default="ss_cold", choices=sorted(CORNERS))
    parser.add_argument("--pulses", type=float, nargs="+", default=list(SWEEP_PULSES_NS))
    parser.add_argument("--netlists", default=str(EXTRACTED))
    args = parser.parse_args(argv)
    try:
        liberty_ns = liberty_pulse(Path(args.liberty).read_text())
        sdc_ns = constraint_pulse(Path(args.constraints).read_text())
    except (OSError, ColdPulseError) as error:
        print(f"cold_pulse: {error}", file=sys.stderr)
        return 1
    if args.sweep:
        print(f"cold_pulse: {CELL} at {args.corner}, {len(args.pulses)} pulses, a {SWEEP_WINDOW_NS:g} ns window",
              flush=True)
        started = time.monotonic()
        try:
            sweep(args.corner, args.pulses, liberty_ns, sdc_ns, args.netlists)
        except ColdPulseError as error:
            print(f"cold_pulse: {error}", file=sys.stderr)
            return 1
        print(f"cold_pulse: done in {time.monotonic() - started:.0f} s")
        return 0
    pulse = max(liberty_ns, sdc_ns)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(deck(pulse, liberty_ns, sdc_ns))
    print(f"cold_pulse: slow Liberty {liberty_ns:.4g} ns, usage constraints {sdc_ns:.4g} ns; "
          f"wrote {out} at {pulse:.4g} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
