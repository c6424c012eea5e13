"""Offset bench: residual and raw offset at each phase-edge rate.

Reads offset.txt from the run folder (written by benches/offset.sp) and
prints vos_res_mv and vos_raw_mv, the figures of the offset and offset_raw
rows (the phase-edge rate is the run's .param tedge). At gain g (.param g,
the modes step) the residual is (held VOUT - VREF) / g: input-referred.
"""
import os

import sickle_meas as m

VREF = 0.9


def measure(path, g=4):
    tab = m.read_table(path, need=("time", "az", "aze", "amp", "smp",
                                   "vout", "samp", "inp"))
    frs = m.frames(tab)
    if len(frs) < 2:
        raise m.MeasureError(f"{path}: {len(frs)} whole framed frames, the "
                             f"bench needs two after the one from reset")
    last = frs[-1]
    res = 1e3 * (m.held(tab, last) - VREF) / g
    raw = m.raw_offset_mv(tab, last)
    return res, raw


def main(d):
    m.check_log(os.path.join(d, "run.log"))
    res, raw = measure(os.path.join(d, "offset.txt"), m.gain_setting())
    m.emit("vos_res_mv", res)
    m.emit("vos_raw_mv", raw)


if __name__ == "__main__":
    m.main_guard(main)
