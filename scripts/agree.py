"""Agree bench: the real-number model against the transistor stage.

A command bench (signoff/sickle.toml, row model_agreement at typical). In
its run folder it
  1. characterises the stage (scripts/model_char.py) and writes the model's
     parameters, and at the same time simulates the transistor stage on the
     20 input steps below (two ngspice processes, one thread each);
  2. runs the model (model/sickle_model.sv under rtl/sickle_seq.sv, driven by
     tb/tb_model.sv, in Icarus) on the same 20 steps;
  3. prints max_err_mv, the largest difference of the two held outputs (the
     SAR sampler's value) over the 20 frames, and rms_err_mv; and
     window_err_mv, the same over two frames more in which VIN moves
     between S3's opening and S1's (the sampling instant).
The 20 steps cover VIN 0.8 to 1.0 V in 20 levels, in a fixed shuffled order
so that each frame's output also carries a step from the last; none is a
level of the characterisation. At gain g (.param g: rows
model_agreement_gains at 2 and 1) every level moves 4/g as far from VREF,
the transistor stage and the model run with the gain pins at g from reset,
and the characterisation adds its transient at that gain.
"""
import os
import subprocess

import numpy as np

import model_char as mc
import sickle_meas as m

# VIN = 0.8 + 0.2 k / 19, k in a fixed shuffled order.
ORDER = (7, 19, 0, 12, 4, 16, 9, 2, 18, 11, 5, 14, 1, 17, 8, 3, 15, 10, 13, 6)
STEPS = tuple(round(0.8 + 0.2 * k / 19, 6) for k in ORDER)
# Two frames more, after the 20: the second's level is set at count 6.75 of
# the first, after S3 opens (AZE falls at 6.5) and before S1 does (AZ at
# 7), so the first holds its own level and the second the new one: a model
# that sampled VIN as S1 opens would read the first 0.48 V high.
WINDOW = (0.85, 0.97)
WINDOW_COUNT = 6.75
ALL = STEPS + WINDOW
COUNTS = (10,) * len(STEPS) + (10, WINDOW_COUNT)


GSEL = {4: 0, 2: 1, 1: 2}      # gsel's code for each gain


def scaled(levels, g):
    """Levels at gain g: VREF + (L - VREF) 4/g (VOUT 0.5 to 1.3 V)."""
    return tuple(round(mc.VREF + (v - mc.VREF) * 4.0 / g, 6) for v in levels)


def steps_deck(run_dir, g=4):
    return mc.deck(os.path.join(run_dir, "steps.sp"), run_dir,
                   "sickle agree bench: the transistor stage on 20 steps",
                   mc.vin_pwl(scaled(ALL, g), counts=COUNTS),
                   mc.TF0 + (len(ALL) + 1) * mc.TFRAME + 0.1e-6,
                   out="steps.txt", g=g)


def transistor_held(path, want_levels=ALL):
    tab = m.read_table(path, need=("time", "az", "aze", "amp", "smp", "samp",
                                   "vin"))
    frs = m.frames(tab)
    if len(frs) < len(want_levels):
        raise m.MeasureError(f"{len(frs)} framed frames, the bench needs "
                             f"{len(want_levels)}")
    frs = frs[:len(want_levels)]
    vin = np.array([m.value_at(tab["time"], tab["vin"], f["aze_f"])
                    for f in frs])
    want = np.array(want_levels)
    if np.max(np.abs(vin - want)) > 1e-4:
        raise m.MeasureError("the transistor frames do not carry the steps "
                             "in order")
    return np.array([m.held(tab, f) for f in frs])


def compile_model(run_dir):
    """tb_model with the model and the sequencer, once a run folder."""
    vvp = os.path.join(run_dir, "tb_model.vvp")
    if os.path.exists(vvp):
        return vvp
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_model", "-o", vvp,
                    "tb/tb_model.sv", "model/sickle_model.sv",
                    "rtl/sickle_seq.sv"], check=True)
    return vvp


