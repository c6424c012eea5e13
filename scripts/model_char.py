"""Characterisation of the sickle stage for its real-number model.

Used by the command benches that run the model (agree, sfdr, logic): each
characterises first, in its own run folder, at its own corner. The stage is
simulated through $SIGNOFF_HEADER (models, corner, vdd, temperature) and
$SIGNOFF_NETLIST (the cells as signoff simulates them: the drawn core
extracted), with the stage's own wiring (spice/sickle.spice), the phase frame
(benches/seq_frame.spice) and the stage fixture (benches/stage_fixture.spice)
read from the project at run time, so that they stay the benches' own.

The characterisation transient (normal mode, 23 framed frames):
  frames 1 to 13  VIN = 0.90, 0.801, 0.999, 0.84, 0.96, 0.87, 0.93, 0.82,
                  0.98, 0.86, 0.95, 0.885, 0.91 V: gain, residual offset
                  and output nonlinearity from the held outputs (the cubic
                  fit's standard errors are printed); slew rate and settling
                  time constant from frame 2's fall to 0.5 V and frame 3's
                  rise to 1.3 V (each AMP move starts near the AZ level,
                  VCM + Vos, pulled towards the sampler's last value: a
                  rise that ends near VCM would leave no tail to fit); raw
                  offset, VCM and NB in count 5 of frame 13
  frames 14 to 23 VIN = VREF, and the specification's supply tone on VDD
                  (25 mV, 100 kHz; the source resistance is the gain and
                  offset benches' 1 mOhm, and the tone at the pin is what
                  the fit uses), from just after frame 13's hold: one period
                  over ten frames, fitted at the VDD pin as S3 opens and at
                  the hold
VIN is sampled as S3 opens (AZE falls). None of these levels is one of the
agree bench's 20 steps.

At gains 2 and 1 (the modes step: gsel 01 and 10), when a bench asks for
them, one more transient each, run beside the first: the stage with the
gain pins at that setting from reset, VIN at GAIN_LEVELS moved 4/g as far
from VREF (VOUT 0.5 to 1.3 V), one level a frame; gain_g and vos_g are the
least-squares line through the held outputs, as gain and vos at gain 4.

fit() turns the waveforms into the model's parameters (model/sickle_model.sv
reads them by name):
  gain      V/V   slope of VOUT - VREF against VIN - VREF (with the terms
                  below), fitted to the held outputs: these carry the
                  stage's settling at the hold, and the model's sampler
                  holds its target, so that settling counts once
  vos       V     residual offset, input-referred
  a2, a3    V/V^2, V/V^3   output nonlinearity in (VIN - VREF)
  vos_raw   V     VOUT - INP with the loop closed (AZ)
  vcm, vnb  V     INP and NB in AZ
  psr_az    V/V   input-referred offset per volt of VDD at S3's opening
  psr_amp   V/V   input-referred offset per volt that VDD moves from S3's
                  opening to the hold
                  (both fitted on the 100 kHz tone: they are the in-phase
                  and quadrature parts of the stage's response at that
                  frequency, not two mechanisms measured apart; a VDD ramp
                  inside AMP alone gives a psr_amp ten times smaller and of
                  the other sign, notes/failures.md)
  vdd0      V     the supply at which vos holds
  sr        V/ns  slew rate; tau ns, the linear settling time constant
  vstart    -     where AMP's move starts, as a share of the way from the
                  AZ level to the sampler's last held value (the sampler's
                  2 pF against OUT's own capacitance)
"""
import math
import os
import shutil
import subprocess

import numpy as np

import sickle_meas as m

VREF = 0.9
TF0 = 1e-6                     # count 0 of the first frame (seq_frame)
TFRAME = 1e-6
TCLK = 62.5e-9
LEVELS = (0.90, 0.801, 0.999, 0.84, 0.96, 0.87, 0.93, 0.82, 0.98, 0.86,
          0.95, 0.885, 0.91)
