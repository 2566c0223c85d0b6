#!/usr/bin/env python3
"""Rule table for the IHP SG13G2 slices (architecture, section 4).

Reads the kit's rule values (sg13g2_tech_default.json), the KLayout rule deck
file that applies each value (for the rule's kind and layers) and the kit's
layer-properties file (sg13g2.lyp, for layer numbers), and writes

  OUT/rules.json                 the table the layout code reads
  OUT/tech/sg13g2_lclayout.py    a technology file for LibreCell lclayout 0.0.18

    python rules/rule_table.py --pdk-root $PDK_ROOT --out build
    python rules/rule_table.py --check tech/sg13g2_lclayout.py --out build

Lengths are in um, areas in um^2. Stdlib only.
"""

import argparse
import json
import os
import re
import sys
import tempfile
import xml.etree.ElementTree as ET
from pathlib import Path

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
    # 5.21 TopVia1, 5.22 TopMetal1
    "TV1.a": "beol/5_21_topvia1.drc",
    "TV1.b": "beol/5_21_topvia1.drc",
    "TM1.a": "beol/5_22_topmetal1.drc",
    "TM1.b": "beol/5_22_topmetal1.drc",
}

# The drawing grid: JSON key "grid", stated again by this deck file as GRID = N.nm.
GRID_KEY = "grid"
GRID_DECK = "geometry/3_1_offgrid.drc"

GENERATOR = "rules/rule_table.py"
KIT_TECH = "ihp-sg13g2/libs.tech/klayout/tech"
DRC_DIR = KIT_TECH + "/drc"
DECK_DIR = DRC_DIR + "/rule_decks"
DECK_JSON = DECK_DIR + "/sg13g2_tech_default.json"
LYP = KIT_TECH + "/sg13g2.lyp"
LAYERS_DEF = "layers_def.drc"          # under rule_decks/: get_polygons(L, D)
MAIN_DECK = "../ihp-sg13g2.drc"        # relative to rule_decks/: derived layers
MAXIMAL_DECK = "sg13g2_maximal.drc"

RULES_JSON = "rules.json"
TECH_FILE = "tech/sg13g2_lclayout.py"

# lclayout cell architecture (library choices, not kit rules), in Metal1 tracks
# of pitch M1.a + M1.b.
LCLAYOUT_CELL_HEIGHT_TRACKS = 12
LCLAYOUT_GATE_PITCH_TRACKS = 2

# Deck method names by kind of check. Bare names (no receiver) also count
# inside a universal-DRC .drc(...) call, whose receiver is the primary layer.
KIND_OF_METHOD = {
    "width": "width", "ext_width": "width",
    "without_bbox_width": "width", "without_bbox_min": "width",
    "without_bbox_max": "width",
    "space": "space", "ext_space": "space", "notch": "space",
    "ext_notch": "space", "isolated": "space", "ext_isolated": "space",
    "separation": "space", "ext_separation": "space", "sep": "space",
    "enclosed": "enclosure", "ext_enclosed": "enclosure",
    "enclosing": "enclosure", "ext_enclosing": "enclosure",
    "with_area": "area", "ext_with_area": "area", "without_area": "area",
}
# Methods whose receiver is the inner layer (the argument encloses it).
RECEIVER_IS_INNER = {"enclosed", "ext_enclosed"}
TWO_LAYER_KINDS = {"enclosure"}


class RuleTableError(Exception):
    """A kit file is missing, unreadable or does not give a used rule."""


# ---------------------------------------------------------------- kit files

def read_text(path, what):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RuleTableError(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError) as err:
        raise RuleTableError(f"{path}: cannot read {what}: {err}") from None


def load_deck_json(path):
    """The kit's rule values: {"M1_b": 0.18, ...} from key "drc_rules"."""
    text = read_text(path, "deck JSON")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise RuleTableError(
            f"{path}: garbled JSON (line {err.lineno}, column {err.colno}: {err.msg})"
        ) from None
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


# ------------------------------------------------------------ deck parsing

def strip_comment_lines(text):
    """Blank out Ruby comment lines, keeping offsets and line numbers."""
    return re.sub(r"(?m)^[ \t]*#.*$", lambda m: " " * len(m.group(0)), text)


def assignments(text):
    """First `name = expression` of each name, in file order."""
    found = {}
    for match in re.finditer(r"(?m)^[ \t]*([A-Za-z_]\w*)[ \t]*=(?![=~>])[ \t]*(.+)$", text):
        found.setdefault(match.group(1), match.group(2).strip())
    return found


def matching_open(text, close_pos):
    """Index of the bracket that opens the one closing at close_pos, or -1."""
    opener = {")": "(", "]": "["}
    stack = []
    for pos in range(close_pos, -1, -1):
        char = text[pos]
        if char in opener:
            stack.append(opener[char])
        elif char in "([":
            if not stack or stack.pop() != char:
                return -1
            if not stack:
                return pos
    return -1


