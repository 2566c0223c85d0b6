"""Maze routing of a slice core on Metal1 and Metal2 (architecture, section 5:
"routing on the frame's grid ... the cell's own klayout.db code").

Centrelines run on a square grid (GRID um); a wire is a box of the layer's
minimum width around its centreline, a Via1 a square cut with square pads.
A point is open to a net when the wire or pads there keep the layer's minimum
space (M1.b, M2.b, V1.b) from every other net's shape. (Gaps between pieces of
one net are not looked for here: the kit's DRC of the slice finds them.) Nets are routed one at a time, each terminal
joined to the tree by A* (Metal1 and Metal2 steps, Via1 at a cost); a net
that cannot be joined stops the generator with its name. Deterministic: no
randomness, ties broken by the order of the heap entries.
"""

import heapq

import klayout.db as db
import numpy as np

from .draw import DBU, ROUTE_GRID, nm
from .errors import LayoutError

GRID = ROUTE_GRID   # um between centreline points
STEP_COST = {0: 2, 1: 1}   # per grid step on Metal1, Metal2 (in the net's lane)
OFF_LANE = 4               # a Metal2 step away from the net's lane
VIA_COST = 20
TURN_COST = 3


class RouteError(LayoutError):
    """A net that could not be joined; .net names it, .target the terminal."""

    def __init__(self, net, message, target=None):
        super().__init__(message)
        self.net = net
        self.target = target


