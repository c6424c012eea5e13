"""Measurement library for the sickle-zero benches.

Every bench deck writes its vectors with ngspice's wrdata (one scale column,
vector names in a header line) and echoes a done-marker as its last line.
These functions read those files strictly and turn waveforms into figures.
Anything they cannot read with confidence (a garbled table, a log with an
ngspice error or without its marker, phases out of order, a read outside the
window it belongs to) raises MeasureError: a refused measurement, never a
pass or a zero.
"""

import math
import os
import re
import sys

import numpy as np

T_CLK = 62.5e-9          # 16 MHz bench clock
N_FRAME = 16             # clocks a frame (1 us)
DONE = "sickle_bench_done"

# ngspice messages that void a run, whatever was written after them.
_LOG_ERRORS = re.compile(
    r"(^|\s)(error|fatal)[\s:(]|timestep too small|singular matrix|"
    r"simulation\(s\) aborted|no such vector|cannot open|not found|"
    r"gmin stepping failed|source stepping failed|iteration limit reached",
    re.IGNORECASE)


GAINS = (4, 2, 1)          # the gain settings, gsel 00, 01, 10


def gain_setting():
    """The run's gain setting: the row's .param g (signoff sets SIGNOFF_G
    for the post scripts), 4 without one. Anything but 4, 2 or 1 is refused."""
    text = os.environ.get("SIGNOFF_G", "4")
    try:
        g = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_G = {text!r} is no gain") from None
    if g not in GAINS:
        raise MeasureError(f"SIGNOFF_G = {text!r}: the stage's gains are 4, 2 and 1")
    return int(g)


class MeasureError(Exception):
    """A measurement that cannot be trusted; the bench prints no figure."""


def run_dir(argv=None):
    """The run folder: argv[1], else $SIGNOFF_DIR, else the current folder."""
    argv = sys.argv if argv is None else argv
    if len(argv) > 1:
        return argv[1]
    return os.environ.get("SIGNOFF_DIR", ".")


def check_log(path, marker=DONE):
    """Refuse a log that reports an ngspice error or lacks the done-marker."""
    if not os.path.exists(path):
        raise MeasureError(f"no log at {path}")
    with open(path, errors="replace") as f:
        text = f.read()
    for n, line in enumerate(text.splitlines(), 1):
        if line.startswith("echo ") or "sickle_note" in line:
            continue
        if _LOG_ERRORS.search(line):
            raise MeasureError(f"{path}:{n}: ngspice reports: {line.strip()}")
    if marker not in text:
        raise MeasureError(f"{path}: the run never reached its end marker "
                           f"'{marker}' (cut short or garbled)")
    return text


