"""Tests of the measurement scripts on the cases in tests/cases/.

Each case is a run folder written by tests/cases/make_cases.py: a waveform
table in the format of the benches' wrdata and a run.log. A post script is
run on it as signoff runs it (python3 scripts/post_X.py DIR). A good case
must give its known figure; a bad one must be refused: exit status 1, a
line starting 'measurement refused:' with the reason, and no figure line,
so that it can never read as a pass or a zero.
"""
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import sickle_meas as m  # noqa: E402

from bench_io import assert_refused, post  # noqa: E402


def test_known_tone_is_recovered():
    """A 40 uV tone at 100 kHz in the held outputs (10 uV at the input) and
    25 mV at VDD: the fit recovers both, 20 log(25 mV / 10 uV) = 67.96 dB."""
    p, figs = post("post_psrr.py", "tone")
    assert p.returncode == 0, p.stdout + p.stderr
    assert figs["ripple_out_uv"] == pytest.approx(40.0, rel=1e-3)
    assert figs["ripple_vdd_mv"] == pytest.approx(25.0, rel=1e-3)
    assert figs["psrr_db"] == pytest.approx(67.96, abs=0.02)


def test_good_offset_is_read():
    """The pass path: residual +0.25 mV, raw offset 3 mV."""
    p, figs = post("post_offset.py", "good_offset")
    assert p.returncode == 0, p.stdout + p.stderr
    assert figs["vos_res_mv"] == pytest.approx(0.25, abs=1e-6)
    assert figs["vos_raw_mv"] == pytest.approx(3.0, abs=1e-6)


def test_gain_off_by_2_is_refused():
    p, figs = post("post_gain.py", "gain_off_by_2")
    assert_refused(p, figs, r"fitted gain 2\.0+ is not a gain of 4")


def test_swapped_phase_is_refused():
    p, figs = post("post_offset.py", "swapped_phase")
    assert_refused(p, figs, r"out of order")


def test_garbled_log_is_refused():
    p, figs = post("post_offset.py", "garbled_log")
    assert_refused(p, figs, r"never reached its end marker")


def test_raw_offset_read_after_aze_fall_is_refused():
    """R12: AZE falls at count 4.5, so the count-5 window of the raw-offset
    read lies after AZE's fall; the run is refused on its timing."""
    p, figs = post("post_offset.py", "late_raw_read")
    assert_refused(p, figs, r"aze_f comes 4\.\d+ clocks after AZ rises")


def test_raw_offset_window_past_aze_is_refused():
    """R12, at the function: a window that reaches AZE's fall (counts 6 to 7
    of a good run) is refused, not read."""
    tab = m.read_table(os.path.join(CASES, "good_offset", "offset.txt"))
    fr = m.frames(tab)[-1]
    assert m.raw_offset_mv(tab, fr) == pytest.approx(3.0, abs=1e-6)
    with pytest.raises(m.MeasureError, match="not inside the closed"):
        m.raw_offset_mv(tab, fr, window=(6, 7))


def test_ngspice_error_in_log_is_refused(tmp_path):
    """A log that reports an ngspice error is refused even with its marker."""
    log = tmp_path / "run.log"
    log.write_text("Error: no such vector onoise_spectrum\nsickle_bench_done\n")
    with pytest.raises(m.MeasureError, match="ngspice reports"):
        m.check_log(str(log))


def test_good_startup_is_read():
    """A cold start whose third frame after the release reads 0.32 mV
    against a steady 0.25 mV: dvos_mv = +0.07 mV."""
    p, figs = post("post_startup.py", "good_startup")
    assert p.returncode == 0, p.stdout + p.stderr
    assert figs["dvos_mv"] == pytest.approx(0.07, abs=1e-6)
    assert figs["vos_start_mv"] == pytest.approx(0.32, abs=1e-6)
    assert figs["vos_steady_mv"] == pytest.approx(0.25, abs=1e-6)


def test_garbled_startup_log_is_refused():
    p, figs = post("post_startup.py", "garbled_startup")
    assert_refused(p, figs, r"never reached its end marker")


def test_unsettled_startup_is_refused():
    """Last four frames drifting 20 uV a frame: no steady figure."""
    p, figs = post("post_startup.py", "unsettled_startup")
    assert_refused(p, figs, r"not settled")


def test_noise_weighting_of_a_white_source():
    """One source in both phases (10 nV/rtHz input-referred, a pole at
    fc = 1 MHz, transfers -1.25 and +1.25) and one in AZ only (20 nV/rtHz,
    same pole). The common source's two samples dt = 500 ns apart give
    2 S0 (pi fc / 2)(1 - exp(-2 pi fc dt)); the other adds S1 pi fc / 2."""
    import math
    s0, s1, fc, dt = 1e-16, 4e-16, 1e6, 500e-9
    common = 2 * s0 * math.pi * fc / 2 * (1 - math.exp(-2 * math.pi * fc * dt))
    alone = s1 * math.pi * fc / 2
    p, figs = post("post_noise.py", "noise_white")
    assert p.returncode == 0, p.stdout + p.stderr
    assert figs["vn_opamp_uvrms"] == pytest.approx(1e6 * math.sqrt(common),
                                                   rel=3e-3)
    assert figs["vn_switch_uvrms"] == pytest.approx(1e6 * math.sqrt(alone),
                                                    rel=3e-3)
    assert figs["vn_in_uvrms"] == pytest.approx(
        1e6 * math.sqrt(common + alone), rel=3e-3)
    assert figs["vn_indep_uvrms"] == pytest.approx(
        1e6 * math.sqrt(2 * s0 * math.pi * fc / 2 + alone), rel=3e-3)
    assert figs["cs_pf"] == pytest.approx(1.0, rel=1e-6)
    assert figs["xgain_az"] == pytest.approx(1.25, rel=1e-6)


def test_noise_without_generators_is_refused():
    p, figs = post("post_noise.py", "noise_no_generators")
    assert_refused(p, figs, r"no per-generator spectra")


def test_weighted_cross_matches_a_fine_grid():
    """The closed form of the oscillating weight on a coarse log grid
    against a brute-force sum on a 1 kHz grid, for a 1/f-and-pole source
    whose psi is a lag growing with frequency."""
    import math
    import numpy as np
    import post_noise as pn
    f = 10.0 * 10 ** (np.arange(141) / 20.0)          # 10 Hz to 100 MHz
    c = (1e-15 / f + 1e-17) / (1 + (f / 3e6) ** 2)
    psi = np.arctan(f / 5e6)
    theta = 2 * math.pi * f * pn.T_DT - psi
    got = pn.weighted_cross(f, c, theta)
    ff = np.arange(10.0, 1e8, 1e3)
    cc = np.exp(np.interp(np.log(ff), np.log(f), np.log(c)))
    tt = 2 * math.pi * ff * pn.T_DT - np.arctan(ff / 5e6)
    want = np.trapezoid(4 * cc * np.sin(tt / 2) ** 2, ff)
    assert got == pytest.approx(want, rel=5e-3)
