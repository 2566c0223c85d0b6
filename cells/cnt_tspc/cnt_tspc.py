"""cnt_tspc: TSPC toggle bit of a ripple counter, with keepers."""
import sys

from layout.errors import exit_on_error
from layout.core import SplitColumnCore, on_route_grid
from layout.route import Router

# Rows, left to right: ("d", net, contacted) regions and ("g", column, device,
# W um, L um) gates. The sizes must equal cells/cnt_tspc/cnt_tspc.spice,
# because LVS compares them. Columns shared by both rows share one GatPoly
# line but for k4, where P3 (CI) sits over N2 (X) on a split line.
PMOS = [("d", "X", 1), ("g", "k2", "P1", 0.90, 0.13), ("d", "A1", 0),
        ("g", "k3", "P2", 0.90, 0.13), ("d", "VDD", 1), ("g", "k4", "P3", 0.90, 0.13),
        ("d", "Y", 1), ("g", "k5", "PKY", 0.15, 0.50), ("d", "VDD", 1),
        ("g", "k7", "P6", 1.12, 0.13), ("d", "QN", 1), ("break",),
        ("d", "VDD", 1), ("g", "k8", "P4", 1.12, 0.13), ("d", "Z", 1),
        ("g", "k9", "PKZ", 0.15, 0.50), ("d", "VDD", 1), ("g", "k10", "P7", 0.30, 0.13),
        ("d", "Q", 1)]
NMOS = [("d", "B2", 1), ("g", "k1", "NKX", 0.15, 1.00), ("d", "X", 1),
        ("g", "k2", "N1", 0.50, 0.13), ("d", "VSS", 1), ("g", "k3", "N3", 0.96, 0.13),
        ("d", "B2", 1), ("g", "k4", "N2", 0.96, 0.13), ("d", "Y", 1),
        ("g", "k5", "NKY", 0.15, 0.50), ("d", "C3", 1), ("g", "k6", "N4", 0.96, 0.13),
        ("d", "VSS", 1), ("g", "k7", "N6", 0.74, 0.13), ("d", "QN", 1), ("break",),
        ("d", "Z", 1), ("g", "k8", "N5", 0.96, 0.13), ("d", "C3", 1),
        ("g", "k9", "NKZ", 0.15, 0.13), ("d", "VSS", 1), ("g", "k10", "N7", 0.30, 0.13),
        ("d", "Q", 1)]

# The one column whose line is cut in two: P3 (CI) above, N2 (X) below. Its
# NMOS half is named SPLIT + "n" where the two halves differ.
SPLIT = "k4"
# Gate contacts in the band between the rows: column -> (net, cont centre x
# offset from the gate's centre um, cont centre y um). Shared lines take
# one; k3 and the P3 half of k4 share a GatPoly bridge, as do k9 and k10.
# The offsets keep each Cont's Metal1 M1.b (0.18) from the neighbouring Cont
# columns and each pad GatPoly Gat.b (0.18) from the next line.
PADS = {"k1": ("Y", 0.0, 1.50), "k2": ("Z", 0.085, 1.70), "k4n": ("X", -0.115, 1.68),
        "k5": ("Z", 0.0, 1.60), "k6": ("CI", 0.085, 1.96), "k7": ("Z", -0.145, 1.70),
        "k8": ("Y", -0.085, 1.96)}
# GatPoly bridges: net, first line, last line, y um, Cont x offset from the
# first line's right edge um.
BRIDGES = [("CI", "k3", "k4", 2.16, 0.19), ("QN", "k9", "k10", 1.70, 0.205)]
# Supply Cont columns stay near their rail, clear of the gate contacts (y um).
VDD_CONT_FROM, VSS_CONT_TO = 2.60, 1.00

# Extra space before some columns (um): room for the routes between the rows.
EXTRA = {"k2": 0.30, "k3": 0.20, "k4": 0.25, "k7": 0.20, "k8": 0.10}

# Pins on the template's chain tracks: net -> (track, y1, y2) um.
PINS = {"CI": ("CI_IN", 0.80, 2.90), "QN": ("CI_OUT", 0.80, 2.90)}
Q_PIN_X = 8.40                             # Metal2, a free track of the template
# The core was drawn for a 20-site slice, whose CI_IN track is at x = 9.36 um.
# At a wider column pitch it moves right with CI_IN, so that it keeps its
# place beside its chain tracks and every wire its length.
DRAWN_CI_IN_X = 9.36
LEFT_TRACKS = ("D_IN", "D_OUT", "SCK")   # the Metal2 tracks at the left end
ROUTE_ORDER = ["X", "B2", "C3", "Y", "Z", "QN", "Q", "CI"]
# Metal2 lanes (y um) where each net's horizontal Metal2 runs cost least.
LANES = {"B2": 0.50, "C3": 0.50, "Z": 0.96, "QN": 1.32, "CI": 1.80, "X": 2.28, "Y": 2.72, "Q": 3.10}


