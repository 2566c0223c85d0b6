"""What the bit cells' generators share: frame, rule values, rows and gate contacts."""

from .draw import ROUTE_GRID, check_gates, draw_row, place_columns, snap_out
from .errors import LayoutError
from .frame import Frame


def on_route_grid(v):
    """V (um) on the router's grid, the nearest point."""
    return round(round(v / ROUTE_GRID) * ROUTE_GRID, 6)


class Core:
    """A bit cell being drawn: its frame, rule values and each net's terminals.
    The subclass sets PMOS and NMOS (its rows, layout/draw.py) and, for
    supply_cont_span, VDD_CONT_FROM and VSS_CONT_TO (um). A generator
    subclasses Core and adds its gate lines, pins and wiring
    (cells/cnt_tspc/cnt_tspc.py is the example)."""

    PMOS = NMOS = VDD_CONT_FROM = VSS_CONT_TO = None

    def __init__(self, cell, tpl=None):
        """TPL: a slice template dict (default: tech/slice_template.toml)."""
        self.frame = Frame(cell, tpl=tpl)
        kit = self.frame.kit
        for row, key, model in ((self.PMOS, "pmos_activ_y", "sg13_lv_pmos"),
                                (self.NMOS, "nmos_activ_y", "sg13_lv_nmos")):
            band = self.frame.tpl["bands"][key]
            check_gates(kit, cell, row, (f"bands.{key}", band), model)
        self.frame.draw()
        self.cv = self.frame.cv
        # Rule values used below (um), each bound once.
        self.gate_extension = kit.rule("Gat.c")      # GatPoly past Activ
        self.cont_size = kit.rule("Cnt.a")           # Cont side
        self.poly_around_cont = kit.rule("Cnt.d")    # GatPoly enclosure of Cont
        self.metal1_endcap = kit.rule("M1.c1")       # Metal1 past Cont at its ends
        self.half_activ_space = kit.rule("Act.b") / 2  # keeps the core abuttable
        rails = self.frame.tpl["rails"]
        self.vss_rail_top = rails["vss_y"] + rails["height"] / 2
        self.vdd_rail_bottom = rails["vdd_y"] - rails["height"] / 2
        self.terminals = {}    # net -> [(layer, box um)]

    def draw_rows(self, x0, extra, pmos_span, nmos_span):
        """Gate columns packed from x0 (um) at the kit's spacings, EXTRA
        ({column: um}) more before some; both rows' Activ and Cont columns
        drawn, each Cont column shortened by its row's span function; then
        the core's width is checked, before any wiring (a core too wide
        stops here with the width it needs)."""
        bands = self.frame.tpl["bands"]
        self.column_x = place_columns(self.frame.kit, [self.PMOS, self.NMOS], x0, extra)
        self.p_channels, self.p_conts, p_extent = draw_row(
            self.cv, self.PMOS, self.column_x, tuple(bands["pmos_activ_y"]), top_aligned=True,
            cont_span=pmos_span)
        self.n_channels, self.n_conts, n_extent = draw_row(
            self.cv, self.NMOS, self.column_x, tuple(bands["nmos_activ_y"]), top_aligned=False,
            cont_span=nmos_span)
        self.core = (min(p_extent[0], n_extent[0]), max(p_extent[1], n_extent[1]))
        self.frame.check_fits(*self.core)

    def supply_cont_span(self, net, y1, y2):
        """A supply's Cont column only near its rail (VDD_CONT_FROM, VSS_CONT_TO)."""
        if net == "VDD":
            return max(y1, self.VDD_CONT_FROM), y2
        if net == "VSS":
            return y1, min(y2, self.VSS_CONT_TO)
        return y1, y2

    def draw_contacts(self, routed=True):
        """Metal1 over each source and drain Cont column: a supply's runs into
        its rail; a signal's becomes a terminal of the router with a Via1
        landing kept free (routed), or else only a shape of its net for a
        cell whose wiring is drawn (cnt_sh)."""
        for conts in (self.p_conts, self.n_conts):
            for net, xc, y1, y2 in conts:
                half = self.cont_size / 2
                metal1 = snap_out((xc - half, y1 - self.metal1_endcap,
                                   xc + half, y2 + self.metal1_endcap))
                if net == "VDD":
                    metal1 = (metal1[0], metal1[1], metal1[2], self.vdd_rail_bottom + 0.01)
                elif net == "VSS":
                    metal1 = (metal1[0], self.vss_rail_top - 0.01, metal1[2], metal1[3])
                self.cv.box("Metal1", *metal1)
                if routed and net not in ("VDD", "VSS"):
                    self.terminal(net, "Metal1", metal1)
                    self.router.keep_landing(net, xc, on_route_grid((metal1[1] + metal1[3]) / 2))
                else:
                    self.router.add("Metal1", net, metal1)

    def add_rails(self):
        """The Metal1 rails, full width, as the router's VSS and VDD shapes."""
        rail_h, w = self.frame.tpl["rails"]["height"], self.frame.w
        self.router.add("Metal1", "VSS", (0, self.vss_rail_top - rail_h, w, self.vss_rail_top))
        self.router.add("Metal1", "VDD", (0, self.vdd_rail_bottom, w, self.vdd_rail_bottom + rail_h))

    def terminal(self, net, layer, box):
        """A shape of NET that the router joins (route_all) and avoids for others."""
        self.terminals.setdefault(net, []).append((layer, box))
        self.router.add(layer, net, box)

    def gate_contact(self, net, cx, cy, line_x1, line_x2, routed=True):
        """A Cont on a GatPoly pad centred at (cx, cy), the pad joined to the
        gate line from line_x1 to line_x2, and its Metal1: a terminal of NET
        with a Via1 landing kept free above it (routed), or else only a shape
        of NET for a cell whose wiring is drawn (cnt_sh)."""
        pad_half = self.cont_size / 2 + self.poly_around_cont
        half = self.cont_size / 2
        self.cv.box("GatPoly", min(line_x1, cx - pad_half), cy - pad_half,
                    max(line_x2, cx + pad_half), cy + pad_half)
        self.cv.box("Cont", cx - half, cy - half, cx + half, cy + half)
        metal1 = snap_out((cx - half, cy - half - self.metal1_endcap,
                           cx + half, cy + half + self.metal1_endcap))
        self.cv.box("Metal1", *metal1)
        if routed:
            self.terminal(net, "Metal1", metal1)
            self.router.keep_landing(net, cx, cy)
        else:
            self.router.add("Metal1", net, metal1)


