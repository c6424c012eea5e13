"""Summary of `make mc`: the offset bench over 100 fixed-seed samples a corner.

Reads the values.csv that `signoff sim` writes (rows offset and offset_raw,
one line a sample) and prints, for each corner, the samples run, the samples
that gave no figure, the mean, sigma, least and greatest value, and the count
outside the specification's -1.5 to 1.5 mV. A corner with a missing sample is
printed with its count, never dropped.

    python3 scripts/mc_summary.py build/mc/spec/values.csv SAMPLES
"""
import csv
import math
import sys

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
LIMIT = 1.5


def load(path):
    rows = {}
    with open(path, newline="") as f:
        for r in csv.DictReader(f):
            if r["row"] not in ("offset", "offset_raw"):
                continue
            # "tt sample 3", or "tt tmax=0.25n sample 3" from make mc's
            # --at tmax=0.25n; the edge-rate and supply-end runs have no
            # sample and are left out
            where = r["where"].split()
            if (len(where) < 3 or where[-2] != "sample"
                    or any(not w.startswith("tmax=") for w in where[1:-2])):
                continue
            rows.setdefault((r["row"], where[0]), {})[int(where[-1])] = \
                float(r["value"])
    return rows


def main(path, samples):
    rows = load(path)
    print("| figure | corner | samples | no figure | mean mV | sigma mV "
          "| least mV | greatest mV | outside +-1.5 mV |")
    print("|---|---|---|---|---|---|---|---|---|")
    bad = 0
    for name in ("offset", "offset_raw"):
        for c in CORNERS:
            v = rows.get((name, c), {})
            xs = [v[k] for k in sorted(v)]
            missing = samples - len(xs)
            bad += missing
            if not xs:
                print(f"| {name} | {c} | {samples} | {missing} | | | | | |")
                continue
            mu = sum(xs) / len(xs)
            sd = math.sqrt(sum((x - mu) ** 2 for x in xs) / max(len(xs) - 1, 1))
            out = sum(abs(x) > LIMIT for x in xs) if name == "offset" else "-"
            print(f"| {name} | {c} | {samples} | {missing} | {mu:+.3f} | "
                  f"{sd:.3f} | {min(xs):+.3f} | {max(xs):+.3f} | {out} |")
    return bad


if __name__ == "__main__":
    sys.exit(1 if main(sys.argv[1], int(sys.argv[2])) else 0)
