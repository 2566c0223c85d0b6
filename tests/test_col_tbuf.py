"""Tests of col_tbuf (cells/col_tbuf/) and of layout/upper.py, its Metal3 pins.

- The generator builds at the template's pitch and at pitches made in
  memory (20 sites, the template before its widen row, and 24), with A on
  D_IN, OE and Z on their Metal3 tracks over a Via2 each, and every other
  track free (the frame's check inside build()); a core pushed past the
  width stops after placement, naming the width it needs.
- metal3_pin refuses a track on another layer, a Via2 whose Metal3 pad leaves
  the pin (a case at the limit and one grid step past it), and a Via2 off the
  router's grid.
- The schematic against tests/cases/col_tbuf/col_tbuf_schematic.sp at tt and
  ss (the corners of signoff/slices.limits.toml): Z driven to the rails with
  OE = 1, held with OE = 0 while A toggles and across OE's edges, the current
  into a disabled Z four decades below the driver's, and the delays and
  slews of cells/col_tbuf/README.md (run of 2026-12-20 at 11.4 fF, the load
  with Z on x = 6.00 um) within 2 %.
"""

import copy
import importlib.util
import os
from pathlib import Path

import pytest

from char.corners import read_corners
from char.spice import run_deck
from layout import template
from layout.draw import DBU
from layout.errors import LayoutError
from layout.frame import Frame
from layout.upper import metal3_pin, via2_pads

REPO = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
DECK = REPO / "tests/cases/col_tbuf/col_tbuf_schematic.sp"
SCHEMATIC = REPO / "cells/col_tbuf/col_tbuf.spice"


