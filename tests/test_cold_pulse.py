# Cold write bench: the pulse that the views allow

import re
from pathlib import Path

import pytest

from jolatch import cold_pulse as cp

ROOT = Path(__file__).resolve().parents[1]
SLOW = (ROOT / "lib" / "jolatch_slow_1p08V_125C.lib").read_text()
SDC = (ROOT / "lib" / "jolatch.sdc").read_text()


def with_pulse(value):
    return re.sub(r"^set jolatch_latch4t_cold_pulse .*$", f"set jolatch_latch4t_cold_pulse {value}", SDC,
                  flags=re.MULTILINE)


def test_liberty_pulse_is_the_least_of_the_slow_table():
    found = cp.liberty_pulse(SLOW)
    print(f"slow Liberty: {found} ns")
    assert found == pytest.approx(0.202959)


def test_liberty_without_the_cell_or_its_pulse_fails():
    with pytest.raises(cp.ColdPulseError, match="not in the Liberty"):
        cp.liberty_pulse(SLOW, cell="jl_latch4t_2")
    with pytest.raises(cp.ColdPulseError, match="no min_pulse_width"):
        cp.liberty_pulse(SLOW, pin="D")


def test_constraint_pulse_is_read_once():
    assert cp.constraint_pulse(with_pulse("0.37")) == pytest.approx(0.37)
    with pytest.raises(cp.ColdPulseError, match="2 times"):
        cp.constraint_pulse(SDC + "set jolatch_latch4t_cold_pulse 0.1\n")
    with pytest.raises(cp.ColdPulseError, match="0 times"):
        cp.constraint_pulse(SDC.replace("set jolatch_latch4t_cold_pulse", "set other_pulse"))
    with pytest.raises(cp.ColdPulseError, match="not a number"):
        cp.constraint_pulse(with_pulse("0.4ns"))
    with pytest.raises(cp.ColdPulseError, match="not positive"):
        cp.constraint_pulse(with_pulse("0"))


@pytest.mark.parametrize("sdc, expected", [("0.150", 0.202959), ("0.204", 0.204)])
def test_views_pulse_is_the_larger_in_either_order(sdc, expected):
    found = cp.views_pulse(SLOW, with_pulse(sdc))
    print(f"constraints {sdc} ns, Liberty 0.203 ns: {found} ns")
    assert found == pytest.approx(expected)


def test_deck_pulse_is_the_width_at_half_swing():
    # The unit clock's PWL: the pulse rises from 2 ns and falls after it, with edges of RAMP_NS
    text = cp.deck(0.5, 0.203, 0.5)
    pwl = re.search(r"^Vunit unit 0 PWL\((.*)\)$", text, re.MULTILINE).group(1).split()
    points = [(float(t.rstrip("n")), float(v)) for t, v in zip(pwl[::2], pwl[1::2])]
    rise = next(i for i in range(1, len(points)) if points[i][1] > points[i - 1][1] and points[i][0] > 1)
    fall = rise + 2
    middle_up = (points[rise - 1][0] + points[rise][0]) / 2
    middle_down = (points[fall - 1][0] + points[fall][0]) / 2
    print(f"50 % points at {middle_up} and {middle_down} ns")
    assert middle_down - middle_up == pytest.approx(0.5)
    close = float(re.search(r"m_entry - ([0-9.e-]+)\)", text).group(1)) * 1e9
    assert close == pytest.approx(middle_down)

