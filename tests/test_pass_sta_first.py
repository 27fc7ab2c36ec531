# The first pass_sta bench against the current runner: reader and comparison


import pytest

from jolatch import pass_sta_first as first
from jolatch.pass_sta import PassStaError

HEAD = "corner,pass_input,edge,load_pf,sta_ps,ngspice_ps,error_pct,holds\n"
ROWS = ("typ,A0,rise,0.02,106.0,161.3,-34.3,no\n"
        "typ,A0,fall,0.02,99.3,138.2,-28.1,no\n")


def test_reader_gives_each_point():
    found = first.read_first(HEAD + ROWS)
    print(found)
    assert found == {("A0", "rise", 0.02): (106.0, 161.3), ("A0", "fall", 0.02): (99.3, 138.2)}


@pytest.mark.parametrize("text, message", [
    (HEAD.replace("ngspice_ps", "spice_ps") + ROWS, "no column ngspice_ps"),
    (HEAD + ROWS.replace("161.3", "16l.3"), "garbled"),
    (HEAD + ROWS.replace("106.0,161.3", "106.0,"), "garbled"),
    (HEAD + ROWS.replace("99.3", "0.0"), "not positive"),
    (HEAD + ROWS + ROWS.splitlines()[0] + "\n", "twice"),
    (HEAD + ROWS.replace("A0,fall", "A2,fall"), "unknown path"),
])
def test_a_missing_or_garbled_first_result_fails(text, message):
    print("read", text.splitlines())
    with pytest.raises(PassStaError, match=message):
        first.read_first(text)


def test_gaps_are_taken_to_a_tenth_of_a_picosecond_both_ways():
    held = {("A0", "rise", 0.02): (106.0, 161.3), ("A0", "fall", 0.02): (99.3, 138.2)}
    now = {("A0", "rise", 0.02): (106.04, 161.1), ("A0", "fall", 0.02): (99.62, 138.2)}
    rows = first.compare(held, now)
    print(rows)
    gaps = {key: (round(sta, 6), round(spice, 6)) for key, _held, _now, sta, spice in rows}
    assert gaps == {("A0", "fall", 0.02): (0.3, 0.0), ("A0", "rise", 0.02): (0.0, 0.2)}


def test_a_point_the_first_bench_lacks_fails():
    print("compare a current point that the first bench did not time")
    with pytest.raises(PassStaError, match="did not time"):
        first.compare({("A0", "rise", 0.02): (106.0, 161.3)}, {("A0", "rise", 0.001): (61.1, 70.4)})
    with pytest.raises(PassStaError, match="no point"):
        first.compare({("A0", "rise", 0.02): (106.0, 161.3)}, {})

