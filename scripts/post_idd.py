"""Idd bench: mean supply current over four frames after two (idd.txt)."""
import os

import numpy as np

import sickle_meas as m


def main(d):
    m.check_log(os.path.join(d, "run.log"))
    tab = m.read_table(os.path.join(d, "idd.txt"),
                       need=("time", "az", "aze", "amp", "smp", "isup"))
    frs = m.frames(tab)
    # frs[0] is the frame at 2 us (the one from reset, 1 us, is not framed):
    # average from 3 us, over four frames after two.
    if len(frs) < 5:
        raise m.MeasureError(f"{len(frs)} whole framed frames, the bench "
                             f"needs five")
    t0 = frs[1]["az_r"]
    t1 = t0 + 4 * m.N_FRAME * m.T_CLK
    t = tab["time"]
    sel = (t >= t0) & (t <= t1)
    mean = np.trapezoid(tab["isup"][sel], t[sel]) / (t[sel][-1] - t[sel][0])
    m.emit("idd_ua", 1e6 * mean)


if __name__ == "__main__":
    m.main_guard(main)
