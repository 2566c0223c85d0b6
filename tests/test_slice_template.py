"""Tests of the template's checks (layout/template.py, and its command
layout/template_check.py) against tech/slice_template.toml.

Each variant is a copy of the committed template changed in one place; it must
add a problem naming the changed key to those of the committed template.
The device bands and tap strips sit exactly at their well and implant
limits in the committed template, so a well or implant edge moved one grid
step (0.005 um) towards a band takes it just past its rule; the rules that
the template clears by more are tested with the kit's value raised to the
template's gap and one grid step past it.
"""

import copy
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from layout.errors import LayoutError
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
    assert any(p.startswith(f"setback.{key}:") and "least pin setback" in p for p in new), new


def test_garbled_file(tmp_path):
    bad = tmp_path / "garbled.toml"
    bad.write_text(TEMPLATE.read_text().replace("\n[size]\n", "\n[size\n", 1))
    run = cli(bad)
    assert run.returncode != 0 and str(bad) in run.stdout and "garbled" in run.stdout


def test_missing_file(tmp_path):
    gone = tmp_path / "no_template.toml"
    run = cli(gone)
    assert run.returncode != 0 and str(gone) in run.stdout and "missing" in run.stdout


# ------------------------------------------------ bands against the wells

def moved(table, key, index, value):
    """A change setting TABLE.KEY[INDEX] to VALUE um."""
    def change(t):
        t[table][key][index] = value
    return change


@pytest.mark.parametrize("change,key,rule", [
    (moved("wells", "nwell_y", 0, 1.755), "bands.pmos_activ_y[0]", "NW.c 0.31 um"),
    (moved("bands", "pmos_activ_y", 0, 2.01), "bands.pmos_activ_y[0]: 2.01 um is 0.26 um", "NW.c 0.31 um"),
    (moved("wells", "nwell_y", 0, 1.745), "bands.nmos_activ_y[1]", "NW.d 0.31 um"),
    (moved("wells", "psd_pmos_y", 0, 1.765), "bands.pmos_activ_y[0]", "pSD.i 0.3 um"),
    (moved("wells", "psd_pmos_y", 1, 3.295), "bands.pmos_activ_y[1]", "pSD.i 0.3 um"),
    (moved("wells", "psd_ptap_y", 1, 0.185), "bands.nmos_activ_y[0]", "pSD.j 0.3 um"),
    (moved("wells", "nwell_y", 1, 4.165), "taps.ntap_activ_y[1]", "NW.e 0.24 um"),
    (moved("wells", "psd_pmos_y", 1, 3.605), "taps.ntap_activ_y[0]", "pSD.d1 0.03 um"),
    (moved("wells", "psd_ptap_y", 0, -0.175), "taps.ptap_activ_y[0]", "pSD.c1 0.03 um"),
], ids=["NW.c", "NW.c-band", "NW.d", "pSD.i-low", "pSD.i-high", "pSD.j", "NW.e", "pSD.d1", "pSD.c1"])
def test_band_one_step_past_its_rule(tpl, kit, change, key, rule):
    new = new_problems(tpl, kit, change)
    assert any(p.startswith(key) and rule in p for p in new), new


def raised(kit, rule, value):
    """KIT with RULE set to VALUE um."""
    other = copy.copy(kit)
    other.rules = dict(kit.rules, **{rule: value})
    return other


# rule, the committed template's gap to it (um), the key it names
GAPS = [("pSD.c", 0.30, "bands.pmos_activ_y[0]"), ("pSD.d", 0.30, "bands.nmos_activ_y[0]"),
        ("NW.f", 1.60, "taps.ptap_activ_y[1]"), ("Act.b", 0.33, "Act.b")]


@pytest.mark.parametrize("rule,gap,key", GAPS, ids=[g[0] for g in GAPS])
@pytest.mark.parametrize("past", [False, True])
def test_rule_raised_to_the_gap_and_past_it(tpl, kit, rule, gap, key, past):
    value = round(gap + (0.005 if past else 0.0), 6)
    found = check_template(tpl, raised(kit, rule, value))
    if past:
        assert any(key in p and f"{rule} {value} um" in p for p in found), found
    else:
        assert found == [], found


def test_kit_without_a_band_rule_fails(tpl, kit):
    other = copy.copy(kit)
    other.rules = {name: value for name, value in kit.rules.items() if name != "NW.c"}
    with pytest.raises(LayoutError, match=r"rule NW\.c is not in"):
        check_template(tpl, other)


def test_cli_names_the_rule_of_a_band_past_it(tmp_path):
    """The random fault draw's survivor: the PMOS band 0.26 um from the NWell edge."""
    text, count = re.subn(r"^pmos_activ_y = \[[^,\]]*,", "pmos_activ_y = [2.01,",
                          TEMPLATE.read_text(), flags=re.M)
    assert count == 1
    bad = tmp_path / "band.toml"
    bad.write_text(text)
    run = cli(bad)
    assert run.returncode == 1, run.stdout + run.stderr
    assert f"{bad}: bands.pmos_activ_y[0]: 2.01 um is 0.26 um above wells.nwell_y[0] 1.75 um, " \
           "less than NW.c 0.31 um" in run.stdout, run.stdout
