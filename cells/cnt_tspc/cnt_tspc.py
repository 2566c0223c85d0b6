"""cnt_tspc: TSPC toggle bit of a ripple counter with keepers (architecture,
sections 1 and 8). The schematic is cells/cnt_tspc/cnt_tspc.spice; this file
draws the same 18 transistors (sizes below must equal it: signoff's LVS
compares them) in a PMOS and an NMOS row on the frame, with the cell's own
placement and maze routing (layout/README.md says why not lclayout).

    python cells/cnt_tspc/cnt_tspc.py build/gds/cnt_tspc.gds
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
from draw import ROUTE_GRID, draw_row, fail, place_columns, snap_out  # noqa: E402
from frame import Frame  # noqa: E402
from route import RouteError, Router  # noqa: E402

# Rows, left to right: ("d", net, contacted) regions and ("g", column, device,
# W um, L um) gates. Columns shared by both rows share one GatPoly line but
# for k4, where P3 (CI) sits over N2 (X) on a split line.
PMOS = [("d", "X", 1), ("g", "k2", "P1", 0.90, 0.13), ("d", "A1", 0),
        ("g", "k3", "P2", 0.90, 0.13), ("d", "VDD", 1), ("g", "k4", "P3", 0.90, 0.13),
        ("d", "Y", 1), ("g", "k5", "PKY", 0.15, 0.50), ("d", "VDD", 1),
        ("g", "k7", "P6", 1.12, 0.13), ("d", "QN", 1), ("break",),
        ("d", "VDD", 1), ("g", "k8", "P4", 1.12, 0.13), ("d", "Z", 1),
        ("g", "k9", "PKZ", 0.15, 0.50), ("d", "VDD", 1), ("g", "k10", "P7", 0.30, 0.13),
        ("d", "Q", 1)]
NMOS = [("d", "B2", 1), ("g", "k1", "NKX", 0.15, 1.00), ("d", "X", 1),
        ("g", "k2", "N1", 0.50, 0.13), ("d", "VSS", 1), ("g", "k3", "N3", 0.74, 0.13),
        ("d", "B2", 1), ("g", "k4", "N2", 0.74, 0.13), ("d", "Y", 1),
        ("g", "k5", "NKY", 0.15, 0.50), ("d", "C3", 1), ("g", "k6", "N4", 0.74, 0.13),
        ("d", "VSS", 1), ("g", "k7", "N6", 0.74, 0.13), ("d", "QN", 1), ("break",),
        ("d", "C3", 1), ("g", "k8", "N5", 0.74, 0.13), ("d", "Z", 1),
        ("g", "k9", "NKZ", 0.15, 0.50), ("d", "VSS", 1), ("g", "k10", "N7", 0.30, 0.13),
        ("d", "Q", 1)]

# Gate contacts in the band between the rows: column -> (net, cont centre x
# offset from the gate's left edge um, cont centre y um). Shared lines take
# one; k3 and the P3 half of k4 share a GatPoly bridge, as do k9 and k10.
# The offsets keep each Cont's Metal1 M1.b (0.18) from the neighbouring Cont
# columns and each pad GatPoly Gat.b (0.18) from the next line.
PADS = {"k1": ("Y", 0.0, 1.50), "k2": ("Z", 0.085, 1.60), "k4n": ("X", -0.115, 1.50),
        "k5": ("Z", 0.0, 1.60), "k6": ("CI", 0.085, 1.96), "k7": ("Z", -0.145, 1.44),
        "k8": ("Y", -0.085, 1.96)}
# GatPoly bridges: net, first line, last line, y um, Cont x offset from the
# first line's right edge um.
BRIDGES = [("CI", "k3", "k4", 2.16, 0.19), ("QN", "k9", "k10", 1.70, 0.205)]
# Supply Cont columns stay near their rail, clear of the gate contacts.
VDD_CONT_FROM, VSS_CONT_TO = 2.60, 1.00

# Extra space before some columns (um): room for the routes between the rows.
EXTRA = {"k2": 0.30, "k3": 0.20, "k4": 0.25, "k7": 0.20}

PINS = {"CI": ("CI_IN", 0.80, 2.90), "QN": ("CI_OUT", 0.80, 2.90)}
Q_PIN_X = 8.40                             # Metal2, a free track of the template
ROUTE_ORDER = ["X", "B2", "C3", "Y", "Z", "QN", "Q", "CI"]
# Metal2 lanes (y um) where each net's horizontal Metal2 runs cost least.
LANES = {"B2": 0.50, "C3": 0.50, "Z": 0.96, "QN": 1.32, "CI": 1.80, "X": 2.28, "Y": 2.72, "Q": 3.10}


def build(out, order=ROUTE_ORDER):
    f = Frame("cnt_tspc")
    f.draw()
    k, t, cv = f.kit, f.tpl, f.cv
    x0 = k.rule("Act.b") / 2
    x = place_columns(k, [PMOS, NMOS], x0, EXTRA)
    nband = tuple(t["bands"]["nmos_activ_y"])
    pband = tuple(t["bands"]["pmos_activ_y"])
    def span(net, y1, y2):
        if net == "VDD":
            return max(y1, VDD_CONT_FROM), y2
        if net == "VSS":
            return y1, min(y2, VSS_CONT_TO)
        return y1, y2
    pch, pcont, pext = draw_row(cv, PMOS, x, pband, top_aligned=True, cont_span=span)
    nch, ncont, next_ = draw_row(cv, NMOS, x, nband, top_aligned=False, cont_span=span)

    gc, gd = k.rule("Gat.c"), k.rule("Gat.d")
    ca, cd = k.rule("Cnt.a"), k.rule("Cnt.d")
    m1c1 = k.rule("M1.c1")
    rails = t["rails"]
    vss_top = rails["vss_y"] + rails["height"] / 2
    vdd_bot = rails["vdd_y"] - rails["height"] / 2
    w, h = f.w, f.h
    owner = {track: net for net, (track, _, _) in PINS.items()}
    rt = Router(cv, w, h, tracks={x_t: owner.get(tr) for tr, x_t in t["tracks"]["Metal2"].items()})
    rt.add("Metal1", "VSS", (0, vss_top - rails["height"], w, vss_top))
    rt.add("Metal1", "VDD", (0, vdd_bot, w, vdd_bot + rails["height"]))

    # GatPoly: one line per column, from below its lowest channel to above its
    # highest, or to its pad or bridge.
    gates = {}
    for row, ch in ((NMOS, nch), (PMOS, pch)):
        for it in row:
            if it[0] == "g":
                gates.setdefault(it[1], []).append(ch[it[2]])
    split = {"k4"}   # P3 and N2 share the column but not the net
    ends = {}        # column -> (y1, y2) of its line
    for col, chans in gates.items():
        y1 = min(c[1] for c in chans) - gc
        y2 = max(c[3] for c in chans) + gc
        ends[col] = [round(y1, 6), round(y2, 6)]
    terms = {}

    def term(net, layer, box):
        terms.setdefault(net, []).append((layer, box))
        rt.add(layer, net, box)

    def pad(net, cx, cy, gx1, gx2):
        """Cont on a GatPoly pad at (cx, cy), joined to the gate line x gx1..gx2."""
        e = ca / 2 + cd
        cv.box("GatPoly", min(gx1, cx - e), cy - e, max(gx2, cx + e), cy + e)
        cv.box("Cont", cx - ca / 2, cy - ca / 2, cx + ca / 2, cy + ca / 2)
        m = snap_out((cx - ca / 2, cy - ca / 2 - m1c1, cx + ca / 2, cy + ca / 2 + m1c1))
        cv.box("Metal1", *m)
        term(net, "Metal1", m)
        rt.keep_landing(net, cx, cy)

    def on_grid(v):
        return round(round(v / ROUTE_GRID) * ROUTE_GRID, 6)

    L = {it[1] + ("n" if (it[1] in split and row is NMOS) else ""): it[4]
         for row in (PMOS, NMOS) for it in row if it[0] == "g"}
    for col in gates:
        gx1 = x[col]
        if col in split:
            pc, nc = pch["P3"], nch["N2"]
            # N2: up to its pad; P3: down to the CI bridge
            ny2 = PADS["k4n"][2] + ca / 2 + cd
            cv.box("GatPoly", gx1, nc[1] - gc, round(gx1 + L["k4n"], 6), ny2)
            pad("X", on_grid(gx1 + PADS["k4n"][1] + L["k4n"] / 2), PADS["k4n"][2], gx1, round(gx1 + L["k4n"], 6))
            by = BRIDGES[0][3]
            cv.box("GatPoly", gx1, by - ca / 2 - cd, round(gx1 + L[col], 6), pc[3] + gc)
            continue
        y1, y2 = ends[col]
        gx2 = round(gx1 + L[col], 6)
        if col in PADS:
            net, dx, cy = PADS[col]
            y1 = min(y1, cy - ca / 2 - cd)
            y2 = max(y2, cy + ca / 2 + cd)
            cv.box("GatPoly", gx1, y1, gx2, y2)
            pad(net, on_grid(gx1 + L[col] / 2 + dx), cy, gx1, gx2)
        else:
            cv.box("GatPoly", gx1, y1, gx2, y2)
    for net, a, b, by, dx in BRIDGES:
        xa = round(x[a], 6)
        xb = round(x[b] + L[b], 6)
        e = ca / 2 + cd
        cv.box("GatPoly", xa, by - e, xb, by + e)
        cx = on_grid(x[a] + L[a] + dx)
        pad(net, cx, by, cx, cx)

    # Source and drain contacts: Metal1 over each Cont column; supplies run
    # to their rail, signals become terminals of the router.
    for conts in (pcont, ncont):
        for net, xc, yb, yt in conts:
            m = snap_out((xc - ca / 2, yb - m1c1, xc + ca / 2, yt + m1c1))
            if net == "VDD":
                m = (m[0], m[1], m[2], vdd_bot + 0.01)
                cv.box("Metal1", *m)
                rt.add("Metal1", "VDD", m)
            elif net == "VSS":
                m = (m[0], vss_top - 0.01, m[2], m[3])
                cv.box("Metal1", *m)
                rt.add("Metal1", "VSS", m)
            else:
                cv.box("Metal1", *m)
                term(net, "Metal1", m)
                rt.keep_landing(net, xc, round(round((m[1] + m[3]) / 2 / ROUTE_GRID) * ROUTE_GRID, 6))

    # Pins: CI and QN on their chain tracks, Q on a free Metal2 track.
    for net, (track, y1, y2) in PINS.items():
        box = f.track_pin(net, track, y1, y2)
        term(net, "Metal2", box)
    # Q: a Metal2 pin on a free track beside its drain columns, from the
    # NMOS drain's height to the PMOS drain's (the router joins them).
    qs = terms["Q"]
    hw2 = k.rule("M2.a") / 2
    qbox = (Q_PIN_X - hw2, min(b[1] for _, b in qs), Q_PIN_X + hw2, max(b[3] for _, b in qs))
    cv.box("Metal2", *qbox)
    f.pin("Q", "Metal2", qbox)
    term("Q", "Metal2", qbox)

    rt.route_all(terms, order, lanes=LANES)
    rt.finish()
    left = min(pext[0], next_[0])
    right = max(pext[1], next_[1])
    f.finish(out, core=(left, right))


def main(out):
    try:
        build(out)
    except RouteError as err:
        fail(str(err))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: cnt_tspc.py OUT.gds")
    main(sys.argv[1])
