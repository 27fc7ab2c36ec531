# The read-state study's figure reader and its pick of the slowest

import pytest

from jolatch import read_states as rs


def printout(values, edge="fall"):
    return "".join(f"RESULT {bit} {edge} {value}\n" for bit, value in enumerate(values))


def test_bits_that_do_not_switch_are_left_out():
    text = printout([4e-10] * 6) + "RESULT 6 none\nRESULT 7 none\n"
    found = rs.figures(text)
    print(found)
    assert sorted(found) == list(range(6))
    with pytest.raises(rs.StatesError, match="twice"):
        rs.figures(text + "RESULT 7 none\n")


def test_figures_read_every_bit():
    found = rs.figures("noise\n" + printout([4.1e-10 + bit * 1e-12 for bit in range(8)]))
    print(found)
    assert found[7] == ("fall", pytest.approx(417.0))


@pytest.mark.parametrize("text, message", [
    (printout([4e-10] * 7), "missing"),
    (printout([4e-10] * 8) + "RESULT 3 fall 4e-10\n", "twice"),
    (printout([4e-10] * 7) + "RESULT 7 fall failed\n", "garbled"),
    (printout([4e-10] * 7) + "RESULT 7\n", "garbled"),
])
def test_missing_repeated_or_garbled_figures_fail(text, message):
    with pytest.raises(rs.StatesError, match=message):
        rs.figures(text)


@pytest.mark.parametrize("first, second", [(430.0, 431.0), (431.0, 430.0)])
def test_slowest_picks_the_larger_in_either_order(first, second):
    rows = [("a", (0, 1), {0: ("fall", first)}), ("b", (1, 0), {0: ("fall", second)})]
    found = rs.slowest(rows)
    print(found)
    assert found[(0, "fall", 0)][0] == 431.0
    assert found[(0, "fall", 0)][1] == ("b" if second > first else "a")


def test_candidates_hold_the_vectors_slowest_reads():
    states = rs.candidates()
    print(len(states), "candidate states")
    assert (0x55, 0xAA, 0xAA, 0x55) in states.values() and (0x00, 0xFF, 0xFF, 0x00) in states.values()
    assert len(states) == 16
