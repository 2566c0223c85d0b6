"""Tests of the rule table, rules/.

Runs `python -m rules.rule_table` as a subprocess against the kit at
$PDK_ROOT and against planted copies of the kit files in tmp_path, and checks
the lclayout technology file it writes (and the committed copy
tech/sg13g2_lclayout.py) value by value against the kit's
sg13g2_tech_default.json and the slice template tech/slice_template.toml.
"""

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

from layout.template import read as read_template
from rules import kit_rules, tech_check

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "rule_table"
COMMITTED_TECH = REPO / "tech" / "sg13g2_lclayout.py"
KIT_TECH = Path("ihp-sg13g2/libs.tech/klayout/tech")
DECK_DIR = KIT_TECH / "drc" / "rule_decks"
DECK_JSON = DECK_DIR / "sg13g2_tech_default.json"
LYP = KIT_TECH / "sg13g2.lyp"
STDCELL_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
TEMPLATE = REPO / "tech" / "slice_template.toml"
GRID_UM = 0.005

# A tech-file line carrying a kit rule: `... um(0.18),  # M1.b`
TAGGED = re.compile(r"\b(um2?)\(([-+0-9.eE]+)\)[^#]*#\s*([A-Za-z]+[0-9]*\.[a-z][0-9a-z]*)\s*$")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: these tests read the IHP SG13G2 kit under $PDK_ROOT"
    assert (Path(root) / DECK_JSON).is_file(), f"no {DECK_JSON} under PDK_ROOT={root}"
    return Path(root)


def run(*args, env_pdk_root=None, unset_pdk_root=False):
    env = dict(os.environ, PYTHONPATH=str(REPO))
    if unset_pdk_root:
        env.pop("PDK_ROOT", None)
    elif env_pdk_root is not None:
        env["PDK_ROOT"] = str(env_pdk_root)
    return subprocess.run([sys.executable, "-m", "rules.rule_table", *map(str, args)],
                          capture_output=True, text=True, env=env, cwd=REPO, timeout=300)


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


@pytest.fixture(scope="module")
def template():
    return read_template(TEMPLATE)


@pytest.fixture
def planted_kit(tmp_path):
    """Copy of the kit files the script reads: .lyp, main deck, rule_decks/,
    the standard-cell LEF."""
    root = tmp_path / "pdk"
    src = kit_root()
    (root / KIT_TECH / "drc").mkdir(parents=True)
    (root / STDCELL_LEF).parent.mkdir(parents=True)
    shutil.copy(src / LYP, root / LYP)
    shutil.copy(src / STDCELL_LEF, root / STDCELL_LEF)
    shutil.copy(src / KIT_TECH / "drc" / "ihp-sg13g2.drc", root / KIT_TECH / "drc" / "ihp-sg13g2.drc")
    shutil.copytree(src / DECK_DIR, root / DECK_DIR)
    return root


# ------------------------------------------------------------ the real kit

def test_rules_json_shape_and_values(real_build, deck_rules):
    table = json.loads((real_build / "rules.json").read_text())
    assert set(table) == {"generator", "deck", "grid_um", "layers", "rules",
                          "sites", "kit_files", "table_sha256"}
    assert table["generator"] == "rules/rule_table.py"
    assert table["deck"] == "$PDK_ROOT/" + str(DECK_JSON)
    assert table["grid_um"] == deck_rules["grid"] == GRID_UM
    assert set(table["rules"]) == set(kit_rules.USED_RULES)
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
    assert tech_check.check_tech_file(tech, real_build / "rules.json") == []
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


def test_generated_tech_file_lays_out_an_inverter(real_build, tmp_path):
    """lclayout 0.0.18 places and routes tests/cases/rule_table/inv.spice with
    the generated file (models renamed, as the case's header says); with the
    template's half-pitch track offset as its grid offset it stopped at "Gate
    not x-aligned on grid" and wrote nothing."""
    netlist = tmp_path / "inv.sp"
    netlist.write_text((CASES / "inv.spice").read_text()
                       .replace("sg13_lv_nmos", "nmos").replace("sg13_lv_pmos", "pmos"))
    out = tmp_path / "out"
    out.mkdir()
    lclayout = Path(sys.executable).parent / "lclayout"
    result = subprocess.run([str(lclayout), "--output-dir", str(out), "--tech",
                             str(real_build / "tech" / "sg13g2_lclayout.py"),
                             "--netlist", str(netlist), "--cell", "inv_x1"],
                            capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, PYTHONHASHSEED="0"))
    assert result.returncode == 0, result.stderr[-2000:]
    assert (out / "inv_x1.gds").stat().st_size > 0 and (out / "inv_x1.lef").is_file()
    assert "SITE CoreSite" in (out / "inv_x1.lef").read_text()


