# Register-file power checks

from pathlib import Path

import pytest

from jolatch import study_power as power
from jolatch.study_power import PowerError

CASES = Path(__file__).resolve().parent / "cases" / "regfile"
SCOPE = "tb_regfile.dut.words"


def case(name):
    return (CASES / name).read_text()


def replace_line(text, start, line):
    """The text with the line that starts with start replaced, or dropped where line is None."""
    lines = text.splitlines()
    index = next(number for number, old in enumerate(lines) if old.startswith(start))
    lines[index:index + 1] = [] if line is None else [line]
    return "\n".join(lines) + "\n"


def total_line(internal, switching, leakage, total):
    return f"Total                {internal:.6e} {switching:.6e} {leakage:.6e} {total:.6e} 100.0%"


# Design power report

def test_power_report_is_read():
    rows = power.read_power_report(case("macro_power.rpt"))
    print(rows["Total"])
    assert rows["Total"] == {"internal": 6.292770e-04, "switching": 1.264007e-04, "leakage": 3.495692e-08,
                             "total": 7.557127e-04}
    assert rows["Macro"]["total"] == 0.0


@pytest.mark.parametrize("share, passes", [(0.8e-5, True), (1.2e-5, False)])
def test_total_just_past_the_sum_of_its_parts_fails(share, passes):
    text = case("macro_power.rpt")
    parts = (6.292770e-04, 1.264007e-04, 3.495692e-08)
    text = replace_line(text, "Total", total_line(*parts, sum(parts) * (1 + share)))
    print(f"Total {share:.1e} above its parts: {'passes' if passes else 'fails'}")
    if passes:
        # Check that the groups, which still add up to the old total, lie within the tolerance too
        power.read_power_report(text)
    else:
        with pytest.raises(PowerError, match="add up"):
            power.read_power_report(text)


def test_groups_that_miss_the_total_fail():
    text = case("macro_power.rpt")
    text = replace_line(text, "Pad", "Pad                  0.000000e+00 1.000000e-06 0.000000e+00 1.000000e-06   0.1%")
    with pytest.raises(PowerError, match="of the groups"):
        power.read_power_report(text)


@pytest.mark.parametrize("change, message", [
    (lambda text: replace_line(text, "Clock", None), "no Clock line"),
    (lambda text: replace_line(text, "Total", None), "no Total line"),
    (lambda text: text.replace("6.292770e-04", "6.2927x0e-04"), "not a number"),
    (lambda text: text.replace("(Watts)", "(mW)"), "no header in watts"),
    (lambda text: replace_line(text, "Sequential", "Sequential           3.918170e-04 2.472882e-05"),
     "cannot read"),
    (lambda text: text + "Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%\n",
     "twice"),
    (lambda text: "".join(line + "\n" if not line[:1].isalpha() or line.startswith("Group") else
                          f"{line.split()[0]:<20} 0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%\n"
                          for line in text.splitlines()), "the total is 0"),
    (lambda text: "", "no header"),
])
def test_damaged_power_report_fails(change, message):
    with pytest.raises(PowerError, match=message):
        power.read_power_report(change(case("macro_power.rpt")))


# Instance power report

def test_array_power_is_read():
    found = power.read_instance_report(case("macro_array.rpt"), "words", 7.557127e-04)
    print(found)
    assert found["internal"] == 6.787357e-05 and found["total"] == 7.153143e-05


@pytest.mark.parametrize("design_total, passes", [(7.153143e-05, True), (7.153142e-05, False)])
def test_array_just_past_the_whole_block_fails(design_total, passes):
    if passes:
        power.read_instance_report(case("macro_array.rpt"), "words", design_total)
    else:
        with pytest.raises(PowerError, match="more than the whole block"):
            power.read_instance_report(case("macro_array.rpt"), "words", design_total)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(" words", " other"), "no line for words"),
    (lambda text: text.replace("6.787357e-05", "6.78e-05e"), "not a number"),
    (lambda text: text.replace("3.643525e-06 ", ""), "cannot read"),
    (lambda text: text.replace("7.153143e-05", "7.253143e-05"), "add up"),
    (lambda text: text.replace("(Watts)", ""), "no header"),
])
def test_damaged_array_report_fails(change, message):
    with pytest.raises(PowerError, match=message):
        power.read_instance_report(change(case("macro_array.rpt")), "words", 1.0)


