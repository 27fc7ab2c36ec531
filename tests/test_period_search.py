# Register-file period search

import pytest

from jolatch import period_search as ps
from jolatch.study import StudyError


def threshold(limit, calls):
    def passes(period):
        calls.append(period)
        return period >= limit
    return passes


def test_bisection_finds_the_threshold_within_the_runs():
    calls = []
    shortest, failing, tried = ps.bisect_periods(threshold(2.33, calls), 1.5, 5.0, 6)
    print(tried)
    assert calls[0] == 5.0 and len(calls) == 6
    assert failing < 2.33 <= shortest and shortest - failing <= 0.15
    assert all(passed == (period >= 2.33) for period, passed in tried)


def test_bisection_stops_on_the_grid_and_at_a_threshold_on_a_candidate():
    calls = []
    shortest, failing, _tried = ps.bisect_periods(threshold(2.0, calls), 1.9, 2.1, 6)
    print(calls)
    assert (shortest, failing) == (2.0, 1.95) and len(calls) < 6


def test_bisection_refuses_a_failing_high_end_an_empty_bracket_and_no_runs():
    with pytest.raises(StudyError, match="5.0 ns, fails"):
        ps.bisect_periods(lambda period: False, 1.5, 5.0, 6)
    with pytest.raises(StudyError, match="empty"):
        ps.bisect_periods(lambda period: True, 5.0, 5.0, 6)
    with pytest.raises(StudyError, match="at least one run"):
        ps.bisect_periods(lambda period: True, 1.5, 5.0, 0)


def test_met_needs_setup_at_slow_hold_at_fast_and_every_pulse_width_at_zero():
    good = {"setup_slow": 0.0, "hold_fast": 0.0, "pulse_slow": 0.0, "pulse_fast": 0.0}
    assert ps.met(good)
    for key in good:
        assert not ps.met(dict(good, **{key: -0.001})), key


@pytest.mark.parametrize("periods, order", [({"macro": 2.4, "std": 3.1}, ("std", "macro")),
                                            ({"macro": 3.1, "std": 2.4}, ("macro", "std"))])
def test_the_slower_build_comes_first_in_either_order(periods, order):
    assert ps.slower_first(periods) == order
    with pytest.raises(StudyError, match="not of"):
        ps.slower_first({"macro": 2.4})


def test_a_missing_or_garbled_period_fails(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        ps.read_period(tmp_path)
    (tmp_path / "period").write_text("fast\n")
    with pytest.raises(StudyError, match="no period"):
        ps.read_period(tmp_path)
    (tmp_path / "period").write_text("2.35\n")
    assert ps.read_period(tmp_path) == 2.35
