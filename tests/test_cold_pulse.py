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



# Sweep the pulse on the extracted cell

def test_bench_deck_is_the_committed_one():
    text = cp.deck(cp.views_pulse(SLOW, SDC), cp.liberty_pulse(SLOW), cp.constraint_pulse(SDC))
    print("the sweep's options leave the bench as committed")
    assert text == (ROOT / "benches" / "latch4t_cold_pulse.sp").read_text()


def test_sweep_deck_sets_the_corner_after_the_title(tmp_path):
    netlists = [tmp_path / "jl_latch4t_1.spice", tmp_path / "sg13g2_inv_1.spice"]
    text = cp.sweep_deck(cp.CORNERS["ss_cold"], 0.32, 0.203, 0.5, netlists)
    lines = text.splitlines()
    print("\n".join(lines[:7]))
    assert lines[0].startswith("jl_latch4t_1 writes a 1")
    assert lines[1].endswith("mos_ss") and lines[2] == ".param vdd=1.08" and lines[3] == ".temp -40"
    assert lines[4] == f".include {netlists[0]}"
    assert 'echo "qn_end_v = $&last"' in text and "let m_settle = 30" in text
    assert "tran 5p 32.351n" in text


GOOD_RUN = "noise\npulse_ns = 0.32\nsettle_ns = 13.749\nqn_end_v = 1.2e-05\n"


def test_sweep_reader_gives_each_figure():
    found = cp.read_sweep(GOOD_RUN)
    print(found)
    assert found == {"pulse_ns": 0.32, "settle_ns": 13.749, "qn_end_v": 1.2e-05}


@pytest.mark.parametrize("broken, message", [
    (GOOD_RUN.replace("settle_ns = 13.749\n", ""), "printed no settle_ns"),
    (GOOD_RUN.replace("qn_end_v = 1.2e-05", "qn_end_v = "), "garbled"),
    (GOOD_RUN.replace("13.749", "nan"), "garbled"),
    (GOOD_RUN.replace("13.749", "failed"), "garbled"),
    (GOOD_RUN + "settle_ns = 1.0\n", "twice"),
])
def test_a_missing_or_garbled_sweep_figure_fails(broken, message):
    print("read", broken.splitlines()[1:])
    with pytest.raises(cp.ColdPulseError, match=message):
        cp.read_sweep(broken)


def test_sweep_without_the_extracted_netlists_fails(tmp_path):
    print("sweep with an empty netlist folder")
    with pytest.raises(cp.ColdPulseError, match="no extracted netlist"):
        cp.sweep("ss_cold", [0.3], 0.203, 0.5, tmp_path, tmp_path / "runs")