# Activity annotation

def test_annotation_is_read():
    assert power.read_annotation(case("macro_annotation.rpt")) == {"vcd": 222, "unannotated": 0}


@pytest.mark.parametrize("text, message", [
    ("vcd           222\nunannotated     1\nUnannotated pins:\nwords/WPH\n", "1 pins have no activity"),
    ("vcd           222\nunannotated     0\nUnannotated pins:\nwords/WPH\n", "1 pins have no activity"),
    ("vcd             0\nunannotated     0\nUnannotated pins:\n", "no pin takes its activity"),
    ("unannotated     0\nUnannotated pins:\n", "no pin takes its activity"),
    ("vcd           222\nUnannotated pins:\n", "no count or list"),
    ("vcd           222\nunannotated     0\n", "no count or list"),
    ("vcd           222\nunannotated     O\nUnannotated pins:\n", "cannot read"),
    ("vcd           222\npropagated      3\nunannotated     0\nUnannotated pins:\n", "propagated activity"),
])
def test_damaged_annotation_fails(text, message):
    with pytest.raises(PowerError, match=message):
        power.read_annotation(text)


# Edges in a VCD

def test_edges_of_the_hand_written_dump():
    edges, span = power.count_edges(case("array_edges.vcd.txt"), SCOPE)
    print({name: counts for name, counts in edges.items() if any(counts)}, span)
    assert span == pytest.approx(10.0)
    assert edges["RA[0]"] == [2, 1, 0] and edges["RA[1]"] == [1, 0, 0]
    assert edges["Q[0]"] == [1, 1, 1] and edges["Q[2]"] == [0, 0, 1] and edges["Q[7]"] == [0, 0, 1]
    assert edges["WPH"] == [1, 1, 0] and edges["WSEL[0]"] == [1, 1, 0] and edges["WSEL[3]"] == [0, 0, 0]
    assert all(edges[f"WD[{bit}]"] == [1, 0, 0] for bit in range(8))
    assert "clk" not in edges and "rdata[0]" not in edges


@pytest.mark.parametrize("change, message", [
    (lambda text: text, "no scope tb_regfile.dut.nowhere"),
    (lambda text: text.replace("$timescale\n\t1ps\n$end\n", ""), "no \\$timescale"),
    (lambda text: text.replace("1ps", "3ps"), "cannot read the timescale"),
    (lambda text: text.replace("#3000", "#900"), "time goes back"),
    (lambda text: text.replace("b10 #", "q10 #"), "cannot read the change"),
    (lambda text: text.replace("b10 #", "b1201 #"), "cannot read the change"),
    (lambda text: text.replace("b11111111 '", "b111111111 '"), "9 bits for the 8"),
    (lambda text: text.replace("$enddefinitions $end", ""), "no \\$enddefinitions"),
    (lambda text: text.replace("Q [7:0]", "Q [7:1]"), "cannot read the range of Q"),
    (lambda text: text.split("#1000")[0], "no simulated time"),
])
def test_damaged_dump_fails(change, message):
    scope = "tb_regfile.dut.nowhere" if "nowhere" in message else SCOPE
    with pytest.raises(PowerError, match=message):
        power.count_edges(change(case("array_edges.vcd.txt")), scope)


# Energies and the hand check

def test_energies_at_a_table_point_are_its_entries():
    own, arcs = power.array_energies(slew=0.0186, load=0.001)
    print(own["RA[0]"], arcs["Q[0]"])
    assert own["RA[0]"] == pytest.approx((0.131524, 0.182708))
    assert own["RA[1]"] == pytest.approx((0.073285, 0.097066))
    assert arcs["Q[0]"]["RA[0]"] == pytest.approx((0.016909, 0.016769))
    assert arcs["Q[0]"]["RA[1]"] == pytest.approx((0.008001, 0.007814))
    # Check that a write has no energy of its own in the Liberty
    assert sorted(own) == ["RA[0]", "RA[1]"] and set(arcs) == {f"Q[{bit}]" for bit in range(8)}


