# Block-cell arcs, constraints and Liberty

import re

import numpy as np
import pytest
from liberty.parser import parse_liberty

from jolatch import characterise as ch
from jolatch import constraints
from jolatch.arcs import BLOCK_GRID, CELL_ARCS
from jolatch.liberty import LibertyError, cell_group, header
from jolatch.specify import specify_lines

SLICE = "jl_slice4"
ARCS = CELL_ARCS[SLICE]


def word_of(levels):
    return levels["RS[0]"] + 2 * levels["RS[1]"]


def replay(scenario, related, start):
    """Stored words and Q before and after the related pin's edge, by the slice's logic."""
    levels = {pin: 0 for pin in ARCS.inputs}
    levels.update(scenario.held)
    levels[related] = start
    words = [None] * 4
    for pin, level in scenario.prelude:
        levels[pin] = level
        for word in range(4):
            if levels[f"WCK[{word}]"]:
                words[word] = levels["WD"]
    opened = [word for word in range(4) if levels[f"WCK[{word}]"]]
    before = levels["WD"] if word_of(levels) in opened else words[word_of(levels)]
    levels[related] = 1 - start
    for word in opened:
        words[word] = levels["WD"]
    opened = [word for word in range(4) if levels[f"WCK[{word}]"]]
    after = levels["WD"] if word_of(levels) in opened else words[word_of(levels)]
    return before, after, levels


# Scenarios make the edge they claim

@pytest.mark.parametrize("index", range(len(ARCS.arcs)))
def test_every_scenario_moves_q_the_stated_way(index):
    arc = ARCS.arcs[index]
    for scenario in arc.scenarios:
        before, after, levels = replay(scenario, arc.related, scenario.related_start)
        wanted = (0, 1) if scenario.output_edge == "rise" else (1, 0)
        print(arc.related, scenario.held, scenario.output_edge, before, after)
        assert (before, after) == wanted
        assert sum(levels[f"WCK[{word}]"] for word in range(4)) <= 1


def test_first_stage_reads_switch_the_other_selector_the_other_way():
    arc = ARCS.arcs[0]
    for scenario in arc.scenarios:
        _before, _after, levels = replay(scenario, arc.related, scenario.related_start)
        stored = replay_words(scenario)
        other = 2 if levels["RS[1]"] == 0 else 0
        was, now = stored[other + scenario.related_start], stored[other + 1 - scenario.related_start]
        path_was = stored[2 - other + scenario.related_start]
        print(scenario.output_edge, stored, was, now)
        assert was != now and was != path_was


def replay_words(scenario):
    """Levels each word holds at the end of a scenario's prelude."""
    levels, words = {"WD": 0}, [None] * 4
    for pin, level in scenario.prelude:
        levels[pin] = level
        for word in range(4):
            if levels.get(f"WCK[{word}]"):
                words[word] = levels["WD"]
    return words


def test_read_scenarios_cover_both_edges_from_both_levels():
    for arc in ARCS.arcs[:2]:
        seen = {(scenario.related_start, scenario.output_edge) for scenario in arc.scenarios}
        print(arc.related, sorted(seen))
        assert seen == {(0, "rise"), (0, "fall"), (1, "rise"), (1, "fall")}


def test_write_through_condition_names_the_open_addressed_word():
    arc = next(arc for arc in ARCS.arcs if arc.related == "WD")
    terms = arc.when.split("|")
    print(terms)
    assert terms[0] == "(WCK[0]&!RS[1]&!RS[0])" and terms[3] == "(WCK[3]&RS[1]&RS[0])"


# Pin states of a block

def test_pin_states_take_the_block_own_and_follow_complements():
    states = ch.legal_states(ARCS)
    print(states)
    assert len(states) == 2
    assert states[0]["WCKN[2]"] == 1 and states[1]["WCKN[2]"] == 0
    assert states[1]["RSN[1]"] == 0


def test_pin_states_that_miss_a_free_input_fail():
    from dataclasses import replace
    broken = replace(ARCS, pin_states=({"WD": 0},))
    with pytest.raises(ch.CharacteriseError, match="free inputs"):
        ch.legal_states(broken)


def test_sources_of_bus_bits_have_plain_names():
    assert ch.source("WCK[3]") == "VWCK_3_"
    assert ch.source("CLK") == "VCLK"


# Constraint decks of each word