def col_tbuf():
    spec = importlib.util.spec_from_file_location("col_tbuf", REPO / "cells" / "col_tbuf" / "col_tbuf.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def at_pitch(sites):
    """The template with a column pitch of SITES: no widen row (20, the
    template's size) or one, and CI_OUT and CI_IN on the last two tracks."""
    tpl = copy.deepcopy(template.load())
    base = tpl["size"]["sites"]
    tpl["widen"] = [] if sites == base else [{"cell": "cnt_sh", "sites": sites, "reason": "test"}]
    w = sites * tpl["size"]["site_width"]
    pitch = tpl["grid"]["Metal2"]["pitch"]
    tpl["tracks"]["Metal2"]["CI_IN"] = round(w - pitch / 2, 6)
    tpl["tracks"]["Metal2"]["CI_OUT"] = round(w - 3 * pitch / 2, 6)
    return tpl


def shapes(frame, layer):
    """Boxes (um) of LAYER in the drawn cell."""
    return [tuple(v * DBU for v in (b.left, b.bottom, b.right, b.top))
            for b in (p.bbox() for p in frame.cv.region(layer).each())]


# -- the generator ------------------------------------------------------------

@pytest.mark.parametrize("sites", [None, 20, 24])
def test_builds_at_each_pitch_with_its_pins_on_their_tracks(sites):
    tpl = template.load() if sites is None else at_pitch(sites)
    frame = col_tbuf().build(tpl=tpl)
    assert frame.w == template.width(tpl, "col_tbuf")
    pins = {net: (layer, box) for net, layer, box in frame.pins}
    for net, track, layer in (("A", "D_IN", "Metal2"), ("OE", "OE", "Metal3"), ("Z", "Z", "Metal3")):
        x = tpl["tracks"][layer][track]
        assert pins[net][0] == layer and pins[net][1][0] < x < pins[net][1][2], (net, pins[net])
    via_x = sorted(round((b[0] + b[2]) / 2, 3) for b in shapes(frame, "Via2"))
    assert via_x == [tpl["tracks"]["Metal3"]["OE"], tpl["tracks"]["Metal3"]["Z"]]


@pytest.mark.parametrize("fails", [False, True])
def test_core_too_wide_stops_after_placement(monkeypatch, fails):
    """At 20 sites (9.60 um) the core ends at 5.785 um; 4 um more before the
    output column takes it past the width, which the error names."""
    module = col_tbuf()
    if fails:
        monkeypatch.setitem(module.EXTRA, "out", 4.0)
    cell = module.TbufLayout(at_pitch(20))
    if not fails:
        cell.place_rows()
        assert cell.core[1] == pytest.approx(5.785)
        return
    with pytest.raises(LayoutError) as err:
        cell.place_rows()
    assert "col_tbuf needs 9.890 um, 21 sites" in str(err.value) and "widen" in str(err.value)
    assert not hasattr(cell, "router"), "the router was started before the width check"


# -- layout/upper.py -------------------------------------------------------------

def test_metal3_pin_draws_pin_via_and_pads():
    frame = Frame("col_tbuf")
    pad = metal3_pin(frame, "Z", "Z", 0.14, 3.64, 1.80)
    x = frame.tpl["tracks"]["Metal3"]["Z"]
    (m2x, m2y), _ = via2_pads(frame.kit)
    assert pad == (round(x - m2x, 6), round(1.80 - m2y, 6), round(x + m2x, 6), round(1.80 + m2y, 6))
    assert [p[:2] for p in frame.pins] == [("Z", "Metal3")]
    assert len(shapes(frame, "Via2")) == 1
    frame.check_tracks_free()


def test_metal3_pin_refuses_a_metal2_track():
    with pytest.raises(LayoutError, match="D_IN is on Metal2, not Metal3"):
        metal3_pin(Frame("col_tbuf"), "A", "D_IN", 0.80, 2.90, 1.80)


@pytest.mark.parametrize("past,fails", [(0.0, False), (0.02, True)])
def test_metal3_pin_via_at_and_past_the_pin_end(past, fails):
    """The Via2's Metal3 pad must lie within the pin: at its top end it does;
    one grid step higher it leaves it."""
    frame = Frame("col_tbuf")
    _, (_, m3y) = via2_pads(frame.kit)
    via_y = round(3.00 - m3y + past, 6)
    if not fails:
        metal3_pin(frame, "OE", "OE", 0.14, 3.00, via_y)
        return
    with pytest.raises(LayoutError, match="leaves the pin's span"):
        metal3_pin(frame, "OE", "OE", 0.14, 3.00, via_y)


def test_metal3_pin_refuses_a_via_off_the_router_grid():
    with pytest.raises(LayoutError, match="off the router's"):
        metal3_pin(Frame("col_tbuf"), "OE", "OE", 0.14, 3.64, 1.805)


# -- the schematic ---------------------------------------------------------------

# Figures of the run of 2026-12-20 at 11.4 fF (cells/col_tbuf/README.md), ps.
README_PS = {
    "tt": {"a_z_rise": 98.9, "a_z_fall": 95.0, "z_rise_20_80": 54.5, "z_fall_80_20": 44.6,
           "oe_z_rise": 93.0, "oe_z_fall": 131.9},
    "ss": {"a_z_rise": 146.5, "a_z_fall": 140.7, "z_rise_20_80": 84.6, "z_fall_80_20": 72.6,
           "oe_z_rise": 136.0, "oe_z_fall": 198.4},
}
LEVELS = ["z_high", "z_low", "z_hold_high_min", "z_hold_low_max"]
OFF = ["ioff_a1_z0", "ioff_a0_z1", "ioff_a0_z0", "ioff_a1_z1"]
OFF_MAX_A = 10e-9     # four decades below the driver's on current (about 0.2 mA)


def run_schematic(tmp_path, name):
    corner = read_corners(REPO / "signoff/slices.limits.toml")[name]
    lines = corner.model_lines(PDK_ROOT) + [f".temp {corner.temp:g}"]
    deck = (DECK.read_text().replace("@CORNER@", "\n".join(lines))
            .replace("@NETLIST@", str(SCHEMATIC)).replace("@VDD@", f"{corner.vdd}"))
    return corner, run_deck(tmp_path / name, deck, list(README_PS[name]) + LEVELS + OFF, PDK_ROOT)


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_schematic_drives_holds_and_floats(tmp_path, name):
    corner, r = run_schematic(tmp_path, name)
    vdd = corner.vdd
    assert r["z_high"] >= 0.95 * vdd and r["z_low"] <= 0.05 * vdd, r
    # no glitch: Z stays within 5 % of its level while OE = 0 and A toggles,
    # and across OE's falling and rising edges
    assert r["z_hold_high_min"] >= 0.95 * vdd and r["z_hold_low_max"] <= 0.05 * vdd, r
    # floating: both output devices off, whatever A and Z
    assert all(abs(r[k]) <= OFF_MAX_A for k in OFF), {k: r[k] for k in OFF}
    for k, ps in README_PS[name].items():
        assert r[k] * 1e12 == pytest.approx(ps, rel=0.02), (k, r[k] * 1e12, ps)
