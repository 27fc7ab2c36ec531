# jl_tglatchr_1 and clock buffer sizing runner tests

import re
from dataclasses import replace

import pytest

from jolatch import sizing_rows as rows
from jolatch.sizing import SizingError

WRITE1 = "tglatchr_write1"
WRITE0 = "tglatchr_write0"
HOLD = "tglatchr_hold"
PHASE = "clkbuf_1_phase"
TYP = rows.CORNERS["typ"]
SLOW = rows.CORNERS["slow"]
VDD = TYP.vdd
PS = 1e-12
FF = 1e-15


def bench_output(bench, values, lines, kind, done=True):
    text = ["Circuit: test", "No. of Data Rows : 10"]
    text += [f"{bench}.{name} = {value}" for name, value in values.items()]
    text += [f"{bench}.{kind} = {' '.join(str(field) for field in line)}" for line in lines]
    if done:
        text.append(f"{bench}.done = 1")
    return "\n".join(text) + "\n"


# write trials

def bisection_trials(bench, threshold, vdd=VDD, width_max=rows.WIDTH_MAX, steps=rows.STEPS):
    written = (vdd, 0.0) if bench == WRITE1 else (0.0, vdd)
    kept = (0.0, vdd) if bench == WRITE1 else (vdd, 0.0)
    trials = []
    low, high, width = 0.0, width_max, width_max
    for step in range(steps + 1):
        ok = width >= threshold
        trials.append(rows.Trial(step, width, width, width, *(written if ok else kept)))
        if not ok and step == 0:
            break
        low, high = (low, width) if ok else (width, high)
        width = (low + high) / 2
    return trials


def trial_lines(trials):
    return [(t.step, t.width, t.clock_width, t.clockn_width, t.x_end, t.qn_end) for t in trials]


WRITE_VALUES = {"vm": 0.606, "fight_x": 1.029}
ONE_TRIAL = [(0, 2e-9, 2e-9, 2e-9, 1.2, 0)]


def write_output(values=WRITE_VALUES, lines=ONE_TRIAL, done=True):
    return bench_output(WRITE1, values, lines, "trial", done)


def test_parse_output_reads_a_complete_write():
    print("parsing a complete write1 output")
    output = rows.parse_output(WRITE1, write_output(lines=trial_lines(bisection_trials(WRITE1, 1.2e-10))), "")
    assert output.values == WRITE_VALUES
    assert len(output.rows) == rows.STEPS + 1
    assert output.rows[3]["clockn_width"] == pytest.approx(2.5e-10)


@pytest.mark.parametrize("stdout, stderr, returncode, message", [
    ("", "", 0, "printed no vm"),
    (write_output(done=False), "", 0, "printed no done"),
    (write_output({**WRITE_VALUES, "vm": ""}), "", 0, "not a number"),
    (write_output({**WRITE_VALUES, "vm": "0.6x"}), "", 0, "not a number"),
    (write_output({"vm": 0.606}), "", 0, "printed no fight_x"),
    (write_output(lines=[]), "", 0, "printed no trial"),
    (write_output(lines=[(0, 2e-9, 2e-9, 1.2, 0)]), "", 0, "needs 6 fields"),
    (write_output(lines=[(0.5, 2e-9, 2e-9, 2e-9, 1.2, 0)]), "", 0, "whole number"),
    (write_output({**WRITE_VALUES, "speed": 1}), "", 0, "unknown result"),
    (write_output() + f"{WRITE1}.vm = 0.5\n", "", 0, "twice"),
    (write_output() + f"{WRITE1}.done = 1\n", "", 0, "unexpected"),
    (write_output() + f"{WRITE1}.vm: 0.5\n", "", 0, "cannot parse"),
    (write_output(), "", 1, "exited with 1"),
    (write_output(), "Error: measure  vm  when(WHEN) : out of interval", 0, "ngspice reported"),
    (" meas dc vm find v(xvm.x) when v(qnvm)=v(xvm.x) failed!\n" + write_output(), "", 0, "ngspice reported"),
    (write_output(), "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n", 0,
     "no stepping completed"),
    (write_output(), "Warning: singular matrix", 0, "ngspice reported"),
])
def test_parse_output_rejects_bad_runs(stdout, stderr, returncode, message):
    print(f"expecting '{message}'")
    with pytest.raises(SizingError, match=message):
        rows.parse_output(WRITE1, stdout, stderr, returncode)


def test_parse_output_accepts_completed_stepping():
    print("a failed gmin stepping followed by completed source stepping")
    stderr = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
              "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert rows.parse_output(WRITE1, write_output(), stderr).values["fight_x"] == 1.029


HOLD_VALUES = {"vm": 0.606, "hold1_x": 1.2, "hold1_qn": 1e-7, "hold1_d": 1e-7,
               "hold0_x": 1e-7, "hold0_qn": 1.2, "hold0_d": 1.2}


