# Bench figures, their parsers and the kit comparison

import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from jolatch import benches, compare
from jolatch.characterise import CORNERS, Corner

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
FF_HOT = Corner("ff_hot", "ff", 1.32, 125)
SS_COLD = Corner("ss_cold", "ss", 1.08, -40)
SF_HOT = Corner("sf_hot", "sf", 1.20, 125)


def netlists(*cells):
    paths = [EXTRACTED / f"{cell}.spice" for cell in cells]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: run make extract first")
    return paths


# Hold figures

def hold_text(values):
    lines = ["Circuit: hold", "window 0: 1E-06 s, lost 0 1, lost 1 1"]
    for case, (hold, lost) in values.items():
        lines += [f"hold{case}_s = {hold}", f"lost{case} = {lost}", f"end{case}_v = 0.5"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [("0", "1"), ("1", "0")])
def test_hold_takes_the_shortest_case_in_either_order(order):
    holds = {"0": (2e-7, 1), "1": (5e-7, 1)}
    text = hold_text({case: holds[case] for case in order})
    worst, found = benches.hold_figures(text, ("0", "1"))
    print(order, worst, found)
    assert worst == "0"
    assert found["hold_ns"] == pytest.approx(200)
    assert found["fmin_mhz"] == pytest.approx(2.5)
    assert found["bound"] == 0


def test_hold_through_the_last_run_is_a_bound():
    worst, found = benches.hold_figures(hold_text({"0": (9.99999e-4, 0), "1": (9.99999e-4, 0)}), ("0", "1"))
    print(worst, found)
    assert found["bound"] == 1
    assert found["fmin_mhz"] == pytest.approx(5e-4, rel=1e-4)


@pytest.mark.parametrize("text, message", [
    ("", "no line 'hold0_s"),
    (hold_text({"0": (2e-7, 1)}), "no line 'hold1_s"),
    (hold_text({"0": (2e-7, 1), "1": (3e-7, 1)}).replace("hold1_s = 3e-07", "hold1_s = "), "not a number"),
    (hold_text({"0": (2e-7, 1), "1": (3e-7, 1)}).replace("hold1_s = 3e-07", "hold1_s = 3e-07x"), "not a number"),
    (hold_text({"0": (2e-7, 1), "1": ("nan", 1)}), "not finite"),
    (hold_text({"0": (2e-7, 1), "1": (3e-7, 1)}) + "hold1_s = 4e-07\n", "printed 2 times"),
    (hold_text({"0": (2e-7, 1), "1": (3e-7, 2)}), "not 0 or 1"),
    (hold_text({"0": (0, 1), "1": (3e-7, 1)}), "hold0_s is 0"),
])
def test_hold_rejects_missing_and_garbled_output(text, message):
    print(f"expecting '{message}'")
    with pytest.raises(benches.BenchError, match=message):
        benches.hold_figures(text, ("0", "1"))


# Retention figures

def retention_text(droops):
    return "".join(f"droop_{case}_pct = {value}\n" for case, value in zip(benches.RETENTION_CASES, droops))


@pytest.mark.parametrize("droops, worst, lost", [
    ((0.1, 0.2, 10.0, 0.3), 10.0, 0),
    ((0.1, 0.2, 10.001, 0.3), 10.001, 1),
    ((10.001, 0.2, 0.1, 0.3), 10.001, 1),
    ((0.1, -0.5, 0.2, 0.3), 0.5, 0),
    ((100, 0.2, 0.1, 99.9), 100, 2),
])
def test_retention_takes_the_furthest_move_and_counts_past_the_band(droops, worst, lost):
    found = benches.retention_figures(retention_text(droops))
    print(droops, found)
    assert found["droop_pct"] == pytest.approx(worst)
    assert found["lost"] == lost


def test_retention_rejects_a_missing_case():
    with pytest.raises(benches.BenchError, match="droop_hold1_pct"):
        benches.retention_figures(retention_text((0.1, 0.2, 0.3)))


# Write pulse figures

