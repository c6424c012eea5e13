"""Transient check of the noise estimate (make tnoise; not in CI).

The noise row is an estimate (benches/noise.sp, scripts/post_noise.py and
the README's "Noise estimate"). This script checks it once by a transient
at tt on the schematic, with seeded white sources in place of the leading
generators:

1. A noise run at tt (signoff sim signoff/sickle.toml noise --corner tt
   --schematic). post_noise.estimate() gives every leaf generator's power in
   the held error, input-referred. The leading channel-thermal (.id) leaves
   are chosen, in the estimate's order, until they hold SHARE (80 %) of it;
   1/f and other leaves ranked among them are not chosen and are listed
   with their share.
2. Each chosen device's own drain-current noise density (A^2/Hz, white):
   benches/noise.sp's circuit in AZ (and AMP, for comparison) with a copy of
   each chosen device alone beside it, its terminals held at the stage
   device's terminal voltages from the .op, its drain current through the
   drain source VTDk into HTIk (1 V per A); .noise of v(htik) gives the .id
   leaf's density. The copy's id, gm and gds must match the stage device's.
3. A transient of the stage in normal mode (as benches/offset.sp: VIN = VREF
   = 0.9 V, the sequencer in d_cosim), each chosen generator a current
   from its device's drain to its source: a unit trrandom type 2 voltage (a
   gaussian held for TS: one-sided density 2 SIGMA^2 TS at low frequency,
   sinc^2 with its first null at 1/TS) into a G of SIGMA = sqrt(S_id /
   (2 TS)). (A current source's own trrandom keeps its second value for
   the rest of the run in ngspice 45, so it is not used.) A device that is
   a switch (on in AZ, off in AMP: S3) has its source scaled by
   sqrt(g(t)/g_on), g from its overdrive, so that it is silent when open.
   The sources alone are checked first (spread, a new value each TS,
   independence), and the transient's node names by an .op of its netlist.
   A floor run (the same deck, sources x 1e-3) shows the simulator's own
   frame-to-frame scatter.
4. The held SAR outputs at each frame's hold (smp's fall + 20 ns, as the
   offset bench reads them), after the start-up frames; their standard
   deviation over the frames, /4, input-referred, beside the estimate for
   the same generators.

The runs go through signoff sim with a configuration written under
build/tnoise/ (it includes signoff/sickle.toml and adds five benches,
decks generated under build/tnoise/): the header (models, tt, seed) and the
cells are signoff's. Under signoff sim the seed is the run's: the header's
.option seed (1 for the nominal run), which seeds trrandom.

Anything missing or unparsed, a failed run, or a check that does not hold
is an error (exit 1), never a zero.

Usage: python3 scripts/tnoise.py [--frames 200] [--ts 0.49e-9]
       [--floor-frames 30] [--md FILE]   (make tnoise: --md doc/tnoise.md)
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import post_noise as pn  # noqa: E402
import sickle_meas as m  # noqa: E402

SHARE = 0.80              # the chosen set's least share of the estimate
GAIN = pn.GAIN            # held OUT error / 4 is the input-referred error
VDD = 1.8                 # tt
KT = 1.380649e-23 * 300.15
SKIP = 1                  # framed frames left for start-up (the one at 2 us)
T_FRAME = m.N_FRAME * m.T_CLK
HOLD_DELAY = 20e-9        # the held value is read 20 ns after smp falls
SWITCH_RATIO = 0.5        # AMP density below this share of AZ's: a switch
SOFT = 0.01               # V, the softplus knee of a switch's overdrive
CONFIG = "build/tnoise/tnoise.toml"


class TnoiseError(m.MeasureError):
    """A failed run, a missing file or a check that does not hold."""


# ----------------------------------------------------------------------
# Netlists: subcircuit definitions and instance paths


def logical_lines(text):
    """A SPICE text as logical lines (continuations joined, comment lines
    and ';' comments dropped), lower case."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = s.split(";")[0].rstrip()
        if not s:
            continue
        if s.startswith("+"):
            if not out:
                raise TnoiseError(f"a continuation line with nothing before "
                                  f"it: {raw[:60]!r}")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return [s.lower() for s in out]


def parse_netlist(text):
    """({subckt: (ports, [element tokens])}, [top-level element tokens])."""
    defs, top = {}, []
    cur = None
    for ln in logical_lines(text):
        tok = ln.split()
        if tok[0] == ".subckt":
            if cur is not None:
                raise TnoiseError(f"nested .subckt {tok[1]} in {cur[0]}")
            cur = (tok[1], [t for t in tok[2:] if "=" not in t
                            and t != "params:"], [])
        elif tok[0] == ".ends":
            if cur is None:
                raise TnoiseError(".ends without .subckt")
            defs[cur[0]] = (cur[1], cur[2])
            cur = None
        elif tok[0].startswith("."):
            continue
        elif cur is not None:
            cur[2].append(tok)
        else:
            top.append(tok)
    if cur is not None:
        raise TnoiseError(f".subckt {cur[0]} has no .ends")
    return defs, top


def split_instance(tok):
    """An X line's (nodes, subckt, parameter tokens)."""
    k = len(tok)
    for i, t in enumerate(tok):
        if "=" in t:
            k = i
            break
    if k < 3:
        raise TnoiseError(f"unparsed instance line: {' '.join(tok)[:80]}")
    return tok[1:k - 1], tok[k - 1], tok[k:]