@pytest.mark.parametrize("missing", rows.HOLD_VALUES)
def test_parse_output_demands_every_hold_figure(missing):
    values = {name: value for name, value in HOLD_VALUES.items() if name != missing}
    with pytest.raises(SizingError, match=f"printed no {missing}"):
        rows.parse_output(HOLD, bench_output(HOLD, values, [], "trial"), "")


def test_parse_output_rejects_a_trial_in_the_hold_bench():
    with pytest.raises(SizingError, match="unknown result 'trial'"):
        rows.parse_output(HOLD, bench_output(HOLD, HOLD_VALUES, ONE_TRIAL, "trial"), "")


# clock buffer points

def phase_row(index=0, load=1e-15, half=0.6, skew_rise=2 * PS, skew_fall=-3 * PS, ckp_high=500 * PS,
              cross_rise=0.59, cross_fall=0.61, low=-0.02, high=1.22):
    ck_rise, ck_fall, ck_next = 3.2e-9, 3.7e-9, 4.2e-9
    ckp_rise = ck_rise + 60 * PS
    ckp_fall = ckp_rise + ckp_high
    return {
        "index": index, "load": load, "half": half, "ck_rise": ck_rise, "ck_fall": ck_fall, "ck_next": ck_next,
        "a_fall": ck_rise + 28 * PS, "b_rise": ck_rise + 17 * PS, "a_rise": ck_fall + 29 * PS,
        "b_fall": ck_fall + 16 * PS, "ckp_rise": ckp_rise, "ckn_fall": ckp_rise - skew_rise,
        "ckp_fall": ckp_fall, "ckn_rise": ckp_fall - skew_fall, "ckp_next": ckp_rise + 1e-9,
        "ckn_next": ckp_rise - skew_rise + 1e-9, "cross_rise": cross_rise, "cross_fall": cross_fall,
        "ckp_low": low, "ckp_high": high, "ckn_low": low, "ckn_high": high,
    }


def point_line(row):
    return tuple(row[name] for name in rows.POINT_FIELDS)


def phase_output(lines, done=True, shorts=()):
    text = bench_output(PHASE, {}, lines, "point", done=False)
    text += "".join(f"{PHASE}.short = {' '.join(str(field) for field in line)}\n" for line in shorts)
    return text + (f"{PHASE}.done = 1\n" if done else "")


def all_points(loads=rows.LOADS, half=0.6):
    return [point_line(phase_row(index, load, half)) for index, load in enumerate(loads)]


def test_parse_output_reads_a_complete_phase_run():
    output = rows.parse_output(PHASE, phase_output(all_points()), "")
    points = rows.evaluate_phase("jl_clkbuf_1", "schematic", TYP, output)
    print([(point.load, point.ckp_duty, point.skew_rise) for point in points])
    assert [point.load for point in points] == pytest.approx(rows.LOADS)
    assert all(point.passed for point in points)


@pytest.mark.parametrize("stdout, message", [
    (phase_output([]), "printed no point or short"),
    (phase_output(all_points(), done=False), "printed no done"),
    (phase_output([point_line(phase_row())[:-1]]), "needs 22 fields"),
    (phase_output([point_line(phase_row())[:5] + ("1e-9x",) + point_line(phase_row())[6:]]), "not a number"),
    (phase_output([point_line(phase_row())]).replace(".point = 0 ", ".point = 0.5 "), "whole number"),
])
def test_parse_output_rejects_a_garbled_phase_run(stdout, message):
    print(f"expecting '{message}'")
    with pytest.raises(SizingError, match=message):
        rows.parse_output(PHASE, stdout, "")


@pytest.mark.parametrize("lines, message", [
    (all_points()[:-1], "7 loads run, expected 8"),
    (all_points(rows.LOADS[:-1] + (200e-15,)), "expected 1e-13"),
    ([point_line(phase_row(1, 1e-15))] + all_points()[1:], "point 0"),
])
def test_evaluate_phase_rejects_a_wrong_load_list(lines, message):
    output = rows.parse_output(PHASE, phase_output(lines), "")
    with pytest.raises(SizingError, match=message):
        rows.evaluate_phase("jl_clkbuf_1", "schematic", TYP, output)


def short_line(index=0, load=1e-13, half=0.54, ckp_low=0.096, ckp_high=0.534, ckn_low=0.0, ckn_high=1.08):
    return (index, load, half, ckp_low, ckp_high, ckn_low, ckn_high)


def test_an_output_short_of_a_rail_fails_its_load():
    output = rows.parse_output(PHASE, phase_output(all_points(half=0.54)[:-1], shorts=[short_line(7)]), "")
    points = rows.evaluate_phase("jl_clkbuf_1", "schematic", SLOW, output)
    print(points[-1].faults)
    assert points[-1].faults == ("CKP swings only 0.096 to 0.534 V",)
    assert not points[-1].passed and all(point.passed for point in points[:-1])
    assert rows.max_capacitance(points + [replace(item, corner=rows.CORNERS[name]) for item in points
                                          for name in ("typ", "fast")]) == 50e-15


