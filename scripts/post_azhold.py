"""Azhold bench: the raw offset as a tester reads it on the test bus.

Reads azhold.txt from the run folder (written by benches/azhold.sp): azhold
mode from reset, ATB on VOUT (TE1) and then on INP (TE3), loaded by the
tester's voltmeter. Each read is the mean over the last whole frame (1 us,
a DC meter's average) inside its gate's window; the node reads are taken
over the same frames. Prints:
  atb_vout_v, atb_inp_v  the two bus reads
  atb_raw_mv             ATB(VOUT) - ATB(INP)
  node_raw_mv            V(OUT) over the first read's frame less V(INP)
                         over the second's
  read_err_mv            atb_raw_mv - node_raw_mv: the bus's own error (the
                         gates' drops under the load, leakage, settling)
  vos_node_mv            V(OUT) - V(INP) over the second read's frame: the
                         op-amp's offset while the tester reads INP
  tester_err_mv          atb_raw_mv - vos_node_mv: the whole error of the
                         procedure, with INP's move under the load between
                         the two reads
  atb_drift_uv           the larger change of a read's mean from the frame
                         before it; above DRIFT_MAX_UV the bus has not
                         settled and the run is refused
  atb_settle_vout_us, atb_settle_inp_us  from the gate's closing to the
                         bus's last exit from its read +- SETTLE_BAND_UV:
                         the wait a tester needs after each tsel change
Refused as well: a frame that is not azhold, TE2 ever closed, TE1 and TE3
not each closing once, or closed together (break before make).
"""
import os

import numpy as np

import sickle_meas as m

DRIFT_MAX_UV = 10.0      # a fifth of the proposed 50 uV bound on read_err
SETTLE_BAND_UV = 10.0


def gate_window(tab, name, thr):
    t = tab["time"]
    r = m.crossings(t, tab[name], thr, True)
    f = m.crossings(t, tab[name], thr, False)
    if len(r) != 1 or len(f) > 1:
        raise m.MeasureError(f"{name} closes {len(r)} times and opens "
                             f"{len(f)} times: not the bench's one window")
    end = float(f[0]) if len(f) else float(t[-1])
    if end <= r[0]:
        raise m.MeasureError(f"{name} opens before it closes")
    return float(r[0]), end


def last_frames(frs, w0, w1):
    """The last two whole frames inside the window (w0, w1)."""
    frame = m.N_FRAME * m.T_CLK
    inside = [fr for fr in frs if fr["t0"] >= w0 and fr["t0"] + frame <= w1]
    if len(inside) < 2:
        raise m.MeasureError(f"{len(inside)} whole frames in the window "
                             f"{w0:.4g} to {w1:.4g} s; the read needs two")
    return [(fr["t0"], fr["t0"] + frame) for fr in inside[-2:]]


def measure(path):
    tab = m.read_table(path, need=("time", "az", "aze", "amp", "smp", "fol",
                                   "te1", "te2", "te3", "vout", "atb",
                                   "inp"))
    vdd = float(np.max(tab["az"]))
    thr = vdd / 2.0
    frs = m.mode_frames(tab, vdd)
    bad = [fr["t0"] for fr in frs if fr["mode"] != "azhold"]
    if bad:
        raise m.MeasureError("frames at " + ", ".join(f"{x:.4g}" for x in bad)
                             + " s are not azhold")
    if np.max(tab["te2"]) > thr:
        raise m.MeasureError("TE2 (NB) closes: the bench reads VOUT and INP")
    w1 = gate_window(tab, "te1", thr)
    w3 = gate_window(tab, "te3", thr)
    if not w3[0] > w1[1]:
        raise m.MeasureError("TE3 closes before TE1 opens: the bus is not "
                             "broken before made")
    f_out = last_frames(frs, *w1)
    f_inp = last_frames(frs, *w3)
    atb_out = [m.mean_over(tab, "atb", *w) for w in f_out]
    atb_inp = [m.mean_over(tab, "atb", *w) for w in f_inp]
    drift = 1e6 * max(abs(atb_out[1] - atb_out[0]),
                      abs(atb_inp[1] - atb_inp[0]))
    if drift > DRIFT_MAX_UV:
        raise m.MeasureError(f"the bus moves {drift:.1f} uV from one frame "
                             f"to the next at a read: not settled")
    settle = [1e6 * settle_after(tab, (w[0], f[1][1]), a[1])
              for w, f, a in ((w1, f_out, atb_out), (w3, f_inp, atb_inp))]
    out_node = m.mean_over(tab, "vout", *f_out[1])
    inp_node = m.mean_over(tab, "inp", *f_inp[1])
    vos_node = m.mean_over(tab, "vout", *f_inp[1]) - inp_node
    atb_raw = atb_out[1] - atb_inp[1]
    node_raw = out_node - inp_node
    return {"atb_vout_v": atb_out[1], "atb_inp_v": atb_inp[1],
            "atb_raw_mv": 1e3 * atb_raw, "node_raw_mv": 1e3 * node_raw,
            "read_err_mv": 1e3 * (atb_raw - node_raw),
            "vos_node_mv": 1e3 * vos_node,
            "tester_err_mv": 1e3 * (atb_raw - vos_node),
            "atb_drift_uv": drift, "atb_settle_vout_us": settle[0],
            "atb_settle_inp_us": settle[1]}


def settle_after(tab, window, final):
    """From the gate's closing to ATB's last exit from final +- the band,
    up to the end of the read's frame."""
    t = tab["time"]
    sel = t <= window[1]
    return m.settle_time(t[sel], tab["atb"][sel], window[0], final,
                         SETTLE_BAND_UV * 1e-6)


def main(d):
    m.check_log(os.path.join(d, "run.log"))
    fig = measure(os.path.join(d, "azhold.txt"))
    for name, value in fig.items():
        # the bus reads to 0.1 uV: a figure of 6 digits would round 10 uV
        m.emit(name, value, "{:.7f}" if name.endswith("_v") else "{:.6g}")


if __name__ == "__main__":
    m.main_guard(main)
