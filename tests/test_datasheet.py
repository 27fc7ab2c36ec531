# Datasheet tables

import pytest

from jolatch import datasheet


def entries(*rows):
    return [{"row": row, "where": where, "value": str(value), "unit": "MHz", "netlist": "layout"}
            for row, where, value in rows]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_point_takes_the_largest_sample_in_either_order(order):
    rows = [("latch4t_fmin", "fast temp=125 sample 1", 0.3), ("latch4t_fmin", "fast temp=125 sample 2", 0.42),
            ("latch4t_fmin", "slow temp=125 sample 1", 0.03), ("tglatch_fmin", "fast temp=125", 9.0)][::order]
    found = datasheet.worst_by_point(entries(*rows), "latch4t_fmin")
    print(found)
    assert found == {"fast temp=125": 0.42, "slow temp=125": 0.03}


def test_worst_by_point_fails_without_the_row():
    with pytest.raises(datasheet.DatasheetError, match="no value of retention"):
        datasheet.worst_by_point(entries(("latch4t_fmin", "fast", 0.3)), "retention")


@pytest.mark.parametrize("value, met", [(5.0, True), (5.0001, False), (-1.0, True)])
def test_meets_an_upper_bound_up_to_just_past_it(value, met):
    assert datasheet.meets(value, {"max": 5}) is met


@pytest.mark.parametrize("value, met", [(48.0, True), (47.999, False), (52.0, True), (52.001, False)])
def test_meets_a_band_up_to_just_past_either_end(value, met):
    assert datasheet.meets(value, {"min": 48, "max": 52}) is met


def test_limit_words():
    assert datasheet.limit_words({"max": 25, "unit": "MHz"}) == "at most 25 MHz"
    assert datasheet.limit_words({"min": 40, "max": 60, "unit": "%"}) == "40 to 60 %"


@pytest.mark.parametrize("kind, values, met", [
    ("duty", [48.0, 52.0], True), ("duty", [47.99, 50.0], False), ("duty", [50.0, 52.01], False),
    ("skew", [10.0, 0.0], True), ("skew", [0.0, 10.01], False),
    ("crossing", [40.0, 60.0], True), ("crossing", [60.01, 50.0], False),
])
def test_clock_buffer_limits_up_to_just_past_them(kind, values, met):
    assert datasheet.within(kind, values) is met


def point(skew):
    return {"duty": [50.0, 50.0], "skew": [skew, skew], "crossing": [50.0, 50.0]}


def test_clock_buffer_load_limit_stops_at_the_first_load_that_misses():
    points = {("typ", 1e-15): point(1), ("slow", 1e-15): point(2), ("typ", 2e-14): point(3),
              ("slow", 2e-14): point(11), ("typ", 4e-14): point(3), ("slow", 4e-14): point(3)}
    assert datasheet.clkbuf_limit_load(points) == 1e-15
    points[("slow", 2e-14)] = point(9)
    assert datasheet.clkbuf_limit_load(points) == 4e-14
    points[("typ", 1e-15)] = point(10.5)
    assert datasheet.clkbuf_limit_load(points) is None


def test_clock_buffer_runs_must_hold_one_summary_of_each_cell(tmp_path, monkeypatch):
    folder = tmp_path / "jolatch" / "spec" / "clkbuf_phase" / "typ_ckshare_0.1_cload_1e-15"
    folder.mkdir(parents=True)
    monkeypatch.setattr(datasheet, "RUNS", {"jolatch": tmp_path / "jolatch"})
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    line = "jl_clkbuf_1: duty CKP 50.0 % CKN 49.9 %, skew 0.8 ps 1.3 ps, crossing 48.9 % 48.3 %\n"
    (folder / "run.log").write_text(line)
    only = {("typ", 1e-15, 0.1)}
    found = datasheet.clkbuf_points("jl_clkbuf_1", only)
    print(found)
    assert found[("typ", 1e-15)]["skew"] == [1.3] and found[("typ", 1e-15)]["duty"] == [49.9, 50.0]
    with pytest.raises(datasheet.DatasheetError, match="0 summaries"):
        datasheet.clkbuf_points("jl_clkbuf_4", only)
    (folder / "run.log").write_text(line + line)
    with pytest.raises(datasheet.DatasheetError, match="2 summaries"):
        datasheet.clkbuf_points("jl_clkbuf_1", only)
    (folder / "run.log").write_text(line.replace("skew 0.8 ps", "skew ps"))
    with pytest.raises(datasheet.DatasheetError, match="0 summaries"):
        datasheet.clkbuf_points("jl_clkbuf_1", only)
    (folder / "run.log").write_text(line)
    with pytest.raises(datasheet.DatasheetError, match="no run at slow, 2 fF and 0.5 of CK's limit"):
        datasheet.clkbuf_points("jl_clkbuf_1", only | {("slow", 2e-15, 0.5)})