class Router:
    def __init__(self, cv, width, height, tracks=None, x_min=0.0):
        """cv: the Canvas; tracks: {x_um: net or None}, the template's Metal2
        tracks, each kept free of every net but the one whose pin is on it;
        x_min: the routing area's left side (um, on the grid), for a core
        that sits at the right end of a wider slice."""
        k = cv.kit
        self.cv, self.kit = cv, k
        self.w1, self.s1 = k.rule("M1.a"), k.rule("M1.b")
        self.w2, self.s2 = k.rule("M2.a"), k.rule("M2.b")
        self.v, self.vs = k.rule("V1.a"), k.rule("V1.b")
        # Via1 pads: Metal1 with V1.c1 past the cut in x and V1.c in y; Metal2
        # with M2.c in x and an endcap of V1.c1 in y (the kit's JSON has no
        # M2.c1; its maximal deck states the same 0.05 um). Half sizes, um.
        # (both rounded up to the grid, so that every edge lies on it)
        c1 = k.rule("V1.c1")
        up = lambda v: round(np.ceil(v / GRID - 1e-6) * GRID, 6)
        self.pad1 = (up(self.v / 2 + c1), up(self.v / 2 + k.rule("V1.c")))
        self.pad2 = (up(self.v / 2 + k.rule("M2.c")), up(self.v / 2 + c1))
        self.nx = int(round(width / GRID)) + 1
        self.ny = int(round(height / GRID)) + 1
        self.width, self.height = width, height
        self.x_min = x_min
        self.shapes = {"Metal1": {}, "Metal2": {}}   # layer -> net -> Region (terminals, rails)
        self.vias = {}                               # net -> Region of Via1 cuts (fixed)
        self.routed = {}                             # net -> [(layer, box_um) | ("Via1", (x, y))]
        self.tracks = tracks or {}
        self.landing = {}    # net -> Region: Metal2 kept free over its gate contacts
        self.active = set()  # nets that route_all joins (a lone terminal keeps no landing)

    # -- shapes -----------------------------------------------------------------
    def add(self, layer, net, box):
        r = self.shapes[layer].setdefault(net, db.Region())
        r.insert(db.Box(*[nm(v) for v in box]))

    def add_via(self, net, x, y):
        h = self.v / 2
        self.vias.setdefault(net, db.Region()).insert(db.Box(nm(x - h), nm(y - h), nm(x + h), nm(y + h)))

    def keep_landing(self, net, x, y):
        """Keep a Via1's Metal2 pad over (x, y) free for NET (a gate contact),
        so that nets routed before it cannot cover it."""
        px, py = self.pad2
        self.landing.setdefault(net, db.Region()).insert(
            db.Box(nm(x - px), nm(y - py), nm(x + px), nm(y + py)))

    def _net_region(self, layer, net):
        r = db.Region()
        if net in self.shapes[layer]:
            r += self.shapes[layer][net]
        for lay, box in self.routed.get(net, []):
            if lay == layer:
                r.insert(db.Box(*[nm(v) for v in box]))
        return r

    def _all_vias(self):
        r = db.Region()
        for reg in self.vias.values():
            r += reg
        h = self.v / 2
        for items in self.routed.values():
            for lay, p in items:
                if lay == "Via1":
                    r.insert(db.Box(nm(p[0] - h), nm(p[1] - h), nm(p[0] + h), nm(p[1] + h)))
        return r

    def _others(self, layer, net):
        r = db.Region()
        for n in set(self.shapes[layer]) | set(self.routed):
            if n != net:
                r += self._net_region(layer, n)
        if layer == "Metal2":
            for n, reg in self.landing.items():
                if n != net and n not in self.routed and n in self.active:
                    r += reg
        return r

    def _raster(self, region):
        """Grid points inside or on the region (closed)."""
        m = np.zeros((self.nx, self.ny), dtype=bool)
        for poly in region.merged().each():
            for b in db.Region(poly).decompose_trapezoids_to_region().each():
                bb = b.bbox()
                x1 = int(np.ceil(bb.left * DBU / GRID - 1e-9))
                x2 = int(np.floor(bb.right * DBU / GRID + 1e-9))
                y1 = int(np.ceil(bb.bottom * DBU / GRID - 1e-9))
                y2 = int(np.floor(bb.top * DBU / GRID + 1e-9))
                x1, x2, y1, y2 = max(x1, 0), min(x2, self.nx - 1), max(y1, 0), min(y2, self.ny - 1)
                # a trapezoid wholly off the grid marks nothing (a negative
                # slice end would wrap round and mark whole rows)
                if x1 <= x2 and y1 <= y2:
                    m[x1:x2 + 1, y1:y2 + 1] = True
        return m

    def _masks(self, net):
        """Forbidden centreline points (wire per layer, via) for NET."""
        eps = 1  # nm: a gap of exactly the minimum space is legal
        forbid = {}
        for layer, hw, s in (("Metal1", self.w1 / 2, self.s1), ("Metal2", self.w2 / 2, self.s2)):
            oth = self._others(layer, net)
            forbid[layer] = self._raster(oth.sized(nm(s + hw) - eps))
        vf = np.zeros((self.nx, self.ny), dtype=bool)
        for layer, s, (px, py) in (("Metal1", self.s1, self.pad1), ("Metal2", self.s2, self.pad2)):
            oth = self._others(layer, net)
            vf |= self._raster(oth.sized(nm(s + px) - eps, nm(s + py) - eps, 2))
        hp = max(self.pad1 + self.pad2)
        vf |= self._raster(self._all_vias().sized(nm(self.vs + self.v / 2) - eps))
        # keep the pads and wires inside the cell, half a space from its sides
        edge = {"Metal1": self.s1 / 2 + self.w1 / 2, "Metal2": self.s2 / 2 + self.w2 / 2}
        left = int(round(self.x_min / GRID))
        for layer in forbid:
            e = int(np.ceil(edge[layer] / GRID - 1e-9))
            forbid[layer][:left + e, :] = True
            forbid[layer][self.nx - e:, :] = True
            forbid[layer][:, :e] = True
            forbid[layer][:, self.ny - e:] = True
        e = int(np.ceil((max(self.s1, self.s2) / 2 + hp) / GRID - 1e-9))
        vf[:left + e, :] = vf[self.nx - e:, :] = True
        vf[:, :e] = vf[:, self.ny - e:] = True
        # the template's Metal2 tracks: nets other than the pin's keep out
        for x, owner in sorted(self.tracks.items()):
            if owner == net:
                continue
            band = db.Region(db.Box(nm(x - self.w2 / 2), -nm(10), nm(x + self.w2 / 2), nm(self.height + 10)))
            forbid["Metal2"] |= self._raster(band.sized(nm(self.s2 + self.w2 / 2) - eps))
            vf |= self._raster(band.sized(nm(self.s2 + self.pad2[0]) - eps))
        return forbid, vf

    # -- search -------------------------------------------------------------------
    def route(self, net, terminals, lane=None):
        """Join the terminals of NET: a list of (layer, box_um) already added as
        shapes of NET. Adds the wires and vias it draws."""
        if len(terminals) < 2:
            return
        layers = ("Metal1", "Metal2")
        def access(tlist):
            """Centreline points whose wire lies within a shape across its
            width: wires then meet terminals and each other edge to edge."""
            acc = set()
            for layer, box in tlist:
                hw = (self.w1 if layer == "Metal1" else self.w2) / 2
                x1, y1, x2, y2 = box
                cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
                x1, x2 = (x1 + hw, x2 - hw) if x2 - x1 >= 2 * hw else (cx, cx)
                y1, y2 = (y1 + hw, y2 - hw) if y2 - y1 >= 2 * hw else (cy, cy)
                li = layers.index(layer)
                for ix in range(int(np.ceil(x1 / GRID - 1e-6)), int(np.floor(x2 / GRID + 1e-6)) + 1):
                    for iy in range(int(np.ceil(y1 / GRID - 1e-6)), int(np.floor(y2 / GRID + 1e-6)) + 1):
                        if 0 <= ix < self.nx and 0 <= iy < self.ny:
                            acc.add((li, ix, iy))
            return acc
        tree = [terminals[0]]
        todo = list(terminals[1:])
        while todo:
            forbid, vforbid = self._masks(net)
            start = {p for p in access(tree) if not forbid[layers[p[0]]][p[1], p[2]]}
            # nearest terminal first (by centre distance), a stable order
            def centre(t):
                b = t[1]
                return ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
            tx, ty = centre(tree[0])
            todo.sort(key=lambda t: (abs(centre(t)[0] - tx) + abs(centre(t)[1] - ty), centre(t)))
            target = todo.pop(0)
            goal = {p for p in access([target]) if not forbid[layers[p[0]]][p[1], p[2]]}
            if not start or not goal:
                raise RouteError(net, f"{self.cv.name}: net {net} has a terminal with no open access point ({target})", target)
            path = self._astar(start, goal, forbid, vforbid, lane)
            if path is None:
                raise RouteError(net, f"{self.cv.name}: net {net} cannot be routed to {target}", target)
            self._draw(net, path)
            tree.append(target)
            for layer, box in self._path_boxes(path):
                tree.append((layer, box))

    def _astar(self, start, goal, forbid, vforbid, lane=None):
        """A* on (layer, x, y); lane = y um of the net's Metal2 lane, where its
        horizontal Metal2 steps are cheapest."""
        lane_i = None if lane is None else int(round(lane / GRID))
        layers = ("Metal1", "Metal2")
        gx = [p[1] for p in goal]
        gy = [p[2] for p in goal]
        bx1, bx2, by1, by2 = min(gx), max(gx), min(gy), max(gy)
        def h(p):
            dx = 0 if bx1 <= p[1] <= bx2 else min(abs(p[1] - bx1), abs(p[1] - bx2))
            dy = 0 if by1 <= p[2] <= by2 else min(abs(p[2] - by1), abs(p[2] - by2))
            return dx + dy      # admissible: the cheapest step costs 1
        heap, best, parent = [], {}, {}
        count = 0
        for p in sorted(start):
            best[(p, None)] = 0
            heapq.heappush(heap, (h(p), count, 0, p, None))
            count += 1
        while heap:
            f, _, g, p, d = heapq.heappop(heap)
            if best.get((p, d), 1e18) < g:
                continue
            if p in goal:
                out = [p]
                key = (p, d)
                while key in parent:
                    key = parent[key]
                    out.append(key[0])
                return out[::-1]
            li, ix, iy = p
            moves = [((li, ix + 1, iy), 0), ((li, ix - 1, iy), 0), ((li, ix, iy + 1), 1), ((li, ix, iy - 1), 1)]
            if not vforbid[ix, iy]:
                moves.append(((1 - li, ix, iy), 2))
            for q, nd in moves:
                ql, qx, qy = q
                if not (0 <= qx < self.nx and 0 <= qy < self.ny):
                    continue
                if forbid[layers[ql]][qx, qy]:
                    continue
                cost = VIA_COST if nd == 2 else STEP_COST[ql]
                if ql == 1 and nd != 2 and lane_i is not None and abs(qy - lane_i) > 3:
                    cost = OFF_LANE
                if d is not None and nd != 2 and d != 2 and nd != d:
                    cost += TURN_COST
                ng = g + cost
                key = (q, nd)
                if ng < best.get(key, 1e18):
                    best[key] = ng
                    parent[key] = (p, d)
                    heapq.heappush(heap, (ng + h(q), count, ng, q, nd))
                    count += 1
        return None

    def _path_boxes(self, path):
        """Metal boxes (layer, box_um) of a path's straight runs and vias."""
        layers = ("Metal1", "Metal2")
        out = []
        runs, cur = [], [path[0]]
        for p in path[1:]:
            if p[0] != cur[-1][0]:
                runs.append(cur)
                cur = [p]
            else:
                cur.append(p)
        runs.append(cur)
        for run in runs:
            layer = layers[run[0][0]]
            hw = (self.w1 if layer == "Metal1" else self.w2) / 2
            pts = [(p[1], p[2]) for p in run]
            segs, i = [], 0
            while True:
                j = i
                if j + 1 < len(pts):
                    dx, dy = pts[j + 1][0] - pts[j][0], pts[j + 1][1] - pts[j][1]
                    while j + 1 < len(pts) and (pts[j + 1][0] - pts[j][0], pts[j + 1][1] - pts[j][1]) == (dx, dy):
                        j += 1
                segs.append(pts[i:j + 1])
                if j + 1 >= len(pts):
                    break
                i = j
            for seg in segs:
                xs = [q[0] for q in seg]
                ys = [q[1] for q in seg]
                out.append((layer, (round(min(xs) * GRID - hw, 6), round(min(ys) * GRID - hw, 6),
                                    round(max(xs) * GRID + hw, 6), round(max(ys) * GRID + hw, 6))))
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                x, y = a[1] * GRID, a[2] * GRID
                for layer, (px, py) in (("Metal1", self.pad1), ("Metal2", self.pad2)):
                    out.append((layer, (round(x - px, 6), round(y - py, 6), round(x + px, 6), round(y + py, 6))))
        return out

    def _draw(self, net, path):
        items = self.routed.setdefault(net, [])
        items += self._path_boxes(path)
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                items.append(("Via1", (round(a[1] * GRID, 6), round(a[2] * GRID, 6))))

    def route_all(self, nets, order, limit=60, lanes=None):
        """Route every net of NETS ({net: terminals}) starting in ORDER. A net
        that cannot be joined rips up the nets whose wires lie within 1 um of
        the terminal it could not reach and goes before them; at most LIMIT
        routings (deterministic)."""
        queue = list(order)
        self.active = {n for n in queue if len(nets[n]) > 1}
        count = 0
        while queue:
            net = queue.pop(0)
            count += 1
            if count > limit:
                raise RouteError(net, f"{self.cv.name}: net {net} not routed: no routing of all "
                                      f"nets found in {limit} tries (route_all limit)")
            self.routed.pop(net, None)
            try:
                self.route(net, nets[net], (lanes or {}).get(net))
            except RouteError as err:
                self.routed.pop(net, None)
                box = err.target[1]
                win = db.Region(db.Box(*[nm(v) for v in box])).sized(nm(1.0))
                blockers = [n for n in sorted(self.routed)
                            if n != net and not (win & (self._net_region("Metal1", n)
                                                        + self._net_region("Metal2", n))).is_empty()]
                if not blockers:
                    raise RouteError(net, f"{err} (try {count} of at most {limit}; no other "
                                          f"net's wire lies within 1 um to rip up)", err.target) from None
                for b in blockers:
                    self.routed.pop(b, None)
                queue = [net] + blockers + [n for n in queue if n not in blockers]

    # -- clean-up -------------------------------------------------------------
    def finish(self):
        """Per net and layer, fill the gaps, notches and thin joints that a
        net's own pieces leave (steps where a wire meets a terminal, corners
        that touch), and grow a piece under the minimum area (M1.d, M2.d)
        where the other nets leave room. Fills that would come nearer than
        the minimum space to another net are left out (the DRC then shows
        them). Draws only added area."""
        h = self.v / 2
        for net in sorted(self.routed):
            for layer, p in self.routed[net]:
                if layer == "Via1":
                    self.cv.box("Via1", p[0] - h, p[1] - h, p[0] + h, p[1] + h)
                    self.add_via(net, *p)
                else:
                    self.cv.box(layer, *p)
                    self.add(layer, net, p)
        self.routed = {}
        # Landings reserve room only while nets are routed; with routed now
        # empty they would all count as other nets' Metal2 and refuse fills.
        self.active = set()
        rules = {"Metal1": (self.w1, self.s1, self.kit.rule("M1.d")),
                 "Metal2": (self.w2, self.s2, self.kit.rule("M2.d"))}
        for layer, (w, s, amin) in rules.items():
            li = self.cv._index(layer)
            for net in sorted(self.shapes[layer]):
                reg = self.shapes[layer][net].merged()
                others = self._others(layer, net)
                added = db.Region()
                for _ in range(6):
                    cur = (reg + added).merged()
                    thin = list(cur.width_check(nm(w)).each())
                    gaps = list(cur.space_check(nm(s)).each())
                    fill = db.Region()
                    g = nm(GRID)
                    for ep, grow in [(e, True) for e in thin] + [(e, False) for e in gaps]:
                        b = ep.bbox()
                        if grow or b.width() == 0 or b.height() == 0:
                            # a thin joint or corners that touch: a wire's
                            # width around it
                            d = nm(w / 2)
                            b = db.Box(b.left - d, b.bottom - d, b.right + d, b.top + d)
                        box = db.Box(b.left // g * g, b.bottom // g * g,
                                     -(-b.right // g) * g, -(-b.top // g) * g)
                        cand = db.Region(box)
                        if cand.separation_check(others, nm(s)).is_empty() and (cand & others).is_empty():
                            fill.insert(box)
                    fill = fill.merged() - cur
                    if fill.is_empty():
                        break
                    added += fill
                cur = (reg + added).merged()
                for poly in cur.each():
                    if poly.area() * DBU * DBU + 1e-9 < amin:
                        added += self._grow(layer, net, poly, amin, s)
                added = added.merged() - reg
                if not added.is_empty():
                    self.cv.cell.shapes(li).insert(added)
                    self.shapes[layer][net] = (reg + added).merged()

    def _grow(self, layer, net, poly, amin, s):
        """A box around POLY wide or tall enough for AMIN um2 that keeps the
        space S from every other net; none if no direction has room."""
        b = poly.bbox()
        w, h = b.width() * DBU, b.height() * DBU
        others = self._others(layer, net)
        for horizontal in (True, False):
            if horizontal:
                need = amin / h - w
                d = nm(need / 2 + 0.005)
                box = db.Box(b.left - d, b.bottom, b.right + d, b.top)
            else:
                need = amin / w - h
                d = nm(need / 2 + 0.005)
                box = db.Box(b.left, b.bottom - d, b.right, b.top + d)
            box = db.Box(*[int(round(v / 5)) * 5 for v in (box.left, box.bottom, box.right, box.top)])
            cand = db.Region(box)
            if (cand.sized(nm(s) - 1) & others).is_empty():
                return cand
        return db.Region()
