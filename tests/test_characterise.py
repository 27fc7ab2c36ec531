# Characteriser, Liberty writer and specify generator

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jolatch import characterise as ch
from jolatch.arcs import CELL_ARCS, LOADS_PF, SLEWS_NS, Scenario
from jolatch.liberty import LibertyError, energy_grid, leakage_when, worst_grid
from jolatch.specify import SpecifyError, rewrite_model, BEGIN, END

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"


def grid_rows(scenarios, values):
    """Rows for every grid point, one constant tuple per scenario."""
    rows = {}
    for number in range(len(scenarios)):
        for i in range(len(SLEWS_NS)):
            for j in range(len(LOADS_PF)):
                rows[(number, i, j)] = values[number]
    return rows


# Parse RESULT lines

def test_parse_results_reads_rows():
    text = "noise\nRESULT 0 1 2 1.5e-11 2e-11\nRESULT 0 1 3 1e-11 3e-11\n"
    rows = ch.parse_results(text, 2, [(0, 1, 2), (0, 1, 3)])
    print(rows)
    assert rows[(0, 1, 2)] == (1.5e-11, 2e-11)


@pytest.mark.parametrize("text, message", [
    ("RESULT 0 1 2 1.5e-11\n", "incomplete"),
    ("RESULT 0 1 2 1.5e-11 abc\n", "garbled"),
    ("RESULT 0 1 2 1e-11 1e-11\nRESULT 0 1 2 1e-11 1e-11\n", "twice"),
    ("RESULT 0 1 3 1e-11 1e-11\n", "missing"),
    ("", "missing"),
])
def test_parse_results_fails(text, message):
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.parse_results(text, 2, [(0, 1, 2)])


# Pick the slowest side state

def test_worst_grid_takes_the_greatest_in_either_order():
    rise_a = Scenario({}, (), 0, "rise")
    rise_b = Scenario({"A1": 1}, (), 0, "rise")
    fall = Scenario({}, (), 1, "fall")
    for order in ((rise_a, rise_b, fall), (rise_b, rise_a, fall)):
        values = {0: (2e-11, 1e-11), 1: (3e-11, 4e-11), 2: (9e-11, 9e-11)}
        if order[0] is rise_b:
            values = {0: (3e-11, 4e-11), 1: (2e-11, 1e-11), 2: (9e-11, 9e-11)}
        rows = grid_rows(order, values)
        delay = worst_grid(rows, order, "rise", 0)
        slew = worst_grid(rows, order, "rise", 1)
        print(order[0].held, delay[0, 0], slew[0, 0])
        assert delay[3, 3] == pytest.approx(3e-11)
        assert slew[3, 3] == pytest.approx(4e-11)
        assert worst_grid(rows, order, "fall", 0)[0, 0] == pytest.approx(9e-11)


def test_worst_grid_fails_without_the_edge_or_a_point():
    rise = Scenario({}, (), 0, "rise")
    rows = grid_rows((rise,), {0: (1e-11, 1e-11)})
    with pytest.raises(LibertyError, match="no scenario makes the output fall"):
        worst_grid(rows, (rise,), "fall", 0)
    del rows[(0, 6, 6)]
    with pytest.raises(LibertyError, match="missing"):
        worst_grid(rows, (rise,), "rise", 0)


# Energy: supply charge less leakage, less C V^2 only where VDD charges the load

def test_energy_subtracts_the_load_only_when_supplied():
    vdd = 1.2
    load = LOADS_PF[2] * 1e-12
    charge = -(load * vdd + 5e-15)                  # C V plus 5 fC of internal charge
    for supplied, expected in ((True, 5e-15 * vdd), (False, (load * vdd + 5e-15) * vdd)):
        scenario = Scenario({}, (), 0, "rise", supplied=supplied)
        rows = grid_rows((scenario,), {0: (0, 0, charge, 0.0)})
        windows = {key: (1.0, 2.0) for key in rows}
        grid = energy_grid(rows, (scenario,), "rise", windows, vdd)
        print(supplied, grid[0, 2])
        assert grid[0, 2] == pytest.approx(expected * 1e12, rel=1e-6)


