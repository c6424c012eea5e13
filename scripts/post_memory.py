"""Memory bench: frame memory (review N5).

Reads memory.txt (benches/memory.sp) through post_gain.levels(): the last
six framed frames are full scale up, A, mid, B, full scale down, C, each
with VIN as S1 opens and the sampler's held output. memory_mv is the larger
of |A - B| and |C - B| (output-referred, mV): the held output after a
full-scale frame against the same input after a mid-scale frame.
"""
import sickle_meas as m
from post_gain import levels

FRAMES = 6
VREF = 0.9


def main(d):
    vin, vout = levels(d, "memory.txt", FRAMES)
    want = (VREF + 0.1, VREF, VREF, VREF, VREF - 0.1, VREF)
    for k, (v, w) in enumerate(zip(vin, want)):
        if abs(v - w) > 5e-3:
            raise m.MeasureError(f"frame {k} of the last {FRAMES}: VIN "
                                 f"{v:.4f} V, the bench sets {w:.2f} V")
    a, b, c = vout[1], vout[3], vout[5]
    up = 1e3 * (a - b)
    down = 1e3 * (c - b)
    m.emit("memory_up_mv", up)
    m.emit("memory_down_mv", down)
    m.emit("memory_mv", max(abs(up), abs(down)))
    m.emit("vout_hi", vout[0])
    m.emit("vout_lo", vout[4])


if __name__ == "__main__":
    m.main_guard(main)
