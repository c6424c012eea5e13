"""VCM buffer loop bench: Tian/Middlebrook loop gain of the buffer's loop.

Reads vcm_loop_{v,i}.txt (benches/vcm_loop.sp) and prints pm_deg, a0_db
(loop gain at 10 Hz) and ugf_mhz; the loop gain must fall with frequency
(the probe really opens the loop).
"""
import math
import os

import numpy as np

import sickle_meas as m
from post_loop import loop_gain


def main(d):
    m.check_log(os.path.join(d, "run.log"))
    f, t = loop_gain(d, "vcm_loop", prefix="")
    m.check_falls(f, t, f_lo=1e3, f_hi=1e8)
    pm, fu = m.phase_margin(f, t)
    m.emit("pm_deg", pm)
    m.emit("a0_db", 20 * math.log10(abs(np.interp(10.0, f, np.abs(t)))))
    m.emit("ugf_mhz", fu / 1e6)


if __name__ == "__main__":
    m.main_guard(main)
