# Array write constraints bench

import os
import re
import subprocess
from pathlib import Path

import pytest

from jolatch import array_constraints as ac
from jolatch.characterise import CORNERS, kit_root, run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "array_constraints"
VDD = CORNERS["typ"].vdd
NETLIST = ROOT / "build" / "extracted" / "jl_array4x8.spice"


def case(name):
    return next(c for c in ac.CASES if c.name == name)


def small_lib(extra=""):
    return (CASES / "small.lib").read_text().replace("/* extra */", extra)


def test_limits_at_an_index_point_and_between():
    print("read the small Liberty at its first index and between its two")
    at_index = ac.read_limits(small_lib(), 0.0186)
    assert at_index[("WSEL[2]", "hold_falling", "rise_constraint")] == pytest.approx(-0.2)
    assert at_index[("WD[0]", "setup_falling", "fall_constraint")] == pytest.approx(0.01)
    assert at_index[("WPH", "min_pulse_width", "rise_constraint")] == pytest.approx(0.2)
    # Halfway in both slews: the mean of the four corners of the table
    middle = ac.read_limits(small_lib(), (0.0186 + 0.6408) / 2)
    assert middle[("WSEL[2]", "hold_falling", "rise_constraint")] == pytest.approx((-0.2 - 0.3 - 0.4 - 0.5) / 4)
    assert middle[("WPH", "min_pulse_width", "rise_constraint")] == pytest.approx(0.35)


def test_bus_timing_holds_for_each_bit_and_a_missing_table_fails():
    limits = ac.read_limits(small_lib(), 0.0186)
    found = ac.case_limits(case("wd_hold"), limits)
    print(found)
    # 0x55 is the new byte: bit 0 moves back down after WPH (fall_constraint), bit 1 back up
    assert found["WD[0]"] == pytest.approx(0.03) and found["WD[1]"] == pytest.approx(-0.04)
    with pytest.raises(ac.ConstraintsError, match="no fall_constraint of setup_rising on WSEL.2."):
        ac.case_limits(case("wsel_fall_setup"), limits)


def test_a_garbled_liberty_or_a_second_cell_fails():
    with pytest.raises(ac.ConstraintsError, match="does not parse"):
        ac.read_limits(small_lib().replace("values (", "values ((", 1), 0.0186)
    with pytest.raises(ac.ConstraintsError, match="2 cells named"):
        ac.read_limits(small_lib(extra='} cell (jl_array4x8) { area : 1;'), 0.0186)


def test_past_moves_toward_failing_on_both_signs():
    print("30 % past a setup of 0.1 ns, a hold of -0.2 ns and a pulse of 0.3 ns")
    assert ac.moved_value(0.1, True) == pytest.approx(0.07)
    assert ac.moved_value(-0.2, True) == pytest.approx(-0.26)
    assert ac.moved_value(0.3, True) == pytest.approx(0.21)
    assert ac.moved_value(-0.2, False) == -0.2


def test_edges_and_a_pulse_narrower_than_its_ramp():
    assert ac._edges((0, [(1.0, 1), (2.0, 0)]), 0.3) == [(0.0, 0), (0.85, 0), (1.15, 1), (1.85, 1), (2.15, 0)]
    points = ac._edges((0, [(1.0, 1), (1.2, 0)]), 0.3)
    print(points)
    assert points[2] == (pytest.approx(1.1), pytest.approx(0.5 / 0.6)) and points[3][0] == pytest.approx(1.35)
    with pytest.raises(ac.ConstraintsError, match="cannot be drawn"):
        ac._edges((0, [(1.0, 1), (0.6, 0)]), 0.3)


def test_each_case_reads_the_word_it_judges_and_places_its_edge():
    values = {f"WD[{bit}]": 0.05 for bit in range(8)}
    inputs, _last = ac.waveforms(case("wd_hold"), values, 0.1)
    assert inputs["RA[0]"][0] == 1 and inputs["RA[1]"][0] == 1
    assert inputs["WD[0]"] == (1, [(ac.T_RISE_NS + ac.T_HIGH_NS + 0.05, 0)])
    inputs, _last = ac.waveforms(case("wsel_setup"), {"WSEL[1]": 0.3}, 0.1)
    assert inputs["RA[0]"][0] == 1 and inputs["RA[1]"][0] == 0
    assert inputs["WSEL[1]"][1][0] == (pytest.approx(ac.T_RISE_NS + ac.T_HIGH_NS - 0.3), 1)
    # The written word's select falls against the shortest pulse, a second word's before WPH rises
    inputs, _last = ac.waveforms(case("wsel_fall_hold"), {"WSEL[1]": -0.05, "WPH width": 0.25}, 0.1)
    assert inputs["WPH"] == (0, [(ac.T_RISE_NS, 1), (ac.T_RISE_NS + 0.25, 0)])
    assert inputs["WSEL[1]"] == (1, [(pytest.approx(ac.T_RISE_NS + 0.2), 0)])
    inputs, _last = ac.waveforms(case("wsel_fall_setup"), {"WSEL[2]": -0.1}, 0.1)
    assert inputs["WSEL[2]"] == (1, [(pytest.approx(ac.T_RISE_NS + 0.1), 0)])
    assert inputs["WSEL[1]"][0] == 1