def resolve(path, top, defs):
    """The flattened node names of the instance at `path` (xa.xb.xm1), its
    subcircuit and its parameter tokens."""
    parts = path.lower().split(".")
    scope = top

    def mapnode(n):
        return "0" if n in ("0", "gnd") else n
    prefix = ""
    for i, inst in enumerate(parts):
        hits = [t for t in scope if t[0] == inst]
        if len(hits) != 1:
            raise TnoiseError(f"{path}: {len(hits)} instances named {inst} "
                              f"in {prefix.rstrip('.') or 'the top level'}")
        nodes, sub, params = split_instance(hits[0])
        flat = [mapnode(n) for n in nodes]
        if i == len(parts) - 1:
            return flat, sub, params
        if sub not in defs:
            raise TnoiseError(f"{path}: no subcircuit {sub}")
        ports, body = defs[sub]
        if len(ports) != len(flat):
            raise TnoiseError(f"{path}: {inst} has {len(flat)} nodes, "
                              f"{sub} {len(ports)} ports")
        pmap = dict(zip(ports, flat))
        prefix = prefix + inst + "."

        def mapnode(n, pmap=pmap, pre=prefix):
            if n in ("0", "gnd"):
                return "0"
            return pmap.get(n, pre + n)
        scope = body
    raise TnoiseError(f"empty path {path!r}")


def deck_body(path):
    """A bench deck's netlist: its lines before .control (the title kept)."""
    with open(path) as f:
        text = f.read()
    i = text.lower().find("\n.control")
    if i < 0:
        raise TnoiseError(f"{path}: no .control block")
    return text[:i + 1]


def node_v(n):
    return "0" if n == "0" else f"v({n})"


# ----------------------------------------------------------------------
# Step 1: the estimate and the chosen generators


def leaf_kind(name):
    tail = name.rsplit(".", 1)[-1]
    if tail == "id":
        return "thermal"
    if tail == "1overf":
        return "1/f"
    return tail


def device_parts(name):
    """'m.xcore.xa.xm2.msky130_fd_pr__nfet_01v8_lvt.id' ->
    ('xcore.xa.xm2', 'msky130_fd_pr__nfet_01v8_lvt')."""
    parts = name.split(".")
    if parts[0] != "m" or len(parts) < 4 or not parts[-2].startswith("m"):
        raise TnoiseError(f"{name}: not a MOSFET generator")
    path = pn.device_of(name)
    if path != ".".join(parts[1:-2]):
        raise TnoiseError(f"{name}: unexpected generator name")
    return path, parts[-2]


def choose(power, share=SHARE):
    """The leading thermal leaves until they hold `share` of the estimate;
    the other leaves ranked above the last chosen one are skipped."""
    total = sum(power.values())
    if not total > 0:
        raise TnoiseError("the estimate is empty")
    chosen, skipped = [], []
    acc = 0.0
    for k, v in sorted(power.items(), key=lambda kv: -kv[1]):
        if acc >= share * total:
            break
        if leaf_kind(k) == "thermal" and k.startswith("m."):
            chosen.append(k)
            acc += v
        else:
            skipped.append(k)
    if acc < share * total:
        raise TnoiseError("the thermal leaves never reach the share")
    return chosen, skipped, acc / total


def weighted_estimate(noise_dir, weight, work):
    """post_noise.estimate() on a copy of the run folder whose spectra are
    scaled by sqrt(weight(f)): every generator's power becomes the integral
    of weight(f) S_g(f) (the estimate is linear in the spectra's products)."""
    os.makedirs(work, exist_ok=True)
    for fn in ("ac_az_vin.txt", "ac_az_inp.txt", "ac_amp_inp.txt"):
        shutil.copyfile(os.path.join(noise_dir, fn), os.path.join(work, fn))
    for fn in ("noise_az.txt", "noise_amp.txt"):
        src = os.path.join(noise_dir, fn)
        with open(src) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
        names = lines[0].split()
        data = m.read_table(src)
        f = data[m._bare(names[0])]
        w = np.sqrt(weight(f))
        out = [lines[0]]
        # the spectra scaled; the scale (twice in an 'all' table) kept
        cols = [data[m._bare(n)] * (w if n.lower().startswith(("onoise",
                                                               "inoise"))
                                    else 1.0) for n in names]
        for r in range(len(f)):
            out.append(" ".join(f"{c[r]:.12e}" for c in cols))
        with open(os.path.join(work, fn), "w") as g:
            g.write("\n".join(out) + "\n")
    return pn.estimate(work)["power"]


def sinc2_weight(ts):
    """A trrandom source's spectrum over its low-frequency value: sinc^2,
    and its mean 1/(2 x^2) past the first null (the log grid cannot follow
    the lobes)."""
    def w(f):
        x = math.pi * f * ts
        s = np.where(x > 0, np.sin(x) / np.where(x > 0, x, 1.0), 1.0) ** 2
        return np.where(f * ts < 1.0, s, 0.5 / np.maximum(x, 1e-30) ** 2)
    return w


def below_weight(fc):
    return lambda f: (f <= fc).astype(float)


# ----------------------------------------------------------------------
# Runs through signoff sim


def write_config(out):
    text = f"""# Generated by scripts/tnoise.py (make tnoise); not a product file.
# signoff/sickle.toml with the transient noise check's five benches.
include = "signoff/sickle.toml"

[[bench]]
name = "tnoise_dens"
deck = "{out}/dens.sp"
minutes = 20

[[bench]]
name = "tnoise_nodes"
deck = "{out}/tnoise_nodes.sp"
minutes = 10

[[bench]]
name = "tnoise_src"
deck = "{out}/tnoise_src.sp"
minutes = 10

[[bench]]
name = "tnoise_tran"
deck = "{out}/tnoise_tran.sp"
minutes = 120

[[bench]]
name = "tnoise_floor"
deck = "{out}/tnoise_floor.sp"
minutes = 60
"""
    path = os.path.join(out, "tnoise.toml")
    with open(os.path.join(ROOT, path), "w") as f:
        f.write(text)
    return path


