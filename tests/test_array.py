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
                           reason="the write row runs out of Metal3 tracks, or a line pair is beyond the "
                                  "strongest drive (plan:array:sizes)")


@pytest.mark.parametrize("words, bits", [(4, 8), (2, 1), pytest.param(8, 4, marks=MISSED),
                                         pytest.param(4, 16, marks=MISSED)])
def test_every_line_load_is_within_its_driver(words, bits):
    try:
        plan = draw(words, bits)["plan"]
    except ParameterError as error:
        assert "no Metal3 track is free" in str(error) or "beyond every clock buffer" in str(error), str(error)
        raise
    for port, load in sorted(plan.loads_ff.items()):
        limit = array.DRIVE_LIMIT_FF[plan.drivers[port]]
        print(f"{words}x{bits} {port}: {load:.1f} fF on {plan.drivers[port]} (limit {limit} fF)")
        assert load * array.LOAD_MARGIN <= limit


LADDER = sorted(array.DRIVE_LIMIT_FF, key=array.DRIVE_LIMIT_FF.get)


@pytest.mark.parametrize("weaker, stronger", list(zip(LADDER, LADDER[1:])))
def test_a_load_just_past_a_drive_picks_the_next(weaker, stronger):
    edge = array.DRIVE_LIMIT_FF[weaker] / array.LOAD_MARGIN
    print(f"{weaker} holds {edge:.2f} fF with the margin")
    assert array.choose_driver(edge) == weaker
    assert array.choose_driver(edge + 0.01) == stronger


def test_load_beyond_every_driver_stops_and_names_the_line():
    edge = max(array.DRIVE_LIMIT_FF.values()) / array.LOAD_MARGIN
    assert array.choose_driver(edge) == LADDER[-1]
    with pytest.raises(ParameterError, match="RS.0. and RSN.0. carries .* beyond every clock buffer"):
        array.choose_driver(edge + 0.01, "RS[0] and RSN[0]")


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
