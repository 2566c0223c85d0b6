"""Rule table for the IHP SG13G2 slices (architecture, section 4): the command.

Reads the kit under PDK_ROOT (rules/kit_rules.py) and the slice template
(tech/slice_template.toml) and writes

  OUT/rules.json                 the table the layout code reads (layout/kit.py)
  OUT/tech/sg13g2_lclayout.py    a technology file for LibreCell lclayout 0.0.18
                                 (rules/lclayout_tech.py)

or, with --check, compares a technology file with OUT/rules.json and the
template (rules/tech_check.py). Run from the repository root:

    python -m rules.rule_table --pdk-root $PDK_ROOT --out build
    python -m rules.rule_table --check tech/sg13g2_lclayout.py --out build

A RuleTableError (a missing or bad kit file, template or table; its message
names the file and the key) ends the run with exit 1; a failed generation
also removes the outputs of an earlier one.
"""

import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

from layout.template import TEMPLATE
from rules.digest import DIGEST_KEY, table_sha256
from rules.errors import RuleTableError
from rules.kit_rules import GENERATOR, build_table
from rules.lclayout_tech import lclayout_tech_text, read_template, template_label
from rules.tech_check import check_tech_file

RULES_JSON = "rules.json"
TECH_FILE = "tech/sg13g2_lclayout.py"


def write_outputs(out_dir, table, tpl, tpl_path):
    """Write rules.json (with its table_sha256) and the tech file via temporary
    files and rename."""
    out_dir = Path(out_dir)
    table = dict(table, **{DIGEST_KEY: table_sha256(table)})
    targets = {
        out_dir / RULES_JSON: json.dumps(table, indent=2, sort_keys=True) + "\n",
        out_dir / TECH_FILE: lclayout_tech_text(table, tpl, tpl_path),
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


def check(tech_path, out_dir, tpl_path):
    """--check: print each problem; 0 if none, else 1."""
    problems = check_tech_file(tech_path, Path(out_dir) / RULES_JSON, tpl_path)
    for problem in problems:
        print(problem)
    if problems:
        print(f"{GENERATOR}: {len(problems)} mismatch(es) in {tech_path}", file=sys.stderr)
        return 1
    print(f"{GENERATOR}: {tech_path} matches {Path(out_dir) / RULES_JSON} and {template_label(tpl_path)}")
    return 0


def generate(pdk_root, out_dir, tpl_path):
    """Write both outputs; on a RuleTableError remove earlier ones and re-raise."""
    try:
        if not pdk_root:
            raise RuleTableError("PDK_ROOT is not set and --pdk-root was not given")
        tpl = read_template(tpl_path)
        table = build_table(pdk_root)
    except RuleTableError:
        remove_outputs(out_dir)
        raise
    for path in write_outputs(out_dir, table, tpl, tpl_path):
        print(f"{GENERATOR}: wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the SG13G2 rule table (rules.json) and the lclayout technology file.")
    parser.add_argument("--pdk-root", default=None,
                        help="kit root holding ihp-sg13g2/ (default: $PDK_ROOT)")
    parser.add_argument("--out", default="build", help="output folder (default: build)")
    parser.add_argument("--template", default=str(TEMPLATE),
                        help="slice template (default: tech/slice_template.toml)")
    parser.add_argument("--check", metavar="TECHFILE",
                        help="compare TECHFILE's values with OUT/rules.json and the template; "
                             "exit 1 on any mismatch")
    args = parser.parse_args(argv)
    try:
        if args.check:
            return check(args.check, args.out, args.template)
        return generate(args.pdk_root or os.environ.get("PDK_ROOT"), args.out, args.template)
    except RuleTableError as err:
        print(f"{GENERATOR}: error: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
