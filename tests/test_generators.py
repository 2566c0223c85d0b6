"""Generators fail at the cause (issue 'Repairs from the first review', part
5): a core too wide for its sites stops right after placement, before any
routing, with the width it needs; a routing failure names the net and the
tries; a generator's command turns either into exit 1 with the message.

The too-wide core is cnt_tspc with one more column gap (EXTRA) than it has,
set on the imported module; the routing failure is cnt_tspc routed with a
limit of one try.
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


def cnt_tspc():
    spec = importlib.util.spec_from_file_location("cnt_tspc", REPO / "cells" / "cnt_tspc" / "cnt_tspc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("fails", [False, True])
def test_core_too_wide_stops_after_placement(monkeypatch, fails):
    """The core ends 0.575 um left of the pitch's right side (9.025 um in the
    20-site slice it was drawn in, cells/cnt_tspc/README.md), and needs 0.105
    um more (half of Act.b); 0.6 um more before k7 takes it past the pitch."""
    module = cnt_tspc()
    pitch = template.width(template.load(), "cnt_tspc")
    extra_um = 0.6 if fails else 0.0
    need = round(pitch - 0.575 + 0.105 + extra_um, 6)
    monkeypatch.setitem(module.EXTRA, "k7", module.EXTRA["k7"] + extra_um)
    cell = module.TspcLayout()
    if not fails:
        cell.place_rows()
        assert cell.core[1] == pytest.approx(pitch - 0.575)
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
