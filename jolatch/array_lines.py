# Extracted loads of the array's clock and select lines, and their clkbuf_lines bench

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db
from liberty.parser import parse_liberty

from . import array
from .array_vectors import INPUTS
from .arcs import SLEWS_NS
from .clkbuf_slew import EDGE_SHARE, ck_limit
from .specify import pins_of

ROOT = Path(__file__).resolve().parent.parent
ARRAY_NETLIST = ROOT / "build" / "extracted" / "jl_array4x8.spice"
SLICE_NETLIST = ROOT / "build" / "extracted" / "jl_slice4.spice"
LIBERTY = [ROOT / "lib" / f"jolatch_{corner}.lib" for corner in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")]
WORDS, BITS = 4, 8
SLICE = "jl_slice4"


class LinesError(RuntimeError):
    """A load that cannot be read: a netlist or a pin is missing or garbled."""


def wiring(text):
    """Wiring capacitance in F touching each net (lower case) of an extracted netlist; a capacitor
    between two nets counts fully on both, as a lumped load does."""
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or not parts[0].upper().startswith("C"):
            continue
        if len(parts) < 4:
            raise LinesError(f"garbled capacitor: {line.strip()}")
        try:
            value = float(parts[3])
        except ValueError:
            raise LinesError(f"garbled capacitor: {line.strip()}") from None
        for net in {parts[1].lower(), parts[2].lower()}:
            found[net] = found.get(net, 0.0) + value
    return found


def pin_capacitances(texts, cell=SLICE):
    """The largest capacitance in pF of each pin of a cell over the Liberty texts."""
    found = {}
    for text in texts:
        groups = [g for g in parse_liberty(text).get_groups("cell") if str(g.args[0]).strip('"') == cell]
        if not groups:
            raise LinesError(f"{cell} is not in a Liberty file")
        for pin in pins_of(groups[0]):
            name, value = str(pin.args[0]).strip('"'), pin["capacitance"]
            if value is not None:
                found[name] = max(found.get(name, 0.0), float(value))
    return found


def line_ports(words=WORDS):
    stages = words.bit_length() - 1
    return [f"WCK[{w}]" for w in range(words)] + [f"WCKN[{w}]" for w in range(words)] + \
        [f"RS[{k}]" for k in range(stages)] + [f"RSN[{k}]" for k in range(stages)]


def line_loads(array_text, slice_text, pins, ports=None, bits=BITS):
    """Load in fF of each line: each slice's pin capacitance from the Liberty, which holds the
    slice's own wiring of the line, and the array's wiring of the line beyond the slices'."""
    whole, one = wiring(array_text), wiring(slice_text)
    loads = {}
    for port in ports or line_ports():
        net = port.lower()
        if net not in whole:
            raise LinesError(f"the array netlist has no wiring on {net}")
        if net not in one:
            raise LinesError(f"the slice netlist has no wiring on {net}")
        if port not in pins:
            raise LinesError(f"the Liberty gives {SLICE} no capacitance of {port}")
        outside = whole[net] - bits * one[net]
        if outside < 0:
            raise LinesError(f"{net}: the array holds less wiring ({whole[net] * 1e15:.2f} fF) than its "
                             f"{bits} slices ({bits * one[net] * 1e15:.2f} fF)")
        loads[port] = (bits * pins[port] * 1e-12 + outside) * 1e15
    return loads


def buffers(plan, words=WORDS):
    """(name, cell, CKP line, CKN line) of each clock buffer of the array, as the schematic wires them."""
    stages = words.bit_length() - 1
    found = [(f"xwck{w}", plan.drivers[f"WCK[{w}]"], f"WCKN[{w}]", f"WCK[{w}]") for w in range(words)]
    found += [(f"xrs{k}", plan.drivers[f"RS[{k}]"], f"RS[{k}]", f"RSN[{k}]") for k in range(stages)]
    return found


def array_plan(words=WORDS, bits=BITS):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(f"jl_array{words}x{bits}")
    return array.draw_array(layout, top, words, bits)["plan"]


def read_limit(name, corner):
    """CK limit of a read buffer: its address pin's max_transition in the array's Liberty, since
    that pin drives its CK."""
    from .arcs import BLOCK_GRID
    from .liberty import input_limit
    return input_limit("jl_array4x8", f"RA[{name[3:]}]", corner, BLOCK_GRID)


def limit_param(name, cell):
    """A .param line that gives one buffer's CK limit at the corner that the supply tells."""
    limits = {corner: (read_limit(name, corner) if name.startswith("xrs") else ck_limit(cell, corner))
              for corner in ("typ", "slow", "fast")}
    limits = {corner: SLEWS_NS[-1] if value is None else value for corner, value in limits.items()}
    return (f".param limit_{name}={{vdd < 1.14 ? {limits['slow']}n : (vdd > 1.26 ? {limits['fast']}n : "
            f"{limits['typ']}n)}}")


def deck(parts, loads):
    lines = ["jl_array4x8's clock buffers, each driving its own lines' extracted loads",
             "* Written by python3 -m jolatch.array_lines from build/extracted/jl_array4x8.spice,",
             "* build/extracted/jl_slice4.spice and the Liberty's jl_slice4 pin capacitances.",
             ".option method=gear reltol=1e-4", ".param ckshare=1", "",
             "* CK limit (20 to 80 %) of each buffer at this corner: a read buffer's is its address pin's",
             "* max_transition. The supply tells the corner: 1.08 V slow, 1.20 V typ, 1.32 V fast.",
             *(limit_param(name, cell) for name, cell, _ckp, _ckn in parts),
             "", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "",
             "* Run each buffer's CK at 250 MHz with a 50 % duty and a 20 to 80 % slew of ckshare times its",
             "* limit, as clkbuf_phase"]
    for name, cell, ckp, ckn in parts:
        edge = f"ckshare*limit_{name}/{EDGE_SHARE}"
        lines += [f"* {name}: {cell}, CKP drives {ckp} ({loads[ckp]:.2f} fF), CKN drives {ckn} ({loads[ckn]:.2f} fF)",
                  f"Vck_{name} ck_{name} 0 PULSE(0 {{vdd}} 1n {{{edge}}} {{{edge}}} {{2n-{edge}}} 4n)",
                  f"{name} ck_{name} p_{name} n_{name} vdd vss {cell}",
                  f"Cp_{name} p_{name} 0 {loads[ckp]:.3f}f",
                  f"Cn_{name} n_{name} 0 {loads[ckn]:.3f}f"]
    lines += ["", ".control", "set num_threads = 1", "tran 2p 18n 0 10p", "let half = v(vdd)[0] / 2",
              "let up = v(vdd)[0]", "", "* judge the third cycle of each buffer, once its outputs have settled",
              f"foreach name {' '.join(name for name, _c, _p, _n in parts)}"]
    lines += ["  meas tran m_prise when v(p_$name)=$&half rise=3",
              "  meas tran m_pfall when v(p_$name)=$&half fall=3",
              "  meas tran m_pnext when v(p_$name)=$&half rise=4",
              "  meas tran m_nfall when v(n_$name)=$&half fall=3",
              "  meas tran m_nrise when v(n_$name)=$&half rise=3",
              "  meas tran m_nnext when v(n_$name)=$&half fall=4",
              "  meas tran m_xrise when v(p_$name)=v(n_$name) rise=3",
              "  meas tran m_xfall when v(p_$name)=v(n_$name) fall=3",
              "  meas tran m_vrise find v(p_$name) at=m_xrise",
              "  meas tran m_vfall find v(p_$name) at=m_xfall",
              "  let dutyp = 100 * (m_pfall - m_prise) / (m_pnext - m_prise)",
              "  let dutyn = 100 * (m_nnext - m_nrise) / (m_pnext - m_prise)",
              "  let skewr = 1e12 * abs(m_prise - m_nfall)",
              "  let skewf = 1e12 * abs(m_pfall - m_nrise)",
              "  let crossr = 100 * m_vrise / up",
              "  let crossf = 100 * m_vfall / up",
              '  echo "$name: duty CKP $&dutyp % CKN $&dutyn %, skew $&skewr ps $&skewf ps, '
              'crossing $&crossr % $&crossf %"',
              '  echo "duty_pct = $&dutyp"', '  echo "duty_pct = $&dutyn"',
              '  echo "skew_ps = $&skewr"', '  echo "skew_ps = $&skewf"',
              '  echo "crossing_pct = $&crossr"', '  echo "crossing_pct = $&crossf"',
              "end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


GATE_FIGURE = re.compile(r"^(rise|fall)_g(\d)\s*=\s*(\S+)", re.MULTILINE)


def gate_deck(corner, netlist, pin, slew_ns, words=WORDS):
    """The extracted array with pin moving up and down at slew_ns and the gate's other input high,
    and the 20 to 80 % edges of each word gate's output g[w] that it moves, the CK of that word's
    write clock buffer."""
    from .characterise import header, ports_of, source
    vdd, ramp = corner.vdd, slew_ns / 0.6
    lines = header(corner, netlist, f"jl_array4x8 word gates, {pin} at {slew_ns} ns, {corner.name}")
    lines.append(f"Xdut {' '.join(ports_of(netlist, 'jl_array4x8'))} jl_array4x8")
    for name in INPUTS:
        if name == pin:
            lines.append(f"{source(name)} {name} 0 PWL(0 0 0.5n 0 {0.5 + ramp:.6g}n {vdd} 3n {vdd} {3 + ramp:.6g}n 0)")
        else:
            held = name == "WPH" or (pin == "WPH" and name.startswith("WSEL"))
            lines.append(f"{source(name)} {name} 0 {vdd if held else 0}")
    lines += [".control", "set num_threads=1", "tran 10p 6n"]
    for word in gated(pin, words):
        lines += [f"meas tran fall_g{word} trig v(Xdut.g{word}) val={0.8 * vdd} fall=1 targ v(Xdut.g{word}) val={0.2 * vdd} fall=1",
                  f"meas tran rise_g{word} trig v(Xdut.g{word}) val={0.2 * vdd} rise=1 targ v(Xdut.g{word}) val={0.8 * vdd} rise=1"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def gated(pin, words=WORDS):
    """Word gates that an input moves: every one for WPH, and its own for a word select."""
    return range(words) if pin == "WPH" else [int(pin[5:-1])]


def gate_edges(output, words=range(WORDS)):
    """Slowest 20 to 80 % edge in ns of the word gates in one run; each gate both ways."""
    found = {}
    for edge, word, value in GATE_FIGURE.findall(output):
        key = (edge, int(word))
        if key in found:
            raise LinesError(f"{edge} of g{word} printed twice")
        try:
            found[key] = float(value) * 1e9
        except ValueError:
            raise LinesError(f"garbled edge of g{word}: {value!r}") from None
    missing = [f"{edge} of g{word}" for edge in ("rise", "fall") for word in words if (edge, word) not in found]
    if missing:
        raise LinesError(f"no {missing[0]} in the run")
    return max(found.values())


def gate_slews(slews=(0.174, 0.6408)):
    """Print the word gates' slowest edge at each corner for WPH and WSEL moving at each slew."""
    from .characterise import CORNERS, run_deck
    from .clkbuf_slew import ck_limit
    print(f"array_lines: word gates of {ARRAY_NETLIST.name}, edges against jl_clkbuf_2's CK limit")
    for corner in CORNERS.values():
        for pin in ("WPH", "WSEL[0]"):
            for slew in slews:
                text = gate_deck(corner, ARRAY_NETLIST, pin, slew)
                found = gate_edges(run_deck(text, ROOT / "build" / "array_gates" / f"{corner.name}_{pin[:4]}_{slew}"),
                                   gated(pin))
                limit = ck_limit("jl_clkbuf_2", corner.name)
                print(f"array_lines: {corner.name:4} {pin:7} at {slew} ns: g edge {found:.3f} ns, limit {limit} ns"
                      f"{'' if limit is None or found <= limit else ', over'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extracted loads of jl_array4x8's lines, and the clkbuf_lines bench")
    parser.add_argument("--out", default=str(ROOT / "benches" / "clkbuf_lines.sp"))
    parser.add_argument("--gates", action="store_true", help="print the word gates' edges instead")
    args = parser.parse_args(argv)
    if args.gates:
        from .characterise import CharacteriseError
        try:
            gate_slews()
        except (LinesError, CharacteriseError, OSError) as error:
            print(f"array_lines: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        for path in (ARRAY_NETLIST, SLICE_NETLIST, *LIBERTY):
            if not path.is_file():
                raise LinesError(f"{path} is missing; run make extract")
        pins = pin_capacitances([path.read_text() for path in LIBERTY])
        loads = line_loads(ARRAY_NETLIST.read_text(), SLICE_NETLIST.read_text(), pins)
        plan = array_plan()
    except (LinesError, OSError) as error:
        print(f"array_lines: {error}", file=sys.stderr)
        return 1
    for port in line_ports():
        estimate = plan.loads_ff[port]
        print(f"array_lines: {port:8} extracted {loads[port]:6.2f} fF, generator's estimate {estimate:6.2f} fF "
              f"({(estimate - loads[port]) / loads[port] * 100:+.0f} %), driven by {plan.drivers[port]}")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(deck(buffers(plan), loads))
    print(f"array_lines: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
