"""Startup bench: residual offset three frames after a cold start.

Reads startup.txt from the run folder (written by benches/startup.sp):
VDD and the bias current ramp from 0, the power-on reset releases the
sequencer at rst_n's rise, and the stage runs normally with VIN = VREF.
The residual offset of a frame is read as in the offset bench, (held VOUT -
VREF)/4. The frames after the release are, as in the offset bench, the one
from reset (its auto-zero began in the held reset state, so it is not
framed) and then the framed ones. Prints:
  dvos_mv          the third frame's residual offset (the second framed one)
                   less the steady offset
  vos_start_mv     that third frame's residual offset
  vos_steady_mv    the steady offset: the mean of the last N_STEADY frames,
                   refused unless they agree within STEADY_TOL_MV
Refused as well: a supply not at its final value by the release, or a bias
generator out of compliance (IBIAS within 0.1 V of VDD) once it has risen.
"""
import os

import numpy as np

import sickle_meas as m

VREF = 0.9
N_STEADY = 4             # the last four frames give the steady offset
STEADY_TOL_MV = 0.01     # a tenth of the row's 0.1 mV
MEASURED = 1             # index among framed frames: the third frame in all
VDD_SETTLED = 0.999      # VDD at the release, as a fraction of its final value
COMPLIANCE_V = 0.1       # the bias generator's headroom (benches/startup.sp)


def release_time(tab):
    """rst_n's one rise (the power-on reset's release)."""
    if "rst_n" not in tab:
        raise m.MeasureError("no rst_n waveform")
    rst = tab["rst_n"]
    thr = 0.5 * float(np.max(rst))
    rises = m.crossings(tab["time"], rst, thr, True)
    if len(rises) != 1:
        raise m.MeasureError(f"rst_n rises {len(rises)} times, not once")
    return float(rises[0])


def after(tab, t0):
    sel = tab["time"] >= t0
    return {k: v[sel] for k, v in tab.items()}


def measure(path):
    tab = m.read_table(path, need=("time", "az", "aze", "amp", "smp", "vout",
                                   "samp", "vdd", "ibias", "rst_n"))
    t_rel = release_time(tab)
    vdd_end = float(tab["vdd"][-1])
    vdd_rel = m.value_at(tab["time"], tab["vdd"], t_rel)
    if vdd_rel < VDD_SETTLED * vdd_end:
        raise m.MeasureError(f"VDD is {vdd_rel:.4f} V at the release "
                             f"({t_rel:.4g} s), not yet its {vdd_end:.4f} V")
    run = after(tab, t_rel)
    if np.any(run["vdd"] - run["ibias"] < COMPLIANCE_V):
        raise m.MeasureError("IBIAS comes within 0.1 V of VDD after the "
                             "release: the bias generator is out of "
                             "compliance and gives less than 10 uA")
    # Phases before the release follow the ramping supply; frames are read
    # only after it, from the sequencer's first frame on.
    frs = m.frames(run, vdd=vdd_end)
    if len(frs) < MEASURED + 1 + N_STEADY:
        raise m.MeasureError(f"{len(frs)} framed frames after the release, "
                             f"the bench needs {MEASURED + 1 + N_STEADY}")
    if frs[0]["az_r"] - t_rel > 2 * m.N_FRAME * m.T_CLK:
        raise m.MeasureError("the first framed frame is not the one after "
                             "the frame from reset")
    res = [1e3 * (m.held(run, fr) - VREF) / 4.0 for fr in frs]
    # The frame from reset is not framed; its hold is SMP's first fall.
    smp_f = m.crossings(run["time"], run["smp"], vdd_end / 2, False)
    if not len(smp_f) or smp_f[0] >= frs[0]["az_r"]:
        raise m.MeasureError("no hold in the frame from reset")
    first = 1e3 * (m.held(run, {"smp_f": smp_f[0]}) - VREF) / 4.0
    start = res[MEASURED]
    steady = res[-N_STEADY:]
    spread = max(steady) - min(steady)
    if spread > STEADY_TOL_MV:
        raise m.MeasureError(f"the last {N_STEADY} frames' offsets spread "
                             f"{1e3 * spread:.1f} uV: not settled, no steady "
                             f"figure")
    vos_steady = float(np.mean(steady))
    return start - vos_steady, start, vos_steady, [first] + res


def main(d):
    m.check_log(os.path.join(d, "run.log"))
    dvos, start, steady, res = measure(os.path.join(d, "startup.txt"))
    print("note: residual offset by frame after the release, the one from "
          "reset first (mV): "
          + " ".join(f"{r:.4f}" for r in res))
    # fixed 10 nV resolution: a settled start reads 0.00000, not 1e-9
    m.emit("dvos_mv", round(dvos, 5) or 0.0, "{:.5f}")
    m.emit("vos_start_mv", start)
    m.emit("vos_steady_mv", steady)


if __name__ == "__main__":
    m.main_guard(main)
