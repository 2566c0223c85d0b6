"""The kit's rule table (architecture, section 4): what rules/rule_table.py
writes to rules.json.

build_table(pdk_root) reads, under PDK_ROOT,
  sg13g2_tech_default.json   the value of every used rule (and the grid)
  the rule deck files        each rule's kind and layers (rules/deck_parse.py)
  sg13g2.lyp                 layer numbers
  sg13g2_stdcell.lef         the size of SITE CoreSite
and returns the table with the SHA-256 of every file it read (kit_files).
A file that is missing or does not give a value, or a value that no layout
can draw (a width, space or area <= 0, an enclosure or extension < 0), is a
RuleTableError naming the file and the key. Lengths are um, areas um^2.
"""

import os
import re
import xml.etree.ElementTree as ET
from pathlib import Path

from rules.deck_parse import LayerResolver, assignments, parse_maximal, parse_modular, strip_comment_lines
from rules.digest import file_sha256
from rules.errors import RuleTableError, read_json, read_text

GENERATOR = "rules/rule_table.py"

# Rules the slices use, each with the deck file (relative to rule_decks/) that
# applies it. The value always comes from sg13g2_tech_default.json; the deck
# file gives kind and layers. Rules the modular decks (feol/, beol/) do not
# apply are taken from sg13g2_maximal.drc, whose stated value must equal the
# JSON value. M2.c1 and M3.c1 (Metal(n) endcap enclosure of Via(n-1)) are not
# listed: the kit's JSON has no key for them (no "Mn_c1"); only
# sg13g2_maximal.drc states them, as a literal 0.05.
USED_RULES = {
    # 5.1 NWell
    "NW.a": "sg13g2_maximal.drc",
    "NW.b": "feol/5_1_nwell.drc",
    "NW.c": "sg13g2_maximal.drc",
    "NW.d": "sg13g2_maximal.drc",
    "NW.e": "sg13g2_maximal.drc",
    "NW.f": "sg13g2_maximal.drc",
    # 5.5 Activ
    "Act.a": "feol/5_5_activ.drc",
    "Act.b": "feol/5_5_activ.drc",
    "Act.c": "sg13g2_maximal.drc",
    "Act.d": "sg13g2_maximal.drc",
    # 5.8 GatPoly
    "Gat.a": "feol/5_8_gatpoly.drc",
    "Gat.b": "feol/5_8_gatpoly.drc",
    "Gat.c": "sg13g2_maximal.drc",
    "Gat.d": "feol/5_8_gatpoly.drc",
    "Gat.e": "sg13g2_maximal.drc",
    # 5.10 pSD
    "pSD.a": "sg13g2_maximal.drc",
    "pSD.b": "sg13g2_maximal.drc",
    "pSD.c": "sg13g2_maximal.drc",
    "pSD.c1": "feol/5_10_psd.drc",
    "pSD.d": "sg13g2_maximal.drc",
    "pSD.d1": "sg13g2_maximal.drc",
    "pSD.i": "sg13g2_maximal.drc",
    "pSD.j": "sg13g2_maximal.drc",
    "pSD.k": "sg13g2_maximal.drc",
    # 5.14 Cont
    "Cnt.a": "feol/5_14_cont.drc",
    "Cnt.b": "feol/5_14_cont.drc",
    "Cnt.c": "feol/5_14_cont.drc",
    "Cnt.d": "feol/5_14_cont.drc",
    "Cnt.e": "feol/5_14_cont.drc",
    "Cnt.f": "sg13g2_maximal.drc",
    "Cnt.g1": "feol/5_14_cont.drc",
    "Cnt.g2": "feol/5_14_cont.drc",
    # 5.16 Metal1
    "M1.a": "beol/5_16_metal1.drc",
    "M1.b": "beol/5_16_metal1.drc",
    "M1.c": "sg13g2_maximal.drc",
    "M1.c1": "sg13g2_maximal.drc",
    "M1.d": "sg13g2_maximal.drc",
    # 5.19 Via1
    "V1.a": "beol/5_19_via1.drc",
    "V1.b": "beol/5_19_via1.drc",
    "V1.c": "beol/5_19_via1.drc",
    "V1.c1": "sg13g2_maximal.drc",
    # 5.17 Metal(n), n = 2, 3 (JSON keys Mn_*)
    "M2.a": "beol/5_17_metaln.drc",
    "M2.b": "beol/5_17_metaln.drc",
    "M2.c": "sg13g2_maximal.drc",
    "M2.d": "sg13g2_maximal.drc",
    "M3.a": "beol/5_17_metaln.drc",
    "M3.b": "beol/5_17_metaln.drc",
    "M3.c": "sg13g2_maximal.drc",
    "M3.d": "sg13g2_maximal.drc",
    # 5.20 Via(n), n = 2 (JSON keys Vn_*)
    "V2.a": "beol/5_20_vian.drc",
    "V2.b": "beol/5_20_vian.drc",
    "V2.c": "beol/5_20_vian.drc",
    "V2.c1": "sg13g2_maximal.drc",
    # 5.21 TopVia1, 5.22 TopMetal1
    "TV1.a": "beol/5_21_topvia1.drc",
    "TV1.b": "beol/5_21_topvia1.drc",
    "TM1.a": "beol/5_22_topmetal1.drc",
    "TM1.b": "beol/5_22_topmetal1.drc",
}

