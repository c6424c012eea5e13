"""Power-down bench: supply current in power-down and the wake-up.

Reads pd.txt (benches/pd.sp). Frames come from sickle_meas.mode_frames(),
which knows power-down frames by the PD line (AZ, AZE and AMP all high).
The run must go normal, power-down, azhold (the sequencer's wake frames,
WAKE_FRAMES of them), normal; anything else is refused.

Prints:
  idd_pd_ua     the stage's own supply current in power-down: the current
                out of the supply less the bias generator's (its source
                and its 20 MOhm, into IBIAS, counted apart), mean over the
                last two power-down frames
  ibias_pd_ua   the generator's current into IBIAS there, and ibias_pd_mv
                IBIAS's voltage (held by the bias chain to VSS)
  vout_pd_mv, nb_pd_mv, inp_pd_mv, vcm_pd_mv   the levels in power-down
  idd_pd_first_ua  the same current over the first power-down frame (the
                nodes discharging), printed beside
  wake_frames   frames from PD's fall (the first frame after it is 1) to
                the first normal frame whose held output is within
                WAKE_TOL_MV of the steady one (the mean of the last two)
  wake_err_mv   that first normal frame's error, and pre_pd_err_mv the
                last normal frame before power-down against steady
"""
import os

import numpy as np

import sickle_meas as m

WAKE_FRAMES = 3          # rtl/sickle_seq.sv, localparam WAKE_FRAMES
WAKE_TOL_MV = 0.1
STEADY_TOL_MV = 0.01
RIB = 20e6               # the generator's output resistance (stage_fixture)
IGEN = 10e-6
N_FINAL = 3


def measure(path):
    tab = m.read_table(path, need=("time", "az", "aze", "amp", "smp", "fol",
                                   "pd", "vout", "samp", "vdd", "ibias",
                                   "gen_on", "isup", "nb", "inp", "vcm"))
    frs = m.mode_frames(tab)
    segs = m.mode_segments(frs)
    order = tuple(s for s, _ in segs)
    if order != ("normal", "powerdown", "azhold", "normal"):
        raise m.MeasureError(f"modes by segment {order}: not normal, "
                             f"power-down, azhold, normal")
    pre, pdn, wake, post = (s[1] for s in segs)
    if len(wake) != WAKE_FRAMES:
        raise m.MeasureError(f"{len(wake)} azhold frames after power-down, "
                             f"the sequencer gives {WAKE_FRAMES}")
    if len(pdn) < 3:
        raise m.MeasureError(f"{len(pdn)} power-down frames, the bench "
                             f"needs 3 or more")
    if len(post) < N_FINAL:
        raise m.MeasureError(f"{len(post)} normal frames after the wake-up, "
                             f"the bench needs {N_FINAL}")
    t = tab["time"]
    frame = m.N_FRAME * m.T_CLK
    igen = IGEN * tab["gen_on"] + (tab["vdd"] - tab["ibias"]) / RIB
    istage = tab["isup"] - igen
    # to half a clock before the boundary where PD falls
    t0, t1 = pdn[-2]["t0"], pdn[-1]["t0"] + frame - 0.5 * m.T_CLK
    fig = {
        "idd_pd_ua": 1e6 * m.time_mean(t, istage, t0, t1),
        "ibias_pd_ua": 1e6 * m.time_mean(t, igen, t0, t1),
        "ibias_pd_mv": 1e3 * m.time_mean(t, tab["ibias"], t0, t1),
        "vout_pd_mv": 1e3 * m.time_mean(t, tab["vout"], t0, t1),
        "nb_pd_mv": 1e3 * m.time_mean(t, tab["nb"], t0, t1),
        "inp_pd_mv": 1e3 * m.time_mean(t, tab["inp"], t0, t1),
        "vcm_pd_mv": 1e3 * m.time_mean(t, tab["vcm"], t0, t1),
        "idd_pd_first_ua": 1e6 * m.time_mean(t, istage, pdn[0]["t0"],
                                             pdn[0]["t0"] + frame),
    }
    held = [m.held(tab, fr) for fr in post]
    steady = held[-2:]
    if 1e3 * abs(steady[1] - steady[0]) > STEADY_TOL_MV:
        raise m.MeasureError(f"the last two frames' held outputs differ by "
                             f"{1e6 * abs(steady[1] - steady[0]):.1f} uV: "
                             f"no steady output")
    v_steady = float(np.mean(steady))
    errs = [1e3 * (h - v_steady) for h in held]
    first = next(k for k, e in enumerate(errs) if abs(e) <= WAKE_TOL_MV)
    fig["wake_frames"] = len(wake) + 1 + first
    fig["wake_err_mv"] = errs[first]
    fig["first_normal_err_mv"] = errs[0]
    fig["pre_pd_err_mv"] = 1e3 * (m.held(tab, pre[-1]) - v_steady)
    return fig, errs


def main(d):
    m.check_log(os.path.join(d, "run.log"))
    fig, errs = measure(os.path.join(d, "pd.txt"))
    print("note: held outputs of the normal frames after the wake-up, less "
          "steady (mV): " + " ".join(f"{e:+.4f}" for e in errs))
    for k, v in fig.items():
        m.emit(k, v)


if __name__ == "__main__":
    m.main_guard(main)
