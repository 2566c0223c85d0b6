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

from layout.errors import LayoutError
from layout.route import RouteError

REPO = Path(__file__).resolve().parents[1]


def cnt_tspc():
    spec = importlib.util.spec_from_file_location("cnt_tspc", REPO / "cells" / "cnt_tspc" / "cnt_tspc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("extra_um,fails", [(0.0, False), (0.6, True)])
def test_core_too_wide_stops_after_placement(monkeypatch, extra_um, fails):
    """The core ends at 9.025 um (cells/cnt_tspc/README.md) and needs 9.13 um
    with half of Act.b (0.105); 0.6 um more before k7 makes it 9.73 um, past
    the 9.60 um of 20 sites."""
    module = cnt_tspc()
    monkeypatch.setitem(module.EXTRA, "k7", module.EXTRA["k7"] + extra_um)
    cell = module.TspcLayout()
    if not fails:
        cell.place_rows()
        assert cell.core[1] == pytest.approx(9.025)
        return
    with pytest.raises(LayoutError) as err:
        cell.place_rows()
    assert "cnt_tspc needs 9.730 um, 21 sites" in str(err.value) and "widen" in str(err.value)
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
