# pass_sta bench: OpenSTA with the usage constraints against ngspice at the pass inputs

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jolatch import pass_sta as ps

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
SDC = ROOT / "lib" / "jolatch.sdc"

REPORT = """Startpoint: IN_0 (input port clocked by virtual)
Endpoint: OUT_0 (output port clocked by virtual)
Path Group: virtual
Path Type: max

     Delay       Time   Description
---------------------------------------------------------------
   0.00000    0.00000   clock virtual (rise edge)
   0.00000    0.00000 v IN_0 (in)
   0.04614    0.04614 ^ c0_s0/Y (sg13g2_inv_1)
   0.01500    0.06114 ^ c0_s1/Y (jl_tgsel_1)
   0.00000    0.06114 ^ OUT_0 (out)
              0.06114   data arrival time

 100.00000  100.00000   clock virtual (rise edge)
            100.00000   data required time
---------------------------------------------------------------
            100.00000   data required time
             -0.06114   data arrival time
---------------------------------------------------------------
             99.93886   slack (MET)
"""

CASE = ps.Case("inv_1>tgsel.A0", "input", (ps.DRIVERS["inv_1"], ps.SINKS["tgsel.A0"]), True)


def marked(reports):
    return "".join(f"REPORT {k} {e} {l}\n{text}END\n" for (k, e, l), text in reports.items())


# Judge one point

def test_just_past_ten_percent_optimistic_fails():
    print("OpenSTA 89.9 ps against ngspice 100 ps")
    assert not ps.holds(0.0899, 0.100)


def test_ten_percent_optimistic_holds():
    assert ps.holds(0.0900, 0.100)


def test_pessimistic_holds_however_far():
    assert ps.holds(0.250, 0.100)


def test_a_delay_that_is_not_positive_fails():
    with pytest.raises(ps.PassStaError, match="not positive"):
        ps.holds(0.05, 0.0)


# Describe the paths

def test_cases_cover_every_driver_and_pass_input_and_the_mux41_chains():
    cases = ps.all_cases()
    kinds = [case.kind for case in cases]
    print({kind: kinds.count(kind) for kind in set(kinds)})
    assert kinds.count("input") == 20 and kinds.count("driver") == 20 and kinds.count("chain") == 4
    assert len({case.name for case in cases}) == len(cases)


@pytest.mark.parametrize("name, edge, start", [
    ("inv_1>tgsel.A0", "rise", "fall"),             # one inversion
    ("inv_1>tglatch.D", "rise", "rise"),            # two
    ("tglatchr>latch4t.D", "fall", "fall"),
])
def test_start_edge_follows_the_inversions(name, edge, start):
    case = next(case for case in ps.all_cases() if case.name == name)
    assert ps.start_edge(case, edge) == start


def test_a_chain_starts_at_its_clock_and_ends_at_its_port():
    cases = ps.chain_cases()
    parts = ps.build_circuit(cases)
    text = ps.verilog(parts)
    print(text)
    for part in parts:
        assert part.launch_pin.endswith("/CLK") and part.end.startswith("OUT_") and len(part.wires) == 2
    assert "sg13g2_buf_4" in text and text.count("jl_tgsel_1") == 4


def test_swept_loads_stop_at_the_limit():
    assert ps.swept_loads(0.02) == (0.001, 0.02)
    assert ps.swept_loads(0.0234) == (0.001, 0.0234)
    assert ps.swept_loads(0.0235) == (0.001, 0.0234, 0.0235)
    with pytest.raises(ps.PassStaError, match="not positive"):
        ps.swept_loads(0.0)


def test_liberty_pins_are_read_and_a_missing_one_fails():
    cells = ps.liberty_groups(ROOT / "lib" / "jolatch_typ_1p20V_25C.lib")
    assert 0.001 < ps.pin_capacitance(cells, "jl_tgsel_1", "A0") < 0.02
    assert ps.max_capacitance(cells, "jl_tgsel_1", "Y") == pytest.approx(0.02)
    with pytest.raises(ps.PassStaError, match="no pin"):
        ps.pin_capacitance(cells, "jl_tgsel_1", "B")
    with pytest.raises(ps.PassStaError, match="not in the Liberty"):
        ps.pin_capacitance(cells, "jl_tgsel_2", "A0")
    with pytest.raises(ps.PassStaError, match="missing"):
        ps.liberty_groups(ROOT / "lib" / "nokit.lib")


# Read OpenSTA's reports

def test_parse_arrival_reads_the_path():
    assert ps.parse_arrival(REPORT, "IN_0", "OUT_0") == pytest.approx(0.06114)


@pytest.mark.parametrize("report", [
    "",
    "Error: no paths found\n",
    REPORT.replace("0.06114   data arrival time", "0.061x4   data arrival time"),
    REPORT.replace("-0.06114   data arrival time", "-0.07114   data arrival time"),
    REPORT.replace("Startpoint: IN_0", "Startpoint: c0_s0/A"),
    REPORT.replace("Endpoint: OUT_0", "Endpoint: OUT_1"),
])
def test_parse_arrival_fails_on_a_garbled_or_other_report(report):
    with pytest.raises(ps.PassStaError):
        ps.parse_arrival(report, "IN_0", "OUT_0")