def chain_root(text, dot_pos):
    """First identifier of the receiver chain that ends just before text[dot_pos] == '.'."""
    pos = dot_pos - 1
    root = None
    while pos >= 0:
        char = text[pos]
        if char in ")]":
            pos = matching_open(text, pos)
            if pos < 0:
                return None
            pos -= 1
        elif char.isalnum() or char == "_":
            end = pos + 1
            while pos >= 0 and (text[pos].isalnum() or text[pos] == "_"):
                pos -= 1
            root = text[pos + 1:end]
            if pos >= 0 and text[pos] == ".":
                pos -= 1
                continue
            break  # not preceded by '.': this identifier starts the chain
        else:
            break
    return root


def call_args(text, open_pos):
    """Top-level arguments of the call whose '(' is at open_pos, and the closing index."""
    depth = 0
    args, start = [], open_pos + 1
    for pos in range(open_pos, len(text)):
        char = text[pos]
        if char in "([{":
            depth += 1
        elif char in ")]}":
            depth -= 1
            if depth == 0:
                args.append(text[start:pos].strip())
                return [a for a in args if a], pos
        elif char == "," and depth == 1:
            args.append(text[start:pos].strip())
            start = pos + 1
    return [a for a in args if a], len(text)


def expression_root(expr, argument=False):
    """First identifier of an expression; for a call argument None if it is a
    length (x.um), a number or an option (name: value)."""
    expr = expr.strip()
    if re.match(r"[A-Za-z_]\w*\s*:", expr) or "drc_rules" in expr:
        return None
    if argument and re.match(r"[\w.]*\.um2?\b", expr):
        return None
    match = re.match(r"[(\s]*([A-Za-z_]\w*)", expr)
    if not match:
        return None
    name = match.group(1)
    if re.match(r"[A-Za-z_]\w*_value\b", name) or name in {"true", "false", "nil"}:
        return None
    return name


def enclosing_drc_receiver(text, pos):
    """Receiver root of the nearest `.drc(` call whose parentheses contain pos."""
    best = None
    for match in re.finditer(r"\.drc\(", text[:pos]):
        open_pos = match.end() - 1
        _, close = call_args(text, open_pos)
        if close > pos:
            best = chain_root(text, match.start())
    return best


def checks_in(text):
    """Distance/area checks in a piece of deck code: (method, receiver, args)."""
    found = []
    names = "|".join(sorted(KIND_OF_METHOD, key=len, reverse=True))
    for match in re.finditer(r"(?:(\.)|(?<![\w.]))(" + names + r")\(", text):
        method = match.group(2)
        open_pos = match.end() - 1
        args, _ = call_args(text, open_pos)
        if match.group(1):
            receiver = chain_root(text, match.start(1))
        else:
            receiver = enclosing_drc_receiver(text, match.start())
            if receiver is None:
                continue
        found.append((method, receiver, args))
    return found


class LayerResolver:
    """Follows deck variables back to a kit layer named in the .lyp."""

    def __init__(self, scopes, lyp_by_number, where):
        self.scopes = scopes            # list of {name: expression}, first wins
        self.lyp_by_number = lyp_by_number
        self.where = where
        self.loop_item = {}             # loop variable -> list item for this rule

    def definition(self, name):
        for scope in self.scopes:
            if name in scope:
                return scope[name]
        return None

    def resolve(self, name, rule, depth=0):
        if depth > 30:
            raise RuleTableError(f"{self.where}: rule {rule}: layer {name!r} does not resolve (loop)")
        if name in self.loop_item:
            return self.resolve(self.loop_item[name], rule, depth + 1)
        expr = self.definition(name)
        if expr is None:
            raise RuleTableError(f"{self.where}: rule {rule}: layer {name!r} is not defined in the deck")
        number = (re.search(r"get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)", expr)
                  or re.search(r"\bpolygons\(\s*\"(\d+)/(\d+)\"\s*\)", expr)
                  or re.search(r"\bpolygons\(\s*(\d+)\s*,\s*(\d+)\s*\)", expr))
        if number:
            key = (int(number.group(1)), int(number.group(2)))
            if key not in self.lyp_by_number:
                raise RuleTableError(
                    f"{self.where}: rule {rule}: layer {name!r} is {key[0]}/{key[1]}, "
                    f"which the .lyp does not list")
            return self.lyp_by_number[key].split(".")[0]
        root = expression_root(expr)
        if root is None or root == name:
            raise RuleTableError(f"{self.where}: rule {rule}: layer {name!r} = {expr!r} does not resolve")
        return self.resolve(root, rule, depth + 1)


