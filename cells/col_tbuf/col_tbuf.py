"""col_tbuf: three-state driver of the column bus Z."""
import sys

from layout.draw import ROUTE_GRID, place_columns
from layout.errors import exit_on_error
from layout.core import SplitColumnCore, on_route_grid
from layout.route import Router
from layout.template import setback
from layout.upper import metal3_pin

# Rows, left to right: ("d", net, contacted) regions and ("g", column, device,
# W um, L um) gates, sized as in cells/col_tbuf/col_tbuf.spice (LVS compares
# them). Columns: a1 (A: NAND), oe1 (OE: NAND), oe2 (OE: the inverter),
# a2 (A: NOR), oen (OEN: NOR), out (the output stage, a split line: PO's
# gate PG above, NO's gate NG below).
PMOS = [("d", "VDD", 1), ("g", "a1", "PN1", 0.50, 0.13), ("d", "PG", 1),
        ("g", "oe1", "PN2", 0.50, 0.13), ("d", "VDD", 1), ("g", "oe2", "PI", 0.60, 0.13),
        ("d", "OEN", 1), ("break",),
        ("d", "NG", 1), ("g", "a2", "PR2", 1.12, 0.13), ("d", "P1", 0),
        ("g", "oen", "PR1", 1.12, 0.13), ("d", "VDD", 1), ("g", "out", "PO", 1.12, 0.13),
        ("d", "Z", 1)]
NMOS = [("d", "VSS", 1), ("g", "a1", "NN1", 0.74, 0.13), ("d", "N1", 0),
        ("g", "oe1", "NN2", 0.74, 0.13), ("d", "PG", 1), ("break",),
        ("d", "OEN", 1), ("g", "oe2", "NI", 0.40, 0.13), ("d", "VSS", 1),
        ("g", "a2", "NR1", 0.30, 0.13), ("d", "NG", 1), ("g", "oen", "NR2", 0.30, 0.13),
        ("d", "VSS", 1), ("g", "out", "NO", 0.74, 0.13), ("d", "Z", 1)]

# The column whose line is cut in two; its NMOS half is SPLIT + "n" below.
SPLIT = "out"
# Gate contacts in the band between the rows: column -> (net, Cont centre x
# offset from the gate's centre um, Cont centre y um). The split line's two
# 0.30 um pads sit 0.52 um apart (0.22 um of GatPoly space, Gat.b 0.18),
# each Gat.d (0.07) from its own row's Activ, moved towards the supply side,
# away from the Z Cont columns (M1.b 0.18).
PADS = {"a1": ("A", 0.0, 1.80), "a2": ("A", 0.0, 1.20), "oen": ("OEN", -0.085, 1.70),
        "out": ("PG", -0.115, 1.96), "outn": ("NG", -0.115, 1.44)}
# GatPoly bridge: net, first line, last line, y um, Cont x offset from the
# first line's right edge um. OE's two gates share one contact.
BRIDGES = [("OE", "oe1", "oe2", 2.20, 0.60)]
# Supply Cont columns stay near their rail, clear of the gate contacts (y um).
VDD_CONT_FROM, VSS_CONT_TO = 2.60, 1.00

# Extra space before some columns (um): none needed; place_rows() adds the
# shift of the first column that its Via1 needs.
EXTRA = {}

# A on the D_IN chain track from y1 to y2 um (inside the chain setback,
# 0.31 um); OE and Z on their Metal3 tracks over the whole height that the
# Metal3 setback leaves, each with its Via2 at the y (um) given here: over
# the PMOS row, where the Via2's Metal2 pad keeps M2.b from every gate
# contact's Via1 landing (in the band between the rows the output column's
# landings at x 5.14 to 5.34 would touch OE's pad at 4.94 to 5.14).
A_PIN = ("D_IN", 0.80, 2.90)
VIA2_Y = {"OE": 3.10, "Z": 2.76}
ROUTE_ORDER = ["OEN", "PG", "NG", "A", "OE", "Z"]
# Metal2 lanes (y um) where each net's horizontal Metal2 runs cost least.
LANES = {"A": 1.80, "OE": 2.20, "PG": 2.60, "NG": 1.20, "OEN": 0.80, "Z": 3.00}


