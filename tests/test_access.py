# Pin access check

import klayout.db as db
import pytest

from jolatch.access import AccessError, check_access, tracks_reached


def make_cell(tmp_path, pins, width=1440):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, width, 3780))
    pin, text = layout.layer(8, 2), layout.layer(8, 25)
    for name, box in pins:
        cell.shapes(layout.layer(8, 0)).insert(box)
        cell.shapes(pin).insert(box)
        if name:
            cell.shapes(text).insert(db.Text(name, db.Trans(box.center().x, box.center().y)))
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("box, reached", [
    (db.Box(375, 1000, 585, 1290), [0.48]),     # exact vertical landing
    (db.Box(380, 1000, 585, 1290), []),         # 5 nm too narrow
    (db.Box(375, 1000, 585, 1285), []),         # 5 nm too short
    (db.Box(335, 1000, 625, 1210), [0.48]),     # exact horizontal landing
    (db.Box(340, 1000, 625, 1210), []),         # 5 nm short of the endcap
    (db.Box(380, 1000, 590, 1290), []),         # centred 5 nm off the track
    (db.Box(375, 1000, 1065, 1290), [0.48, 0.96]),
])
def test_landing_sizes(box, reached):
    region = db.Region(box)
    found = tracks_reached(region, 1.44)
    print(f"{box}: {found}")
    assert found == reached


def test_landing_over_two_shapes():
    region = db.Region()
    region.insert(db.Box(375, 1000, 585, 1150))
    region.insert(db.Box(375, 1150, 585, 1290))
    assert tracks_reached(region.merged(), 1.44) == [0.48]


def test_edge_tracks_do_not_count():
    assert tracks_reached(db.Region(db.Box(-105, 1000, 105, 1290)), 1.44) == []
    assert tracks_reached(db.Region(db.Box(1335, 1000, 1545, 1290)), 1.44) == []


def test_blocked_pin_fails(tmp_path):
    path = make_cell(tmp_path, [("A", db.Box(600, 1000, 800, 1400))])
    with pytest.raises(AccessError, match="A reach no Metal2 track"):
        check_access(path, "probe")


def test_passing_cell(tmp_path):
    path = make_cell(tmp_path, [("A", db.Box(375, 1000, 585, 1400)), ("Y", db.Box(855, 1000, 1065, 1400))])
    assert check_access(path, "probe") == {"A": [0.48], "Y": [0.96]}


def test_label_without_pin_fails(tmp_path):
    path = make_cell(tmp_path, [("A", db.Box(375, 1000, 585, 1400))])
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("probe").shapes(layout.layer(8, 25)).insert(db.Text("B", db.Trans(1200, 3000)))
    layout.write(str(path))
    with pytest.raises(AccessError, match="label B has no pin shape"):
        check_access(path, "probe")


def test_missing_file_and_cell_fail(tmp_path):
    with pytest.raises(AccessError, match="cannot read"):
        check_access(tmp_path / "absent.gds", "probe")
    path = make_cell(tmp_path, [("A", db.Box(375, 1000, 585, 1400))])
    with pytest.raises(AccessError, match="no cell 'other'"):
        check_access(path, "other")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(AccessError):
        check_access(path, "probe")