@pytest.mark.parametrize("order", [(0.5, 1.0), (1.0, 0.5)])
def test_clock_buffer_points_take_the_worst_share_in_either_order(tmp_path, monkeypatch, order):
    monkeypatch.setattr(datasheet, "RUNS", {"jolatch": tmp_path / "jolatch"})
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    skews = {0.5: 9.9, 1.0: 9.2, 0.1: 3.0}
    for share in (*order, 0.1):
        folder = tmp_path / "jolatch" / "spec" / "clkbuf_phase" / f"fast_ckshare_{share}_cload_1e-15"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"jl_clkbuf_1: duty CKP 50.0 % CKN 49.9 %, skew {skews[share]} ps 1.0 ps, "
                                        "crossing 48.9 % 48.3 %\n")
    found = datasheet.clkbuf_points("jl_clkbuf_1", {("fast", 1e-15, share) for share in skews})
    print(found)
    assert found[("fast", 1e-15)]["skew"] == [9.9]


def test_a_garbled_run_folder_fails():
    with pytest.raises(datasheet.DatasheetError, match="cannot read the point"):
        datasheet.run_point("typ_cload_1e-15")
    with pytest.raises(datasheet.DatasheetError, match="cannot read the point"):
        datasheet.run_point("typ_ckshare_x_cload_1e-15")
    with pytest.raises(datasheet.DatasheetError, match="cannot read the point"):
        datasheet.run_point("typ_ckslew_0.1_cload_1e-15")
    assert datasheet.run_point("slow_ckshare_0.5_cload_5e-14") == ("slow", 5e-14, 0.5)


def test_clock_buffer_points_expected_are_every_corner_load_and_share():
    expected = datasheet.clkbuf_expected()
    print(len(expected), "points")
    assert ("slow", 1e-13, 1.0) in expected and ("fast", 1e-15, 0.1) in expected
    assert len(expected) == 3 * 8 * 3


def test_a_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", {"jolatch": tmp_path / "jolatch"})
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="report.json is missing"):
        datasheet.run_of("jolatch")
    with pytest.raises(datasheet.DatasheetError, match="values.csv is missing"):
        datasheet.spec_values("jolatch")


def test_sizes_come_from_the_schematic():
    devices = datasheet.schematic_devices("jl_latch4t_1")
    print(devices)
    assert [device[0] for device in devices] == ["XMPASS", "XMN", "XMP", "XMREST"]
    assert devices[3][5:] == (0.30, 1.00)


# Block tables: one row for the bits of a bus, at the slowest bit

def bus_cell(delays_ns, limits_pf):
    """A block with Q[0] and Q[1] from RA[0] and from WD[0] and WD[1], bit to bit."""
    from liberty.parser import parse_liberty
    pins = []
    for bit, (delay, limit) in enumerate(zip(delays_ns, limits_pf)):
        table = f'values ("0, 0, 0", "0, {delay}, 0", "0, 0, 0");'
        timings = "".join(f'timing () {{ related_pin : "{related}"; cell_rise (t) {{ {table} }} cell_fall (t) {{ {table} }} }}\n'
                          for related in ("RA[0]", f"WD[{bit}]"))
        pins.append(f"pin (Q[{bit}]) {{ direction : output; max_capacitance : {limit}; {timings} }}")
    inputs = "".join(f"pin ({name}) {{ direction : input; capacitance : 0.002; }}\n" for name in ("WD[0]", "WD[1]", "RA[0]"))
    text = ("library (x) { cell (b) { area : 10; cell_leakage_power : 1000; bus (WD) { " + inputs +
            " } bus (Q) { " + "\n".join(pins) + " } } }")
    return parse_liberty(text).get_groups("cell")[0]


