"""The kit's numbers as the layout code reads them, from build/rules.json."""

import json
import os
from pathlib import Path

from rules.digest import DIGEST_KEY, file_sha256, table_sha256

from .errors import LayoutError

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "rules.json"
FIELDS = ("grid_um", "layers", "rules", "sites", "deck", "kit_files", DIGEST_KEY)


def on_grid(value, grid):
    """VALUE (um) is a whole number of GRID steps."""
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def rebuild(path):
    """How to write the table at PATH again from the kit.

    make goes by file times alone, so a kit file put back with its older
    time leaves the table looking newer; the command removes it first."""
    if path.resolve() == BUILT:
        return "rebuild it with `rm -f build/rules.json && make build/rules.json`"
    return f"rebuild it with `python -m rules.rule_table --pdk-root $PDK_ROOT --out {path.parent}`"


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LayoutError(f"{where} is not a number: {value!r}")
    return float(value)


class Kit:
    """Rule values, layer numbers and sites of the kit, from build/rules.json.
    A table whose content was edited, or that was read from other kit files
    than those under PDK_ROOT now, is refused."""

    def __init__(self, path=None):
        path = Path(path or os.environ.get("RULES_JSON", BUILT))
        self.path = path
        if not path.is_file():
            raise LayoutError(f"{path} is missing: {rebuild(path)}")
        try:
            table = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as err:
            raise LayoutError(f"{path} is garbled: {err}") from None
        if not isinstance(table, dict):
            raise LayoutError(f"{path} is garbled: not a JSON object")
        for field in FIELDS:
            if field not in table:
                raise LayoutError(f"{path} lacks the key {field!r}: {rebuild(path)}")
        self._check_kit_files(table)
        self._check_content(table)
        self.grid = _number(table["grid_um"], f"{path}: grid_um")
        self.layers = {k: tuple(v) for k, v in table["layers"].items()}
        self.rules = {k: _number(v.get("value"), f"{path}: rules.{k}.value")
                      for k, v in table["rules"].items()}
        self.sites = {k: (_number(v.get("width"), f"{path}: sites.{k}.width"),
                          _number(v.get("height"), f"{path}: sites.{k}.height"))
                      for k, v in table["sites"].items()}

    def _check_kit_files(self, table):
        """Every kit file the table was read from is unchanged under PDK_ROOT."""
        root = pdk_root()
        files = table["kit_files"]
        if not isinstance(files, dict) or not files:
            raise LayoutError(f"{self.path}: kit_files lists no kit file: {rebuild(self.path)}")
        for rel, digest in sorted(files.items()):
            kit_file = root / rel
            if not kit_file.is_file():
                raise LayoutError(f"{self.path} was read from {rel}, which is missing under "
                                  f"PDK_ROOT={root}: {rebuild(self.path)}")
            if file_sha256(kit_file) != digest:
                raise LayoutError(f"{self.path} was read from another {rel} than the one under "
                                  f"PDK_ROOT={root}: {rebuild(self.path)}")

    def _check_content(self, table):
        """The table's content is what rules/rule_table.py wrote; an edited rule
        value is named against the kit's rule JSON."""
        if table_sha256(table) == table[DIGEST_KEY]:
            return
        deck = str(table["deck"]).replace("$PDK_ROOT/", "", 1)
        try:
            kit_values = json.loads((pdk_root() / deck).read_text())["drc_rules"]
        except (OSError, ValueError, KeyError, TypeError):
            kit_values = {}
        for name, entry in sorted(table["rules"].items()):
            key = entry.get("key") if isinstance(entry, dict) else None
            if key in kit_values and entry.get("value") != kit_values[key]:
                raise LayoutError(f"{self.path}: rule {name} is {entry.get('value')!r} um, but the "
                                  f"kit's {key} is {kit_values[key]!r}: the table was edited after "
                                  f"rules/rule_table.py wrote it; {rebuild(self.path)}")
        raise LayoutError(f"{self.path}: its content differs from its {DIGEST_KEY}: the table was "
                          f"edited after rules/rule_table.py wrote it; {rebuild(self.path)}")

    def rule(self, name):
        if name not in self.rules:
            raise LayoutError(f"rule {name} is not in {self.path}")
        return self.rules[name]

    def layer(self, name):
        """'Metal1' -> Metal1.drawing; 'Metal1.pin' as given."""
        key = name if "." in name else name + ".drawing"
        if key not in self.layers:
            raise LayoutError(f"layer {key} is not in the kit's layer map ({self.path})")
        return self.layers[key]

    def site(self, name):
        """(width, height) um of the kit's site NAME, from its standard-cell LEF."""
        if name not in self.sites:
            raise LayoutError(f"site {name} is not in {self.path} (sites: {sorted(self.sites)})")
        return self.sites[name]