def test_every_word_takes_55_over_aa_and_over_00_at_the_limit_alone():
    family = [c for c in ac.CASES if c.figure == "wd_setup_words"]
    print([c.name for c in family])
    assert sorted((c.word, c.old) for c in family) == [(w, o) for w in range(4) for o in (0x00, 0xAA)]
    assert not any(c.past for c in family)
    limits = ac.read_limits(small_lib(), 0.0186)
    over_zero = case("wd_setup_w0_00")
    # 55 over 00 moves the even bits up alone: the odd bits have no edge and stand at 0
    assert ac.case_limits(over_zero, limits) == {f"WD[{b}]": pytest.approx(0.06) for b in (0, 2, 4, 6)}
    inputs, _last = ac.waveforms(over_zero, ac.case_limits(over_zero, limits), 0.1)
    assert inputs["WD[1]"] == (0, []) and inputs["WD[0]"] == (0, [(pytest.approx(ac.T_RISE_NS + ac.T_HIGH_NS - 0.06), 1)])
    assert inputs["WSEL[0]"][0] == 1 and inputs["WSEL[1]"] == (0, [])
    assert inputs["RA[0]"][0] == 0 and inputs["RA[1]"][0] == 0
    assert ac.expected_contents(over_zero) == {0: 0x55, 1: 0x00, 2: 0x00, 3: 0x00}
    over_aa = case("wd_setup_w3_aa")
    assert ac.case_limits(over_aa, limits)["WD[1]"] == pytest.approx(0.01)
    inputs, _last = ac.waveforms(over_aa, ac.case_limits(over_aa, limits), 0.1)
    assert inputs["RA[0]"][0] == 1 and inputs["RA[1]"][0] == 1 and inputs["WSEL[3]"][0] == 1
    # Every word holds the case's old byte
    deck = ac.deck(over_zero, ac.case_limits(over_zero, limits), CORNERS["typ"], NETLIST, 0.0186, header_path="h.sp")
    assert ".ic v(Xdut.xbit1_xword2_x)=0.0\n" in deck
    deck = ac.deck(over_aa, ac.case_limits(over_aa, limits), CORNERS["typ"], NETLIST, 0.0186, header_path="h.sp")
    assert ".ic v(Xdut.xbit1_xword2_x)=1.2\n" in deck


def test_the_hold_over_every_word_runs_only_when_named():
    default = ac.chosen_cases()
    print(len(default), "cases by default")
    assert "wd_setup_w0_00" in [c.name for c in default] and not [c for c in default if c.figure == "wd_hold_words"]
    holds = ac.chosen_cases(["wd_hold_words"])
    assert sorted((c.word, c.old) for c in holds) == [(w, o) for w in range(4) for o in (0x00, 0xAA, 0xFF)]
    # A hold reads the neighbour of the word it judges, and 55 over FF moves the odd bits back up alone
    over_ones = next(c for c in holds if c.name == "wd_hold_w2_ff")
    assert over_ones.read == 3
    assert sorted(ac.moving_bits(over_ones).items()) == [(1, True), (3, True), (5, True), (7, True)]
    assert [c.name for c in ac.chosen_cases(["wd_hold", "wph_pulse"])] == ["wd_hold", "wph_pulse"]


class SerialPool:
    """A stand-in for the process pool that runs each job here, in order."""

    def __init__(self, max_workers=None):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def map(self, function, jobs):
        return [function(job) for job in jobs]


def test_a_deck_that_two_cases_share_runs_once(monkeypatch, tmp_path):
    lib = (ROOT / "lib" / ac.LIBS["typ"]).read_text()
    ran = []

    def fake_run(job):
        ran.append(job.case.name)
        word = ac.expected_contents(job.case)
        return {(w, b): ac.bit_level(byte, b) * VDD for w, byte in word.items() for b in range(8)}

    monkeypatch.setattr(ac, "ProcessPoolExecutor", SerialPool)
    monkeypatch.setattr(ac, "run_job", fake_run)
    jobs, found = ac.run_corner("typ", str(NETLIST), lib, tmp_path, 1, header_path="h.sp",
                                cases=ac.chosen_cases(["wd_setup", "wd_setup_words"]))
    print(len(jobs), "jobs,", len(ran), "runs:", ran)
    # wd_setup's run at its limit is wd_setup_w1_aa's deck; its past run and every other word's are their own
    assert len(jobs) == 20 and len(ran) == 18
    assert ran.count("wd_setup") == 4 and "wd_setup_w1_aa" not in ran
    assert {"wd_setup_w0_aa", "wd_setup_w1_00", "wd_setup_w3_aa"} <= set(ran)
    assert found["wd_setup_w1_aa_19ps.limit_wrong_bits"] == 0 and found["wd_setup_19ps.limit_wrong_bits"] == 0
    # Unequal decks in either order stay apart
    one, two = (next(j for j in jobs if j.case.name == name) for name in ("wd_setup_w0_aa", "wd_setup_w2_aa"))
    assert len(ac.distinct_jobs([one, two])) == 2 and len(ac.distinct_jobs([two, one])) == 2
    assert ac.distinct_jobs([two, one, two]) == [two, one]


