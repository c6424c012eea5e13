"""Modes bench: the first normal frame after mode changes (fresh review F7).

Reads modes.txt from the run folder (written by benches/modes.sp). The
frames are found from the phases by mode_frames(), which the follower and
azhold benches' scripts share with mean_over(): every frame, in every
mode, has the SAR sampler's SMP high from count 8 to count 14.5; a normal
frame has AZE, AZ and AMP edges at the plan's counts, a held one (azhold,
follower) none.
The modes by frame must be one of the bench's two sequences (normal,
azhold, follower, normal, or normal, follower, azhold, normal), with the
one azhold frame that rtl/sickle_seq.sv puts between follower and normal
(SP back on VCM for a frame before the first auto-zero that counts); the
first normal frame after the last change is the one after that frame.
Prints:
  first_frame_err_mv     the first normal frame's held output after the
                         last change less the steady held output (the mean
                         of the last two frames), at the output
  first_frame_err_in_mv  the same referred to the input (divided by 4)
  steady_out_v           that steady held output
  steady_spread_mv       the last two frames' difference
  azhold_first_err_mv, follower_first_err_mv  each held segment's first
                         frame's held output less its last frame's
Refused as well: last two frames that differ by more than STEADY_TOL_MV
(no steady output), or a final normal segment shorter than N_FINAL frames.
"""
import os

import numpy as np

import sickle_meas as m

GAIN = 4.0
N_FINAL = 3              # the measured frame and the two steady ones
STEADY_TOL_MV = 0.01     # a tenth of the 0.1 mV bar
# Segments by mode; the second azhold of sequence 1 is the sequencer's own
# frame between follower and normal (INSERTED: one frame, not scheduled).
SEQUENCES = {1: ("normal", "azhold", "follower", "azhold", "normal"),
             2: ("normal", "follower", "azhold", "normal")}
INSERTED = {1: 3}

# Edges a frame may carry, in clocks after its start t0 (count 0); az and
# aze rise at t0 only when the frame before was normal; fol moves only at t0.
_NORMAL = {"aze_f": 6.5, "az_f": 7.0, "amp_r": 8.0, "smp_r": 8.0,
           "smp_f": 14.5, "amp_f": 15.0}
_HELD = {"smp_r": 8.0, "smp_f": 14.5}
_AT_START = ("az_r", "aze_r", "fol_r", "fol_f")


def _edges(tab, thr):
    t = tab["time"]
    out = {}
    for name in ("az", "aze", "amp", "smp", "fol"):
        if name not in tab:
            raise m.MeasureError(f"no phase waveform {name}")
        out[name + "_r"] = m.crossings(t, tab[name], thr, True)
        out[name + "_f"] = m.crossings(t, tab[name], thr, False)
    return out


def mode_frames(tab, vdd=None, tclk=m.T_CLK):
    """Every whole frame from the phases, each with its mode.

    A frame starts at t0 = SMP's rise - 8 clocks and spans 16 clocks. Its
    edges (those from t0 - 0.25 clock on) must be exactly those of a normal
    or a held frame at the plan's counts, within 0.15 clock; a held frame
    has AZ and AZE high and AMP low throughout, and is a follower frame if
    FOL is high, azhold if low. Anything else is refused. Returns a list of
    dicts: t0, mode, smp_f and, for a normal frame, its phase edges.
    """
    t = tab["time"]
    if vdd is None:
        vdd = float(np.max(tab["az"]))
    thr = vdd / 2.0
    e = _edges(tab, thr)
    tol = 0.15 * tclk
    frame = m.N_FRAME * tclk
    out = []
    for smp_r in e["smp_r"]:
        t0 = smp_r - 8.0 * tclk
        if t0 + frame > t[-1]:
            break                         # the last, unfinished frame
        lo, hi = t0 - 0.25 * tclk, t0 + frame - 0.25 * tclk
        got = {k: v[(v >= lo) & (v < hi)] for k, v in e.items()}
        fr = {"t0": t0}
        for k, v in got.items():
            if not len(v):
                continue
            if len(v) > 1:
                raise m.MeasureError(f"frame at {t0:.4g} s: {k} {len(v)} "
                                     f"times in one frame")
            fr[k] = float(v[0])
        amp_high = np.interp(t0 + 11 * tclk, t, tab["amp"]) > thr
        mode = "normal" if amp_high else "held"
        want = _NORMAL if amp_high else _HELD
        for k, n in want.items():
            if k not in fr:
                raise m.MeasureError(f"{mode} frame at {t0:.4g} s has no "
                                     f"{k} edge")
            if abs(fr[k] - t0 - n * tclk) > tol:
                raise m.MeasureError(f"frame at {t0:.4g} s: {k} comes "
                                     f"{(fr[k] - t0) / tclk:.2f} clocks "
                                     f"after its start, the timing table "
                                     f"says {n}")
        for k in fr:
            if k == "t0" or k in want:
                continue
            if k in _AT_START and abs(fr[k] - t0) <= tol:
                continue
            raise m.MeasureError(f"{mode} frame at {t0:.4g} s: a {k} edge "
                                 f"{(fr[k] - t0) / tclk:.2f} clocks after "
                                 f"its start does not belong to it")
        sel = (t > t0 + 0.25 * tclk) & (t < t0 + frame - 0.25 * tclk)
        fol_high = np.interp(t0 + 11 * tclk, t, tab["fol"]) > thr
        if amp_high:
            if fol_high:
                raise m.MeasureError(f"normal frame at {t0:.4g} s with FOL "
                                     f"high")
        else:
            if (np.min(tab["az"][sel]) < thr or np.min(tab["aze"][sel]) < thr
                    or np.max(tab["amp"][sel]) > thr):
                raise m.MeasureError(f"held frame at {t0:.4g} s without AZ "
                                     f"and AZE held, or with AMP")
            mode = "follower" if fol_high else "azhold"
        fr["mode"] = mode
        out.append(fr)
    if not out:
        raise m.MeasureError("no whole frame in the run")
    for a, b in zip(out, out[1:]):
        if abs(b["t0"] - a["t0"] - frame) > tol:
            raise m.MeasureError(f"frames at {a['t0']:.4g} s and "
                                 f"{b['t0']:.4g} s are not one frame apart")
    return out


