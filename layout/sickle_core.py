"""sickle_core layout: op-amp, S3, SP and bias, drawn with klayout.db.

Run with $PYTHON_EXE (make layout). Writes build/layout/sickle_core.gds and
doc/sickle_core_layout.png. Devices are rows of fingers; every diffusion and
gate column drops a first-metal stub into a channel of second-metal tracks,
one track a net; third-metal risers join channels.
"""
import os
import sys

import klayout.db as db

# Device sizes: one row a schematic device (finger width wf = W / nf, um).
# Layout-only dummies take the size of the device they flank.
SIZES = {
    # sickle_opamp
    "opamp.M1": dict(m="nfet_01v8_lvt", L=2.0, wf=7.0, nf=4),
    "opamp.M2": dict(m="nfet_01v8_lvt", L=2.0, wf=7.0, nf=4),
    "opamp.MC1": dict(m="nfet_01v8_lvt", L=0.5, wf=7.0, nf=4),
    "opamp.MC2": dict(m="nfet_01v8_lvt", L=0.5, wf=7.0, nf=4),
    "opamp.MCB": dict(m="nfet_01v8_lvt", L=6.0, wf=1.0, nf=1),
    "opamp.MCP": dict(m="pfet_01v8", L=2.0, wf=8.0, nf=1),
    "opamp.M3": dict(m="pfet_01v8_lvt", L=2.0, wf=9.0, nf=8),
    "opamp.M4": dict(m="pfet_01v8_lvt", L=2.0, wf=9.0, nf=8),
    "opamp.M5": dict(m="nfet_01v8", L=2.0, wf=8.0, nf=6),
    "opamp.M6": dict(m="pfet_01v8_lvt", L=1.0, wf=12.0, nf=28),
    "opamp.M7": dict(m="nfet_01v8", L=2.0, wf=8.0, nf=30),
    "opamp.M8": dict(m="pfet_01v8_lvt", L=0.5, wf=12.0, nf=8),
    "opamp.MR6": dict(m="pfet_01v8_lvt", L=1.0, wf=5.6, nf=2),
    "opamp.MR8": dict(m="pfet_01v8_lvt", L=0.5, wf=8.0, nf=2),
    "opamp.MR9": dict(m="nfet_01v8", L=2.0, wf=8.0, nf=1),
    "opamp.CC": dict(w=26.78, l=26.78, n=2),            # two MIM units
    "opamp.PD5": dict(m="pfet_01v8_hvt", L=0.15, wf=1.0, nf=1),   # N1 to VDD on PDB
    "opamp.PD6": dict(m="nfet_01v8", L=0.15, wf=0.42, nf=1),      # VCAS to VSS on PD
    # sickle_bias (folded-cascode VCM buffer)
    "bias.MB":  dict(m="nfet_01v8", L=2.0, wf=8.0, nf=1),
    "bias.MC1": dict(m="nfet_01v8", L=20.0, wf=20.0, nf=1),
    "bias.MA1": dict(m="nfet_01v8_lvt", L=2.0, wf=8.0, nf=2),
    "bias.MA2": dict(m="nfet_01v8_lvt", L=2.0, wf=8.0, nf=2),
    "bias.MA5": dict(m="nfet_01v8", L=2.0, wf=8.0, nf=1),
    "bias.MP1": dict(m="pfet_01v8", L=2.0, wf=8.0, nf=4),
    "bias.MP2": dict(m="pfet_01v8", L=2.0, wf=8.0, nf=4),
    "bias.MC3": dict(m="pfet_01v8_lvt", L=1.0, wf=8.0, nf=2),
    "bias.MC4": dict(m="pfet_01v8_lvt", L=1.0, wf=8.0, nf=2),
    "bias.MN1": dict(m="nfet_01v8", L=2.0, wf=8.0, nf=1),
    "bias.MN2": dict(m="nfet_01v8", L=2.0, wf=8.0, nf=1),
    "bias.MB1": dict(m="nfet_01v8", L=2.0, wf=8.0, nf=1),
    "bias.MPB": dict(m="pfet_01v8", L=2.0, wf=8.0, nf=4),
    "bias.MB2": dict(m="nfet_01v8", L=2.0, wf=4.0, nf=1),
    "bias.MPC": dict(m="pfet_01v8_lvt", L=2.0, wf=2.4, nf=1),
    "bias.MC2": dict(m="nfet_01v8", L=20.0, wf=20.0, nf=1),
    "bias.MP3": dict(m="pfet_01v8", L=2.0, wf=8.0, nf=4),
    "bias.MN":  dict(m="nfet_01v8", L=2.0, wf=8.0, nf=1),
    "bias.PD0": dict(m="nfet_01v8", L=0.15, wf=0.42, nf=1),       # power-down pulls
    "bias.PD1": dict(m="nfet_01v8", L=0.15, wf=0.42, nf=1),
    "bias.PD2": dict(m="nfet_01v8", L=0.15, wf=0.42, nf=1),
    "bias.PD3": dict(m="pfet_01v8_hvt", L=0.15, wf=1.0, nf=1),
    "bias.PD4": dict(m="pfet_01v8_hvt", L=0.15, wf=0.42, nf=1),
    "bias.RF":  dict(w=0.69, l=10.0),
    "bias.RV1": dict(w=0.69, l=24.0),
    "bias.RV2": dict(w=0.69, l=24.0),
    "bias.RV3": dict(w=0.69, l=24.0),
    # sickle_swx (SPC, SPI): the chains' inverter PFETs are HVT, the TG's not
    "swx.I0P": dict(m="pfet_01v8_hvt", L=0.15, wf=1.4, nf=1),
    "swx.I0N": dict(m="nfet_01v8", L=0.15, wf=0.5, nf=1),
    "swx.I1P": dict(m="pfet_01v8_hvt", L=0.15, wf=1.4, nf=1),
    "swx.I1N": dict(m="nfet_01v8", L=0.15, wf=0.5, nf=1),
    "swx.I2P": dict(m="pfet_01v8_hvt", L=0.15, wf=4.2, nf=1),
    "swx.I2N": dict(m="nfet_01v8", L=0.15, wf=1.5, nf=1),
    "swx.I3P": dict(m="pfet_01v8_hvt", L=0.15, wf=2.8, nf=1),
    "swx.I3N": dict(m="nfet_01v8", L=0.15, wf=1.0, nf=1),
    "swx.TGN": dict(m="nfet_01v8", L=0.15, wf=2.0, nf=1),
    "swx.TGP": dict(m="pfet_01v8", L=0.15, wf=2.0, nf=1),
    "swx.MP": dict(m="pfet_01v8_lvt", L=0.35, wf=6.5, nf=2),
    "swx.MN": dict(m="nfet_01v8_lvt", L=0.15, wf=4.0, nf=2),
    "swx.DP": dict(m="pfet_01v8_lvt", L=0.35, wf=6.5, nf=1),
    "swx.DN": dict(m="nfet_01v8_lvt", L=0.15, wf=4.0, nf=1),
    # sickle_s3 (S3, PFET only)
    "s3.I0P":  dict(m="pfet_01v8_hvt", L=0.15, wf=1.4, nf=1),
    "s3.I0N":  dict(m="nfet_01v8", L=0.15, wf=0.5, nf=1),
    "s3.I1P":  dict(m="pfet_01v8_hvt", L=0.15, wf=1.4, nf=1),
    "s3.I1N":  dict(m="nfet_01v8", L=0.15, wf=0.5, nf=1),
    "s3.I2P":  dict(m="pfet_01v8_hvt", L=0.15, wf=4.2, nf=1),
    "s3.I2N":  dict(m="nfet_01v8", L=0.15, wf=1.5, nf=1),
    "s3.I3P":  dict(m="pfet_01v8_hvt", L=0.15, wf=2.8, nf=1),
    "s3.I3N":  dict(m="nfet_01v8", L=0.15, wf=1.0, nf=1),
    "s3.TGN":  dict(m="nfet_01v8", L=0.15, wf=2.0, nf=1),
    "s3.TGP":  dict(m="pfet_01v8", L=0.15, wf=2.0, nf=1),
    "s3.MP":   dict(m="pfet_01v8_lvt", L=0.35, wf=8.0, nf=2),
    "s3.DP":   dict(m="pfet_01v8_lvt", L=0.35, wf=8.0, nf=1),
    "s3.MF":   dict(m="nfet_01v8_lvt", L=0.15, wf=4.0, nf=1),
    "s3.MWS":  dict(m="pfet_01v8", L=0.15, wf=0.42, nf=1),
    "s3.CW":   dict(m="nfet_01v8", L=20.0, wf=10.0, nf=2),  # two 10 um fingers: W 20 under S3, SPC
    # sickle_core: FOL inverter for SP's VCM half; PD inverter (PDB)
    "core.IFP": dict(m="pfet_01v8", L=0.15, wf=0.84, nf=1),
    "core.IFN": dict(m="nfet_01v8", L=0.15, wf=0.42, nf=1),
    "core.IDP": dict(m="pfet_01v8_hvt", L=0.15, wf=0.84, nf=1),
    "core.IDN": dict(m="nfet_01v8", L=0.15, wf=0.42, nf=1),
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "hvtp": (78, 44), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13), "li_t": (67, 5), "m1_t": (68, 5), "m2_t": (69, 5),
    "m3_t": (70, 5), "m4_t": (71, 5),
}
SDW = 0.29      # diffusion column between gates: 0.17 contact + 2 x 0.06
TRK = 0.6       # channel track pitch (second metal 0.3 wide)