def test_energy_subtracts_leakage_over_the_window():
    scenario = Scenario({}, (), 1, "fall")
    rows = grid_rows((scenario,), {0: (0, 0, -2e-15, -1e-6)})
    windows = {key: (1.0, 2.0) for key in rows}     # 1 ns of 1 uA is 1 fC
    grid = energy_grid(rows, (scenario,), "fall", windows, 1.0)
    assert grid[0, 0] == pytest.approx(1e-15 * 1e12)


# Waveforms

def test_waveform_moves_complements_with_their_partners():
    cell_arcs = CELL_ARCS["jl_tglatch_1"]
    arc = cell_arcs.arcs[1]
    points, t0 = ch.waveform(arc.scenarios[0], arc.related, cell_arcs, 1.2, 0.1)
    print(points["CLK"], points["CLKN"])
    assert t0 > 0
    assert [t for t, _v in points["CLK"]] == [t for t, _v in points["CLKN"]]
    for (_t, clk), (_u, clkn) in zip(points["CLK"], points["CLKN"]):
        assert clk + clkn == pytest.approx(1.2)
    assert points["CLK"][-2] == (t0 + 0.1, 1.2)


def test_waveform_refuses_a_prelude_that_ends_off_the_start_level():
    cell_arcs = CELL_ARCS["jl_latch4t_1"]
    bad = Scenario({}, (("CLK", 1),), 0, "fall")
    with pytest.raises(ch.CharacteriseError, match="away from its start level"):
        ch.waveform(bad, "CLK", cell_arcs, 1.2, 0.1)


def test_leakage_condition_reads_the_stored_level_at_qn():
    cell_arcs = CELL_ARCS["jl_tglatch_1"]
    assert leakage_when(cell_arcs, {"D": 0, "CLK": 0, "stored": 1}) == "!D&!CLK&!QN"
    assert leakage_when(cell_arcs, {"D": 1, "CLK": 1, "stored": 1}) == "D&CLK&!QN"
    assert leakage_when(CELL_ARCS["jl_tgsel_1"], {"A0": 1, "A1": 0, "S": 1}) == "A0&!A1&S"


# Leakage: every stored node read back, and the operating point replaced where it loses one

def stored_lines(cell, values=None, vdd=1.2):
    """STORED lines of every leakage state of a cell at its levels, with values[(state, node)] instead."""
    values = values or {}
    lines = []
    for number, (_inputs, nodes) in enumerate(ch.leakage_states(CELL_ARCS[cell], vdd)):
        lines += [f"STORED {number} {node} {values.get((number, node), level * vdd)}" for node, level in nodes.items()]
    return "\n".join(lines)


def test_a_stored_level_just_inside_the_band_holds_and_just_outside_is_lost():
    cell_arcs = CELL_ARCS["jl_tglatch_1"]
    print([nodes for _inputs, nodes in ch.leakage_states(cell_arcs, 1.2)])
    assert ch.lost_nodes(stored_lines("jl_tglatch_1"), cell_arcs, 1.2) == {}
    # State 0 stores 0 and state 1 stores 1
    inside = {(0, "x"): 0.119, (1, "x"): 1.081}
    assert ch.lost_nodes(stored_lines("jl_tglatch_1", inside), cell_arcs, 1.2) == {}
    outside = {(0, "x"): 0.121, (1, "x"): 1.079}
    assert ch.lost_nodes(stored_lines("jl_tglatch_1", outside), cell_arcs, 1.2) == {0: [("x", 0.121)], 1: [("x", 1.079)]}


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("STORED 2 x 0.0", "STORED 2 x O.0"), "garbled"),
    (lambda text: text.replace("STORED 2 x 0.0", "STORED 2 x"), "garbled"),
    (lambda text: text.replace("STORED 2 x 0.0", "STORED 9 x 0.0"), "garbled"),
    (lambda text: text.replace("STORED 2 x 0.0\n", ""), "1 of 6 stored levels missing, first state 2"),
    (lambda text: text + "\nSTORED 0 x 0.0", "printed twice"),
    (lambda text: text.replace("STORED 2 x 0.0", "STORED 2 x -1"), "not measured"),
])
def test_a_damaged_stored_level_fails(damage, message):
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.lost_nodes(damage(stored_lines("jl_tglatch_1")), CELL_ARCS["jl_tglatch_1"], 1.2)


