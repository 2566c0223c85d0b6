"""Reader and checks of the slice template, tech/slice_template.toml.

A problem raises LayoutError naming the file and the key. Lengths are um.
"""

import tomllib
from pathlib import Path

from .errors import LayoutError
from .kit import Kit, on_grid

TEMPLATE = Path(__file__).resolve().parent.parent / "tech" / "slice_template.toml"

# Keys of each table and the kind of value each holds: "num", "int" (a whole
# number), "str", "pair" (two numbers, the first the lower), "names" (a list
# of strings) or "table" (a table of its own, checked below).
REQUIRED = {
    "size": {"site": "str", "site_width": "num", "height": "num", "sites": "int"},
    "rails": {"layer": "str", "height": "num", "vss_y": "num", "vdd_y": "num"},
    "wells": {"nwell_y": "pair", "nwell_past_side": "num", "psd_pmos_y": "pair",
              "psd_ptap_y": "pair", "psd_past_side": "num"},
    "taps": {"ntap_activ_y": "pair", "ptap_activ_y": "pair", "activ_inset": "num",
             "cont_pitch": "num"},
    "bands": {"nmos_activ_y": "pair", "pmos_activ_y": "pair"},
    "core": {"metal1_pitch": "num", "gate_pitch": "num"},
    "grid": {"Metal2": "table", "Metal3": "table", "TopMetal1": "table"},
    "tracks": {"Metal2": "table", "Metal3": "table", "TopMetal1": "table"},
    "setback": {"chain": "num", "Metal2": "num", "Metal3": "num", "TopMetal1": "num",
                "chain_tracks": "names"},
}
TRACK_LAYERS = ("Metal2", "Metal3", "TopMetal1")
GRID_KEYS = ("pitch", "offset", "width")
WIDEN_KEYS = {"cell": "str", "sites": "int", "reason": "str"}

# Least pin setback from the top and bottom edges, um
REVIEW_SETBACK = {"chain": 0.31, "Metal2": 0.14, "Metal3": 0.14, "TopMetal1": 0.82}
# Min width and min space of each track layer (kit rule names).
WIDTH_SPACE = {"Metal2": ("M2.a", "M2.b"), "Metal3": ("M3.a", "M3.b"),
               "TopMetal1": ("TM1.a", "TM1.b")}
# Chain track pairs, one Metal2 pitch apart
CHAIN_PAIRS = (("D_IN", "D_OUT"), ("CI_IN", "CI_OUT"))
EPS = 1e-6


