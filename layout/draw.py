"""Canvas, contacts and transistor rows of the slice generators, in um."""

import math
import os
from pathlib import Path

import klayout.db as db

from .errors import LayoutError
from .kit import on_grid

DBU = 0.001  # um per database unit
# The router's grid (layout/route.py): Cont columns and gate contacts are
# centred on it, so that a wire meets them edge to edge, without slivers.
ROUTE_GRID = 0.02


def nm(um):
    """A length in um as whole database units (1 nm)."""
    return int(round(um / DBU))


class Canvas:
    """One cell of a layout, drawn in um on the kit's layers."""

    def __init__(self, kit, name):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.name = name

    def _index(self, layer):
        l, d = self.kit.layer(layer)
        return self.layout.layer(l, d)

    def _dbu(self, value):
        if not on_grid(value, self.kit.grid):
            raise LayoutError(f"{self.name}: {value} um is off the {self.kit.grid} um grid")
        return int(round(value / DBU))

    def declare(self, layer):
        """Create LAYER now: the GDS lists layers in the order they were made."""
        self._index(layer)

    def box(self, layer, x1, y1, x2, y2):
        """A rectangle on LAYER ('Metal1', 'Metal1.pin', ...), corners in um."""
        xa, xb = sorted((x1, x2))
        ya, yb = sorted((y1, y2))
        if xb - xa <= 0 or yb - ya <= 0:
            raise LayoutError(f"{self.name}: empty box on {layer} at ({x1}, {y1}, {x2}, {y2})")
        b = db.Box(self._dbu(xa), self._dbu(ya), self._dbu(xb), self._dbu(yb))
        self.cell.shapes(self._index(layer)).insert(b)
        return (xa, ya, xb, yb)

    def label(self, layer, text, x, y):
        """A text on LAYER ('Metal1.text'), at (x, y) um."""
        t = db.Text(text, db.Trans(self._dbu(x), self._dbu(y)))
        self.cell.shapes(self._index(layer)).insert(t)

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self._index(layer)))

    def write(self, path):
        """Write the GDS through a temporary file, so that no half file stays."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(".gds.part")
        opt = db.SaveLayoutOptions()
        opt.format = "GDS2"
        opt.write_context_info = False
        opt.gds2_write_timestamps = False  # byte-identical rebuilds
        try:
            self.layout.write(str(tmp), opt)
            os.replace(tmp, path)
        finally:
            if tmp.exists():
                tmp.unlink()


# --- device and contact primitives -------------------------------------------

def cont_column(cv, x, y1, y2, layer_under="Activ"):
    """Cont squares centred on x, as many as fit between y1 and y2 (um), the
    layer under them enclosing by Cnt.c (Activ) or Cnt.d (GatPoly) being the
    caller's. Returns the list of Cont boxes."""
    k = cv.kit
    a, s = k.rule("Cnt.a"), k.rule("Cnt.b")
    n = int((y2 - y1 + s) / (a + s) + 1e-6)
    if n < 1:
        raise LayoutError(f"{cv.name}: no Cont fits between y {y1} and {y2} at x {x}")
    used = n * a + (n - 1) * s
    y = snap_down(y1 + (y2 - y1 - used) / 2, k.grid)
    boxes = []
    for _ in range(n):
        boxes.append(cv.box("Cont", x - a / 2, y, x + a / 2, y + a))
        y = round(y + a + s, 6)
    return boxes


def snap_out(box, grid=ROUTE_GRID):
    """A box grown outwards to the router's grid."""
    x1, y1, x2, y2 = box
    f = lambda v: round(math.floor(v / grid + 1e-6) * grid, 6)
    c = lambda v: round(math.ceil(v / grid - 1e-6) * grid, 6)
    return (f(x1), f(y1), c(x2), c(y2))