def test_a_skipped_load_that_swings_fully_is_an_error():
    output = rows.parse_output(PHASE, phase_output([], shorts=[short_line(ckp_low=0.0, ckp_high=1.08)]), "")
    with pytest.raises(SizingError, match="skipped"):
        rows.evaluate_phase("jl_clkbuf_1", "schematic", SLOW, output, (1e-13,))


def test_a_short_line_needs_its_fields():
    with pytest.raises(SizingError, match="a short needs 7 fields"):
        rows.parse_output(PHASE, phase_output([], shorts=[short_line()[:-1]]), "")


def test_evaluate_point_figures():
    point = rows.evaluate_point("jl_clkbuf_1", "schematic", TYP, phase_row(ckp_high=490 * PS))
    print(point)
    assert point.ckp_duty == pytest.approx(49.0)
    assert point.ckn_duty == pytest.approx(50.5)
    assert point.ck_duty == pytest.approx(50.0)
    assert point.skew_rise == pytest.approx(2 * PS)
    assert point.skew_fall == pytest.approx(-3 * PS)
    assert point.crossing_rise == pytest.approx(100 * 0.59 / 1.2)
    assert point.inv1_rise - point.tg_rise == pytest.approx(11 * PS)
    assert point.inv1_fall - point.tg_fall == pytest.approx(13 * PS)
    assert point.delay_rise == pytest.approx(60 * PS)
    assert point.faults == ()


@pytest.mark.parametrize("changes, fault", [
    ({"ckp_low": 0.1 * VDD + 1e-4}, "CKP swings only"),
    ({"ckn_high": 0.9 * VDD - 1e-4}, "CKN swings only"),
    ({"ckp_next": 3.26e-9 + 1e-9 + 1.01 * PS}, "CKP period"),
    ({"ckn_next": 3.258e-9 + 1e-9 - 1.01 * PS}, "CKN period"),
    ({"ckp_rise": 3.2e-9 + 1e-9, "ckp_next": 3.2e-9 + 2e-9}, "ckp_rise follows CK"),
    ({"ckp_next": 3.26e-9, "ckp_rise": 3.26e-9}, "CKP period 0.0"),
])
def test_evaluate_point_faults(changes, fault):
    point = rows.evaluate_point("jl_clkbuf_1", "schematic", TYP, {**phase_row(), **changes})
    print(point.faults)
    assert any(fault in item for item in point.faults)
    assert not point.passed


def test_evaluate_point_accepts_swing_and_period_at_the_limits():
    changes = {"ckp_low": 0.1 * VDD, "ckp_high": 0.9 * VDD, "ckp_next": 3.26e-9 + 1e-9 + 0.99 * PS}
    assert rows.evaluate_point("jl_clkbuf_1", "schematic", TYP, {**phase_row(), **changes}).faults == ()


@pytest.mark.parametrize("changes, message", [
    ({"half": 0.54}, "ran at 1.08 V"),
    ({"ck_next": 4.2e-9 + 1.01 * PS}, "CK period"),
])
def test_evaluate_point_rejects_a_broken_run(changes, message):
    with pytest.raises(SizingError, match=message):
        rows.evaluate_point("jl_clkbuf_1", "schematic", TYP, {**phase_row(), **changes})


# limits of the clock buffers, just past each

def point(**changes):
    base = rows.PhasePoint("jl_clkbuf_1", "schematic", TYP, 1e-15, ck_duty=50.0, ckp_duty=50.0, ckn_duty=50.0,
                           skew_rise=0.0, skew_fall=0.0, crossing_rise=50.0, crossing_fall=50.0,
                           inv1_rise=28 * PS, inv1_fall=29 * PS, tg_rise=17 * PS, tg_fall=16 * PS,
                           delay_rise=60 * PS, delay_fall=60 * PS)
    return replace(base, **changes)


@pytest.mark.parametrize("name, value, passed", [
    ("ckp_duty", 48.0, True), ("ckp_duty", 47.99, False), ("ckp_duty", 52.0, True), ("ckp_duty", 52.01, False),
    ("ckn_duty", 48.0, True), ("ckn_duty", 47.99, False), ("ckn_duty", 52.0, True), ("ckn_duty", 52.01, False),
    ("ckp_duty", float("nan"), False),
    ("skew_rise", 10.0 * PS, True), ("skew_rise", 10.01 * PS, False),
    ("skew_rise", -10.0 * PS, True), ("skew_rise", -10.01 * PS, False),
    ("skew_fall", 10.0 * PS, True), ("skew_fall", 10.01 * PS, False),
    ("skew_fall", -10.0 * PS, True), ("skew_fall", -10.01 * PS, False),
    ("crossing_rise", 40.0, True), ("crossing_rise", 39.99, False),
    ("crossing_rise", 60.0, True), ("crossing_rise", 60.01, False),
    ("crossing_fall", 40.0, True), ("crossing_fall", 39.99, False),
    ("crossing_fall", 60.0, True), ("crossing_fall", 60.01, False),
])
def test_phase_limits(name, value, passed):
    found = rows.limit_misses(point(**{name: value}))
    print(name, value, found)
    assert (not found) is passed
    assert point(**{name: value}).passed is passed


