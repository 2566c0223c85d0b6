"""cnt_sh: counter bit with shift readout."""
import sys

from layout.errors import LayoutError, exit_on_error
from layout.core import Core, on_route_grid
from layout.route import Router
from layout.upper import metal3_pin, via2_pads

# Rows, left to right: ("d", net, contacted) regions and ("g", column, device,
# W um, L um, gate net) gates, sized as in cells/cnt_sh/cnt_sh.spice (LVS
# compares them). A column in both rows whose two gates have one net is one
# GatPoly line; with two nets it is cut in two (lines column + "n" and
# column + "p"). Three parts: the clock select (K from SCK or CI), the
# data select (M from D or QN) with the QN inverter and stage 1, the rest of
# the TSPC core with the Q inverter.
PMOS = [("d", "SCK", 1), ("g", "cn", "PKS", 0.90, 0.13, "LOADN"), ("d", "K", 1),
        ("g", "cl", "PKC", 0.90, 0.13, "LOAD"), ("d", "CI", 1), ("break",),
        ("d", "D", 1), ("g", "ld", "PMD", 0.30, 0.13, "LOADN"), ("d", "M", 1),
        ("g", "lq", "PMQ", 0.30, 0.13, "LOAD"), ("d", "QN", 1),
        ("g", "q7", "P7", 1.12, 0.13, "Q"), ("d", "VDD", 1), ("break",),
        ("d", "X", 1), ("g", "p1", "P1", 0.90, 0.13, "M"), ("d", "A1", 0),
        ("g", "k3", "P2", 0.90, 0.13, "K"), ("d", "VDD", 1), ("g", "k4", "P3", 0.90, 0.13, "K"),
        ("d", "Y", 1), ("g", "ky", "PKY", 0.15, 0.50, "Z"), ("d", "VDD", 1),
        ("g", "y5", "P4", 1.12, 0.13, "Y"), ("d", "Z", 1), ("g", "kz", "PKZ", 0.15, 0.50, "Q"),
        ("d", "VDD", 1), ("g", "z6", "P6", 1.12, 0.13, "Z"), ("d", "Q", 1)]
NMOS = [("d", "CI", 1), ("g", "cn", "NKC", 0.74, 0.13, "LOADN"), ("d", "K", 1),
        ("g", "cl", "NKS", 0.74, 0.13, "LOAD"), ("d", "SCK", 1), ("break",),
        ("d", "D", 1), ("g", "ld", "NMD", 0.30, 0.13, "LOAD"), ("d", "M", 1),
        ("g", "lq", "NMQ", 0.30, 0.13, "LOADN"), ("d", "QN", 1),
        ("g", "q7", "N7", 0.74, 0.13, "Q"), ("d", "VSS", 1), ("g", "m", "N1", 0.50, 0.13, "M"),
        ("d", "X", 1), ("g", "kx", "NKX", 0.15, 1.00, "Y"), ("d", "B2", 1),
        ("g", "k3", "N3", 0.74, 0.13, "K"), ("d", "VSS", 1), ("g", "k4", "N4", 0.74, 0.13, "K"),
        ("d", "C3", 1), ("break",),
        ("d", "B2", 1), ("g", "n2", "N2", 0.74, 0.13, "X"), ("d", "Y", 1),
        ("g", "ky", "NKY", 0.15, 0.50, "Z"), ("d", "C3", 1), ("g", "y5", "N5", 0.74, 0.13, "Y"),
        ("d", "Z", 1), ("g", "kz", "NKZ", 0.15, 0.50, "Q"), ("d", "VSS", 1),
        ("g", "z6", "N6", 0.74, 0.13, "Z"), ("d", "Q", 1)]

# Extra space before some columns (um): cn leaves the template's D_IN, D_OUT
# and SCK tracks to Metal1 and the pins' vias (the first Via1 sits right of the
# SCK track's band); ld makes the gap where D and Q come down from Metal3 and
# LOAD and LOADN go up to their pins; lq makes room in the data select for M's
# Metal1 beside the LOADN contacts.
EXTRA = {"cn": 1.37, "ld": 1.0, "lq": 0.5}

