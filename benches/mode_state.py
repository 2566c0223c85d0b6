"""cnt_sh's state node at LOAD's edges, from signoff's mode4 runs at one corner."""

import argparse
import csv
import io
import subprocess
import sys
from datetime import date
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from benches.chain import git_state                # noqa: E402
from char.errors import CharError, exit_on_error  # noqa: E402

# row -> the direction it measures
ROWS = {"mode_state_sh4": "toward", "mode_kick_sh4": "away"}
VALUES = Path("build/signoff/slices.sim.mode4/spec/values.csv")
RECORD = Path("doc/mode_state.toml")


def worst(text, where="values.csv"):
    """{direction: (largest % of VDD, the run's parameters)} from signoff's
    values.csv; every row of ROWS must be there, from the extracted netlist
    (signoff names it "layout")."""
    found = {}
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
        raise CharError(f"{where}: no row, where, value and netlist columns")
    for line in reader:
        if line["row"] not in ROWS:
            continue
        if line["netlist"] != "layout":
            raise CharError(f"{where}: {line['row']} at {line['where']} is from the {line['netlist']} netlist")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise CharError(f"{where}: {line['row']} at {line['where']}: {line['value']!r} is no number") from None
        direction = ROWS[line["row"]]
        if direction not in found or value > found[direction][0]:
            found[direction] = (value, line["where"])
    missing = [row for row, direction in ROWS.items() if direction not in found]
    if missing:
        raise CharError(f"{where}: no value of {', '.join(missing)}")
    return found


def record(found, corner, commit, dirty, day):
    lines = ["# Written by `make mode-state` (benches/mode_state.py from `signoff sim signoff/slices.toml mode4`)",
             "",
             f'commit = "{commit}"',
             f"dirty = {'true' if dirty else 'false'}",
             f'date = "{day}"',
             f'corner = "{corner}"']
    for direction in ("toward", "away"):
        value, where = found[direction]
        lines += ["", f"[{direction}]", f"pct = {value:.2f}", f'where = "{where}"']
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="ss")
    args = ap.parse_args(argv)
    commit, dirty = git_state()
    done = subprocess.run(["signoff", "sim", "signoff/slices.toml", "mode4", "--corner", args.corner], cwd=REPO)
    if done.returncode != 0:
        raise CharError(f"signoff sim mode4 exited {done.returncode}")
    path = REPO / VALUES
    if not path.is_file():
        raise CharError(f"{VALUES}: not written by signoff sim")
    found = worst(path.read_text(), str(VALUES))
    (REPO / RECORD).write_text(record(found, args.corner, commit, dirty, date.today().isoformat()))
    print(f"wrote {RECORD}: toward {found['toward'][0]:.2f} %, away {found['away'][0]:.2f} % of VDD at {args.corner}")


if __name__ == "__main__":
    exit_on_error(main)
