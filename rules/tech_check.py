"""Checking an lclayout technology file against rules.json and the slice template.

Every line of the file that carries a value carries a tag (rules/lclayout_tech.py):
  # M1.b                the kit rule: its value must be rules.json's
  # grid                the kit's drawing grid
  # Metal1.drawing      a layer of the kit's .lyp: its (layer, datatype)
  # template: KEY       the slice template's KEY: its value must be the template's
A value with no known tag and a tag naming a rule or template key that does
not exist are problems too; so is, when a template is given, an architecture
line of rules/lclayout_tech.py's ARCHITECTURE that is missing, repeated or
tagged with another key. Each problem is one string naming the file, line and
rule or key.
"""

import re

from layout.template import TEMPLATE, is_number
from rules.errors import RuleTableError, read_json, read_text
from rules.lclayout_tech import ARCHITECTURE, TEMPLATE_TAG, nm, read_template, template_label, template_value

CHECK_LINE = re.compile(r"^(?P<code>[^#]*)#\s*(?P<tag>.*?)\s*$")
RULE_TAG = re.compile(r"^(?P<rule>[A-Za-z]+[0-9]*\.[a-z][0-9a-z]*)$")
LAYER_TAG = re.compile(r"^(?P<layer>[A-Za-z][\w]*\.[A-Za-z][\w]*)$")
UM_CALL = re.compile(r"\b(?P<fn>um2?)\(\s*(?P<num>[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*\)")
PAIR = re.compile(r"\(\s*(\d+)\s*,\s*(\d+)\s*\)")
# A module-level assignment `name = value` (not `==`), and a quoted name.
ASSIGN = re.compile(r"^(?P<name>[A-Za-z_]\w*)[ \t]*=(?!=)[ \t]*(?P<value>.*?)\s*$")
QUOTED = re.compile(r"^'(?P<a>[^'\\]*)'$|^\"(?P<b>[^\"\\]*)\"$")
UM_ONLY = re.compile(r"^um\(\s*(?P<num>[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*\)$")


def load_rules_json(path):
    table = read_json(path, "rule table")
    for field in ("grid_um", "layers", "rules"):
        if not isinstance(table, dict) or field not in table:
            raise RuleTableError(f"{path}: no {field!r} in the rule table")
    return table


def template_line_problem(code, key, where, template, tpl_label):
    """The problem of one `name = value  # template: KEY` line, or None."""
    assign = ASSIGN.match(code.rstrip())
    if not assign:
        return f"{where}: '{TEMPLATE_TAG} {key}' is not on a `name = value` line"
    name, written = assign.group("name"), assign.group("value")
    if template is None:
        return f"{where}: {name} is tagged '{TEMPLATE_TAG} {key}', but no slice template was given"
    try:
        want = template_value(template, key)
    except KeyError:
        return f"{where}: {name} is tagged '{TEMPLATE_TAG} {key}', a key that {tpl_label} lacks"
    if isinstance(want, str):
        quoted = QUOTED.match(written)
        if not quoted:
            return f"{where}: {name} = {written} is not a quoted name ({tpl_label}'s {key} is {want!r})"
        got = quoted.group("a") if quoted.group("a") is not None else quoted.group("b")
        if got != want:
            return f"{where}: {name} is {got!r}, {tpl_label}'s {key} is {want!r}"
        return None
    if not is_number(want):
        return f"{where}: {tpl_label}'s {key} is {want!r}, neither a length nor a name"
    value = UM_ONLY.match(written)
    if not value:
        return f"{where}: {name} = {written} is not a single um() value ({tpl_label}'s {key})"
    if round(float(value.group("num")) * 1e6) != round(want * 1e6):
        return f"{where}: {name} is {value.group('num')} um, {tpl_label}'s {key} is {want!r} um"
    return None


def architecture_problems(assigned, tagged, label):
    """Each ARCHITECTURE variable is assigned once, on a line tagged with its key."""
    problems = []
    for name, key in ARCHITECTURE:
        lines = assigned.get(name, [])
        if not lines:
            problems.append(f"{label}: no line `{name} = ...  # {TEMPLATE_TAG} {key}`")
        elif len(lines) > 1:
            problems.append(f"{label}: {name} is assigned on lines {lines}, not once")
        elif tagged.get(lines[0]) != key:
            problems.append(f"{label}:{lines[0]}: {name} is not tagged '{TEMPLATE_TAG} {key}'")
    return problems


def check_tech_text(text, table, label="tech file", template=None, tpl_label="the slice template"):
    """Mismatches between a technology file's tagged values and the rule table
    TABLE and, for 'template:' tags and the architecture lines, the template
    dict TEMPLATE (None: a 'template:' tag is a problem, and the architecture
    lines are not asked for)."""
    rules, layers = table["rules"], table["layers"]
    problems = []
    checked = 0
    assigned, tagged = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith(("def ", "#", '"""')):
            continue
        match = CHECK_LINE.match(line)
        code = match.group("code") if match else line
        tag = match.group("tag") if match else ""
        assign = ASSIGN.match(code.rstrip())
        if assign:
            assigned.setdefault(assign.group("name"), []).append(number)
        calls = list(UM_CALL.finditer(code))
        where = f"{label}:{number}"
        if tag.startswith(TEMPLATE_TAG):
            checked += 1
            key = tag[len(TEMPLATE_TAG):].strip()
            tagged[number] = key
            problem = template_line_problem(code, key, where, template, tpl_label)
            if problem:
                problems.append(problem)
            continue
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
    if template is not None:
        problems += architecture_problems(assigned, tagged, label)
    return problems


def check_tech_file(tech_path, rules_json_path, template_path=TEMPLATE):
    """List of mismatches between a technology file, rules.json and the slice
    template (empty: all equal); RuleTableError if one of them cannot be read."""
    table = load_rules_json(rules_json_path)
    template = read_template(template_path)
    text = read_text(tech_path, "technology file")
    return check_tech_text(text, table, str(tech_path), template, template_label(template_path))
