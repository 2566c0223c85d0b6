"""The slice frame: rails, taps, wells, pins and the checks of a drawn slice."""

import tomllib
from pathlib import Path

import klayout.db as db

from . import template
from .draw import DBU, Canvas, nm
from .errors import LayoutError
from .kit import Kit
from .template import TRACK_LAYERS, setback, sites, track_layer, width

# Min space of each track layer: the band around a track kept free (kit rule names).
TRACK_SPACE = {"Metal2": "M2.b", "Metal3": "M3.b", "TopMetal1": "TM1.b"}

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "signoff" / "slices.toml"     # [library] cells
CELLS = ROOT / "cells"


def library_cells(library=LIBRARY):
    """The library's cell list, [library] cells of LIBRARY."""
    if not library.is_file():
        raise LayoutError(f"{library} is missing: it holds the library's cell list")
    try:
        cells = tomllib.loads(library.read_text())["library"]["cells"]
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise LayoutError(f"{library} is garbled: {err}") from None
    except (KeyError, TypeError):
        raise LayoutError(f"{library} has no [library] cells") from None
    if not (isinstance(cells, list) and cells and all(isinstance(c, str) for c in cells)):
        raise LayoutError(f"{library}: [library] cells {cells!r} is not a list of cell names")
    return cells


def check_cell_name(cell, library=LIBRARY, cells=CELLS):
    """CELL is in the library's cell list and has a folder of its own."""
    listed = cell in library_cells(library)
    folder = Path(cells) / str(cell)
    if listed and folder.is_dir():
        return
    faults = [] if listed else [f"is not in the library's cell list ({library}, [library] cells)"]
    if not folder.is_dir():
        faults.append(f"has no folder {folder}")
    raise LayoutError(f"cell {cell!r} {' and '.join(faults)}")


class Frame:
    """A slice being drawn: the canvas, the template and its width."""

    def __init__(self, cell, kit=None, tpl=None):
        """TPL: a template dict (default: tech/slice_template.toml), checked
        here against KIT (default: build/rules.json)."""
        check_cell_name(cell)
        self.kit = kit or Kit()
        if tpl is None:
            self.tpl = template.load(template.TEMPLATE, self.kit)
        else:
            problems = template.check_template(tpl, self.kit)
            if problems:
                raise LayoutError("slice template: " + "; ".join(problems))
            self.tpl = tpl
        self.cell = cell
        self.w = width(self.tpl, cell)
        self.h = self.tpl["size"]["height"]
        self.cv = Canvas(self.kit, cell)
        self.pins = []  # (net, layer, box)

    # -- what every slice has ------------------------------------------------
    def draw(self, implants=True):
        """Draw what the template fixes. implants=False leaves the pSD bands
        to a later draw_implants() call, for a slice that shapes pSD itself."""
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
        if implants:
            self.draw_implants()
        else:
            cv.declare("pSD")   # the GDS keeps its layer order either way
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

    def draw_implants(self, pmos_band=True):
        """The pSD bands over the PMOS band and the ptap1 strip, across the
        width and psd_past_side beyond; pmos_band=False leaves out the first."""
        wl, w = self.tpl["wells"], self.w
        bands = ([wl["psd_pmos_y"]] if pmos_band else []) + [wl["psd_ptap_y"]]
        for y1, y2 in bands:
            self.cv.box("pSD", -wl["psd_past_side"], y1, w + wl["psd_past_side"], y2)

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
        track's setback from the top and bottom edges. Wires to it are the
        core's (layout/route.py)."""
        layer = track_layer(self.tpl, track)
        sb = setback(self.tpl, track)
        if y1 < sb - 1e-9 or y2 > self.h - sb + 1e-9:
            raise LayoutError(f"{self.cell}: pin {net} on {track} spans y {y1}..{y2}, "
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
        but for the pin on it."""
        for layer in TRACK_LAYERS:
            metal = self.cv.region(layer)
            pins = db.Region()
            for net, pl, box in self.pins:
                if pl == layer:
                    pins.insert(db.Box(*[nm(v) for v in box]))
            keep = self.tpl["grid"][layer]["width"] / 2 + self.kit.rule(TRACK_SPACE[layer])
            for track, x in self.tpl["tracks"][layer].items():
                band = db.Region(db.Box(nm(x - keep), -10**6, nm(x + keep), 10**6))
                # metal joined to the track's own pin is that pin's net
                own = metal.merged().not_interacting(pins & band) & band
                if not own.is_empty():
                    b = own.bbox()
                    raise LayoutError(f"{self.cell}: {layer} at x {b.left * DBU}..{b.right * DBU} "
                                      f"takes the reserved track {track} (x {x})")

    def check_fits(self, core_left, core_right):
        """The core's devices (left and right Activ or GatPoly edge, um) keep
        half of Act.b from each side, so that any neighbour abuts; else stop
        with the width the core needs."""
        half = self.kit.rule("Act.b") / 2
        if core_left < half - 1e-9:
            raise LayoutError(f"{self.cell}: the core starts at x {core_left}, closer than {half} um to the side")
        need = round(core_right + half, 6)
        if need > self.w + 1e-9:
            site = self.tpl["size"]["site_width"]
            n = int(-(-round(need * 1000) // round(site * 1000)))
            raise LayoutError(f"{self.cell} needs {need:.3f} um, {n} sites; the template gives "
                              f"{self.w} um ({sites(self.tpl, self.cell)} sites): add a [[widen]] row")

    def check(self, core=None):
        """The frame's checks of a drawn slice: its tracks are free and, for
        core = (left, right) x of the devices (um), the core fits the width."""
        self.check_tracks_free()
        if core is not None:
            self.check_fits(*core)
        return self

    def write(self, out):
        """Write the slice's GDS to OUT (through a temporary file)."""
        self.cv.write(out)
