"""Digests that tie build/rules.json to the kit it was read from.

rules/rule_table.py records the SHA-256 of every kit file it reads
(kit_files, keyed by the path under PDK_ROOT) and of the table's own content
(table_sha256); layout/kit.py recomputes both before any layout is drawn.
"""

import hashlib
import json
from pathlib import Path

DIGEST_KEY = "table_sha256"


def file_sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def table_sha256(table):
    """SHA-256 of the table's content, every key but DIGEST_KEY, in a fixed form."""
    body = {k: v for k, v in table.items() if k != DIGEST_KEY}
    text = json.dumps(body, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode("utf-8")).hexdigest()
