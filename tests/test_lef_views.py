"""Tests of layout/lef_check.py: the committed LEF views (lef/*.lef) against
tech/slice_template.toml, design review findings A4 (pin setback from the top
and bottom edges) and C2 (SIZE is the template's width by size.height).

The failing cases are lef/fill_slice.lef with one pin or the SIZE line changed,
written to tmp_path, and the garbled files of tests/cases/lef/. Lengths are um.
"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from layout.lef_check import setback_problems, size_problems
from layout.template import TEMPLATE, pitch_sites
from layout.template import load as load_template

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "lef"
BASE = REPO / "lef" / "fill_slice.lef"

TPL = load_template()
H = TPL["size"]["height"]


def cli(*args):
    return subprocess.run([sys.executable, "-m", "layout.lef_check", *map(str, args)], cwd=REPO,
                          env=dict(os.environ, PYTHONPATH=str(REPO)),
                          capture_output=True, text=True, timeout=120)


def lef_with_pin(tmp_path, layer, x, spans, name="P"):
    """fill_slice.lef with pin NAME: one RECT on LAYER centred on x, of the
    layer's track width, per (y1, y2) in SPANS."""
    hw = TPL["grid"][layer]["width"] / 2 if layer in TPL["grid"] else 0.08  # Metal1: M1.a 0.16
    rects = "".join(f"        RECT {x - hw:.3f} {y1:.3f} {x + hw:.3f} {y2:.3f} ;\n"
                    for y1, y2 in spans)
    pin = (f"  PIN {name}\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n"
           f"      LAYER {layer} ;\n{rects}    END\n  END {name}\n")
    out = tmp_path / "pin.lef"
    out.write_text(BASE.read_text().replace("  PIN VDD\n", pin + "  PIN VDD\n"))
    return out


def test_committed_views_pass():
    lefs = sorted((REPO / "lef").glob("*.lef"))
    assert lefs, "lef/ holds no .lef"
    for lef in lefs:
        assert size_problems(lef, TPL) == [], lef
        assert setback_problems(lef, TPL) == [], lef
    run = cli(*lefs)
    assert run.returncode == 0, run.stdout + run.stderr


@pytest.mark.parametrize("track", TPL["setback"]["chain_tracks"])
@pytest.mark.parametrize("inside,fails", [(0.005, True), (0.0, False)])
def test_chain_pin_setback(tmp_path, track, inside, fails):
    sb = TPL["setback"]["chain"]
    x = TPL["tracks"]["Metal2"][track]
    lef = lef_with_pin(tmp_path, "Metal2", x, [(sb - inside, H - sb)])
    problems = setback_problems(lef, TPL)
    assert bool(problems) == fails, problems
    if fails:
        assert len(problems) == 1 and "bottom" in problems[0] and f"chain setback (track {track})" in problems[0]


# SCK (a Metal2 track, not a chain track), a Metal2 pin off the tracks (x 8.40,
# as Q of cnt_tspc), and the Metal3 and TopMetal1 tracks.
@pytest.mark.parametrize("layer,x", [("Metal2", TPL["tracks"]["Metal2"]["SCK"]), ("Metal2", 8.40),
                                     ("Metal3", TPL["tracks"]["Metal3"]["LOAD"]),
                                     ("TopMetal1", TPL["tracks"]["TopMetal1"]["ESD"])])
@pytest.mark.parametrize("inside,fails", [(0.005, True), (0.0, False)])
def test_layer_pin_setback(tmp_path, layer, x, inside, fails):
    sb = TPL["setback"][layer]
    lef = lef_with_pin(tmp_path, layer, x, [(sb - inside, H - sb)])
    problems = setback_problems(lef, TPL)
    assert bool(problems) == fails, problems
    if fails:
        assert f"{layer} setback" in problems[0] and f"{sb:.3f} um" in problems[0], problems