def classify(checks, rule, where):
    kinds = {KIND_OF_METHOD[method] for method, _, _ in checks}
    if not kinds:
        raise RuleTableError(f"{where}: rule {rule}: cannot parse its kind (no width/space/enclosure/area check)")
    if len(kinds) > 1:
        raise RuleTableError(f"{where}: rule {rule}: cannot parse its kind (mixes {', '.join(sorted(kinds))})")
    return kinds.pop()


def check_layers(checks, kind, resolver, rule, where):
    """[layer] for one-layer checks; [outer, inner] for enclosures; [a, b] for spaces."""
    results = set()
    for method, receiver, args in checks:
        if receiver is None:
            raise RuleTableError(f"{where}: rule {rule}: cannot parse the layer of .{method}(")
        first = resolver.resolve(receiver, rule)
        other_name = expression_root(args[0], argument=True) if args else None
        other = resolver.resolve(other_name, rule) if other_name else None
        if kind in TWO_LAYER_KINDS:
            if other is None:
                raise RuleTableError(f"{where}: rule {rule}: .{method}( has no second layer")
            pair = (other, first) if method in RECEIVER_IS_INNER else (first, other)
            results.add(pair)
        elif other is not None and other != first:
            results.add((first, other))
        else:
            results.add((first,))
    if len(results) != 1:
        raise RuleTableError(f"{where}: rule {rule}: checks disagree on layers: {sorted(results)}")
    return list(results.pop())


def refine_kind(kind, description):
    if kind == "enclosure" and re.search(r"\bextension\b", description, re.I):
        return "extension"
    return kind


def name_pattern(template):
    """Regex for a deck output name such as M#{met_no}.a (one number captured)."""
    parts = re.split(r"#\{\w+\}", template)
    return r"(\d+)".join(re.escape(p) for p in parts)


def loop_items(text, number, rule, where):
    """Loop variables of a Metal(n)/Via(n) deck, bound to the items for rule number n."""
    starts = re.findall(r"(?m)^[ \t]*\w*start_index[ \t]*=[ \t]*(\d+)", text)
    if len(set(starts)) != 1:
        raise RuleTableError(f"{where}: rule {rule}: cannot find the loop's start index")
    index = number - int(starts[0])
    lists = {m.group(1): [i.strip() for i in m.group(2).split(",") if i.strip()]
             for m in re.finditer(r"(?m)^[ \t]*(\w+)[ \t]*=[ \t]*\[([^\]]*)\]", text)}
    bound = {}
    for m in re.finditer(r"(\w+)\.each_with_index\s+do\s*\|\s*(\w+)\s*,\s*\w+\s*\|", text):
        bound[m.group(2)] = m.group(1)
    for m in re.finditer(r"(\w+)\.zip\((\w+)\)\.each_with_index\s+do\s*\|\s*\(\s*(\w+)\s*,\s*(\w+)\s*\)", text):
        bound[m.group(3)], bound[m.group(4)] = m.group(1), m.group(2)
    for m in re.finditer(r"(?m)^[ \t]*(\w+)[ \t]*=[ \t]*(\w+)\[index\]", text):
        bound[m.group(1)] = m.group(2)
    items = {}
    for var, list_name in bound.items():
        values = lists.get(list_name)
        if values is None or not 0 <= index < len(values):
            raise RuleTableError(f"{where}: rule {rule}: loop list {list_name!r} has no item {index}")
        items[var] = values[index]
    return items


def parse_modular(text, where, rule, key, resolver):
    """Kind and layers of a rule applied as `x_value = drc_rules['KEY']` ... .output('NAME')."""
    code = strip_comment_lines(text)
    value_line = re.search(r"(\w+)\s*=\s*drc_rules\[\s*['\"]" + re.escape(key) + r"['\"]\s*\]", code)
    if not value_line:
        raise RuleTableError(f"{where}: does not apply drc_rules['{key}'] (rule {rule})")
    var = value_line.group(1)
    output = re.compile(r"\.output\(\s*(['\"])(.*?)\1\s*,\s*(['\"])(.*?)\3", re.S)
    found = output.search(code, value_line.end())
    if not found:
        raise RuleTableError(f"{where}: rule {rule}: no .output( after drc_rules['{key}']")
    match = re.fullmatch(name_pattern(found.group(2)), rule)
    if not match:
        raise RuleTableError(
            f"{where}: drc_rules['{key}'] is output as {found.group(2)!r}, not as rule {rule}")
    segment = code[value_line.end():found.end()]
    if match.groups():
        resolver.loop_item = loop_items(code, int(match.group(1)), rule, where)
    checks = [c for c in checks_in(segment)
              if any(re.search(r"\b" + re.escape(var) + r"\.um\b", a) for a in c[2])]
    kind = classify(checks, rule, where)
    layers = check_layers(checks, kind, resolver, rule, where)
    return refine_kind(kind, found.group(4)), layers