def test_committed_tech_file_equals_deck(real_build, deck_rules):
    assert COMMITTED_TECH.is_file(), (
        f"{COMMITTED_TECH.relative_to(REPO)} is missing: `make views` copies it from "
        "build/tech/sg13g2_lclayout.py (python -m rules.rule_table --out build)")
    assert_equals_deck(COMMITTED_TECH.read_text(), deck_rules)
    problems = tech_check.check_tech_file(COMMITTED_TECH, real_build / "rules.json")
    assert problems == [], "\n".join(problems)


# -------------------------------------------------- the comparison function

def test_one_grid_step_off_is_rejected(real_build, template):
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
            problems = tech_check.check_tech_text("\n".join(moved), table, "moved", template)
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
    assert tech_check.check_tech_text("\n".join(lines), table, "case") == []
    number, function, value, rule = values[0] if position == "first" else values[-1]
    lines[number - 1] = re.sub(r"\bum2?\([-+0-9.eE]+\)", f"{function}({round(value + step, 6)!r})",
                               lines[number - 1], count=1)
    problems = tech_check.check_tech_text("\n".join(lines), table, "case")
    assert len(problems) == 1, problems
    assert problems[0].startswith(f"case:{number}: {rule} is "), problems


def test_check_reports_a_changed_layer_number():
    table = json.loads((CASES / "several_rules.json").read_text())
    text = (CASES / "several_rules_tech.py").read_text().replace("(8, 0)", "(8, 2)")
    problems = tech_check.check_tech_text(text, table, "case")
    assert len(problems) == 1 and "Metal1.drawing" in problems[0], problems


def test_check_reports_an_untagged_value_and_an_empty_file():
    table = json.loads((CASES / "several_rules.json").read_text())
    problems = tech_check.check_tech_text("gate_length = um(0.13)\n", table, "case")
    assert any("names no kit rule" in p for p in problems), problems
    assert tech_check.check_tech_text("", table, "case") == ["case: no rule values found"]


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


# ------------------------------------------------ rule values past a limit

def set_deck_value(kit, key, value):
    path = kit / DECK_JSON
    data = json.loads(path.read_text())
    data["drc_rules"][key] = value
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("key, rule, value", [
    ("M1_b", "M1.b", -0.18),     # space, beol/5_16_metal1.drc
    ("M1_b", "M1.b", 0),         # space: 0 is past the limit too
    ("M1_a", "M1.a", 0),         # width
    ("M1_d", "M1.d", 0),         # area, sg13g2_maximal.drc
    ("V1_c", "V1.c", -0.005),    # enclosure, beol/5_19_via1.drc
    ("V1_c1", "V1.c1", -0.005),  # enclosure, sg13g2_maximal.drc
    ("Gat_c", "Gat.c", -0.005),  # extension
])
def test_value_past_its_limit_is_refused(planted_kit, tmp_path, key, rule, value):
    path = set_deck_value(planted_kit, key, value)
    out = tmp_path / "out"
    result = run("--pdk-root", planted_kit, "--out", out)
    assert_fails(result, out, str(path), repr(key), f"rule {rule},")


def test_zero_enclosure_is_accepted(real_build, deck_rules, planted_kit, tmp_path):
    assert deck_rules["M1_c"] == 0.0    # the kit's own Metal1 enclosure of Cont
    table = json.loads((real_build / "rules.json").read_text())
    assert table["rules"]["M1.c"]["value"] == 0.0
    assert table["rules"]["M1.c"]["kind"] == "enclosure"
    set_deck_value(planted_kit, "V1_c", 0.0)
    out = tmp_path / "out"
    result = run("--pdk-root", planted_kit, "--out", out)
    assert result.returncode == 0, result.stderr
    assert json.loads((out / "rules.json").read_text())["rules"]["V1.c"]["value"] == 0.0