def test_a_fault_fails_a_point_within_the_limits():
    assert not point(faults=("CKP swings only 0.2 to 1.0 V",)).passed


def test_table_names_each_kind_of_miss_once():
    item = point(ckp_duty=47.0, ckn_duty=53.0, skew_fall=-11 * PS, faults=("ckp_rise follows CK by 1100.0 ps",))
    assert rows.miss_kinds(item) == ["delay", "duty", "skew"]
    assert rows.miss_kinds(point()) == []
    assert rows.phase_rows([item])[1][-1] == "miss: delay, duty, skew"


def corner_points(load, passed, corners=rows.CLKBUF_CORNERS):
    return [point(load=load, corner=rows.CORNERS[name], skew_rise=0.0 if passed else 11 * PS) for name in corners]


def grid(passes):
    return [item for load, passed in passes for item in corner_points(load, passed)]


@pytest.mark.parametrize("passes, greatest, largest", [
    ([(1 * FF, True), (2 * FF, True), (5 * FF, False)], 2 * FF, 2 * FF),
    ([(1 * FF, False), (2 * FF, True), (5 * FF, True)], None, 5 * FF),
    ([(1 * FF, True), (2 * FF, False), (5 * FF, True)], 1 * FF, 5 * FF),
    ([(1 * FF, True), (2 * FF, True), (5 * FF, True)], 5 * FF, 5 * FF),
    ([(1 * FF, False), (2 * FF, False)], None, None),
])
def test_max_capacitance_in_both_orders(passes, greatest, largest):
    for order in (passes, passes[::-1]):
        points = grid(order)
        print([(item.load, item.passed) for item in points])
        assert rows.max_capacitance(points) == greatest
        assert rows.largest_passing_load(points) == largest


def test_max_capacitance_needs_every_corner_at_one_load():
    points = grid([(1 * FF, True)]) + grid([(2 * FF, True)])[:2]
    with pytest.raises(SizingError, match="expected"):
        rows.max_capacitance(points)


def test_max_capacitance_fails_on_one_corner():
    points = grid([(1 * FF, True), (2 * FF, True)])
    points[-1] = replace(points[-1], crossing_fall=60.01)
    assert rows.max_capacitance(points) == 1 * FF


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_skew_in_both_orders(reverse):
    items = [point(skew_rise=3 * PS, skew_fall=-2 * PS), point(skew_rise=1 * PS, skew_fall=-9 * PS)]
    assert rows.worst_skew(items[::-1] if reverse else items).skew_fall == -9 * PS
    items = [point(skew_rise=-9 * PS), point(skew_rise=3 * PS, skew_fall=4 * PS)]
    assert rows.worst_skew(items[::-1] if reverse else items).skew_rise == -9 * PS


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_duty_in_both_orders(reverse):
    items = [point(ckp_duty=49.0, ckn_duty=50.5), point(ckp_duty=50.2, ckn_duty=51.5)]
    assert rows.worst_duty(items[::-1] if reverse else items).ckn_duty == 51.5
    items = [point(ckp_duty=48.5), point(ckp_duty=51.2, ckn_duty=49.0)]
    assert rows.worst_duty(items[::-1] if reverse else items).ckp_duty == 48.5


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_crossing_in_both_orders(reverse):
    items = [point(crossing_rise=45.0), point(crossing_rise=53.0, crossing_fall=46.0)]
    assert rows.worst_crossing(items[::-1] if reverse else items).crossing_rise == 45.0
    items = [point(crossing_rise=47.0, crossing_fall=56.0), point(crossing_rise=54.0)]
    assert rows.worst_crossing(items[::-1] if reverse else items).crossing_fall == 56.0


# schematic sizes

def schematic(cell=rows.LATCH, **sizes):
    text = (rows.CELLS / f"{cell}.spice").read_text()
    return rows.sizing.resize(text, sizes) if sizes else text


@pytest.mark.parametrize("cell", list(rows.DEVICES))
def test_read_sizes_of_each_schematic(cell):
    devices = rows.read_sizes(schematic(cell), cell)
    print(cell, {name: (device.width, device.length) for name, device in devices.items()})
    assert set(devices) == set(rows.DEVICES[cell])
    assert rows.size_problems(cell, devices) == []


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"^XMFN.*\n", "", text, flags=re.MULTILINE), "expected"),
    (lambda text: text.replace("XMFP X QN VDD VDD sg13_lv_pmos", "XMFP X QN VDD VDD sg13_lv_nmos"), "expected"),
    (lambda text: re.sub(r"^(XMN .*)$", r"\1\n\1", text, flags=re.MULTILINE), "twice"),
    (lambda text: re.sub(r"(XMN .*) l=\S+", r"\1", text), "no w= or l="),
    (lambda text: re.sub(r"(XMFN .*) w=\S+", r"\1 w=0.3q", text), "cannot read"),
])
def test_read_sizes_rejects_a_garbled_schematic(edit, message):
    print(f"expecting '{message}'")
    with pytest.raises(SizingError, match=message):
        rows.read_sizes(edit(schematic()), rows.LATCH)


