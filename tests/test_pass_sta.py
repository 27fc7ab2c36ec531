# pass_sta bench: OpenSTA against ngspice through the selector's pass inputs

import shutil
from pathlib import Path

import pytest

from jolatch import pass_sta as ps

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"

REPORT = """Startpoint: IN0 (input port clocked by virtual)
Endpoint: Y0 (output port clocked by virtual)
Path Group: virtual
Path Type: max

     Delay       Time   Description
---------------------------------------------------------------
   0.00000    0.00000   clock virtual (rise edge)
   0.00000    0.00000 v IN0 (in)
   0.04614    0.04614 ^ driver0/Y (sg13g2_inv_1)
   0.01500    0.06114 ^ dut0/Y (jl_tgsel_1)
   0.00000    0.06114 ^ Y0 (out)
              0.06114   data arrival time

 100.00000  100.00000   clock virtual (rise edge)
            100.00000   data required time
---------------------------------------------------------------
            100.00000   data required time
             -0.06114   data arrival time
---------------------------------------------------------------
             99.93886   slack (MET)
"""


def marked(reports):
    return "".join(f"REPORT {p} {e} {l}\n{text}END\n" for (p, e, l), text in reports.items())


# Judge one point

def test_just_past_ten_percent_optimistic_fails():
    print("OpenSTA 89.9 ps against ngspice 100 ps")
    assert not ps.holds(0.0899, 0.100)


def test_ten_percent_optimistic_holds():
    assert ps.holds(0.0900, 0.100)


def test_pessimistic_holds_however_far():
    print("OpenSTA 250 ps against ngspice 100 ps")
    assert ps.holds(0.250, 0.100)


def test_a_delay_that_is_not_positive_fails():
    with pytest.raises(ps.PassStaError, match="not positive"):
        ps.holds(0.05, 0.0)


# Read OpenSTA's reports

def test_parse_arrival_reads_the_path():
    assert ps.parse_arrival(REPORT) == pytest.approx(0.06114)


@pytest.mark.parametrize("report", [
    "",
    "Error: no paths found\n",
    REPORT.replace("0.06114   data arrival time", "0.061x4   data arrival time"),
    REPORT.replace("-0.06114   data arrival time", "-0.07114   data arrival time"),
    REPORT.replace("Startpoint: IN0", "Startpoint: driver0/A"),
])
def test_parse_arrival_fails_on_a_garbled_report(report):
    with pytest.raises(ps.PassStaError):
        ps.parse_arrival(report)


def test_parse_sta_fails_on_a_missing_report():
    loads = (0.001, 0.002)
    reports = {(p, e, l): REPORT for p in ps.PASS_INPUTS for e in ps.EDGES for l in loads}
    assert len(ps.parse_sta(marked(reports), loads)) == 8
    del reports[("A1", "fall", 0.002)]
    with pytest.raises(ps.PassStaError, match="missing"):
        ps.parse_sta(marked(reports), loads)


def test_parse_spice_fails_on_a_failed_measurement():
    expected = [(0, 0, 0, 0), (1, 0, 0, 0)]
    rows = ps.parse_spice("RESULT 0 0 0 0 7.0e-11\nRESULT 1 0 0 0 7.2e-11\n", expected)
    assert rows[(1, 0, 0, 0)] == pytest.approx(0.072)
    with pytest.raises(ps.PassStaError, match="incomplete"):
        ps.parse_spice("RESULT 0 0 0 0\nRESULT 1 0 0 0 7.2e-11\n", expected)
    with pytest.raises(ps.PassStaError, match="missing"):
        ps.parse_spice("RESULT 0 0 0 0 7.0e-11\n", expected)


# Find the largest load

def point(load, sta, spice):
    return ps.Point("typ", "A0", "rise", load, sta, spice)


def test_largest_load_stops_at_the_first_load_that_fails():
    points = [point(0.001, 0.095, 0.100), point(0.002, 0.091, 0.100),
              point(0.003, 0.089, 0.100), point(0.004, 0.120, 0.100)]
    assert ps.largest_load(points) == 0.002


def test_largest_load_is_none_when_the_lightest_fails():
    assert ps.largest_load([point(0.001, 0.080, 0.100), point(0.002, 0.120, 0.100)]) is None


