"""Sfdr bench: the real-number model with a 0.8 Vpp output sine.

A command bench (signoff/sickle.toml, stretch row sfdr, every corner). In its
run folder it characterises the stage at the corner (scripts/model_char.py,
the extracted stage through $SIGNOFF_HEADER and $SIGNOFF_NETLIST), runs the
model (tb/tb_model.sv) on a coherent sine, VIN = VREF + 0.1 V sin, CYCLES
periods in FRAMES frames of 1 us, and prints from the held outputs
(scripts/sfdr_meas.py):
  sfdr_db        spurious-free dynamic range, dBc, with the model's
                 quadratic and cubic terms each moved two standard errors
                 of their fit away from zero: a bound, since the fitted
                 terms sit near the fit's own noise
  sfdr_fit_db    the same with the fitted terms
  model_gain     the model's gain, the least-squares slope of the held
                 outputs against VIN as S3 opened (row model_gain)
  model_vos_mv   its input-referred offset from the same fit
  model_inl_mv   the largest departure from that line, at the output
and the characterised parameters that a designer checks beside them.
"""
import os

import agree
import model_char as mc
import sickle_meas as m
import sfdr_meas as s

FRAMES = 1024
CYCLES = 67
AMPLITUDE = 0.1          # V at VIN: 0.8 Vpp at the output


def main():
    d = m.run_dir()
    p, info, params = mc.characterise(d)
    sine = [f"+sine={AMPLITUDE}", f"+cycles={CYCLES}", f"+frames={FRAMES}"]
    agree.run_model(d, params, sine, "model_sine.txt")
    vin, held = s.frames(*s.read_record(os.path.join(d, "model_sine.txt")),
                         FRAMES)
    sfdr_fit, a1 = s.sfdr_db(held, CYCLES)
    g, vos, inl = s.line_fit(vin, held)
    # the bound: a2 and a3 two standard errors further from zero
    q = dict(p)
    for k in ("a2", "a3"):
        q[k] = p[k] + (1.0 if p[k] >= 0 else -1.0) * 2.0 * info[k + "_se"]
    bound = mc.write_params(q, os.path.join(d, "sickle_model_2se.params"),
                            os.environ.get("SIGNOFF_CORNER", "?")
                            + ", a2 and a3 two standard errors from zero")
    agree.run_model(d, bound, sine, "model_sine_2se.txt")
    _, held_b = s.frames(*s.read_record(os.path.join(d, "model_sine_2se.txt")),
                         FRAMES)
    sfdr_b, _ = s.sfdr_db(held_b, CYCLES)
    m.emit("sfdr_db", min(sfdr_b, sfdr_fit))
    m.emit("sfdr_fit_db", sfdr_fit)
    m.emit("model_gain", g)
    m.emit("model_vos_mv", vos)
    m.emit("model_inl_mv", inl)
    m.emit("model_vos_raw_mv", 1e3 * p["vos_raw"])
    m.emit("model_sr_v_per_us", 1e3 * p["sr"])
    m.emit("model_tau_ns", p["tau"])
    m.emit("char_fit_resid_uv", info["fit_resid_uv"])
    m.emit("char_a2_se", info["a2_se"])
    m.emit("char_a3_se", info["a3_se"])


if __name__ == "__main__":
    mc.command(main)
