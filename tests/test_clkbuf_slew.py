# Clock buffer phases against CK slew: figure reader and limit search

import re
from pathlib import Path

import pytest

from jolatch import clkbuf_slew as cs

ROOT = Path(__file__).resolve().parents[1]

GOOD = {"duty_ckp": 50.0, "duty_ckn": 50.0, "skew_rise": 1.0, "skew_fall": 1.0, "cross_rise": 50.0,
        "cross_fall": 50.0}


def phase_line(load, **changed):
    figures = dict(GOOD, **changed)
    return f"phase load_ff=l{load} " + " ".join(f"{name}={value}" for name, value in figures.items())


# Read the figures of a run

def test_reader_gives_every_load():
    output = "ngspice noise\n" + phase_line(1) + "\n" + phase_line(30, skew_rise=10.158) + "\n"
    found = cs.read_figures(output, [1, 30])
    print("read", found)
    assert found[30]["skew_rise"] == pytest.approx(10.158) and found[1]["duty_ckp"] == 50.0


def test_a_missing_load_fails():
    print("read a run without its 30 fF line")
    with pytest.raises(cs.SlewError, match="30 fF"):
        cs.read_figures(phase_line(1), [1, 30])


def test_a_missing_figure_fails():
    line = phase_line(1).replace(" skew_fall=1.0", "")
    print("read", line)
    with pytest.raises(cs.SlewError, match="skew_fall is missing"):
        cs.read_figures(line, [1])


@pytest.mark.parametrize("value", ["nan", "1.2.3", "inf", "failed"])
def test_a_garbled_figure_fails(value):
    line = phase_line(1, cross_fall=value)
    print("read", line)
    with pytest.raises(cs.SlewError, match="garbled"):
        cs.read_figures(line, [1])


# Judge the worst figures

@pytest.mark.parametrize("changed", [{"duty_ckp": 52.01}, {"duty_ckn": 47.99}, {"skew_fall": 10.01},
                                     {"cross_rise": 60.01}, {"cross_fall": 39.99}])
def test_a_figure_just_past_its_limit_fails(changed):
    print("judge", changed)
    assert cs.holds(cs.worst([GOOD]))
    assert not cs.holds(cs.worst([GOOD, dict(GOOD, **changed)]))


@pytest.mark.parametrize("changed", [{"duty_ckp": 52.0}, {"duty_ckn": 48.0}, {"skew_rise": 10.0},
                                     {"cross_rise": 60.0}, {"cross_fall": 40.0}])
def test_a_figure_at_its_limit_holds(changed):
    print("judge", changed)
    assert cs.holds(cs.worst([dict(GOOD, **changed)]))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(order):
    rows = [dict(GOOD, duty_ckn=48.5, skew_rise=9.5, cross_fall=41.0),
            dict(GOOD, duty_ckp=51.0, skew_fall=3.0, cross_rise=58.0)][::order]
    found = cs.worst(rows)
    print("worst of", rows, "is", found)
    assert found == {"duty": 48.5, "skew": 9.5, "crossing": 41.0}


def test_worst_of_nothing_fails():
    with pytest.raises(cs.SlewError):
        cs.worst([])


# Search the largest slew

def threshold(limit, low=None):
    tried = []

    def holds_at(slew):
        tried.append(slew)
        return slew <= limit and (low is None or slew >= low)
    return holds_at, tried


@pytest.mark.parametrize("limit, expected", [(0.2345, 0.23), (0.18, 0.18), (0.1799, 0.17), (0.174, 0.17),
                                             (0.0966, 0.09), (0.6408, 0.6408)])
def test_search_rounds_down_to_the_step(limit, expected):
    holds_at, tried = threshold(limit)
    found = cs.largest_slew(holds_at)
    print(f"limit {limit} ns: found {found} ns after {tried}")
    assert found == pytest.approx(expected)


def test_search_stops_at_the_first_step_past_the_limit():
    holds_at, tried = threshold(0.2345)
    cs.largest_slew(holds_at)
    print("tried", tried)
    assert tried[-1] == pytest.approx(0.24) and all(slew <= 0.3294 for slew in tried)


def test_search_skips_a_miss_below_the_first_hold():
    holds_at, tried = threshold(0.2, low=0.05)
    found = cs.largest_slew(holds_at)
    print(f"found {found} ns after {tried}")
    assert found == pytest.approx(0.2)


def test_search_without_any_hold_gives_none():
    holds_at, _tried = threshold(0.01)
    assert cs.largest_slew(holds_at) is None


# Write a deck

def test_deck_edges_and_loads():
    corner = cs.CORNERS["slow"]
    text = cs.deck("jl_clkbuf_1", corner, 0.3, "x.spice")
    print(text.splitlines()[7])
    assert "PULSE(0 1.08 1n 0.5n 0.5n 1.5n 4n)" in text
    assert "Cpl20 pl20 0 20f" in text and "l30" not in text


def test_deck_refuses_an_edge_past_half_the_period():
    with pytest.raises(cs.SlewError, match="does not fit"):
        cs.deck("jl_clkbuf_4", cs.CORNERS["typ"], 1.263, "x.spice")


# Hold the Liberty and the benches to the limit table