def write_trials(threshold, vdd=1.08, qn_written=0.0, qn_kept=None):
    """Trial lines of a bisection in which every width from threshold up writes."""
    qn_kept = vdd if qn_kept is None else qn_kept
    lines = []
    low, high, width = benches.WRITE_RAMP, benches.WRITE_WIDTH_MAX, benches.WRITE_WIDTH_MAX
    for index in range(benches.WRITE_TRIALS):
        ok = width >= threshold
        lines.append(f"trial {index}: width {width:.6g} s, QN {qn_written if ok else qn_kept:.6g} V of {vdd} V")
        if not ok and index == 0:
            break
        low, high = (low, width) if ok else (width, high)
        width = (low + high) / 2
    return "\n".join(lines) + "\n"


def test_write_replays_the_bisection():
    found = benches.write_figures(write_trials(0.4e-9))
    print(found)
    assert found["written"] == 1
    assert 0.4 <= found["pulse_ns"] < 0.4 + 8 / 2 ** 12 + 1e-6


def test_write_that_fails_at_the_longest_pulse_gives_no_pulse():
    found = benches.write_figures(write_trials(9e-9))
    print(found)
    assert found == {"written": 0}


@pytest.mark.parametrize("qn, written", [(0.108, True), (0.1081, False)])
def test_write_judges_qn_at_ten_percent_of_vdd(qn, written):
    text = f"trial 0: width 8e-09 s, QN {qn} V of 1.08 V\n"
    if written:
        with pytest.raises(benches.BenchError, match="expected 13 trials"):
            benches.write_figures(text)
    else:
        assert benches.write_figures(text) == {"written": 0}


@pytest.mark.parametrize("text, message", [
    ("", "no trial line"),
    ("trial 0: width 8e-09 s, QN 0.0 V\n", "garbled trial"),
    ("trial 0: width 8e-09 s, QN x V of 1.08 V\n", "not a number"),
    ("trial 1: width 8e-09 s, QN 0 V of 1.08 V\n", "follows 0 trials"),
    ("trial 0: width 7e-09 s, QN 1.08 V of 1.08 V\n", "bisection gives"),
])
def test_write_rejects_missing_and_garbled_output(text, message):
    with pytest.raises(benches.BenchError, match=message):
        benches.write_figures(text)


def test_write_rejects_a_bisection_that_went_the_wrong_way():
    lines = write_trials(0.4e-9).splitlines()
    lines[5] = re.sub(r"QN \S+ V", "QN 1.08 V", lines[5]) if "QN 0 V" in lines[5] else re.sub(r"QN \S+ V", "QN 0 V", lines[5])
    with pytest.raises(benches.BenchError, match="bisection gives"):
        benches.write_figures("\n".join(lines) + "\n")


