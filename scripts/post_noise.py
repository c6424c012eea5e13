"""Noise bench: integrated input-referred noise, an estimate (review R14).

Reads noise_az.txt and noise_amp.txt (benches/noise.sp): output noise
spectra in V/rtHz over 10 Hz to 1 GHz. The estimate adds, in power:
  AZ : the noise at X, frozen on the capacitors, times (Cs + Cf)/Cs = 1.25
  AMP: the output noise that the SAR samples, divided by the gain of 4
  kT/Cs: input sampling onto the four 250 fF units (1 pF)
  kT/Cf: the feedback unit's sampling, divided by 4
Temperature from SIGNOFF_TEMP (signoff sets it; 27 C in a plain run).
"""
import math
import os

import numpy as np

import sickle_meas as m

K_B = 1.380649e-23
CS = 1.0e-12
CF = 0.25e-12


def integrated(path):
    tab = m.read_table(path, need=("frequency", "onoise_spectrum"))
    f = tab["frequency"]
    if f[0] > 10.0 or f[-1] < 1e9:
        raise m.MeasureError(f"{path}: spectrum covers {f[0]:g} to {f[-1]:g} "
                             f"Hz, not 10 Hz to 1 GHz")
    return math.sqrt(np.trapezoid(tab["onoise_spectrum"] ** 2, f))


def main(d):
    m.check_log(os.path.join(d, "run.log"))
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    kt = K_B * (temp_c + 273.15)
    v_az = 1.25 * integrated(os.path.join(d, "noise_az.txt"))
    v_amp = integrated(os.path.join(d, "noise_amp.txt")) / 4.0
    v_cs = math.sqrt(kt / CS)
    v_cf = math.sqrt(kt / CF) / 4.0
    total = math.sqrt(v_az ** 2 + v_amp ** 2 + v_cs ** 2 + v_cf ** 2)
    print("note: vn_in_uvrms is an estimate from .noise plus sampled kT/C")
    m.emit("vn_in_uvrms", 1e6 * total)
    m.emit("vn_az_uvrms", 1e6 * v_az)
    m.emit("vn_amp_uvrms", 1e6 * v_amp)
    m.emit("vn_ktc_in_uvrms", 1e6 * v_cs)
    m.emit("vn_ktc_fb_uvrms", 1e6 * v_cf)


if __name__ == "__main__":
    m.main_guard(main)