def test_liberty_limits_ck_and_the_array_address_pins():
    from jolatch.arcs import BLOCK_GRID, KIT_GRID
    from jolatch.liberty import input_limit, read_buffer
    for cell, corners in cs.CK_MAX_TRANSITION_NS.items():
        for corner, limit in corners.items():
            print(cell, corner, "CK", input_limit(cell, "CK", corner))
            assert input_limit(cell, "CK", corner) == (limit if limit is not None else KIT_GRID.slews[-1])
    for pin in ("RA[0]", "RA[1]"):
        buffer = read_buffer("jl_array4x8", pin)
        print(pin, "drives", buffer)
        assert buffer in cs.CK_MAX_TRANSITION_NS
        for corner in ("typ", "slow", "fast"):
            limit = cs.ck_limit(buffer, corner)
            expected = BLOCK_GRID.slews[-1] if limit is None else min(limit, BLOCK_GRID.slews[-1])
            if (pin, corner) == ("RA[0]", "fast"):
                expected = min(expected, 0.16)
            assert input_limit("jl_array4x8", pin, corner, BLOCK_GRID) == expected
    for pin in ("WPH", "WSEL[0]", "WSEL[3]"):
        assert input_limit("jl_array4x8", pin, "slow", BLOCK_GRID) == 0.174
    assert input_limit("jl_array4x8", "WD[0]", "slow", BLOCK_GRID) == BLOCK_GRID.slews[-1]
    assert input_limit("jl_tgsel_1", "S", "fast") == KIT_GRID.slews[-1]


def test_phase_bench_takes_each_drive_limit_of_each_corner():
    text = (ROOT / "benches" / "clkbuf_phase.sp").read_text()
    found = re.findall(r"\.param limit(\d)=\{vdd < 1.14 \? ([\d.]+)n : \(vdd > 1.26 \? ([\d.]+)n : ([\d.]+)n\)\}", text)
    print(found)
    assert len(found) == len(cs.CK_MAX_TRANSITION_NS)
    for drive, slow, fast, typ in found:
        cell = f"jl_clkbuf_{drive}"
        assert (float(typ), float(slow), float(fast)) == tuple(cs.ck_limit(cell, corner) for corner in ("typ", "slow", "fast"))


def test_lines_deck_gates_each_buffer_at_its_limit_of_each_corner():
    from jolatch import array_lines
    text = array_lines.deck([("xrs0", "jl_clkbuf_4", "RS[0]", "RSN[0]")], {"RS[0]": 57.0, "RSN[0]": 61.0})
    print(text[text.index("CK limit"):text.index("Vdd")])
    from jolatch.arcs import BLOCK_GRID
    from jolatch.liberty import input_limit
    limits = [input_limit("jl_array4x8", "RA[0]", corner, BLOCK_GRID) for corner in ("slow", "fast", "typ")]
    assert f".param limit_xrs0={{vdd < 1.14 ? {limits[0]}n : (vdd > 1.26 ? {limits[1]}n : {limits[2]}n)}}" in text
    assert limits[1] == 0.16
    assert "PULSE(0 {vdd} 1n {ckshare*limit_xrs0/0.6}" in text



# Sweep loads beyond the phase rows

def test_sweep_deck_takes_the_given_loads():
    text = cs.deck("jl_clkbuf_4", cs.CORNERS["typ"], 0.0966, "x.spice", [100, 150])
    print([line for line in text.splitlines() if line.startswith("Cp")])
    assert "Cpl150 pl150 0 150f" in text and "Cnl100 nl100 0 100f" in text
    assert "Cpl1 " not in text and "Cpl50 " not in text


@pytest.mark.parametrize("text, corner, expected", [("limit", "typ", 0.18), ("limit", "fast", 0.17),
                                                    ("0.0966", "slow", 0.0966)])
def test_sweep_slew_is_a_number_or_the_limit(text, corner, expected):
    found = cs.sweep_slew(text, "jl_clkbuf_4", corner)
    print(f"{text} at {corner}: {found} ns")
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("text", ["fast", "nan", "-0.1", "0", "limits"])
def test_a_garbled_sweep_slew_fails(text):
    print("read CK slew", text)
    with pytest.raises(cs.SlewError):
        cs.sweep_slew(text, "jl_clkbuf_4", "typ")


def test_a_sweep_run_without_its_largest_load_fails():
    print("read a run without its 150 fF line")
    with pytest.raises(cs.SlewError, match="150 fF"):
        cs.read_figures(phase_line(100) + "\n" + phase_line(120), [100, 120, 150])


@pytest.mark.parametrize("order", [1, -1])
def test_largest_held_stops_at_the_first_load_that_fails_anywhere(order):
    rows = [("jl_clkbuf_4", "limit", 100, True), ("jl_clkbuf_4", "limit", 110, True),
            ("jl_clkbuf_4", "limit", 110, False), ("jl_clkbuf_4", "limit", 120, True),
            ("jl_clkbuf_4", "0.0966", 100, False), ("jl_clkbuf_4", "0.0966", 150, True)][::order]
    found = cs.largest_held(rows)
    print(found)
    assert found == {("jl_clkbuf_4", "limit"): 100, ("jl_clkbuf_4", "0.0966"): None}