# The drawing grid: JSON key "grid", stated again by this deck file as GRID = N.nm.
GRID_KEY = "grid"
GRID_DECK = "geometry/3_1_offgrid.drc"

KIT_TECH = "ihp-sg13g2/libs.tech/klayout/tech"
DRC_DIR = KIT_TECH + "/drc"
DECK_DIR = DRC_DIR + "/rule_decks"
DECK_JSON = DECK_DIR + "/sg13g2_tech_default.json"
LYP = KIT_TECH + "/sg13g2.lyp"
STDCELL_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"   # SITE CoreSite
SITES = ("CoreSite",)
LAYERS_DEF = "layers_def.drc"          # under rule_decks/: get_polygons(L, D)
MAIN_DECK = "../ihp-sg13g2.drc"        # relative to rule_decks/: derived layers
MAXIMAL_DECK = "sg13g2_maximal.drc"

# Kinds whose value must be above 0, and kinds whose value must not be below 0.
# An enclosure or extension of exactly 0 is a real rule: the kit's own M1.c
# (Metal1 enclosure of Cont) is 0.0.
POSITIVE_KINDS = {"width", "space", "area"}
NOT_NEGATIVE_KINDS = {"enclosure", "extension"}


# ---------------------------------------------------------------- kit files

def load_deck_json(path):
    """The kit's rule values: {"M1_b": 0.18, ...} from key "drc_rules"."""
    data = read_json(path, "deck JSON")
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict):
        raise RuleTableError(f'{path}: no "drc_rules" object')
    return rules


def load_lyp(path):
    """Every .lyp entry: {"Activ.drawing": [1, 0], ...}."""
    text = read_text(path, "layer-properties file")
    try:
        root = ET.fromstring(text)
    except ET.ParseError as err:
        raise RuleTableError(f"{path}: garbled layer-properties XML ({err})") from None
    layers = {}
    for props in root.iter("properties"):
        name = (props.findtext("name") or "").strip()
        source = (props.findtext("source") or "").strip()
        if not name and not source:
            continue  # a group without its own layer
        match = re.fullmatch(r"(\d+)/(\d+)(?:@\d+)?", source)
        if not name or not match:
            raise RuleTableError(f"{path}: entry {name!r} has no layer/datatype source ({source!r})")
        if name in layers:
            raise RuleTableError(f"{path}: layer {name!r} is listed twice")
        layers[name] = [int(match.group(1)), int(match.group(2))]
    if not layers:
        raise RuleTableError(f"{path}: no layer entries")
    return layers


def rule_key(rule):
    """Deck JSON key for an output name: M2.a -> Mn_a, V2.c -> Vn_c, Cnt.g1 -> Cnt_g1."""
    match = re.fullmatch(r"M([2-5])\.(\w+)", rule)
    if match:
        return "Mn_" + match.group(2)
    match = re.fullmatch(r"V([2-4])\.(\w+)", rule)
    if match:
        return "Vn_" + match.group(2)
    return rule.replace(".", "_", 1)