def test_post_script_fails_without_output(tmp_path, capsys):
    assert benches.main(["retention", str(tmp_path / "run.log")]) == 1
    (tmp_path / "run.log").write_text(retention_text((0.1, 0.2, 0.3, 0.4)))
    assert benches.main(["retention", str(tmp_path / "run.log")]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "droop_pct = 0.4" in printed


# Limits of the configurations

def spec_rows(name):
    text = (ROOT / "signoff" / name).read_text()
    return {row["name"]: row for row in tomllib.loads(text).get("spec", [])}


def slow_pulse_width_ns():
    text = (ROOT / "lib" / "jolatch_slow_1p08V_125C.lib").read_text()
    cell = text[text.index("cell (jl_latch4t_1)"):text.index("cell (jl_tgsel_1)")]
    block = cell[cell.index("min_pulse_width"):]
    values = re.search(r'values \( \\\s*"([^"]+)"', block).group(1)
    return float(values.split(",")[0])


def test_write_limit_is_twice_the_slow_pulse_width_at_the_sharpest_clock():
    limit = spec_rows("jolatch-skew.toml")["latch4t_write1"]["max"]
    print(f"limit {limit} ns, slow Liberty {slow_pulse_width_ns()} ns")
    assert limit <= 2 * slow_pulse_width_ns()
    assert limit > 1.99 * slow_pulse_width_ns()


@pytest.mark.parametrize("config, row", [
    ("jolatch.toml", "latch4t_fmin"),
    ("jolatch-skew.toml", "latch4t_fmin"),
    ("jolatch-skew.toml", "retention"),
])
def test_mismatch_rows_take_thirty_samples(config, row):
    rows = spec_rows(config)
    assert row in rows, f"{config} has lost the row {row}"
    print(config, rows[row])
    assert rows[row]["samples"] == 30


# Comparison parsers

def test_compare_parse_reads_every_result():
    values = compare.parse("noise\nRESULT clock0 1.2E-10\nRESULT energy 6e-14\n", ["clock0", "energy"])
    assert values == {"clock0": 1.2e-10, "energy": 6e-14}


@pytest.mark.parametrize("text, message", [
    ("", "missing"),
    ("RESULT clock0 \n", "garbled"),
    ("RESULT clock0 1e-10x\n", "garbled"),
    ("RESULT clock0 inf\n", "not finite"),
    ("RESULT clock0 1e-10\nRESULT clock0 1e-10\n", "twice"),
])
def test_compare_parse_rejects_missing_and_garbled_output(text, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.parse(text, ["clock0"])


@pytest.mark.parametrize("kind", ["latch", "selector"])
def test_compare_figures_take_the_slower_edge_in_either_order(kind):
    _starts, _edges, clock_times, data_times, count = compare.schedule(kind)
    leak = {f"leak{n}": 1e-10 for n in range(len(compare.leakage_states(kind)))}
    for order in (1, -1):
        clock = [1e-10, 2e-10][::order]
        data = ([3e-11] * (len(data_times) - 1) + [5e-11])[::order]
        timing = {f"clock{n}": value for n, value in enumerate(clock)}
        timing |= {f"data{n}": value for n, value in enumerate(data)}
        timing["energy"] = 8e-14
        found = compare.figures(kind, timing, leak)
        print(kind, order, found)
        assert found["clock_ps"] == pytest.approx(200)
        assert found["data_ps"] == pytest.approx(50)
        assert found["energy_fj"] == pytest.approx(80 / count)
        assert found["leakage_nw"] == pytest.approx(0.1)


def test_compare_window_holds_four_whole_cycles():
    for kind, transitions in (("latch", 4), ("selector", 8)):
        _starts, edges, clock_times, _data, count = compare.schedule(kind)
        start, stop = (compare.START_NS + share * compare.PERIOD_NS for share in compare.WINDOW)
        clock_edges = [edge for edge in edges["ck"] if start < edge < stop]
        print(kind, clock_edges)
        assert len(clock_edges) == 8 and count == transitions


# Minimum clock rates against leakage over capacitance

def hand_hold(cell, instance, stored, corner, folder):
    """Time for the leakage into X to move it from its level after D's edge to where QN leaves its band.

    X is forced by a source: a DC sweep gives the leakage and QN at each level, and a 10 ns ramp
    gives the capacitance from the extra current it takes.
    """
    paths = netlists(cell)
    top = corner.vdd * 0.8
    sweep = (f".option method=gear reltol=1e-4\nVdd vdd 0 {{vdd}}\nVss vss 0 0\nVd d 0 {{vdd}}\n"
             f"Vx {stored}.x 0 PWL(0 0 1n 0 11n {top})\n{instance}\n"
             f".control\nset num_threads = 1\ndc Vx 0 {top} 0.002\n"
             f"wrdata {folder / 'dc.txt'} i(vx) v(qn)\ndestroy all\n"
             f"tran 10p 11n 0 10p\nwrdata {folder / 'ramp.txt'} v({stored}.x) i(vx)\nquit\n.endc\n")
    benches.run_text(f"{cell} leakage into X", sweep, corner, paths, folder / "hand")
    dc = np.loadtxt(folder / "dc.txt")
    level, leak, qn = dc[:, 0], dc[:, 1], dc[:, 3]
    trip = float(np.interp(-0.9 * corner.vdd, -qn, level))
    ramp = np.loadtxt(folder / "ramp.txt")
    inside = (ramp[:, 0] > 1.5e-9) & (ramp[:, 0] < 10.5e-9)
    ramp_level = ramp[inside, 1]
    capacitance = (-ramp[inside, 3] + np.interp(ramp_level, level, leak)) / (top / 10e-9)

    def hold_from(start):
        grid = np.linspace(start, trip, 400)
        return float(np.trapezoid(np.interp(grid, ramp_level, capacitance) / np.interp(grid, level, leak), grid))

    return trip, hold_from


@pytest.mark.parametrize("cell, bench, instance", [
    ("jl_tglatch_1", "tglatch_hold", "x1 d vss vdd qn vdd vss jl_tglatch_1"),
    ("jl_latch4t_1", "latch4t_hold", "x1 d vss qn vdd vss jl_latch4t_1"),
])
def test_minimum_clock_rate_matches_leakage_over_capacitance(cell, bench, instance, tmp_path):
    deck = ROOT / "benches" / f"{bench}.sp"
    print(f"running {bench} at ff_hot without mismatch")
    output = benches.run_bench(deck, FF_HOT, netlists(cell), tmp_path / "bench")
    figure = benches.figures(bench, output)
    hold = benches.read_values(output, ["hold0_s"])["hold0_s"]
    assert figure["hold_ns"] == pytest.approx(hold * 1e9, rel=1e-5), "the stored 0 against D high is the worst case"

    # Take X's level after the edges from the bench itself, then integrate C dV / I up to the trip level
    body = deck.read_text().split("\n", 1)[1]
    body = body[:body.index(".control")] + (".control\nset num_threads = 1\ntran 1p 3n\n"
                                            "meas tran level find v(xstore0.x) at=2n\nquit\n.endc\n.end\n")
    start = benches.read_values(benches.run_text("level", body, FF_HOT, netlists(cell), tmp_path / "level"),
                                ["level"])["level"]
    trip, hold_from = hand_hold(cell, instance, "x1", FF_HOT, tmp_path)
    expected = hold_from(start)
    print(f"{cell}: X from {start:.3f} V to {trip:.3f} V, bench {hold * 1e9:.1f} ns, hand {expected * 1e9:.1f} ns, "
          f"fmin {figure['fmin_mhz']:.3f} MHz against {1e-6 / (2 * expected):.3f} MHz")
    assert hold == pytest.approx(expected, rel=0.10)
    assert figure["fmin_mhz"] == pytest.approx(1e-6 / (2 * expected), rel=0.10)


# Write pulse against a second simulation

def single_write(width, folder):
    """Plain deck: the same driver and load, one CLK pulse of this 50 % width, QN read 3 ns after."""
    ramp = benches.WRITE_RAMP
    flat, start = width - ramp, 2e-9
    end = start + 2 * ramp + flat
    deck = (f".option method=gear reltol=1e-5\nVdd vdd 0 {{vdd}}\nVss vss 0 0\n"
            f"Vdrive drive 0 PWL(0 {{vdd}} 1n {{vdd}} 1.05n 0)\nxdriver d drive vdd vss sg13g2_inv_1\n"
            f"Vclk clk 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.531n 0 {start} 0 {start + ramp} {{vdd}} "
            f"{start + ramp + flat} {{vdd}} {end} 0)\n"
            f"xdut d clk qn vdd vss jl_latch4t_1\nxload qnb qn vdd vss sg13g2_inv_1\n"
            f".control\nset num_threads = 1\ntran 1p {end + 3.01e-9} 0 2p\n"
            f"meas tran qnend find v(qn) at={end + 3e-9}\nquit\n.endc\n.end\n")
    output = benches.run_text("single write", deck, SS_COLD, netlists("jl_latch4t_1", "sg13g2_inv_1"), folder)
    return benches.read_values(output, ["qnend"])["qnend"]


def test_write_pulse_matches_a_second_simulation(tmp_path):
    output = benches.run_bench(ROOT / "benches" / "latch4t_write1.sp", SS_COLD,
                               netlists("jl_latch4t_1", "sg13g2_inv_1"), tmp_path / "bench")
    pulse = benches.figures("latch4t_write1", output)["pulse_ns"] * 1e-9
    longer = single_write(1.1 * pulse, tmp_path / "longer")
    shorter = single_write(0.9 * pulse, tmp_path / "shorter")
    print(f"pulse {pulse * 1e9:.3f} ns: QN {longer:.3f} V at 1.1 times, {shorter:.3f} V at 0.9 times")
    assert longer <= 0.1 * SS_COLD.vdd
    assert shorter > 0.1 * SS_COLD.vdd


# Retention against a second simulation

def test_retention_matches_a_second_simulation(tmp_path):
    paths = netlists("jl_tglatchr_1")
    found = benches.read_values(benches.run_bench(ROOT / "benches" / "retention.sp", SF_HOT, paths, tmp_path / "bench"),
                                [f"droop_{case}_pct" for case in benches.RETENTION_CASES])

    # Solve the held states with a plain operating point, which converges at 125 C, and hold from .ic
    deck = (".option method=gear reltol=1e-4\nVdd vdd 0 {vdd}\nVss vss 0 0\nVhi hi 0 {vdd}\nVlo lo 0 0\n"
            "Vclk clk 0 PWL(0 0 1n 0)\nVclkn clkn 0 PWL(0 {vdd} 1n {vdd})\n"
            "Vrise drise 0 PWL(0 0 1.2n 0 1.25n {vdd})\nVfall dfall 0 PWL(0 {vdd} 1.2n {vdd} 1.25n 0)\n"
            "xdc0 hi lo hi qndc0 vdd vss jl_tglatchr_1\nxdc1 lo lo hi qndc1 vdd vss jl_tglatchr_1\n"
            "xhold0 drise clk clkn qn0 vdd vss jl_tglatchr_1\nxhold1 dfall clk clkn qn1 vdd vss jl_tglatchr_1\n"
            ".nodeset v(xdc0.x)=0 v(qndc0)={vdd} v(xdc1.x)={vdd} v(qndc1)=0\n"
            ".ic v(xhold0.x)=0 v(qn0)={vdd} v(xhold1.x)={vdd} v(qn1)=0\n"
            ".control\nset num_threads = 1\nop\nlet up = v(vdd)\n"
            "let dc0 = 100 * (up - v(qndc0)) / up\nlet dc1 = 100 * v(qndc1) / up\n"
            "echo \"dc0 = $&dc0\"\necho \"dc1 = $&dc1\"\ndestroy all\n"
            "tran 0.5u 1m 0 0.5u\nlet up = v(vdd)[0]\n"
            "meas tran low0 min v(qn0) from=1.1n to=1m\nmeas tran high1 max v(qn1) from=1.1n to=1m\n"
            "let hold0 = 100 * (up - low0) / up\nlet hold1 = 100 * high1 / up\n"
            "echo \"hold0 = $&hold0\"\necho \"hold1 = $&hold1\"\nquit\n.endc\n.end\n")
    second = benches.read_values(benches.run_text("second retention", deck, SF_HOT, paths, tmp_path / "second"),
                                 ["dc0", "dc1", "hold0", "hold1"])
    print(found, second)
    for case in ("dc0", "dc1", "hold0", "hold1"):
        assert found[f"droop_{case}_pct"] == pytest.approx(second[case], rel=0.10), case
    assert benches.retention_figures(retention_text(found.values()))["lost"] == 0


# Comparison energy against the charge into the cell's own pins

def test_comparison_energy_matches_the_charge_into_the_pins(tmp_path):
    subject = next(one for one in compare.SUBJECTS if one.cell == "jl_tgsel_1")
    paths = netlists(subject.cell, compare.DRIVER, compare.CLOCK)
    first = compare.run_one(subject, "typ", "timing", tmp_path / "compare")

    # Meter every pin but the output and VSS, and count only the charge that flows in
    nets, meters, measures, names = dict(compare.NETS), [], [], []
    start, stop = (compare.START_NS + share * compare.PERIOD_NS for share in compare.WINDOW)
    for port in compare.ports_of(paths[0], subject.cell):
        if port == "VSS" or nets[port] == "q":
            continue
        meter, name = f"vmeter{port.lower()}", f"in{port.lower()}"
        meters.append(f"{meter} {nets[port]} {nets[port]}_pin 0")
        nets[port] = f"{nets[port]}_pin"
        flow = f"i({meter})" if port == "VDD" else f"i({meter}) * (i({meter}) gt 0)"
        measures += [f"let {name}flow = {flow}", f"meas tran {name} integ {name}flow from={start:.6g}n to={stop:.6g}n"]
        names.append(name)
    deck = compare.timing_deck(subject)
    line = next(line for line in deck.splitlines() if line.startswith("xdut "))
    deck = deck.replace(line, "\n".join([compare.instance("xdut", subject.cell, nets), *meters]))
    deck = deck.replace("quit\n", "\n".join(measures + [f"let pins = up * ({' + '.join(names)})",
                                                         "echo \"RESULT pins $&pins\"", "quit"]) + "\n")
    output = benches.run_text("pin charge", deck, CORNERS["typ"], paths, tmp_path / "second")
    second = compare.parse(output, ["energy", "pins"])
    print(f"energy from the supplies {first['energy'] * 1e15:.2f} fJ, from the pins {second['pins'] * 1e15:.2f} fJ")
    assert first["energy"] == pytest.approx(second["energy"], rel=1e-3)
    assert first["energy"] == pytest.approx(second["pins"], rel=0.10)
    assert math.isfinite(first["energy"]) and first["energy"] > 0


def test_clock_buffer_bench_stops_at_the_liberty_limit():
    from jolatch.liberty import PASS_OUTPUT_LIMIT_PF
    deck = (Path(__file__).resolve().parents[1] / "benches" / "clkbuf_phase.sp").read_text()
    for drive in (1, 2, 4):
        limit = PASS_OUTPUT_LIMIT_PF[(f"jl_clkbuf_{drive}", "CKP")]
        print(f"jl_clkbuf_{drive} judged up to {limit} pF")
        assert f"let maxcap{drive} = {limit * 1000 + 0.001:.3f}e-15" in deck


# Comparison delay and leakage against plain decks

def selector_deck(select):
    """A1 of jl_tgsel_1 driven by the kit inverter through one edge, S held, Y into the kit inverter."""
    high = "{vdd}"
    return "\n".join([
        compare.OPTIONS, f"Vdd vdd 0 {high}", "Vss vss 0 0",
        f"Vdin1 din1 0 PWL(0 0 2n 0 {2 + compare.RAMP_NS}n {high})", f"Vdin0 din0 0 {high}",
        f"Vs s 0 {high if select else 0}", f"Vsn sn 0 {0 if select else high}",
        f"xdrv1 a1 din1 vdd vss {compare.DRIVER}", f"xdrv0 a0 din0 vdd vss {compare.DRIVER}",
        "xdut a0 a1 s sn q vdd vss jl_tgsel_1", f"xload qb q vdd vss {compare.DRIVER}",
        ".tran 5p 8n 0 10p",
        ".meas tran delay trig v(a1) val='vdd/2' cross=1 targ v(q) val='vdd/2' cross=1",
        ".end", ""])


def test_comparison_delay_matches_a_plain_deck(tmp_path):
    subject = next(one for one in compare.SUBJECTS if one.cell == "jl_tgsel_1")
    paths = netlists(subject.cell, compare.DRIVER, compare.CLOCK)
    first = compare.run_one(subject, "typ", "timing", tmp_path / "compare")
    output = benches.run_text("selector delay", selector_deck(1), CORNERS["typ"], paths[:2], tmp_path / "second")
    second = benches.read_values(output, ["delay"], measured=True)["delay"]
    print(f"A1 falling to Y with S high: comparison {first['data0'] * 1e12:.2f} ps, plain deck {second * 1e12:.2f} ps")
    assert first["data0"] == pytest.approx(second, rel=0.03)


def test_comparison_leakage_matches_an_operating_point(tmp_path):
    subject = next(one for one in compare.SUBJECTS if one.cell == "jl_tgsel_1")
    paths = netlists(subject.cell)
    first = compare.run_one(subject, "typ", "leakage", tmp_path / "compare")
    state = compare.leakage_states("selector")[0]
    print(state)
    deck = "\n".join([
        "Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Va0 a0 0 {state['a0']}", f"Va1 a1 0 {state['a1']}",
        f"Vs s 0 {state['clock']}", "Vsn sn 0 {vdd}", "xdut a0 a1 s sn q vdd vss jl_tgsel_1",
        ".control", "op", "let power = -v(vdd) * i(vdd) - v(sn) * i(vsn)", "echo \"power = $&power\"",
        "quit", ".endc", ".end", ""])
    output = benches.run_text("selector leakage", deck, CORNERS["typ"], paths, tmp_path / "second")
    second = benches.read_values(output, ["power"])["power"]
    print(f"state 0: comparison {first['leak0'] * 1e12:.2f} pW, operating point {second * 1e12:.2f} pW")
    assert first["leak0"] == pytest.approx(second, rel=0.05)
