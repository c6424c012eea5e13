"""Settle bench: settling time of the 0.8 V output step, both directions.

Reads settle_up.txt and settle_down.txt (benches/settle.sp). The measured
AMP is the last rising edge of AMP (the clock is held after it); the final
value is VOUT 3 us later; the band is +-0.8 mV (0.1 % of 0.8 V).
"""
import os

import sickle_meas as m

BAND = 0.8e-3
FINAL_AFTER = 3e-6
STEP = 0.8


def direction(path):
    tab = m.read_table(path, need=("time", "az", "aze", "amp", "smp",
                                   "vout", "samp"))
    m.frames(tab)                      # the frame before the step is checked
    t = tab["time"]
    vdd = float(tab["az"].max())
    rises = m.crossings(t, tab["amp"], vdd / 2, True)
    if len(rises) < 2:
        raise m.MeasureError(f"{path}: no measured AMP after a whole frame")
    t0 = rises[-1]
    final = m.value_at(t, tab["vout"], t0 + FINAL_AFTER)
    start = m.held(tab, m.frames(tab)[-1])
    if abs(abs(final - start) - STEP) > 0.05:
        raise m.MeasureError(f"{path}: the step is {final - start:.3f} V, "
                             f"not {STEP} V")
    return m.settle_time(t, tab["vout"], t0, final, BAND), final - start


def main(d):
    m.check_log(os.path.join(d, "run.log"))
    worst = 0.0
    for name in ("up", "down"):
        ts, step = direction(os.path.join(d, f"settle_{name}.txt"))
        m.emit(f"t_settle_ns_{name}", 1e9 * ts)
        worst = max(worst, ts)
    m.emit("t_settle_ns", 1e9 * worst)


if __name__ == "__main__":
    m.main_guard(main)
