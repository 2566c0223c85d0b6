"""Characterise the slices at every corner of the specification and write
build/lib/slices_CORNER.lib.

    python -m char.characterise [--corner tt ...] [--jobs N]
        [--settings char/cells.toml] [--cell NAME ...] [--netlists build/extracted]
        [--lef build/lef] [--out build/lib] [--work build/char]

Each measurement is a fresh ngspice run on build/extracted/CELL.spice (the
netlist that `signoff extract` writes), in a run folder of its own under
build/char/CORNER/CELL/, one ngspice thread each, JOBS runs at a time. Also
writes build/char/CORNER.json, every figure as measured (the least pulse
widths and constraints before the margin too), for reading; nothing else
reads it. --netlists, --lef, --settings and --cell serve trial runs outside
the build (a schematic netlist, a reduced grid); `make` uses the defaults.
"""

import argparse
import json
import os
import re
import resource
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from char import leakage, pulse, setup_hold, shift, tbuf, toggle
from char.corners import read_corners
from char.deck import Bench
from char.errors import CharError, exit_on_error, read_toml
from char.liberty import write_library
from char.spice import shared_session

SETTINGS = Path("char/cells.toml")
KINDS = ("toggle", "shift", "tbuf", "physical")
# the keys each kind needs (char/README.md)
KEYS = {"toggle": ("clock", "state_net", "outputs"),
        "shift": ("clock", "shift_clock", "data", "mode", "mode_n", "state_net", "state_is",
                  "outputs", "count_side", "shift_side"),
        "tbuf": ("input", "enable", "output"),
        "physical": ()}


def read_settings(path=SETTINGS, grid_path=None, only=None):
    """(grid, cells) of the settings file PATH; GRID_PATH, a file with a [grid]
    table of its own, replaces its grid (tests/test_build.py's quick build);
    ONLY, a list of cell names, keeps those cells (each must be there)."""
    data = read_toml(path, "characterisation settings")
    grid_from = path
    if grid_path is not None:
        data["grid"] = read_toml(grid_path, "characterisation grid").get("grid", {})
        grid_from = grid_path
    grid = data.get("grid", {})
    for key in ("slew_ns", "load_pf", "width_slew_ns"):
        values = grid.get(key)
        if not values or any(not isinstance(v, (int, float)) or v <= 0 for v in values) \
                or values != sorted(set(values)):
            raise CharError(f"{grid_from}: [grid] {key} must be positive numbers in rising order")
    cells = data.get("cell", {})
    for name, s in cells.items():
        if s.get("kind") not in KINDS:
            raise CharError(f"{path}: cell {name}: kind must be one of {', '.join(KINDS)}")
        for key in KEYS[s["kind"]]:
            if key not in s:
                raise CharError(f"{path}: cell {name}: missing key {key}")
        if "outputs" in KEYS[s["kind"]] and (not isinstance(s["outputs"], dict) or sorted(
                s["outputs"].values()) not in (["IQ"], ["IQN"], ["IQ", "IQN"])):
            raise CharError(f"{path}: cell {name}: outputs must be IQ and/or IQN")
        if s["kind"] == "shift":
            check_shift(path, name, s)
    if only:
        missing = [c for c in only if c not in cells]
        if missing:
            raise CharError(f"{path}: no cell {', '.join(missing)}")
        cells = {name: s for name, s in cells.items() if name in only}
    return grid, cells


def check_shift(path, name, s):
    """A shift cell's settings: IQ among its outputs, state_is IQ or IQN, and
    side levels (0 or 1) only for pins that the mode leaves alone."""
    if "IQ" not in s["outputs"].values():
        raise CharError(f"{path}: cell {name}: a shift cell needs an output with function IQ")
    if s["state_is"] not in ("IQ", "IQN"):
        raise CharError(f"{path}: cell {name}: state_is must be IQ or IQN")
    pins = [s[k] for k in ("clock", "shift_clock", "data", "mode", "mode_n")]
    if len(set(pins)) != len(pins):
        raise CharError(f"{path}: cell {name}: clock, shift_clock, data, mode and mode_n must differ")
    for key, allowed in (("count_side", {s["shift_clock"], s["data"]}), ("shift_side", {s["clock"]})):
        side = s[key]
        if not isinstance(side, dict) or set(side) != allowed or any(v not in (0, 1) for v in side.values()):
            raise CharError(f"{path}: cell {name}: {key} must give {' and '.join(sorted(allowed))} "
                            f"a level, 0 or 1")


