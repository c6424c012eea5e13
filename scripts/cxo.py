"""X-to-OUT capacitance of the extracted core (review R8).

A command bench: reads the core's netlist that signoff simulates
($SIGNOFF_NETLIST, the drawn core extracted by Magic) and prints cxo_ff,
the coupling capacitance from the summing node X to OUT and to OUTS (the
stage joins the two), which adds to Cf. A schematic netlist (no extraction)
is refused, never read as zero.
"""
import os
import re
import sys

NUM = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def value(tok):
    m = NUM.match(tok)
    if not m or m.group(2).lower() not in SCALE:
        raise ValueError(f"unparsed capacitance {tok!r}")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def core_block(text):
    """The lines of .subckt sickle_core, which must follow Magic's banner."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.lower().startswith(".subckt sickle_core "):
            if i == 0 or "sickle_core, extracted" not in lines[i - 1]:
                raise ValueError("sickle_core in the netlist is not an "
                                 "extraction: no layout to measure")
            end = next((j for j in range(i, len(lines))
                        if lines[j].lower().startswith(".ends")), None)
            if end is None:
                raise ValueError("sickle_core's .subckt has no .ends")
            return lines[i + 1:end]
    raise ValueError("the netlist holds no .subckt sickle_core")


def cxo(text):
    total = 0.0
    for line in core_block(text):
        parts = line.split()
        if len(parts) < 4 or not parts[0].upper().startswith("C"):
            continue
        nets = {parts[1].upper(), parts[2].upper()}
        if "X" in nets and nets & {"OUT", "OUTS"} and len(nets) == 2:
            total += value(parts[3])
    return total


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not os.path.exists(path):
        print(f"measurement refused: no netlist at SIGNOFF_NETLIST={path!r}")
        sys.exit(1)
    try:
        c = cxo(open(path).read())
    except ValueError as exc:
        print(f"measurement refused: {exc}")
        sys.exit(1)
    print(f"cxo_ff = {c * 1e15:.4g}")


if __name__ == "__main__":
    main()