# Gate contacts: line -> (net, Cont centre x offset from the line's centre
# um, Cont centre y um). A line is a column, or half of a split column.
PADS = {"cn": ("LOADN", -0.08, 2.18), "ldp": ("LOADN", -0.08, 2.64), "lqn": ("LOADN", -0.08, 1.60),
        "q7": ("Q", 0.08, 1.44), "p1": ("M", 0.16, 2.18), "kx": ("Y", 0.325, 0.90),
        "n2": ("X", 0.0, 1.70), "ky": ("Z", 0.0, 0.90), "y5": ("Y", -0.07, 1.70),
        "kz": ("Q", 0.0, 0.90), "z6": ("Z", -0.08, 1.80)}
# GatPoly bars: net, the lines they join, y um, Cont x offset from the first
# line's right edge um (None: no contact on the bar). LOAD's bar joins the
# clock select's LOAD line to the data select's two LOAD halves.
BRIDGES = [("LOAD", ("cl", "ldn", "lqp"), 2.16, None), ("M", ("m", "p1"), 1.60, None),
           ("K", ("k3", "k4"), 1.69, 0.20)]
# Gate contacts on a bar: net, x um, y um (LOAD's, under its Metal3 track).
BAR_CONTACTS = [("LOAD", 3.60, 2.16)]

# Cont columns stay near their row's rail (y um): a supply's clear of the
# gate contacts, a signal's so that Metal1 runs across the rest of the row.
VDD_CONT_FROM, VSS_CONT_TO = 2.60, 1.00
PMOS_CONT_FROM, NMOS_CONT_TO = 3.07, 0.83

# Pins: net -> Metal2 track of the template, each over the height its
# setback leaves; Metal3 pins: net -> (track, y um of the
# Via2 down to Metal2).
TRACK_PINS = {"D": "D_IN", "Q": "D_OUT", "SCK": "SCK", "QN": "CI_OUT", "CI": "CI_IN"}
METAL3_PINS = {"LOAD": ("LOAD", 2.16), "LOADN": ("LOADN", 2.64)}


