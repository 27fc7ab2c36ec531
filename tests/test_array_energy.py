# Array address energy against a hand calculation

import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from jolatch.arcs import LOADS_PF
from jolatch.specify import pins_of

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
# The tables lay 1.2 to 4.3 % from the hand figure on 20 December 2026, and the two edges of an
# address bit differ by more than 25 %, so a swapped pair or a factor of 2 fails
TOLERANCE = 0.05


def line_loads():
    """Extracted load of each read line in fF, from the committed clkbuf_lines bench."""
    text = (ROOT / "benches" / "clkbuf_lines.sp").read_text()
    found = {}
    for _buffer, drive, rs, rs_load, rsn, rsn_load in re.findall(
            r"^\* (xrs\d): (jl_clkbuf_\d), CKP drives (RS\[\d\]) \(([\d.]+) fF\), CKN drives (RSN\[\d\]) \(([\d.]+) fF\)",
            text, re.MULTILINE):
        found[rs] = (drive, float(rs_load))
        found[rsn] = (drive, float(rsn_load))
    return found


def cell_of(path, name):
    library = parse_liberty(Path(path).read_text())
    cells = [cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == name]
    assert len(cells) == 1, name
    return cells[0]


def buffer_energy(drive, output, edge, load_pf):
    """Internal energy in pJ of a clock buffer's edge at the sharpest slew, interpolated in load."""
    cell = cell_of(ROOT / "lib" / "jolatch_typ_1p20V_25C.lib", drive)
    pin = next(pin for pin in cell.get_groups("pin") if str(pin.args[0]) == output)
    power = pin.get_groups("internal_power")[0]
    table = power.get_group(f"{edge}_power")
    loads = LOADS_PF
    return float(np.interp(load_pf, loads, table.get_array("values")[0]))


ARRAY_TYP = ROOT / "lib" / "jl_array4x8_typ_1p20V_25C.lib"


def pin_power(address, path=ARRAY_TYP):
    """The array's own energy of an address pin's rising and falling edge at the sharpest slew, in pJ."""
    cell = cell_of(path, "jl_array4x8")
    pin = next(pin for pin in pins_of(cell) if str(pin.args[0]) == address)
    groups = pin.get_groups("internal_power")
    assert len(groups) == 1, f"{address} has {len(groups)} internal_power groups"
    return tuple(float(groups[0].get_group(f"{edge}_power").get_array("values")[0][0]) for edge in ("rise", "fall"))


def hand(address):
    """An address edge that switches no Q charges the select line that rises from VDD, and its
    buffer draws its own internal energy at that load: RA rising lifts RS, RA falling lifts RSN.

    Only the rising output's table is added. Each of the buffer's tables holds the whole buffer's
    energy of its CK edge, taken with that output loaded and the other unloaded, so adding the
    falling output's table as well would count the buffer twice."""
    bit = address[3]
    loads = line_loads()
    drive, rs = loads[f"RS[{bit}]"]
    _drive, rsn = loads[f"RSN[{bit}]"]
    rise = rs * 1e-3 * VDD ** 2 + buffer_energy(drive, "CKP", "rise", rs * 1e-3)
    fall = rsn * 1e-3 * VDD ** 2 + buffer_energy(drive, "CKN", "rise", rsn * 1e-3)
    return rise, fall


@pytest.mark.parametrize("address", ["RA[0]", "RA[1]"])
def test_address_energy_is_the_line_and_its_buffer(address):
    stated, expected = pin_power(address), hand(address)
    print(f"{address}: Liberty rise {stated[0] * 1e3:.1f} fJ fall {stated[1] * 1e3:.1f} fJ, "
          f"by hand {expected[0] * 1e3:.1f} and {expected[1] * 1e3:.1f} fJ, "
          f"Liberty over hand {stated[0] / expected[0]:.3f} and {stated[1] / expected[1]:.3f}")
    for found, wanted in zip(stated, expected):
        assert found == pytest.approx(wanted, rel=TOLERANCE)


@pytest.mark.parametrize("address", ["RA[0]", "RA[1]"])
def test_hand_figures_tell_the_edges_apart(address):
    # Keep the edges far enough apart that a swapped pair lies outside the tolerance
    rise, fall = hand(address)
    print(f"{address} by hand: rise {rise * 1e3:.1f} fJ, fall {fall * 1e3:.1f} fJ, ratio {fall / rise:.3f}")
    assert fall > rise * (1 + TOLERANCE) / (1 - TOLERANCE)


def test_line_loads_are_read_for_both_buffers():
    loads = line_loads()
    print(loads)
    assert sorted(loads) == ["RSN[0]", "RSN[1]", "RS[0]", "RS[1]"]
    assert loads["RS[0]"][0] == "jl_clkbuf_4" and loads["RS[1]"][0] == "jl_clkbuf_2"


def test_a_missing_pin_power_fails(tmp_path):
    text = ARRAY_TYP.read_text()
    start = text.index("pin (RA[1])")
    cut = text.index("internal_power", start)
    broken = tmp_path / "broken.lib"
    broken.write_text(text[:cut] + "leakage_power" + text[cut + len("internal_power"):])
    with pytest.raises(AssertionError, match="RA\\[1\\] has 0 internal_power groups"):
        pin_power("RA[1]", broken)
    print("a Liberty without RA[1]'s own power is refused")