def is_number(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def _kind_problem(value, kind, key):
    """A problem if VALUE is not of KIND, else None."""
    if kind == "num" and not is_number(value):
        return f"{key}: {value!r} is not a number"
    if kind == "int" and not (isinstance(value, int) and not isinstance(value, bool)):
        return f"{key}: {value!r} is not a whole number"
    if kind == "str" and not (isinstance(value, str) and value.strip()):
        return f"{key}: {value!r} is not a name"
    if kind == "pair":
        if not (isinstance(value, list) and len(value) == 2 and all(map(is_number, value))):
            return f"{key}: {value!r} is not a pair of numbers"
        if value[0] >= value[1]:
            return f"{key}: {value!r} does not go from low to high"
    if kind == "names" and not (isinstance(value, list) and all(isinstance(v, str) for v in value)):
        return f"{key}: {value!r} is not a list of names"
    if kind == "table" and not isinstance(value, dict):
        return f"{key}: {value!r} is not a table"
    return None


def shape_problems(tpl):
    """Missing keys, unknown keys in [[widen]] rows, values of the wrong kind,
    and the rails against the height. Reported alone: the other checks need them."""
    problems = []
    if "widen" not in tpl:
        problems.append("widen: missing (the list of [[widen]] rows)")
    for table in sorted(set(tpl) - set(REQUIRED) - {"widen"}):
        problems.append(f"{table}: unknown key (the template has {', '.join(REQUIRED)}, widen)")
    for table, keys in REQUIRED.items():
        if not isinstance(tpl.get(table), dict):
            problems.append(f"[{table}]: missing")
            continue
        problems += unknown_keys(tpl[table], keys, table)
        for k, kind in keys.items():
            if k not in tpl[table]:
                problems.append(f"{table}.{k}: missing")
            else:
                p = _kind_problem(tpl[table][k], kind, f"{table}.{k}")
                if p:
                    problems.append(p)
    if problems:
        return problems
    for layer in TRACK_LAYERS:
        problems += unknown_keys(tpl["grid"][layer], GRID_KEYS, f"grid.{layer}")
        for k in GRID_KEYS:
            if k not in tpl["grid"][layer]:
                problems.append(f"grid.{layer}.{k}: missing")
            elif not is_number(tpl["grid"][layer][k]):
                problems.append(f"grid.{layer}.{k}: {tpl['grid'][layer][k]!r} is not a number")
        for name, x in tpl["tracks"][layer].items():
            if not is_number(x):
                problems.append(f"tracks.{layer}.{name}: {x!r} is not a number")
    problems += widen_problems(tpl)
    size, rails = tpl["size"], tpl["rails"]
    if size["sites"] < 1:
        problems.append(f"size.sites: {size['sites']} is not a positive number of sites")
    for k in ("site_width", "height"):
        if size[k] <= 0:
            problems.append(f"size.{k}: {size[k]} um is not positive")
    if abs(rails["vss_y"]) > EPS:
        problems.append(f"rails.vss_y: {rails['vss_y']} um; the VSS rail is centred on y = 0")
    if abs(rails["vdd_y"] - size["height"]) > EPS:
        problems.append(f"size.height: {size['height']} um is not rails.vdd_y {rails['vdd_y']} um; "
                        f"the VDD rail is centred on the top edge")
    return problems


def unknown_keys(table, known, where):
    """A problem for each key of TABLE that is not in KNOWN."""
    return [f"{where}.{k}: unknown key ({where} has {', '.join(known)})"
            for k in sorted(set(table) - set(known))]


def widen_problems(tpl):
    """Each [[widen]] row has exactly cell, sites (more than size.sites) and reason."""
    rows = tpl["widen"]
    if not isinstance(rows, list):
        return [f"widen: {rows!r} is not a list of [[widen]] rows"]
    problems = []
    for i, row in enumerate(rows):
        where = f"widen[{i}]"
        if not isinstance(row, dict):
            problems.append(f"{where}: {row!r} is not a table")
            continue
        problems += unknown_keys(row, WIDEN_KEYS, where)
        for k, kind in WIDEN_KEYS.items():
            if k not in row:
                problems.append(f"{where}.{k}: missing")
                continue
            p = _kind_problem(row[k], kind, f"{where}.{k}")
            if p:
                problems.append(p)
            elif k == "sites" and is_number(tpl["size"].get("sites")) and row[k] <= tpl["size"]["sites"]:
                problems.append(f"{where}.sites: {row[k]} is not more than size.sites "
                                f"{tpl['size']['sites']}; a widen row only widens")
    return problems


def parse(path=TEMPLATE):
    """The TOML of PATH as a dict, nothing checked; a missing or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"slice template {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise LayoutError(f"slice template {path} is garbled: {err}") from None


def read(path=TEMPLATE):
    """The template at PATH as a dict, its keys and kinds checked (no kit)."""
    tpl = parse(path)
    problems = shape_problems(tpl)
    if problems:
        raise LayoutError(f"slice template {path}: " + "; ".join(problems))
    return tpl


def load(path=TEMPLATE, kit=None):
    """The template at PATH, checked against the kit too (a Kit; default Kit())."""
    tpl = read(path)
    if kit is None:
        kit = Kit()
    problems = kit_problems(tpl, kit)
    if problems:
        raise LayoutError(f"slice template {path}: " + "; ".join(problems))
    return tpl


def problems(path=TEMPLATE, kit=None):
    """Every problem of the template file PATH, one string each; [] if none."""
    try:
        tpl = parse(path)
    except LayoutError as err:
        return [str(err)]
    return check_template(tpl, kit or Kit())


def check_template(tpl, kit):
    """Problems of the template dict TPL: its shape, then its numbers against KIT."""
    return shape_problems(tpl) or kit_problems(tpl, kit)


def kit_problems(tpl, kit):
    """Problems of a template of the right shape against the kit's rules and site."""
    problems = []
    size = tpl["size"]
    site_w, site_h = kit.site(size["site"]) if size["site"] in kit.sites else (None, None)
    if site_w is None:
        problems.append(f"size.site: {size['site']} is not a site of the kit ({sorted(kit.sites)})")
    else:
        if abs(size["site_width"] - site_w) > EPS:
            problems.append(f"size.site_width: {size['site_width']} um is not the kit's "
                            f"{size['site']} width {site_w} um")
        if abs(size["height"] - site_h) > EPS:
            problems.append(f"size.height: {size['height']} um is not the kit's "
                            f"{size['site']} height {site_h} um")
    cell_w = pitch_sites(tpl) * size["site_width"]  # the column pitch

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
                                f"cell 0 .. {round(cell_w, 6)} (the pitch's sites * size.site_width)")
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
            problems.append(f"setback.{k}: {tpl['setback'][k]} um is below the least "
                            f"pin setback {least} um")

    core = tpl["core"]
    m1_least = kit.rule("M1.a") + kit.rule("M1.b")
    if core["metal1_pitch"] < m1_least - EPS:
        problems.append(f"core.metal1_pitch: {core['metal1_pitch']} um is below M1.a + M1.b "
                        f"= {round(m1_least, 6)}")
    gate_least = kit.rule("Gat.a") + kit.rule("Cnt.a") + 2 * kit.rule("Cnt.f")
    if core["gate_pitch"] < gate_least - EPS:
        problems.append(f"core.gate_pitch: {core['gate_pitch']} um is below Gat.a + Cnt.a + "
                        f"2 * Cnt.f = {round(gate_least, 6)} (a contacted source between gates)")

    return problems + band_problems(tpl, kit) + off_grid(tpl, kit.grid)


