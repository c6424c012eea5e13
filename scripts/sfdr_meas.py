"""SFDR of the model's held outputs for a coherent sine (the sfdr bench).

The record is tb/tb_model.sv's: one line a frame (frame, time of the hold,
az and amp at the hold, VIN as S3 opened, the held value). The bench's
tone is coherent: CYCLES periods in FRAMES frames, so no window is needed
and the fundamental sits in one bin. Refused, never reported: a record that
does not parse, a hold taken outside AMP (a swapped phase), a record of the
wrong length, a tone that is not in its bin, and an output amplitude more
than 5 % from the bench's 0.8 Vpp (an off-by-2 gain or a stimulus mix-up).
"""
import math

import numpy as np

from sickle_meas import MeasureError

HEADER = ["frame", "t_hold_ns", "az", "amp", "vin_s", "held"]


def read_record(path):
    """frame -> (vin_s, held), for the frames from 1 on (0 is from reset)."""
    vin, held = {}, {}
    with open(path) as f:
        head = f.readline().split()
        if head != HEADER:
            raise MeasureError(f"{path}: unexpected header {head}")
        for n, line in enumerate(f, 2):
            p = line.split()
            if len(p) != len(HEADER):
                raise MeasureError(f"{path}:{n}: unparsed line")
            try:
                k, a, b = int(p[0]), float(p[4]), float(p[5])
            except ValueError as exc:
                raise MeasureError(f"{path}:{n}: unparsed line") from exc
            if not (math.isfinite(a) and math.isfinite(b)):
                raise MeasureError(f"{path}:{n}: not a number")
            if p[2] != "0" or p[3] != "1":
                raise MeasureError(f"{path}:{n}: hold taken with az={p[2]}, "
                                   f"amp={p[3]}: not in AMP (swapped phase)")
            if k in held:
                raise MeasureError(f"{path}:{n}: frame {k} twice")
            vin[k], held[k] = a, b
    return vin, held


def frames(vin, held, n):
    """Frames 1 to n, in order; a gap or a short record is refused."""
    want = list(range(1, n + 1))
    missing = [k for k in want if k not in held]
    if missing:
        raise MeasureError(f"record lacks {len(missing)} of frames 1 to {n}")
    return (np.array([vin[k] for k in want]),
            np.array([held[k] for k in want]))


def sfdr_db(y, cycles, vpp=0.8, tol=0.05):
    """SFDR (dBc) of a coherent tone in y; also its amplitude (V)."""
    y = np.asarray(y, float)
    n = len(y)
    if n < 64 or not 0 < cycles < n // 2:
        raise MeasureError(f"{n} samples and {cycles} cycles: no coherent tone")
    if math.gcd(n, cycles) != 1:
        raise MeasureError(f"{cycles} cycles in {n} samples are not co-prime")
    spec = np.abs(np.fft.rfft(y - np.mean(y))) * 2.0 / n
    a1 = spec[cycles]
    if a1 < 0.5 * np.max(spec):
        raise MeasureError(f"the largest tone is not in bin {cycles}")
    if abs(2 * a1 / vpp - 1.0) > tol:
        raise MeasureError(f"output tone {2 * a1:.4g} Vpp, the bench drives "
                           f"{vpp} Vpp: refused (gain or stimulus error)")
    rest = np.delete(spec, [0, cycles])
    spur = float(np.max(rest))
    floor = 1e-12
    return 20.0 * math.log10(a1 / max(spur, floor)), float(a1)


def line_fit(vin, held, vref=0.9):
    """Least-squares gain and input-referred offset (mV), and INL (mV)."""
    d = np.asarray(vin) - vref
    a = np.vstack([d, np.ones_like(d)]).T
    (g, c), *_ = np.linalg.lstsq(a, np.asarray(held) - vref, rcond=None)
    inl = np.asarray(held) - vref - a @ np.array([g, c])
    return float(g), float(1e3 * c / g), float(1e3 * np.max(np.abs(inl)))
