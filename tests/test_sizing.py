# jl_latch4t_1 sizing runner tests

import re
from dataclasses import replace

import pytest

from jolatch import sizing

BENCH1 = "latch4t_write1"
BENCH0 = "latch4t_write0"
TYP = sizing.CORNERS["typ"]
VDD = TYP.vdd


def bench_output(bench, values, trials, done=True):
    lines = ["Circuit: test", "No. of Data Rows : 10"]
    lines += [f"{bench}.{name} = {value}" for name, value in values.items()]
    lines += [f"{bench}.trial = {' '.join(str(field) for field in trial)}" for trial in trials]
    if done:
        lines.append(f"{bench}.done = 1")
    return "\n".join(lines) + "\n"


def bisection_trials(bench, threshold, vdd=VDD, width_max=sizing.WIDTH_MAX, steps=sizing.STEPS):
    written = (vdd, 0.0) if bench == BENCH1 else (0.0, vdd)
    kept = (0.0, vdd) if bench == BENCH1 else (vdd, 0.0)
    trials = []
    low, high, width = 0.0, width_max, width_max
    for step in range(steps + 1):
        ok = width >= threshold
        trials.append(sizing.Trial(step, width, width, *(written if ok else kept)))
        if not ok and step == 0:
            break
        low, high = (low, width) if ok else (width, high)
        width = (low + high) / 2
    return trials


WRITE1_VALUES = {"vm": 0.47, "x_pass": 0.8, "hold_x": 1.2, "hold_qn": 1e-8}


def figures(bench=BENCH1, **changes):
    base = sizing.Figures(bench, TYP, vm=0.47, level=0.8, margin=0.33, hold_x=1.2, hold_qn=0.0,
                          holds=True, min_width=1e-10, max_fail=0.99e-10, trials=13)
    return replace(base, **changes)


# parsers of ngspice output

def test_parse_output_reads_a_complete_run():
    print("parsing a complete write1 output")
    trials = [(t.step, t.width, t.clock_width, t.x_end, t.qn_end) for t in bisection_trials(BENCH1, 2e-10)]
    output = sizing.parse_output(BENCH1, bench_output(BENCH1, WRITE1_VALUES, trials), "")
    assert output.values["vm"] == 0.47
    assert len(output.trials) == sizing.STEPS + 1


