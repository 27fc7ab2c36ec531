# Extracted loads of the array's lines against their clock buffers

import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from jolatch import array_lines as al

ROOT = Path(__file__).resolve().parents[1]

SLICE_LIB = """library (test_{n}) {{
  cell (jl_slice4) {{
    bus (WCK) {{
      pin (WCK[0]) {{ direction : input; capacitance : {cap}; }}
    }}
  }}
}}
"""


def loads_text(array_ff, slice_ff):
    return (f"* array\nCw0 wck[0] VSS {array_ff}e-15\n", f"* slice\nCw0 WCK[0] VSS {slice_ff}e-15\n")


# Read the netlists and the Liberty

def test_wiring_counts_a_coupling_on_both_nets():
    found = al.wiring("Cw0 a b 2e-15\nCw1 a VSS 1e-15\nX0 a b c d nmos\n")
    assert found["a"] == pytest.approx(3e-15) and found["b"] == pytest.approx(2e-15)


@pytest.mark.parametrize("line", ["Cw0 a b\n", "Cw0 a b 2f\n"])
def test_a_garbled_capacitor_fails(line):
    with pytest.raises(al.LinesError, match="garbled"):
        al.wiring(line)


@pytest.mark.parametrize("caps", [(0.0017, 0.0019), (0.0019, 0.0017)])
def test_pin_capacitance_is_the_largest_over_the_corners_in_either_order(caps):
    texts = [SLICE_LIB.format(n=n, cap=cap) for n, cap in enumerate(caps)]
    assert al.pin_capacitances(texts)["WCK[0]"] == pytest.approx(0.0019)


def test_a_liberty_without_the_slice_fails():
    with pytest.raises(al.LinesError, match="not in a Liberty"):
        al.pin_capacitances([SLICE_LIB.format(n=0, cap=0.001).replace("jl_slice4", "jl_slice8")])


# Work out a line's load

def test_line_load_by_hand():
    # Eight slices of 1.762 fF each, which hold 1 fF of the line's wiring each, in an array whose
    # netlist holds 10 fF on the line: 8 x 1.762 + (10 - 8) = 16.096 fF
    array_text, slice_text = loads_text(10, 1)
    loads = al.line_loads(array_text, slice_text, {"WCK[0]": 0.001762}, ports=["WCK[0]"], bits=8)
    assert loads == {"WCK[0]": pytest.approx(16.096)}


def test_line_load_fails_on_a_missing_net_or_pin_or_less_wiring_than_its_slices():
    array_text, slice_text = loads_text(10, 1)
    with pytest.raises(al.LinesError, match="array netlist has no wiring"):
        al.line_loads("* empty\n", slice_text, {"WCK[0]": 0.001762}, ports=["WCK[0]"])
    with pytest.raises(al.LinesError, match="slice netlist has no wiring"):
        al.line_loads(array_text, "* empty\n", {"WCK[0]": 0.001762}, ports=["WCK[0]"])
    with pytest.raises(al.LinesError, match="no capacitance"):
        al.line_loads(array_text, slice_text, {}, ports=["WCK[0]"])
    array_text, slice_text = loads_text(7.9, 1)
    with pytest.raises(al.LinesError, match="less wiring"):
        al.line_loads(array_text, slice_text, {"WCK[0]": 0.001762}, ports=["WCK[0]"], bits=8)


def test_bench_loads_each_output_with_its_own_line():
    plan = al.array_plan()
    parts = al.buffers(plan)
    loads = {port: 10.0 + index for index, port in enumerate(al.line_ports())}
    text = al.deck(parts, loads)
    for name, cell, ckp, ckn in parts:
        assert re.search(rf"^{name} ck_{name} p_{name} n_{name} vdd vss {cell}$", text, re.MULTILINE)
        assert f"Cp_{name} p_{name} 0 {loads[ckp]:.3f}f" in text
        assert f"Cn_{name} n_{name} 0 {loads[ckn]:.3f}f" in text
    # The write buffers drive WCK from CKN, the read buffers RS from CKP, as cells/jl_array4x8.spice
    schematic = (ROOT / "cells" / "jl_array4x8.spice").read_text()
    for name, cell, ckp, ckn in parts:
        assert re.search(rf"^{name} \S+ {re.escape(ckp)} {re.escape(ckn)} VDD VSS {cell}$", schematic, re.MULTILINE)


# Hold each extracted line to its driver

def test_every_extracted_line_is_within_its_drivers_max_capacitance():
    for path in (al.ARRAY_NETLIST, al.SLICE_NETLIST):
        assert path.is_file(), f"no {path}; run make extract"
    pins = al.pin_capacitances([path.read_text() for path in al.LIBERTY])
    loads = al.line_loads(al.ARRAY_NETLIST.read_text(), al.SLICE_NETLIST.read_text(), pins)
    plan = al.array_plan()
    limits = {}
    for path in al.LIBERTY:
        for cell in parse_liberty(path.read_text()).get_groups("cell"):
            name = str(cell.args[0]).strip('"')
            if name.startswith("jl_clkbuf"):
                for pin in cell.get_groups("pin"):
                    if pin["max_capacitance"] is not None:
                        value = float(pin["max_capacitance"]) * 1e3
                        limits[name] = min(limits.get(name, value), value)
    for port in al.line_ports():
        driver, estimate = plan.drivers[port], plan.loads_ff[port]
        print(f"{port:8} extracted {loads[port]:6.2f} fF, estimate {estimate:6.2f} fF "
              f"({(estimate - loads[port]) / loads[port] * 100:+.0f} %), {driver} max_capacitance {limits[driver]:g} fF")
        assert loads[port] <= limits[driver]


# Read the word gates' edges

def gate_output(values):
    return "".join(f"{edge}_g{word} = {value}\n" for (edge, word), value in values.items())


@pytest.mark.parametrize("slow_word", [0, 3])
def test_gate_edges_take_the_slowest_in_either_order(slow_word):
    values = {(edge, word): 1.2e-10 for edge in ("rise", "fall") for word in range(4)}
    values[("fall", slow_word)] = 1.74e-10
    print(values)
    assert al.gate_edges(gate_output(values)) == pytest.approx(0.174)


def test_a_missing_or_repeated_gate_edge_fails():
    values = {(edge, word): 1.2e-10 for edge in ("rise", "fall") for word in range(4)}
    text = gate_output(values)
    with pytest.raises(al.LinesError, match="no rise of g2"):
        al.gate_edges(text.replace("rise_g2 = 1.2e-10\n", ""))
    with pytest.raises(al.LinesError, match="printed twice"):
        al.gate_edges(text + "fall_g1 = 1e-10\n")
    with pytest.raises(al.LinesError, match="garbled"):
        al.gate_edges(text.replace("fall_g0 = 1.2e-10", "fall_g0 = failed"))


def test_gate_deck_moves_one_input_and_holds_the_others():
    from jolatch.characterise import CORNERS
    text = al.gate_deck(CORNERS["slow"], al.ARRAY_NETLIST, "WSEL[0]", 0.174)
    print(text[:600])
    assert "VWSEL_0_ WSEL[0] 0 PWL(0 0 0.5n 0 0.79n 1.08" in text
    assert "VWPH WPH 0 1.08" in text and "VWSEL_1_ WSEL[1] 0 0" in text