def json_value(rules, key, rule, json_path):
    if key not in rules:
        raise RuleTableError(f"{json_path}: no key {key!r} for rule {rule}")
    value = rules[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleTableError(f"{json_path}: key {key!r} (rule {rule}) is not a number: {value!r}")
    return float(value)



def refuse_bad_value(rule, key, kind, value, json_path):
    """RuleTableError if a rule's kit VALUE cannot be drawn for its KIND."""
    unit = "um^2" if kind == "area" else "um"
    what = ("an " if kind[0] in "aeiou" else "a ") + kind + " rule"
    if kind in POSITIVE_KINDS and value <= 0:
        raise RuleTableError(f"{json_path}: key {key!r} (rule {rule}, {what}) is "
                             f"{value!r} {unit}; {what} must be above 0")
    if kind in NOT_NEGATIVE_KINDS and value < 0:
        raise RuleTableError(f"{json_path}: key {key!r} (rule {rule}, {what}) is "
                             f"{value!r} {unit}; {what} must not be below 0")


# A LEF number: digits with an optional fraction, nothing else.
LEF_NUMBER = r"([0-9]+(?:\.[0-9]+)?)"


def load_sites(path, names):
    """{name: {"width": um, "height": um}} of each SITE NAME of a LEF file."""
    text = read_text(path, "standard-cell LEF")
    sites = {}
    for name in names:
        block = re.search(r"(?ms)^SITE\s+" + re.escape(name) + r"\s*$(.*?)^END\s+" + re.escape(name) + r"\b", text)
        if not block:
            raise RuleTableError(f"{path}: no SITE {name}")
        size = re.search(r"^\s*SIZE\s+" + LEF_NUMBER + r"\s+BY\s+" + LEF_NUMBER + r"\s*;\s*$",
                         block.group(1), re.M)
        if not size:
            raise RuleTableError(f"{path}: SITE {name} has no readable SIZE W BY H line")
        width, height = float(size.group(1)), float(size.group(2))
        if width <= 0 or height <= 0:
            raise RuleTableError(f"{path}: SITE {name} SIZE {width} BY {height} is not above 0")
        sites[name] = {"width": width, "height": height}
    return sites


# -------------------------------------------------------------- the table

def build_table(pdk_root):
    """The whole rules.json content but its table_sha256, or RuleTableError."""
    pdk_root = Path(pdk_root)
    json_path = pdk_root / DECK_JSON
    deck_dir = pdk_root / DECK_DIR
    values = load_deck_json(json_path)
    layers = load_lyp(pdk_root / LYP)
    sites = load_sites(pdk_root / STDCELL_LEF, SITES)
    read_files = [DECK_JSON, LYP, STDCELL_LEF]
    lyp_by_number = {tuple(v): k for k, v in layers.items()}

    files = {}

    def deck_text(rel, rule):
        if rel not in files:
            path = Path(os.path.normpath(deck_dir / rel))
            if not path.is_file():
                raise RuleTableError(f"{path}: rule deck file not found (needed for {rule})")
            files[rel] = read_text(path, "rule deck file")
            read_files.append(os.path.relpath(path, pdk_root))
        return files[rel]

    grid = json_value(values, GRID_KEY, "grid", json_path)
    grid_text = strip_comment_lines(deck_text(GRID_DECK, "grid"))
    grid_nm = re.search(r"\bGRID\s*=\s*([0-9.]+)\.nm\b", grid_text)
    if not grid_nm:
        raise RuleTableError(f"{deck_dir / GRID_DECK}: no GRID = N.nm statement (grid)")
    if round(float(grid_nm.group(1)) * 1000) != round(grid * 1e6):
        raise RuleTableError(
            f"{deck_dir / GRID_DECK}: GRID is {grid_nm.group(1)} nm, the deck JSON grid is {grid} um")

    rules = {}
    for rule, rel in USED_RULES.items():
        key = rule_key(rule)
        value = json_value(values, key, rule, json_path)
        text = deck_text(rel, rule)
        where = str(deck_dir / rel)
        stated = None
        if rel == MAXIMAL_DECK:
            resolver = LayerResolver([assignments(strip_comment_lines(text))], lyp_by_number, where)
            kind, rule_layers, stated = parse_maximal(text, where, rule, value, resolver)
        else:
            scopes = [assignments(strip_comment_lines(text)),
                      assignments(strip_comment_lines(deck_text(MAIN_DECK, rule))),
                      assignments(strip_comment_lines(deck_text(LAYERS_DEF, rule)))]
            resolver = LayerResolver(scopes, lyp_by_number, where)
            kind, rule_layers = parse_modular(text, where, rule, key, resolver)
        refuse_bad_value(rule, key, kind, value, json_path)
        if stated is not None and round(float(stated) * 1e6) != round(value * 1e6):
            raise RuleTableError(
                f"{where}: rule {rule} states {stated}, but {json_path} has {key} = {value!r}")
        for layer in rule_layers:
            if f"{layer}.drawing" not in layers:
                raise RuleTableError(f"{where}: rule {rule}: layer {layer} has no .drawing entry in {pdk_root / LYP}")
        rules[rule] = {"key": key, "value": value, "kind": kind,
                       "layers": rule_layers, "deck_file": rel}
    return {
        "generator": GENERATOR,
        "deck": "$PDK_ROOT/" + DECK_JSON,
        "grid_um": grid,
        "layers": layers,
        "rules": rules,
        "sites": sites,
        "kit_files": {rel: file_sha256(pdk_root / rel) for rel in sorted(read_files)},
    }