def parse_maximal(text, where, rule, key, value, resolver, json_path):
    """Kind and layers of a rule in sg13g2_maximal.drc: `-> do ... end.().output("NAME", "... = V")`."""
    code = strip_comment_lines(text)
    output = re.compile(r"\.output\(\s*\"" + re.escape(rule) + r"\"\s*,\s*\"((?:[^\"\\]|\\.)*)\"\s*\)")
    found = output.search(code)
    if not found:
        raise RuleTableError(f"{where}: has no output {rule!r}")
    description = found.group(1)
    stated = re.search(r"=\s*([0-9]*\.?[0-9]+)\s*$", description)
    if not stated:
        raise RuleTableError(f"{where}: rule {rule}: description states no value: {description!r}")
    if round(float(stated.group(1)) * 1e6) != round(value * 1e6):
        raise RuleTableError(
            f"{where}: rule {rule} states {stated.group(1)}, but {json_path} has {key} = {value!r}")
    starts = [m.start() for m in re.finditer(r"(?m)^[ \t]*->", code[:found.start()])]
    start = starts[-1] if starts else -1
    if start < 0:
        raise RuleTableError(f"{where}: rule {rule}: cannot find the start of its check block")
    block = code[start:found.start()]
    resolver.scopes.insert(0, assignments(block))  # lambda-local variables first
    checks = checks_in(block)
    if not checks:
        # `X.dup`: the check is in the definition of X.
        for name in re.findall(r"\b([A-Za-z_]\w*)\.dup\b", block):
            expr = resolver.definition(name)
            if expr:
                checks += checks_in(f"{name}_def = {expr}")
    if not checks and value == 0.0:
        # Zero enclosure written as `inner.not(outer)`: inner shapes outside outer.
        zero = re.search(r"\b([A-Za-z_]\w*)\.(?:ext_)?not\(\s*([A-Za-z_]\w*)\s*\)", block)
        if zero:
            return refine_kind("enclosure", description), [
                resolver.resolve(zero.group(2), rule), resolver.resolve(zero.group(1), rule)]
    kind = classify(checks, rule, where)
    layers = check_layers(checks, kind, resolver, rule, where)
    return refine_kind(kind, description), layers


def build_table(pdk_root):
    """The whole rules.json content, or RuleTableError."""
    pdk_root = Path(pdk_root)
    json_path = pdk_root / DECK_JSON
    deck_dir = pdk_root / DECK_DIR
    values = load_deck_json(json_path)
    layers = load_lyp(pdk_root / LYP)
    lyp_by_number = {tuple(v): k for k, v in layers.items()}

    files = {}

    def deck_text(rel, rule):
        if rel not in files:
            path = Path(os.path.normpath(deck_dir / rel))
            if not path.is_file():
                raise RuleTableError(f"{path}: rule deck file not found (needed for {rule})")
            files[rel] = read_text(path, "rule deck file")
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
        if rel == MAXIMAL_DECK:
            resolver = LayerResolver([assignments(strip_comment_lines(text))], lyp_by_number, where)
            kind, rule_layers = parse_maximal(text, where, rule, key, value, resolver, json_path)
        else:
            scopes = [assignments(strip_comment_lines(text)),
                      assignments(strip_comment_lines(deck_text(MAIN_DECK, rule))),
                      assignments(strip_comment_lines(deck_text(LAYERS_DEF, rule)))]
            resolver = LayerResolver(scopes, lyp_by_number, where)
            kind, rule_layers = parse_modular(text, where, rule, key, resolver)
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
    }


# ------------------------------------------------ lclayout technology file

def nm(value_um):
    return round(value_um * 1000)


def um_text(value_nm):
    return f"um({value_nm / 1000!r})"


