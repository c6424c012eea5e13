"""Loop bench: Tian/Middlebrook loop gain of the auto-zero loop.

Reads loop_{050,vcm,130}_{v,i}.txt (benches/loop.sp) and prints, for each
placement of OUT, the phase margin, unity-gain frequency and loop gain at
10 Hz, then pm_deg and a0_db as the lowest of the three (review R4) and
ugf_mhz as the lowest unity-gain frequency. Each placement's loop gain must
fall with frequency (review R7: the probe really opens the loop).
"""
import math
import os

import numpy as np

import sickle_meas as m

PLACES = ("050", "vcm", "130")


def loop_gain(d, place, prefix="loop_"):
    v = m.read_table(os.path.join(d, f"{prefix}{place}_v.txt"),
                     need=("frequency", "vxr", "vxi", "vyr", "vyi"))
    i = m.read_table(os.path.join(d, f"{prefix}{place}_i.txt"),
                     need=("frequency", "iyr", "iyi"))
    f = v["frequency"]
    if len(f) != len(i["frequency"]) or np.any(f != i["frequency"]):
        raise m.MeasureError(f"loop_{place}: the two runs' frequencies differ")
    vx = v["vxr"] + 1j * v["vxi"]
    vy = v["vyr"] + 1j * v["vyi"]
    iy = i["iyr"] + 1j * i["iyi"]
    return f, m.tian_loop_gain(vx, vy, iy)


def main(d):
    m.check_log(os.path.join(d, "run.log"))
    pms, a0s, fus = [], [], []
    for place in PLACES:
        f, t = loop_gain(d, place)
        m.check_falls(f, t)
        pm, fu = m.phase_margin(f, t)
        a0 = 20 * math.log10(abs(np.interp(10.0, f, np.abs(t))))
        m.emit(f"pm_deg_{place}", pm)
        m.emit(f"a0_db_{place}", a0)
        m.emit(f"ugf_mhz_{place}", fu / 1e6)
        pms.append(pm)
        a0s.append(a0)
        fus.append(fu)
    m.emit("pm_deg", min(pms))
    m.emit("a0_db", min(a0s))
    m.emit("ugf_mhz", min(fus) / 1e6)


if __name__ == "__main__":
    m.main_guard(main)
