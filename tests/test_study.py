# Register-file study report

import json

import pytest

from jolatch import study

ROOT = study.ROOT


# The committed table was made from the committed views

def test_table_hashes_match_the_views():
    if not study.TABLE.is_file():
        pytest.fail(f"{study.TABLE} is missing: run make study")
    stated = study.table_hashes(study.TABLE.read_text())
    current = study.view_hashes()
    print(json.dumps(stated, indent=1))
    assert stated == current, "a view changed since the study ran: run make study"


# Parsers

def test_pairs_are_read():
    found = study.read_pairs("setup_slack_ns 0.1234\nhold_slack_ns -0.0100\n", ("setup_slack_ns", "hold_slack_ns"), "x")
    print(found)
    assert found == {"setup_slack_ns": 0.1234, "hold_slack_ns": -0.01}


@pytest.mark.parametrize("text, message", [
    ("setup_slack_ns 0.1\n", "no hold_slack_ns"),
    ("setup_slack_ns 0.1\nhold_slack_ns abc\n", "not a number"),
    ("setup_slack_ns 0.1\nhold_slack_ns 0.2\nhold_slack_ns 0.3\n", "twice"),
    ("setup_slack_ns 0.1 ns\nhold_slack_ns 0.2\n", "cannot read"),
    ("", "no setup_slack_ns"),
])
def test_pairs_fail_on_damage(text, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_pairs(text, ("setup_slack_ns", "hold_slack_ns"), "x")


@pytest.mark.parametrize("slacks, expected", [
    ({"slow": 0.2, "fast": 0.5}, (0.2, "slow")),
    ({"slow": 0.5, "fast": 0.2}, (0.2, "fast")),
    ({"fast": -0.1, "slow": 0.3}, (-0.1, "fast")),
])
def test_worst_slack_in_either_order(slacks, expected):
    print(slacks, study.worst(slacks))
    assert study.worst(slacks) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(study.StudyError, match="no slack"):
        study.worst({})


@pytest.mark.parametrize("value, words", [(0.0, "0.000 (met)"), (-0.0005, "-0.001 (violated)"), (0.001, "0.001 (met)")])
def test_slack_just_past_zero_is_violated(value, words):
    assert study.slack_words(value) == words


def signoff_report(tmp_path, drc="pass", lvs="pass", drop=None):
    checks = {"drc": {"status": drc}, "lvs": {"status": lvs}}
    checks.pop(drop, None)
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": checks}))
    return path


def test_clean_decks_pass(tmp_path):
    assert study.decks_status(signoff_report(tmp_path)) == {"drc": "pass", "lvs": "pass"}


@pytest.mark.parametrize("kwargs, message", [
    ({"drc": "fail"}, "drc is fail"),
    ({"lvs": "error"}, "lvs is error"),
    ({"drop": "lvs"}, "no lvs check"),
])
def test_a_build_that_is_not_clean_is_refused(tmp_path, kwargs, message):
    with pytest.raises(study.StudyError, match=message):
        study.decks_status(signoff_report(tmp_path, **kwargs))


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        study.decks_status(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(study.StudyError, match="not a signoff report"):
        study.decks_status(tmp_path / "bad.json")


PULSE_REPORT = """Pin: words/WPH
Check: sequential_clock_pulse_width

   Delay     Time   Description
-----------------------------------------------------------
            0.570   required pulse width (high)
            1.110   actual pulse width
-----------------------------------------------------------
            {value}   slack ({status})
"""


@pytest.mark.parametrize("value, status, expected", [("0.540", "MET", 0.54), ("0.000", "MET", 0.0),
                                                     ("-0.001", "VIOLATED", -0.001)])
def test_pulse_slack_is_read_just_past_zero(value, status, expected):
    assert study.pulse_slack(PULSE_REPORT.format(value=value, status=status), "x") == expected


@pytest.mark.parametrize("text, message", [("", "0 pulse-width slacks"),
                                           (PULSE_REPORT.format(value="0.5", status="MET") * 2, "2 pulse-width"),
                                           (PULSE_REPORT.format(value="-0.100", status="MET"), "marked MET"),
                                           (PULSE_REPORT.format(value="0.1x", status="MET"), "0 pulse-width")])
def test_a_missing_doubled_or_garbled_pulse_slack_fails(text, message):
    with pytest.raises(study.StudyError, match=message):
        study.pulse_slack(text, "x")


def test_build_figures_need_every_file(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "WORK", tmp_path)
    timing = tmp_path / "macro" / "timing"
    timing.mkdir(parents=True)
    (timing / "slow.slack").write_text("setup_slack_ns 1.5\nhold_slack_ns 0.1\n")
    with pytest.raises(study.StudyError, match="slow.pulse.rpt is missing"):
        study.read_build("macro")
    (timing / "slow.pulse.rpt").write_text(PULSE_REPORT.format(value="0.540", status="MET"))
    with pytest.raises(study.StudyError, match="fast.slack is missing"):
        study.read_build("macro")
    (timing / "fast.slack").write_text("setup_slack_ns 2.5\nhold_slack_ns 0.05\n")
    (timing / "fast.pulse.rpt").write_text(PULSE_REPORT.format(value="0.700", status="MET"))
    (timing / "area.txt").write_text("core_area_um2 5000\ncell_area_um2 2000\ncells 120\n")
    with pytest.raises(study.StudyError, match="wall_seconds is missing"):
        study.read_build("macro")
    (tmp_path / "macro" / "wall_seconds").write_text("95\n")
    # The period search judges a run before its power is simulated
    assert "power_mw" not in study.read_build("macro", power=False)
    with pytest.raises(study.StudyError, match="power.txt is missing"):
        study.read_build("macro")
    (tmp_path / "macro" / "power").mkdir()
    (tmp_path / "macro" / "power" / "power.txt").write_text("period_ns 2.25\ntotal_mw 0.8165\n")
    with pytest.raises(study.StudyError, match="no array_total_mw"):
        study.read_build("macro")
    (tmp_path / "macro" / "power" / "power.txt").write_text("period_ns 2.25\ntotal_mw 0.8165\narray_total_mw 0.0767\n")
    figures = study.read_build("macro")
    print(figures)
    assert figures["hold_fast"] == 0.05 and figures["cells"] == 120 and figures["wall_s"] == 95
    assert figures["power_mw"] == 0.8165 and figures["array_power_mw"] == 0.0767


def figures_of(hold_fast):
    return {"core_area_um2": 5000.0, "cell_area_um2": 2000.0, "cells": 120, "wall_s": 90,
            "setup_slow": 1.0, "setup_fast": 2.0, "hold_slow": 0.2, "hold_fast": hold_fast,
            "pulse_slow": 0.54, "pulse_fast": 0.7, "power_mw": 0.8165, "array_power_mw": None}


def test_table_states_the_hashes_periods_and_common_figures_it_was_given():
    figures = {build: figures_of(-0.01) for build in study.BUILDS}
    common = dict(figures, std=figures_of(0.123))
    hashes = {"lef/jl_array4x8.lef": "a" * 64, "build/gds/jl_array4x8.gds (geometry)": "b" * 64}
    decks = {build: {"drc": "pass", "lvs": "pass"} for build in study.BUILDS}
    searches = {"macro": [(5.0, True), (3.25, True), (2.35, False), (2.8, True)], "std": [(5.0, True), (3.25, False)]}
    text = study.table_text(figures, hashes, decks, "a test", {"macro": 2.8, "std": 5.0}, searches, common, 5.0)
    print(text)
    assert study.table_hashes(text) == hashes
    assert "-0.010 (violated) at fast" in text and "0.123 (met)" in text
    assert "     - 2.80 (2.35 not met)\n     - 5.00 (3.25 not met)" in text
    assert "common period of 5.00 ns" in text and "     - 0.817\n" in text and "     - no array" in text


def test_search_runs_are_read_and_must_make_the_period_the_shortest(tmp_path):
    path = tmp_path / "runs.txt"
    path.write_text("5 met\n3.25 not_met\n4.15 met\n")
    runs = study.read_runs(path)
    assert runs == [(5.0, True), (3.25, False), (4.15, True)]
    assert study.period_words(4.15, runs) == "4.15 (3.25 not met)"
    assert study.period_words(5.0, [(5.0, True)]) == "5.00 (none shorter run)"
    with pytest.raises(study.StudyError, match="shortest that met"):
        study.period_words(5.0, runs)
    with pytest.raises(study.StudyError, match="shortest that met"):
        study.period_words(3.25, runs)


@pytest.mark.parametrize("text, message", [("", "no run"), ("5 met ok\n", "cannot read"), ("5 passed\n", "cannot read"),
                                           ("five met\n", "not a period")])
def test_damaged_search_runs_fail(tmp_path, text, message):
    (tmp_path / "runs.txt").write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.read_runs(tmp_path / "runs.txt")
    with pytest.raises(study.StudyError, match="missing"):
        study.read_runs(tmp_path / "none.txt")
