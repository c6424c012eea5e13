"""Offset bench: residual and raw offset at each phase-edge rate.

Reads offset_200p.txt, offset_100p.txt and offset_1n.txt from the run folder
(written by benches/offset.sp) and prints vos_res_mv and vos_raw_mv for each,
the figures of the offset and offset_raw rows, plus their per-edge names.
"""
import os

import sickle_meas as m

VREF = 0.9


def measure(path):
    tab = m.read_table(path, need=("time", "az", "aze", "amp", "smp",
                                   "vout", "samp", "inp"))
    frs = m.frames(tab)
    if len(frs) < 2:
        raise m.MeasureError(f"{path}: {len(frs)} whole framed frames, the "
                             f"bench needs two after the one from reset")
    last = frs[-1]
    res = 1e3 * (m.held(tab, last) - VREF) / 4.0
    raw = m.raw_offset_mv(tab, last)
    return res, raw


def main(d):
    m.check_log(os.path.join(d, "run.log"))
    for edge in ("200p", "100p", "1n"):
        res, raw = measure(os.path.join(d, f"offset_{edge}.txt"))
        m.emit("vos_res_mv", res)
        m.emit("vos_raw_mv", raw)
        m.emit(f"vos_res_mv_edge_{edge}", res)


if __name__ == "__main__":
    m.main_guard(main)