@pytest.mark.parametrize("spans", [
    [(0.05, H - 0.10)],                # one RECT, the bottom edge nearer
    [(0.10, H - 0.05)],                # one RECT, the top edge nearer
    [(0.05, 1.00), (2.00, H - 0.10)],  # two RECTs, the nearer one first
    [(2.00, H - 0.10), (0.05, 1.00)],  # two RECTs, the nearer one last
])  # gaps 0.05 and 0.10, both under the SCK setback
def test_pin_near_both_edges(tmp_path, spans):
    sck = TPL["tracks"]["Metal2"]["SCK"]
    problems = setback_problems(lef_with_pin(tmp_path, "Metal2", sck, spans), TPL)
    assert len(problems) == 2, problems
    assert {"bottom", "top"} == {e for p in problems for e in ("bottom", "top") if f"the {e} edge" in p}


def test_metal1_signal_pin_has_no_setback(tmp_path):
    assert setback_problems(lef_with_pin(tmp_path, "Metal1", 4.80, [(0.0, H)]), TPL) == []


@pytest.mark.parametrize("what", ["width", "height"])
def test_size_off_template(tmp_path, what):
    w, h = pitch_sites(TPL) * TPL["size"]["site_width"], H
    wider = (w + 0.005, h) if what == "width" else (w, h + 0.005)
    lef = tmp_path / "fill_slice.lef"
    lef.write_text(BASE.read_text().replace(f"SIZE {w:.3f} BY {h:.3f} ;",
                                            f"SIZE {wider[0]:.3f} BY {wider[1]:.3f} ;"))
    problems = size_problems(lef, TPL)
    assert len(problems) == 1 and f"SIZE {what}" in problems[0] and "C2" in problems[0], problems


def test_widen_row(tmp_path):
    """Two rows past the pitch, one and two sites wider: the widest decides, for
    every slice (architecture, section 2)."""
    text = TEMPLATE.read_text()
    n0 = TPL["widen"][-1]["sites"] if TPL["widen"] else TPL["size"]["sites"]
    for n in (n0 + 2, n0 + 1):
        text += f'\n[[widen]]\ncell = "cnt_tspc"\nsites = {n}\nreason = "test_lef_views"\n'
    (tmp_path / "tpl.toml").write_text(text)
    tpl = load_template(tmp_path / "tpl.toml")
    committed = REPO / "lef" / "cnt_tspc.lef"
    assert any("SIZE width" in p and f"{n0 + 2} sites" in p for p in size_problems(committed, tpl))
    w = (n0 + 2) * tpl["size"]["site_width"]
    for cell in ("cnt_tspc", "fill_slice"):
        lef = tmp_path / f"{cell}.lef"
        text = (REPO / "lef" / f"{cell}.lef").read_text()
        lef.write_text(text.replace(f"SIZE {n0 * TPL['size']['site_width']:.3f} ", f"SIZE {w:.3f} "))
        assert size_problems(lef, tpl) == []


@pytest.mark.parametrize("case,word", [("garbled_size.lef", "SIZE"), ("garbled_rect.lef", "RECT 1.100")])
def test_garbled_line(case, word):
    lef = CASES / case
    line = next(n for n, s in enumerate(lef.read_text().splitlines(), 1)
                if s.lstrip().startswith(word))
    for check in (size_problems, setback_problems):
        problems = check(lef, TPL)
        assert len(problems) == 1 and problems[0].startswith(f"{lef}:{line}: ") and "cannot parse" in problems[0]
    run = cli(lef)
    assert run.returncode == 1 and f"{lef}:{line}: " in run.stdout, run.stdout + run.stderr


def test_missing_file(tmp_path):
    gone = tmp_path / "no_slice.lef"
    assert size_problems(gone, TPL) == setback_problems(gone, TPL) == [f"{gone}: missing"]
    run = cli(BASE, gone)
    assert run.returncode == 1 and run.stdout == f"{gone}: missing\n", run.stdout + run.stderr
