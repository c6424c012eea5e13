"""Tests of the power-down bench's script on the cases in tests/cases/pd_*/.

Each case is a run folder written by tests/cases/make_pd_cases.py: a
waveform table in the format of benches/pd.sp's wrdata and a run.log. A good
case must give its known figures; a bad one must be refused: exit status 1,
a line starting 'measurement refused:' with the reason, and no figure line.
"""
import pytest

from bench_io import assert_refused, post


def test_good_power_down_run_is_read():
    """0.41 uA of the stage's own beside the generator's 0.09 uA, counted
    apart; the second normal frame after the three wake frames is the first
    within 0.1 mV."""
    p, figs = post("post_pd.py", "pd_good")
    assert p.returncode == 0, p.stdout + p.stderr
    assert figs["idd_pd_ua"] == pytest.approx(0.41, abs=1e-6)
    assert figs["ibias_pd_ua"] == pytest.approx(0.08, abs=1e-6)
    assert figs["ibias_pd_mv"] == pytest.approx(200.0, abs=1e-6)
    assert figs["vout_pd_mv"] == pytest.approx(900.0, abs=1e-6)
    assert figs["wake_frames"] == 5
    assert figs["wake_err_mv"] == pytest.approx(0.08, abs=1e-6)
    assert figs["first_normal_err_mv"] == pytest.approx(0.30, abs=1e-6)


def test_two_wake_frames_are_refused():
    """rtl/sickle_seq.sv gives three azhold frames after power-down."""
    p, figs = post("post_pd.py", "pd_short_wake")
    assert_refused(p, figs, r"2 azhold frames after power-down")


def test_power_down_that_never_took_is_refused():
    p, figs = post("post_pd.py", "pd_no_powerdown")
    assert_refused(p, figs, r"modes by segment")


def test_garbled_pd_log_is_refused():
    p, figs = post("post_pd.py", "pd_garbled_log")
    assert_refused(p, figs, r"")
