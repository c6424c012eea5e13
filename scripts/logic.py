"""Logic bench: the sequencer around the stage's real-number model.

A command bench with no_corners (signoff/sickle.toml, row logic_bench). In
its run folder it characterises the stage (scripts/model_char.py, the
extracted stage through $SIGNOFF_HEADER and $SIGNOFF_NETLIST) so that the
model runs on parameters of this run, then runs the self-checking bench
tb/tb_sickle.sv (rtl/sickle_seq.sv and model/sickle_model.sv, Icarus) and
prints its figures:
  failures       checks that failed (the row's figure)
  checks         checks made; held_checks, mode_checks, bus_checks: those
                 of the model's output in normal mode (at gains 4, 2 and 1),
                 in the held modes (power-down too) and through the test bus
The bench runs frames at gains 2 and 1, so the parameter file must hold
gain2, vos2, gain1 and vos1 (the model stops on a frame at a gain it lacks).
A run that ends without its summary, or whose simulator reports an error,
is refused: never read as zero failures.
"""
import os
import re
import subprocess

import model_char as mc
import sickle_meas as m

FIGS = ("checks", "held_checks", "mode_checks", "bus_checks", "failures")


def run_tb(run_dir, params, vdd):
    vvp = os.path.join(run_dir, "tb_sickle.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_sickle", "-o",
                    vvp, "tb/tb_sickle.sv", "model/sickle_model.sv",
                    "rtl/sickle_seq.sv"], check=True)
    log = os.path.join(run_dir, "tb_sickle.log")
    with open(log, "w") as f:
        rc = subprocess.run(["vvp", "-n", vvp, f"+sickle_params={params}",
                             f"+vdd={vdd}"], stdout=f,
                            stderr=subprocess.STDOUT).returncode
    return rc, open(log).read()


def parse(text):
    if re.search(r"FATAL|ERROR|VVP error", text, re.IGNORECASE):
        raise m.MeasureError("the simulator reports an error: tb_sickle.log")
    fig = {}
    for name in FIGS:
        hits = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(hits) != 1:
            raise m.MeasureError(f"tb_sickle.log: '{name} = N' found "
                                 f"{len(hits)} times, not once")
        fig[name] = int(hits[0])
    return fig


def main():
    d = m.run_dir()
    _, _, params = mc.characterise(d, gains=(2, 1))
    rc, text = run_tb(d, params, os.environ["SIGNOFF_VDD"])
    fig = parse(text)
    if rc != 0:
        raise m.MeasureError(f"vvp exited {rc}")
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line)
    for name in FIGS:
        m.emit(name, fig[name])


if __name__ == "__main__":
    mc.command(main)