def test_held_lines_address_the_word_and_close_the_others():
    lines = constraints._held_lines(SLICE, 2)
    text = "\n".join(lines)
    print(text)
    assert "@VRS_1_[pwl] = [ 0 $&up $&tlast $&up ]" in text
    assert "@VRS_0_[pwl] = [ 0 0 $&tlast 0 ]" in text
    assert "@VRSN_1_[pwl] = [ 0 0 $&tlast 0 ]" in text
    assert "@VWCK_0_[pwl] = [ 0 0 $&tlast 0 ]" in text
    assert "@VWCKN_0_[pwl] = [ 0 $&up $&tlast $&up ]" in text
    assert "VWCK_2_" not in text and "VWD" not in text


def test_held_lines_of_a_row_latch_are_none():
    assert constraints._held_lines("jl_tglatchr_1", 0) == []


def test_edge_deck_judges_q_uninverted_and_moves_its_own_clock(tmp_path):
    deck = constraints.edge_deck(SLICE, ch.CORNERS["typ"], "build/extracted/jl_slice4.spice", "hold", bit=3)
    print(deck[deck.index(".control"):][:1500])
    assert "meas tran qnend find v(Q)" in deck
    assert "abs(qnend - newlevel * up)" in deck
    assert "alter @VWCK_3_[pwl] = [ $&tzero $&up" in deck
    assert "alter @VWCKN_3_[pwl] = [ $&tzero $&down" in deck


def test_a_bit_out_of_range_fails():
    with pytest.raises(ch.CharacteriseError, match="no stored bit 4"):
        constraints.pulse_deck(SLICE, ch.CORNERS["typ"], "build/extracted/jl_slice4.spice", bit=4)


def test_jobs_take_every_word_and_kind(tmp_path):
    jobs = constraints.constraint_jobs([SLICE], ["typ"], {SLICE: "x.spice"}, tmp_path)
    print([(job.kind, job.bit) for job in jobs])
    assert len(jobs) == 4 * 3
    assert {job.bit for job in jobs} == {0, 1, 2, 3}
    assert len({job.folder for job in jobs}) == len(jobs)


def fake_results(skip=None):
    results = []
    points = len(BLOCK_GRID.constraint_slews)
    for bit in range(4):
        for kind, base in (("setup", 3e-10), ("hold", -2e-10), ("pulse", 2e-10)):
            if (kind, bit) == skip:
                continue
            keys = constraints.expected_keys(kind, points, points)
            values = {key: base + 1e-11 * bit + 1e-12 * key[1] for key in keys}
            results.append((constraints.ConstraintJob(kind, SLICE, "typ", "", "", bit), values))
    return results


def test_groups_give_each_word_its_own_limits():
    groups = constraints.build_constraint_groups(SLICE, "typ", fake_results())
    related = [re.search(r'related_pin : "(.*?)"', str(group)).group(1) for group in groups["WD"]]
    print(related)
    assert related == [f"WCK[{bit}]" for bit in range(4) for _kind in range(2)]
    assert "0.230000" in str(groups["WCK[3]"][0]) and "0.230000" not in str(groups["WCK[2]"][0])
    assert "constraint_2x2" in str(groups["WD"][0])


def test_groups_fail_when_a_word_lacks_results():
    with pytest.raises(ch.CharacteriseError, match="no hold results for bit 2"):
        constraints.build_constraint_groups(SLICE, "typ", fake_results(skip=("hold", 2)))


# Liberty of a block

def block_data():
    grid = (len(BLOCK_GRID.slews), len(BLOCK_GRID.loads))
    tables = {}
    for index, _arc in enumerate(ARCS.arcs):
        table = np.full(grid, 0.1 + 0.01 * index)
        tables[index] = {name: table for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                                   "rise_power", "fall_power")}
    pins = {pin: (0.002, 0.003) for pin in ARCS.inputs}
    return {"tables": tables, "pins": pins, "leakage": {0: 100.0, 1: 300.0}}


def slice_group():
    groups = constraints.build_constraint_groups(SLICE, "typ", fake_results())
    return cell_group(SLICE, 107.0496, block_data(), groups, corner="typ")


def test_block_pins_sit_in_their_buses():
    text = str(slice_group())
    print(text[:3000])
    assert "latch_bank (IQ, IQN, 4)" in text
    assert re.search(r"bus \(WCK\) \{\s*bus_type : jl_bus4;", text)
    assert re.search(r"bus \(RSN\) \{\s*bus_type : jl_bus2;", text)
    assert "leakage_power (" not in text and "cell_leakage_power : 200.0;" in text
    assert text.count("clock : true;") == 4


