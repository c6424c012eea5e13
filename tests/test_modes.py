"""Tests of the mode benches' scripts on the cases in tests/cases/modes_*/.

Each case is a run folder written by tests/cases/make_mode_cases.py: a
waveform table in the format of the benches' wrdata and a run.log. A post
script is run on it as signoff runs it (python3 scripts/post_X.py DIR). A
good case must give its known figures; a bad one must be refused: exit
status 1, a line starting 'measurement refused:' with the reason, and no
figure line, so that it can never read as a pass or a zero.
"""
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

from bench_io import assert_refused, post  # noqa: E402


def test_good_mode_changes_are_read():
    """Sequence 1, with the sequencer's azhold frame between follower and
    normal: the first normal frame after it holds 0.501700 V against a
    steady 0.501760 V; the azhold and follower segments' first frames
    differ from their last by -10 and +50 uV."""
    p, figs = post("post_modes.py", "modes_good")
    assert p.returncode == 0, p.stdout + p.stderr
    assert "sequence 1" in p.stdout
    assert figs["first_frame_err_mv"] == pytest.approx(-0.060, abs=1e-6)
    assert figs["first_frame_err_in_mv"] == pytest.approx(-0.015, abs=1e-6)
    assert figs["steady_out_v"] == pytest.approx(0.50176, abs=1e-7)
    assert figs["steady_spread_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figs["azhold_first_err_mv"] == pytest.approx(-0.010, abs=1e-6)
    assert figs["follower_first_err_mv"] == pytest.approx(0.050, abs=1e-6)


def test_unsteady_final_frames_are_refused():
    p, figs = post("post_modes.py", "modes_unsteady")
    assert_refused(p, figs, r"differ by 20\.0 uV: no steady output")


def test_change_that_never_took_is_refused():
    """N N A A A A A N N N: the change to follower never reached the
    phases."""
    p, figs = post("post_modes.py", "modes_wrong_sequence")
    assert_refused(p, figs, r"neither of the bench's sequences")


def test_normal_straight_after_follower_is_refused():
    """rtl/sickle_seq.sv puts one azhold frame between follower and normal;
    a run without it is not the sequencer's."""
    p, figs = post("post_modes.py", "modes_no_azhold_frame")
    assert_refused(p, figs, r"neither of the bench's sequences")


def test_swapped_phase_in_mode_run_is_refused():
    p, figs = post("post_modes.py", "modes_swapped_phase")
    assert_refused(p, figs, r"frame at 8\.0\d*e-06 s")


@pytest.mark.parametrize("script", ["post_modes.py", "post_follower.py",
                                    "post_azhold.py"])
def test_garbled_log_is_refused(script):
    p, figs = post(script, "modes_garbled_log")
    assert_refused(p, figs, r"never reached its end marker")


def test_good_follower_is_read():
    p, figs = post("post_follower.py", "modes_follower_good")
    assert p.returncode == 0, p.stdout + p.stderr
    assert figs["fol_err_mv"] == pytest.approx(0.9, abs=1e-6)
    assert figs["fol_err_held_mv"] == pytest.approx(0.9, abs=1e-6)
    assert figs["fol_drift_uv"] == pytest.approx(0.0, abs=1e-6)
    assert figs["fol_inp_err_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figs["fol_tail_v"] == pytest.approx(0.2, abs=1e-6)
    assert figs["fol_settle_ns"] == pytest.approx(155.6, abs=10.0)


def test_follower_mode_not_taken_is_refused():
    """Normal frames where the follower bench expects follower ones."""
    p, figs = post("post_follower.py", "modes_follower_not_taken")
    assert_refused(p, figs, r"are not follower frames")


def test_good_azhold_read_is_read():
    """Bus 5 uV low on VOUT and 3 uV low on INP; INP 10 uV lower under the
    load: read_err = -2 uV, tester_err = +8 uV against a 1 mV offset."""
    p, figs = post("post_azhold.py", "modes_azhold_good")
    assert p.returncode == 0, p.stdout + p.stderr
    assert figs["atb_vout_v"] == pytest.approx(1.040995, abs=1e-7)
    assert figs["atb_inp_v"] == pytest.approx(1.039987, abs=1e-7)
    assert figs["atb_raw_mv"] == pytest.approx(1.008, abs=1e-5)
    assert figs["node_raw_mv"] == pytest.approx(1.010, abs=1e-5)
    assert figs["read_err_mv"] == pytest.approx(-0.002, abs=1e-5)
    assert figs["vos_node_mv"] == pytest.approx(1.000, abs=1e-5)
    assert figs["tester_err_mv"] == pytest.approx(0.008, abs=1e-5)
    # into +-10 uV: 0.15 us ln(1.041 V / 10 uV), 0.2 us ln(1.008 mV / 10 uV)
    assert figs["atb_settle_vout_us"] == pytest.approx(1.733, abs=0.02)
    assert figs["atb_settle_inp_us"] == pytest.approx(0.923, abs=0.02)


def test_unsettled_bus_is_refused():
    p, figs = post("post_azhold.py", "modes_azhold_unsettled")
    assert_refused(p, figs, r"not settled")


def test_bus_made_before_broken_is_refused():
    p, figs = post("post_azhold.py", "modes_azhold_overlap")
    assert_refused(p, figs, r"not broken before made")


def test_frame_pins_hold_by_default():
    """benches/seq_frame.spice: every scheduled pin change defaults to 1 s or
    later, past any bench's run, so a bench that schedules none keeps its
    pins constant."""
    text = open(os.path.join(ROOT, "benches", "seq_frame.spice")).read()
    times = re.findall(r"\b(mode|tsel)_t(\d)=(\S+)", text)
    assert len(times) == 6, times
    for _, _, value in times:
        assert float(value) >= 1.0