SETTLE_FRAMES = (1, 2)         # the fall to 0.5 V, the rise to 1.3 V from it
VRIP = 0.025                   # supply tone, V (the psrr bench's)
FTONE = 100e3
TONE_FRAMES = 10
FRAMES = 1 + len(LEVELS) + TONE_FRAMES     # and frame 0 from reset
NODES = ("az", "aze", "amp", "smp", "vout", "samp", "vin", "inp", "nb",
         "vdd")
PARAM_NAMES = ("gain", "vos", "a2", "a3", "vos_raw", "vcm", "vnb", "psr_az",
               "psr_amp", "vdd0", "sr", "tau", "vstart")
# Gains 2 and 1: levels at gain 4's scale (none an agree step), then
# VREF + (L - VREF) 4/g; frame 0 is the one from reset.
GAIN_LEVELS = (0.90, 0.81, 0.99, 0.855, 0.945)
GAIN_FRAMES = 1 + len(GAIN_LEVELS)


class CharError(Exception):
    """A characterisation that cannot be trusted; no parameter is written."""


def env(name):
    v = os.environ.get(name)
    if not v:
        raise CharError(f"${name} is not set: run as a signoff command bench")
    return v


def _fixture(vsup_line=None):
    """benches/stage_fixture.spice, its supply source replaced if asked."""
    text = open("benches/stage_fixture.spice").read()
    if vsup_line is None:
        return text
    out, hit = [], 0
    for line in text.splitlines():
        if line.startswith("VSUP "):
            out.append(vsup_line)
            hit += 1
        else:
            out.append(line)
    if hit != 1:
        raise CharError("benches/stage_fixture.spice: no single VSUP line")
    return "\n".join(out) + "\n"


def _frame_text(vvp):
    text = open("benches/seq_frame.spice").read()
    key = "$ROOT/build/rtl/sickle_seq_cosim.vvp"
    if key not in text:
        raise CharError("benches/seq_frame.spice no longer names the "
                        "sequencer's image as expected")
    return text.replace(key, vvp)


def vin_pwl(levels, first=VREF, counts=None):
    """VIN for frame j (j >= 1) set at count 10 of frame j - 1 (or at the
    count that `counts` gives for it), in 5 ns."""
    pts = [(0.0, first)]
    for j, v in enumerate(levels, start=1):
        c = counts[j - 1] if counts else 10
        t = TF0 + (j - 1) * TFRAME + c * TCLK
        pts.append((t, pts[-1][1]))
        pts.append((t + 5e-9, v))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)


def deck(path, run_dir, title, vin_levels, tstop, vsup_line=None,
         extra="", out="char.txt", rsup=0.001, g=4):
    """Write a transistor deck of the stage in normal mode.

    The internal time step is capped at 1 ns (the stage benches print every
    0.25 ns, which caps it there): at tt the fitted parameters moved by at
    most 15 ppm in gain and 2 uV in offset, and the run took a third of the
    time (two runs of the characterisation, 2026-12-25).
    """
    vvp = os.path.join(run_dir, "sickle_seq_cosim.vvp")
    if not os.path.exists(vvp):
        src = os.path.join("build", "rtl", "sickle_seq_cosim.vvp")
        if not os.path.exists(src):
            raise CharError("no build/rtl/sickle_seq_cosim.vvp: run `make rtl`")
        shutil.copy(src, vvp)
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vecs = " ".join(f"v({n})" for n in ("az", "aze", "amp", "smp", "vout",
                                        "samp", "vin", "vdd"))
    text = f"""{title}
.include {header}
.include {netlist}
.param tedge=200p rsup={rsup} vrip=0
{open("spice/sickle.spice").read()}
{_frame_text(vvp)}
{_fixture(vsup_line)}
.param g={g}
VIN vin 0 pwl({vin_levels})
{extra}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vecs} v(xdut.inp) v(xdut.nb)
tran 0.25n {tstop:.6g} 0 1n
let inp = v(xdut.inp)
let nb = v(xdut.nb)
wrdata {out} {vecs} inp nb
echo sickle_bench_done
.endc
.end
"""
    with open(path, "w") as f:
        f.write(text)
    return path


