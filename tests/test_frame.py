"""The frame's own checks (layout/frame.py): a core past the slice's width
stops with the width it needs; a reserved track taken by a slice's own metal
stops naming the track; the pin setback is enforced when a pin is drawn.
Each stop is a LayoutError whose message names the cause."""
import subprocess
import sys
from pathlib import Path

import pytest

from layout.errors import LayoutError
from layout.frame import Frame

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