def lclayout_tech_text(table):
    """Text of the lclayout 0.0.18 technology file for this rule table."""
    rules, layers = table["rules"], table["layers"]

    def v(rule):          # a length rule as written in the file
        return um_text(nm(rules[rule]["value"]))

    def a(rule):          # an area rule in um^2
        return f"um2({rules[rule]['value']!r})"

    def lay(name):
        layer, datatype = layers[name]
        return f"({layer}, {datatype})"

    m1_pitch = nm(rules["M1.a"]["value"]) + nm(rules["M1.b"]["value"])
    gate_pitch = LCLAYOUT_GATE_PITCH_TRACKS * m1_pitch
    cell_height = LCLAYOUT_CELL_HEIGHT_TRACKS * m1_pitch
    t = LCLAYOUT_CELL_HEIGHT_TRACKS
    g = LCLAYOUT_GATE_PITCH_TRACKS
    out = f"""# Generated by {GENERATOR} from {table['deck']}; do not edit: change {GENERATOR} and run it again.
\"\"\"LibreCell lclayout 0.0.18 technology file for IHP SG13G2.

Rule values are written in um (um(), um2()) and converted to database units
of 1 nm; each carries the kit rule it comes from as a trailing comment, or
'derived:' with the sum of rules it is made of. Layer numbers are the entries
of the kit's sg13g2.lyp. Lines without such a comment are lclayout settings
(costs, layer roles) or cell-architecture choices, not kit rules.
\"\"\"
from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter
from lclayout.writer.lef_writer import LefWriter

# Physical size of one database unit in metres (1 nm).
db_unit = 1e-9


def um(length_um):
    \"\"\"Length in um to database units.\"\"\"
    return round(length_um * 1000)


def um2(area_um2):
    \"\"\"Area in um^2 to database units squared.\"\"\"
    return round(area_um2 * 1000000)


grid = {um_text(nm(table['grid_um']))}  # grid

# Channel widths are taken from the netlist unscaled.
transistor_channel_width_sizing = 1

# GDS layer/datatype, from sg13g2.lyp.
activ_drawing = {lay('Activ.drawing')}  # Activ.drawing
psd_drawing = {lay('pSD.drawing')}  # pSD.drawing
nwell_drawing = {lay('NWell.drawing')}  # NWell.drawing
gatpoly_drawing = {lay('GatPoly.drawing')}  # GatPoly.drawing
cont_drawing = {lay('Cont.drawing')}  # Cont.drawing
metal1_drawing = {lay('Metal1.drawing')}  # Metal1.drawing
metal1_pin = {lay('Metal1.pin')}  # Metal1.pin
metal1_text = {lay('Metal1.text')}  # Metal1.text
via1_drawing = {lay('Via1.drawing')}  # Via1.drawing
metal2_drawing = {lay('Metal2.drawing')}  # Metal2.drawing
metal2_pin = {lay('Metal2.pin')}  # Metal2.pin
metal2_text = {lay('Metal2.text')}  # Metal2.text
prboundary_boundary = {lay('prBoundary.boundary')}  # prBoundary.boundary

# lclayout layer -> kit layers. PMOS diffusion and p+ substrate ties are drawn
# on Activ and pSD with the same outline; lclayout does not size pSD, so
# pSD.c / pSD.c1 enclosures are not drawn by lclayout. PWell has no drawn layer.
output_map = {{
    l_ndiffusion: activ_drawing,
    l_pdiffusion: [activ_drawing, psd_drawing],
    l_nplus: activ_drawing,
    l_pplus: [activ_drawing, psd_drawing],
    l_nwell: nwell_drawing,
    l_poly: gatpoly_drawing,
    l_ndiff_contact: cont_drawing,
    l_pdiff_contact: cont_drawing,
    l_poly_contact: cont_drawing,
    l_metal1: metal1_drawing,
    l_metal1_pin: metal1_pin,
    l_metal1_label: metal1_text,
    l_via1: via1_drawing,
    l_metal2: metal2_drawing,
    l_metal2_pin: metal2_pin,
    l_metal2_label: metal2_text,
    l_abutment_box: prboundary_boundary,
}}

# LEF layer names are the kit's layer names.
lef_layer_names = {{
    l_metal1: 'Metal1',
    l_metal1_pin: 'Metal1',
    l_metal1_label: 'Metal1',
    l_via1: 'Via1',
    l_metal2: 'Metal2',
    l_metal2_pin: 'Metal2',
    l_metal2_label: 'Metal2',
    l_poly_contact: 'Cont',
    l_ndiff_contact: 'Cont',
    l_pdiff_contact: 'Cont',
}}

# Own LEF site: the kit's CoreSite (sg13g2_stdcell) has another height.
output_writers = [
    LefWriter(db_unit=1e-6, output_map=lef_layer_names,
              obstruction_layers=[l_metal1, l_via1, l_metal2],
              site='SliceSite'),
    GdsWriter(db_unit=db_unit, output_map=output_map),
]

# '' = may carry shapes but is not routed on; 'hv' = routed both ways.
# GatPoly is not routed on: with 'hv' or 'v', lclayout 0.0.18 could not route
# net A of tests/cases/rule_table/inv.spice (reserved nodes disconnect it).
routing_layers = {{
    l_ndiffusion: '',
    l_pdiffusion: '',
    l_poly: '',
    l_metal1: 'hv',
    l_metal2: 'hv',
}}

# Minimum spacing between layer pairs.
min_spacing = {{
    (l_ndiffusion, l_ndiffusion): {v('Act.b')},  # Act.b
    (l_pdiffusion, l_pdiffusion): {v('Act.b')},  # Act.b
    (l_pdiffusion, l_ndiffusion): {v('Act.b')},  # Act.b
    (l_nplus, l_ndiffusion): {v('Act.b')},  # Act.b
    (l_nplus, l_pdiffusion): {v('Act.b')},  # Act.b
    (l_pplus, l_ndiffusion): {v('Act.b')},  # Act.b
    (l_pplus, l_pdiffusion): {v('Act.b')},  # Act.b
    (l_nwell, l_nwell): {v('NW.b')},  # NW.b
    (l_nwell, l_ndiffusion): {v('NW.d')},  # NW.d
    (l_nwell, l_pplus): {v('NW.f')},  # NW.f
    (l_nwell, l_pwell): 0,  # PWell is the complement of NWell: no gap
    (l_poly, l_poly): {v('Gat.b')},  # Gat.b
    (l_poly, l_ndiffusion): {v('Gat.d')},  # Gat.d
    (l_poly, l_pdiffusion): {v('Gat.d')},  # Gat.d
    (l_poly, l_nplus): {v('Gat.d')},  # Gat.d
    (l_poly, l_pplus): {v('Gat.d')},  # Gat.d
    (l_poly, l_ndiff_contact): {v('Cnt.f')},  # Cnt.f
    (l_poly, l_pdiff_contact): {v('Cnt.f')},  # Cnt.f
    (l_ndiffusion, l_poly_contact): {v('Cnt.e')},  # Cnt.e
    (l_pdiffusion, l_poly_contact): {v('Cnt.e')},  # Cnt.e
    (l_ndiff_contact, l_ndiff_contact): {v('Cnt.b')},  # Cnt.b
    (l_pdiff_contact, l_pdiff_contact): {v('Cnt.b')},  # Cnt.b
    (l_poly_contact, l_poly_contact): {v('Cnt.b')},  # Cnt.b
    (l_pdiff_contact, l_ndiff_contact): {v('Cnt.b')},  # Cnt.b
    (l_poly_contact, l_ndiff_contact): {v('Cnt.b')},  # Cnt.b
    (l_poly_contact, l_pdiff_contact): {v('Cnt.b')},  # Cnt.b
    (l_metal1, l_metal1): {v('M1.b')},  # M1.b
    (l_via1, l_via1): {v('V1.b')},  # V1.b
    (l_metal2, l_metal2): {v('M2.b')},  # M2.b
}}

# Pins on Metal1; power rails on Metal1.
pin_layer = l_metal1
power_layer = [l_metal1]

# Layers whose shapes of one net may be merged to close gaps.
connectable_layers = {{l_nwell}}

# Cell architecture (library choice, not a kit rule): a Metal1 track pitch of
# M1.a + M1.b, {g} tracks per gate pitch, {t} tracks of cell height.
routing_grid_pitch_x = {um_text(m1_pitch)}  # derived: M1.a + M1.b
routing_grid_pitch_y = {um_text(m1_pitch)}  # derived: M1.a + M1.b
unit_cell_width = {um_text(gate_pitch)}  # derived: {g}*M1.a + {g}*M1.b
unit_cell_height = {um_text(cell_height)}  # derived: {t}*M1.a + {t}*M1.b
grid_offset_x = routing_grid_pitch_x
grid_offset_y = routing_grid_pitch_y // 2
grid_ys = list(range(grid_offset_y, unit_cell_height, routing_grid_pitch_y))
power_rail_width = routing_grid_pitch_y
transistor_offset_y = 2 * routing_grid_pitch_y

# Transistor gates.
gate_length = {v('Gat.a')}  # Gat.a
gate_extension = {v('Gat.c')}  # Gat.c
minimum_gate_width_nfet = {v('Act.a')}  # Act.a
minimum_gate_width_pfet = {v('Act.a')}  # Act.a

minimum_pin_width = {v('M1.a')}  # M1.a

# Routing wire widths.
wire_width = {{
    l_poly: {v('Gat.a')},  # Gat.a
    l_metal1: {v('M1.a')},  # M1.a
    l_metal2: {v('M2.a')},  # M2.a
}}
wire_width_horizontal = {{
    l_poly: {v('Gat.a')},  # Gat.a
    l_metal1: {v('M1.a')},  # M1.a
    l_metal2: {v('M2.a')},  # M2.a
}}

# Side of the square cuts.
via_size = {{
    l_poly_contact: {v('Cnt.a')},  # Cnt.a
    l_ndiff_contact: {v('Cnt.a')},  # Cnt.a
    l_pdiff_contact: {v('Cnt.a')},  # Cnt.a
    l_via1: {v('V1.a')},  # V1.a
}}

minimum_width = {{
    l_ndiffusion: {v('Act.a')},  # Act.a
    l_pdiffusion: {v('Act.a')},  # Act.a
    l_poly: {v('Gat.a')},  # Gat.a
    l_metal1: {v('M1.a')},  # M1.a
    l_metal2: {v('M2.a')},  # M2.a
    l_nwell: {v('NW.a')},  # NW.a
}}

# {{(outer, inner): enclosure}}. lclayout applies one enclosure on all sides,
# so Metal1 over Cont and Via1 takes the endcap rule (M1.c1, V1.c1), not the
# side rule (M1.c = {rules['M1.c']['value']!r} um, V1.c = {rules['V1.c']['value']!r} um).
minimum_enclosure = {{
    (l_ndiffusion, l_ndiff_contact): {v('Cnt.c')},  # Cnt.c
    (l_pdiffusion, l_pdiff_contact): {v('Cnt.c')},  # Cnt.c
    (l_nplus, l_ndiff_contact): {v('Cnt.c')},  # Cnt.c
    (l_pplus, l_pdiff_contact): {v('Cnt.c')},  # Cnt.c
    (l_poly, l_poly_contact): {v('Cnt.d')},  # Cnt.d
    (l_metal1, l_ndiff_contact): {v('M1.c1')},  # M1.c1
    (l_metal1, l_pdiff_contact): {v('M1.c1')},  # M1.c1
    (l_metal1, l_poly_contact): {v('M1.c1')},  # M1.c1
    (l_metal1, l_via1): {v('V1.c1')},  # V1.c1
    (l_metal2, l_via1): {v('M2.c')},  # M2.c
    (l_nwell, l_pdiffusion): {v('NW.c')},  # NW.c
    (l_nwell, l_nplus): {v('NW.e')},  # NW.e
}}

# Notch rules only for layers in connectable_layers: lclayout 0.0.18 fills
# notches of the other layers polygon by polygon, which stopped with klayout
# 0.30.12 on tests/cases/rule_table/inv.spice ("multiple conversion
# constructors ... PolygonWithProperties").
# Act.b, Gat.b, M1.b and M2.b stay in min_spacing.
minimum_notch = {{
    l_nwell: {v('NW.b')},  # NW.b
}}

min_area = {{
    l_metal1: {a('M1.d')},  # M1.d
    l_metal2: {a('M2.d')},  # M2.d
}}

# Routing costs (lclayout settings, no unit).
orientation_change_penalty = 100
weights_horizontal = {{
    l_poly: 2,
    l_metal1: 1,
    l_metal2: 1,
}}
weights_vertical = {{
    l_poly: 2,
    l_metal1: 1,
    l_metal2: 2,
}}
via_weights = {{
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_nplus): 500,
    (l_metal1, l_pplus): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 400,
}}
multi_via = {{
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}}
"""
    return out