# The wiring is listed net by net in wires(), not maze-routed. The router of
# layout/route.py found no routing of this cell at 25 to 29 sites in the runs
# made while it was drawn, because about seven nets cross the middle of the cell where the
# template's Metal3 tracks leave only Metal1 and Metal2. The long nets ride
# Metal3 beside those tracks (left of LOAD, right of NBIAS), which a slice
# may use away from its tracks; the router still fills each net's notches.
def wires(ci_out, ci_in):
    """Every net's wiring, net -> items: (layer, x1, y1, x2, y2) a wire along
    its centreline at the layer's least width, ("Via1", x, y) with Metal1 and
    Metal2 pads (Metal1 endcap along x), ("Via1v", x, y) the same with the
    Metal1 endcap along y, ("Via2", x, y) with Metal2 and Metal3 pads; um.
    The Via2s on the chain pins sit at CI_OUT and CI_IN (x ci_out, ci_in)."""
    m1, m2, m3 = "Metal1", "Metal2", "Metal3"
    return {
        # clock select: SCK's stripes to its pin, CI's across K to the top lane
        "SCK": [("Via1", 1.64, 3.17), (m2, 1.20, 3.17, 1.64, 3.17),
                ("Via1", 2.70, 0.69), (m2, 1.20, 0.69, 2.70, 0.69)],
        "CI": [(m1, 1.64, 0.69, 1.64, 1.22), ("Via1", 1.64, 1.22), (m2, 1.64, 1.22, 2.70, 1.22),
               ("Via1", 2.70, 1.22), (m1, 2.70, 1.22, 2.70, 3.17), ("Via1", 2.70, 3.17),
               (m2, 2.70, 3.17, 7.38, 3.17), ("Via2", 7.38, 3.17), (m3, 7.38, 3.17, ci_in, 3.17),
               ("Via2", ci_in, 3.17)],
        "K": [(m1, 2.16, 0.69, 2.16, 3.15), ("Via1", 2.16, 1.69), (m2, 2.16, 1.69, 8.90, 1.69),
              ("Via1", 8.90, 1.69)],
        "LOAD": [("Via1", 3.60, 2.16), (m2, 3.12, 2.16, 3.60, 2.16)],
        "LOADN": [(m1, 1.82, 2.18, 1.82, 2.64), ("Via1", 1.74, 2.64), (m2, 1.74, 2.64, 5.44, 2.64),
                  ("Via1", 4.48, 2.64), (m1, 5.44, 1.60, 5.44, 2.64), ("Via1v", 5.44, 2.64)],
        # D and Q come from their pins on Metal3, over the clock select
        "D": [("Via2", 0.24, 0.69), (m3, 0.24, 0.69, 3.12, 0.69), ("Via2", 3.12, 0.69),
              (m2, 3.12, 0.69, 4.22, 0.69), ("Via1", 4.22, 0.69), (m1, 4.06, 0.69, 4.06, 3.15),
              (m1, 4.06, 3.15, 4.22, 3.15)],
        "Q": [("Via2", 0.72, 1.22), (m3, 0.72, 1.22, 3.12, 1.22), ("Via2", 3.12, 1.22),
              (m2, 3.12, 1.22, 7.38, 1.22), ("Via1", 6.24, 1.22), ("Via2", 7.38, 1.22),
              (m3, 7.38, 1.22, 12.60, 1.22), ("Via2", 12.60, 1.22), ("Via1", 12.60, 1.22),
              (m1, 12.46, 0.90, 12.46, 1.22), (m1, 12.46, 1.22, 13.46, 1.22),
              (m1, 13.46, 0.69, 13.46, 3.15)],
        # data select: M's stripes joined beside the LOADN contacts
        "M": [(m1, 4.76, 0.63, 5.02, 0.63), (m1, 5.02, 0.63, 5.02, 3.15), (m1, 5.02, 3.15, 4.76, 3.15),
              ("Via1", 5.02, 2.16), (m2, 5.02, 2.16, 7.30, 2.16), ("Via1v", 7.30, 2.16)],
        "QN": [(m1, 5.82, 0.69, 5.82, 3.15), ("Via1", 5.82, 0.69), (m2, 5.82, 0.69, 7.38, 0.69),
               ("Via2", 7.38, 0.69), (m3, 7.38, 0.69, ci_out, 0.69), ("Via2", ci_out, 0.69)],
        # the TSPC core
        "X": [(m1, 6.88, 0.69, 6.88, 3.15), (m1, 6.88, 2.64, 7.66, 2.64), ("Via1", 7.66, 2.64),
              (m2, 7.66, 2.64, 10.22, 2.64), ("Via1", 10.22, 2.64), (m1, 10.22, 1.70, 10.22, 2.64)],
        "B2": [(m1, 8.36, 0.69, 8.36, 1.22), ("Via1v", 8.36, 1.22), (m2, 8.36, 1.22, 9.96, 1.22),
               ("Via1", 9.96, 1.22), (m1, 9.96, 0.69, 9.96, 1.22)],
        "C3": [("Via1", 9.42, 0.69), (m2, 9.42, 0.69, 11.44, 0.69), ("Via1", 11.44, 0.69)],
        "Y": [(m1, 7.96, 0.90, 7.96, 2.16), ("Via1", 8.00, 2.16), (m2, 8.00, 2.16, 11.52, 2.16),
              ("Via1", 9.42, 2.16), (m1, 9.42, 2.16, 9.42, 3.15), (m2, 10.48, 1.22, 10.48, 2.16),
              ("Via1", 10.48, 1.22), (m1, 10.48, 0.69, 10.48, 1.22), ("Via1", 11.52, 2.16),
              (m1, 11.64, 1.70, 11.64, 2.16), (m1, 11.52, 2.16, 11.64, 2.16)],
        "Z": [(m1, 10.96, 0.90, 10.96, 1.22), ("Via1v", 10.96, 1.22), (m2, 10.96, 1.22, 11.98, 1.22),
              ("Via1", 11.98, 1.22), (m1, 11.98, 0.69, 11.98, 3.15), (m1, 11.98, 1.80, 13.12, 1.80)],
    }