# ---------------------------------------------------- kit files and sites

def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def test_kit_files_lists_every_file_read(real_build):
    table = json.loads((real_build / "rules.json").read_text())
    read = {DECK_JSON, LYP, STDCELL_LEF, KIT_TECH / "drc" / "ihp-sg13g2.drc",
            DECK_DIR / "layers_def.drc", DECK_DIR / "geometry" / "3_1_offgrid.drc"}
    read |= {DECK_DIR / entry["deck_file"] for entry in table["rules"].values()}
    assert table["kit_files"] == {str(rel): sha256(kit_root() / rel) for rel in read}


def test_edited_deck_file_changes_only_its_hash(planted_kit, real_build, tmp_path):
    rel = DECK_DIR / "beol" / "5_16_metal1.drc"
    with open(planted_kit / rel, "a") as deck:
        deck.write("# edited\n")
    out = tmp_path / "out"
    result = run("--pdk-root", planted_kit, "--out", out)
    assert result.returncode == 0, result.stderr
    planted = json.loads((out / "rules.json").read_text())["kit_files"]
    real = json.loads((real_build / "rules.json").read_text())["kit_files"]
    assert set(planted) == set(real)
    assert [k for k in sorted(real) if planted[k] != real[k]] == [str(rel)]
    assert planted[str(rel)] == sha256(planted_kit / rel)


def test_core_site_size(real_build):
    table = json.loads((real_build / "rules.json").read_text())
    assert table["sites"] == {"CoreSite": {"width": 0.48, "height": 3.78}}


def test_missing_stdcell_lef(planted_kit, tmp_path):
    (planted_kit / STDCELL_LEF).unlink()
    out = tmp_path / "out"
    assert_fails(run("--pdk-root", planted_kit, "--out", out), out,
                 str(planted_kit / STDCELL_LEF), "not found")


def test_garbled_core_site_size(planted_kit, tmp_path):
    path = planted_kit / STDCELL_LEF
    text = path.read_text()
    garbled = re.sub(r"(SITE\s+CoreSite\b.*?SIZE\s+)0\.48 BY 3\.78", r"\g<1>0.48 BY ;",
                     text, count=1, flags=re.S)
    assert garbled != text
    path.write_text(garbled)
    out = tmp_path / "out"
    assert_fails(run("--pdk-root", planted_kit, "--out", out), out, str(path), "CoreSite", "SIZE")


# ---------------------------------------------- the slice template's lines

# A template line of the tech file: `unit_cell_height = um(3.78)  # template: size.height`
TEMPLATE_LINE = re.compile(r"^(\w+) = (.+?)  # template: (\S+)$", re.M)


def template_key(tpl, key):
    """KEY ("size.height", "bands.nmos_activ_y[0]") of TPL, apart from the script's reader."""
    value = tpl
    for part in key.split("."):
        name, _, index = part.partition("[")
        value = value[name]
        if index:
            value = value[int(index.rstrip("]"))]
    return value


@pytest.mark.parametrize("which", ["generated", "committed"])
def test_architecture_lines_equal_the_template(real_build, which):
    tech = real_build / "tech" / "sg13g2_lclayout.py" if which == "generated" else COMMITTED_TECH
    tpl = tomllib.loads(TEMPLATE.read_text())
    lines = {name: (written, key) for name, written, key in TEMPLATE_LINE.findall(tech.read_text())}
    assert {name: key for name, (_, key) in lines.items()} == {
        "routing_grid_pitch_x": "grid.Metal2.pitch", "routing_grid_pitch_y": "core.metal1_pitch",
        "unit_cell_width": "core.gate_pitch", "unit_cell_height": "size.height",
        "power_rail_width": "rails.height",
        "transistor_offset_y": "bands.nmos_activ_y[0]", "lef_site": "size.site"}
    for name, (written, key) in lines.items():
        want = template_key(tpl, key)
        if isinstance(want, str):
            assert written == repr(want), (name, written, key, want)
        else:
            assert written == f"um({want!r})", (name, written, key, want)
    assert lines["unit_cell_height"][0] == "um(3.78)"


