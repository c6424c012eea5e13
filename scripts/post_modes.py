"""Modes bench: the first normal frame after mode changes (fresh review F7).

Reads modes.txt from the run folder (written by benches/modes.sp). The
frames are found from the phases by sickle_meas.mode_frames(), which the
follower and azhold benches' scripts use too: every frame, in every mode, has the SAR sampler's SMP high from count 8 to count 14.5; a normal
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

def measure(path):
    tab = m.read_table(path, need=("time", "az", "aze", "amp", "smp", "fol",
                                   "vout", "samp", "inp"))
    frs = m.mode_frames(tab)
    segs = m.mode_segments(frs)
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