def leakage_text(cell, powers, lost=()):
    """A leakage deck's output: one power for each state, and each state in lost read back at the other rail."""
    values = {(number, node): (1 - level) * 1.2 for number, (_inputs, nodes) in
              enumerate(ch.leakage_states(CELL_ARCS[cell], 1.2)) if number in lost for node, level in nodes.items()}
    results = "\n".join(f"RESULT {number} 0 0 {power}" for number, power in enumerate(powers))
    return results + "\n" + stored_lines(cell, values)


@pytest.mark.parametrize("lost", [(0,), (5,)])
def test_leakage_takes_the_operating_point_where_it_holds_and_the_transient_elsewhere(lost):
    cell_arcs = CELL_ARCS["jl_tglatch_1"]
    standing = leakage_text("jl_tglatch_1", [1e-9] * 6, lost)
    held = leakage_text("jl_tglatch_1", [2e-9] * 6)
    rows, source = ch.leakage_rows(standing, held, cell_arcs, 1.2)
    print(lost, source)
    assert [rows[(number, 0, 0)][0] for number in range(6)] == [2e-9 if number in lost else 1e-9 for number in range(6)]
    assert [number for number, deck in source.items() if deck == "held"] == list(lost)
    with pytest.raises(ch.CharacteriseError, match=f"leakage state {lost[0]} loses 1 stored nodes 10 ns"):
        ch.leakage_rows(standing, leakage_text("jl_tglatch_1", [2e-9] * 6, lost), cell_arcs, 1.2)


def test_the_dynamic_latch_loses_its_node_at_the_operating_point_and_keeps_it_when_held(tmp_path):
    print("jl_tglatch_1 leakage at typ: the operating point loses the dynamic node, the transient keeps it")
    netlist = EXTRACTED / "jl_tglatch_1.spice"
    corner = ch.CORNERS["typ"]
    standing = ch.run_deck(ch.leakage_deck("jl_tglatch_1", corner, netlist), tmp_path / "standing")
    held = ch.run_deck(ch.held_deck("jl_tglatch_1", corner, netlist), tmp_path / "held")
    lost = ch.lost_nodes(standing, CELL_ARCS["jl_tglatch_1"], corner.vdd)
    print("lost at the operating point:", lost)
    assert sorted(lost) == [0, 1, 2]
    assert ch.lost_nodes(held, CELL_ARCS["jl_tglatch_1"], corner.vdd) == {}
    rows, source = ch.leakage_rows(standing, held, CELL_ARCS["jl_tglatch_1"], corner.vdd)
    assert [number for number, deck in source.items() if deck == "held"] == [0, 1, 2]
    # A state that both keep takes the operating point
    assert rows[(3, 0, 0)] == ch.parse_results(standing, 1, [(3, 0, 0)])[(3, 0, 0)]


def test_the_array_keeps_every_word_at_slow_and_a_deck_by_hand_agrees(tmp_path):
    print("jl_array4x8 leakage at slow: the operating point loses words 1 to 3, the held deck keeps all 32 bits;"
          " a deck by hand writes FF through the port")
    netlist = EXTRACTED / "jl_array4x8.spice"
    corner = ch.CORNERS["slow"]
    job = ch.Job("leakage", "jl_array4x8", "slow", str(netlist), str(tmp_path / "leakage"))
    _job, rows = ch.run_job(job)
    standing = (tmp_path / "leakage" / "ngspice.out").read_text()
    lost = ch.lost_nodes(standing, CELL_ARCS["jl_array4x8"], corner.vdd)
    print("lost at the operating point:", {number: len(nodes) for number, nodes in lost.items()})
    assert sorted(lost) == [1, 2, 3]
    models = ch.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    deck = (ROOT / "tests" / "cases" / "leakage" / "array_ones_by_hand.sp").read_text()
    output = ch.run_deck(deck.format(models=models, netlist=netlist.resolve()), tmp_path / "hand")
    found = dict(line.split()[1:] for line in output.splitlines() if line.startswith("HAND "))
    print(f"all words FF: characteriser {rows[(1, 0, 0)][0] * 1e9:.3f} nW, by hand {float(found['power']) * 1e9:.3f} nW")
    assert float(found["word2_bit5"]) > 0.9 * corner.vdd
    assert rows[(1, 0, 0)][0] == pytest.approx(float(found["power"]), rel=0.02)


