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
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import sickle_meas as m  # noqa: E402

FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def post(script, case):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script),
                        os.path.join(CASES, case)],
                       capture_output=True, text=True, cwd=ROOT)
    figs = {}
    for line in p.stdout.splitlines():
        mt = FIGURE.match(line.strip())
        if mt:
            figs[mt.group(1)] = float(mt.group(2))
    return p, figs


def assert_refused(p, figs, reason):
    assert p.returncode == 1, p.stdout + p.stderr
    assert figs == {}, f"a refused case printed figures: {figs}"
    assert "measurement refused:" in p.stdout
    assert re.search(reason, p.stdout), p.stdout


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