def run_model(run_dir, params, args, out):
    vvp = compile_model(run_dir)
    log = os.path.join(run_dir, os.path.splitext(out)[0] + ".log")
    with open(log, "w") as f:
        rc = subprocess.run(["vvp", "-n", vvp, f"+sickle_params={params}",
                             f"+vdd={os.environ['SIGNOFF_VDD']}",
                             f"+out={os.path.join(run_dir, out)}"] + args,
                            stdout=f, stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    if rc != 0 or "tb_model done" not in text or "FATAL" in text.upper():
        raise m.MeasureError(f"the model's run failed (exit {rc}): {log}")
    return read_model(os.path.join(run_dir, out))


def read_model(path):
    """The model's record: frame -> (az, amp, vin_s, held) at each hold."""
    rows = {}
    with open(path) as f:
        head = f.readline().split()
        if head != ["frame", "t_hold_ns", "az", "amp", "vin_s", "held"]:
            raise m.MeasureError(f"{path}: unexpected header {head}")
        for n, line in enumerate(f, 2):
            p = line.split()
            if len(p) != 6:
                raise m.MeasureError(f"{path}:{n}: unparsed line")
            try:
                k = int(p[0])
                vals = (p[2], p[3], float(p[4]), float(p[5]))
            except ValueError as exc:
                raise m.MeasureError(f"{path}:{n}: unparsed line") from exc
            if vals[0] != "0" or vals[1] != "1":
                raise m.MeasureError(f"{path}:{n}: the hold was not taken in "
                                     f"AMP (az={vals[0]}, amp={vals[1]})")
            rows[k] = vals
    return rows


def main():
    d = m.run_dir()
    g = m.gain_setting()
    levels = scaled(ALL, g)
    p_char = mc.start(mc.char_deck(d), os.path.join(d, "char.log"))
    p_steps = mc.start(steps_deck(d, g), os.path.join(d, "steps.log"))
    p, info, params = mc.characterise(d, p_char,
                                      gains=() if g == 4 else (g,))
    mc.finish(p_steps, os.path.join(d, "steps.log"))
    held_t = transistor_held(os.path.join(d, "steps.txt"), levels)
    want = np.array(levels)
    steps_file = os.path.join(d, "steps.in")
    with open(steps_file, "w") as f:
        f.write("".join(f"{v:.6f} {c:g}\n" for v, c in zip(levels, COUNTS)))
    rows = run_model(d, params, [f"+steps={steps_file}", f"+gsel={GSEL[g]}"],
                     "model_steps.txt")
    missing = [k for k in range(1, len(ALL) + 1) if k not in rows]
    if missing:
        raise m.MeasureError(f"the model's record lacks frames {missing}")
    held_m = np.array([rows[k][3] for k in range(1, len(ALL) + 1)])
    vin_m = np.array([rows[k][2] for k in range(1, len(ALL) + 1)])
    if np.max(np.abs(vin_m - want)) > 1e-6:
        raise m.MeasureError("the model's frames do not carry the steps")
    err_all = 1e3 * (held_m - held_t)
    err, err_w = err_all[:len(STEPS)], err_all[len(STEPS):]
    with open(os.path.join(d, "agree.txt"), "w") as f:
        f.write("frame vin held_transistor held_model err_mv\n")
        for k, (v, a, b, e) in enumerate(zip(want, held_t, held_m, err_all),
                                         1):
            f.write(f"{k} {v:.6f} {a:.6f} {b:.6f} {e:.4f}\n")
    m.emit("max_err_mv", float(np.max(np.abs(err))))
    m.emit("rms_err_mv", float(np.sqrt(np.mean(err ** 2))))
    m.emit("window_err_mv", float(np.max(np.abs(err_w))))
    key = "" if g == 4 else str(g)
    m.emit("model_gain", p["gain" + key])
    m.emit("model_vos_mv", 1e3 * p["vos" + key])


if __name__ == "__main__":
    mc.command(main)
