"""Tests of rules/rule_table.py (architecture, section 4).

Runs the script as a subprocess against the kit at $PDK_ROOT and against
planted copies of the kit's rule decks in tmp_path, and checks the lclayout
technology file it writes (and the committed copy tech/sg13g2_lclayout.py)
value by value against the kit's sg13g2_tech_default.json.
"""

import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "rules" / "rule_table.py"
CASES = REPO / "tests" / "cases" / "rule_table"
COMMITTED_TECH = REPO / "tech" / "sg13g2_lclayout.py"
KIT_TECH = Path("ihp-sg13g2/libs.tech/klayout/tech")
DECK_DIR = KIT_TECH / "drc" / "rule_decks"
DECK_JSON = DECK_DIR / "sg13g2_tech_default.json"
LYP = KIT_TECH / "sg13g2.lyp"
GRID_UM = 0.005

# A tech-file line carrying a kit rule: `... um(0.18),  # M1.b`
TAGGED = re.compile(r"\b(um2?)\(([-+0-9.eE]+)\)[^#]*#\s*([A-Za-z]+[0-9]*\.[a-z][0-9a-z]*)\s*$")


def load_module():
    spec = importlib.util.spec_from_file_location("rule_table", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rule_table = load_module()


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: these tests read the IHP SG13G2 kit under $PDK_ROOT"
    assert (Path(root) / DECK_JSON).is_file(), f"no {DECK_JSON} under PDK_ROOT={root}"
    return Path(root)


def run(*args, env_pdk_root=None, unset_pdk_root=False):
    env = dict(os.environ)
    if unset_pdk_root:
        env.pop("PDK_ROOT", None)
    elif env_pdk_root is not None:
        env["PDK_ROOT"] = str(env_pdk_root)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, env=env, timeout=300)


def json_key(rule):
    """Deck JSON key of a rule, written out here apart from the script's own mapping."""
    metal = re.fullmatch(r"M[2-5]\.(\w+)", rule)
    via = re.fullmatch(r"V[2-4]\.(\w+)", rule)
    if metal:
        return "Mn_" + metal.group(1)
    if via:
        return "Vn_" + via.group(1)
    return rule.replace(".", "_", 1)


