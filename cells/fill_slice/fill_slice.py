"""fill_slice: rails, wells, implants and the tap strips of the frame, the
template's tracks left free, no device (architecture, section 1).

    python cells/fill_slice/fill_slice.py build/gds/fill_slice.gds
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
from frame import Frame  # noqa: E402


def build(out):
    f = Frame("fill_slice")
    f.draw()
    f.finish(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: fill_slice.py OUT.gds")
    build(sys.argv[1])
