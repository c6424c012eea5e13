"""Noise bench: integrated input-referred noise, an estimate (review R14).

Reads from the run folder (benches/noise.sp):
  noise_az.txt    AZ: per-generator spectra (V/rtHz) of the current into the
                  X island through S3 (1 V per A)
  noise_amp.txt   AMP: per-generator spectra (V/rtHz) at OUT
  ac_az_vin.txt   AZ: that current for VIN = 1 V (AC), for Cs
  ac_az_inp.txt   AZ: the current and v(inp) for 1 A (AC) into INP
  ac_amp_inp.txt  AMP: v(out) and v(inp) for 1 A (AC) into INP

Method (the README's "Noise estimate"). The held output error, input-
referred, is e = e_az + e_amp: e_az = -Q/Cs, Q the island's charge frozen
when AZE falls; e_amp = OUT/4 at the SAR's hold, dt = 8 clocks later. For
each noise generator g of the netlist, with S_az,g and S_amp,g its input-
referred spectra in the two phases:
  S_g(f) = (sqrt S_az,g - sqrt S_amp,g)^2 + 4 sqrt(S_az,g S_amp,g)
           sin^2((2 pi f dt - psi(f))/2)
         = |H_az,g + H_amp,g exp(j 2 pi f dt)|^2 S_g,source
if the generator's two transfers differ in phase by psi + pi, psi taken from
a disturbance at INP (the op-amp's input-referred noise acts there). A
generator present in one phase only has S_az,g S_amp,g ~ 0 and adds as
independent. vn_in_uvrms = sqrt(sum_g int S_g df), 10 Hz to 100 GHz; the
frame samples it once a microsecond, so all of it lands in 0 to 500 kHz.
Q is read as the current at S3's far side, so it counts that side's
capacitance (~ 30 fF, 2 % of the island) with the island: AZ terms read up
to 2 % high. Q holds the whole island (the pair's gate too): the AZ and AMP
gains of INP, printed as xgain_az and xgain_amp, are ~ 1.45, not 1.25.
"""
import math
import os
import re

import numpy as np

import sickle_meas as m

T_DT = 8 * m.T_CLK       # AZE's fall to the SAR's hold (architecture, Timing)
GAIN = 4.0               # AMP: OUT error / 4 is the input-referred error
F_LO, F_HI = 10.0, 100e9

# Source groups of the breakdown, by instance path (benches/open_fixture.spice
# and spice/sickle_core.spice).
GROUPS = (
    ("opamp", re.compile(r"\.xcore\.xa\.")),
    ("bias", re.compile(r"\.xcore\.(xb|xsp[ci]|xif[pn])\.")),
    ("switch", re.compile(r"\.(xcore\.xs3|xs1|xs2|xs4|xs5)\.")),
    # the extracted core is flat: its devices are numbered, not named by block
    ("core", re.compile(r"\.xcore\.x\d+\.")),
)


def read_spectra(path):
    """Leaf generators' spectra {name: V/rtHz} and the frequency grid.

    A column whose name extends another column's name (a '.' or '_'
    suffix) is a generator of that device; only leaves are kept, and their
    power must add up to onoise_spectrum.
    """
    tab = m.read_table(path, need=("frequency", "onoise_spectrum"))
    f = tab["frequency"]
    if f[0] > F_LO * 1.001 or f[-1] < F_HI * 0.999:
        raise m.MeasureError(f"{path}: spectrum covers {f[0]:g} to {f[-1]:g} "
                             f"Hz, not {F_LO:g} Hz to {F_HI:g} Hz")
    names = [n for n in tab if n.startswith("onoise") and
             n != "onoise_spectrum"]
    if not names:
        raise m.MeasureError(f"{path}: no per-generator spectra (the noise "
                             f"run needs its points-per-summary argument)")
    ordered = sorted(names)
    parents = set()
    for i, a in enumerate(ordered):
        # names that extend a sort right after it, in one block
        j = i + 1
        while j < len(ordered) and ordered[j].startswith(a):
            if ordered[j][len(a)] in "._":
                parents.add(a)
                break
            j += 1
    leaves = {n[len("onoise"):].lstrip("._"): tab[n]
              for n in names if n not in parents}
    tot = np.sqrt(sum(v ** 2 for v in leaves.values()))
    ref = tab["onoise_spectrum"]
    if not np.allclose(tot, ref, rtol=1e-3, atol=1e-30):
        raise m.MeasureError(f"{path}: the generators' spectra do not add up "
                             f"to onoise_spectrum")
    return f, leaves


def read_ac(path, need):
    tab = m.read_table(path, need=("frequency",) + need)
    return tab


