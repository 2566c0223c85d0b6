"""cnt_sh's generator (cells/cnt_sh/cnt_sh.py), in the style of
tests/test_generators.py: a template too narrow for its core stops right
after placement, before any wiring, with the width it needs; with the
template's pitch it builds, and two builds are byte-identical; a missing
rule table is exit 1 with the message.

The core ends at 13.625 um (cells/cnt_sh/README.md) and needs 13.730 um
with half of Act.b (0.105), so 29 sites (13.92 um); the narrow variant is
the template with 28 sites (13.44 um) and its CI tracks at the last two
tracks of that pitch.
"""

import copy
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from layout import template
from layout.errors import LayoutError

REPO = Path(__file__).resolve().parents[1]
CORE_RIGHT = 13.625
NEED = 13.730


def cnt_sh():
    spec = importlib.util.spec_from_file_location("cnt_sh", REPO / "cells" / "cnt_sh" / "cnt_sh.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def narrowed(sites):
    """The template with the widen row at SITES and CI_OUT/CI_IN on the last
    two tracks of that pitch (CI_IN = pitch - 0.24, CI_OUT = pitch - 0.72)."""
    tpl = copy.deepcopy(template.load())
    row = next(r for r in tpl["widen"] if r["cell"] == "cnt_sh")
    row["sites"] = sites
    pitch = round(sites * tpl["size"]["site_width"], 6)
    tpl["tracks"]["Metal2"]["CI_IN"] = round(pitch - 0.24, 6)
    tpl["tracks"]["Metal2"]["CI_OUT"] = round(pitch - 0.72, 6)
    return tpl


def test_core_fits_the_template_pitch():
    module = cnt_sh()
    cell = module.ShLayout()
    cell.place_rows()
    assert cell.core[1] == pytest.approx(CORE_RIGHT)
    assert template.width(cell.frame.tpl, "cnt_sh") >= NEED


@pytest.mark.parametrize("sites", [28, 27])
def test_too_narrow_template_stops_after_placement(sites):
    module = cnt_sh()
    cell = module.ShLayout(narrowed(sites))
    with pytest.raises(LayoutError) as err:
        cell.place_rows()
    message = str(err.value)
    assert f"cnt_sh needs {NEED:.3f} um, 29 sites" in message and "widen" in message, message
    assert not hasattr(cell, "router"), "the router was started before the width check"


def test_two_builds_are_byte_identical(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(REPO))
    outs = [tmp_path / "a.gds", tmp_path / "b.gds"]
    for out in outs:
        proc = subprocess.run([sys.executable, "cells/cnt_sh/cnt_sh.py", str(out)], cwd=REPO,
                              env=env, capture_output=True, text=True, timeout=300)
        assert proc.returncode == 0, proc.stderr
    assert outs[0].read_bytes() == outs[1].read_bytes()


def test_generator_command_exits_1_with_the_message(tmp_path):
    """A rule table that is missing: cnt_sh.py says so and exits 1, writing nothing."""
    out = tmp_path / "cnt_sh.gds"
    env = dict(os.environ, PYTHONPATH=str(REPO), RULES_JSON=str(tmp_path / "rules.json"))
    proc = subprocess.run([sys.executable, "cells/cnt_sh/cnt_sh.py", str(out)], cwd=REPO,
                          env=env, capture_output=True, text=True, timeout=120)
    assert proc.returncode == 1, proc.stderr
    assert proc.stderr.startswith("error: ") and f"{tmp_path / 'rules.json'} is missing" in proc.stderr
    assert "Traceback" not in proc.stderr and not out.exists()
