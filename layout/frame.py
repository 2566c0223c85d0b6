"""The slice frame: what tech/slice_template.toml fixes (architecture, section 2).

Rails, ntap1 and ptap1 strips, NWell and pSD bands, the boundary, the pins on
the reserved tracks, and the checks that a core keeps those tracks free and
fits the width. Every number comes from the template or from build/rules.json.
"""

import tomllib
from pathlib import Path

from draw import ROOT, Canvas, Kit, fail

TEMPLATE = ROOT / "tech" / "slice_template.toml"

REQUIRED = {
    "size": ["site", "site_width", "height", "sites"],
    "rails": ["layer", "height", "vss_y", "vdd_y"],
    "wells": ["nwell_y", "nwell_past_side", "psd_pmos_y", "psd_ptap_y", "psd_past_side"],
    "taps": ["ntap_activ_y", "ptap_activ_y", "activ_inset", "cont_pitch"],
    "bands": ["nmos_activ_y", "pmos_activ_y"],
    "grid": ["Metal2", "Metal3", "TopMetal1"],
    "tracks": ["Metal2", "Metal3", "TopMetal1"],
    "setback": ["chain", "Metal2", "Metal3", "TopMetal1", "chain_tracks"],
}
TRACK_LAYERS = ("Metal2", "Metal3", "TopMetal1")


def load_template(path=TEMPLATE):
    """The template as a dict; a missing file or key stops with its name."""
    path = Path(path)
    if not path.is_file():
        fail(f"slice template {path} is missing")
    try:
        tpl = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        fail(f"slice template {path} is garbled: {err}")
    for table, keys in REQUIRED.items():
        if table not in tpl:
            fail(f"slice template {path} lacks [{table}]")
        for key in keys:
            if key not in tpl[table]:
                fail(f"slice template {path} lacks {table}.{key}")
    if "widen" not in tpl:
        fail(f"slice template {path} lacks the widen table")
    return tpl


def sites(tpl, cell):
    """Sites of CELL: the template's, or the last [[widen]] row naming it."""
    n = tpl["size"]["sites"]
    for row in tpl["widen"]:
        if row.get("cell") == cell:
            n = row["sites"]
    return n


def width(tpl, cell):
    return round(sites(tpl, cell) * tpl["size"]["site_width"], 6)


def track_layer(tpl, track):
    for layer in TRACK_LAYERS:
        if track in tpl["tracks"][layer]:
            return layer
    fail(f"track {track} is not in the slice template")


def setback(tpl, track):
    layer = track_layer(tpl, track)
    if track in tpl["setback"]["chain_tracks"]:
        return tpl["setback"]["chain"]
    return tpl["setback"][layer]