# ------------------------------------------------------------------ checking

CHECK_LINE = re.compile(r"^(?P<code>[^#]*)#\s*(?P<tag>.*?)\s*$")
RULE_TAG = re.compile(r"^(?P<rule>[A-Za-z]+[0-9]*\.[a-z][0-9a-z]*)$")
DERIVED_TAG = re.compile(r"^derived:\s*(?P<expr>.+)$")
LAYER_TAG = re.compile(r"^(?P<layer>[A-Za-z][\w]*\.[A-Za-z][\w]*)$")
UM_CALL = re.compile(r"\b(?P<fn>um2?)\(\s*(?P<num>[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*\)")
PAIR = re.compile(r"\(\s*(\d+)\s*,\s*(\d+)\s*\)")


def load_rules_json(path):
    text = read_text(path, "rule table")
    try:
        table = json.loads(text)
    except json.JSONDecodeError as err:
        raise RuleTableError(
            f"{path}: garbled JSON (line {err.lineno}, column {err.colno}: {err.msg})") from None
    for field in ("grid_um", "layers", "rules"):
        if not isinstance(table, dict) or field not in table:
            raise RuleTableError(f"{path}: no {field!r} in the rule table")
    return table


def check_tech_text(text, table, label="tech file"):
    """Mismatches between a technology file's tagged values and the rule table."""
    rules, layers = table["rules"], table["layers"]
    problems = []
    checked = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith(("def ", "#", '"""')):
            continue
        match = CHECK_LINE.match(line)
        code = match.group("code") if match else line
        tag = match.group("tag") if match else ""
        calls = list(UM_CALL.finditer(code))
        where = f"{label}:{number}"
        if tag == "grid":
            checked += 1
            if len(calls) != 1 or calls[0].group("fn") != "um":
                problems.append(f"{where}: grid has no single um() value")
            elif nm(float(calls[0].group("num"))) != nm(table["grid_um"]):
                problems.append(f"{where}: grid is {calls[0].group('num')} um, the kit's grid is {table['grid_um']!r} um")
            continue
        rule_match = RULE_TAG.match(tag)
        if rule_match and rule_match.group("rule") in rules:
            rule = rule_match.group("rule")
            entry = rules[rule]
            checked += 1
            want_fn = "um2" if entry["kind"] == "area" else "um"
            if len(calls) != 1:
                problems.append(f"{where}: {rule} has no single {want_fn}() value")
                continue
            fn, num = calls[0].group("fn"), float(calls[0].group("num"))
            if fn != want_fn:
                problems.append(f"{where}: {rule} is a {entry['kind']} rule but is written with {fn}()")
            elif round(num * 1e6) != round(entry["value"] * 1e6):
                unit = "um^2" if fn == "um2" else "um"
                problems.append(f"{where}: {rule} is {calls[0].group('num')} {unit}, "
                                f"the kit's {entry['key']} is {entry['value']!r} {unit}")
            continue
        derived = DERIVED_TAG.match(tag)
        if derived:
            checked += 1
            total, bad = 0, None
            for term in derived.group("expr").split("+"):
                term_match = re.fullmatch(r"\s*(?:(\d+)\s*\*\s*)?(\S+)\s*", term)
                if not term_match or term_match.group(2) not in rules:
                    bad = term.strip()
                    break
                total += int(term_match.group(1) or 1) * nm(rules[term_match.group(2)]["value"])
            if bad is not None:
                problems.append(f"{where}: derived value names an unknown rule {bad!r}")
            elif len(calls) != 1 or calls[0].group("fn") != "um":
                problems.append(f"{where}: derived value has no single um() value")
            elif nm(float(calls[0].group("num"))) != total:
                problems.append(f"{where}: {calls[0].group('num')} um is not {derived.group('expr')} = {total / 1000!r} um")
            continue
        layer_match = LAYER_TAG.match(tag)
        if layer_match and layer_match.group("layer") in layers:
            layer = layer_match.group("layer")
            checked += 1
            pairs = PAIR.findall(code)
            if len(pairs) != 1 or [int(pairs[0][0]), int(pairs[0][1])] != layers[layer]:
                problems.append(f"{where}: {layer} is {pairs}, the kit's .lyp has {layers[layer]}")
            continue
        if rule_match:
            problems.append(f"{where}: {rule_match.group('rule')} is not in the rule table")
        elif calls:
            problems.append(f"{where}: value {calls[0].group(0)} names no kit rule")
    if checked == 0:
        problems.append(f"{label}: no rule values found")
    return problems