def test_library_declares_the_bus_types_and_block_templates():
    text = str(header(ch.CORNERS["typ"], "jolatch_typ_1p20V_25C"))
    for name in ("type (jl_bus2)", "type (jl_bus4)", "type (jl_bus8)", "lu_table_template (delay_3x3)",
                 "power_lut_template (energy_3x3)", "lu_table_template (constraint_2x2)",
                 "lu_table_template (pulse_2)", "lu_table_template (delay_7x7)"):
        assert name in text, name


def test_the_array_library_states_its_write_grid_once_and_holds_its_write_pins_to_it():
    from jolatch.arcs import ARRAY_GRID, BLOCK_GRID
    from jolatch.liberty import input_limit
    print("array library templates and write pin limits")
    text = str(header(ch.CORNERS["typ"], "jl_array4x8_typ_1p20V_25C", (ARRAY_GRID, BLOCK_GRID)))
    assert text.count("lu_table_template (delay_3x3)") == 1
    assert "lu_table_template (constraint_write_2x2)" in text and "lu_table_template (pulse_write_2)" in text
    assert re.search(r"constraint_write_2x2\) \{[^}]*index_1 \( \\\s*\"0.0186, 0.174\"", text)
    assert CELL_ARCS[ARRAY].grid is ARRAY_GRID
    for pin in ("WD[0]", "WD[7]", "WSEL[3]", "WPH"):
        assert input_limit(ARRAY, pin, "typ", ARRAY_GRID) == 0.174, pin
    # An address pin has no constraint and keeps its buffer's CK limit
    assert input_limit(ARRAY, "RA[1]", "typ", ARRAY_GRID) == 0.2


def test_a_bus_of_an_undeclared_width_fails():
    from dataclasses import replace
    from unittest import mock
    odd = replace(ARCS, buses=dict(ARCS.buses, WCK=3))
    with mock.patch.dict(CELL_ARCS, {SLICE: odd}):
        with pytest.raises(LibertyError, match="bus WCK of 3 bits"):
            cell_group(SLICE, 107.0, block_data(), {}, corner="typ")


def test_a_bus_with_a_missing_bit_fails():
    from dataclasses import replace
    from unittest import mock
    short = replace(ARCS, inputs=tuple(pin for pin in ARCS.inputs if pin != "WCKN[1]"),
                    complements={pin: partner for pin, partner in ARCS.complements.items() if pin != "WCKN[1]"})
    with mock.patch.dict(CELL_ARCS, {SLICE: short}):
        with pytest.raises(LibertyError, match="names 3 bits of its 4-bit bus WCKN"):
            cell_group(SLICE, 107.0, block_data(), {}, corner="typ")


# Verilog paths of bus bits

def specify_of(first, second):
    """Specify lines of a slice whose RS[0] and RS[1] arcs have the given middle delays."""
    data = block_data()
    data["tables"][0] = dict(data["tables"][0], cell_rise=np.full((3, 3), first))
    data["tables"][1] = dict(data["tables"][1], cell_rise=np.full((3, 3), second))
    groups = constraints.build_constraint_groups(SLICE, "typ", fake_results())
    library = parse_liberty("library (x) {\n" + str(cell_group(SLICE, 107.0, data, groups, corner="typ")) + "\n}\n")
    return specify_lines(library.get_groups("cell")[0])


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_bus_paths_keep_the_slowest_bit(first, second):
    lines = specify_of(first, second)
    print("\n".join(lines))
    paths = [line for line in lines if line.startswith("(RS *> Q)")]
    assert paths == ["(RS *> Q) = (0.3000, 0.1100);"]
    assert any(line.startswith("if (!RS[1] & !RS[0]) (WCK *> Q)") for line in lines)
    assert "$setuphold(negedge WCK[2], WD, 0.3210, -0.1790);" in lines
    assert "$width(posedge WCK[1], 0.2110);" in lines



@pytest.mark.parametrize("limit, written", [(-0.21, "0.0000"), (0.05, "0.0500")])
def test_a_lone_setup_at_the_rising_edge_is_never_negative(limit, written):
    text = ('library (x) { lu_table_template (c) { variable_1 : constrained_pin_transition; '
            'variable_2 : related_pin_transition; index_1 ("0.0186, 0.6408"); index_2 ("0.0186, 0.6408"); } '
            'cell (c) { pin (S) { direction : input; timing () { related_pin : "P"; timing_type : setup_rising; '
            f'fall_constraint (c) {{ values ("0.3, 0.3", "0.3, {limit}"); }} }} }} }} }}')
    lines = specify_lines(parse_liberty(text).get_groups("cell")[0])
    print(lines)
    assert lines == [f"$setup(S, posedge P, {written});"]