def mean_over(tab, node, t0, t1):
    """The time average of a node over t0 to t1 (a DC meter's reading)."""
    t = tab["time"]
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 3:
        raise m.MeasureError(f"too few points of {node} in {t0:.4g} to "
                             f"{t1:.4g} s")
    return float(np.trapezoid(tab[node][sel], t[sel])
                 / (t[sel][-1] - t[sel][0]))


def segments(frs):
    """Runs of one mode: [(mode, [frame, ...]), ...]."""
    segs = []
    for fr in frs:
        if segs and segs[-1][0] == fr["mode"]:
            segs[-1][1].append(fr)
        else:
            segs.append((fr["mode"], [fr]))
    return segs


def measure(path):
    tab = m.read_table(path, need=("time", "az", "aze", "amp", "smp", "fol",
                                   "vout", "samp", "inp"))
    frs = mode_frames(tab)
    segs = segments(frs)
    order = tuple(s for s, _ in segs)
    seq = [k for k, v in SEQUENCES.items() if v == order]
    if not seq:
        raise m.MeasureError(f"modes by segment {order} are neither of the "
                             f"bench's sequences")
    final = segs[-1][1]
    if len(final) < N_FINAL:
        raise m.MeasureError(f"{len(final)} normal frames after the last "
                             f"change, the bench needs {N_FINAL}")
    held = [m.held(tab, fr) for fr in final]
    steady = held[-2:]
    spread = 1e3 * abs(steady[1] - steady[0])
    if spread > STEADY_TOL_MV:
        raise m.MeasureError(f"the last two frames' held outputs differ by "
                             f"{1e3 * spread:.1f} uV: no steady output")
    v_steady = float(np.mean(steady))
    err = 1e3 * (held[0] - v_steady)
    seg_err = {}
    for k, (mode, fs) in enumerate(segs[1:-1], 1):
        if INSERTED.get(seq[0]) == k:
            if len(fs) != 1:
                raise m.MeasureError(f"{len(fs)} azhold frames between "
                                     f"follower and normal, not one")
            continue
        if len(fs) < 2:
            raise m.MeasureError(f"the {mode} segment has {len(fs)} frame")
        seg_err[mode] = 1e3 * (m.held(tab, fs[0]) - m.held(tab, fs[-1]))
    notes = " ".join(f"{fr['mode'][0].upper()}" for fr in frs)
    return seq[0], err, v_steady, spread, seg_err, notes, held


def main(d):
    m.check_log(os.path.join(d, "run.log"))
    seq, err, v_steady, spread, seg_err, notes, held = measure(
        os.path.join(d, "modes.txt"))
    print(f"note: sequence {seq}, modes by frame (N normal, A azhold, "
          f"F follower): {notes}")
    print("note: held outputs of the final normal frames (V): "
          + " ".join(f"{h:.6f}" for h in held))
    m.emit("first_frame_err_mv", err)
    m.emit("first_frame_err_in_mv", err / GAIN)
    m.emit("steady_out_v", v_steady, "{:.7f}")
    m.emit("steady_spread_mv", spread)
    for mode in ("azhold", "follower"):
        m.emit(f"{mode}_first_err_mv", seg_err[mode])


if __name__ == "__main__":
    m.main_guard(main)
