"""Checks of the slice template tech/slice_template.toml (architecture, section 2).

    python layout/template_check.py [TEMPLATE]

Prints one line per problem, each naming its key, and exits 1; prints
"template ok" and exits 0 when there is none. Rule values come from
build/rules.json (rules/rule_table.py) through Kit; the only numbers typed here
are the design review's least setbacks (REVIEW_SETBACK). Lengths are um.
"""

import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Kit, on_grid  # noqa: E402
from frame import REQUIRED, TEMPLATE, TRACK_LAYERS  # noqa: E402

# Least pin setback from the top and bottom edges, um (design review, finding A4).
REVIEW_SETBACK = {"chain": 0.31, "Metal2": 0.14, "Metal3": 0.14, "TopMetal1": 0.82}

# Min width and min space of each track layer (kit rule names).
WIDTH_SPACE = {"Metal2": ("M2.a", "M2.b"), "Metal3": ("M3.a", "M3.b"),
               "TopMetal1": ("TM1.a", "TM1.b")}
GRID_KEYS = ("pitch", "offset", "width")
# Each pair of chain tracks is adjacent, one Metal2 pitch apart (architecture).
CHAIN_PAIRS = (("D_IN", "D_OUT"), ("CI_IN", "CI_OUT"))
EPS = 1e-6


def is_number(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def missing_keys(tpl):
    """Keys of frame.REQUIRED (and widen, grid.LAYER.*) that TPL lacks or that
    hold the wrong kind of value."""
    problems = []
    if "widen" not in tpl:
        problems.append("widen: missing (the list of [[widen]] rows)")
    for table, keys in REQUIRED.items():
        if not isinstance(tpl.get(table), dict):
            problems.append(f"[{table}]: missing")
            continue
        problems += [f"{table}.{k}: missing" for k in keys if k not in tpl[table]]
    if problems:
        return problems
    for layer in TRACK_LAYERS:
        grid, tracks = tpl["grid"][layer], tpl["tracks"][layer]
        if not isinstance(grid, dict) or not isinstance(tracks, dict):
            problems.append(f"grid.{layer} or tracks.{layer}: not a table")
            continue
        for k in GRID_KEYS:
            if not is_number(grid.get(k)):
                problems.append(f"grid.{layer}.{k}: missing or not a number")
        for name, x in tracks.items():
            if not is_number(x):
                problems.append(f"tracks.{layer}.{name}: {x!r} is not a number")
    for k in ("site_width", "sites"):
        if not is_number(tpl["size"][k]):
            problems.append(f"size.{k}: {tpl['size'][k]!r} is not a number")
    for k in REVIEW_SETBACK:
        if not is_number(tpl["setback"][k]):
            problems.append(f"setback.{k}: {tpl['setback'][k]!r} is not a number")
    return problems


def off_grid(tpl, grid, key=""):
    """Every number of TPL off the drawing grid, named by its key."""
    if isinstance(tpl, dict):
        items = tpl.items()
    elif isinstance(tpl, list):
        items = ((f"[{i}]", v) for i, v in enumerate(tpl))
    else:
        if is_number(tpl) and not on_grid(tpl, grid):
            return [f"{key}: {tpl} um is off the kit's {grid} um drawing grid"]
        return []
    problems = []
    for k, v in items:
        name = f"{key}{k}" if k.startswith("[") else (f"{key}.{k}" if key else k)
        problems += off_grid(v, grid, name)
    return problems


def check_template(tpl, kit):
    """Problems of the template TPL (a dict from tomllib), one string each,
    naming the key. Missing keys are reported alone: the other checks need them."""
    problems = missing_keys(tpl)
    if problems:
        return problems
    cell_w = tpl["size"]["sites"] * tpl["size"]["site_width"]  # [[widen]] rows ignored

    for layer in TRACK_LAYERS:
        g, tracks = tpl["grid"][layer], tpl["tracks"][layer]
        a, b = WIDTH_SPACE[layer]
        min_w, min_s = kit.rule(a), kit.rule(b)
        if g["width"] < min_w - EPS:
            problems.append(f"grid.{layer}.width: {g['width']} um is below {a} {min_w}")
        if g["pitch"] < min_w + min_s - EPS:
            problems.append(f"grid.{layer}.pitch: {g['pitch']} um is below "
                            f"{a} + {b} = {round(min_w + min_s, 6)}")
        if g["pitch"] <= 0:
            continue
        half = g["width"] / 2
        for name, x in tracks.items():
            k = (x - g["offset"]) / g["pitch"]
            if abs(k - round(k)) * g["pitch"] > EPS:
                problems.append(f"tracks.{layer}.{name}: x {x} is off grid.{layer} "
                                f"({g['offset']} + k * {g['pitch']})")
            if x - half < -EPS or x + half > cell_w + EPS:
                problems.append(f"tracks.{layer}.{name}: x {x} +- {half} leaves the "
                                f"cell 0 .. {round(cell_w, 6)} (size.sites * size.site_width)")
        ordered = sorted(tracks.items(), key=lambda item: item[1])
        for (n1, x1), (n2, x2) in zip(ordered, ordered[1:]):
            if x2 - x1 < g["pitch"] - EPS:
                problems.append(f"tracks.{layer}.{n1} (x {x1}) and tracks.{layer}.{n2} "
                                f"(x {x2}) are {round(x2 - x1, 6)} um apart, less than "
                                f"grid.{layer}.pitch {g['pitch']}")

    m2 = tpl["tracks"]["Metal2"]
    pitch2 = tpl["grid"]["Metal2"]["pitch"]
    for n_in, n_out in CHAIN_PAIRS:
        if n_in not in m2 or n_out not in m2:
            problems.append(f"tracks.Metal2: lacks the chain pair {n_in}/{n_out}")
        elif abs(abs(m2[n_out] - m2[n_in]) - pitch2) > EPS:
            problems.append(f"tracks.Metal2.{n_in}/{n_out}: {round(abs(m2[n_out] - m2[n_in]), 6)}"
                            f" um apart, not one grid.Metal2.pitch {pitch2}")
    for name in tpl["setback"]["chain_tracks"]:
        if name not in m2:
            problems.append(f"setback.chain_tracks: {name} is not a Metal2 track")

    for n3, x3 in tpl["tracks"]["Metal3"].items():
        for n2, x2 in m2.items():
            if abs(x3 - x2) < EPS:
                problems.append(f"tracks.Metal3.{n3}: x {x3} is the Metal2 track {n2}'s; "
                                f"its Via2 would land on a reserved Metal2 track")

    for k, least in REVIEW_SETBACK.items():
        if tpl["setback"][k] < least - EPS:
            problems.append(f"setback.{k}: {tpl['setback'][k]} um is below the design "
                            f"review's {least} (finding A4)")

    return problems + off_grid(tpl, kit.grid)


def check_file(path, kit=None):
    """Problems of the template file PATH; a missing or garbled file is one."""
    path = Path(path)
    if not path.is_file():
        return [f"slice template {path} is missing"]
    try:
        tpl = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        return [f"slice template {path} is garbled: {err}"]
    return check_template(tpl, kit or Kit())


def main(argv):
    if len(argv) > 1:
        sys.stderr.write("usage: python layout/template_check.py [TEMPLATE]\n")
        return 2
    path = Path(argv[0]) if argv else TEMPLATE
    problems = check_file(path)
    for p in problems:
        print(f"{path}: {p}")
    if not problems:
        print("template ok")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