def test_energies_between_table_points_are_interpolated():
    own, arcs = power.array_energies(slew=(0.0186 + 0.174) / 2, load=(0.001 + 0.0234) / 2)
    assert own["RA[0]"][0] == pytest.approx((0.131524 + 0.140685) / 2)
    corners = (0.016909, 0.009089, 0.016900, 0.009086)
    assert arcs["Q[0]"]["RA[0]"][0] == pytest.approx(sum(corners) / 4)


@pytest.mark.parametrize("slew, load", [(0.6409, 0.004), (0.06, 0.1081), (0.0185, 0.004)])
def test_energies_just_outside_the_tables_fail(slew, load):
    with pytest.raises(PowerError, match="outside"):
        power.array_energies(slew=slew, load=load)


def test_a_missing_or_foreign_liberty_fails(tmp_path):
    with pytest.raises(PowerError, match="is missing"):
        power.array_energies(tmp_path / "none.lib")
    other = tmp_path / "mv.lib"
    other.write_text(power.ARRAY_LIB.read_text().replace('voltage_unit : "1V"', 'voltage_unit : "1mV"'))
    with pytest.raises(PowerError, match="not in pJ"):
        power.array_energies(other)
    with pytest.raises(PowerError, match="0 cells named nocell"):
        power.array_energies(cell_name="nocell")


def test_hand_power_of_the_dump():
    edges, span = power.count_edges(case("array_edges.vcd.txt"), SCOPE)
    own, arcs = power.array_energies(slew=0.0186, load=0.001)
    # Add RA[0]'s two rises and one fall, RA[1]'s rise, and Q[0]'s fall and rise, which take three
    # quarters of their energy from RA[0]'s tables because RA[0] has three of the four address edges
    address = 2 * 0.131524 + 0.182708 + 0.073285
    output = (0.75 * 0.016769 + 0.25 * 0.007814) + (0.75 * 0.016909 + 0.25 * 0.008001)
    expected = (address + output) / 10.0
    found = power.hand_energy(edges, own, arcs) / span
    print(f"hand power {found:.6f} mW, expected {expected:.6f} mW")
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("moves, expected", [((3, 1), 0.75 * 1 + 0.25 * 3), ((1, 3), 0.25 * 1 + 0.75 * 3),
                                             ((0, 0), 2.0)])
def test_output_energy_follows_the_busier_related_pin(moves, expected):
    edges = {"A": [moves[0], 0, 0], "B": [moves[1], 0, 0], "Q": [1, 0, 0]}
    assert power.hand_energy(edges, {}, {"Q": {"A": (1.0, 1.0), "B": (3.0, 3.0)}}) == pytest.approx(expected)


def test_hand_energy_without_a_pin_fails():
    with pytest.raises(PowerError, match="no edges of B"):
        power.hand_energy({"A": [1, 0, 0], "Q": [1, 0, 0]}, {}, {"Q": {"A": (1.0, 1.0), "B": (3.0, 3.0)}})
    with pytest.raises(PowerError, match="no edges of RA"):
        power.hand_energy({}, {"RA": (1.0, 1.0)}, {})


@pytest.mark.parametrize("found, hand, passes", [
    (1.25, 1.0, True), (1.26, 1.0, False), (1.0, 1.25, True), (1.0, 1.26, False),
    (2.0, 1.0, False), (1.0, 2.0, False), (1.0, 0.0, False)])
def test_ratio_just_past_either_limit_fails(found, hand, passes):
    if passes:
        print(f"{found} against {hand}: ratio {power.check_ratio(found, hand):.3f}")
    else:
        with pytest.raises(PowerError):
            power.check_ratio(found, hand)


# Simulation inputs and outputs

def test_icarus_sdf_leaves_out_the_array_and_the_conditions():
    text = case("cells.sdf")
    kept = power.simulation_sdf(text, "macro")
    print(kept)
    assert "jl_array4x8" not in kept and "COND" not in kept
    assert "(IOPATH S0 X (0.1799:0.1799:0.1799)" in kept and "(IOPATH A3 X" in kept
    assert kept.rstrip().endswith(")") and kept.count("(CELL\n") == 1


