"""Headroom bench: the least saturation margin of the op-amp, and Ron.

Reads the figures that benches/headroom.sp echoes into run.log
(margin_<place>_<device>_mv, ron_*_ohm) and prints:
  headroom_mv  the least |Vds| - |Vdsat| of M1 to M7 and the cascodes
               MC1, MC2 over OUT at 0.5 V and 1.3 V, with the device and
               placement that set it
  vsg36_mv     Vsg3 - Vsg6 with OUT at VCM, the auto-zero phase's own
               operating point: the procedure's systematic-offset condition
               (M4's drain at M3's). At OUT 0.5 and 1.3 V the deck prints it
               too (vsg36_050_mv, vsg36_130_mv): there M6's finite output
               resistance moves Vsg6, a gain effect, not an offset
  vcm_headroom_mv  the same margin, least over the VCM buffer's devices
  ron_s3_ohm   S3 at VCM (as printed by the deck)
  ron_s1_ohm   S1, the most over VIN 0.8, 0.9 and 1.0 V
  fol_headroom_mv  the least |Vds| - |Vdsat| of M1 to M7, MC1, MC2 in follower mode
               at VIN 0.8 and 1.0 V (review R3), with the device that sets it
  fol_tail_headroom_mv  the tail M5's margin there, the lesser of the two
               (fresh review F6)
A follower placement whose OUT is not VIN within FOL_TOL_V is no follower:
refused.
Every expected figure must be in the log exactly once; a missing or
unparsed one is refused.
"""
import os
import re

import sickle_meas as m

DEVICES = ("m1", "m2", "mc1", "mc2", "m3", "m4", "m5", "m6", "m7")
VCM_DEVICES = ("ma1", "ma2", "ma5", "mp1", "mp2", "mc3", "mc4", "mn2", "mp3")
PLACES = ("050", "130")
FOL_PLACES = {"f080": 0.8, "f100": 1.0}   # follower mode, VIN
FOL_TOL_V = 0.02                        # OUT - VIN, far above any offset
_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)\s*$")


def figures(text):
    out = {}
    for line in text.splitlines():
        mt = _LINE.match(line.strip())
        if not mt:
            continue
        name, val = mt.groups()
        try:
            v = float(val)
        except ValueError:
            raise m.MeasureError(f"unparsed figure line: {line.strip()!r}")
        if name in out:
            raise m.MeasureError(f"figure {name} printed twice")
        out[name] = v
    return out


def main(d):
    text = m.check_log(os.path.join(d, "run.log"))
    fig = figures(text)
    need = [f"margin_{p}_{dev}_mv" for p in PLACES for dev in DEVICES]
    vneed = [f"vcm_margin_{dev}_mv" for dev in VCM_DEVICES]
    need += ["ron_s3_ohm", "ron_s1_080_ohm", "ron_s1_090_ohm",
             "ron_s1_100_ohm"]
    missing = [n for n in need + vneed if n not in fig]
    if missing:
        raise m.MeasureError(f"run.log lacks {', '.join(missing)}")
    least = min(need[:len(PLACES) * len(DEVICES)], key=lambda n: fig[n])
    m.emit("headroom_mv", fig[least])
    print(f"headroom set by {least}")
    vleast = min(vneed, key=lambda n: fig[n])
    m.emit("vcm_headroom_mv", fig[vleast])
    print(f"vcm_headroom set by {vleast}")
    for n in need[-4:]:
        if not fig[n] > 0:
            raise m.MeasureError(f"{n} = {fig[n]}: not a resistance")
    m.emit("ron_s1_ohm", max(fig[n] for n in need[-3:]))
    if "vsg36_vcm_mv" not in fig:
        raise m.MeasureError("run.log lacks vsg36_vcm_mv")
    m.emit("vsg36_mv", fig["vsg36_vcm_mv"])
    follower(fig)


def follower(fig):
    fneed = [f"margin_{p}_{dev}_mv" for p in FOL_PLACES for dev in DEVICES]
    outs = {p: (f"fol_out_{p[1:]}_v", vin) for p, vin in FOL_PLACES.items()}
    missing = [n for n in fneed + [o for o, _ in outs.values()]
               if n not in fig]
    if missing:
        raise m.MeasureError(f"run.log lacks {', '.join(missing)}")
    for name, vin in outs.values():
        if abs(fig[name] - vin) > FOL_TOL_V:
            raise m.MeasureError(f"{name} = {fig[name]:.4f} V with VIN at "
                                 f"{vin} V: not follower mode")
    least = min(fneed, key=lambda n: fig[n])
    m.emit("fol_headroom_mv", fig[least])
    print(f"fol_headroom set by {least}")
    m.emit("fol_tail_headroom_mv",
           min(fig[f"margin_{p}_m5_mv"] for p in FOL_PLACES))


if __name__ == "__main__":
    m.main_guard(main)