def test_parse_sta_fails_on_a_missing_or_repeated_report():
    cases, loads = [CASE], (0.001, 0.02)
    parts = ps.build_circuit(cases)
    reports = {(0, e, l): REPORT for e in ps.EDGES for l in range(2)}
    assert len(ps.parse_sta(marked(reports), cases, parts, loads)) == 4
    with pytest.raises(ps.PassStaError, match="twice"):
        ps.parse_sta(marked(reports) + marked({(0, "rise", 0): REPORT}), cases, parts, loads)
    del reports[(0, "fall", 1)]
    with pytest.raises(ps.PassStaError, match="missing"):
        ps.parse_sta(marked(reports), cases, parts, loads)


def test_parse_spice_fails_on_a_failed_repeated_or_missing_measurement():
    expected = [(0, 0, 0, 0), (1, 0, 0, 0)]
    rows = ps.parse_spice("RESULT 0 0 0 0 7.0e-11\nRESULT 1 0 0 0 7.2e-11\n", expected)
    assert rows[(1, 0, 0, 0)] == pytest.approx(0.072)
    with pytest.raises(ps.PassStaError, match="incomplete"):
        ps.parse_spice("RESULT 0 0 0 0\nRESULT 1 0 0 0 7.2e-11\n", expected)
    with pytest.raises(ps.PassStaError, match="missing"):
        ps.parse_spice("RESULT 0 0 0 0 7.0e-11\n", expected)
    with pytest.raises(ps.PassStaError, match="twice"):
        ps.parse_spice("RESULT 0 0 0 0 7.0e-11\nRESULT 0 0 0 0 7.1e-11\n", [(0, 0, 0, 0)])
    with pytest.raises(ps.PassStaError, match="garbled"):
        ps.parse_spice("RESULT 0 0 0 0 seven\n", [(0, 0, 0, 0)])
    with pytest.raises(ps.PassStaError, match="not a positive"):
        ps.parse_spice("RESULT 0 0 0 0 -7.0e-11\n", [(0, 0, 0, 0)])


# Picks, in either order

@pytest.mark.parametrize("levels", [(0.070, 0.075), (0.075, 0.070)])
def test_slowest_side_takes_the_slower_level_in_either_order(levels):
    cases, loads = [CASE], (0.001,)
    parts = ps.build_circuit(cases)
    rows = {(0, level, e, 0): 0.05 for level in (0, 1) for e in range(2)}
    rows[(0, 0, 1, 0)], rows[(0, 1, 1, 0)] = levels
    found = ps.slowest_side(rows, cases, parts, loads)
    assert found[(0, "fall", 0)] == 0.075
    assert found[(0, "rise", 0)] == 0.05


def point(error, kind="input", case="inv_1>tgsel.A0", corner="typ", sta=None, spice=0.100):
    return ps.Point(corner, case, kind, "rise", 0.001, sta if sta is not None else spice * (1 + error), spice)


@pytest.mark.parametrize("errors", [(-0.13, -0.05), (-0.05, -0.13)])
def test_most_optimistic_point_in_either_order(errors):
    worst = ps.most_optimistic([point(error) for error in errors])
    assert worst.error == pytest.approx(-0.13)


def test_no_point_fails():
    with pytest.raises(ps.PassStaError, match="no point"):
        ps.most_optimistic([])


@pytest.mark.parametrize("order", [0, 1])
def test_figures_take_the_worst_of_each_kind_in_either_order(order):
    points = [point(-0.02), point(-0.09), point(0.30, "chain"), point(-0.04, "chain"), point(-0.60, "driver")]
    if order:
        points.reverse()
    found = ps.figures(points)
    print(found)
    assert found == pytest.approx({"inputs_error_pct": -9.0, "chains_error_pct": -4.0})
    with pytest.raises(ps.PassStaError, match="no point"):
        ps.figures([p for p in points if p.kind != "chain"])


def test_needed_derate_by_hand():
    # OpenSTA 60 ps at derate 1 and 110 ps at 2: 10 ps not derated and 50 ps derated. Holding
    # 90 % of ngspice's 100 ps needs 10 + 50 d >= 90, so d = 1.6.
    plain = [point(0, sta=0.060)]
    probe = [point(0, sta=0.110)]
    assert ps.needed_derate(plain, probe) == pytest.approx(1.6)


@pytest.mark.parametrize("order", [0, 1])
def test_needed_derate_takes_the_larger_in_either_order(order):
    plain = [point(0, sta=0.060), point(0, case="inv_1>tglatch.D", sta=0.080)]
    probe = [point(0, sta=0.110), point(0, case="inv_1>tglatch.D", sta=0.160)]
    if order:
        plain.reverse(), probe.reverse()
    assert ps.needed_derate(plain, probe) == pytest.approx(1.6)


def test_needed_derate_fails_where_the_derate_does_not_reach():
    with pytest.raises(ps.PassStaError, match="does not reach"):
        ps.needed_derate([point(0, sta=0.060)], [point(0, sta=0.060)])
    with pytest.raises(ps.PassStaError, match="differ"):
        ps.needed_derate([point(0, sta=0.060)], [point(0, case="x", sta=0.120)])
    with pytest.raises(ps.PassStaError, match="same points"):
        ps.needed_derate([point(0, sta=0.060)], [])


