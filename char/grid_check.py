"""Check the grid of char/cells.toml between its points: at the centre of
every grid cell, a fresh ngspice run of each delay arc (a toggle's clock to
its outputs; cnt_sh's count and shift clocks to theirs; col_tbuf's A to Z
and its enable to Z) against the Liberty table interpolated as STA tools do
(bilinear in slew and load).

    python -m char.grid_check [--corner tt ...] [--jobs N] [--settings ...]
        [--cell NAME ...] [--netlists build/extracted] [--lib build/lib]

Bar (signoff's arcs limits): within ARC_PCT % of ngspice or ARC_PS ps,
whichever is more. Writes build/char/grid_check_CORNER.txt, one line a
point, and exits 1 if any point misses.
"""

import argparse
import os
from pathlib import Path

from char import shift
from char.corners import read_corners
from char.deck import Bench
from char.errors import CharError, exit_on_error
from char.characterise import SETTINGS, read_settings, run_tasks
from char.liberty_read import numbers, read

ARC_PCT = 5.0
ARC_PS = 2.0
TABLES = {"cell_rise": "delay_rise", "cell_fall": "delay_fall",
          "rise_transition": "slew_rise", "fall_transition": "slew_fall"}


def within(table_ns, ngspice_ns):
    """Whether a table value is within the bar of the ngspice value."""
    return abs(table_ns - ngspice_ns) <= max(ARC_PCT / 100 * abs(ngspice_ns), ARC_PS / 1000)


def bracket(index, x):
    """(k, share) with index[k] <= x <= index[k+1]; CharError off the table."""
    for k in range(len(index) - 1):
        if index[k] <= x <= index[k + 1]:
            return k, (x - index[k]) / (index[k + 1] - index[k])
    raise CharError(f"{x:g} lies outside the index {index}")


def interpolate_1d(index, values, x):
    """Linear value of the 1-D table VALUES at X."""
    i, a = bracket(index, x)
    return (1 - a) * values[i] + a * values[i + 1]


def interpolate(index_1, index_2, rows, x, y):
    """Bilinear value of the table ROWS at (X, Y)."""
    i, a = bracket(index_1, x)
    j, b = bracket(index_2, y)
    return ((1 - a) * (1 - b) * rows[i][j] + a * (1 - b) * rows[i + 1][j]
            + (1 - a) * b * rows[i][j + 1] + a * b * rows[i + 1][j + 1])


EDGE_TYPES = ("rising_edge", "falling_edge")


def arc_tables(lib, cell, pin, related=None, types=EDGE_TYPES):
    """{table kind: (index_1, index_2, rows)} of PIN's arc of one of TYPES
    in CELL, from RELATED if given."""
    c = lib.one("cell", cell, where="Liberty")
    p = c.one("pin", pin, where=f"cell {cell}")
    timing = [t for t in p.find("timing") if t.attrs.get("timing_type", "combinational") in types
              and related in (None, t.attrs.get("related_pin"))]
    if len(timing) != 1:
        raise CharError(f"cell {cell} pin {pin}: {len(timing)} {' or '.join(types)} arcs"
                        f"{f' from {related}' if related else ''}, not one")
    out = {}
    for kind in TABLES:
        t = timing[0].one(kind, where=f"cell {cell} pin {pin}")
        out[kind] = (numbers(t.attrs["index_1"]), numbers(t.attrs["index_2"]),
                     [numbers([r]) for r in t.attrs["values"]])
    return out


def centres(index):
    return [(a + b) / 2 for a, b in zip(index, index[1:])]


def arcs_of(name, settings):
    """(related pin, output, timing types, runner, settings for the runner,
    whether the runner takes the output) of each arc the check runs."""
    kind = settings["kind"]
    if kind == "toggle":
        return [(settings["clock"], out, EDGE_TYPES, "arc", settings, True) for out in settings["outputs"]]
    if kind == "shift":
        return ([(settings["clock"], out, EDGE_TYPES, "arc", shift.count_view(settings), True)
                 for out in settings["outputs"]]
                + [(settings["shift_clock"], out, EDGE_TYPES, "shift_arc", settings, True)
                   for out in settings["outputs"]])
    if kind == "tbuf":
        z = settings["output"]
        return [(settings["input"], z, ("combinational",), "tbuf_arc", settings, False),
                (settings["enable"], z, ("three_state_enable",), "tbuf_enable", settings, False)]
    return []


def check_corner(corner, cells, grid, pdk_root, jobs_n, work, netlists="build/extracted", libs="build/lib"):
    lib_path = Path(libs) / f"{corner.lib_name}.lib"
    lib = read(lib_path)
    rows, where = [], []
    for name, settings in cells.items():
        arcs = arcs_of(name, settings)
        if not arcs:
            continue
        bench = Bench(name, Path(netlists) / f"{name}.spice", corner, pdk_root)
        for related, out, types, runner, view, takes_out in arcs:
            tables = arc_tables(lib, name, out, related, types)
            for i, s in enumerate(centres(grid["slew_ns"])):
                # one task a row of loads: its runs share an ngspice session
                rows.append([])
                for j, c in enumerate(centres(grid["load_pf"])):
                    folder = Path(work) / corner.name / name / f"mid_{related}_{out}_s{i}_c{j}"
                    args = (bench, view, s, c) + ((out,) if takes_out else ()) + (folder,)
                    rows[-1].append((runner, args))
                    where.append((name, f"{related}->{out}", s, c, tables))
    measured = [m for row in run_tasks(rows, jobs_n, f"grid check {corner.name}") for m in row]
    lines, misses = [], 0
    for (name, arc, s, c, tables), m in zip(where, measured):
        for kind, key in TABLES.items():
            table = interpolate(*tables[kind], s, c)
            ok = within(table, m[key])
            misses += not ok
            lines.append(f"{'ok  ' if ok else 'MISS'} {name} {arc} {kind} slew {s:.4g} ns load "
                         f"{c * 1e3:.4g} fF: table {table * 1e3:.2f} ps, ngspice {m[key] * 1e3:.2f} ps")
    report = Path(work) / f"grid_check_{corner.name}.txt"
    head = (f"# {lib_path}: {len(lines)} table values at grid-cell centres against fresh ngspice "
            f"runs (char/grid_check.py); bar {ARC_PCT:g} % or {ARC_PS:g} ps; misses: {misses}\n")
    report.write_text(head + "\n".join(lines) + "\n")
    print(head.strip())
    return misses


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    ap.add_argument("--work", default="build/char")
    ap.add_argument("--settings", default=str(SETTINGS))
    ap.add_argument("--grid", help="a file whose [grid] replaces the settings' grid")
    ap.add_argument("--cell", action="append", help="a cell of the settings (default: all)")
    ap.add_argument("--netlists", default="build/extracted")
    ap.add_argument("--lib", default="build/lib")
    args = ap.parse_args(argv)
    corners = read_corners()
    grid, cells = read_settings(args.settings, args.grid, args.cell)
    names = args.corner or list(corners)
    misses = sum(check_corner(corners[n], cells, grid, args.pdk_root, max(1, args.jobs), args.work,
                              args.netlists, args.lib) for n in names)
    if misses:
        raise CharError(f"{misses} table values miss the bar between grid points "
                        f"(build/char/grid_check_*.txt): add index points")


if __name__ == "__main__":
    exit_on_error(main)
