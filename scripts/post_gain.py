"""Gain bench: least-squares slope and INL of the held outputs.

Reads gain.txt (benches/gain.sp). The input of a frame is VIN sampled at
S1's opening (AZ's fall); its output is the sampler's held value. At gain
g (.param g) the deck scales VIN's levels by 4/g, and the slope is judged
against g.
"""
import os

import sickle_meas as m

VREF = 0.9
LEVELS = 5


def levels(d, name, n):
    """The last n framed frames of a gain deck's run: VIN at S1's opening
    and the sampler's held output, each a list."""
    m.check_log(os.path.join(d, "run.log"))
    tab = m.read_table(os.path.join(d, name),
                       need=("time", "az", "aze", "amp", "smp", "samp", "vin"))
    frs = m.frames(tab)
    if len(frs) < n:
        raise m.MeasureError(f"{len(frs)} whole framed frames, the bench "
                             f"needs {n}")
    use = frs[-n:]
    vin = [m.value_at(tab["time"], tab["vin"], f["az_f"]) for f in use]
    # VOUT spans 0.5 to 1.3 V at every gain
    vout = [m.held(tab, f) for f in use]
    return vin, vout


def main(d):
    vin, vout = levels(d, "gain.txt", LEVELS)
    gain, inl = m.fit_gain(vin, vout, VREF, nominal=m.gain_setting())
    m.emit("gain", gain)
    m.emit("inl_mv", inl)
    m.emit("vout_min", min(vout))
    m.emit("vout_max", max(vout))


if __name__ == "__main__":
    m.main_guard(main)