def lef_area(path, cell):
    """Width times height (um2) of MACRO CELL's SIZE in the LEF at PATH."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CharError(f"{path}: LEF of {cell} not found") from None
    m = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not m:
        raise CharError(f"{path}: no SIZE line for {cell}")
    return round(float(m.group(1)) * float(m.group(2)), 6)


def device_count(netlist):
    """Device lines (X or M) of an extracted netlist."""
    return sum(1 for l in Path(netlist).read_text(encoding="utf-8").splitlines()
               if l[:1].upper() in ("X", "M"))


# Each job is (runner, arguments); run_job runs one in a worker.
RUNNERS = {"arc": toggle.measure_point, "pulse": pulse.least_width, "leakage": leakage.measure_leakage,
           "shift_arc": shift.measure_shift_point, "pins": shift.measure_pins, "mode": shift.measure_mode,
           "constraint": setup_hold.least_time, "shift_leakage": shift.measure_leakage,
           "tbuf_arc": tbuf.measure_arc, "tbuf_enable": tbuf.measure_enable,
           "tbuf_disable": tbuf.measure_disable, "tbuf_zcap": tbuf.off_capacitance,
           "tbuf_leakage": tbuf.measure_leakage}


def run_job(job):
    kind, args = job
    if kind not in RUNNERS:
        raise CharError(f"unknown job {kind}")
    return RUNNERS[kind](*args)


def run_task(jobs):
    """Run JOBS in turn with one ngspice session (char/spice.py) for them
    all: a bisection's tries, or the points of a table row. Returns their
    results and the CPU seconds of the ngspice runs."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with shared_session(jobs[0][1][0].pdk_root):
        results = [run_job(job) for job in jobs]
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return results, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


def run_tasks(task_list, jobs_n, what):
    """Run every task of TASK_LIST (a list of jobs) in a pool of JOBS_N
    workers; prints tasks done of planned and, at the end, the ngspice CPU
    by kind of job. Returns each task's results, in order."""
    results, cpu = [None] * len(task_list), {}
    every = max(1, len(task_list) // 20)
    with ProcessPoolExecutor(max_workers=jobs_n) as pool:
        futures = {pool.submit(run_task, jobs): n for n, jobs in enumerate(task_list)}
        try:
            for done, future in enumerate(as_completed(futures), 1):
                n = futures[future]
                results[n], seconds = future.result()
                kind = task_list[n][0][0]
                cpu[kind] = cpu.get(kind, 0.0) + seconds
                if done % every == 0 or done == len(task_list):
                    print(f"{what}: {done} of {len(task_list)} tasks done", flush=True)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    print(f"{what}: ngspice CPU {sum(cpu.values()) / 60:.1f} min; by job: "
          + ", ".join(f"{kind} {seconds / 60:.1f}" for kind, seconds in sorted(cpu.items())), flush=True)
    return results


def tasks(every):
    """The keys of EVERY (key -> job) in pool tasks, longest first: each
    bisection and leakage run alone, and the points of one table row (keys
    that differ only in their last index, the load or the level) together."""
    groups = {}
    for key, (kind, _) in every.items():
        groups.setdefault(key if kind in LONGEST else key[:-1] + (kind,), []).append(key)
    return sorted(groups.values(), key=lambda keys: every[keys[0]][0] not in LONGEST)


def toggle_jobs(bench, settings, grid, work):
    slews, loads = grid["slew_ns"], grid["load_pf"]
    jobs = {}
    # the pulse widths first: their bisections are the longest jobs
    loads_min = {out: loads[0] for out in settings["outputs"]}
    for i, s in enumerate(grid["width_slew_ns"]):
        for high in (True, False):
            name = f"pulse_{'high' if high else 'low'}_s{i}"
            jobs[("pulse", high, i)] = ("pulse", (bench, settings, s, high, loads_min, work / name))
    for out in settings["outputs"]:
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                jobs[("arc", out, i, j)] = ("arc", (bench, settings, s, c, out,
                                                    work / f"arc_{out}_s{i}_c{j}"))
    jobs[("leakage",)] = ("leakage", (bench, settings, work / "leakage"))
    return jobs


def toggle_results(settings, grid, done):
    """The Liberty figures of a toggle cell from its finished jobs."""
    slews, loads = grid["slew_ns"], grid["load_pf"]
    tables = {}
    for out in settings["outputs"]:
        tables[out] = {key: [[done[("arc", out, i, j)][key] for j in range(len(loads))]
                             for i in range(len(slews))]
                       for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall",
                                   "energy_rise", "energy_fall")}
    first = next(iter(settings["outputs"]))
    # Clock pin: the falling edge's energy and the charge over swing at the
    # least load; capacitance at the third slew, the state that draws more.
    fall_energy = {str(state): [done[("arc", first, i, 0)]["clock_fall_energy"][state]
                                for i in range(len(slews))] for state in (1, 0)}
    at = done[("arc", first, min(2, len(slews) - 1), 0)]
    clock_cap = {"rise": pulse.worst(at["clock_cap_rise"]), "fall": pulse.worst(at["clock_cap_fall"])}
    least = {kind: [done[("pulse", high, i)] for i in range(len(grid["width_slew_ns"]))]
             for kind, high in (("high", True), ("low", False))}
    width = {kind: [pulse.liberty_width(w) for w in least[kind]] for kind in least}
    return {"tables": tables, "clock_fall_energy": fall_energy, "clock_cap": clock_cap,
            "least_pulse_width": least, "pulse_width": width,
            "leakage": done[("leakage",)]}