def test_liberty_limit_reads_the_selector():
    for corner in ps.CORNERS:
        limit = ps.liberty_limit(ROOT / "lib", corner)
        print(f"{corner}: Y max_capacitance {limit} pF")
        assert 0 < limit <= 0.3


# Run the bench at the Liberty's limit

def test_bench_runs_and_reports_every_corner(tmp_path):
    for name in (ps.DRIVER, ps.CELL):
        assert (EXTRACTED / f"{name}.spice").exists(), \
            f"no {name} netlist; run signoff extract signoff/jolatch.toml {name}"
    assert shutil.which("ngspice") and shutil.which("sta")
    netlists = {name: EXTRACTED / f"{name}.spice" for name in (ps.DRIVER, ps.CELL)}
    for corner in ps.CORNERS:
        load = ps.liberty_limit(ROOT / "lib", corner)
        points = ps.run_corner(corner, netlists, ROOT / "lib", tmp_path / corner, (0.001, load))
        assert len(points) == 2 * len(ps.PASS_INPUTS) * len(ps.EDGES)
        for p in points:
            print(f"{corner} {p.pass_input} {p.edge} {p.load_pf} pF: OpenSTA {p.sta_ns * 1e3:.1f} ps, "
                  f"ngspice {p.spice_ns * 1e3:.1f} ps, {p.error * 100:+.1f} %")
            assert 0.005 < p.spice_ns < 1.0 and 0.005 < p.sta_ns < 1.0


# Picks, in either order

@pytest.mark.parametrize("levels", [(0.070, 0.075), (0.075, 0.070)])
def test_slowest_side_takes_the_slower_level_in_either_order(levels):
    loads = (0.001,)
    rows = {(p, level, e, 0): 0.05 for p in range(len(ps.PASS_INPUTS)) for level in (0, 1) for e in range(2)}
    rows[(0, 0, 1, 0)], rows[(0, 1, 1, 0)] = levels
    found = ps.slowest_side(rows, loads)
    print(levels, found[("A0", "fall", 0.001)])
    assert found[("A0", "fall", 0.001)] == 0.075
    assert found[("A0", "rise", 0.001)] == 0.05


@pytest.mark.parametrize("errors", [(-0.13, -0.05), (-0.05, -0.13)])
def test_most_optimistic_point_in_either_order(errors):
    points = [point(0.001, 0.100 * (1 + error), 0.100) for error in errors]
    worst = ps.most_optimistic(points)
    print(errors, worst.error)
    assert worst.error == pytest.approx(-0.13)


def test_no_point_fails():
    with pytest.raises(ps.PassStaError, match="no point"):
        ps.most_optimistic([])


def test_parse_spice_rejects_a_repeated_result():
    with pytest.raises(ps.PassStaError, match="printed twice"):
        ps.parse_spice("RESULT 0 0 0 0 7.0e-11\nRESULT 0 0 0 0 7.1e-11\n", [(0, 0, 0, 0)])


# One point against a separate deck

def separate_deck(tmp_path, side):
    """A plain deck: the kit inverter drives A0 of a selector held open, with A1 at the side level.
    The subcircuits take the port order of their extracted netlists."""
    import os
    import subprocess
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
    from jolatch.characterise import CORNERS, run_deck
    netlists = (EXTRACTED / "sg13g2_inv_1.spice", EXTRACTED / "jl_tgsel_1.spice")
    deck, expected = ps.spice_deck(CORNERS["typ"], *netlists, loads=(0.001,))
    rows = ps.parse_spice(run_deck(deck, tmp_path / "bench"), expected)
    rise = ps.slowest_side(rows, (0.001,))[("A0", "rise", 0.001)]
    fall = ps.slowest_side(rows, (0.001,))[("A0", "fall", 0.001)]
    second = max(separate_deck(tmp_path, side) for side in (0, 1))
    print(f"A0 rise at 1 fF: bench {rise * 1e3:.2f} ps, separate deck {second * 1e3:.2f} ps, fall {fall * 1e3:.2f} ps")
    assert rise == pytest.approx(second, rel=0.03)
    assert abs(rise - fall) > 0.05 * rise            # the edges differ, so a swap would show
