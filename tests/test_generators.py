"""Generators fail at the cause (issue 'Repairs from the first review', part
5): a core too wide for its sites stops right after placement, before any
routing, with the width it needs; a routing failure names the net and the
tries; a generator's command turns either into exit 1 with the message.

The too-wide core is cnt_tspc with one more column gap (EXTRA) than it has,
set on the imported module; the routing failure is cnt_tspc routed with a
limit of one try.

A transistor W or L that is zero, negative, below the kit's least (Act.a,
Gat.a) or puts the device past its band is refused before anything is
drawn, naming the device (issue 'Repairs from the second review': P6 W
5.00 or W -1.12 was drawn outside the cell and the generator exited 0).
Each case changes one device of a generator's table on the imported module.
"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from layout import template

from layout.errors import LayoutError
from layout.route import RouteError

REPO = Path(__file__).resolve().parents[1]


def generator(cell):
    spec = importlib.util.spec_from_file_location(cell, REPO / "cells" / cell / f"{cell}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cnt_tspc():
    return generator("cnt_tspc")


def resized(module, device, w=None, l=None):
    """MODULE's rows with DEVICE's W and L changed in place (None: as drawn)."""
    for row in (module.PMOS, module.NMOS):
        for i, item in enumerate(row):
            if item[0] == "g" and item[2] == device:
                row[i] = item[:3] + (item[3] if w is None else w, item[4] if l is None else l) + item[5:]
                return
    raise AssertionError(f"no device {device}")


LAYOUTS = {"cnt_tspc": "TspcLayout", "cnt_sh": "ShLayout", "col_tbuf": "TbufLayout"}

# cell, device, W, L, the error's words (None: accepted). The PMOS band is
# 1.24 um high, the NMOS band 0.96 um; Act.a is 0.15 um, Gat.a 0.13 um.
SIZES = [
    ("cnt_tspc", "P6", 5.00, None, "P6 (sg13_lv_pmos) W 5.0 um does not fit its band bands.pmos_activ_y"),
    ("cnt_tspc", "P6", -1.12, None, "P6 (sg13_lv_pmos) W -1.12 um is below Act.a 0.15 um"),
    ("cnt_tspc", "P6", 0, None, "P6 (sg13_lv_pmos) W 0 um is below Act.a"),
    ("cnt_tspc", "P6", 1.245, None, "P6 (sg13_lv_pmos) W 1.245 um does not fit"),
    ("cnt_tspc", "P6", 1.24, None, None),
    ("cnt_tspc", "PKY", 0.145, None, "PKY (sg13_lv_pmos) W 0.145 um is below Act.a 0.15 um"),
    ("cnt_tspc", "PKY", 0.15, None, None),
    ("cnt_tspc", "N6", 0.965, None, "N6 (sg13_lv_nmos) W 0.965 um does not fit its band bands.nmos_activ_y"),
    ("cnt_tspc", "N6", 0.96, None, None),
    ("cnt_tspc", "N1", None, 0.125, "N1 (sg13_lv_nmos) L 0.125 um is below Gat.a 0.13 um"),
    ("cnt_tspc", "N1", None, 0, "N1 (sg13_lv_nmos) L 0 um is below Gat.a"),
    ("cnt_tspc", "N1", None, -0.13, "N1 (sg13_lv_nmos) L -0.13 um is below Gat.a"),
    ("cnt_tspc", "N1", 0.503, None, "N1 (sg13_lv_nmos) W 0.503 um is off the 0.005 um grid"),
    ("cnt_tspc", "N1", "0.50", None, "N1 (sg13_lv_nmos) W '0.50' is not a number"),
    ("cnt_tspc", "N1", None, None, None),
    ("cnt_sh", "P7", 1.30, None, "P7 (sg13_lv_pmos) W 1.3 um does not fit"),
    ("cnt_sh", "NKX", None, 0.0, "NKX (sg13_lv_nmos) L 0.0 um is below Gat.a"),
    ("col_tbuf", "PO", -1.12, None, "PO (sg13_lv_pmos) W -1.12 um is below Act.a"),
    ("col_tbuf", "NO", 1.00, None, "NO (sg13_lv_nmos) W 1.0 um does not fit"),
]


@pytest.mark.parametrize("cell,device,w,l,words", SIZES)
def test_device_size(cell, device, w, l, words):
    module = generator(cell)
    resized(module, device, w, l)
    layout = getattr(module, LAYOUTS[cell])
    if words is None:
        layout()
        return
    with pytest.raises(LayoutError) as err:
        layout()
    assert str(err.value).startswith(f"{cell}: ") and words in str(err.value), str(err.value)


def test_generator_command_refuses_a_device_past_its_band(tmp_path):
    """cnt_tspc.py with P6 W 5.00: exit 1 naming P6, no GDS."""
    source = (REPO / "cells" / "cnt_tspc" / "cnt_tspc.py").read_text()
    drawn = '("g", "k7", "P6", 1.12, 0.13)'
    assert source.count(drawn) == 1
    script = tmp_path / "cnt_tspc.py"
    script.write_text(source.replace(drawn, '("g", "k7", "P6", 5.00, 0.13)'))
    out = tmp_path / "cnt_tspc.gds"
    proc = subprocess.run([sys.executable, str(script), str(out)], cwd=REPO,
                          env=dict(os.environ, PYTHONPATH=str(REPO)),
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 1, proc.stderr
    assert proc.stderr.startswith("error: cnt_tspc: P6 (sg13_lv_pmos) W 5.0 um"), proc.stderr
    assert not out.exists()


@pytest.mark.parametrize("fails", [False, True])
def test_core_too_wide_stops_after_placement(monkeypatch, fails):
    """The core ends 0.445 um left of the pitch's right side (9.155 um in the
    20-site slice it was drawn in, cells/cnt_tspc/README.md), and needs 0.105
    um more (half of Act.b); 0.6 um more before k7 takes it past the pitch."""
    module = cnt_tspc()
    pitch = template.width(template.load(), "cnt_tspc")
    extra_um = 0.6 if fails else 0.0
    need = round(pitch - 0.445 + 0.105 + extra_um, 6)
    monkeypatch.setitem(module.EXTRA, "k7", module.EXTRA["k7"] + extra_um)
    cell = module.TspcLayout()
    if not fails:
        cell.place_rows()
        assert cell.core[1] == pytest.approx(pitch - 0.445)
        return
    with pytest.raises(LayoutError) as err:
        cell.place_rows()
    sites = -(-round(need * 1000) // 480)
    assert f"cnt_tspc needs {need:.3f} um, {sites} sites" in str(err.value) and "widen" in str(err.value)
    assert not hasattr(cell, "router"), "the router was started before the width check"


def test_routing_failure_names_the_net_and_the_tries():
    module = cnt_tspc()
    cell = module.TspcLayout()
    cell.draw_unrouted()
    with pytest.raises(RouteError) as err:
        cell.router.route_all(cell.terminals, module.ROUTE_ORDER, limit=1, lanes=module.LANES)
    message = str(err.value)
    second = module.ROUTE_ORDER[1]
    assert err.value.net == second
    assert f"net {second} not routed" in message and "in 1 tries" in message, message


def test_generator_command_exits_1_with_the_message(tmp_path):
    """A rule table that is missing: cnt_tspc.py says so and exits 1, writing nothing."""
    out = tmp_path / "cnt_tspc.gds"
    env = dict(os.environ, PYTHONPATH=str(REPO), RULES_JSON=str(tmp_path / "rules.json"))
    proc = subprocess.run([sys.executable, "cells/cnt_tspc/cnt_tspc.py", str(out)], cwd=REPO,
                          env=env, capture_output=True, text=True, timeout=120)
    assert proc.returncode == 1, proc.stderr
    assert proc.stderr.startswith("error: ") and f"{tmp_path / 'rules.json'} is missing" in proc.stderr
    assert "Traceback" not in proc.stderr and not out.exists()


@pytest.mark.parametrize("box_nm, marked", [
    ((-900, 1000, -300, 2000), 0),       # wholly left of the grid
    ((1000, -900, 2000, -300), 0),       # wholly below it
    ((-900, 1000, 0, 1040), 3),          # reaching its left edge: 3 points on it
    ((1000, 1000, 1040, 1040), 9),       # inside: 3 x 3 points on the 20 nm grid
])
def test_router_raster_marks_only_points_of_the_shape(box_nm, marked):
    import klayout.db as db
    cell = cnt_tspc().TspcLayout()
    cell.place_rows()
    cell.start_router()
    grid = cell.router._raster(db.Region(db.Box(*box_nm)))
    assert int(grid.sum()) == marked


@pytest.mark.parametrize("change, words", [
    ("bridges", "column k9 has gates of two lengths and no bridge to join them"),
    ("pad", "column k9 has gates of two lengths and a gate pad"),
])
def test_column_of_two_lengths_needs_its_bridge(monkeypatch, change, words):
    """k9 carries PKZ (0.50 um) over NKZ (0.13 um), joined in the QN bridge."""
    module = cnt_tspc()
    if change == "bridges":
        monkeypatch.setattr(module.TspcLayout, "BRIDGES", [b for b in module.BRIDGES if b[0] != "QN"])
    else:
        monkeypatch.setattr(module.TspcLayout, "PADS", dict(module.PADS, k9=("QN", 0.0, 1.70)))
    cell = module.TspcLayout()
    with pytest.raises(LayoutError) as err:
        cell.draw_unrouted()
    assert words in str(err.value), str(err.value)