JOBS = {"toggle": toggle_jobs, "shift": shift.jobs, "tbuf": tbuf.jobs}
LONGEST = ("constraint", "pulse", "shift_leakage", "leakage")
RESULTS = {"toggle": toggle_results, "shift": shift.results, "tbuf": tbuf.results}


def characterise(corners, grid, cells, jobs_n, pdk_root, out_dir, work_dir,
                 netlists="build/extracted", lefs="build/lef"):
    every = {}
    for corner in corners:
        for name, settings in cells.items():
            if settings["kind"] not in JOBS:
                continue
            bench = Bench(name, Path(netlists) / f"{name}.spice", corner, pdk_root)
            work = Path(work_dir) / corner.name / name
            for key, job in JOBS[settings["kind"]](bench, settings, grid, work).items():
                every[(corner.name, name) + key] = job
    # the bisections of every corner and cell first: they are the longest jobs
    groups = tasks(every)
    values = run_tasks([[every[k] for k in keys] for keys in groups], jobs_n, "characterise")
    done = {k: v for keys, row in zip(groups, values) for k, v in zip(keys, row)}
    for corner in corners:
        results = {}
        for name, settings in cells.items():
            netlist = Path(netlists) / f"{name}.spice"
            Bench(name, netlist, corner, pdk_root)       # the netlist exists and holds the cell
            area = lef_area(Path(lefs) / f"{name}.lef", name)
            if settings["kind"] == "physical":
                if device_count(netlist) != 0:
                    raise CharError(f"{netlist}: {name} has devices but kind physical in {SETTINGS}")
                results[name] = {"area": area, "leakage": 0.0}   # no device, no leakage path
                continue
            mine = {k[2:]: v for k, v in done.items() if k[:2] == (corner.name, name)}
            results[name] = {"area": area, **RESULTS[settings["kind"]](settings, grid, mine)}
        write_outputs(corner, grid, cells, results, out_dir, work_dir)


def write_outputs(corner, grid, cells, results, out_dir, work_dir):
    out = Path(out_dir) / f"{corner.lib_name}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    text = write_library(corner, grid, cells, results)
    tmp = out.with_suffix(".lib.tmp")
    tmp.write_text(text)
    tmp.replace(out)
    # JSON keys are strings: a toggle's leakage key (clock, state) becomes "clock,state"
    def plain(key):
        return ",".join(map(str, key)) if isinstance(key, tuple) else key
    record = {name: {k: ({plain(key): x for key, x in v.items()} if k == "leakage" and isinstance(v, dict)
                         else v) for k, v in r.items()} for name, r in results.items()}
    Path(work_dir, f"{corner.name}.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    print(f"wrote {out}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append", help="a corner of the specification (default: all)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    ap.add_argument("--out", default="build/lib")
    ap.add_argument("--work", default="build/char")
    ap.add_argument("--settings", default=str(SETTINGS))
    ap.add_argument("--grid", help="a file whose [grid] replaces the settings' grid")
    ap.add_argument("--cell", action="append", help="a cell of the settings (default: all)")
    ap.add_argument("--netlists", default="build/extracted")
    ap.add_argument("--lef", default="build/lef")
    args = ap.parse_args(argv)
    all_corners = read_corners()
    names = args.corner or list(all_corners)
    unknown = [n for n in names if n not in all_corners]
    if unknown:
        raise CharError(f"no corner {', '.join(unknown)} in the specification ({', '.join(all_corners)})")
    grid, cells = read_settings(args.settings, args.grid, args.cell)
    Path(args.work).mkdir(parents=True, exist_ok=True)
    characterise([all_corners[n] for n in names], grid, cells, max(1, args.jobs),
                 args.pdk_root, args.out, args.work, args.netlists, args.lef)


if __name__ == "__main__":
    exit_on_error(main)