# Each device band and tap strip against the wells and implants: the strip
# or band, "inside" or "apart from" which band, by which kit rule.
BAND_RULES = (
    ("bands.pmos_activ_y", "inside", "wells.nwell_y", "NW.c", "NWell enclosure of P+Activ"),
    ("bands.pmos_activ_y", "inside", "wells.psd_pmos_y", "pSD.c", "pSD enclosure of P+Activ in NWell"),
    ("bands.pmos_activ_y", "inside", "wells.psd_pmos_y", "pSD.i", "pSD enclosure of a PFET gate"),
    ("bands.nmos_activ_y", "apart", "wells.nwell_y", "NW.d", "NWell space to N+Activ"),
    ("bands.nmos_activ_y", "apart", "wells.psd_ptap_y", "pSD.d", "pSD space to N+Activ in PWell"),
    ("bands.nmos_activ_y", "apart", "wells.psd_pmos_y", "pSD.d", "pSD space to N+Activ in PWell"),
    ("bands.nmos_activ_y", "apart", "wells.psd_ptap_y", "pSD.j", "pSD space to an NFET gate"),
    ("bands.nmos_activ_y", "apart", "wells.psd_pmos_y", "pSD.j", "pSD space to an NFET gate"),
    ("taps.ntap_activ_y", "inside", "wells.nwell_y", "NW.e", "NWell enclosure of an NWell tie"),
    ("taps.ntap_activ_y", "apart", "wells.psd_pmos_y", "pSD.d1", "pSD space to N+Activ in NWell"),
    ("taps.ntap_activ_y", "apart", "wells.psd_ptap_y", "pSD.d1", "pSD space to N+Activ in NWell"),
    ("taps.ptap_activ_y", "inside", "wells.psd_ptap_y", "pSD.c1", "pSD enclosure of P+Activ in PWell"),
    ("taps.ptap_activ_y", "apart", "wells.nwell_y", "NW.f", "NWell space to a substrate tie"),
)
ACTIV_BANDS = ("taps.ptap_activ_y", "bands.nmos_activ_y", "bands.pmos_activ_y", "taps.ntap_activ_y")


def band_problems(tpl, kit):
    """The device bands and tap strips held against the kit's well, implant
    and Activ spacing rules (BAND_RULES, and Act.b between any two)."""
    def span(key):
        table, name = key.split(".")
        return tpl[table][name]

    problems = []
    for key, how, other, rule, what in BAND_RULES:
        (lo, hi), (other_lo, other_hi), need = span(key), span(other), kit.rule(rule)
        if how == "inside":
            edges = ((0, lo, round(lo - other_lo, 6), "above", 0, other_lo),
                     (1, hi, round(other_hi - hi, 6), "below", 1, other_hi))
        elif lo + hi < other_lo + other_hi:   # below the other band
            edges = ((1, hi, round(other_lo - hi, 6), "below", 0, other_lo),)
        else:
            edges = ((0, lo, round(lo - other_hi, 6), "above", 1, other_hi),)
        for index, y, gap, side, other_index, other_y in edges:
            if gap < need - EPS:
                problems.append(f"{key}[{index}]: {y} um is {gap} um {side} {other}[{other_index}] "
                                f"{other_y} um, less than {rule} {need} um ({what})")
    space = kit.rule("Act.b")
    for i, key in enumerate(ACTIV_BANDS):
        for other in ACTIV_BANDS[i + 1:]:
            (lo, hi), (other_lo, other_hi) = span(key), span(other)
            gap = round(max(other_lo - hi, lo - other_hi), 6)
            if gap < space - EPS:
                problems.append(f"{key} {lo}..{hi} um and {other} {other_lo}..{other_hi} um are "
                                f"{gap} um apart, less than Act.b {space} um (Activ space)")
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


# -- what the generators ask of a checked template -------------------------------

def pitch_sites(tpl):
    """Sites of the column pitch: size.sites, or the widest [[widen]] row.
    Every slice of a column takes the one pitch, so a row that widens one
    cell widens them all."""
    return max([tpl["size"]["sites"]] + [row["sites"] for row in tpl["widen"]])


def sites(tpl, cell):
    """Sites of CELL: the column pitch, whichever cell's row set it."""
    return pitch_sites(tpl)


def width(tpl, cell):
    return round(sites(tpl, cell) * tpl["size"]["site_width"], 6)


def track_layer(tpl, track):
    for layer in TRACK_LAYERS:
        if track in tpl["tracks"][layer]:
            return layer
    raise LayoutError(f"track {track} is not in the slice template")


def setback(tpl, track):
    layer = track_layer(tpl, track)
    if track in tpl["setback"]["chain_tracks"]:
        return tpl["setback"]["chain"]
    return tpl["setback"][layer]
