# Latch constraint runner tests

from pathlib import Path

import pytest

from jolatch import constraints
from jolatch.arcs import CELL_ARCS, CONSTRAINT_SLEWS_NS, SLEW_HIGH, SLEW_LOW
from jolatch.characterise import CORNERS, CharacteriseError, header, ports_of, run_deck

CELL = "jl_tglatchr_1"
NETLIST = Path("build/extracted") / f"{CELL}.spice"
TYP = CORNERS["typ"]
MIDDLE_NS = CONSTRAINT_SLEWS_NS[1]


def fake_output(kind, limits_s, steps=constraints.STEPS, bracket=(2e-9, -1e-9)):
    """ngspice output of a run whose every bisection meets a sharp limit."""
    lines = ["Circuit: * fake", "No. of Data Rows : 120"]
    pass_end, fail_end = bracket
    for key in constraints.expected_keys(kind):
        limit = limits_s[key]
        number = 0

        def passes(value):
            nonlocal number
            ok = value >= limit if pass_end > fail_end else value <= limit
            row, col, edge = key
            lines.append(f"TRIAL {row} {col} {edge} {number} {value:.6G} {0.0 if ok else 1.2:.6G} {int(ok)}")
            number += 1
            return ok

        found, other, _tried = constraints.bisect(passes, pass_end, fail_end, steps)
        lines.append(f"RESULT {' '.join(str(part) for part in key)} {found:.6G} {other:.6G}")
    return "\n".join(lines) + "\n"


def limits(kind, base=3e-10):
    return {key: base + 1e-11 * (key[0] + 2 * key[1]) + 5e-12 * key[2] for key in constraints.expected_keys(kind)}


# parsers of the RESULT and TRIAL lines

def test_read_constraints_takes_each_passing_end():
    print("reading a whole setup run")
    wanted = limits("setup")
    values = constraints.read_constraints(fake_output("setup", wanted), "setup")
    step = 3e-9 / 2 ** constraints.STEPS
    for key, limit in wanted.items():
        assert limit <= values[key] <= limit + step * 1.01, key
    print(f"{len(values)} passing ends, each within {step * 1e12:.2f} ps above its limit")


def _drop_result(text):
    return text.replace("RESULT 1 2 0", "RESULT_GONE 1 2 0")


def _garble(text):
    line = next(line for line in text.splitlines() if line.startswith("RESULT 0 1 1"))
    return text.replace(line, "RESULT 0 1 1 3.1E-10 3.1E-1O")


def _fail(text):
    line = next(line for line in text.splitlines() if line.startswith("RESULT 3 3 1"))
    return text.replace(line, "RESULT 3 3 1 FAILED FAILED")


def _shorten(text):
    line = next(line for line in text.splitlines() if line.startswith("RESULT 2 0 0"))
    return text.replace(line, " ".join(line.split()[:4]))


def _short_trial(text):
    line = next(line for line in text.splitlines() if line.startswith("TRIAL 1 1 0 5 "))
    return text.replace(line, " ".join(line.split()[:6]) + " 0")


def _lost_trial(text):
    line = next(line for line in text.splitlines() if line.startswith("TRIAL 1 1 0 5 "))
    return text.replace(line + "\n", "")


def _moved_result(text):
    line = next(line for line in text.splitlines() if line.startswith("RESULT 0 0 0"))
    parts = line.split()
    return text.replace(line, f"RESULT 0 0 0 {float(parts[4]) * 2:.6G} {parts[5]}")


def _error(text):
    return "Error: measure  qnend  find(AT) : out of interval\n" + text


@pytest.mark.parametrize("damage, message", [
    (_drop_result, "missing"),
    (_garble, "garbled"),
    (_fail, "garbled"),
    (_shorten, "incomplete"),
    (_short_trial, "incomplete trial"),
    (_lost_trial, "missing or out of order"),
    (_moved_result, "its trials"),
    (_error, "ngspice reported"),
])
def test_read_constraints_rejects_damage(damage, message):
    print(f"damaging with {damage.__name__}, expecting '{message}'")
    text = damage(fake_output("setup", limits("setup")))
    with pytest.raises(CharacteriseError, match=message):
        constraints.read_constraints(text, "setup")