@pytest.mark.parametrize("stdout, stderr, returncode, message", [
    ("", "", 0, "printed no vm"),
    (bench_output(BENCH1, WRITE1_VALUES, [(0, 8e-9, 8e-9, 1.2, 0)], done=False), "", 0, "printed no done"),
    (bench_output(BENCH1, {**WRITE1_VALUES, "vm": ""}, [(0, 8e-9, 8e-9, 1.2, 0)]), "", 0, "not a number"),
    (bench_output(BENCH1, {**WRITE1_VALUES, "vm": "0.4x"}, [(0, 8e-9, 8e-9, 1.2, 0)]), "", 0, "not a number"),
    (bench_output(BENCH1, {k: v for k, v in WRITE1_VALUES.items() if k != "x_pass"},
                  [(0, 8e-9, 8e-9, 1.2, 0)]), "", 0, "printed no x_pass"),
    (bench_output(BENCH1, WRITE1_VALUES, []), "", 0, "printed no trial"),
    (bench_output(BENCH1, WRITE1_VALUES, [(0, 8e-9, 1.2, 0)]), "", 0, "needs 5 fields"),
    (bench_output(BENCH1, WRITE1_VALUES, [(0.5, 8e-9, 8e-9, 1.2, 0)]), "", 0, "whole number"),
    (bench_output(BENCH1, {**WRITE1_VALUES, "speed": 1}, [(0, 8e-9, 8e-9, 1.2, 0)]), "", 0, "unknown result"),
    (bench_output(BENCH1, WRITE1_VALUES, [(0, 8e-9, 8e-9, 1.2, 0)]) + f"{BENCH1}.vm = 0.5\n", "", 0, "twice"),
    (bench_output(BENCH1, WRITE1_VALUES, [(0, 8e-9, 8e-9, 1.2, 0)]) + f"{BENCH1}.vm: 0.5\n", "", 0, "cannot parse"),
    (bench_output(BENCH1, WRITE1_VALUES, [(0, 8e-9, 8e-9, 1.2, 0)]), "", 1, "exited with 1"),
    (bench_output(BENCH1, WRITE1_VALUES, [(0, 8e-9, 8e-9, 1.2, 0)]),
     "Error: measure  vm  when(WHEN) : out of interval", 0, "ngspice reported"),
    (" meas dc vm find v(xvm.x) when v(qnvm)=v(xvm.x) failed!\n"
     + bench_output(BENCH1, WRITE1_VALUES, [(0, 8e-9, 8e-9, 1.2, 0)]), "", 0, "ngspice reported"),
    (bench_output(BENCH1, WRITE1_VALUES, [(0, 8e-9, 8e-9, 1.2, 0)]),
     "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n", 0, "no stepping completed"),
    (bench_output(BENCH1, WRITE1_VALUES, [(0, 8e-9, 8e-9, 1.2, 0)]),
     "Warning: singular matrix", 0, "ngspice reported"),
])
def test_parse_output_rejects_bad_runs(stdout, stderr, returncode, message):
    print(f"expecting '{message}'")
    with pytest.raises(sizing.SizingError, match=message):
        sizing.parse_output(BENCH1, stdout, stderr, returncode)


def test_parse_output_accepts_completed_stepping():
    print("a failed gmin stepping followed by completed source stepping")
    stderr = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
              "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
              "Note: Starting source stepping\nNote: Source stepping completed\n")
    output = sizing.parse_output(BENCH1, bench_output(BENCH1, WRITE1_VALUES, [(0, 8e-9, 8e-9, 0, 1.2)]), stderr)
    assert output.values["x_pass"] == 0.8


def test_parse_output_demands_the_fight_level_of_write0():
    print("write0 without fight_x")
    values = {"vm": 0.44, "hold_x": 1.2, "hold_qn": 0.0}
    with pytest.raises(sizing.SizingError, match="printed no fight_x"):
        sizing.parse_output(BENCH0, bench_output(BENCH0, values, [(0, 8e-9, 8e-9, 0, 1.2)]), "")


# sizes of the schematic

def schematic(**sizes):
    text = sizing.CELL.read_text()
    return sizing.resize(text, sizes) if sizes else text


def test_read_sizes_of_the_schematic():
    devices = sizing.read_sizes(schematic())
    print({name: (device.width, device.length) for name, device in devices.items()})
    assert set(devices) == set(sizing.DEVICES)
    assert sizing.size_problems(devices) == []


def test_read_sizes_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        sizing.read_sizes((tmp_path / "jl_latch4t_1.spice").read_text())


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"^XMREST.*\n", "", text, flags=re.MULTILINE), "expected"),
    (lambda text: text.replace("XMP QN X VDD VDD sg13_lv_pmos", "XMP QN X VDD VDD sg13_lv_nmos"), "expected"),
    (lambda text: text.replace("XMN QN X VSS VSS sg13_lv_nmos w=", "XMN QN X VSS VSS sg13_lv_nmos w=0.5q wx="),
     "cannot read"),
    (lambda text: re.sub(r"(XMN .*) l=\S+", r"\1", text), "no w= or l="),
])
def test_read_sizes_rejects_a_garbled_schematic(edit, message):
    print(f"expecting '{message}'")
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_sizes(edit(schematic()))


def test_parse_length_units():
    assert sizing.parse_length("0.78u") == pytest.approx(0.78)
    assert sizing.parse_length("780n") == pytest.approx(0.78)
    assert sizing.parse_length("7.8e-7") == pytest.approx(0.78)