def signoff_sim(config, bench, out, log):
    """One bench at tt on the schematic; its run folder."""
    cmd = ["signoff", "sim", config, bench, "--corner", "tt", "--schematic",
           "--out", out]
    t0 = time.time()
    with open(os.path.join(ROOT, log), "w") as f:
        f.write("$ " + " ".join(cmd) + "\n")
        f.flush()
        p = subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT)
    dt = time.time() - t0
    # signoff sim exits 1 when a row of the bench is missed (the noise row,
    # on a design whose estimate is over its limit): that run still stands
    # if its figures were printed and nothing was left unmeasured
    with open(os.path.join(ROOT, log)) as f:
        text = f.read()
    printed = re.search(rf"^{re.escape(bench)} tt\b.*=", text, re.M)
    unmeasured = re.search(r"not measured|gave no value|SIGNOFF ERROR", text)
    if p.returncode != 0 and not (p.returncode == 1 and printed
                                  and not unmeasured):
        raise TnoiseError(f"{' '.join(cmd)} exited {p.returncode}; see {log}")
    d = os.path.join(ROOT, out, "spec", bench, "tt")
    m.check_log(os.path.join(d, "run.log"))
    return d, dt


def run_seed(d):
    with open(os.path.join(d, "run.sp")) as f:
        text = f.read()
    found = re.findall(r"^\.options?\s+seed\s*=\s*(\S+)", text,
                       re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise TnoiseError(f"{d}/run.sp: {len(found)} seed options, not one")
    return int(found[0])


def same_cells(a, b):
    with open(os.path.join(a, "cells.spice")) as f:
        ta = f.read().partition("\n")[2]
    with open(os.path.join(b, "cells.spice")) as f:
        tb = f.read().partition("\n")[2]
    if ta != tb:
        raise TnoiseError(f"the cells of {a} and {b} differ: the netlist "
                          f"changed between the runs")


# ----------------------------------------------------------------------
# Step 2: each chosen device's drain-current noise density


def dens_deck(body, devs):
    """benches/noise.sp's circuit with each device's copy alone beside it."""
    lines = [body.rstrip(), "",
             "* tnoise (generated by scripts/tnoise.py): each chosen device",
             "* alone, its terminals held at the stage device's voltages, its",
             "* drain current through VTDk into HTIk (1 V per A)"]
    for k, d in enumerate(devs, 1):
        lines += [f"XTI{k} tid{k} tig{k} 0 tib{k} {d['model']} "
                  f"{' '.join(d['params'])}",
                  f"VTG{k} tig{k} 0 dc 0 ac 1",
                  f"VTD{k} tid{k} 0 dc 0",
                  f"VTB{k} tib{k} 0 dc 0",
                  f"HTI{k} hti{k} 0 VTD{k} 1"]
    ctl = [".control", "set wr_singlescale", "set wr_vecnames"]
    for phase in ("az", "amp"):
        if phase == "amp":
            # the AMP phase as benches/noise.sp sets it (AZC low too, where
            # the stage has the noise step's AZ capacitors)
            ctl += ["alterparam paz=0", "alterparam paze=0",
                    "alterparam pamp=1"]
            if re.search(r"\bpazc\b", body):
                ctl.append("alterparam pazc=0")
            ctl += ["reset", "alter vdcx dc = $dcx"]
        ctl.append("op")
        if phase == "az":
            ctl += ["let tn_dv = v(x) - 0.9", 'set dcx = "$&tn_dv"']
        for k, d in enumerate(devs, 1):
            dn, gn, sn, bn = d["nodes"]
            s = node_v(sn)
            ctl += [f"let tn_g{k} = {node_v(gn)} - {s}",
                    f"let tn_d{k} = {node_v(dn)} - {s}",
                    f"let tn_b{k} = {node_v(bn)} - {s}"]
            for q in ("id", "gm", "gds", "vth"):
                ctl.append(f"let tn_{q}s{k} = @{d['inst']}[{q}]")
            # vectors die with their plot (the next op): keep them as text
            for v in ("g", "d", "b", "ids", "gms", "gdss", "vths"):
                ctl.append(f'set tn_{v}{k} = "$&tn_{v}{k}"')
        for k, d in enumerate(devs, 1):
            ctl += [f"alter vtg{k} dc = $tn_g{k}",
                    f"alter vtd{k} dc = $tn_d{k}",
                    f"alter vtb{k} dc = $tn_b{k}"]
        ctl.append("op")
        for k, d in enumerate(devs, 1):
            iso = f"m.xti{k}.{d['inner']}"
            for q in ("id", "gm", "gds"):
                ctl.append(f"let tn_{q}i{k} = @{iso}[{q}]")
            ctl.append(f'echo "tnoise_op {phase} {k} $tn_g{k} $tn_d{k} '
                       f'$tn_b{k} $tn_ids{k} $&tn_idi{k} $tn_gms{k} '
                       f'$&tn_gmi{k} $tn_gdss{k} $&tn_gdsi{k} $tn_vths{k}"')
        for k, d in enumerate(devs, 1):
            iso = f"m.xti{k}.{d['inner']}"
            # the spectra's plot comes just before the integrated one
            ctl += [f"noise v(hti{k}) vtg{k} dec 10 10 100g 1",
                    "setplot previous",
                    f"wrdata tn_{phase}_{k}.txt onoise_spectrum "
                    f"onoise.{iso}.id onoise.{iso}.1overf"]
    ctl += ["echo sickle_bench_done", ".endc", ".end"]
    return "\n".join(lines + [""] + ctl) + "\n"


OP_FIELDS = ("vgs", "vds", "vbs", "id_stage", "id_copy", "gm_stage",
             "gm_copy", "gds_stage", "gds_copy", "vth")


def tagged_lines(log, tag):
    """The lines of a run's log that a deck echoed with this tag."""
    with open(log, errors="replace") as f:
        text = f.read()
    return [ln for ln in text.splitlines() if ln.startswith(tag + " ")]


def read_ops(log, n):
    ops = {}
    for ln in tagged_lines(log, "tnoise_op"):
        parts = ln.split()
        if len(parts) != 3 + len(OP_FIELDS):
            raise TnoiseError(f"{log}: unparsed line: {ln[:80]!r}")
        try:
            vals = [float(x) for x in parts[3:]]
        except ValueError:
            raise TnoiseError(f"{log}: unparsed line: {ln[:80]!r}") from None
        ops[(parts[1], int(parts[2]))] = dict(zip(OP_FIELDS, vals))
    for phase in ("az", "amp"):
        for k in range(1, n + 1):
            if (phase, k) not in ops:
                raise TnoiseError(f"{log}: no operating point of device {k} "
                                  f"in {phase}")
    return ops


def check_copy(op, what):
    """The copy must carry the stage device's current and conductances."""
    for q, floor in (("id", 1e-9), ("gm", 1e-7), ("gds", 1e-7)):
        a, b = op[f"{q}_stage"], op[f"{q}_copy"]
        if abs(a - b) > 2e-3 * abs(a) + floor:
            raise TnoiseError(f"{what}: the copy's {q} {b:.6g} is not the "
                              f"stage device's {a:.6g}")


def read_density(path, inner_id):
    """White drain-current noise density (A^2/Hz) of a copy's .id leaf."""
    tab = m.read_table(path, need=("frequency", "onoise_spectrum"))
    key = [k for k in tab if k.endswith(".id") and inner_id in k]
    if len(key) != 1:
        raise TnoiseError(f"{path}: no single .id column (have "
                          f"{sorted(tab)})")
    f = tab["frequency"]
    sid = tab[key[0]] ** 2
    if np.any(sid > tab["onoise_spectrum"] ** 2 * (1 + 1e-6)):
        raise TnoiseError(f"{path}: the .id leaf exceeds the total")
    sel = (f >= 1e4) & (f <= 1e9)
    if sel.sum() < 10:
        raise TnoiseError(f"{path}: too few points from 10 kHz to 1 GHz")
    v = sid[sel]
    mid = float(np.median(v))
    if not mid > 0 or np.any(np.abs(v / mid - 1) > 0.01):
        raise TnoiseError(f"{path}: the .id density is not white from 10 kHz "
                          f"to 1 GHz ({v.min():.4g} to {v.max():.4g})")
    return mid


# ----------------------------------------------------------------------
# Step 3: the transient deck and its node check


def source_lines(k, s, ts, d, so, scale=1.0, gate=True):
    """Source k: a unit gaussian trrandom voltage (a current source's
    trrandom keeps its second value in ngspice 45: doc/tnoise.md) and a G of
    SIGMA from d to so; a switch's through B, scaled by sqrt(g/g_on)."""
    sigma = scale * s["sigma"]
    out = [f"* {k}: {s['path']} .id, {s['sid']:.4e} A^2/Hz, SIGMA "
           f"{s['sigma']:.4e} A" + (f" x {scale:g}" if scale != 1 else ""),
           f"VRN{k} trn{k} 0 dc 0 trrandom(2 {ts:.6g} 0 1 0)"]
    if s["gate"] is None or not gate:
        out.append(f"GTN{k} {d} {so} trn{k} 0 {sigma:.6e}")
        return out
    vth, vov_on, sign = s["gate"]
    g = s["tnodes"][1]
    if sign < 0:      # PFET: overdrive v(s) - v(g) - |vth|
        ov = f"({node_v(so)} - {node_v(g)} - {vth:.6g})"
    else:
        ov = f"({node_v(g)} - {node_v(so)} - {vth:.6g})"
    # + 1e-9 V: sqrt's slope stays finite when the softplus underflows to 0
    # (an open switch keeps 4e-5 of the amplitude)
    soft = f"({SOFT}*ln(1 + exp({ov}/{SOFT})) + 1e-9)"
    out += [f"* a switch: scaled by sqrt(g/g_on), g from its overdrive "
            f"(on: {vov_on:.4g} V)",
            f"BTN{k} {d} {so} i = {sigma:.6e}*v(trn{k})*"
            f"sqrt({soft}/{vov_on:.6g})"]
    return out


def tran_netlist(sources, ts, note, scale=1.0):
    lines = ["sickle tnoise bench: the noise estimate's leading generators "
             "as seeded sources",
             "* Generated by scripts/tnoise.py (make tnoise); do not edit.",
             f"* {note}",
             "* Normal mode at gain 4, VIN = VREF = 0.9 V (as benches/offset.sp).",
             "* Each source: trrandom type 2 (gaussian held TS, one-sided",
             "* 2 SIGMA^2 TS), from the device's drain to its source.",
             ".param tedge=200p rsup=0.001 vrip=0",
             ".include spice/sickle.spice",
             ".include benches/seq_frame.spice",
             ".include benches/stage_fixture.spice",
             "VIN vin 0 dc 0.9"]
    for k, s in enumerate(sources, 1):
        d, g, so, b = s["tnodes"]
        lines += source_lines(k, s, ts, d, so, scale)
    return lines


def src_deck(sources, ts, t_end=2e-6):
    """The sources alone, each G into 1 Ohm (a switch's ungated): their
    spread, hold and independence are checked before the transient."""
    lines = ["sickle tnoise bench: the seeded sources alone",
             "* Generated by scripts/tnoise.py (make tnoise); do not edit."]
    for k, s in enumerate(sources, 1):
        lines += source_lines(k, s, ts, f"tsn{k}", "0", gate=False)
        lines.append(f"RTS{k} tsn{k} 0 1")
    names = " ".join(f"v(tsn{k})" for k in range(1, len(sources) + 1))
    ctl = [".control", "set wr_singlescale", "set wr_vecnames",
           f"tran {ts / 2:.6g} {t_end:.6g} 0 {ts / 4:.6g}",
           "linearize", f"wrdata tnoise_src.txt {names}",
           "echo sickle_bench_done", ".endc", ".end"]
    return "\n".join(lines + [""] + ctl) + "\n"


def check_sources(path, sources, ts):
    """Each source: gaussian of SIGMA (within 5 %) held TS, the sources
    independent (|r| < 0.1), sampled mid-hold."""
    tab = m.read_table(path, need=("time",))
    t = tab["time"]
    mid = (np.floor(t / ts) + 0.5) * ts
    sel = np.abs(t - mid) < 1e-3 * ts
    sel &= t > ts
    cols = []
    for k, s in enumerate(sources, 1):
        key = f"tsn{k}"
        if key not in tab:
            raise TnoiseError(f"{path}: no column {key}")
        x = -tab[key][sel]        # G drives its current out of tsn
        cols.append(x / s["sigma"])
    n = int(sel.sum())
    if n < 500:
        raise TnoiseError(f"{path}: {n} mid-hold samples, too few")
    x = np.array(cols)
    sd = x.std(axis=1)
    if np.any(np.abs(sd - 1) > 0.05):
        raise TnoiseError(f"{path}: the sources' spread over SIGMA is "
                          f"{np.round(sd, 3).tolist()}, not 1")
    # held: a new value each TS (two mid-hold samples a TS apart differ)
    if np.mean(np.abs(np.diff(x, axis=1)) < 1e-9) > 0.01:
        raise TnoiseError(f"{path}: a source does not change every TS")
    if len(cols) > 1:
        r = np.corrcoef(x)
        off = np.abs(r[~np.eye(len(cols), dtype=bool)])
        if off.max() > 0.1:
            raise TnoiseError(f"{path}: the sources are correlated "
                              f"(|r| up to {off.max():.2f})")
    return n, sd


def nodes_deck(sources, ts):
    lines = tran_netlist(sources, ts, "The node check: an .op of the "
                         "transient's netlist (held auto-zero from reset).")
    ctl = [".control", "op"]
    for k, s in enumerate(sources, 1):
        d, g, so, b = s["tnodes"]
        ctl += [f"let tn_g{k} = {node_v(g)} - {node_v(so)}",
                f"let tn_d{k} = {node_v(d)} - {node_v(so)}",
                f"let tn_b{k} = {node_v(b)} - {node_v(so)}",
                f"let tn_mg{k} = @{s['tinst']}[vgs]",
                f"let tn_md{k} = @{s['tinst']}[vds]",
                f"let tn_mb{k} = @{s['tinst']}[vbs]",
                f'echo "tnoise_node {k} $&tn_g{k} $&tn_d{k} $&tn_b{k} '
                f'$&tn_mg{k} $&tn_md{k} $&tn_mb{k}"']
    ctl += ["echo sickle_bench_done", ".endc", ".end"]
    return "\n".join(lines + [""] + ctl) + "\n"


def tran_deck(sources, ts, frames, note, scale=1.0):
    tstop = (SKIP + 2 + frames) * T_FRAME
    tstep = 2.5e-9
    lines = tran_netlist(sources, ts, note, scale)
    ctl = [".control", "set wr_singlescale", "set wr_vecnames",
           "save v(az) v(aze) v(amp) v(smp) v(samp)",
           f"tran {tstep:.6g} {tstop:.6g} 0 {ts:.6g}",
           "linearize v(az) v(aze) v(amp) v(smp) v(samp)",
           "wrdata tnoise.txt v(az) v(aze) v(amp) v(smp) v(samp)",
           "echo sickle_bench_done", ".endc", ".end"]
    return "\n".join(lines + [""] + ctl) + "\n"


def check_nodes(log, sources):
    """The resolved nodes must carry the device's own terminal voltages."""
    got = {}
    for ln in tagged_lines(log, "tnoise_node"):
        parts = ln.split()
        try:
            got[int(parts[1])] = [float(x) for x in parts[2:8]]
        except (ValueError, IndexError):
            raise TnoiseError(f"{log}: unparsed line: {ln[:80]!r}") from None
    for k, s in enumerate(sources, 1):
        if k not in got:
            raise TnoiseError(f"{log}: no node check of source {k}")
        g, d, b, mg, md, mb = got[k]
        sign = s["sign"]
        for name, a, c in (("vgs", g, mg), ("vds", d, md), ("vbs", b, mb)):
            # the model's values are in its own polarity, and between its
            # internal nodes (drops on rd, rs of well under 5 mV)
            if abs(sign * a - c) > 5e-3:
                raise TnoiseError(f"source {k} ({s['path']}): {name} from the "
                                  f"nodes {a:.4g} V, the device says "
                                  f"{sign * c:.4g} V: wrong nodes")
    return got


# ----------------------------------------------------------------------
# Step 4: the held outputs


def held_spread(path, frames):
    tab = m.read_table(path, need=("time", "az", "aze", "amp", "smp", "samp"))
    frs = m.frames(tab, vdd=VDD)
    # framed frames start at 2 us; SKIP of them are start-up
    use = [fr for fr in frs
           if fr["az_r"] > (2 + SKIP) * T_FRAME - 0.5 * T_FRAME]
    if len(use) != frames:
        raise TnoiseError(f"{path}: {len(use)} frames after start-up, the "
                          f"run was for {frames}")
    held = np.array([m.held(tab, fr, delay=HOLD_DELAY) for fr in use])
    # the sampler must hold: the same value 40 ns on
    later = np.array([m.held(tab, fr, delay=HOLD_DELAY + 40e-9)
                      for fr in use])
    if np.max(np.abs(later - held)) > 1e-6:
        raise TnoiseError(f"{path}: the held output moves by "
                          f"{1e6 * np.max(np.abs(later - held)):.2f} uV "
                          f"during the hold")
    e = (held - held.mean()) / GAIN
    return held, e


def stats(e):
    n = len(e)
    sd = float(np.std(e, ddof=1))
    half = n // 2
    drift = float(np.mean(e[half:]) - np.mean(e[:half]))
    drift_z = drift / (sd * math.sqrt(2.0 / half)) if sd > 0 else float("nan")
    r1 = float(np.corrcoef(e[:-1], e[1:])[0, 1])
    lo = 1 - 1.96 / math.sqrt(2 * (n - 1))
    hi = 1 + 1.96 / math.sqrt(2 * (n - 1))
    return dict(n=n, sd=sd, drift=drift, drift_z=drift_z, r1=r1, ci=(lo, hi))


# ----------------------------------------------------------------------


def uv(p):
    return 1e6 * math.sqrt(max(p, 0.0))


def write_densities(path, devs, dd):
    """The densities with the run that made them."""
    with open(path, "w") as f:
        f.write(f"# drain-current noise densities (.id, white), from "
                f"{os.path.relpath(dd, ROOT)}\n")
        f.write("# device sid_az_a2hz sid_amp_a2hz vgs vds vbs id gm gds vth\n")
        for d in devs:
            op = d["op"]
            f.write(f"{d['path']} {d['sid']:.6e} {d['sid_amp']:.6e} "
                    + " ".join(f"{op[q]:.6g}" for q in
                               ("vgs", "vds", "vbs", "id_stage", "gm_stage",
                                "gds_stage", "vth")) + "\n")


def run_tran(config, bench, out, deck, nd, cells=True):
    with open(os.path.join(ROOT, out, f"{bench}.sp"), "w") as f:
        f.write(deck)
    d, dt = signoff_sim(config, bench, f"{out}/{bench}", f"{out}/{bench}.log")
    if cells:
        same_cells(nd, d)
    return d, dt


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--frames", type=int, default=200)
    # 0.49 ns, not 0.5: a frame (1 us) is then 2040.8 holds, so the hold
    # grid's phase at S3's opening and at the SAR's hold moves by 0.82 TS a
    # frame, and the spread averages over it as the sinc^2 weighting does
    ap.add_argument("--ts", type=float, default=0.49e-9,
                    help="trrandom's hold time, s")
    ap.add_argument("--floor-frames", type=int, default=30,
                    help="frames of the floor run (sources at 1e-3), 0: none")
    ap.add_argument("--out", default="build/tnoise")
    ap.add_argument("--noise", help="an existing noise run folder "
                    "(spec/noise/tt); default: run it")
    ap.add_argument("--md", help="write the summary here (markdown)")
    ap.add_argument("--stop-before-tran", action="store_true",
                    help="size the sources and check the nodes only")
    a = ap.parse_args(argv)
    if a.frames < 10:
        raise TnoiseError("--frames: at least 10")
    if a.floor_frames and a.floor_frames < 10:
        raise TnoiseError("--floor-frames: 0 or at least 10")
    if not 1e-11 <= a.ts <= 2e-9:
        raise TnoiseError("--ts: 10 ps to 2 ns")
    out = a.out.rstrip("/")
    os.makedirs(os.path.join(ROOT, out), exist_ok=True)
    t_start = time.time()
    rep = []

    def say(s=""):
        print(s, flush=True)
        rep.append(s)

    # 1. the estimate and the chosen generators
    if a.noise:
        nd = os.path.abspath(a.noise)
        t_noise = 0.0
        m.check_log(os.path.join(nd, "run.log"))
    else:
        nd, t_noise = signoff_sim("signoff/sickle.toml", "noise",
                                  f"{out}/noise", f"{out}/noise.log")
    est = pn.estimate(nd)
    power = est["power"]
    total = sum(power.values())
    chosen, skipped, share = choose(power)
    p_chosen = sum(power[k] for k in chosen)
    flicker = sum(v for k, v in power.items() if leaf_kind(k) == "1/f")

    # the devices and their nodes in the noise bench and in the transient
    with open(os.path.join(nd, "cells.spice")) as f:
        cells = f.read()
    with open(os.path.join(ROOT, "spice", "sickle.spice")) as f:
        stage = f.read()
    defs, _ = parse_netlist(cells + "\n" + stage)
    noise_body = deck_body(os.path.join(ROOT, "benches", "noise.sp"))
    _, noise_top = parse_netlist(noise_body)
    with open(os.path.join(ROOT, "benches", "stage_fixture.spice")) as f:
        _, tran_top = parse_netlist(f.read())
    devs = []
    for k in chosen:
        path, inner = device_parts(k)
        nodes, model, params = resolve(path, noise_top, defs)
        tnodes, tmodel, _ = resolve("xdut." + path, tran_top, defs)
        if len(nodes) != 4 or tmodel != model:
            raise TnoiseError(f"{path}: not a four-terminal {model}")
        if "pfet" in model:
            sign = -1
        elif "nfet" in model:
            sign = 1
        else:
            raise TnoiseError(f"{path}: {model} is neither nfet nor pfet")
        devs.append(dict(leaf=k, path=path, inner=inner, model=model,
                         params=params, nodes=nodes, tnodes=tnodes, sign=sign,
                         inst=f"m.{path}.{inner}",
                         tinst=f"m.xdut.{path}.{inner}"))

    # 2. the densities
    config = write_config(out)
    with open(os.path.join(ROOT, out, "dens.sp"), "w") as f:
        f.write(dens_deck(noise_body, devs))
    dd, t_dens = signoff_sim(config, "tnoise_dens", f"{out}/dens",
                             f"{out}/dens.log")
    same_cells(nd, dd)
    ops = read_ops(os.path.join(dd, "run.log"), len(devs))
    for k, d in enumerate(devs, 1):
        for phase in ("az", "amp"):
            check_copy(ops[(phase, k)], f"{d['path']} in {phase}")
        d["op"] = ops[("az", k)]
        d["sid"] = read_density(os.path.join(dd, f"tn_az_{k}.txt"),
                                f"xti{k}.")
        amp = ops[("amp", k)]
        d["sid_amp"] = read_density(os.path.join(dd, f"tn_amp_{k}.txt"),
                                    f"xti{k}.") \
            if amp["gds_stage"] + amp["gm_stage"] > 1e-9 else 0.0
        d["sigma"] = math.sqrt(d["sid"] / (2 * a.ts))
        d["gate"] = None
        if d["sid_amp"] < SWITCH_RATIO * d["sid"]:
            op = d["op"]
            if abs(op["vds"]) > 0.01:
                raise TnoiseError(f"{d['path']}: quiet in AMP but not a "
                                  f"closed switch in AZ (vds {op['vds']:.3g})")
            # the overdrive in the model's polarity (vth is given so)
            vov_on = d["sign"] * op["vgs"] - abs(op["vth"])
            if not vov_on > 0.1:
                raise TnoiseError(f"{d['path']}: overdrive {vov_on:.3g} V "
                                  f"in AZ: not a closed switch")
            d["gate"] = (abs(op["vth"]), vov_on, d["sign"])
    write_densities(os.path.join(ROOT, out, "densities.txt"), devs, dd)

    # TS's sinc^2 and the frames' low-frequency edge, on the estimate
    p_ts = weighted_estimate(nd, sinc2_weight(a.ts), f"{out}/w_ts")
    f_lo = 1.0 / (a.frames * T_FRAME)
    p_lo = weighted_estimate(nd, below_weight(f_lo), f"{out}/w_lo")
    p_ts_set = sum(p_ts[k] for k in chosen)
    p_lo_set = sum(p_lo[k] for k in chosen)

    # 3. the transient's node check
    note = (f"From the noise run {os.path.relpath(nd, ROOT)}; TS = "
            f"{a.ts:.3g} s.")
    nd2, _ = run_tran(config, "tnoise_nodes", out, nodes_deck(devs, a.ts), nd)
    check_nodes(os.path.join(nd2, "run.log"), devs)
    nd5, _ = run_tran(config, "tnoise_src", out, src_deck(devs, a.ts), nd,
                      cells=False)
    n_src, sd_src = check_sources(os.path.join(nd5, "tnoise_src.txt"), devs,
                                  a.ts)

    say(f"Noise run {os.path.relpath(nd, ROOT)} (tt, schematic): estimate "
        f"{uv(total):.2f} uVrms over {len(power)} leaf generators.")
    say(f"Chosen: the {len(chosen)} leading thermal (.id) leaves, "
        f"{100 * share:.2f} % of the estimate's power. Leaves of other kinds "
        f"ranked among them, not chosen: " + (", ".join(
            f"{k} ({100 * power[k] / total:.2f} %)" for k in skipped)
            or "none") + ".")
    say(f"1/f leaves: {100 * flicker / total:.2f} % of the estimate in all, "
        f"none chosen (a white source cannot stand for them; {a.frames} "
        f"frames see nothing below {f_lo / 1e3:.1f} kHz).")
    say()
    say("| # | generator | estimate uVrms | share % | S_id AZ A^2/Hz | "
        "S_id AMP/AZ | S_id/(4kT gm) | SIGMA nA | lost to TS % | source |")
    say("|---|---|---|---|---|---|---|---|---|---|")
    for k, d in enumerate(devs, 1):
        p = power[d["leaf"]]
        gm = d["op"]["gm_stage"]
        gamma = f"{d['sid'] / (4 * KT * gm):.3f}" if gm > 1e-7 else "(triode)"
        lost = 1 - p_ts[d["leaf"]] / p
        src = "G, SIGMA x trrandom" if d["gate"] is None else \
            "B, SIGMA x trrandom x sqrt(g/g_on)"
        say(f"| {k} | {d['path']} | {uv(p):.2f} | {100 * p / total:.2f} | "
            f"{d['sid']:.4e} | {d['sid_amp'] / d['sid']:.3f} | {gamma} | "
            f"{1e9 * d['sigma']:.2f} | {100 * lost:.2f} | {src} |")
    say()
    say(f"Densities: {os.path.relpath(dd, ROOT)} (each device's copy at its "
        f"AZ terminal voltages, .noise of its drain current); TS = "
        f"{a.ts:.3g} s, SIGMA = sqrt(S_id / (2 TS)). The sources alone "
        f"({os.path.relpath(nd5, ROOT)}, {n_src} mid-hold samples each): "
        f"spread / SIGMA {min(sd_src):.3f} to {max(sd_src):.3f}, "
        f"independent, a new value each TS.")
    say(f"Estimate for the chosen set: {uv(p_chosen):.2f} uVrms; with TS's "
        f"sinc^2 {uv(p_ts_set):.2f} uVrms ({100 * (1 - p_ts_set / p_chosen):.2f}"
        f" % of its power past TS's band); below {f_lo / 1e3:.1f} kHz "
        f"{100 * p_lo_set / p_chosen:.3f} % of it.")
    if a.stop_before_tran:
        say("Stopped before the transient (--stop-before-tran).")
        return rep

    # 4. the transient, and the floor (the same deck, sources at 1e-3)
    nd3, t_tran = run_tran(config, "tnoise_tran", out,
                           tran_deck(devs, a.ts, a.frames, note), nd)
    seed = run_seed(nd3)
    held, e = held_spread(os.path.join(nd3, "tnoise.txt"), a.frames)
    st = stats(e)
    with open(os.path.join(ROOT, out, "held.txt"), "w") as f:
        f.write(f"# held outputs of {os.path.relpath(nd3, ROOT)}\n")
        f.write("frame held_v e_in_v\n")
        for i, (h, x) in enumerate(zip(held, e)):
            f.write(f"{i} {h:.9f} {x:.9e}\n")
    fl = None
    if a.floor_frames:
        nd4, t_floor = run_tran(config, "tnoise_floor", out,
                                tran_deck(devs, a.ts, a.floor_frames,
                                          note + " Floor: sources x 1e-3.",
                                          scale=1e-3), nd)
        fheld, fe = held_spread(os.path.join(nd4, "tnoise.txt"),
                                a.floor_frames)
        fl = stats(fe)
        fl["mean"] = float(fheld.mean())
        fl["time"] = t_floor
    ratio = st["sd"] / math.sqrt(p_chosen)
    say()
    say(f"Transient {os.path.relpath(nd3, ROOT)}: seed {seed} (the run "
        f"header's .option seed), {st['n']} frames after two start-up ones, "
        f"TS = {a.ts:.3g} s, {t_tran / 60:.1f} min.")
    say(f"Held output: mean {held.mean():.6f} V (offset "
        f"{1e3 * (held.mean() - 0.9) / GAIN:+.4f} mV input-referred).")
    say(f"Transient spread, input-referred: {1e6 * st['sd']:.2f} uVrms "
        f"(95 % interval for {st['n']} frames: "
        f"{1e6 * st['sd'] / st['ci'][1]:.1f} to "
        f"{1e6 * st['sd'] / st['ci'][0]:.1f}).")
    say(f"Estimate for the same generators: {uv(p_chosen):.2f} uVrms "
        f"({uv(p_ts_set):.2f} with TS's sinc^2).")
    say(f"Ratio transient / estimate: {ratio:.3f} (95 % interval "
        f"{ratio / st['ci'][1]:.3f} to {ratio / st['ci'][0]:.3f}); against "
        f"the estimate with TS's sinc^2: {st['sd'] / math.sqrt(p_ts_set):.3f}.")
    say(f"Frames: lag-1 correlation {st['r1']:+.3f}; the second half's mean "
        f"less the first's {1e6 * st['drift']:+.2f} uV "
        f"({st['drift_z']:+.2f} standard errors).")
    if fl:
        say(f"Floor (the same deck, sources x 1e-3, {fl['n']} frames, "
            f"{fl['time'] / 60:.1f} min): spread {1e6 * fl['sd']:.2f} uVrms "
            f"input-referred, mean {fl['mean']:.6f} V, halves "
            f"{1e6 * fl['drift']:+.2f} uV apart.")
    verdict = ("they agree within 25 %" if abs(ratio - 1) <= 0.25 else
               "they disagree by over 25 %: a finding to explain")
    say(f"Verdict: {verdict}.")
    say(f"Wall time: {(time.time() - t_start) / 60:.1f} min (noise "
        f"{t_noise:.0f} s, densities {t_dens:.0f} s, transient "
        f"{t_tran / 60:.1f} min" + (f", floor {fl['time'] / 60:.1f} min"
                                   if fl else "") + ").")
    if a.md:
        cmd = "python3 scripts/tnoise.py " + " ".join(
            argv if argv is not None else sys.argv[1:])
        head = [
            "<!-- Generated by `make tnoise` (scripts/tnoise.py); do not "
            "edit. -->", "",
            "# Transient check of the noise estimate", "",
            f"The noise estimate's leading generators at tt on the schematic "
            f"as seeded white sources in a {a.frames}-frame transient of the "
            f"stage: `make tnoise` (`{cmd.strip()}`) at commit {git_head()}, "
            f"{time.strftime('%Y-%m-%d', time.gmtime())}. A long run, not "
            f"in CI.", "",
            "How: the noise bench at tt on the schematic gives each leaf "
            "generator's power (scripts/post_noise.py). The leading thermal "
            "(.id) leaves are taken until they hold 80 % of it. Each one's "
            "drain-current density is from .noise of a copy of its device "
            "held at the device's AZ terminal voltages (the copy's id, gm and "
            "gds match the device's). In a transient of the stage in normal "
            "mode (VIN = VREF = 0.9 V, as the offset bench), each is a "
            "gaussian trrandom voltage, held TS, driving a G of SIGMA = "
            "sqrt(S_id / (2 TS)) from the device's drain to its source. A "
            "trrandom current source is not used: in ngspice 45 it keeps its "
            "second value for the rest of the run. S3, a switch, has its "
            "source scaled by sqrt(g/g_on), with g from its overdrive, so "
            "that it falls silent as S3 opens. The sources alone are checked "
            "first (their spread, a new value each TS, independence), and "
            "the node names by an .op of the transient's netlist. The "
            "spread is the standard deviation of (held - mean)/4 over the "
            "frames after two start-up ones; the floor is the same deck "
            "with the sources at 1e-3, which shows the simulator's own "
            "frame-to-frame scatter.", ""]
        with open(os.path.join(ROOT, a.md), "w") as f:
            f.write("\n".join(head + rep) + "\n")
    return rep


def git_head():
    p = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise TnoiseError("git rev-parse failed")
    return p.stdout.strip()


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as exc:
        print(f"tnoise: error: {exc}", file=sys.stderr)
        sys.exit(1)