# Array: runs that time every Q bit, stored words set by .ic

ARRAY = "jl_array4x8"
ARRAY_ARCS = CELL_ARCS[ARRAY]


def test_every_bit_runs_with_the_bit_zero_arc():
    leaders = [index for index, arc in enumerate(ARRAY_ARCS.arcs) if arc.runs_with < 0]
    print([(ARRAY_ARCS.arcs[index].related, len(ch.members(ARRAY_ARCS, index))) for index in leaders])
    assert len(leaders) == 8
    for index in leaders:
        group = ch.members(ARRAY_ARCS, index)
        assert [ARRAY_ARCS.arcs[member].output for member in group] == [f"Q[{bit}]" for bit in range(8)]
        # The bits share every input and stored level; only their own edges differ
        for member in group:
            for mine, lead in zip(ARRAY_ARCS.arcs[member].scenarios, ARRAY_ARCS.arcs[index].scenarios, strict=True):
                assert (mine.held, mine.stored, mine.related_start) == (lead.held, lead.stored, lead.related_start)


def test_a_stored_scenario_gets_a_deck_of_its_own(tmp_path):
    jobs = ch.make_jobs([ARRAY], ["typ"], {ARRAY: "x.spice"}, tmp_path)
    tables = [job for job in jobs if job.kind == "table"]
    print(len(tables), "table jobs")
    assert len(tables) == sum(len(arc.scenarios) for arc in ARRAY_ARCS.arcs if arc.runs_with < 0)
    assert all(job.scenario >= 0 for job in tables)
    assert len({job.folder for job in jobs}) == len(jobs)


def test_deck_sets_the_stored_words_and_measures_every_bit():
    deck = ch.table_deck(ARRAY, ch.CORNERS["typ"], "build/extracted/jl_array4x8.spice", 0, scenario=1)
    print(deck[:1500])
    scenario = ARRAY_ARCS.arcs[0].scenarios[1]
    for node, level in scenario.stored.items():
        assert f".ic v(Xdut.{node})={level * 1.2}" in deck
    assert deck.count("meas tran m_delay7 trig v(RA[0])") == 9
    count = len(ARRAY_ARCS.arcs[0].scenarios)
    assert f"echo RESULT {1 + 7 * count} 2 2 $&m_delay7 $&m_slew7 $&m_charge $&m_leak" in deck
    assert "let m_charge = m_charge / 8" in deck


def test_deck_refuses_stored_scenarios_together():
    with pytest.raises(ch.CharacteriseError, match="deck of its own"):
        ch.table_deck(ARRAY, ch.CORNERS["typ"], "build/extracted/jl_array4x8.spice", 0)


def test_grouped_rows_go_to_each_bit_arc():
    count = len(ARRAY_ARCS.arcs[0].scenarios)
    results = []
    for number in range(count):
        job = ch.Job("table", ARRAY, "typ", "", "", 0, number)
        rows = {(number + place * count, i, j): (1e-10 * (place + 1), 2e-11, -1e-15, 0.0)
                for place in range(8) for i in range(3) for j in range(3)}
        results.append((job, rows))
    measured = {}
    for job, rows in results:
        measured.setdefault(job.arc_index, {}).update(rows)
    print(len(measured[0]), "rows")
    assert len(measured[0]) == count * 8 * 9
    assert ch.expected_table(ARRAY_ARCS.arcs[0], BLOCK_GRID, 8, 3)[-1] == (3 + 7 * count, 2, 2)


def test_words_sharing_an_enable_take_the_largest_limit():
    for order in ((0, 1, 2, 3), (3, 2, 1, 0)):
        groups = constraints.build_constraint_groups(ARRAY, "typ", array_results(order))
        text = "\n".join(str(group) for group in groups["WD"])
        print(order, list(groups), text[:300])
        assert sorted(groups) == ["WD", "WPH", "WSEL[0]", "WSEL[1]", "WSEL[2]", "WSEL[3]"]
        assert len(groups["WD"]) == 2 and len(groups["WPH"]) == 1
        assert "0.330000" in text and "-0.170000" in text and "0.300000" not in text
        # The array states half as long again a pulse as the shortest that writes
        assert "0.345000" in str(groups["WPH"][0])