# Run as signoff's command

def test_signoff_mode_refuses_an_unknown_corner_or_supply(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    assert ps.main(["--signoff"]) == 2
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    assert ps.main(["--signoff"]) == 2
    print(capsys.readouterr().err)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ps.PassStaError, match="no extracted netlist"):
        ps.netlist_paths(tmp_path, [CASE])


# Run OpenSTA on the bench's netlist with and without the usage constraints

def sta_arrivals(tmp_path, cases, constraints, derate=None):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    loads, capacitances = ps.corner_setup("typ", ROOT / "lib", cases)
    parts = ps.build_circuit(cases)
    netlist = tmp_path / "pass_sta.v"
    netlist.write_text(ps.verilog(parts))
    label = "plain" if constraints is None else "sdc"
    script = ps.sta_script("typ", ROOT / "lib", netlist, cases, parts, loads, capacitances, constraints, derate)
    return ps.parse_sta(ps.run_sta(script, tmp_path / label), cases, parts, loads)


def test_constraints_derate_the_pass_paths_and_nothing_else(tmp_path):
    derate = float(next(line.split()[2] for line in SDC.read_text().splitlines()
                        if line.startswith("set jolatch_pass_derate ")))
    cases = [CASE, next(c for c in ps.driver_cases() if c.name == "inv_1>C(tgsel.A0)"),
             next(c for c in ps.chain_cases() if c.name.endswith("buf_4"))]
    plain = sta_arrivals(tmp_path, cases, None)
    judged = sta_arrivals(tmp_path, cases, SDC)
    for key in plain:
        print(cases[key[0]].name, key[1:], f"{plain[key] * 1e3:.2f} ps -> {judged[key] * 1e3:.2f} ps, "
              f"ratio {judged[key] / plain[key]:.3f}")
    # The inverter and the selector are both derated, the lone inverter not at all, and the
    # chain's kit buf_4 not, so its ratio lies between
    assert judged[(0, "rise", 0)] / plain[(0, "rise", 0)] == pytest.approx(derate, rel=1e-3)
    assert judged[(1, "rise", 0)] == pytest.approx(plain[(1, "rise", 0)], rel=1e-6)
    assert 1.05 < judged[(2, "rise", 0)] / plain[(2, "rise", 0)] < derate - 0.02


# One point against a separate deck

def separate_deck(tmp_path, side):
    """A plain deck: the kit inverter drives A0 of a selector held open, with A1 at the side level.
    The subcircuits take the port order of their extracted netlists."""
    root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    deck = f"""* pass_sta second simulation
.lib {root / 'models' / 'cornerMOSlv.lib'} mos_tt
.include {EXTRACTED / 'sg13g2_inv_1.spice'}
.include {EXTRACTED / 'jl_tgsel_1.spice'}
.temp 25
.option noinit klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16
VVDD VDD 0 1.2
VVSS VSS 0 0
Xinv DRIVE IN VDD VSS sg13g2_inv_1
Xsel DRIVE SIDE S SN Y VDD VSS jl_tgsel_1
VIN IN 0 PWL(0 1.2 1n 1.2 {1 + ps.INPUT_SLEW_NS / 0.6}n 0)
VSIDE SIDE 0 {side * 1.2}
VS S 0 0
VSN SN 0 1.2
CL Y 0 1f
.tran 2p 5n
.meas tran delay trig v(IN) val=0.6 fall=1 targ v(Y) val=0.6 rise=1
.end
"""
    (tmp_path / "second.sp").write_text(deck)
    shutil.copy(root / ".spiceinit", tmp_path)
    done = subprocess.run(["ngspice", "-b", "second.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2"), timeout=600)
    found = [line for line in done.stdout.splitlines() if line.strip().startswith("delay")]
    assert len(found) == 1, done.stdout[-2000:]
    return float(found[0].split("=")[1].split()[0]) * 1e9


def test_one_point_agrees_with_a_separate_deck(tmp_path):
    for name in ("sg13g2_inv_1.spice", "jl_tgsel_1.spice"):
        assert (EXTRACTED / name).exists(), f"no {name}; run make extract"
    cases = [CASE]
    netlists = ps.netlist_paths(EXTRACTED, cases)
    points = ps.run_corner("typ", netlists, ROOT / "lib", tmp_path / "bench", cases)["sdc"]
    rise = next(p for p in points if p.edge == "rise" and p.load_pf == 0.001).spice_ns
    fall = next(p for p in points if p.edge == "fall" and p.load_pf == 0.001).spice_ns
    second = max(separate_deck(tmp_path, side) for side in (0, 1))
    print(f"A0 rise at 1 fF: bench {rise * 1e3:.2f} ps, separate deck {second * 1e3:.2f} ps, fall {fall * 1e3:.2f} ps")
    assert rise == pytest.approx(second, rel=0.03)
    assert abs(rise - fall) > 0.05 * rise            # the edges differ, so a swap would show