class ShLayout(Core):
    """cnt_sh being drawn: the frame and the router that holds its shapes."""

    PMOS, NMOS = PMOS, NMOS

    def __init__(self, tpl=None):
        """TPL: a template dict (default: tech/slice_template.toml)."""
        super().__init__("cnt_sh", tpl)

    # -- step 1: rows ----------------------------------------------------------
    def place_rows(self):
        """Gate columns packed from the left at the kit's spacings, both rows'
        Activ and Cont columns drawn; then the core's width is checked, before
        any wiring (a core too wide stops here with the width it needs)."""
        self.draw_rows(self.half_activ_space, EXTRA, self.pmos_cont_span, self.nmos_cont_span)

    @staticmethod
    def pmos_cont_span(net, y1, y2):
        """A PMOS Cont column only near the VDD rail."""
        return max(y1, VDD_CONT_FROM if net == "VDD" else PMOS_CONT_FROM), y2

    @staticmethod
    def nmos_cont_span(net, y1, y2):
        """An NMOS Cont column only near the VSS rail."""
        return y1, min(y2, VSS_CONT_TO if net == "VSS" else NMOS_CONT_TO)

    def start_router(self):
        """The router over the slice (it holds every net's shapes and fills
        them at the end), the rails as VSS and VDD shapes."""
        tpl, frame = self.frame.tpl, self.frame
        pin_owner = {track: net for net, track in TRACK_PINS.items()}
        self.router = Router(self.cv, frame.w, frame.h,
                             tracks={x: pin_owner.get(track)
                                     for track, x in tpl["tracks"]["Metal2"].items()})
        self.add_rails()

    # -- step 2: gate lines ------------------------------------------------------
    def gate_lines(self):
        """{line: (net, x1, x2, [channel boxes])}: a column, or each half of a
        split column (column + 'n', column + 'p')."""
        halves = {}
        for row, channels, side in ((NMOS, self.n_channels, "n"), (PMOS, self.p_channels, "p")):
            for item in row:
                if item[0] == "g":
                    halves.setdefault(item[1], {})[side] = (item[5], item[4], channels[item[2]])
        lines = {}
        for col, by_side in halves.items():
            x1 = self.column_x[col]
            nets = {net for net, _, _ in by_side.values()}
            lengths = {length for _, length, _ in by_side.values()}
            if len(nets) == 1:
                if len(lengths) != 1:
                    raise LayoutError(f"cnt_sh: column {col} joins gates of different lengths {sorted(lengths)}")
                lines[col] = (nets.pop(), x1, round(x1 + lengths.pop(), 6), [c for _, _, c in by_side.values()])
            else:
                for side, (net, length, channel) in by_side.items():
                    lines[col + side] = (net, x1, round(x1 + length, 6), [channel])
        return lines

    def draw_gate_lines(self):
        """Each line from Gat.c below its lowest channel to Gat.c above its
        highest, on to its contact or bar; a split column's NMOS half reaches
        up, its PMOS half down."""
        pad_half = self.cont_size / 2 + self.poly_around_cont
        reach = {}   # line -> [y of each contact or bar centre on it]
        for line, (net, dx, cy) in PADS.items():
            reach.setdefault(line, []).append(cy)
        for net, lines, y, dx in BRIDGES:
            for line in lines:
                reach.setdefault(line, []).append(y)
        self.lines = self.gate_lines()
        for line in self.lines:
            if line not in reach:
                raise LayoutError(f"cnt_sh: gate line {line} has no gate contact or bar")
        for line, (net, x1, x2, channels) in self.lines.items():
            y1 = round(min(c[1] for c in channels) - self.gate_extension, 6)
            y2 = round(max(c[3] for c in channels) + self.gate_extension, 6)
            ys = reach[line]
            y1 = min([y1] + [y - pad_half for y in ys])
            y2 = max([y2] + [y + pad_half for y in ys])
            self.cv.box("GatPoly", x1, y1, x2, y2)
            if line in PADS:
                pnet, dx, cy = PADS[line]
                if pnet != net:
                    raise LayoutError(f"cnt_sh: contact of line {line} says {pnet}, its gates are {net}")
                self.gate_contact(net, on_route_grid((x1 + x2) / 2 + dx), cy, x1, x2, routed=False)

    # -- step 3: bars ---------------------------------------------------------------
    def draw_bridges(self):
        """A GatPoly bar across gate lines of one net, with its gate contacts."""
        pad_half = self.cont_size / 2 + self.poly_around_cont
        bars = {}
        for net, lines, y, dx in BRIDGES:
            for line in lines:
                if self.lines[line][0] != net:
                    raise LayoutError(f"cnt_sh: bar {net} meets line {line} of net {self.lines[line][0]}")
            x1 = min(self.lines[line][1] for line in lines)
            x2 = max(self.lines[line][2] for line in lines)
            self.cv.box("GatPoly", x1, y - pad_half, x2, y + pad_half)
            bars.setdefault(net, []).append((x1, x2, y))
            if dx is not None:
                cx = on_route_grid(self.lines[lines[0]][2] + dx)
                self.gate_contact(net, cx, y, cx, cx, routed=False)
        for net, x, y in BAR_CONTACTS:
            if not any(x1 <= x <= x2 and abs(y - yb) < 1e-9 for x1, x2, yb in bars.get(net, [])):
                raise LayoutError(f"cnt_sh: contact ({x}, {y}) of {net} is on none of its bars")
            self.gate_contact(net, x, y, x, x, routed=False)

    # step 4, contacts: layout/core.py (draw_contacts, routed=False)

    # -- step 5: pins ----------------------------------------------------------
    def draw_pins(self):
        """D, Q, SCK, QN and CI on their Metal2 tracks, the height the setback
        leaves; LOAD and LOADN on their Metal3 tracks with a Via2 each
        (layout/upper.py)."""
        tpl, h = self.frame.tpl, self.frame.h
        for net, track in TRACK_PINS.items():
            sb = tpl["setback"]["chain"] if track in tpl["setback"]["chain_tracks"] else tpl["setback"]["Metal2"]
            self.router.add("Metal2", net, self.frame.track_pin(net, track, sb, round(h - sb, 6)))
        sb = tpl["setback"]["Metal3"]
        for net, (track, y) in METAL3_PINS.items():
            self.router.add("Metal2", net, metal3_pin(self.frame, net, track, sb, round(h - sb, 6), y))

    # -- step 6: wiring --------------------------------------------------------
    def draw_wires(self):
        """Every net's wires and vias (wires()), each piece on Metal1 and
        Metal2 a shape of its net for the router's fill."""
        kit = self.frame.kit
        width = {"Metal1": kit.rule("M1.a"), "Metal2": kit.rule("M2.a"), "Metal3": kit.rule("M3.a")}
        p1, p2 = self.router.pad1, self.router.pad2
        (v2m2x, v2m2y), (v2m3x, v2m3y) = via2_pads(kit)
        cut1, cut2 = kit.rule("V1.a") / 2, kit.rule("V2.a") / 2
        frame = self.frame
        for net, items in wires(frame.track_x("CI_OUT"), frame.track_x("CI_IN")).items():
            for item in items:
                kind = item[0]
                if kind in width:
                    _, x1, y1, x2, y2 = item
                    if x1 != x2 and y1 != y2:
                        raise LayoutError(f"cnt_sh: wire {item} of {net} is neither horizontal nor vertical")
                    hw = width[kind] / 2
                    self.shape(net, kind, (min(x1, x2) - hw, min(y1, y2) - hw, max(x1, x2) + hw, max(y1, y2) + hw))
                elif kind in ("Via1", "Via1v"):
                    _, x, y = item
                    self.cv.box("Via1", x - cut1, y - cut1, x + cut1, y + cut1)
                    self.router.add_via(net, x, y)
                    ex, ey = p1 if kind == "Via1" else (p1[1], p1[0])
                    self.shape(net, "Metal1", (x - ex, y - ey, x + ex, y + ey))
                    self.shape(net, "Metal2", (x - p2[0], y - p2[1], x + p2[0], y + p2[1]))
                elif kind == "Via2":
                    _, x, y = item
                    self.cv.box("Via2", x - cut2, y - cut2, x + cut2, y + cut2)
                    self.shape(net, "Metal2", (x - v2m2x, y - v2m2y, x + v2m2x, y + v2m2y))
                    self.shape(net, "Metal3", (x - v2m3x, y - v2m3y, x + v2m3x, y + v2m3y))
                else:
                    raise LayoutError(f"cnt_sh: wiring of {net} has an unknown item {item}")

    def shape(self, net, layer, box):
        box = tuple(round(v, 6) for v in box)
        self.cv.box(layer, *box)
        if layer != "Metal3":
            self.router.add(layer, net, box)

    def draw(self):
        """Steps 1 to 6, then the router's fills of each net's own gaps."""
        self.place_rows()
        self.start_router()
        self.draw_gate_lines()
        self.draw_bridges()
        self.draw_contacts(routed=False)
        self.draw_pins()
        self.draw_wires()
        self.router.finish()


def build(tpl=None):
    """The drawn and checked cnt_sh (a Frame); the caller writes it."""
    cell = ShLayout(tpl)
    cell.draw()
    return cell.frame.check(core=cell.core)


def main(out):
    build().write(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: cnt_sh.py OUT.gds")
    exit_on_error(main, sys.argv[1])