@pytest.mark.parametrize("build, change, message", [
    ("std", lambda text: text, "1 jl_array4x8 cells, not 0"),
    ("macro", lambda text: text.replace('"jl_array4x8"', '"jl_other"'), "0 jl_array4x8 cells, not 1"),
    ("macro", lambda text: text.replace("(IOPATH A0 X", "(IOPATH A[0] X"), "IOPATH of a bus bit"),
    ("macro", lambda text: text.replace("(IOPATH A1 X", "(COND A0 (IOPATH A1 X"), "COND delay of another form"),
])
def test_sdf_that_icarus_would_stop_at_fails(build, change, message):
    with pytest.raises(PowerError, match=message):
        power.simulation_sdf(change(case("cells.sdf")), build)


SDF_NAME = "regfile_typ_icarus.sdf"
CLEAN = [f"SDF ERROR: /x/{SDF_NAME}:8: Chosen value not defined.",
         f"SDF ERROR: /x/{SDF_NAME}:10: Chosen value not defined.",
         "VCD info: dumpfile /x/regfile.vcd opened for output.",
         f"SDF WARNING: /x/{SDF_NAME}:903: TIMINGCHECK not supported.",
         "tb: cycle 4 raddr 3 rdata c7 fresh",
         "sorry: multi-bit module path delays are currently not fully supported.",
         "      : using the LSB delay for all bits."]


def test_known_simulation_notes_pass():
    assert power.check_simulation("\n".join(CLEAN), case("cells.sdf"), SDF_NAME) == 1


@pytest.mark.parametrize("line", [
    f"SDF ERROR: /x/{SDF_NAME}:20: Chosen value not defined.",
    f"SDF ERROR: /x/{SDF_NAME}:40: Unable to match ModPath S0 -> X in tb_regfile.dut._45_",
    f"SDF ERROR: /x/{SDF_NAME}: Too many errors: syntax error",
    f"SDF WARNING: /x/{SDF_NAME}:12: Found multiple matching ports for A !",
    'Unable to open SDF file "/x/none.sdf". Skipping this annotation.',
    "VCD warning: something else",
])
def test_other_simulation_notes_fail(line):
    with pytest.raises(PowerError, match="simulation"):
        power.check_simulation("\n".join(CLEAN + [line]), case("cells.sdf"), SDF_NAME)


READS = ["tb: cycle 4 raddr 3 rdata c7 fresh", "tb: cycle 5 raddr 0 rdata 0a", "tb: done, 6 cycles, 5 writes"]


def test_reads_are_checked_and_compared():
    reads = power.read_reads("\n".join(READS), 6)
    power.compare_reads(reads, list(reads))
    with pytest.raises(PowerError, match="where the RTL reads"):
        power.compare_reads(reads, [reads[0], "tb: cycle 5 raddr 0 rdata 0b"])
    with pytest.raises(PowerError, match="1 reads against 2"):
        power.compare_reads(reads[:1], reads)


@pytest.mark.parametrize("lines, message", [
    ([READS[0], "tb: cycle 5 raddr 0 rdata 0x", READS[2]], "rdata is 0x at cycle 5"),
    ([READS[0], "tb: cycle 5 raddr 0 rdata zz", READS[2]], "rdata is zz"),
    (READS[:2], "did not finish"),
    ([READS[0], READS[2]], "1 reads of 2"),
    ([READS[0], "tb: cycle 5 raddr 0 rdata 0g", READS[2]], "cannot read"),
])
def test_bad_reads_fail(lines, message):
    with pytest.raises(PowerError, match=message):
        power.read_reads("\n".join(lines), 6)


# Inputs of a run

def test_kit_models_of_a_wrong_kit_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(PowerError, match="no kit models"):
        power.kit_models(tmp_path)


def test_a_run_without_results_fails(tmp_path):
    with pytest.raises(PowerError, match="6_final.v is missing"):
        power.measure("macro", tmp_path, 6.5)
    assert power.main(["std", "--folder", str(tmp_path), "--period", "6.5"]) == 1


@pytest.mark.parametrize("cycles, message", [(999, "999 cycles are too few"), (1000, "6_final.v is missing")])
def test_cycles_just_below_the_least_fail(tmp_path, cycles, message):
    with pytest.raises(PowerError, match=message):
        power.measure("macro", tmp_path, 6.5, cycles=cycles)
