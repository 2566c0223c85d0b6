"""A slice's pin on a template Metal3 track, reached from the core's Metal2
through one Via2 (architecture, section 2: the Metal3 tracks LOAD, LOADN,
SHUTTER, OE, Z, NBIAS).

metal3_pin(frame, net, track, y1, y2, via_y) draws NET's pin on TRACK from y1
to y2 (um, kept the track's setback by Frame.track_pin), a Via2 on the
track's centre at via_y with its Metal2 and Metal3 pads, and returns the
Metal2 pad box (um), which the caller gives the router (layout/route.py) as
a terminal of NET on Metal2.

Pads, from build/rules.json: the cut V2.a square; Metal2 past it by V2.c
across the track and by V2.c1 (the endcap) along it; Metal3 past it by M3.c
across and by the endcap along. The kit's JSON has no M3.c1
(rules/kit_rules.py says so); sg13g2_maximal.drc states it as 0.05 um,
V2.c1's value, which stands for it here.
Both pads are rounded up to the router's grid, as the router's Via1 pads are,
so that a wire meets the Metal2 pad edge to edge.
"""

import math

from .draw import ROUTE_GRID
from .errors import LayoutError
from .kit import on_grid
from .template import track_layer


def _up(v):
    """V (um) rounded up to the router's grid."""
    return round(math.ceil(v / ROUTE_GRID - 1e-6) * ROUTE_GRID, 6)


def via2_pads(kit):
    """((Metal2 half x, half y), (Metal3 half x, half y)) um of a Via2's pads,
    x across a vertical track and y along it."""
    half_cut = kit.rule("V2.a") / 2
    endcap = kit.rule("V2.c1")     # also stands for M3.c1 (module docstring)
    metal2 = (_up(half_cut + kit.rule("V2.c")), _up(half_cut + endcap))
    metal3 = (_up(half_cut + kit.rule("M3.c")), _up(half_cut + endcap))
    return metal2, metal3


def metal3_pin(frame, net, track, y1, y2, via_y):
    """NET's pin on the Metal3 track TRACK from y1 to y2 um and a Via2 at
    via_y um on the track's centre; returns the Metal2 pad box (um)."""
    kit, cv = frame.kit, frame.cv
    layer = track_layer(frame.tpl, track)
    if layer != "Metal3":
        raise LayoutError(f"{frame.cell}: pin {net}: track {track} is on {layer}, not Metal3")
    x = frame.track_x(track)
    for name, v in (("x", x), ("via_y", via_y)):
        if not on_grid(v, ROUTE_GRID):
            raise LayoutError(f"{frame.cell}: pin {net}: Via2 {name} {v} um is off the router's "
                              f"{ROUTE_GRID} um grid")
    (m2x, m2y), (m3x, m3y) = via2_pads(kit)
    if via_y - m3y < y1 - 1e-9 or via_y + m3y > y2 + 1e-9:
        raise LayoutError(f"{frame.cell}: pin {net}: the Via2 at y {via_y} with its Metal3 pad "
                          f"(+-{m3y} um) leaves the pin's span y {y1}..{y2}")
    frame.track_pin(net, track, y1, y2)
    half_cut = kit.rule("V2.a") / 2
    cv.box("Via2", round(x - half_cut, 6), round(via_y - half_cut, 6),
           round(x + half_cut, 6), round(via_y + half_cut, 6))
    cv.box("Metal3", round(x - m3x, 6), round(via_y - m3y, 6), round(x + m3x, 6), round(via_y + m3y, 6))
    return cv.box("Metal2", round(x - m2x, 6), round(via_y - m2y, 6), round(x + m2x, 6), round(via_y + m2y, 6))