def check_tech_file(tech_path, rules_json_path):
    """List of mismatches between a technology file and rules.json (empty: all equal)."""
    table = load_rules_json(rules_json_path)
    text = read_text(tech_path, "technology file")
    return check_tech_text(text, table, str(tech_path))


# -------------------------------------------------------------------- output

def write_outputs(out_dir, table):
    """Write rules.json and the tech file via temporary files and rename."""
    out_dir = Path(out_dir)
    targets = {
        out_dir / RULES_JSON: json.dumps(table, indent=2, sort_keys=True) + "\n",
        out_dir / TECH_FILE: lclayout_tech_text(table),
    }
    temps = []
    try:
        for path, text in targets.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, temp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
            temps.append(temp)
            with os.fdopen(handle, "w", encoding="utf-8", newline="\n") as stream:
                stream.write(text)
        for (path, _), temp in zip(targets.items(), temps):
            os.replace(temp, path)
    except BaseException:
        for temp in temps:
            if os.path.exists(temp):
                os.unlink(temp)
        remove_outputs(out_dir)
        raise
    return list(targets)


def remove_outputs(out_dir):
    """Remove outputs of an earlier run so a failed run leaves no stale table."""
    for rel in (RULES_JSON, TECH_FILE):
        path = Path(out_dir) / rel
        if path.exists():
            path.unlink()


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the SG13G2 rule table (rules.json) and the lclayout technology file.")
    parser.add_argument("--pdk-root", default=None,
                        help="kit root holding ihp-sg13g2/ (default: $PDK_ROOT)")
    parser.add_argument("--out", default="build", help="output folder (default: build)")
    parser.add_argument("--check", metavar="TECHFILE",
                        help="compare TECHFILE's rule values with OUT/rules.json; exit 1 on any mismatch")
    args = parser.parse_args(argv)
    try:
        if args.check:
            problems = check_tech_file(args.check, Path(args.out) / RULES_JSON)
            for problem in problems:
                print(problem)
            if problems:
                print(f"{GENERATOR}: {len(problems)} mismatch(es) in {args.check}", file=sys.stderr)
                return 1
            print(f"{GENERATOR}: {args.check} matches {Path(args.out) / RULES_JSON}")
            return 0
        pdk_root = args.pdk_root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise RuleTableError("PDK_ROOT is not set and --pdk-root was not given")
        try:
            table = build_table(pdk_root)
        except RuleTableError:
            remove_outputs(args.out)
            raise
        for path in write_outputs(args.out, table):
            print(f"{GENERATOR}: wrote {path}")
        return 0
    except RuleTableError as err:
        print(f"{GENERATOR}: error: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
