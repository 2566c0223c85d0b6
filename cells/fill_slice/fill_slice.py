"""fill_slice: the frame alone, with no device."""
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