def array_results(order=(0, 1, 2, 3), skip=None):
    """Fake bisection results of every stored bit of the array, WSEL's with their one edge."""
    found = []
    for bit, write in enumerate(ARRAY_ARCS.stored_bits()):
        for kind, base in (("setup", 3e-10), ("hold", -2e-10), ("pulse", 2e-10), ("setup_rising", -1e-10),
                           ("hold_pulse", 4e-11)):
            if kind not in write.kinds or (kind, bit) == skip:
                continue
            keys = constraints.expected_keys(kind, 2, 2, write.edges[kind] if kind in write.edges else (0, 1))
            value = base + 1e-11 * order[bit % 4]
            found.append((constraints.ConstraintJob(kind, ARRAY, "typ", "", "", bit), dict.fromkeys(keys, value)))
    return found


def test_selects_have_one_edge_of_each_kind():
    groups = constraints.build_constraint_groups(ARRAY, "typ", array_results())
    timings = {str(group["timing_type"]).strip('"'): group for group in groups["WSEL[2]"]}
    print("\n".join(str(group) for group in groups["WSEL[2]"]))
    assert sorted(timings) == ["hold_falling", "setup_falling", "setup_rising"]
    names = {kind: sorted(table.group_name for table in group.groups) for kind, group in timings.items()}
    assert names == {"setup_falling": ["rise_constraint"], "hold_falling": ["fall_constraint", "rise_constraint"],
                     "setup_rising": ["fall_constraint"]}
    # The early fall of the written word's select comes from hold_pulse, the late rise from hold
    hold = {table.group_name: table.get_array("values")[0][0] for table in timings["hold_falling"].groups}
    assert hold == {"fall_constraint": pytest.approx(0.06), "rise_constraint": pytest.approx(-0.18)}
    # Word 2's select: bit 10 must finish its write, bit 14 must keep its word
    for kind, bit in (("setup", 10), ("hold_pulse", 10), ("hold", 14), ("setup_rising", 14)):
        with pytest.raises(ch.CharacteriseError, match=f"no {kind} results for bit {bit}"):
            constraints.build_constraint_groups(ARRAY, "typ", array_results(skip=(kind, bit)))


def test_select_decks_set_the_word_and_run_one_edge():
    setup = constraints.edge_deck(ARRAY, ch.CORNERS["typ"], "build/extracted/jl_array4x8.spice", "setup", bit=9)
    hold = constraints.edge_deck(ARRAY, ch.CORNERS["typ"], "build/extracted/jl_array4x8.spice", "hold", bit=13)
    print(setup[:2500])
    # The word holds AA and WD carries 55, so every bit flips and half of them fall
    for deck in (setup, hold):
        assert ".ic v(Xdut.xbit3_xword1_x)=1.2" in deck and ".ic v(Xdut.xbit4_xword1_x)=0" in deck
        assert "alter @VWD_4_[pwl] = [ 0 $&up $&tlast $&up ]" in deck
        assert "alter @VWD_5_[pwl] = [ 0 0 $&tlast 0 ]" in deck
    assert "compose edges values 0 0" in setup and "compose edges values 1 0" in hold
    assert "alter @VWSEL_1_[pwl] = [ 0 $&dfrom" in setup
    # A bit that holds 1 is judged against the select's level inverted
    judged = setup[setup.index("find v(Xdut.xbit4_xword1_x)"):]
    assert "if abs(qnend - newlevel * up)" in judged.splitlines()[4]
    judged = setup[setup.index("find v(Xdut.xbit5_xword1_x)"):]
    assert "if abs(qnend - (1 - newlevel) * up)" in judged.splitlines()[4]
    # A write that must finish reads its own word, one that must not happen reads the neighbour
    assert "alter @VRA_0_[pwl] = [ 0 $&up $&tlast $&up ]" in setup
    assert "alter @VRA_0_[pwl] = [ 0 0 $&tlast 0 ]" in hold
    jobs = constraints.constraint_jobs([ARRAY], ["typ"], {ARRAY: "x.spice"}, "/tmp")
    kinds = {}
    for job in jobs:
        kinds.setdefault(job.kind, []).append(job.bit)
    print(kinds)
    assert kinds == {"setup": [0, 1, 2, 3, 8, 9, 10, 11, *range(16, 40)], "pulse": [0, 1, 2, 3],
                     "hold": [4, 5, 6, 7, 12, 13, 14, 15], "hold_pulse": [8, 9, 10, 11], "setup_rising": [12, 13, 14, 15]}
    assert all(key[2] == 1 for key in constraints.job_keys(next(job for job in jobs if job.bit == 14 and job.kind == "hold")))
    assert all(key[2] == 0 for key in constraints.job_keys(next(job for job in jobs if job.bit == 10
                                                                and job.kind == "hold_pulse")))


