"""The one exception of the layout code, and how a script's main ends on it.

Library code raises LayoutError with a message that names the file, key,
cell or net at fault; only a script's main turns it into exit 1.
"""

import sys


class LayoutError(Exception):
    """A bad input or a layout that cannot be drawn; the message says which."""


def exit_on_error(fn, *args):
    """Run FN(*ARGS); a LayoutError ends the process with exit 1 and its message."""
    try:
        return fn(*args)
    except LayoutError as err:
        sys.stderr.write(f"error: {err}\n")
        raise SystemExit(1) from None