def test_read_sizes_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        rows.read_sizes((tmp_path / "jl_tglatchr_1.spice").read_text(), rows.LATCH)


@pytest.mark.parametrize("name, width, length, problem", [
    ("XMTN", 0.645, 0.13, "W"),
    ("XMFN", 0.295, 1.00, "W"),
    ("XMTP", 0.995, 0.13, "W"),
    ("XMFP", 0.295, 0.50, "W"),
    ("XMFN", 0.30, 1.005, "L"),
    ("XMFP", 0.30, 0.125, "L"),
    ("XMN", 0.60, 0.135, "L"),
    ("XMFN", 0.3025, 1.00, "grid"),
    ("XMFP", 0.30, 0.5025, "grid"),
])
def test_latch_sizes_just_past_each_limit(name, width, length, problem):
    found = rows.size_problems(rows.LATCH, rows.read_sizes(schematic(**{name: (width, length)}), rows.LATCH))
    print(name, width, length, found)
    assert found and any(problem in item for item in found)


@pytest.mark.parametrize("name, width, length", [
    ("XMTN", 0.64, 0.13), ("XMTP", 0.99, 0.13), ("XMFN", 0.30, 1.00), ("XMFP", 0.30, 0.13),
    ("XMN", 0.30, 0.13), ("XMP", 0.99, 0.13),
])
def test_latch_sizes_at_each_limit(name, width, length):
    assert rows.size_problems(rows.LATCH, rows.read_sizes(schematic(**{name: (width, length)}), rows.LATCH)) == []


@pytest.mark.parametrize("name, width, length, problem", [
    ("XM2P", 0.295, 0.13, "W"), ("XM4N", 0.30, 0.125, "L"), ("XM1N", 1.2025, 0.13, "grid"),
])
def test_clkbuf_sizes_just_past_each_limit(name, width, length, problem):
    cell = "jl_clkbuf_4"
    found = rows.size_problems(cell, rows.read_sizes(schematic(cell, **{name: (width, length)}), cell))
    assert found and any(problem in item for item in found)


def test_recommended_sizes_name_real_devices():
    for cell, sizes in rows.RECOMMENDED.items():
        assert set(sizes) <= set(rows.DEVICES[cell])
        devices = rows.read_sizes(schematic(cell, **sizes), cell)
        print(cell, rows.size_problems(cell, devices))
        assert rows.size_problems(cell, devices) == []


@pytest.mark.parametrize("text, expected", [
    ("jl_tglatchr_1:XMFN=0.30/1.00", ("jl_tglatchr_1", "XMFN", (0.30, 1.00))),
    ("jl_clkbuf_4:xm2p=4.8/0.13", ("jl_clkbuf_4", "XM2P", (4.8, 0.13))),
])
def test_size_option(text, expected):
    assert rows.parse_size_option(text) == expected


@pytest.mark.parametrize("text", ["XMFN=0.30/1.00", "jl_clkbuf_2:XM2P=1/0.13", "jl_clkbuf_1:XM2P=1"])
def test_size_option_rejects_bad_text(text):
    with pytest.raises(Exception, match="CELL:NAME=W/L"):
        rows.parse_size_option(text)


# judgement of a write trial, just past each threshold

@pytest.mark.parametrize("bench, x_end, qn_end, written", [
    (WRITE1, 0.9 * VDD, 0.1 * VDD, True),
    (WRITE1, 0.9 * VDD - 1e-4, 0.0, False),
    (WRITE1, VDD, 0.1 * VDD + 1e-4, False),
    (WRITE0, 0.1 * VDD, 0.9 * VDD, True),
    (WRITE0, 0.1 * VDD + 1e-4, VDD, False),
    (WRITE0, 0.0, 0.9 * VDD - 1e-4, False),
])
def test_is_written_thresholds(bench, x_end, qn_end, written):
    assert rows.is_written(bench, rows.Trial(0, 1e-10, 1e-10, 1e-10, x_end, qn_end), VDD) is written


@pytest.mark.parametrize("bench", [WRITE1, WRITE0])
def test_replay_finds_the_threshold(bench):
    least, greatest = rows.replay_bisection(bench, bisection_trials(bench, 0.2461e-9), VDD)
    print(bench, least, greatest)
    assert greatest < 0.2461e-9 <= least
    assert least - greatest <= rows.WIDTH_MAX / 2 ** rows.STEPS * 1.0001


def test_replay_of_a_cell_that_never_writes():
    trials = bisection_trials(WRITE1, 1.0)
    assert len(trials) == 1
    assert rows.replay_bisection(WRITE1, trials, VDD) == (None, rows.WIDTH_MAX)


