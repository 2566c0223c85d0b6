"""Check of the slice template tech/slice_template.toml (architecture, section 2).

    python -m layout.template_check [TEMPLATE]

Prints one line per problem, each naming the file and its key, and exits 1;
prints "template ok" and exits 0 when there is none. The checks are
layout/template.py's, against the kit's rules and CoreSite in build/rules.json.
"""

import sys
from pathlib import Path

from .errors import LayoutError
from .kit import Kit
from .template import TEMPLATE, problems


def main(argv):
    if len(argv) > 1:
        sys.stderr.write("usage: python -m layout.template_check [TEMPLATE]\n")
        return 2
    path = Path(argv[0]) if argv else TEMPLATE
    try:
        found = problems(path, Kit())
    except LayoutError as err:
        found = [str(err)]
    for p in found:
        print(f"{path}: {p}")
    if not found:
        print("template ok")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
