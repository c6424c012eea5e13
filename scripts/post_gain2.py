"""Two-frame gain bench: the tester's two-level gain check.

Reads gain2.txt (benches/gain2.sp) through post_gain.levels(): the input of
a frame is VIN sampled at S1's opening (AZ's fall), its output the
sampler's held value. gain2 is (Vheld2 - Vheld1) / (VIN2 - VIN1) over the
bench's two frames; at gain g (.param g) the inputs are 0.8/g V apart.
"""
import sickle_meas as m
from post_gain import levels

LEVELS = 2


def main(d):
    vin, vout = levels(d, "gain2.txt", LEVELS)
    g = m.gain_setting()
    if abs(vin[1] - vin[0]) < 0.4 / g:
        raise m.MeasureError(f"inputs {vin}: the two frames are not 0.8/g V apart")
    m.emit("gain2", (vout[1] - vout[0]) / (vin[1] - vin[0]))
    m.emit("vout_lo", vout[0])
    m.emit("vout_hi", vout[1])


if __name__ == "__main__":
    m.main_guard(main)