@pytest.mark.parametrize("name, width, length, problem", [
    ("XMPASS", 0.785, 0.30, "W"),
    ("XMPASS", 0.295, 0.30, "W"),
    ("XMP", 1.295, 0.13, "W"),
    ("XMREST", 0.295, 1.00, "W"),
    ("XMN", 0.78, 0.125, "L"),
    ("XMREST", 0.30, 1.005, "L"),
    ("XMN", 0.7825, 0.30, "W"),
    ("XMN", 0.50, 0.3025, "grid"),
])
def test_sizes_just_past_each_limit(name, width, length, problem):
    found = sizing.size_problems(sizing.read_sizes(schematic(**{name: (width, length)})))
    print(name, width, length, found)
    assert len(found) >= 1 and any(problem in item for item in found)


@pytest.mark.parametrize("name, width, length", [
    ("XMPASS", 0.78, 0.13), ("XMPASS", 0.30, 1.00), ("XMP", 1.29, 0.13), ("XMREST", 0.30, 1.00),
])
def test_sizes_at_each_limit(name, width, length):
    assert sizing.size_problems(sizing.read_sizes(schematic(**{name: (width, length)}))) == []


def test_resize_changes_only_sizes():
    text = schematic()
    changed = sizing.resize(text, {"XMP": (0.45, 0.2)})
    differences = [(old, new) for old, new in zip(text.splitlines(), changed.splitlines()) if old != new]
    assert len(differences) == 1
    assert differences[0][1].split()[:6] == differences[0][0].split()[:6]
    assert "w=0.450u l=0.200u" in differences[0][1]


# judgement of a trial, just past each threshold

@pytest.mark.parametrize("bench, x_end, qn_end, written", [
    (BENCH1, 0.9 * VDD, 0.1 * VDD, True),
    (BENCH1, 0.9 * VDD - 1e-4, 0.0, False),
    (BENCH1, VDD, 0.1 * VDD + 1e-4, False),
    (BENCH0, 0.5 * VDD, 0.9 * VDD, True),
    (BENCH0, 0.5 * VDD + 1e-4, VDD, False),
    (BENCH0, 0.0, 0.9 * VDD - 1e-4, False),
])
def test_is_written_thresholds(bench, x_end, qn_end, written):
    assert sizing.is_written(bench, sizing.Trial(0, 1e-9, 1e-9, x_end, qn_end), VDD) is written


# bisection replay

@pytest.mark.parametrize("bench", [BENCH1, BENCH0])
def test_replay_finds_the_threshold(bench):
    trials = bisection_trials(bench, 0.355e-9)
    least, greatest = sizing.replay_bisection(bench, trials, VDD)
    print(bench, least, greatest)
    assert greatest < 0.355e-9 <= least
    assert least - greatest <= sizing.WIDTH_MAX / 2 ** sizing.STEPS * 1.0001


def test_replay_of_a_cell_that_never_writes():
    trials = bisection_trials(BENCH1, 1.0)
    assert len(trials) == 1
    assert sizing.replay_bisection(BENCH1, trials, VDD) == (None, sizing.WIDTH_MAX)


@pytest.mark.parametrize("change, message", [
    (lambda trials: trials[:-1], "expected 13 trials"),
    (lambda trials: trials[:5] + [replace(trials[5], width=trials[5].width * 1.01,
                                          clock_width=trials[5].width * 1.01)] + trials[6:], "bisection gives"),
    (lambda trials: [replace(trials[0], step=1)] + trials[1:], "numbered"),
    (lambda trials: [replace(trials[0], clock_width=trials[0].width + 1.01e-12)] + trials[1:], "CLK was high"),
    (lambda trials: [replace(trials[0], x_end=0.0, qn_end=VDD)] + trials[1:], "expected 1 trials"),
])
def test_replay_rejects_a_broken_sequence(change, message):
    print(f"expecting '{message}'")
    with pytest.raises(sizing.SizingError, match=message):
        sizing.replay_bisection(BENCH1, change(bisection_trials(BENCH1, 0.355e-9)), VDD)


