"""Generator determinism and the rule table's tie to PDK_ROOT.

Each generator on the Makefile's CELLS line, run twice, must write
byte-identical GDS. After a build, `make build/rules.json
PDK_ROOT=/nonexistent` must read the kit again and fail naming the missing
file. The fresh-clone check (the build rewrites no tracked file) is CI's own
step, .ci/clean-tree after `make build`.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELL_TIMEOUT_S = 300


def run(cmd, cwd, timeout, **env):
    return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                          env=dict(os.environ, PYTHONPATH=str(cwd), **env))


def output(proc):
    return f"exit {proc.returncode}\n--- stdout\n{proc.stdout}\n--- stderr\n{proc.stderr}"


def repo_root():
    proc = run(["git", "rev-parse", "--show-toplevel"], HERE, 30)
    assert proc.returncode == 0, f"git rev-parse --show-toplevel failed:\n{output(proc)}"
    return Path(proc.stdout.strip())


def makefile_cells(makefile):
    """The cell names on the Makefile's `CELLS := ...` line."""
    m = re.search(r"^CELLS\s*[:?]?=\s*(.*)$", makefile.read_text(), re.MULTILINE)
    assert m, f"{makefile} has no CELLS line"
    cells = m.group(1).split()
    assert cells, f"{makefile}: the CELLS line names no cell"
    return cells


def same_bytes(a, b):
    return Path(a).read_bytes() == Path(b).read_bytes()


def test_generators_write_identical_gds_twice(tmp_path):
    root = repo_root()
    cells = makefile_cells(root / "Makefile")
    proc = run(["make", "build/rules.json", f"PY={sys.executable}"], root, CELL_TIMEOUT_S)
    assert proc.returncode == 0, f"make build/rules.json failed:\n{output(proc)}"

    # every run at once, one process each
    jobs = {}
    for cell in cells:
        for i in (1, 2):
            out = tmp_path / f"{cell}_{i}.gds"
            jobs[out] = subprocess.Popen([sys.executable, f"cells/{cell}/{cell}.py", str(out)], cwd=root,
                                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                         env=dict(os.environ, PYTHONPATH=str(root)))
    for out, job in jobs.items():
        log, _ = job.communicate(timeout=CELL_TIMEOUT_S)
        assert job.returncode == 0, f"{out.name}: generator exit {job.returncode}\n{log}"

    for cell in cells:
        assert same_bytes(tmp_path / f"{cell}_1.gds", tmp_path / f"{cell}_2.gds"), \
            f"{cell}: two runs wrote different GDS"


def test_same_bytes_sees_one_changed_byte(tmp_path):
    a, b = tmp_path / "a.gds", tmp_path / "b.gds"
    a.write_bytes(bytes(range(64)))
    b.write_bytes(bytes(range(63)) + b"\x00")
    assert same_bytes(a, a)
    assert not same_bytes(a, b)


def copy_of_work_tree(root, dest):
    """The files git would commit (tracked and new, ignored ones left out)."""
    proc = run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], root, 60)
    assert proc.returncode == 0, output(proc)
    for rel in filter(None, proc.stdout.split("\0")):
        if (root / rel).is_file():
            (dest / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(root / rel, dest / rel)
    return dest


def test_rule_table_is_read_again_for_another_pdk_root(tmp_path):
    tree = copy_of_work_tree(repo_root(), tmp_path / "tree")
    made = run(["make", "build/rules.json", f"PY={sys.executable}"], tree, CELL_TIMEOUT_S)
    assert made.returncode == 0, output(made)
    moved = run(["make", "build/rules.json", f"PY={sys.executable}", "PDK_ROOT=/nonexistent"],
                tree, CELL_TIMEOUT_S)
    assert moved.returncode != 0, output(moved)
    assert "Nothing to be done" not in moved.stdout + moved.stderr
    assert "/nonexistent/ihp-sg13g2/" in moved.stderr and "not found" in moved.stderr, output(moved)
    assert not (tree / "build" / "rules.json").exists(), "a failed run left the old table"
    again = run(["make", "build/rules.json", f"PY={sys.executable}"], tree, CELL_TIMEOUT_S)
    assert again.returncode == 0 and "rules.rule_table" in again.stdout, output(again)