def powerlaw_integral(f, s):
    """Integral of a non-negative spectrum s(f), exact for a power law on
    each interval (the trapezoid where an end is zero)."""
    f0, f1 = f[:-1], f[1:]
    s0, s1 = s[:-1], s[1:]
    out = 0.5 * (s0 + s1) * (f1 - f0)
    ok = (s0 > 0) & (s1 > 0)
    a = np.zeros_like(s0)
    a[ok] = np.log(s1[ok] / s0[ok]) / np.log(f1[ok] / f0[ok])
    r = f1 / f0
    pw = ok & (np.abs(a + 1) > 1e-6)
    out[pw] = s0[pw] * f0[pw] / (a[pw] + 1) * (r[pw] ** (a[pw] + 1) - 1)
    lg = ok & ~pw
    out[lg] = s0[lg] * f0[lg] * np.log(r[lg])
    return float(np.sum(out))


def weighted_cross(f, c, theta):
    """Integral of 4 c(f) sin^2(theta(f)/2) with c and theta linear on each
    interval: Simpson where an interval spans under a twelfth of a turn,
    closed form elsewhere (theta winds 2 pi each 1/dt = 2 MHz, far finer than
    the grid at high frequency)."""
    total = 0.0
    for i in range(len(f) - 1):
        L = f[i + 1] - f[i]
        c0, c1 = c[i], c[i + 1]
        if c0 == 0 and c1 == 0:
            continue
        t0, t1 = theta[i], theta[i + 1]
        k = (t1 - t0) / L
        if abs(k * L) < 0.5:
            tm = 0.5 * (t0 + t1)
            cm = 0.5 * (c0 + c1)
            g = [4 * c0 * math.sin(t0 / 2) ** 2, 4 * cm * math.sin(tm / 2) ** 2,
                 4 * c1 * math.sin(t1 / 2) ** 2]
            total += L / 6 * (g[0] + 4 * g[1] + g[2])
            continue
        s = (c1 - c0) / L
        # int c dt - int c cos(theta), c = c0 + s u, theta = t0 + k u
        lin = 0.5 * (c0 + c1) * L
        cos_part = (c0 * (math.sin(t1) - math.sin(t0)) / k
                    + s * (L * math.sin(t1) / k
                           + (math.cos(t1) - math.cos(t0)) / k ** 2))
        total += 2.0 * (lin - cos_part)
    return total


def combine(f, s_az, s_amp, psi, dt=T_DT):
    """Power of one generator in the held error: its direct part (the two
    phases' amplitudes apart) and its weighted common part."""
    a = np.sqrt(s_az)
    b = np.sqrt(s_amp)
    direct = powerlaw_integral(f, (a - b) ** 2)
    c = a * b
    if not np.any(c > 0):
        return direct
    theta = 2 * math.pi * f * dt - psi
    return direct + weighted_cross(f, c, theta)


def phase_difference(f, h_az, h_amp):
    """psi(f) = arg H_az - arg H_amp - pi, unwrapped from the lowest
    frequency, where it must be near zero (the two transfers opposite)."""
    psi = np.unwrap(np.angle(h_az) - np.angle(h_amp) - math.pi)
    psi -= 2 * math.pi * round(psi[0] / (2 * math.pi))
    if abs(psi[0]) > 0.2:
        raise m.MeasureError(f"the AZ and AMP transfers of INP are not "
                             f"opposite at {f[0]:g} Hz (psi = {psi[0]:.3f} "
                             f"rad): phases or the probe are wrong")
    return psi


def flat_value(f, y, lo=100.0, hi=10e3, what="value", tol=0.01):
    sel = (f >= lo) & (f <= hi)
    if sel.sum() < 3:
        raise m.MeasureError(f"too few points for {what} in {lo:g} to {hi:g} Hz")
    v = y[sel]
    mid = float(np.median(v))
    if not np.all(np.abs(v / mid - 1) < tol):
        raise m.MeasureError(f"{what} is not flat from {lo:g} to {hi:g} Hz "
                             f"({v.min():.4g} to {v.max():.4g})")
    return mid


def group_of(name):
    for g, rx in GROUPS:
        if rx.search("." + name):
            return g
    return "other"


def device_of(name):
    """'m.xcore.xa.xm1.msky130_fd_pr__nfet_01v8_lvt.id' -> 'xcore.xa.xm1'."""
    parts = name.split(".")
    if parts and parts[0] in ("m", "r"):
        parts = parts[1:]
    keep = []
    for p in parts:
        if p.startswith("msky130") or p.startswith("rbody") or \
                p.startswith("rhead") or p in ("1overf", "id", "rd", "rs", "rg",
                                               "igs", "igd", "igb", "rbps",
                                               "rbpd", "rbpb", "rbdb", "rbsb"):
            break
        keep.append(p)
    return ".".join(keep) if keep else name


