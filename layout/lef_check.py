"""Checks of the slices' LEF views against tech/slice_template.toml.

    python -m layout.lef_check LEF...

Two findings of the design review:
  A4  every pin keeps its setback ([setback]) from the top and bottom edges;
  C2  SIZE is the template's width for the cell (its [[widen]] rows included)
      by size.height.
Prints one line per problem, each naming the file and line, and exits 1;
prints "lef ok" and exits 0 when there is none. A missing or unreadable file,
and a line of a PIN or a SIZE line that the reader cannot parse, are problems.
Setbacks, track positions, widths and the height come from the template
through layout/template.py. Lengths are um in the LEF and in messages, compared
in the layout's database unit, 1 nm (layout/draw.py, DBU).
"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

from .draw import DBU, nm
from .errors import LayoutError
from .template import load as load_template
from .template import setback, sites, width

# The rails' nets (layout/frame.py, Frame.draw): Metal1, SHAPE ABUTMENT, exempt
# from the setback (design review, A4).
POWER_PINS = ("VDD", "VSS")
# Layers whose pins have no setback rule: Metal1 (the rails' layer).
NO_SETBACK = ("Metal1",)
PIN_WORDS = ("DIRECTION", "USE", "SHAPE")  # one-line statements of a PIN


class LefError(Exception):
    """A file that cannot be read, or a line that cannot be parsed."""


@dataclass
class Rect:
    layer: str
    box: tuple  # x1, y1, x2, y2 in nm, x1 <= x2, y1 <= y2
    line: int


@dataclass
class Pin:
    name: str
    line: int
    rects: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    line: int
    size: tuple = None  # (width nm, height nm, line)
    pins: list = field(default_factory=list)


def um(n):
    return f"{n * DBU:.3f}"


def number(word):
    try:
        value = float(word)
    except ValueError:
        return None
    return value if abs(value) < 1e6 else None  # rejects inf and nan too


def read_lef(path):
    """The macros of PATH with their SIZE and pin rectangles; OBS and the
    other statements of a macro are passed over."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LefError(f"{path}: missing")
    except (OSError, UnicodeDecodeError) as err:
        raise LefError(f"{path}: unreadable: {err}")

    macros, macro, pin, in_port, in_obs = [], None, None, False, False
    layer = None

    def bad(n, why, line):
        return LefError(f"{path}:{n}: {why}: {line.strip()!r}")

    for n, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        key = words[0]
        if in_obs:
            in_obs = words != ["END"]
        elif pin is not None and in_port:
            if words == ["END"]:
                in_port = False
            elif key == "LAYER":
                if len(words) != 3 or words[2] != ";":
                    raise bad(n, f"pin {pin.name}: cannot parse LAYER", line)
                layer = words[1]
            elif key == "RECT":
                xy = [number(w) for w in words[1:5]]
                if len(words) != 6 or words[5] != ";" or None in xy:
                    raise bad(n, f"pin {pin.name}: cannot parse RECT", line)
                if layer is None:
                    raise bad(n, f"pin {pin.name}: RECT before any LAYER", line)
                x1, y1, x2, y2 = (nm(v) for v in xy)
                box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
                pin.rects.append(Rect(layer, box, n))
            else:
                raise bad(n, f"pin {pin.name}: cannot parse this line of a PORT", line)
        elif pin is not None:
            if words == ["PORT"]:
                in_port, layer = True, None
            elif key == "END":
                if words != ["END", pin.name]:
                    raise bad(n, f"pin {pin.name}: expected END {pin.name}", line)
                macro.pins.append(pin)
                pin = None
            elif key in PIN_WORDS and len(words) >= 3 and words[-1] == ";" \
                    and ";" not in words[1:-1]:
                pass
            else:
                raise bad(n, f"pin {pin.name}: cannot parse this line", line)
        elif key == "SIZE":
            w = number(words[1]) if len(words) > 1 else None
            h = number(words[3]) if len(words) > 3 else None
            if macro is None:
                raise bad(n, "SIZE outside a MACRO", line)
            if len(words) != 5 or words[2] != "BY" or words[4] != ";" or w is None or h is None:
                raise bad(n, f"{macro.name}: cannot parse SIZE", line)
            if macro.size is not None:
                raise bad(n, f"{macro.name}: a second SIZE", line)
            macro.size = (nm(w), nm(h), n)
        elif macro is None:
            if key == "MACRO":
                if len(words) != 2:
                    raise bad(n, "cannot parse MACRO", line)
                macro = Macro(words[1], n)
        elif key == "PIN":
            if len(words) != 2:
                raise bad(n, f"{macro.name}: cannot parse PIN", line)
            pin = Pin(words[1], n)
        elif words == ["OBS"]:
            in_obs = True
        elif words == ["END", macro.name]:
            macros.append(macro)
            macro = None
    if macro is not None:
        where = f"in pin {pin.name} of" if pin is not None else "in"
        raise LefError(f"{path}: the file ends {where} MACRO {macro.name} (line {macro.line})")
    if not macros:
        raise LefError(f"{path}: no MACRO")
    return macros


