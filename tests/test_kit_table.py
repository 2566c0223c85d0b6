"""The rule table is tied to the kit it was read from (layout/kit.py).

A copy of build/rules.json with M3.b one grid step smaller (0.205 for 0.21 um)
passed every check and test before; now Kit() refuses it naming the rule and
the file. So do a table edited elsewhere, a table read from another kit
file, a kit moved away (PDK_ROOT), and a missing, garbled or incomplete table.
A table made stale by a kit file put back with its older time is refused
with a command that really rebuilds it, which a copy of the work tree runs.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from layout.errors import LayoutError
from layout.kit import Kit, rebuild

REPO = Path(__file__).resolve().parents[1]
BUILT = REPO / "build" / "rules.json"
KIT_TECH = Path("ihp-sg13g2/libs.tech/klayout/tech")
DECK_JSON = KIT_TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json"
STDCELL_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
TIMEOUT_S = 300


@pytest.fixture()
def table():
    return json.loads(BUILT.read_text())


def written(tmp_path, table):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(table, indent=2, sort_keys=True) + "\n")
    return path


def refused(path, *words):
    with pytest.raises(LayoutError) as err:
        Kit(path)
    message = str(err.value)
    assert str(path) in message, message
    for word in words:
        assert word in message, message
    return message


def test_built_table_reads():
    kit = Kit(BUILT)
    assert kit.rule("M3.b") == 0.21 and kit.site("CoreSite") == (0.48, 3.78)


def test_copy_unchanged_reads(tmp_path, table):
    assert Kit(written(tmp_path, table)).rule("M3.b") == 0.21


@pytest.mark.parametrize("rule,value", [("M3.b", 0.205), ("M1.a", 0.165)])
def test_rule_one_grid_step_off_is_named(tmp_path, table, rule, value):
    table["rules"][rule]["value"] = value
    refused(written(tmp_path, table), f"rule {rule} is {value}", "edited")


def test_other_edit_breaks_the_digest(tmp_path, table):
    table["layers"]["Metal3.drawing"] = [30, 1]
    refused(written(tmp_path, table), "table_sha256", "edited")


def test_table_from_another_kit_file(tmp_path, table):
    rel = sorted(table["kit_files"])[0]
    table["kit_files"][rel] = "0" * 64
    from rules.digest import table_sha256
    table["table_sha256"] = table_sha256(table)
    refused(written(tmp_path, table), rel, "another")


def test_kit_moved_away(tmp_path, table, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    refused(written(tmp_path, table), "missing under PDK_ROOT", str(tmp_path / "nokit"))


def test_missing_table(tmp_path):
    refused(tmp_path / "rules.json", "is missing",
            f"`python -m rules.rule_table --pdk-root $PDK_ROOT --out {tmp_path}`")


def test_built_table_is_rebuilt_by_removing_it_first():
    assert "`rm -f build/rules.json && make build/rules.json`" in rebuild(BUILT)


def test_garbled_table(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(BUILT.read_text()[:200])
    refused(path, "garbled")


@pytest.mark.parametrize("key", ["kit_files", "table_sha256", "sites"])
def test_table_lacking_a_key(tmp_path, table, key):
    del table[key]
    refused(written(tmp_path, table), repr(key))


# ------------------------------------ a stale table in a copy of the work tree

def copy_of_work_tree(dest):
    """What `make build/rules.json` and a generator need, build/ left out."""
    dest.mkdir()
    shutil.copy2(REPO / "Makefile", dest / "Makefile")
    for folder in ("layout", "rules", "tech", "cells", "signoff"):
        shutil.copytree(REPO / folder, dest / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return dest


def copy_of_kit(dest):
    """The kit files the rule table reads, under a PDK_ROOT of their own."""
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    for rel in (KIT_TECH / "sg13g2.lyp", STDCELL_LEF, KIT_TECH / "drc" / "ihp-sg13g2.drc"):
        (dest / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / rel, dest / rel)
    shutil.copytree(root / DECK_JSON.parent, dest / DECK_JSON.parent)
    return dest


def in_tree(tree, kit, command):
    env = dict(os.environ, PY=sys.executable, PDK_ROOT=str(kit), PYTHONPATH=str(tree))
    env.pop("RULES_JSON", None)
    return subprocess.run(command, cwd=tree, env=env, capture_output=True, text=True,
                          timeout=TIMEOUT_S, shell=isinstance(command, str))


def test_stale_table_names_a_command_that_rebuilds_it(tmp_path):
    """The deck JSON edited (Mn_b 0.21 to 0.22 um) and put back with its old
    time: make sees nothing to do, the generator refuses the table, and the
    command it names writes the table again from the edited file."""
    tree = copy_of_work_tree(tmp_path / "tree")
    kit = copy_of_kit(tmp_path / "pdk")
    table = tree / "build" / "rules.json"
    generator = [sys.executable, "cells/fill_slice/fill_slice.py", str(tmp_path / "fill_slice.gds")]

    made = in_tree(tree, kit, ["make", "build/rules.json"])
    assert made.returncode == 0, made.stdout + made.stderr
    before = table.read_bytes()

    deck = kit / DECK_JSON
    times = deck.stat()
    text = deck.read_text()
    assert text.count('"Mn_b": 0.21,') == 1
    deck.write_text(text.replace('"Mn_b": 0.21,', '"Mn_b": 0.22,'))
    os.utime(deck, ns=(times.st_atime_ns, times.st_mtime_ns))
    again = in_tree(tree, kit, ["make", "build/rules.json"])
    assert again.returncode == 0 and table.read_bytes() == before, again.stdout + again.stderr

    refused = in_tree(tree, kit, generator)
    assert refused.returncode == 1, refused.stdout + refused.stderr
    assert str(DECK_JSON) in refused.stderr and "another" in refused.stderr, refused.stderr
    named = re.findall(r"`([^`]+)`", refused.stderr)
    assert len(named) == 1, refused.stderr

    rebuilt = in_tree(tree, kit, named[0])
    assert rebuilt.returncode == 0, rebuilt.stdout + rebuilt.stderr
    rules = json.loads(table.read_text())["rules"]
    assert rules["M2.b"]["value"] == 0.22 and rules["M3.b"]["value"] == 0.22
    drawn = in_tree(tree, kit, generator)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
