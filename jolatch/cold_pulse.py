# Cold write bench of jl_latch4t_1 at the shortest pulse the views allow

import argparse
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from . import usage

ROOT = Path(__file__).resolve().parent.parent
SLOW_LIBERTY = ROOT / "lib" / "jolatch_slow_1p08V_125C.lib"
CONSTRAINTS = usage.PATH
CELL = "jl_latch4t_1"
SDC_VARIABLE = "jolatch_latch4t_cold_pulse"
RAMP_NS = 0.031                 # 0 to 100 %: the Liberty's sharpest slew of 0.0186 ns from 20 to 80 %
WINDOW_NS = 20.0                # time after the pulse in which QN must settle
SETTLED = 0.1                   # QN within this share of VDD from VSS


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
            widths = pin_group.get_groups("min_pulse_width")
            if not widths:
                break
            tables = widths[0].get_groups("constraint_high")
            if not tables:
                raise ColdPulseError(f"{cell} {pin} min_pulse_width has no constraint_high")
            values = [float(v) for row in tables[0]["values"] for v in str(row).strip('"').split(",")]
            if not values or min(values) <= 0:
                raise ColdPulseError(f"{cell} {pin} constraint_high holds no positive width")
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


def deck(pulse_ns, liberty_ns, sdc_ns):
    top = 2.0 + RAMP_NS
    drop = top + pulse_ns - RAMP_NS
    close = drop + RAMP_NS / 2
    stop = drop + RAMP_NS + WINDOW_NS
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
* has not settled by the end prints the window's length, {WINDOW_NS:g} ns
let m_level = {SETTLED} * up
if last > m_level
  let m_settle = {WINDOW_NS:g}
else
  meas tran m_entry when v(qn)=$&m_level fall=last
  let m_settle = (m_entry - {close:.6g}e-9) * 1e9
end
echo "pulse_ns = {pulse_ns:.4g}"
echo "settle_ns = $&m_settle"
quit
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the latch4t_cold_pulse bench at the shortest pulse "
                                                 "that the slow Liberty and the usage constraints allow")
    parser.add_argument("--liberty", default=str(SLOW_LIBERTY))
    parser.add_argument("--constraints", default=str(CONSTRAINTS))
    parser.add_argument("--out", default=str(ROOT / "benches" / "latch4t_cold_pulse.sp"))
    args = parser.parse_args(argv)
    try:
        liberty_ns = liberty_pulse(Path(args.liberty).read_text())
        sdc_ns = constraint_pulse(Path(args.constraints).read_text())
    except (OSError, ColdPulseError) as error:
        print(f"cold_pulse: {error}", file=sys.stderr)
        return 1
    pulse = max(liberty_ns, sdc_ns)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(deck(pulse, liberty_ns, sdc_ns))
    print(f"cold_pulse: slow Liberty {liberty_ns:.4g} ns, usage constraints {sdc_ns:.4g} ns; "
          f"wrote {out} at {pulse:.4g} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
