# PCell parameters, determinism and pin access

import klayout.db as db
import pytest

from jolatch import build, cells
from jolatch.access import check_access
from jolatch.clkbuf import draw_clkbuf
from jolatch.library import LIBRARY_NAME, JolatchLibrary, build_cell


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_default_cell_fits_whole_sites(name, tmp_path):
    path = build.write_gds(name, tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    boundary = db.Region(cell.shapes(layout.layer(189, 4))).bbox()
    width = boundary.width() / 1000
    print(f"{name}: {width} um wide")
    assert boundary.height() == 3780
    assert boundary.width() % 480 == 0


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_every_pin_reaches_a_track(name, tmp_path):
    path = build.write_gds(name, tmp_path)
    reached = check_access(path, name)
    print(f"{name}: {reached}")
    assert set(reached) == {pin for pin in cells.CELLS[name].pins if pin not in ("VDD", "VSS")}


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_layout_is_deterministic(name, tmp_path):
    first, second = (read_layout(build.write_gds(name, tmp_path / folder)) for folder in ("a", "b"))
    drawn = [index for index in first.layer_indexes() if not first.top_cell().begin_shapes_rec(index).at_end()]
    print(f"{name}: {len(drawn)} layers with shapes")
    assert len(drawn) > 5
    assert db.LayoutDiff().compare(first, second, db.LayoutDiff.Verbose)

    # The comparison sees a box that moved by one database unit
    moved = read_layout(tmp_path / "b" / f"{name}.gds")
    top = moved.top_cell()
    layer = moved.layer(8, 0)
    box = next(top.shapes(layer).each())
    box.transform(db.Trans(1, 0))
    assert not db.LayoutDiff().compare(first, moved)


def read_layout(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.mark.parametrize("name, values, words", [
    ("jl_latch4t_1", {"w_pass": 0.295}, ["w_pass", "under the minimum of 0.3"]),
    ("jl_latch4t_1", {"w_n": 0.785}, ["w_n", "over the maximum of 0.78"]),
    ("jl_latch4t_1", {"l_rest": 0.502}, ["l_rest", "off the 0.005 um grid"]),
    ("jl_latch4t_1", {"l_restorer": 0.5}, ["unknown parameter 'l_restorer'"]),
    ("jl_latch4t_1", {"w_p": "wide"}, ["w_p", "must be a number"]),
    ("jl_tgsel_1", {"w_p": 1.065}, ["w_p", "over the maximum of 1.06"]),
    ("jl_tgsel_1", {"l": 0.125}, ["'l'", "under the minimum of 0.13"]),
    ("jl_tglatch_1", {"w_tn": 0.645}, ["w_tn", "over the maximum of 0.64"]),
    ("jl_tglatch_1", {"w_p": 0.295}, ["w_p", "under the minimum of 0.3"]),
    ("jl_tglatchr_1", {"w_tp": 0.995}, ["w_tp", "over the maximum of 0.99"]),
    ("jl_tglatchr_1", {"l_fn": 1.005}, ["l_fn", "over the maximum of 1.0"]),
    ("jl_tglatchr_1", {"l_fp": 0.127}, ["l_fp", "off the 0.005 um grid"]),
    ("jl_tglatchr_1", {"w_feedback": 0.3}, ["unknown parameter 'w_feedback'"]),
    ("jl_clkbuf_1", {"w_cross_n": 0.295}, ["w_cross_n", "under the minimum of 0.3"]),
    ("jl_clkbuf_1", {"w_out_p": 0.955}, ["w_out_p", "over the maximum of 0.95"]),
    ("jl_clkbuf_1", {"w_tg_n": 0.81}, ["w_tg_n", "over the maximum of 0.8"]),
    ("jl_clkbuf_1", {"w_tg_p": 0.745}, ["w_tg_p", "off the 0.01 um grid", "2 equal fingers"]),
    ("jl_clkbuf_1", {"l": 0.132}, ["'l'", "off the 0.005 um grid"]),
    ("jl_clkbuf_1", {"w_feedback_n": 0.3}, ["unknown parameter 'w_feedback_n'"]),
    ("jl_clkbuf_2", {"w_in_p": 0.70}, ["w_in_p", "under the minimum of 0.74"]),
    ("jl_clkbuf_2", {"w_out_n": 1.25}, ["w_out_n", "over the maximum of 1.2"]),
    ("jl_clkbuf_2", {"w_tg_p": 1.335}, ["w_tg_p", "off the 0.01 um grid", "2 equal fingers"]),
    ("jl_clkbuf_2", {"w_cross_n": 1.22}, ["w_cross_n", "off the 0.015 um grid", "3 equal fingers"]),
    ("jl_clkbuf_2", {"w_cross_n": 0.87}, ["w_cross_n", "under the minimum of 0.9"]),
    ("jl_clkbuf_2", {"w_cross_p": 2.88}, ["w_cross_p", "over the maximum of 2.85"]),
    ("jl_clkbuf_2", {"l": 0.205}, ["'l'", "over the maximum of 0.2"]),
    ("jl_clkbuf_4", {"w_tg_n": 1.18}, ["w_tg_n", "under the minimum of 1.2"]),
    ("jl_clkbuf_4", {"w_tg_p": 2.68}, ["w_tg_p", "over the maximum of 2.66"]),
    ("jl_clkbuf_4", {"w_out_p": 5.76}, ["w_out_p", "over the maximum of 5.7"]),
    ("jl_clkbuf_4", {"w_out_n": 2.41}, ["w_out_n", "off the 0.03 um grid", "6 equal fingers"]),
    ("jl_clkbuf_4", {"w_cross_n": 1.45}, ["w_cross_n", "under the minimum of 1.5"]),
    ("jl_clkbuf_4", {"drive": 4}, ["unknown parameter 'drive'"]),
])
def test_bad_parameter_stops_and_writes_nothing(name, values, words, tmp_path):
    with pytest.raises(cells.ParameterError) as caught:
        build.write_gds(name, tmp_path, **values)
    message = str(caught.value)
    print(f"{name} {values}: {message}")
    for word in words:
        assert word in message
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("name, values", [
    ("jl_latch4t_1", {"w_pass": 0.30, "w_n": 0.78, "l_rest": 1.0}),
    ("jl_latch4t_1", {"w_p": 1.20, "w_rest": 0.30, "l_rest": 0.13}),
    ("jl_tgsel_1", {"w_n": 0.64, "w_p": 1.06}),
    ("jl_tglatch_1", {"w_tn": 0.30, "w_tp": 1.06, "w_n": 0.64, "w_p": 0.30}),
    ("jl_tglatchr_1", {"w_fn": 0.64, "l_fn": 1.0, "w_fp": 0.99, "l_fp": 0.13}),
    ("jl_clkbuf_1", {"w_in_n": 0.30, "w_out_p": 0.37, "w_cross_n": 0.60, "w_cross_p": 0.95,
                     "w_tg_n": 0.60, "w_tg_p": 1.33, "l": 0.20}),
    ("jl_clkbuf_2", {"w_in_n": 0.60, "w_in_p": 0.74, "w_tg_n": 0.80, "w_tg_p": 1.33, "w_out_n": 1.20,
                     "w_cross_n": 1.80, "w_cross_p": 1.11, "l": 0.20}),
    ("jl_clkbuf_4", {"w_tg_n": 1.20, "w_tg_p": 2.66, "w_out_n": 1.80, "w_out_p": 5.70,
                     "w_cross_n": 3.00, "w_cross_p": 1.85, "l": 0.20}),
])
def test_limits_still_draw(name, values, tmp_path):
    path = build.write_gds(name, tmp_path, **values)
    reached = check_access(path, name)
    print(f"{name} {values}: pins reach {reached}")
    assert reached


def test_clock_buffer_stops_on_unknown_drive():
    layout = db.Layout()
    cell = layout.create_cell("jl_clkbuf_3")
    with pytest.raises(cells.ParameterError) as caught:
        draw_clkbuf(layout, cell, drive=3)
    print(f"drive 3: {caught.value}")
    assert "drive 3 is not one of 1, 2, 4" in str(caught.value)
    assert cell.is_empty()


def test_unknown_cell_stops():
    with pytest.raises(cells.ParameterError, match="unknown cell 'jl_nokit_1'"):
        build_cell("jl_nokit_1")


def test_build_command_fails_on_unknown_cell(tmp_path, capsys):
    assert build.main(["jl_nokit_1", "--gds", str(tmp_path)]) == 2
    assert "unknown cell" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_library_pcell_equals_direct_build():
    library = JolatchLibrary()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name in sorted(cells.CELLS):
        variant = layout.create_cell(name, LIBRARY_NAME, {})
        assert variant is not None, name
        direct_layout, direct = build_cell(name)
        for index in direct_layout.layer_indexes():
            info = direct_layout.get_info(index)
            if info.datatype == 25:
                ours = sorted(s.text_string + str(s.text_trans) for s in direct.shapes(index).each())
                theirs = sorted(s.text_string + str(s.text_trans) for s in variant.shapes(layout.layer(info)).each())
                assert ours == theirs, f"{name} labels"
                continue
            ours = db.Region(direct.shapes(index))
            theirs = db.Region(variant.begin_shapes_rec(layout.layer(info)))
            print(f"{name} {info}: {ours.count()} shapes")
            assert (ours ^ theirs).is_empty(), f"{name} {info}"
        top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    del library