def test_a_case_at_its_limit_alone_is_judged_without_a_past_run():
    family = case("wd_setup_w0_aa")
    expected = ac.expected_contents(family)
    good = contents(expected)
    assert ac.figures(family, good, None, VDD) == {"limit_wrong_bits": 0}
    job = ac.Job(family, False, 0.0186, (("WD[0]", 0.05),), "typ", "x", "y")
    assert ac.judge([job], [good], VDD) == {"wd_setup_w0_aa_19ps.limit_wrong_bits": 0}
    for order in ((3, 4), (4, 3)):
        figures = {"wd_setup_w0_aa_19ps.limit_wrong_bits": order[0], "wd_setup_w0_00_174ps.limit_wrong_bits": order[1],
                   "wd_setup_w2_aa_19ps.limit_wrong_bits": 0, "wd_setup_19ps.limit_wrong_bits": 1}
        summed = ac.summary(figures)
        print(order, summed)
        assert summed == {"wd_setup_words_limit_wrong_bits": 7, "wd_setup_limit_wrong_bits": 1}


def stored_text(values):
    return "\n".join(f"STORED {w} {b} {values.get((w, b), 0.0)}" for w in range(4) for b in range(8))


def test_stored_nodes_read_and_a_garbled_or_missing_one_fails():
    found = ac.read_stored(stored_text({(1, 3): 1.2}))
    assert found[(1, 3)] == 1.2 and len(found) == 32
    with pytest.raises(ac.ConstraintsError, match="garbled"):
        ac.read_stored(stored_text({}).replace("STORED 2 5 0.0", "STORED 2 5 O.0"))
    with pytest.raises(ac.ConstraintsError, match="1 of 32 stored nodes missing"):
        ac.read_stored(stored_text({}).replace("STORED 3 7 0.0", ""))
    with pytest.raises(ac.ConstraintsError, match="printed twice"):
        ac.read_stored(stored_text({}) + "\nSTORED 0 0 0.0")
    with pytest.raises(ac.ConstraintsError, match="not measured"):
        ac.read_stored(stored_text({(0, 1): -1}))


def contents(words):
    return {(w, b): ((words[w] >> b) & 1) * VDD for w in range(4) for b in range(8)}


def test_a_bit_just_inside_the_band_passes_and_just_outside_fails():
    expected = {0: 0xAA, 1: 0x55, 2: 0xAA, 3: 0xAA}
    stored = contents(expected)
    assert ac.wrong_bits(stored, expected, VDD) == 0
    stored[(2, 0)] = 0.099 * VDD
    assert ac.wrong_bits(stored, expected, VDD) == 0
    stored[(2, 0)] = 0.101 * VDD
    stored[(1, 0)] = 0.899 * VDD
    assert ac.wrong_bits(stored, expected, VDD) == 2


def test_figures_split_wd_by_edge_and_the_summary_takes_sums_and_least():
    expected = {0: 0xAA, 1: 0x55, 2: 0xAA, 3: 0xAA}
    good = contents(expected)
    # Past the limit, bits 0 and 2 (rising to 1) stayed at 0; the falling bits were written
    past = contents({0: 0xAA, 1: 0x50, 2: 0xAA, 3: 0xAA})
    found = ac.figures(case("wd_setup"), good, past, VDD)
    print(found)
    assert found == {"limit_wrong_bits": 0, "past_wrong_bits_rise": 2, "past_wrong_bits_fall": 0}
    for order in ((2, 3), (3, 2)):
        figures = {"wsel_hold_19ps.limit_wrong_bits": order[0], "wsel_hold_174ps.limit_wrong_bits": 0,
                   "wsel_hold_19ps.past_wrong_bits": order[0], "wsel_hold_174ps.past_wrong_bits": order[1],
                   "wd_setup_19ps.past_wrong_bits_rise": order[1], "wd_setup_19ps.past_wrong_bits_fall": order[0]}
        summed = ac.summary(figures)
        print(order, summed)
        assert summed == {"wsel_hold_limit_wrong_bits": order[0], "wsel_hold_past_wrong_bits": 2,
                          "wd_setup_past_wrong_bits": 2}