class Frame:
    """A slice being drawn: the canvas, the template and its width."""

    def __init__(self, cell, kit=None, tpl=None):
        self.kit = kit or Kit()
        self.tpl = tpl or load_template()
        from template_check import check_template   # it imports this module
        problems = check_template(self.tpl, self.kit)
        if problems:
            fail(f"slice template: {'; '.join(problems)}")
        self.cell = cell
        self.w = width(self.tpl, cell)
        self.h = self.tpl["size"]["height"]
        self.cv = Canvas(self.kit, cell)
        self.pins = []  # (net, layer, box)

    # -- what every slice has ------------------------------------------------
    def draw(self):
        t, cv, w = self.tpl, self.cv, self.w
        cv.box("prBoundary.boundary", 0, 0, w, self.h)
        r = t["rails"]
        for net, yc in (("VSS", r["vss_y"]), ("VDD", r["vdd_y"])):
            box = (0, yc - r["height"] / 2, w, yc + r["height"] / 2)
            cv.box(r["layer"], *box)
            self.pin(net, r["layer"], box)
        wl = t["wells"]
        cv.box("NWell", -wl["nwell_past_side"], wl["nwell_y"][0],
               w + wl["nwell_past_side"], wl["nwell_y"][1])
        for y1, y2 in (wl["psd_pmos_y"], wl["psd_ptap_y"]):
            cv.box("pSD", -wl["psd_past_side"], y1, w + wl["psd_past_side"], y2)
        tp = t["taps"]
        inset = tp["activ_inset"]
        for y1, y2 in (tp["ntap_activ_y"], tp["ptap_activ_y"]):
            cv.box("Activ", inset, y1, w - inset, y2)
            yc = round((y1 + y2) / 2, 6)
            a = self.kit.rule("Cnt.a")
            n = int(round(w / tp["cont_pitch"]))
            for k in range(n):
                x = round((k + 0.5) * tp["cont_pitch"], 6)
                cv.box("Cont", x - a / 2, yc - a / 2, x + a / 2, yc + a / 2)

    def pin(self, net, layer, box):
        """A pin shape and its label on LAYER (drawn metal is the caller's)."""
        self.cv.box(layer + ".pin", *box)
        x = round((box[0] + box[2]) / 2, 3)
        y = round((box[1] + box[3]) / 2, 3)
        self.cv.label(layer + ".text", net, x - x % self.kit.grid, y - y % self.kit.grid)
        self.pins.append((net, layer, tuple(box)))

    def track_x(self, track):
        return self.tpl["tracks"][track_layer(self.tpl, track)][track]

    def track_pin(self, net, track, y1, y2):
        """NET's pin on a reserved vertical track from y1 to y2 (um), kept the
        track's setback from the top and bottom edges (design review, A4).
        Wires to it are the core's (layout/route.py)."""
        layer = track_layer(self.tpl, track)
        sb = setback(self.tpl, track)
        if y1 < sb - 1e-9 or y2 > self.h - sb + 1e-9:
            fail(f"{self.cell}: pin {net} on {track} spans y {y1}..{y2}, "
                 f"closer than {sb} um to an edge")
        x = self.track_x(track)
        hw = self.tpl["grid"][layer]["width"] / 2
        box = (round(x - hw, 6), y1, round(x + hw, 6), y2)
        self.cv.box(layer, *box)
        self.pin(net, layer, box)
        return box

    # -- checks --------------------------------------------------------------
    def check_tracks_free(self):
        """Every reserved track is free of the slice's own metal on its layer
        but for the pin on it (architecture, section 2)."""
        import klayout.db as db
        for layer in TRACK_LAYERS:
            metal = self.cv.region(layer)
            pins = db.Region()
            for net, pl, box in self.pins:
                if pl == layer:
                    pins.insert(db.Box(*[int(round(v / 0.001)) for v in box]))
            space = {"Metal2": "M2.b", "Metal3": "M3.b", "TopMetal1": "TM1.b"}[layer]
            keep = self.tpl["grid"][layer]["width"] / 2 + self.kit.rule(space)
            for track, x in self.tpl["tracks"][layer].items():
                band = db.Region(db.Box(int(round((x - keep) / 0.001)), -10**6,
                                        int(round((x + keep) / 0.001)), 10**6))
                # metal joined to the track's own pin is that pin's net
                own = metal.merged().not_interacting(pins & band) & band
                if not own.is_empty():
                    b = own.bbox()
                    fail(f"{self.cell}: {layer} at x {b.left / 1000}..{b.right / 1000} "
                         f"takes the reserved track {track} (x {x})")

    def check_fits(self, core_left, core_right):
        """The core's devices (left and right Activ or GatPoly edge, um) keep
        half of Act.b from each side, so that any neighbour abuts; else stop
        with the width the core needs."""
        half = self.kit.rule("Act.b") / 2
        if core_left < half - 1e-9:
            fail(f"{self.cell}: the core starts at x {core_left}, closer than {half} um to the side")
        need = round(core_right + half, 6)
        if need > self.w + 1e-9:
            site = self.tpl["size"]["site_width"]
            n = int(-(-round(need * 1000) // round(site * 1000)))
            fail(f"{self.cell} needs {need:.3f} um, {n} sites; the template gives "
                 f"{self.w} um ({sites(self.tpl, self.cell)} sites): add a [[widen]] row")

    def finish(self, out, core=None):
        """Check and write: core = (left, right) x of the devices, um."""
        self.check_tracks_free()
        if core is not None:
            self.check_fits(*core)
        self.cv.write(out)
