"""Tests of the sfdr bench's measurement (scripts/sfdr_meas.py).

Cases from tests/cases/make_sfdr_cases.py: a known tone, an off-by-2 gain,
a swapped phase and a garbled record; the last three must be refused.
"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import sfdr_meas as s  # noqa: E402
from sickle_meas import MeasureError  # noqa: E402

N, M = 1024, 67


def measure(case):
    vin, held = s.frames(*s.read_record(
        os.path.join(CASES, case, "model_sine.txt")), N)
    return vin, held, s.sfdr_db(held, M)


def test_known_tone_gives_its_sfdr_gain_and_offset():
    vin, held, (sfdr, a1) = measure("sfdr_tone")
    assert sfdr == pytest.approx(70.0, abs=0.01)
    assert a1 == pytest.approx(0.4, rel=1e-6)
    g, vos, inl = s.line_fit(vin, held)
    assert g == pytest.approx(4.0, rel=1e-3)
    assert abs(vos) < 0.01


def test_off_by_2_gain_is_refused():
    with pytest.raises(MeasureError, match="Vpp"):
        measure("sfdr_off_by_2")


def test_swapped_phase_is_refused():
    with pytest.raises(MeasureError, match="swapped phase"):
        measure("sfdr_swapped_phase")


def test_garbled_record_is_refused():
    with pytest.raises(MeasureError, match="unparsed|lacks"):
        measure("sfdr_garbled")


def test_tone_outside_its_bin_is_refused():
    vin, held, _ = measure("sfdr_tone")
    with pytest.raises(MeasureError):
        s.sfdr_db(held, M + 2)
