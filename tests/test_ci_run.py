"""Tests of .ci/run in its dry mode and of its clean-tree step."""

import os
import re
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
STEPS = ["install", "make", "clean tree", "make test", "signoff run"]
CLEAN_TREE = REPO / ".ci" / "clean-tree"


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


# clean-tree step

def git(folder, *args):
    proc = subprocess.run(["git", *args], cwd=folder, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@t",
                                   GIT_COMMITTER_NAME="t", GIT_COMMITTER_EMAIL="t@t"))
    assert proc.returncode == 0, proc.stderr
    return proc


def committed_tree(tmp_path):
    tree = tmp_path / "tree"
    tree.mkdir()
    git(tree, "init", "-q")
    (tree / ".gitignore").write_text("build/\n")
    (tree / "cell.lef").write_text("MACRO cell\n")
    git(tree, "add", ".gitignore", "cell.lef")
    git(tree, "commit", "-q", "-m", "views")
    return tree


def clean_tree(folder):
    return subprocess.run([str(CLEAN_TREE)], cwd=folder, capture_output=True, text=True, timeout=60)


def test_clean_tree_passes_with_only_ignored_files(tmp_path):
    tree = committed_tree(tmp_path)
    (tree / "build").mkdir()
    (tree / "build" / "cell.gds").write_bytes(b"\0")
    proc = clean_tree(tree)
    assert proc.returncode == 0, proc.stdout


def test_clean_tree_fails_on_a_rewritten_view(tmp_path):
    tree = committed_tree(tmp_path)
    (tree / "cell.lef").write_text("MACRO cell\nEND cell\n")
    proc = clean_tree(tree)
    assert proc.returncode == 1
    assert "M cell.lef" in proc.stdout


def test_clean_tree_fails_on_a_new_file(tmp_path):
    tree = committed_tree(tmp_path)
    (tree / "stray.lib").write_text("library (x) {}\n")
    proc = clean_tree(tree)
    assert proc.returncode == 1
    assert "?? stray.lib" in proc.stdout


def test_clean_tree_fails_outside_a_repository(tmp_path):
    proc = clean_tree(tmp_path)
    assert proc.returncode == 1
    assert "git status failed" in proc.stdout
