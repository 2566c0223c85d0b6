"""The one exception of the rule-table code, and the file reader that raises it.

Library code raises RuleTableError with a message that names the file and the
key or rule at fault; only rules/rule_table.py's main turns it into exit 1.
"""

import json
from pathlib import Path


class RuleTableError(Exception):
    """A kit or project file is missing, unreadable or does not give a used value."""


def read_text(path, what):
    """Text of the UTF-8 file PATH; RuleTableError naming PATH and WHAT it is."""
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RuleTableError(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError) as err:
        raise RuleTableError(f"{path}: cannot read {what}: {err}") from None


def read_json(path, what):
    """The JSON value of the file PATH; RuleTableError naming PATH, WHAT it is
    and where the text stops being JSON."""
    text = read_text(path, what)
    try:
        return json.loads(text)
    except json.JSONDecodeError as err:
        raise RuleTableError(
            f"{path}: garbled JSON (line {err.lineno}, column {err.colno}: {err.msg})") from None