def start(deck_path, log_path):
    """Start ngspice on a deck, one thread, in the deck's folder."""
    d = os.path.dirname(os.path.abspath(deck_path))
    log = open(log_path, "w")
    return subprocess.Popen(["ngspice", "-b", os.path.abspath(deck_path)],
                            cwd=d, stdout=log, stderr=subprocess.STDOUT)


def finish(proc, log_path):
    rc = proc.wait()
    if rc != 0:
        raise CharError(f"ngspice exited {rc}: {log_path}")
    try:
        m.check_log(log_path)
    except m.MeasureError as exc:
        raise CharError(str(exc)) from exc


def char_deck(run_dir):
    """The characterisation deck; the supply tone from the last level's hold."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise CharError("$SIGNOFF_VDD is not set")
    t_tone = TF0 + len(LEVELS) * TFRAME + 15 * TCLK
    vsup = (f"VSUP  vsup 0 dc {{vdd}} sin({{vdd}} {VRIP} {FTONE:.6g} "
            f"{t_tone:.6g})")
    levels = list(LEVELS) + [VREF] * TONE_FRAMES
    return deck(os.path.join(run_dir, "char.sp"), run_dir,
                "sickle model characterisation", vin_pwl(levels),
                TF0 + FRAMES * TFRAME + 0.1e-6, vsup_line=vsup)


def gain_levels(g):
    """GAIN_LEVELS at gain g: VREF + (L - VREF) 4/g."""
    return [VREF + (v - VREF) * 4.0 / g for v in GAIN_LEVELS]


def gain_char_deck(run_dir, g):
    """The transient at gain 2 or 1: the gain pins at that setting from
    reset, one level a frame."""
    return deck(os.path.join(run_dir, f"char_g{g}.sp"), run_dir,
                f"sickle model characterisation at gain {g}",
                vin_pwl(gain_levels(g)), TF0 + GAIN_FRAMES * TFRAME + 0.1e-6,
                out=f"char_g{g}.txt", g=g)


def held_levels(tab, frs, need, where=""):
    """The first `need` framed frames, with each one's held output and the
    VIN it sampled (at AZE's fall)."""
    if len(frs) < need:
        raise CharError(f"{len(frs)} framed frames{where}, the "
                        f"characterisation needs {need}")
    fr = frs[:need]
    t = tab["time"]
    held = np.array([m.held(tab, f) for f in fr])
    vin = np.array([m.value_at(t, tab["vin"], f["aze_f"]) for f in fr])
    return fr, held, vin


def fit_gain_setting(tab, frs, g):
    """gain_g and vos_g from the held outputs at gain g."""
    _, held, vin = held_levels(tab, frs, GAIN_FRAMES - 1, f" at gain {g}")
    want = np.array(gain_levels(g))
    if np.max(np.abs(vin - want)) > 1e-4:
        raise CharError(f"the frames at gain {g} do not carry the levels")
    a = np.vstack([vin - VREF, np.ones_like(vin)]).T
    (gain, c), *_ = np.linalg.lstsq(a, held - VREF, rcond=None)
    if abs(gain / g - 1.0) > 0.25:
        raise CharError(f"fitted gain {gain:.4f} is no gain of {g}")
    resid = held - VREF - a @ np.array([gain, c])
    return float(gain), float(c / gain), float(1e6 * np.max(np.abs(resid)))


def read(path):
    tab = m.read_table(path, need=("time",) + NODES)
    frs = m.frames(tab)
    return tab, frs


def _settle_fit(tab, fr, vt, vprev, vaz):
    """Slew rate, time constant and start share from one AMP move."""
    t = tab["time"]
    v = tab["vout"]
    t_amp = fr["amp_r"]
    sel = (t >= t_amp) & (t <= fr["smp_f"])
    tt, vv = t[sel] - t_amp, v[sel]
    e = vv - vt
    step = vt - vaz
    # start share: OUT a few ns into AMP, before the op-amp has moved it far
    k = np.searchsorted(tt, 3e-9)
    share = float((vv[k] - vaz) / (vprev - vaz)) if abs(vprev - vaz) > 0.05 \
        else 0.0
    # linear tail: the points after the last one 10 mV or more from the end
    # that are still 0.3 mV or more from it (a ring that crosses the end
    # only drops the points near the crossing)
    ae = np.abs(e)
    last_big = np.nonzero(ae > 0.010)[0]
    if not len(last_big):
        raise CharError("the AMP move is never 10 mV from its end")
    i0 = last_big[-1] + 1
    sel_t = np.nonzero(ae[i0:] > 3e-4)[0] + i0
    if len(sel_t) < 10:
        raise CharError("too few points in the linear settling tail")
    slope, _ = np.polyfit(tt[sel_t], np.log(ae[sel_t]), 1)
    if slope >= 0:
        raise CharError("the settling tail does not decay")
    tau = -1.0 / slope
    # slew rate: the steepest 20 ns mean slope of the move
    dt = 20e-9
    j = np.searchsorted(tt, tt + dt)
    ok = j < len(tt)
    sr = float(np.max(np.abs(vv[j[ok]] - vv[ok]) / (tt[j[ok]] - tt[ok])))
    return sr, tau, share, abs(step)


def _static(d, y):
    """gain, vos, a2, a3 by least squares, with their standard errors."""
    a = np.vstack([d, np.ones_like(d), d ** 2, d ** 3]).T
    c, *_ = np.linalg.lstsq(a, y, rcond=None)
    resid = y - a @ c
    dof = max(len(y) - 4, 1)
    cov = (resid @ resid / dof) * np.linalg.inv(a.T @ a)
    se = np.sqrt(np.diag(cov))
    g, c0, a2, a3 = (float(x) for x in c)
    if abs(g / 4.0 - 1.0) > 0.25:
        raise CharError(f"fitted gain {g:.4f} is no gain of 4")
    return (g, c0 / g, a2, a3), (float(se[2]), float(se[3])), resid


def fit(tab, frs):
    fr, held, vin = held_levels(tab, frs, FRAMES - 1)
    t = tab["time"]
    vdd_az = np.array([m.value_at(t, tab["vdd"], f["aze_f"]) for f in fr])
    vdd_h = np.array([m.value_at(t, tab["vdd"], f["smp_f"]) for f in fr])
    p = {}
    n = len(LEVELS)
    p["vdd0"] = float(np.mean(vdd_az[:n]))
    # AZ levels: count 5 of the last level frame
    fl = fr[n - 1]
    w0, w1 = fl["az_r"] + 5 * TCLK, fl["az_r"] + 6 * TCLK
    p["vos_raw"] = 1e-3 * m.raw_offset_mv(tab, fl)
    p["vcm"] = m.mean_over(tab, "inp", w0, w1)
    p["vnb"] = m.mean_over(tab, "nb", w0, w1)
    vaz = p["vcm"] + p["vos_raw"]

    def target(k, q):
        d = vin[k] - VREF
        return VREF + q[0] * (d + q[1]) + q[2] * d ** 2 + q[3] * d ** 3

    # The static terms are fitted to the held outputs, which carry the
    # stage's own settling at the hold; the model's sampler holds its target
    # (model/sickle_model.sv), so that settling is counted once. The
    # settling terms shape VOUT's move before the hold.
    d = vin[:n] - VREF
    q, se, resid = _static(d, held[:n] - VREF)
    fits = [_settle_fit(tab, fr[k], target(k, q), held[k - 1], vaz)
            for k in SETTLE_FRAMES]
    p.update(gain=q[0], vos=q[1], a2=q[2], a3=q[3],
             sr=float(np.mean([f[0] for f in fits])) * 1e-9,      # V/ns
             tau=float(np.mean([f[1] for f in fits])) * 1e9,      # ns
             vstart=float(np.mean([f[2] for f in fits])))
    # supply tone: held = base + gain (psr_az (vdd_az - vdd0)
    # + psr_amp (vdd_hold - vdd_az)), on the held outputs
    k = slice(n, n + TONE_FRAMES)
    va, vh = vdd_az[k], vdd_h[k]
    if np.ptp(va) < VRIP:
        raise CharError("the supply tone did not reach the stage")
    g = p["gain"]
    a = np.vstack([np.ones_like(va), g * (va - p["vdd0"]), g * (vh - va)]).T
    (_, k_az, k_amp), *_ = np.linalg.lstsq(a, held[k], rcond=None)
    p["psr_az"] = float(k_az)
    p["psr_amp"] = float(k_amp)
    info = {"fit_resid_uv": float(1e6 * np.max(np.abs(resid))),
            "a2_se": se[0], "a3_se": se[1],
            "sr_fall": fits[0][0] * 1e-6, "sr_rise": fits[1][0] * 1e-6,
            "tau_fall_ns": fits[0][1] * 1e9, "tau_rise_ns": fits[1][1] * 1e9}
    return p, info


def write_params(p, path, corner, info=None):
    missing = [k for k in PARAM_NAMES if k not in p or not math.isfinite(p[k])]
    if missing:
        raise CharError(f"no value for {', '.join(missing)}")
    extra = [k for k in p if k not in PARAM_NAMES]
    bad = [k for k in extra if not math.isfinite(p[k])]
    if bad:
        raise CharError(f"no value for {', '.join(bad)}")
    with open(path, "w") as f:
        f.write(f"# sickle_model parameters, generated by scripts/model_char.py"
                f" from the characterisation transient at {corner}\n")
        for k, v in (info or {}).items():
            f.write(f"# {k} = {v:.6g}\n")
        for k in list(PARAM_NAMES) + extra:
            f.write(f"{k} = {p[k]:.9g}\n")
    return path


def characterise(run_dir, proc=None, gains=()):
    """Run (or finish) the characterisation and write sickle_model.params.

    gains: the settings besides 4 (2, 1) whose gain_g and vos_g the bench
    needs; each is one more transient, run beside the first."""
    procs = {g: start(gain_char_deck(run_dir, g),
                      os.path.join(run_dir, f"char_g{g}.log")) for g in gains}
    if proc is None:
        proc = start(char_deck(run_dir), os.path.join(run_dir, "char.log"))
    finish(proc, os.path.join(run_dir, "char.log"))
    try:
        tab, frs = read(os.path.join(run_dir, "char.txt"))
        p, info = fit(tab, frs)
    except m.MeasureError as exc:
        raise CharError(str(exc)) from exc
    for g, pr in procs.items():
        finish(pr, os.path.join(run_dir, f"char_g{g}.log"))
        try:
            tab, frs = read(os.path.join(run_dir, f"char_g{g}.txt"))
            p[f"gain{g}"], p[f"vos{g}"], info[f"fit_resid_g{g}_uv"] = \
                fit_gain_setting(tab, frs, g)
        except m.MeasureError as exc:
            raise CharError(str(exc)) from exc
    path = write_params(p, os.path.join(run_dir, "sickle_model.params"),
                        os.environ.get("SIGNOFF_CORNER", "?"), info)
    return p, info, path


def main():
    d = m.run_dir()
    p, info, _ = characterise(d)
    for k in PARAM_NAMES:
        m.emit("m_" + k, p[k])
    for k, v in info.items():
        m.emit(k, v)


def command(main):
    """Run a command bench's main(); a refused measurement exits 1, saying
    why, and prints no figure after it."""
    try:
        main()
    except (CharError, m.MeasureError, subprocess.CalledProcessError,
            KeyError, OSError) as exc:
        print(f"measurement refused: {exc}")
        raise SystemExit(1)


if __name__ == "__main__":
    command(main)