def pin_setback(tpl, layer, box):
    """(setback nm, what it is) for a pin rectangle; None if no rule applies.
    A Metal2 rectangle centred on a template track takes that track's setback."""
    if layer == "Metal2":
        for track, x in tpl["tracks"]["Metal2"].items():
            if box[0] + box[2] == 2 * nm(x):
                what = "chain" if track in tpl["setback"]["chain_tracks"] else "Metal2"
                return nm(setback(tpl, track)), f"{what} setback (track {track})"
    return nm(tpl["setback"][layer]), f"{layer} setback"


def macro_setback_problems(path, macros, tpl):
    height = nm(tpl["size"]["height"])
    problems = []
    for m in macros:
        for p in m.pins:
            if p.name in POWER_PINS:
                continue
            for r in p.rects:
                if r.layer in NO_SETBACK:
                    continue
                where = f"{path}:{r.line}: {m.name} pin {p.name} {r.layer} RECT y {um(r.box[1])}..{um(r.box[3])}"
                if r.layer not in tpl["setback"]:
                    problems.append(f"{where}: the template gives no setback for {r.layer}")
                    continue
                sb, what = pin_setback(tpl, r.layer, r.box)
                for edge, gap in (("bottom", r.box[1]), ("top", height - r.box[3])):
                    if gap < sb:
                        problems.append(f"{where} is {um(gap)} um from the {edge} edge, "
                                        f"under the {what} {um(sb)} um (design review A4)")
    return problems


def macro_size_problems(path, macros, tpl):
    problems = []
    for m in macros:
        if m.size is None:
            problems.append(f"{path}:{m.line}: {m.name} has no SIZE")
            continue
        w, h, line = m.size
        tw, th = nm(width(tpl, m.name)), nm(tpl["size"]["height"])
        if w != tw:
            problems.append(f"{path}:{line}: {m.name} SIZE width {um(w)} um, the template gives "
                            f"{um(tw)} um ({sites(tpl, m.name)} sites) (design review C2)")
        if h != th:
            problems.append(f"{path}:{line}: {m.name} SIZE height {um(h)} um, the template gives "
                            f"size.height {um(th)} um (design review C2)")
    return problems


def setback_problems(lef_path, tpl):
    try:
        return macro_setback_problems(lef_path, read_lef(lef_path), tpl)
    except LefError as err:
        return [str(err)]


def size_problems(lef_path, tpl):
    try:
        return macro_size_problems(lef_path, read_lef(lef_path), tpl)
    except LefError as err:
        return [str(err)]


def main(argv):
    if not argv:
        sys.stderr.write("usage: python -m layout.lef_check LEF...\n")
        return 2
    try:
        tpl = load_template()
    except LayoutError as err:
        print(err)
        return 1
    problems = []
    for path in argv:
        try:
            macros = read_lef(path)
        except LefError as err:
            problems.append(str(err))
            continue
        problems += macro_size_problems(path, macros, tpl)
        problems += macro_setback_problems(path, macros, tpl)
    for p in problems:
        print(p)
    if not problems:
        print(f"lef ok: {len(argv)} file(s)")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
