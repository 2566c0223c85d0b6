"""The frame's own checks (layout/frame.py): a core past the slice's width
stops with the width it needs; a reserved track taken by a slice's own metal
stops naming the track; the pin setback is enforced when a pin is drawn; a
cell name not in the library's cell list or without a folder of its own
stops the generator. Each stop is a LayoutError whose message names the cause."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from layout.errors import LayoutError
from layout.frame import CELLS, LIBRARY, Frame, check_cell_name

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module", autouse=True)
def rules():
    subprocess.run(["make", "build/rules.json", f"PY={sys.executable}"], cwd=ROOT,
                   check=True, capture_output=True)


def frame():
    f = Frame("fill_slice")
    f.draw()
    return f


def stops(fn, *args):
    """The message of the LayoutError that FN(*ARGS) raises."""
    with pytest.raises(LayoutError) as err:
        fn(*args)
    return str(err.value)


def test_core_inside_width_passes():
    f = frame()
    f.check_fits(0.105, f.w - 0.105)


def test_core_one_grid_step_too_wide_stops_with_the_width():
    f = frame()
    err = stops(f.check_fits, 0.105, f.w - 0.105 + 0.005)
    sites = round(f.w / 0.48)
    assert f"needs {f.w + 0.005:.3f} um, {sites + 1} sites" in err and "widen" in err


def test_core_too_near_the_left_side_stops():
    f = frame()
    assert "closer than 0.105" in stops(f.check_fits, 0.100, 5.0)


def test_free_tracks_pass():
    frame().check_tracks_free()


@pytest.mark.parametrize("track", ["SCK", "CI_OUT"])
def test_own_metal_on_a_track_stops(track):
    f = frame()
    x = f.track_x(track)
    f.cv.box("Metal2", x - 0.1, 1.0, x + 0.1, 1.5)
    assert f"reserved track {track}" in stops(f.check_tracks_free)


def test_metal_joined_to_the_tracks_own_pin_passes():
    f = frame()
    x = f.track_x("CI_IN")
    f.track_pin("CI", "CI_IN", 1.0, 2.0)
    f.cv.box("Metal2", x, 1.4, x + 0.14, 1.6)   # the pin's net, leaving sideways
    f.check_tracks_free()


def test_pin_inside_its_setback_stops():
    f = frame()
    assert "closer than 0.31" in stops(f.track_pin, "CI", "CI_IN", 0.305, 1.0)
    f.track_pin("CI", "CI_IN", 0.31, 1.0)


def test_pin_metal_reaching_the_next_track_stops():
    f = frame()
    x = f.track_x("CI_IN")
    f.track_pin("CI", "CI_IN", 1.0, 2.0)
    f.cv.box("Metal2", x - 0.40, 1.4, x, 1.6)   # into CI_OUT's band, 0.48 um away
    assert "reserved track CI_OUT" in stops(f.check_tracks_free)


# ------------------------------------------------------------ cell names

def test_misspelt_cell_names_the_list_and_the_folder():
    err = stops(Frame, "cnt_tpsc")
    assert err == (f"cell 'cnt_tpsc' is not in the library's cell list ({LIBRARY}, [library] "
                   f"cells) and has no folder {CELLS / 'cnt_tpsc'}"), err


def test_listed_cell_without_a_folder(tmp_path):
    library = tmp_path / "slices.toml"
    library.write_text('[library]\ncells = ["fill_slice", "col16"]\n')
    err = stops(check_cell_name, "col16", library)
    assert err == f"cell 'col16' has no folder {CELLS / 'col16'}", err
    check_cell_name("fill_slice", library)


def test_folder_of_a_cell_not_listed(tmp_path):
    library = tmp_path / "slices.toml"
    library.write_text('[library]\ncells = ["tap_slice"]\n')
    err = stops(check_cell_name, "fill_slice", library)
    assert err == f"cell 'fill_slice' is not in the library's cell list ({library}, [library] cells)", err


@pytest.mark.parametrize("text,words", [
    (None, "is missing"),
    ("[library\ncells = []\n", "is garbled"),
    ('[cell]\nname = "fill_slice"\n', "has no [library] cells"),
    ('[library]\ncells = "fill_slice"\n', "is not a list of cell names"),
])
def test_library_list_missing_or_garbled(tmp_path, text, words):
    library = tmp_path / "slices.toml"
    if text is not None:
        library.write_text(text)
    err = stops(check_cell_name, "fill_slice", library)
    assert str(library) in err and words in err, err


def test_generator_with_a_misspelt_name_exits_1(tmp_path):
    """fill_slice.py naming its frame fill_slcie: exit 1 naming both, no GDS."""
    source = (ROOT / "cells" / "fill_slice" / "fill_slice.py").read_text()
    assert source.count('Frame("fill_slice")') == 1
    script = tmp_path / "fill_slice.py"
    script.write_text(source.replace('Frame("fill_slice")', 'Frame("fill_slcie")'))
    out = tmp_path / "fill_slice.gds"
    proc = subprocess.run([sys.executable, str(script), str(out)], cwd=ROOT,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)),
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 1, proc.stderr
    assert proc.stderr.startswith("error: cell 'fill_slcie' is not in the library's cell list")
    assert str(CELLS / "fill_slcie") in proc.stderr and not out.exists()