def test_replay_accepts_a_clock_width_within_tolerance():
    trials = bisection_trials(BENCH1, 0.355e-9)
    trials[0] = replace(trials[0], clock_width=trials[0].width + 0.99e-12)
    assert sizing.replay_bisection(BENCH1, trials, VDD)[0] is not None


@pytest.mark.parametrize("order", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_least_written_and_greatest_failed_in_both_orders(order):
    trials = [sizing.Trial(index, width, width, 0, 0) for index, width in enumerate(order)]
    assert sizing.least_written(trials, [True, True]) == 1e-9
    assert sizing.greatest_failed(trials, [False, False]) == 2e-9
    assert sizing.least_written(trials, [False, False]) is None


# worst of several corners

@pytest.mark.parametrize("order", [(0.3e-9, 0.2e-9), (0.2e-9, 0.3e-9)])
def test_slowest_write_in_both_orders(order):
    items = [figures(min_width=width) for width in order]
    assert sizing.slowest_write(items).min_width == 0.3e-9


@pytest.mark.parametrize("order", [(0.3e-9, None), (None, 0.3e-9)])
def test_a_write_that_never_happens_is_the_slowest(order):
    items = [figures(min_width=width) for width in order]
    assert sizing.slowest_write(items).min_width is None


@pytest.mark.parametrize("order", [(0.19, 0.36), (0.36, 0.19)])
def test_least_margin_in_both_orders(order):
    items = [figures(margin=margin) for margin in order]
    assert sizing.least_margin(items).margin == 0.19


# judged limits

@pytest.mark.parametrize("changes, failed", [
    ({"min_width": sizing.WRITE1_PULSE_LIMIT}, False),
    ({"min_width": sizing.WRITE1_PULSE_LIMIT * 1.001}, True),
    ({"min_width": None}, True),
    ({"holds": False}, True),
])
def test_write1_limits(changes, failed):
    found = sizing.problems(figures(**changes))
    print(changes, found)
    assert bool(found) is failed


@pytest.mark.parametrize("margin, failed", [(1e-4, False), (0.0, True), (-1e-4, True)])
def test_write0_margin_limit(margin, failed):
    found = sizing.problems(figures(BENCH0, margin=margin, min_width=1e-10))
    assert bool(found) is failed


@pytest.mark.parametrize("hold_x, hold_qn, holds", [
    (0.9 * VDD, 0.1 * VDD, True),
    (0.9 * VDD - 1e-4, 0.0, False),
    (VDD, 0.1 * VDD + 1e-4, False),
])
def test_hold_limit(hold_x, hold_qn, holds):
    values = {"vm": 0.47, "x_pass": 0.8, "hold_x": hold_x, "hold_qn": hold_qn}
    output = sizing.Output(values, bisection_trials(BENCH1, 0.355e-9))
    assert sizing.evaluate(BENCH1, TYP, output).holds is holds


# kit and deck set-up

def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sizing.SizingError, match="missing kit file"):
        sizing.kit_paths()


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sizing.SizingError, match="PDK_ROOT"):
        sizing.kit_paths()


def test_apply_settings_needs_each_line_once():
    deck = (sizing.BENCHES / f"{BENCH1}.cir").read_text()
    assert "set steps = 3\n" in sizing.apply_settings(deck, {"steps": 3})
    with pytest.raises(sizing.SizingError, match="exactly once"):
        sizing.apply_settings(deck, {"seed": 1})


# real ngspice runs at typ

def run_write1(folder, settings):
    deck = sizing.prepare_run(BENCH1, TYP, schematic(), folder, settings)
    output = sizing.parse_output(BENCH1, *sizing.run_ngspice(deck))
    figures = sizing.evaluate(BENCH1, TYP, output, float(settings["width_max"]), settings["steps"])
    return figures, output