def snap_down(value, grid):
    return round(int(round(value / grid * 1000)) // 1000 * grid, 6)


# --- transistor rows ------------------------------------------------------------
#
# A row is a list of items, left to right, for one diffusion band:
#   ("d", NET, contacted)         a source/drain region
#   ("g", COLUMN, NAME, W, L)     a gate, in the named column (um)
#   ("break",)                    the diffusion ends; the next item starts a new one
# Gates of both rows that share a column share its x; a column's gates in the
# two rows share one GatPoly line when place_columns is told they are one net.


def check_gates(kit, cell, row, band, model):
    """Every gate of ROW is a MODEL device that the kit allows and that fits
    its band: W at least Act.a, L at least Gat.a, both on the drawing grid,
    and W at most the height of BAND (key, (y low, y high) um)."""
    key, (low, high) = band
    height = round(high - low, 6)
    least_w, least_l = kit.rule("Act.a"), kit.rule("Gat.a")
    problems = []
    for item in row:
        if item[0] != "g":
            continue
        if len(item) < 5:
            problems.append(f"gate {item} has no W and L")
            continue
        name, sizes = item[2], (("W", item[3], "Act.a", least_w), ("L", item[4], "Gat.a", least_l))
        for size, value, rule, least in sizes:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                problems.append(f"{name} ({model}) {size} {value!r} is not a number")
            elif value < least - 1e-9:
                problems.append(f"{name} ({model}) {size} {value} um is below {rule} {least} um, "
                                f"the least {size} of {model}")
            elif not on_grid(value, kit.grid):
                problems.append(f"{name} ({model}) {size} {value} um is off the {kit.grid} um grid")
        width = item[3]
        if isinstance(width, (int, float)) and not isinstance(width, bool) and width > height + 1e-9:
            problems.append(f"{name} ({model}) W {width} um does not fit its band {key} "
                            f"[{low}, {high}], {height} um high")
    if problems:
        raise LayoutError(f"{cell}: " + "; ".join(problems))


def region_width(kit, left_w, right_w, height, contacted):
    """Width (um) of a source/drain region between two gates of widths left_w
    and right_w (None at a diffusion end), of the given height."""
    if not contacted:
        return kit.rule("Gat.b")
    def side(gate_w):
        if gate_w is None:
            return kit.rule("Cnt.c")                     # Activ end past the Cont
        if gate_w + 1e-9 < height:                       # a neck: Gat.d, then Cnt.c
            return round(kit.rule("Gat.d") + kit.rule("Cnt.c"), 6)
        return kit.rule("Cnt.f")
    # plus one grid step, so that the Cont column can sit on the router's grid
    return round(side(left_w) + kit.rule("Cnt.a") + side(right_w) + ROUTE_GRID, 6)


def region_height(kit, left_w, right_w, contacted):
    h = max(w for w in (left_w, right_w) if w is not None)
    if contacted:
        h = max(h, round(kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c"), 6))
    return h


def chains(row):
    """Split a row at its breaks: lists of items, each starting and ending
    with a region."""
    out, cur = [], []
    for item in row:
        if item[0] == "break":
            out.append(cur)
            cur = []
        else:
            cur.append(item)
    out.append(cur)
    for c in out:
        if not c or c[0][0] != "d" or c[-1][0] != "d":
            raise LayoutError(f"a diffusion chain must start and end with a region: {c}")
    return out


def place_columns(kit, rows, x0, extra=None):
    """x (um) of the left edge of each gate column, packing the rows from x0 at
    the kit's minimum spacings (Act.b between chains). Columns are placed in
    the order they first appear; every row must list them in that order.
    extra = {column: um} widens the gap before a column (room for routing)."""
    extra = extra or {}
    # Columns in an order that every row agrees with (a topological sort of
    # the rows' sequences, ties broken by first appearance).
    seen, after = [], {}
    for row in rows:
        seq = [it[1] for it in row if it[0] == "g"]
        for c in seq:
            if c not in seen:
                seen.append(c)
                after[c] = set()
        for a, b in zip(seq, seq[1:]):
            after[b].add(a)
    order = []
    while len(order) < len(seen):
        ready = [c for c in seen if c not in order and after[c] <= set(order)]
        if not ready:
            raise LayoutError(f"the rows list their columns in contradicting orders: {seen}")
        order.append(ready[0])
    # For each row: constraints (column, previous column or None, min distance
    # from the previous column's left edge or from x0).
    cons = []
    for row in rows:
        prev = None          # (column, L) of the previous gate in this row
        base = 0.0           # extra distance accumulated from chain ends
        for chain in chains(row):
            gates = [(i, it) for i, it in enumerate(chain) if it[0] == "g"]
            if not gates:
                raise LayoutError(f"a diffusion chain without a gate: {chain}")
            for j, (i, g) in enumerate(gates):
                lw = gates[j - 1][1][3] if j > 0 else None
                reg = chain[i - 1]
                h = region_height(kit, lw, g[3], reg[2])
                rw = region_width(kit, lw, g[3], h, reg[2])
                if j == 0:
                    d = base + rw if prev else rw
                    cons.append((g[1], prev[0] if prev else None,
                                 round((prev[1] if prev else 0) + d, 6)))
                else:
                    cons.append((g[1], prev[0], round(prev[1] + rw, 6)))
                prev = (g[1], g[4])
            last = gates[-1][1]
            h = region_height(kit, last[3], None, chain[-1][2])
            base = round(region_width(kit, last[3], None, h, chain[-1][2]) + kit.rule("Act.b"), 6)
    x = {}
    for col in order:
        best = None
        for c, p, d in cons:
            if c != col:
                continue
            v = round((x[p] if p else x0) + d + extra.get(col, 0.0), 6)
            best = v if best is None else max(best, v)
        x[col] = best
    # every constraint holds (a column placed before its predecessor is an error)
    for c, p, d in cons:
        if p and p not in x:
            raise LayoutError(f"column {c} comes before {p} in another row")
    return x


def draw_row(cv, row, x, band, top_aligned, cont_span=None):
    """Activ and Cont of one row; returns {name: (x1, y1, x2, y2)} of each
    channel and a list of (net, x_cont, y1, y2) of each contacted region's
    Cont column. band = (y_low, y_high) um of the device band; cont_span(net,
    y1, y2) may shorten a region's Cont column to (y1', y2')."""
    k = cv.kit
    channels, contacts, extent = {}, [], [None, None]
    def ys(h):
        return (round(band[1] - h, 6), band[1]) if top_aligned else (band[0], round(band[0] + h, 6))
    for chain in chains(row):
        gates = [(i, it) for i, it in enumerate(chain) if it[0] == "g"]
        for i, g in gates:
            gx = x[g[1]]
            y1, y2 = ys(g[3])
            channels[g[2]] = cv.box("Activ", gx, y1, round(gx + g[4], 6), y2)
        for i, reg in enumerate(chain):
            if reg[0] != "d":
                continue
            left = chain[i - 1] if i > 0 else None
            right = chain[i + 1] if i + 1 < len(chain) else None
            lw, rw = (left[3] if left else None), (right[3] if right else None)
            h = region_height(k, lw, rw, reg[2])
            width = region_width(k, lw, rw, h, reg[2])
            if left:
                xa = round(x[left[1]] + left[4], 6)
            else:
                xa = round(x[right[1]] - width, 6)
            xb = round(x[right[1]], 6) if right else round(xa + width, 6)
            y1, y2 = ys(h)
            neck = k.rule("Gat.d")
            ta = round(xa + neck, 6) if (lw is not None and lw + 1e-9 < h) else xa
            tb = round(xb - neck, 6) if (rw is not None and rw + 1e-9 < h) else xb
            cv.box("Activ", ta, y1, tb, y2)
            if ta != xa:
                cv.box("Activ", xa, *ys(lw)[:1], ta, ys(lw)[1])
            if tb != xb:
                cv.box("Activ", tb, ys(rw)[0], xb, ys(rw)[1])
            extent[0] = xa if extent[0] is None else min(extent[0], xa)
            extent[1] = xb if extent[1] is None else max(extent[1], xb)
            if reg[2]:
                side_l = k.rule("Cnt.c") if lw is None else (
                    round(neck + k.rule("Cnt.c"), 6) if ta != xa else k.rule("Cnt.f"))
                xc = round(xa + side_l + k.rule("Cnt.a") / 2, 6)
                xc = round(math.ceil(xc / ROUTE_GRID - 1e-6) * ROUTE_GRID, 6)
                enc = k.rule("Cnt.c")
                c1, c2 = round(y1 + enc, 6), round(y2 - enc, 6)
                if cont_span:
                    c1, c2 = cont_span(reg[1], c1, c2)
                boxes = cont_column(cv, xc, c1, c2)
                contacts.append((reg[1], xc, boxes[0][1], boxes[-1][3]))
    return channels, contacts, extent