# Specify blocks

MODEL = "module m (A, Y);\n  input A;\n  output Y;\n  assign Y = A;\nendmodule\n"


def test_specify_block_is_inserted_then_replaced():
    once = rewrite_model(MODEL, ["(A => Y) = (0.1000, 0.2000);"])
    twice = rewrite_model(once, ["(A => Y) = (0.3000, 0.4000);"])
    print(twice)
    assert twice.count(BEGIN) == 1 and twice.count(END) == 1
    assert "0.3000, 0.4000" in twice and "0.1000" not in twice
    assert twice.index(END) < twice.index("endmodule")


def test_specify_refuses_broken_models():
    with pytest.raises(SpecifyError, match="not its end"):
        rewrite_model(MODEL.replace("endmodule", BEGIN + "\nendmodule"), [])
    with pytest.raises(SpecifyError, match="exactly one module"):
        rewrite_model(MODEL + MODEL, [])


# One delay and one energy against a second simulation

def second_run(netlist, tmp_path, d_start, d_end, load, slew):
    """Plain deck with .meas in the netlist: jl_latch4t_1 transparent, D moves once."""
    vdd, ramp = 1.2, slew / 0.6
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    d0, d1 = d_start * vdd, d_end * vdd
    edge = "rise" if d_start == 0 else "fall"
    out = "fall" if d_start == 0 else "rise"
    deck = f"""* second simulation of jl_latch4t_1
.lib {models} mos_tt
.include {netlist}
.temp 25
.option noinit klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16
Xdut D CLK QN VDD VSS jl_latch4t_1
VVDD VDD 0 1.2
VVSS VSS 0 0
VCLK CLK 0 1.2
VD D 0 PWL(0 {d0} 2n {d0} {2 + ramp}n {d1})
CL QN 0 {load}p
.tran 5p 12n
.meas tran delay trig v(D) val=0.6 {edge}=1 targ v(QN) val=0.6 {out}=1
.meas tran charge integ i(VVDD) from=1.99n to=12n
.meas tran leak find i(VVDD) at=11.99n
.end
"""
    (tmp_path / "second.sp").write_text(deck)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path)
    done = subprocess.run(["ngspice", "-b", "second.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2"), timeout=600)
    values = {}
    for line in done.stdout.splitlines():
        parts = line.split("=")
        if len(parts) >= 2 and parts[0].strip() in ("delay", "charge", "leak"):
            values[parts[0].strip()] = float(parts[1].split()[0])
    assert set(values) == {"delay", "charge", "leak"}, done.stdout[-2000:]
    return values


def test_delay_and_energy_agree_with_a_second_simulation(tmp_path):
    netlist = EXTRACTED / "jl_latch4t_1.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing: run make extract first")
    corner = ch.CORNERS["typ"]
    job = ch.Job("table", "jl_latch4t_1", "typ", str(netlist), str(tmp_path / "char"), 0)
    _job, rows = ch.run_job(job)
    from jolatch.liberty import energy_grid as energy, worst_grid as worst
    arc = CELL_ARCS["jl_latch4t_1"].arcs[0]
    windows = ch.table_windows("jl_latch4t_1", corner, arc)
    i, j = 2, 4                                      # 0.174 ns and 0.108 pF
    rise = worst(rows, arc.scenarios, "rise", 0)[i, j]
    fall = worst(rows, arc.scenarios, "fall", 0)[i, j]
    rise_energy = energy(rows, arc.scenarios, "rise", windows, 1.2)[i, j]

    # Output rises when D falls: compare delay and energy with the plain deck
    second = second_run(netlist, tmp_path, 1, 0, LOADS_PF[j], SLEWS_NS[i])
    span = (12 - 1.99) * 1e-9
    second_energy = (-(second["charge"] - second["leak"] * span) * 1.2 - LOADS_PF[j] * 1e-12 * 1.44) * 1e12
    print(f"rise {rise * 1e12:.2f} ps against {second['delay'] * 1e12:.2f} ps, fall {fall * 1e12:.2f} ps")
    print(f"energy {rise_energy:.5f} pJ against {second_energy:.5f} pJ")
    assert rise == pytest.approx(second["delay"], rel=0.03)
    assert abs(rise - fall) > 0.1 * rise              # the edges differ, so a swap would show
    assert rise_energy == pytest.approx(second_energy, rel=0.10)


