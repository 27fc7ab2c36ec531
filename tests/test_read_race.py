# read_race figures and their limit

import dataclasses
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from jolatch import benches, read_race, usage

ROOT = Path(__file__).resolve().parents[1]
RISE_NS, FALL_NS = 0.40, 0.42


def race_liberty(tables):
    """Liberty text of the array's RA[0] and RA[1] arcs; tables maps (related, edge) to each bit's delay in ns.

    The value sits at the bench's grid point (0.174 ns, 0.0234 pF), the middle of a 3x3 table that
    grows by 0.1 ns a slew step and 0.05 ns a load step.
    """
    pins = []
    for bit in range(8):
        groups = ""
        for related in ("RA[0]", "RA[1]"):
            body = ""
            for edge in ("rise", "fall"):
                value = tables[(related, edge)][bit]
                rows = ", ".join('"' + ", ".join(f"{value + (row - 1) * 0.1 + (column - 1) * 0.05:.6f}"
                                                 for column in (0, 1, 2)) + '"' for row in (0, 1, 2))
                body += f"cell_{edge} (delay_3x3) {{ values ({rows}); }}\n"
            groups += f'timing () {{ related_pin : "{related}";\n{body}}}\n'
        pins.append(f"pin (Q[{bit}]) {{ direction : output; {groups}}}")
    template = ("lu_table_template (delay_3x3) { variable_1 : input_net_transition; "
                "variable_2 : total_output_net_capacitance; index_1 (\"0.0186, 0.174, 0.6408\"); "
                "index_2 (\"0.001, 0.0234, 0.108\"); }\n")
    return "library (x) { " + template + "cell (jl_array4x8) { bus (Q) { " + "\n".join(pins) + " } } }"


def flat_tables(ra0=1.0, ra1=1.0):
    """Tables with the same delay in every bit, scaled for each address bit."""
    return {(related, edge): [value * scale] * 8
            for related, scale in (("RA[0]", ra0), ("RA[1]", ra1))
            for edge, value in (("rise", RISE_NS), ("fall", FALL_NS))}


def race_log(change=None):
    """ngspice's .meas lines of the bench, every race at the table delay unless change says otherwise."""
    change = change or {}
    lines = []
    for edge, start, end in benches.RACE_READS:
        for bit in range(8):
            name = f"{edge}_{start}to{end}_q{bit}"
            value = change.get(name, (RISE_NS if edge == "rise" else FALL_NS) * 1e-9)
            lines.append(f"{name:<20}=  {value:.6e} targ=  2.000000e-08 trig=  1.914500e-08")
    return "\n".join(lines) + "\n"


def test_table_reads_the_grid_point_and_interpolates():
    liberty = race_liberty(flat_tables())
    at_point = benches.race_tables(liberty)
    print(at_point[("rise", 0)])
    assert at_point[("rise", 0)][0] == pytest.approx(RISE_NS * 1e-9)

    # Halfway along both axes from the grid point towards the largest corner
    between = benches.race_tables(liberty, (0.174 + 0.6408) / 2, (0.0234 + 0.108) / 2)
    print(between[("rise", 0)])
    assert between[("rise", 0)][0] == pytest.approx((RISE_NS + 0.075) * 1e-9)

    with pytest.raises(benches.BenchError, match="outside"):
        benches.race_tables(liberty, 0.7, 0.0234)


@pytest.mark.parametrize("ra0, ra1, related", [(1.02, 1.0, "RA[0]"), (1.0, 1.02, "RA[1]")])
def test_race_is_held_to_the_larger_address_table(ra0, ra1, related):
    rows, found = benches.race_figures(race_log(), race_liberty(flat_tables(ra0, ra1)))
    print(related, found)
    assert all(row[3] == related for row in rows.values())
    assert found["derate"] < 1