class SplitColumnCore(Core):
    """A core whose gate lines are one per column but for one column cut in
    two (cnt_tspc, col_tbuf). The subclass sets SPLIT (the cut column), PADS (line -> (net, Cont x
    offset from the line's centre um, Cont y um); the cut column's NMOS half
    is SPLIT + "n"), BRIDGES ((net, first line, last line, y um, Cont x
    offset from the first line's right edge um): GatPoly bars with one gate
    contact each), LANES (layout/route.py's Metal2 lanes) and draws the cut
    column in draw_split_line; its place_rows, start_router and draw_pins
    are its own."""

    PADS = SPLIT = BRIDGES = LANES = None

    def gate_lengths(self):
        """{column: L um}; the split column's NMOS half as SPLIT + 'n', and
        so is the NMOS gate of a column whose two gates differ in length."""
        lengths = {}
        for row in (self.PMOS, self.NMOS):
            for item in row:
                if item[0] != "g":
                    continue
                col = item[1]
                if row is self.NMOS and (col == self.SPLIT or lengths.get(col, item[4]) != item[4]):
                    col += "n"
                lengths[col] = item[4]
        return lengths

    def bridge_y(self, col):
        """y (um) of the bridge that takes column COL; LayoutError if none."""
        for net, first, last, y, dx in self.BRIDGES:
            if self.column_x[first] <= self.column_x[col] <= self.column_x[last]:
                return y
        raise LayoutError(f"{self.frame.cell}: column {col} has gates of two lengths and no bridge to join them")

    def draw_gate_lines(self):
        """One GatPoly line per column from Gat.c below its lowest channel to
        Gat.c above its highest, or on to its pad; the split column as two."""
        channels = {}
        for row, row_channels in ((self.NMOS, self.n_channels), (self.PMOS, self.p_channels)):
            for item in row:
                if item[0] == "g":
                    channels.setdefault(item[1], []).append(row_channels[item[2]])
        length = self.gate_lengths()
        pad_half = self.cont_size / 2 + self.poly_around_cont
        for col, col_channels in channels.items():
            x1 = self.column_x[col]
            if col == self.SPLIT:
                self.draw_split_line(x1, length, pad_half)
                continue
            if col + "n" in length:
                self.draw_stepped_line(col, x1, length, pad_half)
                continue
            y1 = round(min(c[1] for c in col_channels) - self.gate_extension, 6)
            y2 = round(max(c[3] for c in col_channels) + self.gate_extension, 6)
            x2 = round(x1 + length[col], 6)
            if col in self.PADS:
                net, dx, cy = self.PADS[col]
                y1 = min(y1, cy - pad_half)
                y2 = max(y2, cy + pad_half)
                self.cv.box("GatPoly", x1, y1, x2, y2)
                self.gate_contact(net, on_route_grid(x1 + length[col] / 2 + dx), cy, x1, x2)
            else:
                self.cv.box("GatPoly", x1, y1, x2, y2)

    def draw_stepped_line(self, col, x1, length, pad_half):
        """A column whose NMOS and PMOS gates differ in length: each row's
        piece at its own length, both reaching into the bridge that joins
        them."""
        if col in self.PADS:
            raise LayoutError(f"{self.frame.cell}: column {col} has gates of two lengths and a gate pad; "
                              "its pieces meet in a bridge only")
        y = self.bridge_y(col)
        for row, channels, key in ((self.NMOS, self.n_channels, col + "n"), (self.PMOS, self.p_channels, col)):
            box = next(channels[item[2]] for item in row if item[0] == "g" and item[1] == col)
            x2 = round(x1 + length[key], 6)
            if row is self.NMOS:
                self.cv.box("GatPoly", x1, round(box[1] - self.gate_extension, 6), x2, round(y + pad_half, 6))
            else:
                self.cv.box("GatPoly", x1, round(y - pad_half, 6), x2, round(box[3] + self.gate_extension, 6))

    def draw_split_line(self, x1, length, pad_half):
        raise NotImplementedError(f"{type(self).__name__} draws its split column")

    def draw_bridges(self):
        """A GatPoly bar across two gate lines with one gate contact on it."""
        length = self.gate_lengths()
        pad_half = self.cont_size / 2 + self.poly_around_cont
        for net, first, last, y, dx in self.BRIDGES:
            x1 = round(self.column_x[first], 6)
            x2 = round(self.column_x[last] + length[last], 6)
            self.cv.box("GatPoly", x1, y - pad_half, x2, y + pad_half)
            cx = on_route_grid(self.column_x[first] + length[first] + dx)
            self.gate_contact(net, cx, y, cx, cx)

    def draw_unrouted(self):
        """Steps 1 to 5: everything but the routing."""
        self.place_rows()
        self.start_router()
        self.draw_gate_lines()
        self.draw_bridges()
        self.draw_contacts()
        self.draw_pins()

    def route(self, order):
        """Step 6: every net joined in ORDER (layout/route.py), then the fills."""
        self.router.route_all(self.terminals, order, lanes=self.LANES)
        self.router.finish()