class TbufLayout(SplitColumnCore):
    """col_tbuf being drawn: the frame, the router and each net's terminals."""

    PMOS, NMOS, SPLIT, PADS, BRIDGES, LANES = PMOS, NMOS, SPLIT, PADS, BRIDGES, LANES
    VDD_CONT_FROM, VSS_CONT_TO = VDD_CONT_FROM, VSS_CONT_TO

    def __init__(self, tpl=None):
        """TPL: a slice template dict (default: tech/slice_template.toml)."""
        super().__init__("col_tbuf", tpl)

    # -- step 1: rows ----------------------------------------------------------
    def first_via_x(self):
        """Least x (um) of a Via1 centre right of the template's Metal2 tracks
        in the left half: the track's half width, M2.b and Via1's Metal2 pad
        (V1.a / 2 + M2.c) from the rightmost of them, on the router's grid."""
        kit, tpl = self.frame.kit, self.frame.tpl
        left = [x for x in tpl["tracks"]["Metal2"].values() if x < self.frame.w / 2]
        reach = (tpl["grid"]["Metal2"]["width"] / 2 + kit.rule("M2.b")
                 + kit.rule("V1.a") / 2 + kit.rule("M2.c"))
        edge = max(left) + reach if left else 0.0
        return round(-(-round(edge / ROUTE_GRID, 6) // 1) * ROUTE_GRID, 6)

    def place_rows(self):
        """Gate columns packed at the kit's spacings, the first one moved right
        until its gate contact (A) can take a Via1 beside the left Metal2
        tracks; both rows' Activ and Cont columns drawn; then the core's
        width is checked, before any routing (a core too wide stops here with
        the width it needs)."""
        x = place_columns(self.frame.kit, [PMOS, NMOS], self.half_activ_space, EXTRA)
        _, dx, _ = PADS["a1"]
        length = self.gate_lengths()["a1"]
        shift = max(0.0, self.first_via_x() - (x["a1"] + length / 2 + dx))
        extra = dict(EXTRA)
        extra["a1"] = round(extra.get("a1", 0.0) + shift, 6)
        self.draw_rows(self.half_activ_space, extra, self.supply_cont_span, self.supply_cont_span)

    def start_router(self):
        """The router over the slice, the rails as VSS and VDD shapes, every
        Metal2 track kept free but D_IN, whose pin is A."""
        tpl, frame = self.frame.tpl, self.frame
        self.router = Router(self.cv, frame.w, frame.h,
                             tracks={x: ("A" if track == A_PIN[0] else None)
                                     for track, x in tpl["tracks"]["Metal2"].items()})
        self.add_rails()

    # -- step 2: gate lines (layout/core.py) and the split column ----------------
    def draw_split_line(self, x1, length, pad_half):
        """NO (NG) from below its channel up to its pad; PO (PG) from its pad
        up past its channel."""
        n_channel, p_channel = self.n_channels["NO"], self.p_channels["PO"]
        for key, channel, upward in ((SPLIT + "n", n_channel, False), (SPLIT, p_channel, True)):
            net, dx, cy = PADS[key]
            x2 = round(x1 + length[key], 6)
            if upward:
                self.cv.box("GatPoly", x1, cy - pad_half, x2, channel[3] + self.gate_extension)
            else:
                self.cv.box("GatPoly", x1, channel[1] - self.gate_extension, x2, cy + pad_half)
            self.gate_contact(net, on_route_grid(x1 + dx + length[key] / 2), cy, x1, x2)

    # steps 3 and 4, bridges and contacts: layout/core.py (SplitColumnCore)

    # -- step 5: pins ----------------------------------------------------------
    def draw_pins(self):
        """A on its chain track; OE and Z on their Metal3 tracks, each from the
        track's setback above VSS to its setback below VDD, with a Via2 whose
        Metal2 pad is the router's terminal."""
        track, y1, y2 = A_PIN
        self.terminal("A", "Metal2", self.frame.track_pin("A", track, y1, y2))
        h = self.frame.h
        for net in ("OE", "Z"):
            sb = setback(self.frame.tpl, net)
            pad = metal3_pin(self.frame, net, net, sb, round(h - sb, 6), VIA2_Y[net])
            self.terminal(net, "Metal2", pad)

    # step 6, routing, and draw_unrouted: layout/core.py (SplitColumnCore)


def build(order=ROUTE_ORDER, tpl=None):
    """The drawn and checked col_tbuf (a Frame); the caller writes it."""
    cell = TbufLayout(tpl)
    cell.draw_unrouted()
    cell.route(order)
    return cell.frame.check(core=cell.core)


def main(out):
    build().write(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: col_tbuf.py OUT.gds")
    exit_on_error(main, sys.argv[1])