@pytest.mark.parametrize("delays", [(0.2, 0.3), (0.3, 0.2)])
def test_bus_rows_take_the_slowest_bit_and_the_smallest_limit(delays):
    cell = bus_cell(delays, (0.1, 0.05) if delays[0] < delays[1] else (0.05, 0.1))
    rows = {row[0]: row[1:] for row in datasheet.liberty_rows({"typ": cell, "slow": cell})}
    print(rows)
    assert rows["RA[0] to Q rising (ps)"] == ("300.0", "300.0")
    assert rows["WD to Q falling (ps)"] == ("300.0", "300.0")
    assert rows["Q max_capacitance (pF)"] == ("0.0500", "0.0500")
    assert "RA to Q rising (ps)" not in rows


# The static latch's clock rate comes from its retention rows

def retention_rows(*statuses):
    corners = ("sf_hot", "fs_hot", "ff_hot")
    return [("retention", "jolatch-skew", corner, f"{1.5 + number}", "at most 10 %", status)
            for number, (corner, status) in enumerate(zip(corners, statuses))]


def test_retention_met_everywhere_states_no_rate():
    row = datasheet.retention_row(retention_rows("met", "met", "met"))
    print(row)
    assert row[1] == "none (static)" and "worst droop 3.5 % at ff_hot" in row[2]


def test_a_missed_retention_row_states_no_static_latch():
    row = datasheet.retention_row(retention_rows("met", "missed", "met"))
    print(row)
    assert row[1] == "not stated" and "fs_hot" in row[2]


def test_no_retention_row_fails():
    with pytest.raises(datasheet.DatasheetError, match="no retention row"):
        datasheet.retention_row([("latch4t_fmin", "jolatch", "typ", "0.1", "at most 5 MHz", "met")])


def pass_bench(first="-8.5", second="-9.5", status="met"):
    return [("pass_sta_inputs", "jolatch", "typ", first, "at least -10 %", "met"),
            ("pass_sta_inputs", "jolatch", "fast", second, "at least -10 %", status),
            ("pass_sta_chains", "jolatch", "typ", "21.2", "at least -10 %", "met")]


def cold_bench(first="0.64", second="0.15", status="met"):
    return [("latch4t_cold_pulse", "jolatch-skew", "ss_cold", first, "at most 1 ns", "met"),
            ("latch4t_cold_pulse", "jolatch-skew", "sf_cold", second, "at most 1 ns", status)]


SDC = "set jolatch_pass_derate 1.75\nset jolatch_latch4t_cold_pulse 0.50\n"


@pytest.mark.parametrize("rates", [("0.2", "0.9"), ("0.9", "0.2")])
def test_usage_takes_the_highest_rate_and_longest_pulse_in_either_order(rates):
    bench = [("latch4t_fmin", "jolatch", "typ", rates[0], "at most 5 MHz", "met"),
             ("latch4t_fmin", "jolatch-skew", "ff_hot", rates[1], "at most 5 MHz", "met"),
             ("latch4t_write1", "jolatch-skew", "ss_cold", rates[0], "at most 0.405 ns", "met"),
             ("latch4t_write1", "jolatch-skew", "sf_cold", rates[1], "at most 0.405 ns", "met")]
    bench += pass_bench() + cold_bench(*rates)
    rows = {row[0]: row[1:] for row in datasheet.usage_rows("jl_latch4t_1", bench, SDC)}
    print(rows)
    where = "ff_hot in jolatch-skew" if rates[1] == "0.9" else "typ in jolatch"
    assert rows["Lowest clock rate (50 % duty)"] == (
        "0.9 MHz", f"worst of the corners run, which are at 1.32 V when hot, at {where}. At ff, 1.08 V, 125 C a "
        "stored 0 is lost at this rate")
    assert rows["Shortest CLK high pulse that writes a 1 when cold"][0] == "0.9 ns"
    corner = "sf_cold" if rates[1] == "0.9" else "ss_cold"
    assert rows["Shortest CLK high pulse (lib/jolatch.sdc)"] == (
        "0.5 ns", f"QN settles within 0.9 ns of the pulse's end, worst at {corner}, with an ideal CLK of 31 ps edges "
        "and nominal devices. Driven from a jl_clkbuf and under mismatch, QN settles later, in many samples more "
        "than 1 ns after the pulse")
    tglatch = [("tglatch_fmin", "jolatch-skew", "ff_hot", rates[1], "at most 25 MHz", "met")] + pass_bench()
    rows = {row[0]: row[1:] for row in datasheet.usage_rows("jl_tglatch_1", tglatch, SDC)}
    assert rows["Lowest clock rate (50 % duty)"][1].endswith("Under mismatch some latches at 125 C lose their level "
                                                             "at this rate, so clock the latch faster")