@pytest.mark.parametrize("change, message", [
    (lambda trials: trials[:-1], "expected 12 trials"),
    (lambda trials: trials[:5] + [replace(trials[5], width=trials[5].width * 1.01)] + trials[6:], "bisection gives"),
    (lambda trials: [replace(trials[0], step=1)] + trials[1:], "numbered"),
    (lambda trials: [replace(trials[0], clock_width=trials[0].width + 1.01e-12)] + trials[1:], "CLK was high"),
    (lambda trials: [replace(trials[0], clockn_width=trials[0].width - 1.01e-12)] + trials[1:], "CLKN was low"),
    (lambda trials: [replace(trials[0], x_end=0.0, qn_end=VDD)] + trials[1:], "expected 1 trials"),
])
def test_replay_rejects_a_broken_sequence(change, message):
    print(f"expecting '{message}'")
    with pytest.raises(SizingError, match=message):
        rows.replay_bisection(WRITE1, change(bisection_trials(WRITE1, 0.2461e-9)), VDD)


def test_replay_accepts_clock_widths_within_tolerance():
    trials = bisection_trials(WRITE1, 0.2461e-9)
    trials[0] = replace(trials[0], clock_width=trials[0].width + 0.99e-12, clockn_width=trials[0].width - 0.99e-12)
    assert rows.replay_bisection(WRITE1, trials, VDD)[0] is not None


@pytest.mark.parametrize("order", [(1e-10, 2e-10), (2e-10, 1e-10)])
def test_least_written_and_greatest_failed_in_both_orders(order):
    trials = [rows.Trial(index, width, width, width, 0, 0) for index, width in enumerate(order)]
    assert rows.least_written(trials, [True, True]) == 1e-10
    assert rows.greatest_failed(trials, [False, False]) == 2e-10
    assert rows.least_written(trials, [False, False]) is None


def write_figures(bench=WRITE1, **changes):
    base = rows.WriteFigures(bench, TYP, vm=0.606, fight_x=1.029, margin=0.423, min_width=1.2e-10,
                             max_fail=1.19e-10, trials=12)
    return replace(base, **changes)


@pytest.mark.parametrize("order", [(2.5e-10, 1.2e-10), (1.2e-10, 2.5e-10)])
def test_slowest_write_in_both_orders(order):
    assert rows.slowest_write([write_figures(min_width=width) for width in order]).min_width == 2.5e-10


@pytest.mark.parametrize("order", [(2.5e-10, None), (None, 2.5e-10)])
def test_a_write_that_never_happens_is_the_slowest(order):
    assert rows.slowest_write([write_figures(min_width=width) for width in order]).min_width is None


@pytest.mark.parametrize("order", [(0.356, 0.501), (0.501, 0.356)])
def test_least_write_margin_in_both_orders(order):
    assert rows.least_margin([write_figures(margin=margin) for margin in order]).margin == 0.356


@pytest.mark.parametrize("bench, changes, failed", [
    (WRITE1, {"margin": 1e-4}, False),
    (WRITE1, {"margin": 0.0}, True),
    (WRITE0, {"margin": -1e-4}, True),
    (WRITE0, {"min_width": None}, True),
])
def test_write_limits(bench, changes, failed):
    found = rows.write_problems(write_figures(bench, **changes))
    print(bench, changes, found)
    assert bool(found) is failed


def test_evaluate_write_margins():
    trials = trial_lines(bisection_trials(WRITE0, 0.05e-9))
    output = rows.parse_output(WRITE0, bench_output(WRITE0, {"vm": 0.6, "fight_x": 0.05}, trials, "trial"), "")
    figures = rows.evaluate_write(WRITE0, TYP, output)
    assert figures.margin == pytest.approx(0.55)
    output = rows.parse_output(WRITE1, write_output({"vm": 0.6, "fight_x": 1.0}, trial_lines(
        bisection_trials(WRITE1, 0.05e-9))), "")
    assert rows.evaluate_write(WRITE1, TYP, output).margin == pytest.approx(0.4)


# retention in DC, just past each threshold

@pytest.mark.parametrize("changes, holds1, holds0", [
    ({}, True, True),
    ({"hold1_x": 0.9 * VDD, "hold1_qn": 0.1 * VDD}, True, True),
    ({"hold1_x": 0.9 * VDD - 1e-4}, False, True),
    ({"hold1_qn": 0.1 * VDD + 1e-4}, False, True),
    ({"hold0_x": 0.1 * VDD, "hold0_qn": 0.9 * VDD}, True, True),
    ({"hold0_x": 0.1 * VDD + 1e-4}, True, False),
    ({"hold0_qn": 0.9 * VDD - 1e-4}, True, False),
])
def test_hold_limits(changes, holds1, holds0):
    figures = rows.evaluate_hold(TYP, rows.Output({**HOLD_VALUES, **changes}))
    found = rows.hold_problems(figures)
    print(changes, found)
    assert (figures.holds1, figures.holds0) == (holds1, holds0)
    assert len(found) == (not holds1) + (not holds0)


def test_hold_margins():
    figures = rows.evaluate_hold(TYP, rows.Output({**HOLD_VALUES, "hold1_x": 1.19, "hold0_x": 0.02}))
    assert figures.margin1 == pytest.approx(1.19 - 0.606)
    assert figures.margin0 == pytest.approx(0.606 - 0.02)


