"""Follower bench: VOUT - VIN in follower mode (review R15, fresh review F6).

Reads follower.txt from the run folder (written by benches/follower.sp):
follower mode from reset, VIN fixed. Every frame must be a follower frame
(sickle_meas.mode_frames: AZ and AZE held, AMP low, FOL high). The last
frame is read; prints:
  fol_err_mv       VOUT - VIN at the node, the mean over the last frame
  fol_err_held_mv  the SAR sampler's held value less VIN, at its hold
  fol_drift_uv     the held value's change from the frame before; above
                   DRIFT_MAX_UV the output has not settled: refused
  fol_inp_err_mv   INP - VIN over the last frame (SP on VIN, the VCM half
                   open)
  fol_tail_v       the op-amp tail's drain (M5's Vds) over the last frame;
                   its Vdsat margin is the headroom bench's (fol_headroom)
  fol_settle_ns    from FOL's rise (VOUT leaving VCM + Vos for VIN + Vos)
                   to VOUT's last exit from its final value +- 0.1 mV,
                   read before the sampler first closes onto VOUT (count 8):
                   the unity loop through S3's follower NFET settles
"""
import os

import sickle_meas as m

DRIFT_MAX_UV = 10.0      # settled, beside the 2 mV bound proposed for the row
SETTLE_BAND = 0.1e-3     # V, at the output


def measure(path):
    tab = m.read_table(path, need=("time", "az", "aze", "amp", "smp", "fol",
                                   "vout", "samp", "vin", "inp", "tail"))
    frs = m.mode_frames(tab)
    bad = [fr["t0"] for fr in frs if fr["mode"] != "follower"]
    if bad:
        raise m.MeasureError("frames at " + ", ".join(f"{x:.4g}" for x in bad)
                             + " s are not follower frames")
    if len(frs) < 2:
        raise m.MeasureError(f"{len(frs)} whole frame; the bench reads the "
                             f"second against the first")
    prev, last = frs[-2], frs[-1]
    w = (last["t0"], last["t0"] + m.N_FRAME * m.T_CLK)
    held = m.held(tab, last)
    vin_h = m.value_at(tab["time"], tab["vin"], last["smp_f"] + 20e-9)
    drift = 1e6 * (held - m.held(tab, prev))
    if abs(drift) > DRIFT_MAX_UV:
        raise m.MeasureError(f"the held output moves {drift:.1f} uV from "
                             f"one frame to the next: not settled")
    first = frs[0]
    if "fol_r" not in first:
        raise m.MeasureError("FOL does not rise at the first frame's start")
    t = tab["time"]
    early = t < first["t0"] + 7.5 * m.T_CLK
    settle = m.settle_time(t[early], tab["vout"][early], first["fol_r"],
                           m.held(tab, last), SETTLE_BAND)
    vout = m.mean_over(tab, "vout", *w)
    vin = m.mean_over(tab, "vin", *w)
    return {"fol_err_mv": 1e3 * (vout - vin),
            "fol_err_held_mv": 1e3 * (held - vin_h),
            "fol_drift_uv": drift,
            "fol_inp_err_mv": 1e3 * (m.mean_over(tab, "inp", *w) - vin),
            "fol_tail_v": m.mean_over(tab, "tail", *w),
            "fol_settle_ns": 1e9 * settle}


def main(d):
    m.check_log(os.path.join(d, "run.log"))
    fig = measure(os.path.join(d, "follower.txt"))
    for name, value in fig.items():
        m.emit(name, value, "{:.6f}" if name.endswith("_v") else "{:.6g}")


if __name__ == "__main__":
    m.main_guard(main)
