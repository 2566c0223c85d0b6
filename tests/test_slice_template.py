"""Tests of the template's checks (layout/template.py, and its command
layout/template_check.py) against tech/slice_template.toml.

Each variant is a copy of the committed template changed in one place; it must
add a problem naming the changed key to those of the committed template.
"""

import copy
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from layout.kit import Kit
from layout.template import REQUIRED, REVIEW_SETBACK, check_template

REPO = Path(__file__).resolve().parents[1]
TEMPLATE = REPO / "tech" / "slice_template.toml"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def tpl():
    return tomllib.loads(TEMPLATE.read_text())


def new_problems(tpl, kit, change):
    """Problems that CHANGE (a function editing a copy of TPL) adds."""
    variant = copy.deepcopy(tpl)
    change(variant)
    return set(check_template(variant, kit)) - set(check_template(tpl, kit))


def cli(*args):
    return subprocess.run([sys.executable, "-m", "layout.template_check", *map(str, args)],
                          cwd=REPO, env=dict(os.environ, PYTHONPATH=str(REPO)),
                          capture_output=True, text=True, timeout=120)


def test_committed_template_passes(tpl, kit):
    assert check_template(tpl, kit) == []
    run = cli()
    assert run.returncode == 0 and run.stdout == "template ok\n", run.stdout + run.stderr


@pytest.mark.parametrize("table,key", [(t, k) for t, keys in REQUIRED.items() for k in keys])
def test_missing_key(tpl, kit, table, key):
    new = new_problems(tpl, kit, lambda t: t[table].pop(key))
    assert any(f"{table}.{key}" in p for p in new), new


def test_track_off_grid(tpl, kit):
    def move(t):
        t["tracks"]["Metal2"]["SCK"] = round(t["tracks"]["Metal2"]["SCK"] + 0.005, 6)
    new = new_problems(tpl, kit, move)
    assert any("tracks.Metal2.SCK" in p and "off grid.Metal2" in p for p in new), new


@pytest.mark.parametrize("where", ["first", "last"])
def test_metal2_tracks_closer_than_pitch(tpl, kit, where):
    """SCK moved half a pitch below D_IN; the pair first or last in the table."""
    def crowd(t):
        m2 = t["tracks"]["Metal2"]
        m2["SCK"] = round(m2["D_IN"] - t["grid"]["Metal2"]["pitch"] / 2, 6)
        pair = {n: m2[n] for n in ("SCK", "D_IN")}
        rest = {n: x for n, x in m2.items() if n not in pair}
        t["tracks"]["Metal2"] = {**pair, **rest} if where == "first" else {**rest, **pair}
    new = new_problems(tpl, kit, crowd)
    assert any("tracks.Metal2.SCK" in p and "tracks.Metal2.D_IN" in p and "pitch" in p
               for p in new), new


def test_chain_pair_two_pitches_apart(tpl, kit):
    def spread(t):
        m2 = t["tracks"]["Metal2"]
        m2["D_OUT"] = round(m2["D_IN"] + 0.96, 6)
    new = new_problems(tpl, kit, spread)
    assert any("D_IN/D_OUT" in p and "0.96" in p for p in new), new


@pytest.mark.parametrize("key", sorted(REVIEW_SETBACK))
def test_setback_below_review(tpl, kit, key):
    def lower(t):
        t["setback"][key] = round(REVIEW_SETBACK[key] - 0.005, 6)
    new = new_problems(tpl, kit, lower)
    assert any(p.startswith(f"setback.{key}:") and "A4" in p for p in new), new


def test_garbled_file(tmp_path):
    bad = tmp_path / "garbled.toml"
    bad.write_text(TEMPLATE.read_text().replace("\n[size]\n", "\n[size\n", 1))
    run = cli(bad)
    assert run.returncode != 0 and str(bad) in run.stdout and "garbled" in run.stdout


def test_missing_file(tmp_path):
    gone = tmp_path / "no_template.toml"
    run = cli(gone)
    assert run.returncode != 0 and str(gone) in run.stdout and "missing" in run.stdout