def tagged_values(text):
    """[(line number, function, value, rule)] of the tech file's rule lines."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        match = TAGGED.search(line)
        if match:
            found.append((number, match.group(1), float(match.group(2)), match.group(3)))
    return found


def assert_equals_deck(tech_text, deck_rules):
    values = tagged_values(tech_text)
    assert len(values) > 40, f"only {len(values)} rule values found in the tech file"
    for number, _, value, rule in values:
        key = json_key(rule)
        assert key in deck_rules, f"line {number}: {rule} has no key {key} in the deck JSON"
        assert round(value * 1e6) == round(deck_rules[key] * 1e6), \
            f"line {number}: {rule} is {value} um, the deck JSON {key} is {deck_rules[key]}"
    grid = re.search(r"^grid = um\(([0-9.]+)\)  # grid$", tech_text, re.M)
    assert grid and float(grid.group(1)) == deck_rules["grid"]


@pytest.fixture(scope="module")
def real_build(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    result = run("--pdk-root", kit_root(), "--out", out)
    assert result.returncode == 0, result.stderr
    return out


@pytest.fixture(scope="module")
def deck_rules():
    return json.loads((kit_root() / DECK_JSON).read_text())["drc_rules"]


@pytest.fixture
def planted_kit(tmp_path):
    """Copy of the kit files the script reads: .lyp, main deck, rule_decks/."""
    root = tmp_path / "pdk"
    src = kit_root()
    (root / KIT_TECH / "drc").mkdir(parents=True)
    shutil.copy(src / LYP, root / LYP)
    shutil.copy(src / KIT_TECH / "drc" / "ihp-sg13g2.drc", root / KIT_TECH / "drc" / "ihp-sg13g2.drc")
    shutil.copytree(src / DECK_DIR, root / DECK_DIR)
    return root


# ------------------------------------------------------------ the real kit

def test_rules_json_shape_and_values(real_build, deck_rules):
    table = json.loads((real_build / "rules.json").read_text())
    assert set(table) == {"generator", "deck", "grid_um", "layers", "rules"}
    assert table["generator"] == "rules/rule_table.py"
    assert table["deck"] == "$PDK_ROOT/" + str(DECK_JSON)
    assert table["grid_um"] == deck_rules["grid"] == GRID_UM
    assert set(table["rules"]) == set(rule_table.USED_RULES)
    for rule, entry in table["rules"].items():
        assert set(entry) == {"key", "value", "kind", "layers", "deck_file"}, rule
        assert entry["key"] == json_key(rule)
        assert entry["value"] == deck_rules[entry["key"]], rule
        assert entry["kind"] in {"width", "space", "enclosure", "extension", "area"}, rule
        assert (kit_root() / DECK_DIR / entry["deck_file"]).is_file(), rule
        for layer in entry["layers"]:
            assert f"{layer}.drawing" in table["layers"], (rule, layer)
    assert table["rules"]["M1.b"] == {"key": "M1_b", "value": 0.18, "kind": "space",
                                      "layers": ["Metal1"], "deck_file": "beol/5_16_metal1.drc"}
    assert table["rules"]["V1.c"]["layers"] == ["Metal1", "Via1"]
    assert table["rules"]["M3.a"]["layers"] == ["Metal3"]
    assert table["rules"]["V2.c"]["layers"] == ["Metal2", "Via2"]
    assert table["rules"]["Gat.c"]["kind"] == "extension"
    assert table["rules"]["M1.d"]["kind"] == "area"


def test_layers_are_every_lyp_entry(real_build):
    table = json.loads((real_build / "rules.json").read_text())
    root = ET.parse(kit_root() / LYP).getroot()
    lyp = {p.findtext("name"): [int(n) for n in p.findtext("source").split("/")]
           for p in root.iter("properties")}
    assert table["layers"] == lyp
    assert table["layers"]["Activ.drawing"] == [1, 0]
    assert table["layers"]["Metal1.pin"] == [8, 2]


def test_two_runs_are_byte_identical(real_build, tmp_path):
    result = run("--out", tmp_path, env_pdk_root=kit_root())
    assert result.returncode == 0, result.stderr
    for rel in ("rules.json", "tech/sg13g2_lclayout.py"):
        assert (tmp_path / rel).read_bytes() == (real_build / rel).read_bytes(), rel


def test_generated_tech_file_equals_deck(real_build, deck_rules):
    tech = real_build / "tech" / "sg13g2_lclayout.py"
    text = tech.read_text()
    first = text.splitlines()[0]
    assert first.startswith("# Generated by rules/rule_table.py from $PDK_ROOT/" + str(DECK_JSON))
    assert "do not edit" in first
    assert_equals_deck(text, deck_rules)
    assert rule_table.check_tech_file(tech, real_build / "rules.json") == []
    result = run("--check", tech, "--out", real_build)
    assert result.returncode == 0, result.stdout + result.stderr


def test_generated_tech_file_loads_in_lclayout(real_build):
    tech = real_build / "tech" / "sg13g2_lclayout.py"
    probe = ("import sys; from lclayout import tech_util; t = tech_util.load_tech_file(sys.argv[1]); "
             "print(t.min_spacing[('metal1', 'metal1')], t.via_size['via1'], t.db_unit)")
    result = subprocess.run([sys.executable, "-c", probe, str(tech)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["180", "190", "1e-09"]


def test_committed_tech_file_equals_deck(real_build, deck_rules):
    assert COMMITTED_TECH.is_file(), (
        f"{COMMITTED_TECH.relative_to(REPO)} is missing: `make views` copies it from "
        "build/tech/sg13g2_lclayout.py (python rules/rule_table.py --out build)")
    assert_equals_deck(COMMITTED_TECH.read_text(), deck_rules)
    problems = rule_table.check_tech_file(COMMITTED_TECH, real_build / "rules.json")
    assert problems == [], "\n".join(problems)


# -------------------------------------------------- the comparison function

def test_one_grid_step_off_is_rejected(real_build):
    tech = real_build / "tech" / "sg13g2_lclayout.py"
    table = json.loads((real_build / "rules.json").read_text())
    lines = tech.read_text().splitlines()
    values = tagged_values("\n".join(lines))
    assert values
    for number, function, value, rule in values:
        for step in (GRID_UM, -GRID_UM):
            moved = list(lines)
            new = f"{function}({round(value + step, 6)!r})"
            moved[number - 1] = re.sub(r"\bum2?\([-+0-9.eE]+\)", new, moved[number - 1], count=1)
            problems = rule_table.check_tech_text("\n".join(moved), table, "moved")
            assert len(problems) == 1, (rule, step, problems)
            assert problems[0].startswith(f"moved:{number}: {rule} is "), problems


def test_check_flag_rejects_copy_one_grid_step_off(real_build, tmp_path):
    text = (real_build / "tech" / "sg13g2_lclayout.py").read_text()
    line = "    (l_metal1, l_metal1): um(0.18),  # M1.b\n"
    assert line in text
    copy = tmp_path / "sg13g2_lclayout.py"
    copy.write_text(text.replace(line, line.replace("0.18", "0.185")))
    result = run("--check", copy, "--out", real_build)
    assert result.returncode != 0
    assert "M1.b is 0.185 um" in result.stdout and "M1_b is 0.18 um" in result.stdout


@pytest.mark.parametrize("position", ["first", "last"])
@pytest.mark.parametrize("step", [GRID_UM, -GRID_UM])
def test_mismatch_found_first_and_last(position, step):
    table = json.loads((CASES / "several_rules.json").read_text())
    lines = (CASES / "several_rules_tech.py").read_text().splitlines()
    values = tagged_values("\n".join(lines))
    assert len(values) >= 3
    assert rule_table.check_tech_text("\n".join(lines), table, "case") == []
    number, function, value, rule = values[0] if position == "first" else values[-1]
    lines[number - 1] = re.sub(r"\bum2?\([-+0-9.eE]+\)", f"{function}({round(value + step, 6)!r})",
                               lines[number - 1], count=1)
    problems = rule_table.check_tech_text("\n".join(lines), table, "case")
    assert len(problems) == 1, problems
    assert problems[0].startswith(f"case:{number}: {rule} is "), problems


def test_check_reports_a_changed_layer_number():
    table = json.loads((CASES / "several_rules.json").read_text())
    text = (CASES / "several_rules_tech.py").read_text().replace("(8, 0)", "(8, 2)")
    problems = rule_table.check_tech_text(text, table, "case")
    assert len(problems) == 1 and "Metal1.drawing" in problems[0], problems


def test_check_reports_an_untagged_value_and_an_empty_file():
    table = json.loads((CASES / "several_rules.json").read_text())
    problems = rule_table.check_tech_text("gate_length = um(0.13)\n", table, "case")
    assert any("names no kit rule" in p for p in problems), problems
    assert rule_table.check_tech_text("", table, "case") == ["case: no rule values found"]


# ------------------------------------------------ errors, on planted copies

def assert_fails(result, out, *words):
    assert result.returncode != 0
    for word in words:
        assert word in result.stderr, (word, result.stderr)
    assert not (out / "rules.json").exists()
    assert not (out / "tech" / "sg13g2_lclayout.py").exists()
    leftovers = [p for p in out.rglob("*") if p.is_file()] if out.exists() else []
    assert leftovers == [], leftovers


def test_planted_copy_gives_the_same_table(planted_kit, real_build, tmp_path):
    out = tmp_path / "out"
    result = run("--pdk-root", planted_kit, "--out", out)
    assert result.returncode == 0, result.stderr
    assert (out / "rules.json").read_bytes() == (real_build / "rules.json").read_bytes()


def test_missing_deck_json(planted_kit, tmp_path):
    (planted_kit / DECK_JSON).unlink()
    out = tmp_path / "out"
    assert_fails(run("--pdk-root", planted_kit, "--out", out), out,
                 str(planted_kit / DECK_JSON), "not found")


def test_garbled_deck_json(planted_kit, tmp_path):
    path = planted_kit / DECK_JSON
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    out = tmp_path / "out"
    assert_fails(run("--pdk-root", planted_kit, "--out", out), out, str(path), "garbled JSON")


def test_rule_the_deck_lacks(planted_kit, tmp_path):
    path = planted_kit / DECK_JSON
    data = json.loads(path.read_text())
    del data["drc_rules"]["M1_b"]
    path.write_text(json.dumps(data))
    out = tmp_path / "out"
    assert_fails(run("--pdk-root", planted_kit, "--out", out), out, str(path), "M1_b", "M1.b")


def test_missing_drc_file(planted_kit, tmp_path):
    path = planted_kit / DECK_DIR / "beol" / "5_16_metal1.drc"
    path.unlink()
    out = tmp_path / "out"
    assert_fails(run("--pdk-root", planted_kit, "--out", out), out, str(path), "M1.a")


def test_missing_lyp(planted_kit, tmp_path):
    (planted_kit / LYP).unlink()
    out = tmp_path / "out"
    assert_fails(run("--pdk-root", planted_kit, "--out", out), out, str(planted_kit / LYP))


def test_rule_whose_kind_cannot_be_parsed(planted_kit, tmp_path):
    path = planted_kit / DECK_DIR / "beol" / "5_16_metal1.drc"
    text = path.read_text()
    assert "metal1_drw.space(m1_b_value.um" in text
    path.write_text(text.replace("metal1_drw.space(m1_b_value.um", "metal1_drw.spaced(m1_b_value.um"))
    out = tmp_path / "out"
    assert_fails(run("--pdk-root", planted_kit, "--out", out), out, str(path), "M1.b", "kind")


def test_maximal_deck_value_differing_from_json(planted_kit, tmp_path):
    path = planted_kit / DECK_JSON
    data = json.loads(path.read_text())
    data["drc_rules"]["NW_a"] = 0.625
    path.write_text(json.dumps(data))
    out = tmp_path / "out"
    assert_fails(run("--pdk-root", planted_kit, "--out", out), out,
                 "sg13g2_maximal.drc", "NW.a", str(path))


def test_failed_run_removes_earlier_outputs(planted_kit, tmp_path):
    out = tmp_path / "out"
    assert run("--pdk-root", planted_kit, "--out", out).returncode == 0
    (planted_kit / DECK_JSON).write_text("{")
    assert_fails(run("--pdk-root", planted_kit, "--out", out), out, "garbled JSON")


def test_pdk_root_unset(tmp_path):
    out = tmp_path / "out"
    assert_fails(run("--out", out, unset_pdk_root=True), out, "PDK_ROOT")
