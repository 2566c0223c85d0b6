"""Tests of .ci/run (design review, C5) in its dry mode.

CI_DRY=1 replaces every step's command by `true` (install included), so this
checks only what the script prints: nproc, one `=== STEP: M minutes, exit R`
line per step, and the open rows of signoff/pending.
"""

import os
import re
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
STEPS = ["install", "make", "make test", "signoff run"]


def open_rows():
    text = (REPO / "signoff" / "pending").read_text()
    return [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]


def test_ci_run_dry_prints_nproc_steps_and_open_rows():
    env = dict(os.environ, CI_DRY="1", HOME="")
    proc = subprocess.run([str(REPO / ".ci" / "run")], cwd=REPO, env=env,
                          capture_output=True, text=True, timeout=120)
    out = proc.stdout
    assert proc.returncode == 0, f"exit {proc.returncode}\n{out}\n{proc.stderr}"
    lines = out.splitlines()
    assert re.fullmatch(r"nproc: [1-9][0-9]*", lines[0]), out
    minutes = [line for line in lines if re.fullmatch(r"=== .+: [0-9]+\.[0-9] minutes, exit [0-9]+", line)]
    assert [m.split(":")[0][4:] for m in minutes] == STEPS, out
    assert all(m.endswith("exit 0") for m in minutes), out
    rows = lines[lines.index("=== open rows (signoff/pending)") + 1:]
    assert open_rows(), "signoff/pending has no open row"
    assert [r for r in open_rows() if r not in rows] == [], out
    assert lines[-1] == "CI PASSED", out