def test_pattern_decks_move_the_other_half_and_judge_their_own():
    writes = ARRAY_ARCS.stored_bits()
    patterns = [(bit, write) for bit, write in enumerate(writes) if write.others]
    print(len(patterns), "pattern writes")
    # Each word's even and odd bits, with the others standing at either level or moving against them
    assert len(patterns) == 4 * 2 * 3
    assert {(write.data_pins, write.neighbours) for _bit, write in patterns if "xword0" in write.outputs[0]} == \
        {(tuple(f"WD[{b}]" for b in range(parity, 8, 2)), mode) for parity in (0, 1) for mode in ("from", "to", "against")}
    netlist = "build/extracted/jl_array4x8.spice"
    decks = {write.neighbours: constraints.edge_deck(ARRAY, ch.CORNERS["typ"], netlist, "setup", bit=bit)
             for bit, write in patterns if write.data_pins[0] == "WD[0]" and "xword0" in write.outputs[0]}
    print(decks["against"][-2500:])
    assert "alter @VWD_1_[pwl] = [ 0 $&dfrom $&tlast $&dfrom ]" in decks["from"]
    assert "alter @VWD_1_[pwl] = [ 0 $&dto $&tlast $&dto ]" in decks["to"]
    assert "alter @VWD_7_[pwl] = [ 0 $&dto $&dstart $&dto $&dstop $&dfrom $&tlast $&dfrom ]" in decks["against"]
    for deck in decks.values():
        assert "alter @VWD_6_[pwl] = [ 0 $&dfrom $&dstart $&dfrom $&dstop $&dto $&tlast $&dto ]" in deck
        # Only the moving half is judged, and no neighbour is held at a fixed level
        assert "find v(Xdut.xbit6_xword0_x)" in deck and "find v(Xdut.xbit7_xword0_x)" not in deck
        assert "alter @VWD_1_[pwl] = [ 0 0 $&tlast 0 ]" not in deck
        assert "alter @VWSEL_0_[pwl] = [ 0 $&up $&tlast $&up ]" in deck


def test_unknown_neighbours_fail(monkeypatch):
    import dataclasses
    writes = list(ARRAY_ARCS.stored_bits())
    writes[16] = dataclasses.replace(writes[16], neighbours="sideways")
    monkeypatch.setitem(constraints.CELL_ARCS, ARRAY, dataclasses.replace(ARRAY_ARCS, writes=tuple(writes)))
    with pytest.raises(ch.CharacteriseError, match="unknown neighbours 'sideways'"):
        constraints.edge_deck(ARRAY, ch.CORNERS["typ"], "build/extracted/jl_array4x8.spice", "setup", bit=16)


def test_select_decks_at_the_rising_edge_and_after_the_shortest_pulse():
    netlist = "build/extracted/jl_array4x8.spice"
    rising = constraints.edge_deck(ARRAY, ch.CORNERS["typ"], netlist, "setup_rising", bit=14)
    falling = constraints.edge_deck(ARRAY, ch.CORNERS["typ"], netlist, "setup", bit=10)
    pulse = constraints.pulse_hold_deck(ARRAY, ch.CORNERS["typ"], netlist, bit=10)
    print(rising[-3000:])
    # WPH rises in the rising-edge setup, and the second word is judged on its stored nodes, read elsewhere
    assert "alter @VWPH[pwl] = [ $&tzero $&down $&cstart $&down $&cstop $&up $&tlast $&up ]" in rising
    assert "alter @VWPH[pwl] = [ $&tzero $&up $&cstart $&up $&cstop $&down $&tlast $&down ]" in falling
    assert "compose edges values 1 0" in rising and "meas tran qnhigh max v(Xdut.xbit7_xword2_x)" in rising
    assert "alter @VRA_0_[pwl] = [ 0 $&up $&tlast $&up ]" in rising
    # The hold after the shortest pulse fits the pulse first, under its own tags
    assert pulse.index("echo PTRIAL") < pulse.index("echo PRESULT") < pulse.index("let width = passend") \
        < pulse.index("echo TRIAL") < pulse.index("echo RESULT")
    assert "let pdrop = pstart + width" in pulse and "let ddrop = tfall + value - rampd / 2" in pulse


