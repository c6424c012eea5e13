"""Settle bench: settling time of the 0.8 V output step, both directions.

Reads settle.txt (benches/settle.sp): framed frames from 2 us; the frames
from 4 us (up step) and 7 us (down step) are measured, and the frames after
each give its final value, VOUT just before the sampler holds. vin_kick_mv,
printed beside, is the held output of the frame from 6 us, in whose AMP VIN
moves by 0.8/g V, less that of the frame before with the same input. The window
is AMP's rise to SMP's fall (406 ns); the band is +-0.8 mV (0.1 % of 0.8 V).
A step that is not 0.8 V, or that has not settled by the hold, is refused.
"""
import os

import numpy as np

import sickle_meas as m

BAND = 0.8e-3
STEP = 0.8
BEFORE_HOLD = 2e-9


def step(tab, frs, k, want_sign):
    t, v = tab["time"], tab["vout"]
    fr, nxt = frs[k], frs[k + 1]
    final = m.value_at(t, v, nxt["smp_f"] - BEFORE_HOLD)
    start = m.held(tab, frs[k - 1])
    if abs((final - start) * want_sign - STEP) > 0.05:
        raise m.MeasureError(f"frame at {fr['az_r']:.4g} s: the step is "
                             f"{final - start:.3f} V, not {want_sign * STEP} V")
    sel = (t >= fr["amp_r"]) & (t <= fr["smp_f"])
    ts = m.settle_time(t[sel], v[sel], fr["amp_r"], final, BAND)
    return ts


def main(d):
    m.check_log(os.path.join(d, "run.log"))
    tab = m.read_table(os.path.join(d, "settle.txt"),
                       need=("time", "az", "aze", "amp", "smp", "vout", "samp"))
    frs = m.frames(tab)
    starts = np.array([fr["az_r"] for fr in frs])
    want = {"up": (4e-6, +1), "down": (7e-6, -1)}
    worst = 0.0
    for name, (t_frame, sign) in want.items():
        k = int(np.argmin(np.abs(starts - t_frame)))
        if abs(starts[k] - t_frame) > 10e-9 or k + 1 >= len(frs) or k < 1:
            raise m.MeasureError(f"no framed frame at {t_frame:.3g} s with "
                                 f"one before and one after it")
        ts = step(tab, frs, k, sign)
        m.emit(f"t_settle_ns_{name}", 1e9 * ts)
        worst = max(worst, ts)
    m.emit("t_settle_ns", 1e9 * worst)
    k5 = int(np.argmin(np.abs(starts - 6e-6)))
    if abs(starts[k5] - 6e-6) > 10e-9 or k5 < 1:
        raise m.MeasureError("no framed frame at 6 us with one before it")
    m.emit("vin_kick_mv", 1e3 * (m.held(tab, frs[k5]) - m.held(tab, frs[k5 - 1])))


if __name__ == "__main__":
    m.main_guard(main)