def g5(v):
    """Snap to the 5 nm grid."""
    return round(v / 0.005) * 0.005


class Chan:
    """A channel: horizontal second-metal tracks, one a net, bottom to top."""

    def __init__(self, lay, y0, nets):
        self.lay, self.nets = lay, list(nets)
        self.y = {n: g5(y0 + 0.3 + i * TRK) for i, n in enumerate(self.nets)}
        self.xs = {n: [] for n in self.nets}
        self.top = y0 + 0.3 + len(self.nets) * TRK
        lay.chans.append(self)

    def hit(self, net, x):
        self.xs[net].append(x)

    def draw(self):
        for n, xs in self.xs.items():
            if xs:
                y = self.y[n]
                self.lay.box("m2", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)


class Lay:
    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.idx = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.chans = []
        self.risers = []
        self.named = {}

    # -- shapes ---------------------------------------------------------
    def box(self, lay, x1, y1, x2, y2):
        b = db.Box(round(min(x1, x2) * 1000), round(min(y1, y2) * 1000),
                   round(max(x1, x2) * 1000), round(max(y1, y2) * 1000))
        self.top.shapes(self.idx[lay]).insert(b)

    def label(self, net, lay, x, y):
        self.top.shapes(self.idx[lay + "_t"]).insert(
            db.Text(net, db.Trans(round(x * 1000), round(y * 1000))))

    def cuts(self, lay, size, space, x1, y1, x2, y2):
        """An array of square cuts, centred in the box."""
        nx = max(1, int((x2 - x1 + space + 1e-6) // (size + space)))
        ny = max(1, int((y2 - y1 + space + 1e-6) // (size + space)))
        sx = g5(x1 + (x2 - x1 - nx * size - (nx - 1) * space) / 2)
        sy = g5(y1 + (y2 - y1 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x = sx + i * (size + space)
                y = sy + j * (size + space)
                self.box(lay, x, y, x + size, y + size)

    def hvtp(self, m, x0, y0, x1, y1):
        """HVT PFET: hvtp 0.18 past its diffusion. Magic wants its gate 0.36
        from any other PFET's gate and 0.74 from an LVT one: row() and
        chain() keep at least 0.88 and 1.68."""
        if m.endswith("hvt"):
            self.box("hvtp", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    def via1(self, x, y):
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # -- columns --------------------------------------------------------
    def sd_col(self, cx, y0, y1, net, side, chan):
        """Contacts on diffusion (or tap) y0..y1, a first-metal strip, and
        its stub to the net's track in the channel on `side`."""
        self.cuts("licon", 0.17, 0.17, cx - 0.085, y0 + 0.06, cx + 0.085, y1 - 0.06)
        self.box("li", cx - 0.085, y0 - 0.02, cx + 0.085, y1 + 0.02)
        self.cuts("mcon", 0.17, 0.19, cx - 0.085, y0 + 0.06, cx + 0.085, y1 - 0.06)
        ya, yb = y0 + 0.0, y1 - 0.0
        if chan is not None and net in chan.y:
            yt = chan.y[net]
            ya, yb = min(ya, yt - 0.17), max(yb, yt + 0.17)
            self.via1(cx, yt)
            chan.hit(net, cx)
        self.box("m1", cx - 0.13, ya, cx + 0.13, yb)

    def tap_col(self, x, y0, y1, net, kind, chan=None):
        """A vertical substrate (kind 'p') or well (kind 'n') tap, 0.41 wide."""
        self.box("tap", x, y0, x + 0.41, y1)
        imp = "psdm" if kind == "p" else "nsdm"
        self.box(imp, x - 0.125, y0 - 0.125, x + 0.535, y1 + 0.125)
        cx = x + 0.205
        self.cuts("licon", 0.17, 0.17, cx - 0.085, y0 + 0.12, cx + 0.085, y1 - 0.12)
        self.box("li", cx - 0.085, y0 + 0.04, cx + 0.085, y1 - 0.04)
        self.cuts("mcon", 0.17, 0.19, cx - 0.085, y0 + 0.12, cx + 0.085, y1 - 0.12)
        ya, yb = y0 + 0.06, y1 - 0.06
        if chan is not None:
            yt = chan.y[net]
            ya, yb = min(ya, yt - 0.17), max(yb, yt + 0.17)
            self.via1(cx, yt)
            chan.hit(net, cx)
        self.box("m1", cx - 0.13, ya, cx + 0.13, yb)
        return x + 0.41

    # -- transistor -----------------------------------------------------
    def mos(self, x0, y0, dev, sd, g, sdside, chans, gside=None, gext=0.3,
            far=None):
        """A row of fingers: diffusion nets sd (n+1), gate nets g (n).
        S/D stubs go to chans[sdside]; gates to a poly bar on gside (default
        the other side), whose first-metal bar drops one stub from its
        middle into chans[gside]. Gates on the stub side get one contact and
        stub each. far: {diffusion index: width}, an end
        diffusion drawn wider with its contacts at the outer edge, away from
        the neighbouring column. Returns the right edge of the diffusion."""
        m, L, wf = dev["m"], dev["L"], dev["wf"]
        n = len(g)
        assert len(sd) == n + 1
        far = far or {}
        other = "B" if sdside == "T" else "T"
        gside = gside or [other] * n
        ws = [far.get(i, SDW) for i in range(n + 1)]
        xs = [x0 + sum(ws[:i]) + i * L for i in range(n + 1)]
        x1 = xs[-1] + ws[-1]
        y1 = y0 + wf
        self.box("diff", x0, y0, x1, y1)
        # implant 0.275 past the ends, so islands 0.3 apart share one
        imp = "nsdm" if m.startswith("nfet") else "psdm"
        self.box(imp, x0 - 0.275, y0 - 0.125, x1 + 0.275, y1 + 0.125)
        if m.endswith("lvt"):
            self.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
        self.hvtp(m, x0, y0, x1, y1)
        for i, net in enumerate(sd):
            cx = xs[i] + SDW / 2
            if i in far and i == n:
                cx = xs[i] + ws[i] - SDW / 2
            self.sd_col(cx, y0, y1, net, sdside, chans.get(sdside))
        bars = {}
        for i, net in enumerate(g):
            gx = xs[i] + ws[i]
            s = gside[i]
            if s == "T":
                yc = y1 + gext + 0.185
                self.box("poly", gx, y0 - 0.13, gx + L, yc + 0.185)
            else:
                yc = y0 - gext - 0.185
                self.box("poly", gx, yc - 0.185, gx + L, y1 + 0.13)
            bars.setdefault((s, net), []).append(gx + L / 2)
        for (s, net), cxs in bars.items():
            yc = y1 + gext + 0.185 if s == "T" else y0 - gext - 0.185
            xa, xb = min(cxs), max(cxs)
            hl = max(L / 2, 0.135)
            self.box("poly", xa - hl, yc - 0.185, xb + hl, yc + 0.185)
            self.box("npc", xa - 0.185, yc - 0.185, xb + 0.185, yc + 0.185)
            for cx in cxs:
                self.box("licon", cx - 0.085, yc - 0.085, cx + 0.085, yc + 0.085)
                self.box("mcon", cx - 0.085, yc - 0.085, cx + 0.085, yc + 0.085)
            self.box("li", xa - 0.165, yc - 0.085, xb + 0.165, yc + 0.085)
            ch = chans.get(s)
            if s == sdside:
                # one pad and stub a gate, between the S/D strips
                for cx in cxs:
                    yt = ch.y[net]
                    self.box("m1", cx - 0.13, min(yc - 0.145, yt - 0.17),
                             cx + 0.13, max(yc + 0.145, yt + 0.17))
                    self.via1(cx, yt)
                    ch.hit(net, cx)
            else:
                self.box("m1", xa - 0.145, yc - 0.145, xb + 0.145, yc + 0.145)
                if ch is not None and net in ch.y:
                    cx = g5((xa + xb) / 2)
                    yt = ch.y[net]
                    self.box("m1", cx - 0.13, min(yc - 0.145, yt - 0.17),
                             cx + 0.13, max(yc + 0.145, yt + 0.17))
                    self.via1(cx, yt)
                    ch.hit(net, cx)
        return x1

    def riser(self, net, x, chans):
        """A third-metal riser at x joining the net's tracks in chans (a
        channel, or the name of one made later); drawn by finish()."""
        self.risers.append((net, x, chans))

    def finish(self):
        for net, x, chans in self.risers:
            # a channel, a channel's name, (channel, track key) or
            # (channel, height) for a riser's end with no via2
            cs = [(self.named[c], net) if isinstance(c, str) else
                  c if isinstance(c, tuple) else (c, net) for c in chans]
            ys = [k if isinstance(k, float) else c.y[k] for c, k in cs]
            self.box("m3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
            for c, k in cs:
                if not isinstance(k, float):      # a float: a bare height
                    self.via2(x, c.y[k])
                    c.hit(k, x)
        for c in self.chans:
            c.draw()

    def ring(self, xl, xr, y0, y1):
        """A substrate ring round a row whose end taps stand at xl and xr:
        the taps run from y0 to y1 + 0.41, and strips of tap and local
        interconnect at y0 and y1 (no first metal, so the stubs cross them)
        close it below and above, clear of the gate bars."""
        for y in (y1, y0):
            self.box("tap", xl, y, xr + 0.41, y + 0.41)
            self.box("psdm", xl - 0.125, y - 0.125, xr + 0.535, y + 0.535)
            self.cuts("licon", 0.17, 0.17, xl + 0.12, y + 0.12, xr + 0.29, y + 0.29)
            self.box("li", xl + 0.04, y + 0.12, xr + 0.37, y + 0.29)
        for x in (xl, xr):
            self.box("tap", x, y0, x + 0.41, y1 + 0.41)
            self.box("psdm", x - 0.125, y0 - 0.125, x + 0.535, y1 + 0.41 + 0.125)
            self.box("li", x + 0.12, y0 + 0.12, x + 0.29, y1 + 0.41 - 0.12)

    # -- precision poly resistor -----------------------------------------
    def res(self, x, y0, w, l, top, bot, chans):
        """res_high_po, vertical: heads of 2.16 um with 0.19 x 2.0 contacts;
        the drawn body (66/13) is l long, contact edge to contact edge. Top
        head stubs into chans['T'], bottom head into chans['B']."""
        hd = 2.16
        y1 = y0 + hd + (l - 0.16) + hd
        cx = x + w / 2
        self.box("poly", x, y0, x + w, y1)
        self.box("polyres", x, y0 + hd - 0.08, x + w, y1 - hd + 0.08)
        self.box("npc", x - 0.095, y0 - 0.095, x + w + 0.095, y1 + 0.095)
        ext = max(0.2, (1.27 - w) / 2)
        self.box("rpm", x - ext, y0 - 0.2, x + w + ext, y1 + 0.2)
        self.box("psdm", x - ext, y0 - 0.2, x + w + ext, y1 + 0.2)
        for ya, net, side in ((y0, bot, "B"), (y1 - hd, top, "T")):
            self.box("licon", cx - 0.095, ya + 0.08, cx + 0.095, ya + 2.08)
            self.box("li", cx - 0.175, ya, cx + 0.175, ya + hd)
            self.cuts("mcon", 0.17, 0.19, cx - 0.085, ya + 0.08, cx + 0.085, ya + 2.08)
            yt = chans[side].y[net]
            self.box("m1", cx - 0.13, min(ya + 0.02, yt - 0.17), cx + 0.13, max(ya + 2.14, yt + 0.17))
            self.via1(cx, yt)
            chans[side].hit(net, cx)
        return x + w

    # -- rows -----------------------------------------------------------
    def row(self, x0, y0, items, sdside, chans, well=None, gap=0.3):
        """Islands left to right, 0.3 apart (0.8 more where LVT meets another
        kind; an HVT island's hvtp stops 0.12 short of its neighbour). items: (dev, sd, g, kw), ('tap', net, height),
        ('res', dev, top net, bottom net) or ('gap', dx). well: the row's
        n-well net (its taps are then n-taps; the caller draws the well).
        Returns the right edge; self.islands keeps each device's left edge."""
        x = x0
        last = None
        self.islands, self.taps = [], []
        for it in items:
            if it[0] == "gap":
                x += it[1]
                continue
            if it[0] == "tap":
                kind = "n" if well else "p"
                wf = it[2] if len(it) > 2 else None
                h = wf or max(d[0]["wf"] for d in items if isinstance(d[0], dict) and "wf" in d[0])
                self.taps.append(x + 0.3)
                x = self.tap_col(x + 0.3, y0, y0 + h, it[1], kind,
                                 chans.get(sdside)) + gap + 0.3
                continue
            if it[0] == "res":
                _, d, top, bot = it
                x = self.res(x + 0.9, y0, d["w"], d["l"], top, bot, chans) + gap + 0.9
                continue
            dev, sd, g, kw = it
            vt = dev["m"].endswith("lvt")
            if last is not None and last != vt:
                x += 0.8          # LVT implant clear of the other kind
            last = vt
            self.islands.append(x)
            x = self.mos(x, y0, dev, sd, g, sdside, chans, **kw) + gap
        return x - gap


def dev(key, **over):
    d = dict(SIZES[key])
    d.update(over)
    return d


# ---------------------------------------------------------------------------
# Blocks. Each takes its origin and returns what the top level joins.

def chain(L, xi, yb, c, EN, E1, E2, E3, GP, GN, cgp, cht_nets=("VDD", "VSS"), ws=None):
    """The drive chain I0 to I3 and the always-on TG as stacked inverters:
    NFETs over cgp, PFETs 1.6 um above them; each gate is one poly line
    through both with its contact in the gap, each output one first-metal
    line from NFET to PFET, so the chain's nets stay a few um long. GP and
    GN drop into cgp. ws: S3's well net, which the well switch MWS (gate
    E1) ties to VDD from left of the chain's taps. The inverters' PFETs are
    HVT (hvtp over each), the TG's PFET between I2 and I3 regular; the PFETs
    stand on one baseline, so GN's line runs 0.8 um further up I3P than GP's
    up the TG's. Returns the EN and E3 channels in the gap, the channel
    above and the right edge."""
    G = 1.6
    cols = [  # (N device, P device, gate: (kind, net), in from, out)
        ("I0N", "I0P", EN, E1), ("I1N", "I1P", E1, E2), ("I2N", "I2P", E2, E3),
        ("TGN", "TGP", None, GP), ("I3N", "I3P", E3, GN)]
    wn = max(SIZES[c + n]["wf"] for n, _, _, _ in cols)
    wp = max(SIZES[c + q]["wf"] for _, q, _, _ in cols)
    ynt = yb + 0.9 + wn                   # NFET tops (the TG's tie pad below)
    ypb = ynt + G
    ym = ynt + 0.5                        # input contacts
    cge = Chan(L, ym - 0.3, [EN])         # EN track on the contacts' height
    ce3 = Chan(L, ym + 0.3, [E3])         # E3 past the TG's GP line
    cht = Chan(L, ypb + wp + 1.0, list(cht_nets))
    xw = xi - 0.9                         # MWS's diffusion, under lane 9
    if ws:
        # its S/D up to VDD and ws; its gate down to an E1 track under the
        # NFETs, which I0's output line reaches
        ce1 = Chan(L, ynt - 0.9, [E1])
        L.mos(xw, ypb, SIZES[c + "MWS"], ["VDD", ws], [E1], "T", {"T": cht, "B": ce1})
    x = L.tap_col(xi + 0.3, ynt - wn, ynt, "VSS", "p", cgp) + 0.6
    L.tap_col(xi + 0.3, ypb, ypb + wp, "VDD", "n", cht)
    prev = None
    for n, q, gin, out in cols:
        dn, dp = SIZES[c + n], SIZES[c + q]
        Lg = dn["L"]
        assert dp["L"] == Lg and dn["nf"] == dp["nf"] == 1
        w = 2 * SDW + Lg
        cs, co, gx = x + SDW / 2, x + SDW + Lg + SDW / 2, x + SDW
        for (y0, y1), imp in (((ynt - dn["wf"], ynt), "nsdm"), ((ypb, ypb + dp["wf"]), "psdm")):
            L.box("diff", x, y0, x + w, y1)
            L.box(imp, x - 0.275, y0 - 0.125, x + w + 0.275, y1 + 0.125)
        # I0P to I3P are HVT (their hvtp 0.41 clear of the TG's PFET gate)
        L.hvtp(dp["m"], x, ypb, x + w, ypb + dp["wf"])
        if gin is None:
            # the TG: its source column is E3, gates tied off through pads
            # under the NFET (to VDD in cgp) and over the PFET (to VSS)
            L.sd_col(cs, ynt - dn["wf"], ynt, E3, "B", None)
            L.sd_col(cs, ypb, ypb + dp["wf"], E3, "T", None)
            L.box("m1", cs - 0.13, ynt - 0.1, cs + 0.13, ypb + 0.1)
            L.box("m1", prev - 0.13, ym - 0.145, cs + 0.13, ym + 0.145)
            for yc, net, ch, ye in ((ynt - dn["wf"] - 0.485, "VDD", cgp, ynt + 0.13),
                                    (ypb + dp["wf"] + 0.485, "VSS", cht, ypb - 0.13)):
                # the gate from its pad across its own device only
                L.box("poly", gx, min(ye, yc - 0.185), gx + Lg, max(ye, yc + 0.185))
                L.box("poly", cs - 0.135, yc - 0.185, gx + Lg, yc + 0.185)
                L.box("npc", cs - 0.185, yc - 0.185, cs + 0.185, yc + 0.185)
                L.box("licon", cs - 0.085, yc - 0.085, cs + 0.085, yc + 0.085)
                L.box("li", cs - 0.085, yc - 0.175, cs + 0.085, yc + 0.175)
                L.box("mcon", cs - 0.085, yc - 0.085, cs + 0.085, yc + 0.085)
                yt = ch.y[net]
                L.box("m1", cs - 0.13, min(yc - 0.16, yt - 0.17), cs + 0.13, max(yc + 0.16, yt + 0.17))
                L.via1(cs, yt)
                ch.hit(net, cs)
        else:
            L.sd_col(cs, ynt - dn["wf"], ynt, "VSS", "B", cgp)
            L.sd_col(cs, ypb, ypb + dp["wf"], "VDD", "T", cht)
            # one gate line through both, its contact in the gap
            L.box("poly", gx, ynt - dn["wf"] - 0.13, gx + Lg, ypb + dp["wf"] + 0.13)
            L.box("poly", cs - 0.135, ym - 0.185, gx + Lg, ym + 0.185)
            L.box("npc", cs - 0.185, ym - 0.185, cs + 0.185, ym + 0.185)
            L.box("licon", cs - 0.085, ym - 0.085, cs + 0.085, ym + 0.085)
            L.box("li", cs - 0.085, ym - 0.175, cs + 0.085, ym + 0.175)
            L.box("mcon", cs - 0.085, ym - 0.085, cs + 0.085, ym + 0.085)
            L.box("m1", cs - 0.13, ym - 0.16, cs + 0.13, ym + 0.16)
            if gin == EN:
                L.via1(cs, ym)
                cge.hit(EN, cs)
            elif gin == E3 and n == "I3N":
                L.box("m1", cs - 0.13, ym - 0.16, cs + 0.13, ce3.y[E3] + 0.17)
                L.via1(cs, ce3.y[E3])
                ce3.hit(E3, cs)
            else:
                L.box("m1", prev - 0.13, ym - 0.145, cs + 0.13, ym + 0.145)
        # the output line, NFET to PFET, into cgp if GP or GN
        for y0, y1 in ((ynt - dn["wf"], ynt), (ypb, ypb + dp["wf"])):
            L.cuts("licon", 0.17, 0.17, co - 0.085, y0 + 0.06, co + 0.085, y1 - 0.06)
            L.box("li", co - 0.085, y0 - 0.02, co + 0.085, y1 + 0.02)
            L.cuts("mcon", 0.17, 0.19, co - 0.085, y0 + 0.06, co + 0.085, y1 - 0.06)
        ya = ynt - dn["wf"]
        for ch in (cgp, ce1 if ws else None):
            if ch is not None and out in ch.y:
                ya = ch.y[out] - 0.17
                L.via1(co, ch.y[out])
                ch.hit(out, co)
        L.box("m1", co - 0.13, ya, co + 0.13, ypb + dp["wf"])
        if out == E3:
            L.via1(co, ce3.y[E3])
            ce3.hit(E3, co)
        prev = co
        x += w + 0.3
    x += 0.3
    L.tap_col(x, ynt - wn, ynt, "VSS", "p", cgp)
    xe = L.tap_col(x, ypb, ypb + wp, "VDD", "n", cht)
    L.box("nwell", xw - 0.2 if ws else xi + 0.1, ypb - 0.2, xe + 0.2, ypb + wp + 0.4)
    return cge, cht, xe


def swx(L, x0, ymid, p, A, X, EN, bus, cell="swx", FOL=None):
    """A summing-node switch: sickle_swx (SP's halves) or sickle_s3 (S3,
    cell="s3": PFET main and dummy in a well of their own on VW, the
    follower NFET gated by FOL, the well switch MWS and CW). p: prefix of
    its inner nets. Main devices in two rows, X in the mains' centre
    diffusion; the drive chain stacked above them at the left; risers in a
    lane at the left edge. Returns the X jumper and the channels."""
    E1, E2, E3, GP, GN = (p + n for n in ("E1", "E2", "E3", "GP", "GN"))
    s3 = cell == "s3"
    VW = p + "VW"
    wn = VW if s3 else "VDD"      # the main PFETs' well
    c = cell + "."
    lane = [x0 + 0.4 + i * 0.8 for i in range(10)]
    xi = x0 + 0.4 + 10 * 0.8
    gn_nets = [FOL] if cell == "s3" else [GP, GN]
    nk = ("MF",) if cell == "s3" else ("MN", "DN")
    hn = max(SIZES[c + k]["wf"] for k in nk)
    # placed so that the X tracks straddle ymid (the pair's X bar)
    y0 = g5(ymid - 1.95 - 0.4 - hn - 0.9 - (0.3 + len(gn_nets) * TRK))
    cgn = Chan(L, y0, gn_nets)
    yn = cgn.top + 0.9
    # X's tracks meet in the middle, a rail beside each; A's lie far off
    cxn = Chan(L, yn + hn + 0.4, [A, "VSS", X])
    Ar = A + "@r"        # the main PFET's right-hand A column: a pad
    # a VSS track shields X's PFET-side track from VDD's (X floats in AMP:
    # VDD coupled onto it is supply ripple at the output); S3's VW in its
    # place, which the well's taps drop into
    cxp = Chan(L, cxn.top, [X, "VSS", wn, A, Ar])
    yp = cxp.top + 0.4
    hp = max(SIZES[c + k]["wf"] for k in ("MP", "DP"))
    cgp = Chan(L, yp + hp + 0.9, [GP, GN, "VSS", "VDD"])
    if s3:
        cge, cht, xc = chain(L, xi, cgp.top, c, EN, E1, E2, E3, GP, GN, cgp,
                             ("VDD", "VSS", VW), ws=VW)
    else:
        cge, cht, xc = chain(L, xi, cgp.top, c, EN, E1, E2, E3, GP, GN, cgp)
    # A's contacts at the far edges of wide end diffusions, and no A track
    # across an X stub: X to A (OUT in the stage) adds to Cf (review R8)
    FAR = 1.0
    main_p = [(dev(c + "MP"), [A, X, Ar], [GP, GP], dict(far={0: FAR, 2: FAR})),
              (dev(c + "DP"), [X, X], [GN], {})]
    if cell == "s3":
        main_n = [(dev(c + "MF"), [A, X], [FOL], dict(far={0: FAR}))]
    else:
        main_n = [(dev(c + "DN"), [X, X], [GP], {}),
                  (dev(c + "MN"), [A, X, A], [GN, GN], {})]
    ch_n = {"T": cxn, "B": cgn}
    ch_p = {"B": cxp, "T": cgp}
    xm = xc + 0.6                 # main devices right of the chain
    # the dummy's X columns kept clear of the main's A column; S3's well is
    # 7.5 um under the chain's VDD well
    xe = L.row(xm, yp, [("tap", wn, hp)] + main_p[:1] + [("gap", 2.0)]
               + main_p[1:] + [("tap", wn, hp)], "B", ch_p, well=wn)
    x_mp = L.islands[-2]
    L.box("nwell", xm + 0.1, yp - 0.4, xe + 0.2, yp + hp + 0.4)
    xe2 = L.row(xm, yn, [("tap", "VSS", hn)] + main_n + [("tap", "VSS", hn)], "T", ch_n)
    xe = max(xe, xe2)
    # risers to the bus, and GP, GN down to the NFET mains
    L.riser(EN, lane[0], [cge, bus])
    L.riser("VDD", lane[1], ([] if s3 else [cxp]) + [cgp, cht, bus])
    if s3:
        cws, cwv = cw(L, xe, bus, VW)
        L.riser("VSS", lane[2], [cws, cxn, cxp, cgp, cht, bus])
        L.riser(FOL, lane[3], [cgn, bus])
        # VW: CW's track to MWS in lane 8, and to the taps' track past the
        # chain, where it runs beside A's for 2 um only
        L.riser(VW, lane[8], [cwv, cht])
        L.riser(VW, xc + 0.3, [cwv, cxp])
    else:
        L.riser("VSS", lane[2], [cxn, cxp, cgp, cht, bus])
        L.riser(GP, lane[3], [cgn, cgp])
        L.riser(GN, lane[4], [cgn, cgp])
    # A: the main's right-hand column rises over its own diffusion to a
    # fourth-metal bridge above the block, back to A's riser in the lane;
    # so no OUTS metal crosses or runs beside X (review R8)
    yb4 = cht.top + 0.4
    mp = SIZES[c + "MP"]
    x_ar = x_mp + 2 * FAR + 2 * mp["L"] + SDW - SDW / 2
    L.riser(A, lane[5], [cxn, cxp, bus, (cht, yb4)])
    L.riser(A, x_ar, [(cxp, Ar), (cht, yb4)])
    for x in (lane[5], x_ar):
        L.box("via3", x - 0.1, yb4 - 0.1, x + 0.1, yb4 + 0.1)
    L.box("m4", lane[5] - 0.3, yb4 - 0.3, x_ar + 0.3, yb4 + 0.3)
    # X: both tracks run right to a first-metal jumper past the islands
    xj = xe + 0.6
    for ch in (cxn, cxp):
        ch.hit(X, xj)
        L.via1(xj, ch.y[X])
    cxp.hit("VSS", xj)
    L.box("m1", xj - 0.13, cxn.y[X] - 0.17, xj + 0.13, cxp.y[X] + 0.17)
    return dict(x1=xj + 0.3, ymid=(cxn.y[X] + cxp.y[X]) / 2, xj=xj,
                lane=lane, chans=(cgn, cxn, cxp, cgp), top=yb4 + 0.3)


def cw(L, xr, bus, VW):
    """S3's CW: VW's 20 x 20 um gate in two fingers, right edge at xr, under
    S3 and SPC over the bus, in a substrate ring. S/D and taps drop into a
    VSS track under it, the gate into a VW track above. Returns both."""
    d = dev("s3.CW")
    cws = Chan(L, bus.top, ["VSS"])
    y0 = cws.top + 1.4
    y1 = y0 + d["wf"]
    cwv = Chan(L, y1 + 1.5, [VW])
    w = d["nf"] * d["L"] + (d["nf"] + 1) * SDW
    L.row(xr - w - 2.32, y0, [("tap", "VSS", d["wf"]),
                              (d, ["VSS"] * (d["nf"] + 1), [VW] * d["nf"], {}),
                              ("tap", "VSS", d["wf"])], "B", {"B": cws, "T": cwv})
    xl, xr = L.taps[0], L.taps[-1]
    L.ring(xl, xr, y0 - 1.1, y1 + 1.0)
    # a first-metal VSS plate over the gate shields VW from S3's risers
    L.box("m1", xl + 0.075, y0, xr + 0.335, y1)
    return cws, cwv


# the channels under and over the tail row and under the lower pair row,
# bottom to top
M5G = ["NB", "PD"]
M5S = ["VSS", "TL", "VCAS"]
P2S = ["N1", "N0", "D2", "D1", "INP", "TL", "VSS"]


def pair_ymid(yb):
    """The height of the pair's X bar above the column's foot yb."""
    h5 = max(SIZES["opamp.M5"]["wf"], SIZES["opamp.MCB"]["wf"])
    return (yb + 0.3 + len(M5G) * TRK + 0.9 + h5 + 0.4 + 0.6 + len(M5S + P2S) * TRK + 0.9
            + SIZES["opamp.M1"]["wf"] + 0.535)


def pair_column(L, x0, yb, bus):
    """Tail M5 with the cascode's bias diode MCB; the pair M1/M2 in two rows
    (ABBA over BAAB), X gates on one poly bar between the rows, in a
    substrate ring; beside it the cascodes MC1/MC2 the same way (ABBA over
    BAAB, VCAS gates on one bar); the mirror M3/M4 in two rows (ABBAABBA
    over BAABBAAB, N0 gates on one bar) with MCP. Every matched row ends in
    a dummy of its own kind with all four terminals on its rail, then a tap.
    The power-down pulls stand at the rows' ends by the devices of their
    nodes: XPD6 (VCAS) by MCB, XPD5 (N1) by MCP, their PD and PDB risers
    in the lane's far end, away from the X bar.
    Returns the X bar's y, its left end and the lane."""
    p1, p2 = dev("opamp.M1"), dev("opamp.M2")
    c1, c2 = dev("opamp.MC1"), dev("opamp.MC2")
    m3, m4 = dev("opamp.M3"), dev("opamp.M4")
    assert p1 == p2 and c1 == c2 and m3 == m4
    assert p1["nf"] == 4 and c1["nf"] == 4 and m3["nf"] == 8
    assert c1["wf"] == p1["wf"]          # cascode rows beside the pair's
    wp, hm = p1["wf"], m3["wf"]
    m5, mcb, mcp = dev("opamp.M5"), dev("opamp.MCB"), dev("opamp.MCP")
    h5 = max(m5["wf"], mcb["wf"])
    pd5, pd6 = dev("opamp.PD5"), dev("opamp.PD6")
    c_m5g = Chan(L, yb, M5G)
    y_m5 = c_m5g.top + 0.9
    c_m5s = Chan(L, y_m5 + h5 + 0.4, M5S)
    c_mid = Chan(L, c_m5s.top, P2S)
    y_p2 = c_mid.top + 0.9
    y_p1 = y_p2 + wp + 1.07
    ymid = y_p1 - 0.535
    assert abs(ymid - pair_ymid(yb)) < 1e-6
    # a bar's track just above the bar, so that its via sits on the bar
    vbar = Chan(L, ymid + 0.05 - 0.3, ["VCAS"])
    c_p1s = Chan(L, y_p1 + wp + 0.9, ["VSS", "INP", "TL", "D1", "D2", "N0", "N1"])
    # the mirror's own channels: no stub from above crosses one from below
    c_mirl = Chan(L, c_p1s.top, ["N0", "N1", "VDD"])
    y_m1 = c_mirl.top + 0.9
    y_m2 = y_m1 + hm + 1.07
    nbar = Chan(L, y_m2 - 0.535 + 0.05 - 0.3, ["N0"])
    c_mirs = Chan(L, y_m2 + hm + 0.4, ["N1", "N0", "VDD", "VCAS", "PB", "PDB"])
    # pair: nf/2 fingers of each device a row, cross-coupled; the first
    # stage's drains D1, D2 are the cascodes' sources, so no N0, N1 here
    dmy = ("VSS", "VSS")
    kw = dict(gside=["B", "T", "T", "B"], gext=0.35)
    dk = dict(gside=["T"], gext=0.35)
    xa = x0 + 0.6
    xe = L.row(xa, y_p1, [("tap", "VSS", wp), (p1, dmy, ["VSS"], dk),
                          (p1, ["D1", "TL", "D2", "TL", "D1"], ["X", "INP", "INP", "X"], kw),
                          (p1, dmy, ["VSS"], dk), ("tap", "VSS", wp)],
               "T", {"T": c_p1s})
    xbar = L.islands[1] + SDW + p1["L"] / 2      # first X gate's contact
    dk = dict(gside=["B"], gext=0.35)
    L.row(xa, y_p2, [("tap", "VSS", wp), (p1, dmy, ["VSS"], dk),
                     (p1, ["D2", "TL", "D1", "TL", "D2"], ["INP", "X", "X", "INP"], kw),
                     (p1, dmy, ["VSS"], dk), ("tap", "VSS", wp)],
          "B", {"B": c_mid})
    # guard ring: the end taps run through the gap between the rows
    xr = L.taps[-1]
    L.ring(L.taps[0], xr, y_p2 - 1.43, y_p1 + wp + 1.02)
    # cascodes right of the ring: the two devices share no diffusion, so
    # ABBA is three islands, A | BB | A (each device has one single and one
    # double island over the two rows). Dummies' S/D columns are widened
    # so that their gate pads fit between the stubs at L 0.5
    xc = xr + 0.41 + 0.6
    ck = dict(gext=0.35)
    for y, side, chans, isl in (
            (y_p1, "T", {"T": c_p1s, "B": vbar},
             [(c1, ["N0", "D1"]), (c2, ["D2", "N1", "D2"]), (c1, ["D1", "N0"])]),
            (y_p2, "B", {"B": c_mid, "T": vbar},
             [(c2, ["N1", "D2"]), (c1, ["D1", "N0", "D1"]), (c2, ["D2", "N1"])])):
        dkc = dict(gside=[side], gext=0.35, far={0: 0.35, 1: 0.35})
        items = ([(c1, dmy, ["VSS"], dkc)]
                 + [(d, sd, ["VCAS"] * (len(sd) - 1), ck) for d, sd in isl]
                 + [(c1, dmy, ["VSS"], dkc), ("tap", "VSS", wp)])
        xe = max(xe, L.row(xc, y, items, side, chans))
    # tail under the pair, and MCB: VCAS = V(TL) + Vgs(MCB)
    xe = max(xe, L.row(xa + 2.0, y_m5, [
        ("tap", "VSS", h5), (m5, ["VSS", "TL"] * (m5["nf"] // 2) + ["VSS"], ["NB"] * m5["nf"], {}),
        (mcb, ["TL", "VCAS"], ["VCAS"], dict(gside=["T"])),
        (pd6, ["VCAS", "VSS"], ["PD"], {}), ("tap", "VSS", h5)],
        "T", {"T": c_m5s, "B": c_m5g}))
    # mirror: M3 (A, drain N0) and M4 (B) share sources; their gates on the
    # N0 bar between the rows; MCP (VCAS from PB) at the upper row's end,
    # then XPD5, its gate up to PDB between S/D columns set wide apart
    seqa = ["N0", "VDD", "N1", "VDD"] * 2 + ["N0"]      # ABBAABBA
    seqb = ["N1", "VDD", "N0", "VDD"] * 2 + ["N1"]      # BAABBAAB
    mk = dict(gext=0.35)
    vd = ("VDD", "VDD")
    xm = L.row(xa, y_m1, [("tap", "VDD", hm), (m3, vd, ["VDD"], dict(gside=["B"])),
                          (m3, seqa, ["N0"] * 8, mk), (m3, vd, ["VDD"], dict(gside=["B"])),
                          ("tap", "VDD", hm)],
               "B", {"B": c_mirl, "T": nbar}, well="VDD")
    xm = max(xm, L.row(xa, y_m2, [("tap", "VDD", hm), (m3, vd, ["VDD"], dict(gside=["T"])),
                                  (m3, seqb, ["N0"] * 8, mk), (m3, vd, ["VDD"], dict(gside=["T"])),
                                  ("tap", "VDD", hm),
                                  (mcp, ["VDD", "VCAS"], ["PB"], dict(gside=["T"])),
                                  (pd5, ["VDD", "N1"], ["PDB"],
                                   dict(gside=["T"], far={0: 0.5, 1: 0.5})),
                                  ("tap", "VDD", hm)],
                       "T", {"T": c_mirs, "B": nbar}, well="VDD"))
    L.box("nwell", xa + 0.1, y_m1 - 0.5, xm + 0.2, y_m2 + hm + 0.4)
    x = max(xe, xm) + 1.0
    lane = {}
    for n, cs in (("TL", [c_m5s, c_mid, c_p1s]), ("D1", [c_mid, c_p1s]), ("D2", [c_mid, c_p1s]),
                  ("VCAS", [c_m5s, vbar, c_mirs]), ("N0", [c_mid, c_p1s, c_mirl, nbar, c_mirs]),
                  ("N1", [c_mid, c_p1s, c_mirl, c_mirs, "busT"]), ("INP", [c_mid, c_p1s, bus]),
                  ("VSS", [c_m5s, c_mid, c_p1s, bus]), ("NB", [c_m5g, bus]), ("PB", [c_mirs, bus]),
                  ("VDD", [c_mirl, c_mirs, bus, "busT"]), ("PDB", [c_mirs, bus]),
                  ("PD", [c_m5g, bus])):
        lane[n] = x
        L.riser(n, x, cs)
        x += 0.8
    return dict(ymid=ymid, xbar=xbar, x1=x - 0.2, top=c_mirs.top)


def output_column(L, x0, yb, bus):
    """Sink M7 in two NFET rows, gates facing on one NB channel, with the
    replica sink MR9; M6 with the replica MR6 in the VDD well, MR8 and
    Rz = M8 in wells of their own sources (R1, N1)."""
    m7, m6, r9 = dev("opamp.M7"), dev("opamp.M6"), dev("opamp.MR9")
    r6, r8, m8 = dev("opamp.MR6"), dev("opamp.MR8"), dev("opamp.M8")
    assert m7["nf"] % 2 == 0
    h7 = max(m7["wf"], r9["wf"])
    c_m7a = Chan(L, yb, ["OUT", "VSS"])
    y7a = c_m7a.top + 0.4
    c_m7g = Chan(L, y7a + h7 + 0.9, ["NB"])
    y7b = c_m7g.top + 0.9
    # a rail between OUT and the Rz bias nodes RG, R1 (high impedance, so
    # OUT coupled onto them would move Rz)
    c_m7s = Chan(L, y7b + h7 + 0.4, ["OUT", "VSS", "RG"])
    c_m6g = Chan(L, c_m7s.top, ["N1", "R1", "RG"])
    y6 = c_m6g.top + 1.0
    h6 = max(m6["wf"], r6["wf"], r8["wf"], m8["wf"])
    c_m6s = Chan(L, y6 + h6 + 0.4, ["OUT", "VDD", "R1", "RG", "CC", "N1"])
    ch6 = {"T": c_m6s, "B": c_m6g}
    xa = x0 + 0.6

    def alt(n, a, b):
        return [a if i % 2 == 0 else b for i in range(n + 1)]

    # M7 (half a row) and M6 in islands of at most 8 and 14 fingers, a tap
    # between (every diffusion within 15 um of a tap)
    def islands(d, k, a, b, gate, tap):
        n = d["nf"]
        parts = [n // -(-n // k)] * (-(-n // k))
        for i in range(n - sum(parts)):
            parts[i] += 1
        out = []
        for p in parts:
            out += [(d, alt(p, a, b), [gate] * p, {}), ("tap", tap, h7 if tap == "VSS" else h6)]
        return out

    half = dict(m7, nf=m7["nf"] // 2)
    xe = L.row(xa, y7a, [("tap", "VSS", h7)] + islands(half, 8, "VSS", "OUT", "NB", "VSS"),
               "B", {"B": c_m7a, "T": c_m7g})
    xe = max(xe, L.row(xa, y7b, [("tap", "VSS", h7)] + islands(half, 8, "VSS", "OUT", "NB", "VSS")
                       + [(r9, ["VSS", "RG"], ["NB"], {}), ("tap", "VSS", h7)],
                       "T", {"T": c_m7s, "B": c_m7g}))
    x6 = L.row(xa, y6, [("tap", "VDD", h6)] + islands(m6, 14, "VDD", "OUT", "N1", "VDD")
               + [(r6, alt(r6["nf"], "VDD", "R1"), ["R1"] * r6["nf"], {}),
                  ("tap", "VDD", h6)], "T", ch6, well="VDD")
    L.box("nwell", xa + 0.1, y6 - 0.5, x6 + 0.2, y6 + h6 + 0.4)
    # MR8: well on R1
    xb = x6 + 0.2 + 1.4
    x8 = L.row(xb, y6, [("tap", "R1", h6), (r8, alt(r8["nf"], "RG", "R1"), ["RG"] * r8["nf"], {})],
               "T", ch6, well="R1")
    L.box("nwell", xb + 0.1, y6 - 0.5, x8 + 0.4, y6 + h6 + 0.4)
    # M8 (Rz): well on N1
    xc = x8 + 0.4 + 1.4
    xm8 = L.row(xc, y6, [("tap", "N1", h6), (m8, alt(m8["nf"], "CC", "N1"), ["RG"] * m8["nf"], {}),
                         ("tap", "N1", h6)], "T", ch6, well="N1")
    L.box("nwell", xc + 0.1, y6 - 0.5, xm8 + 0.2, y6 + h6 + 0.4)
    xr = max(xe, xm8) + 1.0
    lane = [xr + i * 0.8 for i in range(8)]
    L.riser("RG", lane[0], [c_m7s, c_m6g, c_m6s])
    L.riser("R1", lane[1], [c_m6g, c_m6s])
    L.riser("N1", lane[2], [c_m6g, c_m6s, "busT"])
    L.riser("VSS", lane[3], [c_m7a, c_m7s, bus])
    L.riser("NB", lane[4], [c_m7g, bus])
    L.riser("VDD", lane[5], [c_m6s, "busT"])
    L.riser("OUT", lane[7], [c_m7a, c_m7s, c_m6s])      # nearest the MIM
    return dict(x1=lane[7] + 2.0, top=c_m6s.top, out=(lane[7], c_m7s.y["OUT"], c_m6s.y["OUT"]),
                cc=c_m6s, cc_x=lane[6])


def mim(L, x0, y0, out_x, cc_chan, cc_x):
    """Cc: MIM units stacked, top plates (capm, first terminal) on CC through
    fourth metal, bottom plates one third-metal plate on OUT."""
    c = SIZES["opamp.CC"]
    w, l, n = c["w"], c["l"], c["n"]
    m = 0.6                       # third metal past capm
    ys = [y0 + m + i * (l + 1.2) for i in range(n)]
    top = ys[-1] + l + m
    L.box("m3", x0, y0, x0 + w + 2 * m, top)
    for y in ys:
        L.box("capm", x0 + m, y, x0 + m + w, y + l)
        L.cuts("via3", 0.2, 0.2, x0 + m + 0.4, y + 0.4, x0 + m + w - 0.4, y + l - 0.4)
        L.box("m4", x0 + m + 0.2, y + 0.2, x0 + m + w - 0.2, y + l - 0.2)
    # fourth metal: a bar joining the top plates, a spine out to CC's stack
    L.box("m4", x0 + m + 0.2, ys[0] + 0.2, x0 + m + 2.0, ys[-1] + l - 0.2)
    yc = cc_chan.y["CC"]
    assert ys[0] + 0.5 < yc < ys[-1] + l - 0.5
    L.box("m4", cc_x - 0.3, yc - 0.5, x0 + m + 1.0, yc + 0.5)
    L.riser("CC", cc_x, [cc_chan])
    L.box("m3", cc_x - 0.3, yc - 0.3, cc_x + 0.3, yc + 0.3)
    L.box("via3", cc_x - 0.1, yc - 0.1, cc_x + 0.1, yc + 0.1)
    # OUT: the bottom plate runs left to the output column's OUT riser
    x, ya, yb = out_x
    L.box("m3", x - 0.2, ya - 0.2, x0 + 0.1, ya + 1.0)
    return x0 + w + 2 * m, top


def rows_block(L, x0, y0, rows, bus, bus_nets):
    """A generic block: rows bottom to top, each (items, 'n' or 'p'); an NFET
    row has its S/D stubs up and gates down, a PFET row (in a VDD well) the
    reverse. Each row gets a one-sided channel below and above, and every
    net that two channels or the bus share a riser in a lane at the left.
    Returns the right edge and the top."""
    def nets(items, part):
        out = []
        for it in items:
            if it[0] == "tap":
                got = [it[1]] if part == "sd" else []
            elif it[0] == "res":
                got = [it[2]] if part == "sd" else [it[3]]
            elif it[0] == "gap":
                got = []
            else:
                got = list(it[1]) if part == "sd" else list(it[2])
            out += [n for n in got if n not in out]
        return out

    def height(items):
        return max(it[1]["l"] + 4.16 if it[0] == "res" else it[0]["wf"]
                   for it in items if it[0] not in ("tap", "gap"))

    groups = []
    for items, kind in rows:
        below, above = ("g", "sd") if kind == "n" else ("sd", "g")
        groups += [nets(items, below), nets(items, above)]
    shared = []
    for n in [n for g in groups for n in g] + list(bus_nets):
        if n not in shared and (sum(n in g for g in groups) > 1 or n in bus_nets):
            shared.append(n)
    lane = {n: x0 + 0.4 + i * 0.8 for i, n in enumerate(shared)}
    xi = x0 + 0.4 + len(shared) * 0.8
    chans, y, xe = [], y0, x0
    for i, (items, kind) in enumerate(rows):
        h = height(items)
        cb = Chan(L, y, groups[2 * i])
        yr = cb.top + (0.9 if kind == "n" else 0.4)
        ca = Chan(L, yr + h + (0.4 if kind == "n" else 0.9), groups[2 * i + 1])
        items = [("tap", it[1], h) if it[0] == "tap" else it for it in items]
        if kind == "n":
            xe = max(xe, L.row(xi, yr, items, "T", {"T": ca, "B": cb}))
        else:
            xr = L.row(xi, yr, items, "B", {"B": cb, "T": ca}, well="VDD")
            L.box("nwell", xi + 0.1, yr - 0.4, xr + 0.2, yr + h + 0.4)
            xe = max(xe, xr)
        chans += [cb, ca]
        y = ca.top
    for n, x in lane.items():
        cs = [c for c, g in zip(chans, groups) if n in g]
        if n in bus_nets:
            cs.append(bus)
        L.riser(n, x, cs)
    return xe + 0.6, y


def bias(L, x0, y0, bus):
    """sickle_bias: chain RF, RV1 to RV3 and MB; VR filter MC1; folded-cascode
    VCM buffer; NB diode MN; VCM decoupling MC2. The power-down pulls stand
    beside the device of the node each pulls: XPD0 by MB (NB0), XPD2 by MN2
    (VCM), XPD1 by MN (NB) on PD; XPD3 by MP3 (PB) and XPD4 by MPC (PC) on
    PDB, whose track tops the PFET row's gate channel."""
    d = dev
    caps = [("tap", "VSS"),
            ("res", d("bias.RF"), "IBIAS", "VR"),
            ("res", d("bias.RV1"), "RV1", "VR"),
            ("res", d("bias.RV2"), "RV1", "RV2"),
            ("res", d("bias.RV3"), "NB0", "RV2"),
            ("tap", "VSS"),
            (d("bias.MC1"), ["VSS", "VSS"], ["VR"], {}),
            ("tap", "VSS"),
            (d("bias.MC2"), ["VSS", "VSS"], ["VCM"], {}),
            ("tap", "VSS")]
    nrow = [("tap", "VSS"),
            (d("bias.MB"), ["VSS", "NB0"], ["NB0"], {}),
            (d("bias.PD0"), ["NB0", "VSS"], ["PD"], {}),
            (d("bias.MA5"), ["VSS", "TA"], ["NB0"], {}),
            (d("bias.MB1"), ["VSS", "PB"], ["NB0"], {}),
            (d("bias.MB2"), ["VSS", "PC"], ["NB0"], {}),
            (d("bias.MN1"), ["VSS", "DM"], ["DM"], {}),
            (d("bias.MN2"), ["VSS", "VCM"], ["DM"], {}),
            (d("bias.PD2"), ["VCM", "VSS"], ["PD"], {}),
            (d("bias.MN"), ["VSS", "NB"], ["NB"], {}),
            (d("bias.PD1"), ["NB", "VSS"], ["PD"], {}),
            ("tap", "VSS"),
            (d("bias.MA1"), ["TA", "FA", "TA"], ["VR", "VR"], {}),
            (d("bias.MA2"), ["TA", "FB", "TA"], ["VCMS", "VCMS"], {}),
            ("tap", "VSS")]
    alt = lambda a, b: [a, b, a, b, a]
    prow = [("tap", "VDD"),
            (d("bias.MP1"), alt("VDD", "FA"), ["PB"] * 4, {}),
            (d("bias.MP2"), alt("VDD", "FB"), ["PB"] * 4, {}),
            ("tap", "VDD"),
            (d("bias.MPB"), alt("VDD", "PB"), ["PB"] * 4, {}),
            (d("bias.MP3"), alt("VDD", "NB"), ["PB"] * 4, {}),
            (d("bias.PD3"), ["VDD", "PB"], ["PDB"], {}),
            ("tap", "VDD"),
            (d("bias.MC3"), ["FA", "DM", "FA"], ["PC", "PC"], {}),
            (d("bias.MC4"), ["FB", "VCM", "FB"], ["PC", "PC"], {}),
            (d("bias.MPC"), ["VDD", "PC"], ["PC"], {}),
            (d("bias.PD4"), ["PC", "VDD"], ["PDB"], {}),
            ("tap", "VDD")]
    return rows_block(L, x0, y0, [(nrow + caps[1:], "n"), (prow, "p")], bus,
                      ["VSS", "VDD", "NB", "PB", "VCM", "VCMS", "IBIAS", "PD", "PDB"])


def inverter(L, x0, y0, IN, OUT, bus, n="core.IFN", p="core.IFP"):
    """A minimum inverter, one NFET under one PFET: the FOL inverter (XIFP,
    XIFN) or, with n, p the PD one (XIDP, XIDN)."""
    pn, pp = dev(n), dev(p)
    lane = [x0 + 0.4 + i * 0.8 for i in range(4)]
    xi = x0 + 0.4 + 4 * 0.8
    cgn = Chan(L, y0, [IN])
    yn = cgn.top + 0.9
    cxn = Chan(L, yn + 2.0 + 0.4, ["VSS", OUT])
    cxp = Chan(L, cxn.top, [OUT, "VDD"])
    yp = cxp.top + 0.4
    cgp = Chan(L, yp + 2.0 + 0.9, [IN])
    L.row(xi, yn, [("tap", "VSS", 2.0), (pn, ["VSS", OUT], [IN], {})], "T", {"T": cxn, "B": cgn})
    xe = L.row(xi, yp, [("tap", "VDD", 2.0), (pp, ["VDD", OUT], [IN], {})], "B",
               {"B": cxp, "T": cgp}, well="VDD")
    L.box("nwell", xi + 0.1, yp - 0.4, xe + 0.4, yp + 2.0 + 0.4)
    L.riser(IN, lane[0], [cgn, cgp, bus])
    L.riser(OUT, lane[1], [cxn, cxp, bus])
    L.riser("VSS", lane[2], [cxn, bus])
    L.riser("VDD", lane[3], [cxp, bus])
    return xe + 1.0


def main(gds, png):
    L = Lay("sickle_core")
    # PB (referred to VDD) and VDD at the bottom, VSS between them and NB:
    # VDD ripple coupled onto NB (the tail's and sink's gate) reaches the
    # output (PSRR). PD and PDB (static: at VSS and VDD in normal operation)
    # under them, PDB beside PB, far from OUTS and INP
    bus = Chan(L, 0.0, ["PD", "PDB", "PB", "VDD", "VSS", "NB", "INP", "VCM", "VCMS", "FOL",
                        "FOLB", "VIN", "AZE", "IBIAS", "OUTS"])
    yb = bus.top + 1.0
    x = 0.0
    x, _ = bias(L, x, yb, bus)
    x = inverter(L, x, yb, "PD", "PDB", bus, n="core.IDN", p="core.IDP")
    x = inverter(L, x, yb, "FOL", "FOLB", bus)
    # switches: SP's halves, then S3 beside the pair (X on the pair's bar height)
    ym = pair_ymid(yb)
    spi = swx(L, x, ym, "SPI_", "VIN", "INP", "FOL", bus)
    L.riser("INP", spi["lane"][6], [spi["chans"][1], spi["chans"][2], bus])
    spc = swx(L, spi["x1"] + 0.6, ym, "SPC_", "VCM", "INP", "FOLB", bus)
    L.riser("INP", spc["lane"][6], [spc["chans"][1], spc["chans"][2], bus])
    s3 = swx(L, spc["x1"] + 0.6, ym, "S3_", "OUTS", "X", "AZE", bus, cell="s3", FOL="FOL")
    pc = pair_column(L, s3["x1"] + 0.4, yb, bus)
    assert abs(pc["ymid"] - s3["ymid"]) < 1e-6, (pc["ymid"], s3["ymid"])
    # X: the pair's bar runs left in first metal to S3's jumper
    L.box("m1", s3["xj"] - 0.13, pc["ymid"] - 0.145, pc["xbar"], pc["ymid"] + 0.145)
    L.label("X", "m1", s3["xj"], pc["ymid"])
    oc = output_column(L, pc["x1"] + 0.4, yb, bus)
    mim(L, oc["x1"], yb, oc["out"], oc["cc"], oc["cc_x"])
    L.label("OUT", "m3", oc["out"][0], oc["out"][1])
    top = max(pc["top"], oc["top"]) + 0.6       # over the op-amp columns only
    busT = Chan(L, top, ["VDD", "N1"])
    L.named["busT"] = busT
    L.finish()
    for n in ("VSS", "VDD", "NB", "INP", "VCM", "VCMS", "FOL", "VIN", "AZE", "IBIAS", "OUTS",
              "PD"):
        xs = bus.xs[n]
        if xs:
            L.label(n, "m2", min(xs), bus.y[n])
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    L.ly.write(gds)
    if png:
        snapshot(gds, png)


def snapshot(gds, png):
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        lv.load_layer_props(lyp)
    lv.max_hier()
    lv.zoom_fit()
    lv.save_image(png, 1600, 420)


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    main(os.path.join(root, "build/layout/sickle_core.gds"),
         None if "--no-png" in sys.argv else os.path.join(root, "doc/sickle_core_layout.png"))