def test_ngspice_error_fails(tmp_path):
    print("running a deck whose cell is missing")
    deck = sizing.prepare_run(BENCH1, TYP, schematic(), tmp_path / "broken", {"steps": 0})
    (deck.parent / "jl_latch4t_1.spice").unlink()
    with pytest.raises(sizing.SizingError, match="exited with|ngspice reported"):
        sizing.parse_output(BENCH1, *sizing.run_ngspice(deck))


def test_measurement_that_does_not_trigger_fails(tmp_path):
    print("running a deck whose VM measurement cannot trigger")
    deck = (sizing.BENCHES / f"{BENCH1}.cir").read_text()
    deck = deck.replace("when v(qnvm)=v(xvm.x)", "when v(qnvm)=5")
    assert "when v(qnvm)=5" in deck
    path = sizing.prepare_run(BENCH1, TYP, schematic(), tmp_path / "untriggered", {"steps": 0}, deck=deck)
    with pytest.raises(sizing.SizingError, match="ngspice reported|not a number"):
        sizing.parse_output(BENCH1, *sizing.run_ngspice(path))


def test_shortest_write_pulse_against_single_pulses(tmp_path):
    # Bisect at typ with a short range, then run single pulses 20% either side.
    # A factor of two, or the wrong bisection bound, puts one of them on the wrong side.
    settings = {"width_max": 1e-9, "steps": 7}
    print(f"bisecting the write of a 1 at typ with {settings}")
    found, _ = run_write1(tmp_path / "bisect", settings)
    print(f"shortest pulse {found.min_width * 1e12:.1f} ps, longest failed {found.max_fail * 1e12:.1f} ps")
    assert found.min_width is not None and found.max_fail is not None
    assert found.min_width - found.max_fail <= settings["width_max"] / 2 ** settings["steps"] * 1.0001

    for factor, written in ((0.8, False), (1.2, True)):
        width = factor * found.min_width
        single, output = run_write1(tmp_path / f"single_{factor}", {"width_max": f"{width:.6e}", "steps": 0})
        trial = output.trials[0]
        print(f"single pulse {width * 1e12:.1f} ps: X {trial.x_end:.3f} V, QN {trial.qn_end:.3f} V")
        assert sizing.is_written(BENCH1, trial, VDD) is written
        assert abs(trial.clock_width - width) < sizing.CLOCK_WIDTH_TOLERANCE


def test_switching_threshold_against_an_operating_point(tmp_path):
    # Force X to the VM that the DC sweep found, then QN must equal it within 5 mV.
    print("finding VM at typ")
    found, _ = run_write1(tmp_path / "vm", {"width_max": 1e-9, "steps": 0})
    deck = (
        "jl_latch4t_1 test: QN at X = VM\n"
        ".include corner.inc\n"
        "Vdd vdd 0 {vdd}\nVss vss 0 0\nVlo lo 0 0\n"
        f"Vx xvm.x 0 {found.vm:.6f}\n"
        "xvm lo lo qnvm vdd vss jl_latch4t_1\n"
        ".control\nset num_threads = 1\nop\nlet qn = v(qnvm)\necho \"check.qn = $&qn\"\nquit\n.endc\n.end\n"
    )
    path = sizing.prepare_run("check", TYP, schematic(), tmp_path / "op", deck=deck)
    stdout, stderr, returncode = sizing.run_ngspice(path)
    assert returncode == 0 and "rror" not in stderr
    values = re.findall(r"^check\.qn = (\S+)$", stdout, re.MULTILINE)
    assert len(values) == 1, stdout
    qn = float(values[0])
    print(f"VM {found.vm:.4f} V, QN at that X {qn:.4f} V")
    assert abs(qn - found.vm) < 5e-3
