"""The rule table is tied to the kit it was read from (layout/kit.py; issue
'Repairs from the first review', part 9, the random fault draw's survivor
rules_json_edited).

A copy of build/rules.json with M3.b one grid step smaller (0.205 for 0.21 um)
passed every check and test before; now Kit() refuses it naming the rule and
the file. So do a table edited elsewhere, a table read from another kit
file, a kit moved away (PDK_ROOT), and a missing, garbled or incomplete table.
"""

import json
from pathlib import Path

import pytest

from layout.errors import LayoutError
from layout.kit import Kit

REPO = Path(__file__).resolve().parents[1]
BUILT = REPO / "build" / "rules.json"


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
    refused(tmp_path / "rules.json", "is missing", "make build/rules.json")


def test_garbled_table(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(BUILT.read_text()[:200])
    refused(path, "garbled")


@pytest.mark.parametrize("key", ["kit_files", "table_sha256", "sites"])
def test_table_lacking_a_key(tmp_path, table, key):
    del table[key]
    refused(written(tmp_path, table), repr(key))
