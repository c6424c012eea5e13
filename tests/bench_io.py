"""Shared by the measurement tests: run a post script on a case folder as
signoff runs it (python3 scripts/post_X.py DIR), and the refusal check."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def post(script, case):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script),
                        os.path.join(CASES, case)],
                       capture_output=True, text=True, cwd=ROOT)
    figs = {}
    for line in p.stdout.splitlines():
        mt = FIGURE.match(line.strip())
        if mt:
            figs[mt.group(1)] = float(mt.group(2))
    return p, figs


def assert_refused(p, figs, reason):
    assert p.returncode == 1, p.stdout + p.stderr
    assert figs == {}, f"a refused case printed figures: {figs}"
    assert "measurement refused:" in p.stdout
    assert re.search(reason, p.stdout), p.stdout