def test_whole_schematic_holds_every_part():
    from jolatch.build import whole_schematic
    text = whole_schematic(ARRAY)
    subcircuits = re.findall(r"^\.subckt (\S+)", text, re.M)
    print(subcircuits)
    for name in (ARRAY, "jl_slice4", "jl_tglatchr_1", "jl_tgsel_1", "jl_clkbuf_2", "jl_clkbuf_4"):
        assert subcircuits.count(name) == 1, name


# Array reads: every word closed, side words searched, idle address edges

def word_bytes(scenario):
    """Bytes that a scenario's .ic levels put in each word."""
    words = {}
    for node, level in scenario.stored.items():
        bit, word = re.match(r"xbit(\d+)_xword(\d+)_x", node).groups()
        words[int(word)] = words.get(int(word), 0) | (level << int(bit))
    return words


def read_of(scenario, related):
    """Old and new word of a read, from the address before and after the edge."""
    address = {pin: level for pin, level in scenario.held.items() if pin.startswith("RA")}
    address[related] = scenario.related_start
    before = address["RA[0]"] + 2 * address["RA[1]"]
    address[related] = 1 - scenario.related_start
    return before, address["RA[0]"] + 2 * address["RA[1]"]


@pytest.mark.parametrize("leader", [0, 8])
def test_array_reads_keep_every_word_closed_and_switch_all_bits(leader):
    for bit in range(8):
        arc = ARRAY_ARCS.arcs[leader + bit]
        for scenario in arc.scenarios:
            words = word_bytes(scenario)
            old, new = read_of(scenario, arc.related)
            level = 1 if scenario.output_edge == "rise" else 0
            print(arc.related, arc.output, old, new, scenario.output_edge, {word: hex(value) for word, value in words.items()})
            assert scenario.held["WPH"] == 0 and not any(scenario.held[f"WSEL[{w}]"] for w in range(4))
            assert sorted(words) == [0, 1, 2, 3] and words[old] ^ words[new] == 0xFF
            assert (words[new] >> bit) & 1 == level


def test_first_stage_reads_take_neighbours_and_the_other_pair_switching_the_other_way():
    found = set()
    for scenario in ARRAY_ARCS.arcs[0].scenarios:
        words = word_bytes(scenario)
        old, new = read_of(scenario, "RA[0]")
        other_old, other_new = old ^ 2, new ^ 2
        print(old, new, {word: hex(value) for word, value in words.items()})
        if words[new] in (0x55, 0xAA) and words[other_new] == words[old]:
            found.add((old, new))
    # Every move of RA[0], both ways in both pairs, at the slowest state
    assert found == {(0, 1), (1, 0), (2, 3), (3, 2)}


def test_reads_move_one_address_bit_and_the_last_stage_takes_every_bit_the_same_way():
    same = set()
    for leader, related in ((0, "RA[0]"), (8, "RA[1]")):
        for scenario in ARRAY_ARCS.arcs[leader].scenarios:
            old, new = read_of(scenario, related)
            assert bin(old ^ new).count("1") == 1
            if leader == 8 and word_bytes(scenario)[new] in (0x00, 0xFF):
                same.add((old, new))
    assert same == {(0, 2), (2, 0), (1, 3), (3, 1)}


def test_idle_scenarios_switch_no_q():
    assert [idle.pin for idle in ARRAY_ARCS.idle] == ["RA[0]", "RA[1]"]
    for idle in ARRAY_ARCS.idle:
        assert sorted(scenario.related_start for scenario in idle.scenarios) == [0, 1]
        for scenario in idle.scenarios:
            words = word_bytes(scenario)
            assert len(set(words.values())) == 1 and len(words) == 4


def test_idle_deck_measures_charge_and_every_output_swing():
    deck = ch.idle_deck(ARRAY, ch.CORNERS["typ"], "build/extracted/jl_array4x8.spice", 1, 1)
    print(deck[-1500:])
    assert deck.count("meas tran m_swing7 pp v(Q[7])") == 3
    assert "echo RESULT 1 2 0 $&m_charge $&m_leak $&m_swing0" in deck
    assert ".ic v(Xdut.xbit1_xword3_x)=0" in deck
    assert "CL7 Q[7] 0 0.001p" in deck


def idle_rows(swing=0.001, energies=(100e-15, 150e-15)):
    """Rows of every idle scenario of RA[0] at typ: a rising and a falling charge, one output's swing."""
    rows = {}
    for number, scenario in enumerate(ARRAY_ARCS.idle[0].scenarios):
        energy = energies[scenario.related_start]
        for i in range(3):
            rows[(number, i, 0)] = (-energy / 1.2, 0.0) + (0.0,) * 7 + (swing,)
    return rows


