"""tap_slice: ntap1 and ptap1 across the width, strapped to the rails."""
import sys

from layout.draw import cont_column
from layout.errors import exit_on_error
from layout.frame import Frame


def build():
    """The drawn and checked slice (a Frame); the caller writes it."""
    f = Frame("tap_slice")
    f.draw(implants=False)   # pSD over the PMOS band only at its two ends, below
    k, t, cv, w = f.kit, f.tpl, f.cv, f.w
    wl, tp = t["wells"], t["taps"]
    # pSD stays on the sides of the PMOS band (the template's abutment edge),
    # at least pSD.a wide; between them the band is n+ tie.
    side = round(wl["psd_past_side"] + k.rule("pSD.a"), 6)   # 0.38 past x = -0.07
    psd_end = round(side - wl["psd_past_side"], 6)
    y1, y2 = wl["psd_pmos_y"]
    cv.box("pSD", -wl["psd_past_side"], y1, psd_end, y2)
    cv.box("pSD", w - psd_end, y1, w + wl["psd_past_side"], y2)
    # ntap1: Activ from NW.e inside the NWell edge up to the VDD tap strip,
    # pSD.d1 from the side pSD.
    nx1 = round(psd_end + k.rule("pSD.d1"), 6)
    ny1 = round(wl["nwell_y"][0] + k.rule("NW.e"), 6)
    cv.box("Activ", nx1, ny1, w - nx1, tp["ntap_activ_y"][1])
    # ptap1: Activ from the VSS tap strip up to pSD.b below the band's pSD,
    # pSD enclosing by pSD.c1, kept pSD.d from a neighbour's n+ Activ, which
    # stays Act.b / 2 from its side.
    px1 = round(k.rule("pSD.d") + psd_end, 6)
    py2 = round(min(wl["nwell_y"][0] - k.rule("NW.f"),
                    wl["psd_pmos_y"][0] - k.rule("pSD.b") - k.rule("pSD.c1")), 6)
    cv.box("Activ", px1 + k.rule("pSD.c1"), tp["ptap_activ_y"][0],
           w - px1 - k.rule("pSD.c1"), py2)
    cv.box("pSD", px1, wl["psd_ptap_y"][0], w - px1, py2 + k.rule("pSD.c1"))
    f.draw_implants(pmos_band=False)
    # Straps: a Cont column and a Metal1 strap in every second site, on the
    # site centre, under the strip's own Cont.
    enc = k.rule("Cnt.c")
    a, sp = k.rule("Cnt.a"), k.rule("Cnt.b")
    top_strip = round(t["rails"]["vdd_y"] - a / 2 - sp, 6)   # below the strip's Cont
    bot_strip = round(t["rails"]["vss_y"] + a / 2 + sp, 6)
    m1 = k.rule("M1.a")
    pitch = 2 * t["size"]["site_width"]
    n = int(round(w / pitch))
    for i in range(1, n):
        x = round(i * pitch - t["size"]["site_width"] / 2, 6)
        cont_column(cv, x, ny1 + enc, top_strip)
        cv.box("Metal1", x - m1 / 2, ny1, x + m1 / 2, t["rails"]["vdd_y"])
        cont_column(cv, x, bot_strip, py2 - enc)
        cv.box("Metal1", x - m1 / 2, t["rails"]["vss_y"], x + m1 / 2, py2)
    return f.check(core=(nx1, w - nx1))


def main(out):
    build().write(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: tap_slice.py OUT.gds")
    exit_on_error(main, sys.argv[1])