class TspcLayout(SplitColumnCore):
    """cnt_tspc being drawn: the frame, the router and each net's terminals."""

    PMOS, NMOS, SPLIT, PADS, BRIDGES, LANES = PMOS, NMOS, SPLIT, PADS, BRIDGES, LANES
    VDD_CONT_FROM, VSS_CONT_TO = VDD_CONT_FROM, VSS_CONT_TO

    def __init__(self):
        super().__init__("cnt_tspc")
        self.metal2_width = self.frame.kit.rule("M2.a")
        self.shift = round(self.frame.track_x("CI_IN") - DRAWN_CI_IN_X, 6)  # um, see DRAWN_CI_IN_X

    # -- step 1: rows ----------------------------------------------------------
    def place_rows(self):
        """Gate columns packed from the left at the kit's spacings, both rows'
        Activ and Cont columns drawn; then the core's width is checked, before
        any routing (a core too wide stops here with the width it needs)."""
        self.draw_rows(round(self.half_activ_space + self.shift, 6), EXTRA,
                       self.supply_cont_span, self.supply_cont_span)

    def start_router(self):
        """The router over the slice, the rails as VSS and VDD shapes, every
        Metal2 track kept free but for the net whose pin is on it."""
        tpl, frame = self.frame.tpl, self.frame
        pin_owner = {track: net for net, (track, _, _) in PINS.items()}
        tracks = {x: pin_owner.get(track) for track, x in tpl["tracks"]["Metal2"].items()}
        # Moved right, the core still keeps Metal2 off the left tracks' places
        # in the 20-site slice it was drawn in, so that it routes as drawn.
        for track in LEFT_TRACKS:
            tracks.setdefault(round(tpl["tracks"]["Metal2"][track] + self.shift, 6), None)
        self.router = Router(self.cv, frame.w, frame.h, tracks=tracks, x_min=self.shift)
        self.add_rails()

    # -- step 2: gate lines (layout/core.py) and the split column ----------------
    def draw_split_line(self, x1, length, pad_half):
        """N2 (X) from below its channel up to its pad; P3 (CI) from the CI
        bridge up past its channel."""
        n_channel, p_channel = self.n_channels["N2"], self.p_channels["P3"]
        n_len, p_len = length[SPLIT + "n"], length[SPLIT]
        net, dx, cy = PADS[SPLIT + "n"]
        self.cv.box("GatPoly", x1, n_channel[1] - self.gate_extension,
                    round(x1 + n_len, 6), cy + pad_half)
        self.gate_contact(net, on_route_grid(x1 + dx + n_len / 2), cy, x1, round(x1 + n_len, 6))
        bridge_y = BRIDGES[0][3]
        self.cv.box("GatPoly", x1, bridge_y - pad_half, round(x1 + p_len, 6),
                    p_channel[3] + self.gate_extension)

    # steps 3 and 4, bridges and contacts: layout/core.py (SplitColumnCore)

    # -- step 5: pins ----------------------------------------------------------
    def draw_pins(self):
        """CI and QN on their chain tracks; Q on a free Metal2 track beside its
        drain columns, from the NMOS drain's height to the PMOS drain's."""
        for net, (track, y1, y2) in PINS.items():
            self.terminal(net, "Metal2", self.frame.track_pin(net, track, y1, y2))
        q_terms = self.terminals["Q"]
        half = self.metal2_width / 2
        q_x = round(Q_PIN_X + self.shift, 6)
        q_box = (q_x - half, min(b[1] for _, b in q_terms),
                 q_x + half, max(b[3] for _, b in q_terms))
        self.cv.box("Metal2", *q_box)
        self.frame.pin("Q", "Metal2", q_box)
        self.terminal("Q", "Metal2", q_box)

    # step 6, routing, and draw_unrouted: layout/core.py (SplitColumnCore)


def build(order=ROUTE_ORDER):
    """The drawn and checked cnt_tspc (a Frame); the caller writes it."""
    cell = TspcLayout()
    cell.draw_unrouted()
    cell.route(order)
    return cell.frame.check(core=cell.core)


def main(out):
    build().write(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: cnt_tspc.py OUT.gds")
    exit_on_error(main, sys.argv[1])