def estimate(d):
    f, az = read_spectra(os.path.join(d, "noise_az.txt"))
    f2, amp = read_spectra(os.path.join(d, "noise_amp.txt"))
    if len(f) != len(f2) or not np.allclose(f, f2):
        raise m.MeasureError("the AZ and AMP spectra are on different grids")
    vin = read_ac(os.path.join(d, "ac_az_vin.txt"), ("q_re", "q_im"))
    azi = read_ac(os.path.join(d, "ac_az_inp.txt"),
                  ("q_re", "q_im", "inp_re", "inp_im"))
    ampi = read_ac(os.path.join(d, "ac_amp_inp.txt"),
                   ("out_re", "out_im", "inp_re", "inp_im"))
    for t in (vin, azi, ampi):
        if len(t["frequency"]) != len(f) or not np.allclose(t["frequency"], f):
            raise m.MeasureError("an AC run is not on the noise runs' grid")
    w = 2 * math.pi * f
    # Cs: the island's charge per volt of VIN in AZ. The island gains the
    # current that leaves VPRB at OUT (VPRB's + end is OUTS): Q = -I / (j w).
    q_vin = -(vin["q_re"] + 1j * vin["q_im"]) / (1j * w)
    cs = flat_value(f, -q_vin.real, what="Cs (charge per VIN volt in AZ)")
    if not 0.5e-12 < cs < 2e-12:
        raise m.MeasureError(f"Cs = {cs:.4g} F is not the 1 pF input array")
    # Transfers of a disturbance at INP to the input-referred error.
    vinp_az = azi["inp_re"] + 1j * azi["inp_im"]
    vinp_amp = ampi["inp_re"] + 1j * ampi["inp_im"]
    q_inp = -(azi["q_re"] + 1j * azi["q_im"]) / (1j * w)
    h_az = -q_inp / cs / vinp_az
    h_amp = ((ampi["out_re"] + 1j * ampi["out_im"]) / GAIN) / vinp_amp
    psi = phase_difference(f, h_az, h_amp)
    g_az = flat_value(f, np.abs(h_az), what="|H_az| of INP", tol=0.02)
    g_amp = flat_value(f, np.abs(h_amp), what="|H_amp| of INP", tol=0.02)
    # Input-referred spectra (V^2/Hz) per generator.
    s_az = {k: (v / (w * cs)) ** 2 for k, v in az.items()}
    s_amp = {k: (v / GAIN) ** 2 for k, v in amp.items()}
    keys = sorted(set(s_az) | set(s_amp))
    zero = np.zeros_like(f)
    power = {}
    power_psi0 = {}
    power_indep = {}
    for k in keys:
        a = s_az.get(k, zero)
        b = s_amp.get(k, zero)
        if not (np.any(a > 0) or np.any(b > 0)):
            continue
        power[k] = combine(f, a, b, psi)
        power_psi0[k] = combine(f, a, b, 0.0 * psi)
        power_indep[k] = powerlaw_integral(f, a) + powerlaw_integral(f, b)
    # Share of the top decade, to show the band is whole.
    top = f >= F_HI / 10
    top_share = sum(powerlaw_integral(f[top], s_az.get(k, zero)[top])
                    + powerlaw_integral(f[top], s_amp.get(k, zero)[top])
                    for k in power) / max(sum(power_indep.values()), 1e-300)
    return dict(f=f, cs=cs, g_az=g_az, g_amp=g_amp, psi=psi, power=power,
                power_psi0=power_psi0, power_indep=power_indep,
                top_share=top_share)


def main(d):
    m.check_log(os.path.join(d, "run.log"))
    r = estimate(d)
    p = r["power"]
    if r["top_share"] > 0.02:
        raise m.MeasureError(f"{100 * r['top_share']:.1f} % of the noise lies "
                             f"in the top decade: the band is not whole")
    groups = {}
    devices = {}
    for k, v in p.items():
        groups[group_of(k)] = groups.get(group_of(k), 0.0) + v
        devices[device_of(k)] = devices.get(device_of(k), 0.0) + v
    total = sum(p.values())
    uv = lambda x: 1e6 * math.sqrt(max(x, 0.0))
    print("note: vn_in_uvrms is an estimate from .noise in both phases, "
          "the common sources weighted by their two samples 500 ns apart")
    m.emit("vn_in_uvrms", uv(total))
    for g in ("opamp", "switch", "bias", "core", "other"):
        m.emit(f"vn_{g}_uvrms", uv(groups.get(g, 0.0)))
    m.emit("vn_psi0_uvrms", uv(sum(r["power_psi0"].values())))
    m.emit("vn_indep_uvrms", uv(sum(r["power_indep"].values())))
    m.emit("cs_pf", 1e12 * r["cs"])
    m.emit("xgain_az", r["g_az"])
    m.emit("xgain_amp", r["g_amp"])
    print("note: largest devices (uVrms input-referred, both phases):")
    for dev, v in sorted(devices.items(), key=lambda kv: -kv[1])[:8]:
        print(f"note:   {dev:28s} {uv(v):8.2f}")


if __name__ == "__main__":
    m.main_guard(main)