# Output load limit from the transition tables

def limit_tables(transition_at_load):
    grid = np.tile(np.array(transition_at_load), (len(SLEWS_NS), 1))
    grid[1:, :] += 5.0                              # slower input edges are not the output's own
    return {0: {"rise_transition": grid, "fall_transition": grid * 0.5}}


def test_output_limit_stops_just_past_max_transition():
    from jolatch.arcs import Arc
    from jolatch.liberty import output_limit
    arcs = (Arc("A", "Y", "positive_unate"),)
    at_limit = [0.1, 0.3, 0.6, 1.0, 1.8, 2.5074, 3.0]
    just_past = [0.1, 0.3, 0.6, 1.0, 1.8, 2.5075, 3.0]
    print(output_limit("jl_x", "Y", limit_tables(at_limit), arcs), output_limit("jl_x", "Y", limit_tables(just_past), arcs))
    assert output_limit("jl_x", "Y", limit_tables(at_limit), arcs) == LOADS_PF[5]
    assert output_limit("jl_x", "Y", limit_tables(just_past), arcs) == LOADS_PF[4]


def test_output_limit_fails_when_no_load_passes():
    from jolatch.arcs import Arc
    from jolatch.liberty import output_limit
    arcs = (Arc("A", "Y", "positive_unate"),)
    with pytest.raises(LibertyError, match="no load"):
        output_limit("jl_x", "Y", limit_tables([2.6] * 7), arcs)


@pytest.mark.parametrize("transitions, limit", [
    ([0.1] * 7, "bench"),
    ([0.1, 2.6, 2.6, 2.6, 2.6, 2.6, 2.6], "edges"),
])
def test_selector_output_takes_the_tighter_of_its_edges_and_its_bench(transitions, limit):
    from jolatch.arcs import Arc
    from jolatch.liberty import PASS_OUTPUT_LIMIT_PF, output_limit
    arcs = (Arc("A0", "Y", "positive_unate"),)
    found = output_limit("jl_tgsel_1", "Y", limit_tables(transitions), arcs)
    print(transitions[:2], found)
    assert found == (PASS_OUTPUT_LIMIT_PF[("jl_tgsel_1", "Y")] if limit == "bench" else LOADS_PF[0])


# ngspice's complaints void a deck, as in the constraint runs

@pytest.mark.parametrize("text", ["Error: no such vector d0\n", "doAnalyses: TRAN:  Timestep too small\n",
                                  "Warning from checkvalid: v(x) is not valid\n"])
def test_trouble_in_the_output_fails(text):
    with pytest.raises(ch.CharacteriseError, match="ngspice reported trouble"):
        ch.check_output("Circuit: * deck\n" + text + "RESULT 0 0 0 1e-11 1e-11 0 0\n")


def test_a_table_job_on_a_broken_netlist_fails(tmp_path):
    netlist = EXTRACTED / "jl_tgsel_1.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing: run make extract first")
    broken = tmp_path / "jl_tgsel_1.spice"
    broken.write_text(netlist.read_text().replace("sg13_lv_nmos", "nomodel"))
    job = ch.Job("pins", "jl_tgsel_1", "typ", str(broken), str(tmp_path / "run"))
    with pytest.raises(ch.CharacteriseError):
        ch.run_job(job)


def test_reuse_gives_the_last_output_only_for_the_same_deck_and_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "net.sp"
    netlist.write_text("R1 a 0 1k\n")
    deck = f"* reuse\n.include {netlist}\nV1 a 0 1\n.op\n.end\n"
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stamp").write_text(ch.deck_stamp(deck))
    (folder / "ngspice.out").write_text("the last output\n")
    monkeypatch.setenv("JOLATCH_REUSE", "1")
    assert ch.run_deck(deck, folder) == "the last output\n"
    print("same deck and netlist: the last output")
    netlist.write_text("R1 a 0 2k\n")
    assert ch.run_deck(deck, folder) != "the last output\n"
    print("changed netlist: run again")
    monkeypatch.delenv("JOLATCH_REUSE")
    (folder / "ngspice.out").write_text("the last output\n")
    assert ch.run_deck(deck, folder) != "the last output\n"
    print("without JOLATCH_REUSE: run again")
