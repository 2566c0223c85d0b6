"""Parsing the kit's KLayout rule decks (Ruby) for a rule's kind and layers.

A rule's value always comes from sg13g2_tech_default.json (rules/kit_rules.py);
the deck file that applies it tells what kind of check it is (width, space,
enclosure, extension, area) and on which layers, followed back to the kit's
layer map (.lyp) through the deck's variables. Not a Ruby parser: a reader of
the forms the kit's decks use, that raises RuleTableError on any other form.
"""

import re

from rules.errors import RuleTableError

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


def parse_maximal(text, where, rule, value, resolver):
    """Kind, layers and stated value (text, as the deck writes it) of a rule in
    sg13g2_maximal.drc: `-> do ... end.().output("NAME", "... = V")`. VALUE (the
    JSON's) is used only to read a zero enclosure; the caller compares it with
    the stated value."""
    code = strip_comment_lines(text)
    output = re.compile(r"\.output\(\s*\"" + re.escape(rule) + r"\"\s*,\s*\"((?:[^\"\\]|\\.)*)\"\s*\)")
    found = output.search(code)
    if not found:
        raise RuleTableError(f"{where}: has no output {rule!r}")
    description = found.group(1)
    stated = re.search(r"=\s*([0-9]*\.?[0-9]+)\s*$", description)
    if not stated:
        raise RuleTableError(f"{where}: rule {rule}: description states no value: {description!r}")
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
                resolver.resolve(zero.group(2), rule), resolver.resolve(zero.group(1), rule)], stated.group(1)
    kind = classify(checks, rule, where)
    layers = check_layers(checks, kind, resolver, rule, where)
    return refine_kind(kind, description), layers, stated.group(1)
