"""fill_slice: rails, wells, implants and the tap strips of the frame, the
template's tracks left free, no device (architecture, section 1).

    python cells/fill_slice/fill_slice.py build/gds/fill_slice.gds
"""
import sys

from layout.errors import exit_on_error
from layout.frame import Frame


def build():
    """The drawn and checked slice (a Frame); the caller writes it."""
    f = Frame("fill_slice")
    f.draw()
    return f.check()


def main(out):
    build().write(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: fill_slice.py OUT.gds")
    exit_on_error(main, sys.argv[1])