# bisection and its bracket check

@pytest.mark.parametrize("pass_end, fail_end", [(2.0, -1.0), (-1.0, 2.0)])
def test_bisect_in_both_orders(pass_end, fail_end):
    limit = 0.6180
    passes = (lambda value: value >= limit) if pass_end > fail_end else (lambda value: value <= limit)
    found, other, tried = constraints.bisect(passes, pass_end, fail_end)
    step = 3.0 / 2 ** constraints.STEPS
    print(f"bracket {pass_end} to {fail_end}: passing end {found:.6f}, failing end {other:.6f}")
    assert passes(found) and not passes(other)
    assert abs(found - other) == pytest.approx(step)
    assert abs(found - limit) <= step
    assert len(tried) == constraints.STEPS + 2


@pytest.mark.parametrize("always, message", [(True, "failing end .* passes"), (False, "passing end .* fails")])
def test_bisect_rejects_a_bracket_that_does_not_bracket(always, message):
    print(f"every value {'passes' if always else 'fails'}")
    with pytest.raises(CharacteriseError, match=message):
        constraints.bisect(lambda value: always, 2.0, -1.0)


@pytest.mark.parametrize("verdicts", [(1, 1), (0, 0)])
def test_replay_rejects_a_bracket_that_does_not_bracket(verdicts):
    print(f"bracket ends judged {verdicts}")
    trials = [constraints.Trial(0, 2e-9, 0.0, verdicts[0]), constraints.Trial(1, -1e-9, 1.2, verdicts[1])]
    trials += [constraints.Trial(number, 0.5e-9, 0.0, 1) for number in range(2, constraints.STEPS + 2)]
    with pytest.raises(CharacteriseError, match="bracket"):
        constraints.replay(trials)


# jobs and Liberty groups

def test_jobs_cover_every_latch_corner_and_kind(tmp_path):
    cells = ["jl_latch4t_1", "jl_tgsel_1", "jl_tglatch_1", "jl_tglatchr_1"]
    netlists = {cell: f"build/extracted/{cell}.spice" for cell in cells}
    jobs = constraints.constraint_jobs(cells, list(CORNERS), netlists, tmp_path)
    print(f"{len(jobs)} jobs")
    assert len(jobs) == 3 * 3 * 3
    assert not [job for job in jobs if job.cell == "jl_tgsel_1"]
    assert len({job.folder for job in jobs}) == len(jobs)


def test_groups_hold_setup_hold_and_pulse_tables():
    setup, hold, pulse = limits("setup"), limits("hold", -2e-10), limits("pulse", 1e-10)
    pulse[(0, 2, 1)] = 9e-10
    results = [(constraints.ConstraintJob(kind, CELL, "typ", "", ""), values)
               for kind, values in (("setup", setup), ("hold", hold), ("pulse", pulse))]
    groups = constraints.build_constraint_groups(CELL, "typ", results)
    text = "\n".join(str(group) for pin in groups.values() for group in pin)
    print(text)
    assert [str(group.group_name) for group in groups["D"]] == ["timing", "timing"]
    assert "setup_falling" in text and "hold_falling" in text
    assert text.count("rise_constraint (constraint_4x4)") == 2
    assert text.count("fall_constraint (constraint_4x4)") == 2
    # The pulse width takes the kit's form, since OpenSTA ignores a min_pulse_width group
    width = str(groups["CLK"][0])
    assert "timing_type : min_pulse_width;" in width and 'related_pin : "CLK";' in width
    assert "rise_constraint (pulse_4)" in width and "constraint_high" not in width
    grid = constraints.constraint_grid(setup, 1)
    assert grid[2, 3] == pytest.approx(setup[(2, 3, 1)] * 1e9)
    assert "0.900000" in str(groups["CLK"][0])
    with pytest.raises(CharacteriseError, match="no pulse"):
        constraints.build_constraint_groups(CELL, "typ", results[:2])