@pytest.mark.parametrize("energies", [(100e-15, 150e-15), (150e-15, 100e-15)])
def test_idle_energy_gives_each_edge_its_own(energies):
    found = ch.idle_energy(ARRAY, ch.CORNERS["typ"], ARRAY_ARCS.idle[0], idle_rows(energies=energies))
    print(found)
    for i in range(3):
        assert found[(0, i)] == pytest.approx(energies[0] * 1e12)
        assert found[(1, i)] == pytest.approx(energies[1] * 1e12)


def test_idle_energy_refuses_an_output_that_moves():
    ch.idle_energy(ARRAY, ch.CORNERS["typ"], ARRAY_ARCS.idle[0], idle_rows(swing=0.119))
    with pytest.raises(ch.CharacteriseError, match="an output moves"):
        ch.idle_energy(ARRAY, ch.CORNERS["typ"], ARRAY_ARCS.idle[0], idle_rows(swing=0.121))


def test_garbled_idle_output_fails():
    with pytest.raises(ch.CharacteriseError, match="incomplete result"):
        ch.parse_results("RESULT 0 0 0 -1e-13 -1e-8 0.001\n", 10, [(0, 0, 0)])


def test_energy_grid_takes_the_idle_part_out_and_skips_uncounted_runs():
    from jolatch.arcs import Scenario
    from jolatch.liberty import energy_grid
    scenarios = (Scenario({}, (), 0, "rise"), Scenario({}, (), 1, "rise"), Scenario({}, (), 0, "rise", energy=False))
    rows = {(number, 0, 0): (1e-10, 1e-11, -charge / 1.2, 0.0)
            for number, charge in enumerate((50e-15, 80e-15, 999e-15))}
    windows = {key: (0.0, 1.0) for key in rows}
    grid = energy_grid(rows, scenarios, "rise", windows, 1.2, (0.0186,), (0.0,), idle={(0, 0): 0.010, (1, 0): 0.040})
    print(grid)
    assert grid[0, 0] == pytest.approx(((0.050 - 0.010) + (0.080 - 0.040)) / 2)
    with pytest.raises(LibertyError, match="no idle energy at related start 1"):
        energy_grid(rows, scenarios, "rise", windows, 1.2, (0.0186,), (0.0,), idle={(0, 0): 0.010})


def test_address_pins_carry_their_own_power():
    data = block_data_array()
    text = str(cell_group(ARRAY, 1300.0, data, {}, corner="typ"))
    body = text[text.index("pin (RA[0])"):]
    body = body[:body.index("pin (RA[1])")]
    print(body)
    assert "internal_power" in body and "rise_power (energy_3)" in body
    assert "\"0.100000, 0.110000, 0.120000\"" in body and "\"0.200000, 0.210000, 0.220000\"" in body
    library = str(header(ch.CORNERS["typ"], "x"))
    assert "power_lut_template (energy_3)" in library and "power_lut_template (energy_7)" in library


def block_data_array():
    grid = (len(BLOCK_GRID.slews), len(BLOCK_GRID.loads))
    tables = {index: {name: np.full(grid, 0.2) for name in ("cell_rise", "rise_transition", "cell_fall",
                                                             "fall_transition", "rise_power", "fall_power")}
              for index in range(len(ARRAY_ARCS.arcs))}
    pins = {pin: (0.002, 0.003) for pin in ARRAY_ARCS.inputs}
    power = {"RA[0]": ([0.1, 0.11, 0.12], [0.2, 0.21, 0.22]), "RA[1]": ([0.05, 0.05, 0.05], [0.06, 0.06, 0.06])}
    return {"tables": tables, "pins": pins, "leakage": {0: 100.0}, "pin_power": power}


def test_assembly_without_idle_runs_fails():
    results = [(ch.Job("pins", ARRAY, "typ", "", ""), {}), (ch.Job("leakage", ARRAY, "typ", "", ""), {})]
    with pytest.raises(ch.CharacteriseError, match="has no idle runs of RA"):
        ch.assemble(ARRAY, "typ", results)


def test_jobs_run_every_idle_scenario_in_a_folder_of_its_own(tmp_path):
    jobs = [job for job in ch.make_jobs([ARRAY], ["typ"], {ARRAY: "x.spice"}, tmp_path) if job.kind == "idle"]
    print([(job.arc_index, job.scenario) for job in jobs])
    assert sorted((job.arc_index, job.scenario) for job in jobs) == [(pin, number) for pin in (0, 1) for number in range(2)]
    assert len({job.folder for job in jobs}) == len(jobs)
