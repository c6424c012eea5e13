"""Two-frame gain bench: the tester's two-level gain check.

Reads gain2.txt (benches/gain2.sp). The input of a frame is VIN sampled at
S1's opening (AZ's fall); its output is the sampler's held value. gain2 is
(Vheld2 - Vheld1) / (VIN2 - VIN1) over the bench's two frames.
"""
import os

import sickle_meas as m

LEVELS = 2


def main(d):
    m.check_log(os.path.join(d, "run.log"))
    tab = m.read_table(os.path.join(d, "gain2.txt"),
                       need=("time", "az", "aze", "amp", "smp", "samp", "vin"))
    frs = m.frames(tab)
    if len(frs) < LEVELS:
        raise m.MeasureError(f"{len(frs)} whole framed frames, the bench "
                             f"needs {LEVELS}")
    use = frs[-LEVELS:]
    vin = [m.value_at(tab["time"], tab["vin"], f["az_f"]) for f in use]
    vout = [m.held(tab, f) for f in use]
    if abs(vin[1] - vin[0]) < 0.1:
        raise m.MeasureError(f"inputs {vin}: the two frames are not 0.2 V apart")
    m.emit("gain2", (vout[1] - vout[0]) / (vin[1] - vin[0]))
    m.emit("vout_lo", vout[0])
    m.emit("vout_hi", vout[1])


if __name__ == "__main__":
    m.main_guard(main)