@pytest.mark.parametrize("order", [(1.19, 1.1), (1.1, 1.19)])
def test_least_hold_margin_in_both_orders(order):
    items = [rows.evaluate_hold(TYP, rows.Output({**HOLD_VALUES, "hold1_x": x})) for x in order]
    assert rows.least_hold_margin(items).hold1_x == 1.1
    items = [rows.evaluate_hold(TYP, rows.Output({**HOLD_VALUES, "hold0_x": 1.2 - x})) for x in order]
    assert rows.least_hold_margin(items).hold0_x == pytest.approx(0.1)


# kit and deck set-up

def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SizingError, match="missing kit file"):
        rows.prepare_run(HOLD, TYP, {rows.LATCH: schematic()}, tmp_path / "run")


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizingError, match="PDK_ROOT"):
        rows.prepare_run(HOLD, TYP, {rows.LATCH: schematic()}, tmp_path / "run")


@pytest.mark.parametrize("bench, settings", [
    (WRITE1, rows.WRITE_SETTINGS), (WRITE0, rows.WRITE_SETTINGS),
    ("clkbuf_1_phase", rows.phase_settings()), ("clkbuf_4_phase", rows.phase_settings()),
])
def test_each_deck_takes_its_settings(bench, settings):
    deck = rows.sizing.apply_settings((rows.BENCHES / f"{bench}.cir").read_text(), settings)
    print(bench, settings)
    for name, value in settings.items():
        assert f"set {name} = {value}\n" in deck
    assert "set num_threads = 1\n" in deck


def test_phase_settings_list_every_load():
    assert rows.phase_settings()["loads"] == "( 1e-15 2e-15 5e-15 1e-14 2e-14 3e-14 5e-14 1e-13 )"


# real ngspice runs at typ

def test_ngspice_error_fails(tmp_path):
    print("running a deck whose cell is missing")
    deck = rows.prepare_run(HOLD, TYP, {rows.LATCH: schematic()}, tmp_path / "broken")
    (deck.parent / f"{rows.LATCH}.spice").unlink()
    with pytest.raises(SizingError, match="exited with|ngspice reported"):
        rows.parse_output(HOLD, *rows.sizing.run_ngspice(deck))


def test_measurement_that_does_not_trigger_fails(tmp_path):
    print("running a deck whose crossing measurement cannot trigger")
    deck = (rows.BENCHES / "clkbuf_1_phase.cir").read_text()
    deck = deck.replace("find v(ckp) when v(ckp)=v(ckn) rise=1", "find v(ckp) when v(ckp)=5 rise=1")
    assert "when v(ckp)=5 rise=1" in deck
    deck = rows.sizing.apply_settings(deck, rows.phase_settings((10e-15,)))
    path = rows.prepare_run(PHASE, TYP, {"jl_clkbuf_1": schematic("jl_clkbuf_1")}, tmp_path / "untriggered",
                            deck=deck)
    with pytest.raises(SizingError, match="ngspice reported|not a number|fields"):
        rows.parse_output(PHASE, *rows.sizing.run_ngspice(path))


def run_write1(folder, settings):
    output = rows.run_output(WRITE1, TYP, {rows.LATCH: schematic()}, folder, settings)
    figures = rows.evaluate_write(WRITE1, TYP, output, float(settings["width_max"]), settings["steps"])
    return figures, output


def test_shortest_write_pulse_against_single_pulses(tmp_path):
    # Bisect at typ over a short range, then run single pulses 20% either side.
    # A factor of two, or the wrong bisection bound, puts one of them on the wrong side.
    settings = {"width_max": 0.5e-9, "steps": 6}
    print(f"bisecting the write of a 1 at typ with {settings}")
    found, _ = run_write1(tmp_path / "bisect", settings)
    print(f"shortest pulse {found.min_width * 1e12:.1f} ps, longest failed {found.max_fail * 1e12:.1f} ps")
    assert found.min_width is not None and found.max_fail is not None
    assert found.min_width - found.max_fail <= settings["width_max"] / 2 ** settings["steps"] * 1.0001

    for factor, written in ((0.8, False), (1.2, True)):
        width = factor * found.min_width
        _, output = run_write1(tmp_path / f"single_{factor}", {"width_max": f"{width:.6e}", "steps": 0})
        trial = rows.Trial(*(output.rows[0][name] for name in rows.TRIAL_FIELDS))
        print(f"single pulse {width * 1e12:.1f} ps: X {trial.x_end:.3f} V, QN {trial.qn_end:.3f} V")
        assert rows.is_written(WRITE1, trial, VDD) is written