def test_wrong_kit_fails(monkeypatch, tmp_path):
    print("pointing PDK_ROOT at a folder without the kit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CharacteriseError, match="PDK_ROOT"):
        constraints.edge_deck(CELL, TYP, NETLIST, "setup")


def test_a_cell_without_latch_fails():
    with pytest.raises(CharacteriseError, match="no latch"):
        constraints.pulse_deck("jl_tgsel_1", TYP, "build/extracted/jl_tgsel_1.spice")


# real ngspice runs at typ on one grid point

def ramp(slew_ns):
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def pwl(points):
    return " ".join(f"{time:.6g}e-9 {level:.6g}" for time, level in points)


def sweep(folder, runs):
    """Run each (name, D points, CLK points, stop in ns) as its own transient; returns QN at each stop."""
    vdd = TYP.vdd
    lines = header(TYP, NETLIST, f"{CELL} direct sweep")
    lines.append(f"Xdut {' '.join(ports_of(NETLIST, CELL))} {CELL}")
    lines += ["VD D 0 PWL(0 0 1 0)", "VCLK CLK 0 PWL(0 0 1 0)", "VCLKN CLKN 0 PWL(0 0 1 0)"]
    lines += [".control", "set num_threads=1"]
    for index, (data, clock, stop) in enumerate(runs):
        lines += [
            f"alter @VD[pwl] = [ {pwl(data)} ]",
            f"alter @VCLK[pwl] = [ {pwl(clock)} ]",
            f"alter @VCLKN[pwl] = [ {pwl([(time, vdd - level) for time, level in clock])} ]",
            f"tran {constraints.TRAN_STEP_NS}n {stop:.6g}n",
            f"meas tran qnend find v(QN) at={stop - 0.01:.6g}n",
            f"echo SWEEP {index} $&qnend",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    output = run_deck("\n".join(lines) + "\n", folder)
    constraints.check_output(output)
    found = {}
    for line in output.splitlines():
        if line.startswith("SWEEP"):
            _label, index, value = line.split()
            found[int(index)] = float(value)
    assert sorted(found) == list(range(len(runs))), "a sweep run printed nothing"
    return [found[index] for index in range(len(runs))]


def setup_run(setup_ns, edge):
    """D reaches its new level setup_ns before CLK falls, both at the middle slew."""
    vdd, half = TYP.vdd, ramp(MIDDLE_NS) / 2
    old, new = (0.0, vdd) if edge == 0 else (vdd, 0.0)
    clock_fall = 3.0
    data_middle = clock_fall - setup_ns
    data = [(0, old), (data_middle - half, old), (data_middle + half, new), (1000, new)]
    clock = [(0, vdd), (clock_fall - half, vdd), (clock_fall + half, 0), (1000, 0)]
    return data, clock, max(clock_fall, data_middle) + half + CELL_ARCS["jl_latch4t_1"].constraint_settle_ns


def pulse_run(width_ns, edge):
    """Store the old level, set D, then one CLK pulse width_ns wide at half VDD."""
    vdd, rise = TYP.vdd, ramp(MIDDLE_NS)
    old, new = (0.0, vdd) if edge == 0 else (vdd, 0.0)
    data = [(0, old), (0.4, old), (0.45, new), (1000, new)]
    middle = 1.5
    clock = [(0, vdd), (0.1, vdd), (0.15, 0), (middle - rise / 2, 0)]
    if width_ns > rise:
        clock += [(middle + rise / 2, vdd), (middle + width_ns - rise / 2, vdd)]
    else:
        clock += [(middle + width_ns / 2, vdd / 2 + vdd * width_ns / (2 * rise))]
    clock += [(middle + width_ns + rise / 2, 0), (1000, 0)]
    return data, clock, middle + width_ns + rise / 2 + CELL_ARCS["jl_latch4t_1"].constraint_settle_ns


def judge(qn, edge):
    target = 0.0 if edge == 0 else TYP.vdd
    return abs(qn - target) < constraints.BAND * TYP.vdd


def around(value_ns):
    """Values a step below and at or above a passing end, a step being 3 % or 3 ps."""
    step = max(0.03 * abs(value_ns), 0.003)
    return [value_ns - 2 * step, value_ns - step, value_ns, value_ns + step]


@pytest.fixture(scope="module")
def setup_values(tmp_path_factory):
    folder = tmp_path_factory.mktemp("setup")
    print(f"bisecting setup of {CELL} at typ, {MIDDLE_NS} ns slews")
    deck = constraints.edge_deck(CELL, TYP, NETLIST, "setup", (MIDDLE_NS,), (MIDDLE_NS,))
    output = run_deck(deck, folder)
    values = constraints.read_constraints(output, "setup", constraints.expected_keys("setup", 1, 1))
    print({key: f"{value * 1e12:.1f} ps" for key, value in values.items()})
    return values


@pytest.mark.parametrize("edge", [0, 1])
def test_setup_agrees_with_a_direct_sweep(setup_values, edge, tmp_path):
    found_ns = setup_values[(0, 0, edge)] * 1e9
    values = around(found_ns)
    qns = sweep(tmp_path, [setup_run(value, edge) for value in values])
    verdicts = [judge(qn, edge) for qn in qns]
    for value, qn, verdict in zip(values, qns, verdicts):
        print(f"D {constraints.EDGES[edge]} setup {value * 1e3:7.1f} ps: QN {qn:.3f} V, "
              f"{'passes' if verdict else 'fails'}")
    assert verdicts == [False, False, True, True]


def test_hold_mirrors_setup_of_the_other_edge(setup_values, tmp_path):
    print("bisecting hold at the same point; moving D back is a setup of the other edge")
    deck = constraints.edge_deck(CELL, TYP, NETLIST, "hold", (MIDDLE_NS,), (MIDDLE_NS,))
    hold = constraints.read_constraints(run_deck(deck, tmp_path), "hold", constraints.expected_keys("hold", 1, 1))
    step = 2 * (ramp(MIDDLE_NS) + constraints.MARGIN_NS) * 1e-9 / 2 ** constraints.STEPS
    for edge in (0, 1):
        print(f"hold D {constraints.EDGES[edge]} {hold[(0, 0, edge)] * 1e12:.1f} ps, "
              f"setup D {constraints.EDGES[1 - edge]} {setup_values[(0, 0, 1 - edge)] * 1e12:.1f} ps")
        assert abs(hold[(0, 0, edge)] + setup_values[(0, 0, 1 - edge)]) <= 2.01 * step


def test_pulse_width_agrees_with_a_direct_sweep(tmp_path):
    print(f"bisecting CLK pulse width of {CELL} at typ, {MIDDLE_NS} ns slew")
    deck = constraints.pulse_deck(CELL, TYP, NETLIST, (MIDDLE_NS,))
    widths = constraints.read_constraints(run_deck(deck, tmp_path / "deck"), "pulse",
                                          constraints.expected_keys("pulse", 1, 1))
    for edge in (0, 1):
        values = around(widths[(0, 0, edge)] * 1e9)
        qns = sweep(tmp_path / f"sweep{edge}", [pulse_run(value, edge) for value in values])
        verdicts = [judge(qn, edge) for qn in qns]
        for value, qn, verdict in zip(values, qns, verdicts):
            print(f"write {1 - edge} with a {value * 1e3:6.1f} ps pulse: QN {qn:.3f} V, "
                  f"{'passes' if verdict else 'fails'}")
        assert verdicts == [False, False, True, True]


@pytest.mark.parametrize("bracket", [(2.0, 1.5), (-1.5, -2.0)])
def test_ngspice_rejects_a_bracket_that_does_not_bracket(bracket, tmp_path):
    print(f"setup bracket {bracket} ns, whose ends both {'pass' if bracket[0] > 0 else 'fail'}")
    deck = constraints.edge_deck(CELL, TYP, NETLIST, "setup", (MIDDLE_NS,), (MIDDLE_NS,), bracket=bracket)
    output = run_deck(deck, tmp_path)
    print([line for line in output.splitlines() if line.startswith("RESULT")])
    with pytest.raises(CharacteriseError, match="garbled"):
        constraints.read_constraints(output, "setup", constraints.expected_keys("setup", 1, 1))


def test_ngspice_error_fails(tmp_path):
    print("running a deck whose transistors have no model")
    broken = tmp_path / f"{CELL}.spice"
    broken.write_text(NETLIST.read_text().replace("sg13_lv_nmos", "nomodel"))
    deck = constraints.edge_deck(CELL, TYP, broken, "setup", (MIDDLE_NS,), (MIDDLE_NS,), steps=1)
    with pytest.raises(CharacteriseError):
        output = run_deck(deck, tmp_path / "run")
        constraints.read_constraints(output, "setup", constraints.expected_keys("setup", 1, 1), steps=1)


def test_failed_measurement_fails(tmp_path):
    print("judging QN at a time past the end of every run")
    deck = constraints.edge_deck(CELL, TYP, NETLIST, "setup", (MIDDLE_NS,), (MIDDLE_NS,), steps=1)
    output = run_deck(deck.replace("at=$&tjudge", "at=1"), tmp_path)
    results = [line for line in output.splitlines() if line.startswith("RESULT")]
    print(results)
    assert results == ["RESULT 0 0 0 FAILED FAILED", "RESULT 0 0 1 FAILED FAILED"]
    with pytest.raises(CharacteriseError, match="ngspice reported"):
        constraints.read_constraints(output, "setup", constraints.expected_keys("setup", 1, 1), steps=1)


def test_tables_are_named_by_d_own_edge():
    print("a hold run's edge 0 moves D down, so it fills the fall_constraint table")
    setup, hold, pulse = limits("setup"), limits("hold", -2e-10), limits("pulse", 1e-10)
    for key in hold:
        hold[key] = -3e-10 if key[2] == 0 else -1e-10
        setup[key] = 4e-10 if key[2] == 0 else 2e-10
    results = [(constraints.ConstraintJob(kind, CELL, "typ", "", ""), values)
               for kind, values in (("setup", setup), ("hold", hold), ("pulse", pulse))]
    setup_group, hold_group = constraints.build_constraint_groups(CELL, "typ", results)["D"]
    for group, rise, fall in ((setup_group, 0.4, 0.2), (hold_group, -0.1, -0.3)):
        rise_values = group.get_groups("rise_constraint")[0].get_array("values")
        fall_values = group.get_groups("fall_constraint")[0].get_array("values")
        print(group["timing_type"], rise_values[0][0], fall_values[0][0])
        assert rise_values[0][0] == pytest.approx(rise)
        assert fall_values[0][0] == pytest.approx(fall)


@pytest.mark.parametrize("edge", [0, 1])
def test_pulse_width_takes_the_wider_edge_in_either_order(edge):
    setup, hold, pulse = limits("setup"), limits("hold", -2e-10), limits("pulse", 1e-10)
    pulse[(0, 2, edge)] = 9e-10
    results = [(constraints.ConstraintJob(kind, CELL, "typ", "", ""), values)
               for kind, values in (("setup", setup), ("hold", hold), ("pulse", pulse))]
    text = str(constraints.build_constraint_groups(CELL, "typ", results)["CLK"][0])
    print(edge, text)
    assert "0.900000" in text


def test_each_output_takes_its_own_inversion_and_a_count_that_differs_fails():
    print("trial judge with one inversion flag for each output")
    lines = "\n".join(constraints._trial_lines("newlevel", "tstop", outputs=("A", "B"), inverted=(False, True)))
    judged = lines.split("find v(")
    assert "abs(qnend - newlevel * up)" in judged[1] and "(1 - newlevel)" not in judged[1]
    assert "abs(qnend - (1 - newlevel) * up)" in judged[2]
    both = "\n".join(constraints._trial_lines("newlevel", "tstop", outputs=("A", "B"), inverted=True))
    assert both.count("abs(qnend - (1 - newlevel) * up)") == 2
    with pytest.raises(CharacteriseError, match="1 inversion flags for 2 outputs"):
        constraints._trial_lines("newlevel", "tstop", outputs=("A", "B"), inverted=(True,))