def template_variant(tmp_path, *replacements):
    text = TEMPLATE.read_text()
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "slice_template.toml"
    path.write_text(text)
    return path


def test_check_reports_a_changed_size_height(real_build, tmp_path):
    variant = template_variant(tmp_path, ("height = 3.78", "height = 4.2"), ("vdd_y = 3.78", "vdd_y = 4.2"))
    result = run("--check", real_build / "tech" / "sg13g2_lclayout.py", "--out", real_build,
                 "--template", variant)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "unit_cell_height is 3.78 um" in result.stdout and "size.height is 4.2 um" in result.stdout
    assert len(result.stdout.splitlines()) == 1, result.stdout


def test_check_reports_a_template_the_reader_refuses(real_build, tmp_path):
    variant = template_variant(tmp_path, ("height = 3.78", "height = 4.2"))
    result = run("--check", real_build / "tech" / "sg13g2_lclayout.py", "--out", real_build,
                 "--template", variant)
    assert result.returncode == 1
    assert str(variant) in result.stderr and "size.height" in result.stderr, result.stderr


def test_tag_naming_a_key_the_template_lacks(real_build, template):
    text = (real_build / "tech" / "sg13g2_lclayout.py").read_text()
    line = "unit_cell_height = um(3.78)  # template: size.height"
    assert line in text
    table = json.loads((real_build / "rules.json").read_text())
    problems = tech_check.check_tech_text(text.replace(line, line + "x"), table, "tech", template)
    assert any("size.heightx" in p and "lacks" in p for p in problems), problems
    assert any("unit_cell_height is not tagged 'template: size.height'" in p for p in problems), problems


def test_template_tag_without_a_template_is_a_problem(real_build):
    text = (real_build / "tech" / "sg13g2_lclayout.py").read_text()
    table = json.loads((real_build / "rules.json").read_text())
    problems = tech_check.check_tech_text(text, table, "tech")
    assert problems and all("no slice template was given" in p for p in problems), problems


def test_missing_template(tmp_path):
    out = tmp_path / "out"
    missing = tmp_path / "none.toml"
    assert_fails(run("--out", out, "--template", missing, env_pdk_root=kit_root()), out,
                 str(missing), "missing")


def test_garbled_template(tmp_path):
    out = tmp_path / "out"
    garbled = tmp_path / "garbled.toml"
    text = TEMPLATE.read_text()
    assert text.count("\n[size]") == 1
    garbled.write_text(text.replace("\n[size]", "\n[size", 1))
    assert_fails(run("--out", out, "--template", garbled, env_pdk_root=kit_root()), out,
                 str(garbled), "garbled")


def test_template_key_missing(tmp_path):
    out = tmp_path / "out"
    variant = template_variant(tmp_path, ("gate_pitch = 0.96", "gate_pitchx = 0.96"))
    assert_fails(run("--out", out, "--template", variant, env_pdk_root=kit_root()), out,
                 str(variant), "core.gate_pitch")


def pmos_top_variant(tmp_path, top):
    """The committed template with bands.pmos_activ_y[1] set to TOP um,
    its other values as they are."""
    text = TEMPLATE.read_text()
    low = tomllib.loads(text)["bands"]["pmos_activ_y"][0]
    text, count = re.subn(r"^pmos_activ_y = \[[^\]]*\]", f"pmos_activ_y = [{low}, {top}]", text,
                          flags=re.M)
    assert count == 1
    path = tmp_path / "slice_template.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("step", [0.0, 0.005, -0.005])
def test_uneven_transistor_bands_are_refused(tmp_path, step):
    """The PMOS band's top edge as far below size.height as the NMOS band's
    bottom edge is above 0 passes; one grid step either way fails."""
    tpl = tomllib.loads(TEMPLATE.read_text())
    even = round(tpl["size"]["height"] - tpl["bands"]["nmos_activ_y"][0], 6)
    variant = pmos_top_variant(tmp_path, round(even + step, 6))
    out = tmp_path / "out"
    result = run("--out", out, "--template", variant, env_pdk_root=kit_root())
    if step == 0.0:
        assert result.returncode == 0, result.stderr
        return
    assert_fails(result, out, str(variant), "bands.nmos_activ_y[0]", "bands.pmos_activ_y[1]")