def test_held_levels_against_a_transient(tmp_path):
    # Hold both levels for 200 ns from their ideal values at ff_hot, where leakage is
    # largest. The end of the transient must sit on the DC operating point within 2 mV.
    corner = rows.CORNERS["ff_hot"]
    cells = {rows.LATCH: schematic()}
    output = rows.run_output(HOLD, corner, cells, tmp_path / "op", {})
    figures = rows.evaluate_hold(corner, output)
    print(f"DC: X of 1 {figures.hold1_x:.4f} V, X of 0 {figures.hold0_x:.4f} V")

    deck = (rows.BENCHES / f"{HOLD}.cir").read_text()
    deck = deck.replace(".nodeset", ".ic")
    deck = re.sub(r"^op$", "tran 10p 200n uic", deck, flags=re.MULTILINE)
    for name in ("hold1_x", "hold1_qn", "hold0_x", "hold0_qn", "hold1_d", "hold0_d"):
        deck = re.sub(rf"^let {name} = (v\(\S+\))$", rf"let {name} = \1[length(\1) - 1]", deck, flags=re.MULTILINE)
    assert "tran 10p 200n uic" in deck and "[length(v(xh1.x)) - 1]" in deck
    path = rows.prepare_run(HOLD, corner, cells, tmp_path / "tran", deck=deck)
    transient = rows.evaluate_hold(corner, rows.parse_output(HOLD, *rows.sizing.run_ngspice(path)))
    print(f"transient: X of 1 {transient.hold1_x:.4f} V, X of 0 {transient.hold0_x:.4f} V")
    assert figures.holds1 and figures.holds0
    for name in ("hold1_x", "hold1_qn", "hold0_x", "hold0_qn"):
        assert abs(getattr(transient, name) - getattr(figures, name)) < 2e-3


def crossing_times(time, values, level, rising):
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def test_phase_figures_against_the_waveform(tmp_path):
    # Run one load at typ, write the waveform, and find every crossing again here by
    # linear interpolation. Duty, skew and crossing level must agree with the deck.
    load = 20e-15
    deck = (rows.BENCHES / f"{PHASE}.cir").read_text()
    deck = deck.replace("  let half = v(vdd)[0] / 2\n",
                        "  let half = v(vdd)[0] / 2\n  set wr_singlescale\n"
                        "  wrdata phase.txt v(ck) v(ckp) v(ckn)\n")
    assert "wrdata phase.txt" in deck
    deck = rows.sizing.apply_settings(deck, rows.phase_settings((load,)))
    path = rows.prepare_run(PHASE, TYP, {"jl_clkbuf_1": schematic("jl_clkbuf_1")}, tmp_path / "wave", deck=deck)
    output = rows.parse_output(PHASE, *rows.sizing.run_ngspice(path))
    found = rows.evaluate_phase("jl_clkbuf_1", "schematic", TYP, output, (load,))[0]

    # read the waveform back
    columns = [[float(word) for word in line.split()] for line in (path.parent / "phase.txt").read_text().splitlines()
               if line.strip() and not line.split()[0].isalpha()]
    time, ck, ckp, ckn = (list(column) for column in zip(*columns))
    half = VDD / 2
    ck_rise = next(t for t in crossing_times(time, ck, half, True) if t > rows.START)
    ck_fall = next(t for t in crossing_times(time, ck, half, False) if t > ck_rise)
    ckp_rise = next(t for t in crossing_times(time, ckp, half, True) if t > ck_rise)
    ckp_fall = next(t for t in crossing_times(time, ckp, half, False) if t > ck_fall)
    ckp_next = next(t for t in crossing_times(time, ckp, half, True) if t > ckp_fall)
    ckn_fall = next(t for t in crossing_times(time, ckn, half, False) if t > ck_rise)
    ckn_rise = next(t for t in crossing_times(time, ckn, half, True) if t > ck_fall)
    ckn_next = next(t for t in crossing_times(time, ckn, half, False) if t > ckn_rise)
    difference = [p - n for p, n in zip(ckp, ckn)]
    cross_time = next(t for t in crossing_times(time, difference, 0.0, True) if t > ck_rise)
    index = next(i for i, t in enumerate(time) if t >= cross_time)
    fraction = (cross_time - time[index - 1]) / (time[index] - time[index - 1])
    cross_level = ckp[index - 1] + fraction * (ckp[index] - ckp[index - 1])

    ckp_duty = 100 * (ckp_fall - ckp_rise) / (ckp_next - ckp_rise)
    ckn_duty = 100 * (ckn_next - ckn_rise) / (ckn_next - ckn_fall)
    print(f"deck: duty {found.ckp_duty:.3f}/{found.ckn_duty:.3f}%, skew {found.skew_rise * 1e12:.2f}/"
          f"{found.skew_fall * 1e12:.2f} ps, crossing {found.crossing_rise:.2f}%")
    print(f"waveform: duty {ckp_duty:.3f}/{ckn_duty:.3f}%, skew {(ckp_rise - ckn_fall) * 1e12:.2f}/"
          f"{(ckp_fall - ckn_rise) * 1e12:.2f} ps, crossing {100 * cross_level / VDD:.2f}%")
    assert abs(found.ckp_duty - ckp_duty) < 0.05
    assert abs(found.ckn_duty - ckn_duty) < 0.05
    assert abs(found.skew_rise - (ckp_rise - ckn_fall)) < 0.5e-12
    assert abs(found.skew_fall - (ckp_fall - ckn_rise)) < 0.5e-12
    assert abs(found.crossing_rise - 100 * cross_level / VDD) < 0.2