def test_judge_needs_both_runs_of_a_case():
    job = ac.Job(case("wph_pulse"), False, 0.0186, (("WPH", 0.2),), "typ", "x", "y")
    with pytest.raises(ac.ConstraintsError, match="no run past its limit"):
        ac.judge([job], [contents({0: 0xAA, 1: 0x55, 2: 0xAA, 3: 0xAA})], VDD)


def run_by_hand(hold_ns, new_byte, folder, read=3):
    """The hand deck at one hold of word 2's select, WD carrying new_byte, words 1 and 2 its
    complement and RA on word read; returns word 1's and word 2's stored bytes."""
    deck = (CASES / "wsel_hold_by_hand.sp").read_text()
    models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    levels = {f"d{bit}": f"{((new_byte >> bit) & 1) * VDD:g}" for bit in range(8)}
    levels.update({f"o{bit}": f"{(1 - ((new_byte >> bit) & 1)) * VDD:g}" for bit in range(8)})
    deck = deck.format(models=models, netlist=NETLIST.resolve(), start=f"{2.5 + hold_ns - 0.0155:.6f}",
                       stop=f"{2.5 + hold_ns + 0.0155:.6f}", new=f"{new_byte:02X}", read=read,
                       ra0=f"{(read & 1) * VDD:g}", ra1=f"{(read >> 1) * VDD:g}", **levels)
    output = run_deck(deck, folder)
    levels = {}
    for word in (1, 2):
        found = [re.search(rf"^word{word}_bit{bit}\s*=\s*(\S+)", output, re.M) for bit in range(8)]
        assert all(found), output[-2000:]
        levels[word] = sum(1 << bit for bit, match in enumerate(found) if float(match.group(1)) > VDD / 2)
    return levels


@pytest.mark.parametrize("new_byte", [0x55, 0xFF, 0x00])
def test_the_select_hold_at_typ_against_a_deck_by_hand(tmp_path, new_byte):
    print(f"second simulation of the typical WSEL hold at the smallest slews, WD at {new_byte:02X} over its complement, "
          "at the limit and 30 % past")
    limit = ac.read_limits((ROOT / "lib" / ac.LIBS["typ"]).read_text(), 0.0186)[("WSEL[2]", "hold_falling",
                                                                                  "rise_constraint")]
    written, kept = new_byte, 0xFF ^ new_byte
    at_limit = run_by_hand(limit, new_byte, tmp_path / "limit")
    past = run_by_hand(ac.moved_value(limit, True), new_byte, tmp_path / "past")
    print(f"hold {limit:.4f} ns: words {at_limit}; 30 % past: words {past}")
    assert at_limit == {1: written, 2: kept}
    assert past[1] == written and past[2] != kept


def write_port_slacks(text):
    """Slack in ns of each (check, pin) from the write port script's WRITE_PORT lines; none fails."""
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != "WRITE_PORT":
            continue
        if len(parts) != 4:
            raise ValueError(f"garbled line: {line}")
        if parts[3] == "none":
            raise ValueError(f"no timing path to {parts[2]} ({parts[1]})")
        found[(parts[1], parts[2])] = float(parts[3])
    if len(found) != 12:
        raise ValueError(f"{len(found)} of 12 slacks printed")
    return found


def test_write_port_slacks_are_read_and_a_missing_path_fails():
    lines = [f"WRITE_PORT {check} {pin} 0.1" for check in ("setup", "hold")
             for pin in ("WSEL[0]", "WSEL[1]", "WSEL[2]", "WSEL[3]", "WD[0]", "WD[7]")]
    assert write_port_slacks("\n".join(lines))[("hold", "WD[7]")] == 0.1
    with pytest.raises(ValueError, match="no timing path"):
        write_port_slacks("\n".join(lines[:-1] + ["WRITE_PORT hold WD[7] none"]))
    with pytest.raises(ValueError, match="11 of 12"):
        write_port_slacks("\n".join(lines[:-1]))


@pytest.mark.parametrize("corner", ["fast", "slow"])
def test_a_write_port_of_kit_latches_meets_the_select_limits(corner):
    print(f"OpenSTA on the study's write scheme at {corner}: kit lgcp_1 makes WPH, kit dllrq_1 holds each WSEL")
    kit = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{ac.LIBS[corner][12:]}"
    environment = dict(os.environ, KIT_LIB=str(kit), ARRAY_LIB=str(ROOT / "lib" / ac.LIBS[corner]))
    done = subprocess.run(["sta", "-exit", "tests/cases/write_port/write_port.tcl"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    slacks = write_port_slacks(done.stdout)
    for (check, pin), slack in sorted(slacks.items()):
        print(f"  {check:5} {pin:8} {slack:7.3f} ns")
    assert min(slacks.values()) >= 0
