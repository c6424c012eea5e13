"""PSRR bench: 100 kHz tone in the held outputs against the tone at VDD.

Reads psrr.txt (benches/psrr.sp). The held outputs are the SAR sampler's
values, one a frame; the first two frames are dropped (start-up). Both
amplitudes come from a least-squares fit at the known tone frequency.
"""
import math
import os

import numpy as np

import sickle_meas as m

F_TONE = 100e3
SKIP = 2


def main(d):
    m.check_log(os.path.join(d, "run.log"))
    tab = m.read_table(os.path.join(d, "psrr.txt"),
                       need=("time", "az", "aze", "amp", "smp", "samp", "vdd"))
    frs = m.frames(tab)[SKIP:]
    if len(frs) < 20:
        raise m.MeasureError(f"{len(frs)} frames after start-up; the fit "
                             f"needs twenty")
    ts = np.array([f["smp_f"] for f in frs])
    vh = np.array([m.held(tab, f) for f in frs])
    a_out = m.fit_tone(ts, vh, F_TONE)
    t = tab["time"]
    sel = t >= frs[0]["az_r"]
    a_vdd = m.fit_tone(t[sel], tab["vdd"][sel], F_TONE)
    if a_vdd < 1e-3:
        raise m.MeasureError(f"no supply tone at the VDD pin ({a_vdd:.3g} V)")
    m.emit("psrr_db", 20 * math.log10(a_vdd / (a_out / 4.0)))
    m.emit("ripple_vdd_mv", 1e3 * a_vdd)
    m.emit("ripple_out_uv", 1e6 * a_out)


if __name__ == "__main__":
    m.main_guard(main)