@pytest.mark.parametrize("errors", [("-8.5", "-9.5"), ("-9.5", "-8.5")])
def test_pass_rows_take_the_most_optimistic_corner_in_either_order(errors):
    rows = {row[0]: row[1:] for row in datasheet.pass_rows("jl_tgsel_1", pass_bench(*errors), SDC)}
    print(rows)
    corner = "fast" if errors[1] == "-9.5" else "typ"
    assert rows["Weakest driver of A0, A1"][1].endswith(f"worst -9.5 % at {corner}")
    assert rows["Late derate on this cell and on its pass input's driver"][0] == "1.75"


def test_pass_rows_say_a_missed_row_and_fail_without_one():
    rows = datasheet.pass_rows("jl_tglatch_1", pass_bench("-8.5", "-10.1", "missed"), SDC)
    assert rows[0][2] == "not met: pass_sta_inputs at fast"
    with pytest.raises(datasheet.DatasheetError, match="no pass_sta_inputs row"):
        datasheet.pass_rows("jl_tglatch_1", pass_bench()[2:], SDC)


def test_cold_pulse_row_says_a_miss_and_fails_without_the_row():
    row = datasheet.cold_pulse_row(cold_bench("0.64", "20", "missed"), SDC)
    assert row[2] == "latch4t_cold_pulse missed at sf_cold"
    with pytest.raises(datasheet.DatasheetError, match="no latch4t_cold_pulse row"):
        datasheet.cold_pulse_row(pass_bench(), SDC)


@pytest.mark.parametrize("text, message", [("", "0 times"), (SDC + SDC, "2 times"),
                                           ("set jolatch_pass_derate x1.75\n", "not a number")])
def test_constraint_setting_fails_unless_set_once_to_a_number(text, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.constraint_setting("jolatch_pass_derate", text)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_by_point_takes_the_lowest_of_a_lower_bound_in_either_order(order):
    values = [{"row": "r", "where": "typ sample 0", "value": "-3"}, {"row": "r", "where": "typ sample 1", "value": "-7"}]
    if order:
        values.reverse()
    assert datasheet.worst_by_point(values, "r", lowest=True) == {"typ": -7.0}


@pytest.mark.parametrize("rise, fall", [(0.3, 0.5), (0.5, 0.3)])
def test_constraint_limit_takes_the_larger_edge_in_either_order(rise, fall):
    from liberty.parser import parse_liberty
    from jolatch.specify import constraint_limit
    text = ('library (x) { cell (c) { pin (D) { timing () { related_pin : "CLK"; timing_type : setup_falling; '
            f'rise_constraint (t) {{ values ("{rise}, {rise}", "{rise}, {rise}"); }} '
            f'fall_constraint (t) {{ values ("{fall}, {fall}", "{fall}, {fall}"); }} }} }} }} }}')
    timing = parse_liberty(text).get_groups("cell")[0].get_groups("pin")[0].get_groups("timing")[0]
    assert constraint_limit(timing, (1, 1)) == pytest.approx(0.5)