@pytest.mark.parametrize("first, second", [("fall_2to1_q3", "rise_1to2_q6"), ("rise_1to2_q6", "fall_2to1_q3")])
def test_race_takes_the_largest_ratio_in_either_order(first, second):
    slow = {first: FALL_NS * 1.06e-9 if first.startswith("fall") else RISE_NS * 1.06e-9,
            second: FALL_NS * 1.03e-9 if second.startswith("fall") else RISE_NS * 1.03e-9}
    rows, found = benches.race_figures(race_log(slow), race_liberty(flat_tables()))
    worst = max(rows, key=lambda key: rows[key][0] / rows[key][2])
    print(first, second, worst, found)
    edge, move, bit = first.split("_")
    assert worst == (edge, int(bit[1:])) and rows[worst][1] == move.replace("to", " to ")
    assert found["excess_pct"] == pytest.approx(6.0, abs=1e-4)
    assert found["derate"] == pytest.approx(1.06, abs=1e-6)
    assert found["worst_ps"] == pytest.approx(max(slow.values()) * 1e12, abs=1e-3)


def test_race_below_every_table_gives_a_derate_below_one():
    fast = {name: value * 1e-9 * 0.98 for name, value in
            ((f"{edge}_{start}to{end}_q{bit}", RISE_NS if edge == "rise" else FALL_NS)
             for edge, start, end in benches.RACE_READS for bit in range(8))}
    _rows, found = benches.race_figures(race_log(fast), race_liberty(flat_tables()))
    print(found)
    assert found["excess_pct"] == pytest.approx(-2.0, abs=1e-4)


def race_limit():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "jolatch.toml").read_text())["spec"]}
    return rows["read_race"]["max"]


def test_row_limit_is_the_derate_of_the_usage_constraints():
    limit, derate = race_limit(), usage.setting("jolatch_array_derate")
    print(f"row max {limit}, lib/jolatch.sdc {derate}")
    assert limit == derate


@pytest.mark.parametrize("over, passes", [(-0.0005, True), (0.0005, False)])
def test_race_just_past_the_derate_fails_the_row(over, passes):
    limit = race_limit()
    slow = {"rise_3to0_q7": RISE_NS * (limit + over) * 1e-9}
    _rows, found = benches.race_figures(race_log(slow), race_liberty(flat_tables()))
    print(limit, over, found)
    assert (found["derate"] <= limit) == passes


@pytest.mark.parametrize("text, message", [
    (race_log().replace("fall_0to3_q5 ", "fall_0to3_q5x "), "no line 'fall_0to3_q5"),
    (race_log() + "rise_1to2_q2 = 4.0e-10\n", "rise_1to2_q2 printed 2 times"),
    (race_log().replace("fall_2to1_q4        =  4.200000e-10", "fall_2to1_q4 = failed"), "not a number"),
    (race_log({"rise_2to1_q1": -1e-12}), "rise_2to1_q1 is"),
    ("", "no line"),
])
def test_race_rejects_missing_repeated_and_garbled_figures(text, message):
    print(f"expecting '{message}'")
    with pytest.raises(benches.BenchError, match=message):
        benches.race_figures(text, race_liberty(flat_tables()))


def test_race_needs_both_address_tables():
    liberty = race_liberty(flat_tables()).replace('related_pin : "RA[1]"', 'related_pin : "WPH"')
    with pytest.raises(benches.BenchError, match="from RA\\[1\\]"):
        benches.race_figures(race_log(), liberty)


