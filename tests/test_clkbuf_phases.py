# The clock buffer phase script's deck and reader

import pytest

from jolatch import clkbuf_phases as cp
from jolatch.characterise import CORNERS


def printout(count, skew=1.0):
    return "".join(f"phase {index}: duty 50.0 50.1 skew {skew} -2.0 crossing 49.0 51.0\n" for index in range(count))


def test_deck_loads_every_pair():
    text = cp.deck("jl_clkbuf_2", "x.spice", CORNERS["slow"])
    print(text.splitlines()[5:9])
    for index, (p_load, n_load) in enumerate(cp.LOADS):
        assert f"Cp{index} p{index} 0 {p_load}f" in text and f"Cn{index} n{index} 0 {n_load}f" in text
    assert "PULSE(0 1.08 1n 0.161n" in text


def test_run_reads_every_pair(monkeypatch, tmp_path):
    monkeypatch.setattr(cp, "run_deck", lambda text, folder: printout(len(cp.LOADS), skew=9.5))
    name, rows = cp.run_corner("jl_clkbuf_2", "x.spice", "typ", tmp_path)
    print(name, rows[0])
    assert name == "typ" and len(rows) == len(cp.LOADS) and rows[0][2] == pytest.approx(9.5)


def test_a_missing_pair_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(cp, "run_deck", lambda text, folder: printout(len(cp.LOADS) - 1))
    with pytest.raises(RuntimeError, match="load pairs measured"):
        cp.run_corner("jl_clkbuf_2", "x.spice", "typ", tmp_path)