def read_table(path, need=()):
    """Read a wrdata table (wr_singlescale, wr_vecnames) into {name: array}.

    Every row must have one float per column and the scale must rise; a
    column named in `need` must be present.
    """
    if not os.path.exists(path):
        raise MeasureError(f"no data file {path}")
    with open(path, errors="replace") as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines)} lines, no waveform")
    names = lines[0].split()
    if any(_is_float(n) for n in names):
        raise MeasureError(f"{path}: first line is not a header of vector names")
    rows = []
    for n, ln in enumerate(lines[1:], 2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{n}: {len(parts)} fields, header has "
                               f"{len(names)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise MeasureError(f"{path}:{n}: unparsed line: {ln[:60]!r}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    table = {_bare(name): data[:, i] for i, name in enumerate(names)}
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: scale column does not rise")
    for name in need:
        if name.lower() not in table:
            raise MeasureError(f"{path}: no column {name} (have {names})")
    return table


def _bare(name):
    """'v(xdut.inp)' -> 'xdut.inp'; 'time' -> 'time'."""
    name = name.lower()
    m = re.fullmatch(r"v\((.*)\)", name)
    return m.group(1) if m else name


def _is_float(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


def crossings(t, v, level, rising):
    """Times at which v crosses level (linear interpolation)."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        if bool(above[i + 1]) != rising:
            continue
        v0, v1 = v[i], v[i + 1]
        f = (level - v0) / (v1 - v0) if v1 != v0 else 0.0
        out.append(t[i] + f * (t[i + 1] - t[i]))
    return np.array(out)


def value_at(t, v, when):
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:.4g} s is outside the run "
                           f"({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(when, t, v))


def frames(tab, vdd=None, tclk=T_CLK):
    """Split a run into AZ/AMP frames from the phase waveforms.

    Each frame is AZ rise, AZE fall, AZ fall, AMP rise, SMP fall, AMP fall.
    Only framed frames count: the first frame after reset, whose auto-zero
    began in the held reset state (no AZ rising edge), and an unfinished last
    frame are left out.
    The order and the plan's timing are checked (AZE falls half a clock
    before AZ, one clock of non-overlap, SMP falls half a clock before AMP);
    a run whose phases break them is refused.
    """
    t = tab["time"]
    if vdd is None:
        if "az" not in tab:
            raise MeasureError("no phase waveform az")
        vdd = float(np.max(tab["az"]))
    thr = vdd / 2.0
    e = {}
    for name in ("az", "aze", "amp", "smp"):
        if name not in tab:
            raise MeasureError(f"no phase waveform {name}")
        e[name + "_r"] = crossings(t, tab[name], thr, True)
        e[name + "_f"] = crossings(t, tab[name], thr, False)
    out = []
    for t_az in e["az_r"]:
        def nxt(key, after):
            c = e[key][e[key] > after]
            return c[0] if len(c) else None
        aze_f = nxt("aze_f", t_az)
        az_f = nxt("az_f", t_az)
        amp_r = nxt("amp_r", t_az)
        smp_f = nxt("smp_f", t_az)
        amp_f = nxt("amp_f", t_az)
        if None in (aze_f, az_f, amp_r, smp_f, amp_f):
            continue                      # the last, unfinished frame
        fr = dict(az_r=t_az, aze_f=aze_f, az_f=az_f, amp_r=amp_r,
                  smp_f=smp_f, amp_f=amp_f)
        _check_frame(fr, tclk)
        out.append(fr)
    if not out:
        raise MeasureError("no whole AZ/AMP frame in the run")
    return out


def _check_frame(fr, tclk):
    tol = 0.15 * tclk
    order = ["az_r", "aze_f", "az_f", "amp_r", "smp_f", "amp_f"]
    for a, b in zip(order, order[1:]):
        if not fr[a] < fr[b]:
            raise MeasureError(f"phases out of order at {fr['az_r']:.4g} s: "
                               f"{a} at {fr[a]:.4g} s is not before {b} at "
                               f"{fr[b]:.4g} s (swapped or overlapping phases)")
    want = {"aze_f": 6.5, "az_f": 7, "amp_r": 8, "smp_f": 14.5, "amp_f": 15}
    for k, n in want.items():
        got = (fr[k] - fr["az_r"]) / tclk
        if abs(got - n) * tclk > tol:
            raise MeasureError(f"frame at {fr['az_r']:.4g} s: {k} comes "
                               f"{got:.2f} clocks after AZ rises, the timing "
                               f"table says {n}")


# Frames of every mode (the mode benches).
# Edges a frame may carry, in clocks after its start t0 (count 0); az and
# aze rise at t0 only when the frame before was normal; fol moves only at t0.
_NORMAL = {"aze_f": 6.5, "az_f": 7.0, "amp_r": 8.0, "smp_r": 8.0,
           "smp_f": 14.5, "amp_f": 15.0}
_HELD = {"smp_r": 8.0, "smp_f": 14.5}
_AT_START = ("az_r", "aze_r", "fol_r", "fol_f")
# Into and out of power-down (PD, mode 11: AZ, AZE and AMP all high), AMP
# and PD move at the boundary too: into a power-down frame, or into the
# azhold frame that follows one.
_AT_START_PD = ("amp_r", "amp_f", "pd_r", "pd_f")


def _edges(tab, thr):
    t = tab["time"]
    out = {}
    for name in ("az", "aze", "amp", "smp", "fol", "pd"):
        if name == "pd" and name not in tab:
            continue                      # benches without power-down
        if name not in tab:
            raise MeasureError(f"no phase waveform {name}")
        out[name + "_r"] = crossings(t, tab[name], thr, True)
        out[name + "_f"] = crossings(t, tab[name], thr, False)
    return out


def mode_frames(tab, vdd=None, tclk=T_CLK):
    """Every whole frame from the phases, each with its mode.

    A frame starts at t0 = SMP's rise - 8 clocks and spans 16 clocks. Its
    edges (those from t0 - 0.25 clock on) must be exactly those of a normal
    or a held frame at the plan's counts, within 0.15 clock; a held frame
    has AZ and AZE high and AMP low throughout, and is a follower frame if
    FOL is high, azhold if low. With a PD column, a frame with PD high is a
    power-down frame: AZ, AZE and AMP high throughout. Anything else is
    refused. Returns a list of dicts: t0, mode, smp_f and, for a normal
    frame, its phase edges.
    """
    t = tab["time"]
    if vdd is None:
        vdd = float(np.max(tab["az"]))
    thr = vdd / 2.0
    e = _edges(tab, thr)
    tol = 0.15 * tclk
    frame = N_FRAME * tclk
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
                raise MeasureError(f"frame at {t0:.4g} s: {k} {len(v)} "
                                     f"times in one frame")
            fr[k] = float(v[0])
        pd_high = ("pd" in tab
                   and np.interp(t0 + 11 * tclk, t, tab["pd"]) > thr)
        amp_high = np.interp(t0 + 11 * tclk, t, tab["amp"]) > thr
        if pd_high:
            mode, want = "powerdown", _HELD
        else:
            mode = "normal" if amp_high else "held"
            want = _NORMAL if amp_high else _HELD
        for k, n in want.items():
            if k not in fr:
                raise MeasureError(f"{mode} frame at {t0:.4g} s has no "
                                     f"{k} edge")
            if abs(fr[k] - t0 - n * tclk) > tol:
                raise MeasureError(f"frame at {t0:.4g} s: {k} comes "
                                     f"{(fr[k] - t0) / tclk:.2f} clocks "
                                     f"after its start, the timing table "
                                     f"says {n}")
        for k in fr:
            if k == "t0" or k in want:
                continue
            if k in _AT_START and abs(fr[k] - t0) <= tol:
                continue
            if (mode != "normal" and k in _AT_START_PD
                    and abs(fr[k] - t0) <= tol):
                continue
            raise MeasureError(f"{mode} frame at {t0:.4g} s: a {k} edge "
                                 f"{(fr[k] - t0) / tclk:.2f} clocks after "
                                 f"its start does not belong to it")
        sel = (t > t0 + 0.25 * tclk) & (t < t0 + frame - 0.25 * tclk)
        fol_high = np.interp(t0 + 11 * tclk, t, tab["fol"]) > thr
        if pd_high:
            if (np.min(tab["az"][sel]) < thr or np.min(tab["aze"][sel]) < thr
                    or np.min(tab["amp"][sel]) < thr or fol_high):
                raise MeasureError(f"power-down frame at {t0:.4g} s without "
                                     f"AZ, AZE and AMP held, or with FOL")
        elif amp_high:
            if fol_high:
                raise MeasureError(f"normal frame at {t0:.4g} s with FOL "
                                     f"high")
        else:
            if (np.min(tab["az"][sel]) < thr or np.min(tab["aze"][sel]) < thr
                    or np.max(tab["amp"][sel]) > thr):
                raise MeasureError(f"held frame at {t0:.4g} s without AZ "
                                     f"and AZE held, or with AMP")
            mode = "follower" if fol_high else "azhold"
        if "pd" in tab and not pd_high and np.max(tab["pd"][sel]) > thr:
            raise MeasureError(f"{mode} frame at {t0:.4g} s with PD high")
        fr["mode"] = mode
        out.append(fr)
    if not out:
        raise MeasureError("no whole frame in the run")
    for a, b in zip(out, out[1:]):
        if abs(b["t0"] - a["t0"] - frame) > tol:
            raise MeasureError(f"frames at {a['t0']:.4g} s and "
                                 f"{b['t0']:.4g} s are not one frame apart")
    return out


def time_mean(t, y, t0, t1, what="the trace"):
    """The time average of y(t) over t0 to t1 (a DC meter's reading)."""
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 3:
        raise MeasureError(f"too few points of {what} in {t0:.4g} to "
                           f"{t1:.4g} s")
    return float(np.trapezoid(y[sel], t[sel]) / (t[sel][-1] - t[sel][0]))


def mean_over(tab, node, t0, t1):
    """The time average of a node over t0 to t1."""
    return time_mean(tab["time"], tab[node], t0, t1, what=node)


def mode_segments(frs):
    """Runs of one mode in mode_frames' list: [(mode, [frame, ...]), ...]."""
    segs = []
    for fr in frs:
        if segs and segs[-1][0] == fr["mode"]:
            segs[-1][1].append(fr)
        else:
            segs.append((fr["mode"], [fr]))
    return segs


def held(tab, fr, node="samp", delay=20e-9):
    """The SAR sampler's held value, read `delay` after SMP falls."""
    return value_at(tab["time"], tab[node], fr["smp_f"] + delay)


def raw_offset_mv(tab, fr, window=(5, 6), tclk=T_CLK):
    """Raw op-amp offset: mean of VOUT - INP over count 5 of the frame (R12).

    Read only while S3 is closed (AZE high) and the loop settled; a window
    that reaches AZE's fall is refused.
    """
    t0 = fr["az_r"] + window[0] * tclk
    t1 = fr["az_r"] + window[1] * tclk
    if t1 > fr["aze_f"] or t0 < fr["az_r"]:
        raise MeasureError(f"raw-offset window {t0:.4g} to {t1:.4g} s is not "
                           f"inside the closed auto-zero loop (AZE falls at "
                           f"{fr['aze_f']:.4g} s)")
    t = tab["time"]
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 3:
        raise MeasureError("too few points in the raw-offset window")
    d = tab["vout"][sel] - tab["inp"][sel]
    return 1e3 * float(np.trapezoid(d, t[sel]) / (t[sel][-1] - t[sel][0]))


def fit_gain(vin, vheld, vref, nominal=4.0, sanity=0.25):
    """Least-squares slope and INL of held outputs against inputs.

    A slope more than `sanity` (relative) from the nominal gain is no
    gain-of-4 stage (a wrong capacitor, a stimulus or readout mix-up): it is
    refused rather than reported.
    """
    vin = np.asarray(vin, float)
    vheld = np.asarray(vheld, float)
    if len(vin) != len(vheld) or len(vin) < 3:
        raise MeasureError("gain fit needs three or more (VIN, VOUT) pairs")
    a = np.vstack([vin - vref, np.ones_like(vin)]).T
    (g, c), *_ = np.linalg.lstsq(a, vheld, rcond=None)
    if abs(g / nominal - 1.0) > sanity:
        raise MeasureError(f"fitted gain {g:.4f} is not a gain of {nominal}: "
                           f"refused (check the stimulus and the capacitors)")
    inl = vheld - (a @ np.array([g, c]))
    return float(g), float(1e3 * np.max(np.abs(inl)))


def fit_tone(t, x, f):
    """Amplitude of the f component of x(t), by least squares (sin, cos, dc)."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if len(t) < 4:
        raise MeasureError("tone fit needs four or more points")
    w = 2 * math.pi * f
    a = np.vstack([np.sin(w * t), np.cos(w * t), np.ones_like(t)]).T
    (s, c, _), *_ = np.linalg.lstsq(a, x, rcond=None)
    return float(math.hypot(s, c))


def settle_time(t, v, t0, final, band):
    """Time from t0 to the last exit of v from final +- band."""
    sel = t >= t0
    tt, vv = t[sel], v[sel]
    out = np.abs(vv - final) > band
    if not out.any():
        return 0.0
    i = np.nonzero(out)[0][-1]
    if i == len(tt) - 1:
        raise MeasureError("the output never settles inside the band")
    return float(tt[i + 1] - t0)


def tian_loop_gain(vx, vy, iy):
    """Loop gain T from the two runs of a Tian/Middlebrook probe.

    Voltage run (series source AC 1 between the return side y = OUT and the
    forward side x = OUTS): Tv = -vy/vx. Current run (AC 1 A pushed into the
    forward node x): iy is the current from x through the series source into
    the return side, ix = 1 - iy the current into the forward side, and
    Ti = iy/ix. Middlebrook's general result, exact for any loading:
    T = (Tv Ti - 1)/(Tv + Ti + 2). (For an amplifier -A with output impedance
    Zo driving an input impedance Zi: Tv = A + Zo/Zi, Ti = (1 + A) Zi/Zo and
    T = A Zi/(Zi + Zo).)
    """
    tv = -vy / vx
    ti = iy / (1.0 - iy)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(freq, t):
    """Phase margin (deg) and unity-gain frequency from a loop gain T(f)."""
    mag = np.abs(t)
    if mag[0] <= 1.0:
        raise MeasureError("loop gain below one at the lowest frequency")
    below = np.nonzero(mag < 1.0)[0]
    if not len(below):
        raise MeasureError("loop gain never falls below one")
    i = below[0]
    lf = np.log10(freq[i - 1:i + 1])
    lm = np.log10(mag[i - 1:i + 1])
    fu = 10 ** np.interp(0.0, lm[::-1], lf[::-1])
    ph = np.unwrap(np.angle(t))
    ph_u = np.interp(np.log10(fu), np.log10(freq), ph)
    return float(180.0 + math.degrees(ph_u)), float(fu)


def check_falls(freq, t, f_lo=1e3, f_hi=1e7):
    """R7: a probe that opens the loop shows a gain that falls with frequency."""
    m_lo = np.interp(f_lo, freq, np.abs(t))
    m_hi = np.interp(f_hi, freq, np.abs(t))
    if not m_hi < m_lo / 10:
        raise MeasureError(f"loop gain does not fall with frequency "
                           f"(|T| {m_lo:.3g} at {f_lo:g} Hz, {m_hi:.3g} at "
                           f"{f_hi:g} Hz): the probe is not in the loop")


def emit(name, value, fmt="{:.6g}"):
    print(f"{name} = {fmt.format(value)}")


def main_guard(fn):
    """Run a post script: figures on stdout, a refusal as exit 1 with a reason."""
    try:
        fn(run_dir())
    except MeasureError as exc:
        print(f"measurement refused: {exc}", file=sys.stderr)
        print(f"measurement refused: {exc}")
        sys.exit(1)