def test_post_script_exits_non_zero_with_a_message(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    log = tmp_path / "run.log"
    log.write_text(race_log().replace("rise_0to3_q0 ", "rise_0to3_qx "))
    assert benches.main(["read_race", str(log)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "rise_0to3_q0" in error
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    log.write_text(race_log())
    assert benches.main(["read_race", str(log)]) == 1
    assert "ss_cold" in capsys.readouterr().err


# The array's derate in OpenSTA

ARRAY_TOP = """module top (ra, wd, wsel, wph, s, sn, y, q2);
  input [1:0] ra;
  input [7:0] wd;
  input [3:0] wsel;
  input wph, s, sn;
  output y;
  output [7:0] q2;
  wire [7:0] q;
  jl_array4x8 u_pass (.WD(wd), .WSEL(wsel), .WPH(wph), .RA(ra), .Q(q));
  jl_array4x8 u_alone (.WD(wd), .WSEL(wsel), .WPH(wph), .RA(ra), .Q(q2));
  jl_tgsel_1 u_sel (.A0(q[0]), .A1(q[1]), .S(s), .SN(sn), .Y(y));
endmodule
"""


def array_delays(tmp_path, constraints):
    """Late and early delay of each array's RA[1] to Q arc on the way to q2[0] and y at typ, in ns."""
    lines = [f"read_liberty {ROOT / 'lib' / 'jolatch_typ_1p20V_25C.lib'}",
             f"read_liberty {ROOT / 'lib' / 'jl_array4x8_typ_1p20V_25C.lib'}",
             "read_verilog top.v", "link_design top",
             "set_input_transition 0.174 [all_inputs]", "set_load 0.0234 [all_outputs]"]
    if constraints:
        lines.append(f"source {ROOT / 'lib' / 'jolatch.sdc'}")
    for kind in ("max", "min"):
        for end in ("q2[0]", "y"):
            lines.append(f"report_checks -unconstrained -path_delay {kind} -from [get_ports {{ra[1]}}] "
                         f"-to [get_ports {{{end}}}] -format full -digits 5")
    folder = tmp_path / ("sdc" if constraints else "plain")
    folder.mkdir()
    (folder / "top.v").write_text(ARRAY_TOP)
    (folder / "sta.tcl").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "sta.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    print(done.stdout[-400:])
    assert done.returncode == 0, done.stderr
    found = re.findall(r"^\s*(\S+)\s+\S+\s+[v^]\s+(u_pass|u_alone)/Q\[\d\] \(jl_array4x8\)", done.stdout, re.M)
    assert len(found) == 4, found
    return {(kind, inst): float(delay) for kind, (delay, inst) in zip(("max", "max", "min", "min"), found)}


def test_constraints_derate_the_array_late_only(tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    plain, judged = array_delays(tmp_path, False), array_delays(tmp_path, True)
    array, passing = usage.setting("jolatch_array_derate"), usage.setting("jolatch_pass_derate")
    print(plain, judged)
    assert judged[("max", "u_alone")] / plain[("max", "u_alone")] == pytest.approx(array, rel=1e-3)

    # An array that drives a pass input keeps the pass derate on top of its own
    assert judged[("max", "u_pass")] / plain[("max", "u_pass")] == pytest.approx(array * passing, rel=1e-3)
    assert judged[("min", "u_alone")] == plain[("min", "u_alone")]
    assert judged[("min", "u_pass")] == plain[("min", "u_pass")]


# Reads with RA[1] trailing RA[0]

def lag_tables(ra0=0.30, ra1=0.20):
    """Address tables in s by (related, edge, bit): every bit and edge alike."""
    return {(related, edge, bit): value * 1e-9 for related, value in (("RA[0]", ra0), ("RA[1]", ra1))
            for edge in ("rise", "fall") for bit in range(8)}


def lag_text(count, q_ns=0.33, ra0_ns=0.2, lags_ns=None):
    """LAG lines of one deck: RA[0] at ra0_ns, RA[1] the lag later, every Q at q_ns (or q_ns[lag]) past RA[0]."""
    lags_ns = lags_ns or [0.0] * count
    q_ns = q_ns if isinstance(q_ns, list) else [q_ns] * count
    lines = []
    for number in range(count):
        times = [ra0_ns * 1e-9, (ra0_ns + lags_ns[number]) * 1e-9] + [(ra0_ns + q_ns[number]) * 1e-9] * 8
        lines.append(f"LAG {number} " + " ".join(f"{value:.6e}" for value in times))
    return "\n".join(lines) + "\n"


def test_lags_span_twice_the_difference_of_the_slowest_tables():
    lags = read_race.lags_ns(lag_tables(0.30, 0.20), "sharp")
    print(lags)
    assert lags[0] == 0 and lags[-1] == pytest.approx(0.2) and pytest.approx(0.1) in lags
    with pytest.raises(read_race.RaceError, match="not longer"):
        read_race.lags_ns(lag_tables(0.20, 0.30), "sharp")


def test_needed_derate_is_the_least_that_reaches_q_from_either_bit():
    tables = lag_tables(0.30, 0.20)
    # RA[1] 0.1 ns behind: both bits' tables end at 0.30 ns, so Q at 0.33 ns needs 1.1 on either
    crossings = (0.2e-9, 0.3e-9, [0.53e-9] * 8)
    assert read_race.needed(crossings, tables, "rise") == [pytest.approx(1.1)] * 8
    # RA[1] 0.05 ns behind: RA[0]'s table reaches further, 0.33 / 0.30
    crossings = (0.2e-9, 0.25e-9, [0.53e-9] * 8)
    assert read_race.needed(crossings, tables, "fall") == [pytest.approx(1.1)] * 8
    crossings = (0.2e-9, 0.2e-9, [0.47e-9] * 8)
    assert read_race.needed(crossings, tables, "rise")[0] == pytest.approx(0.9)


@pytest.mark.parametrize("slower", [0, 1])
def test_judge_takes_the_largest_derate_in_either_order(slower):
    tables = {point: lag_tables() for point in read_race.POINTS}
    runs, outputs = [], []
    for point in read_race.POINTS:
        for index, read in enumerate(benches.RACE_READS[:2]):
            runs.append(read_race.Run(point, read, "typ", "x", "y", (0.0, 0.1), 1.0))
            # At a lag of 0.1 ns the slower read's Q needs 0.40 / 0.30 on RA[0], the other's 0.23 / 0.20 on RA[1]
            outputs.append(lag_text(2, q_ns=[0.33, 0.40 if index == slower else 0.33], lags_ns=[0.0, 0.1]))
    worst = read_race.judge(runs, outputs, tables, 1.01)
    print(worst)
    factor, late, where = worst["sharp"]
    assert factor == pytest.approx(0.40 / 0.30)
    edge, start, end = benches.RACE_READS[slower]
    assert where.startswith(f"Q[0] {edge} {start} to {end}, lag 100.0 ps")
    # STA's arrival with 1.01 is the later of 0.2 + 0.303 and 0.3 + 0.202 ns; Q comes at 0.6 ns
    assert late == pytest.approx((0.6 - 0.503) * 1e-9)


@pytest.mark.parametrize("text, message", [
    (lag_text(3).replace("LAG 1 ", "LAG x "), "garbled"),
    (lag_text(3).replace("LAG 1 2.000000e-10", "LAG 1"), "garbled"),
    (lag_text(3).replace("LAG 2 2.000000e-10", "LAG 2 -1"), "not measured"),
    (lag_text(3) + lag_text(1), "printed twice"),
    (lag_text(2), "1 of 3 lags missing, first 2"),
])
def test_lag_lines_that_are_missing_repeated_or_garbled_fail(text, message):
    with pytest.raises(read_race.RaceError, match=message):
        read_race.read_lags(text, 3)


def test_words_hold_the_new_level_only_in_the_new_word():
    assert read_race.stored(("rise", 0, 3)) == {0: 0x00, 1: 0x00, 2: 0x00, 3: 0xFF}
    assert read_race.stored(("fall", 2, 1)) == {0: 0xFF, 1: 0x00, 2: 0xFF, 3: 0xFF}


def lag_limits():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "jolatch-array.toml").read_text())["spec"]}
    return [rows[f"read_race_lag_{point}"]["max"] for point in read_race.POINTS]


def test_lag_rows_are_held_to_the_derate_of_the_usage_constraints():
    limits, derate = lag_limits(), usage.setting("jolatch_array_derate")
    print(f"rows max {limits}, lib/jolatch.sdc {derate}")
    assert limits == [derate, derate]


@pytest.mark.parametrize("over, passes", [(-0.0005, True), (0.0005, False)])
def test_a_read_just_past_the_derate_fails_the_lag_row(over, passes):
    limit = lag_limits()[0]
    tables = {point: lag_tables() for point in read_race.POINTS}
    run = read_race.Run("sharp", benches.RACE_READS[0], "typ", "x", "y", (0.15,), 1.0)
    # RA[1] 0.15 ns behind RA[0]: Q at 0.15 + (limit + over) * 0.2 ns past RA[0] needs limit + over on RA[1]
    output = lag_text(1, q_ns=0.15 + (limit + over) * 0.2, lags_ns=[0.15])
    loaded = dataclasses.replace(run, point="loaded")
    factor = read_race.judge([run, loaded], [output, output], tables, limit)["sharp"][0]
    print(limit, over, factor)
    assert factor == pytest.approx(limit + over)
    assert (factor <= limit) == passes


def test_lag_bench_takes_its_corner_from_signoff_and_refuses_another(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    assert read_race.main(["--signoff"]) == 2
    assert "nokit" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert read_race.main(["--signoff"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "slow: no netlist" in error and "missing.spice" in error
