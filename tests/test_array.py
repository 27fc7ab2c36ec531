# Array generator and its paper_words bench

import klayout.db as db
import pytest

from jolatch import array, paper_bench
from jolatch.cells import ParameterError


def draw(words, bits):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(f"jl_array{words}x{bits}")
    return array.draw_array(layout, top, words, bits)


def test_array_4x8_draws_with_one_driver_per_line_pair():
    info = draw(4, 8)
    plan = info["plan"]
    print(f"4x8: {plan.width} x {info['height']} um, drivers {plan.drivers}")
    assert info["height"] == pytest.approx(3.78 * 10)
    assert len(plan.drivers) == 4 * 2 + 2 * 2


MISSED = pytest.mark.xfail(strict=True, raises=ParameterError,
                           reason="the write row runs out of Metal3 tracks (plan:array:sizes)")


@pytest.mark.parametrize("words, bits", [(4, 8), (2, 1), pytest.param(8, 4, marks=MISSED),
                                         pytest.param(4, 16, marks=MISSED)])
def test_every_line_load_is_within_its_driver(words, bits):
    try:
        plan = draw(words, bits)["plan"]
    except ParameterError as error:
        assert "no Metal3 track is free" in str(error), str(error)
        raise
    for port, load in sorted(plan.loads_ff.items()):
        limit = array.DRIVE_LIMIT_FF[plan.drivers[port]]
        print(f"{words}x{bits} {port}: {load:.1f} fF on {plan.drivers[port]} (limit {limit} fF)")
        assert load <= limit


@pytest.mark.parametrize("load, driver", [(30.0, "jl_clkbuf_1"), (30.01, "jl_clkbuf_4"), (100.0, "jl_clkbuf_4")])
def test_driver_choice_at_its_limits(load, driver):
    assert array.choose_driver(load) == driver


def test_load_beyond_every_driver_stops():
    with pytest.raises(ParameterError, match="beyond every clock buffer"):
        array.choose_driver(100.01)


@pytest.mark.parametrize("words, bits, message", [
    (3, 8, "power of two"), (64, 8, "power of two"), (4, 0, "whole number from 1 to 64"),
    (4, 65, "whole number from 1 to 64"), (4, 8.0, "whole number"), (True, 8, "power of two"),
])
def test_bad_sizes_stop(words, bits, message):
    with pytest.raises(ParameterError, match=message):
        array.check_size(words, bits)


def test_paper_columns_are_the_paper_sequence():
    print(paper_bench.expected_columns())
    assert paper_bench.expected_columns() == paper_bench.EXPECTED


def test_vectors_write_both_levels_into_every_bit():
    from jolatch.array_vectors import PATTERNS, vectors
    print(f"{len(vectors())} vectors")
    for bit in range(8):
        assert {pattern[word][bit] for pattern in PATTERNS for word in range(4)} == {"0", "1"}
