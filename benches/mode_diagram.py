"""cnt_sh mode-change timing diagram for the datasheet."""

import argparse
import hashlib
import os
import subprocess
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from char.corners import read_corners                   # noqa: E402
from char.errors import CharError, exit_on_error        # noqa: E402
from char.spice import run_deck                          # noqa: E402

BENCH = REPO / "benches/mode_sh4.sp"
SCHEMATIC = REPO / "cells/cnt_sh/cnt_sh.spice"
LIMITS = REPO / "signoff/slices.limits.toml"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STEP_S = 100e-12                 # one column of the drawing
SIGNALS = [("LOAD", "load"), ("LOADN", "loadn"), ("SCK", "sck"), ("D", "d"), ("CI0", "ci0"),
           ("K0", "x0.k"), ("K1", "x1.k"), ("K2", "x2.k"), ("K3", "x3.k"),
           ("Q0", "q0"), ("Q1", "q1"), ("Q2", "q2"), ("Q3", "q3")]
TIMES = ["tlf", "tlr", "tsf", "trb", "trm", "tra", "tstop"]
WORDS = ["word_before", "word_mid", "word_after", "sh4_bit_errors"]
# each bit's lowest clock level from 200 ps before LOAD falls to 600 ps after
K_DIP = [f".meas tran kmin{k} min v(x{k}.k) from={{tlf-0.2n}} to={{tlf+0.6n}}" for k in range(4)]
# the protocol kept and broken from 0xA, and broken from 0x0 (quoted in the text)
KEPT = {"word": 10, "load_skew_ps": 100, "protocol": 1, "ci0": 0, "ci_idle": 0}
BROKEN = {"word": 10, "load_skew_ps": 0, "protocol": 0, "ci0": 0, "ci_idle": 0}
BROKEN_0 = {"word": 0, "load_skew_ps": 0, "protocol": 0, "ci0": 0, "ci_idle": 0}


def compose(deck_text, corner, pdk_root, params, extra=(), cells=(SCHEMATIC,), temp=None):
    """The deck as signoff runs it: a title, CORNER's models, temperature
    (TEMP in C, else the corner's) and vdd, the cells' netlists and the kit's
    standard cells, the deck's body, EXTRA lines, then PARAMS after the
    deck's own defaults (the last .param wins, as in signoff's runs)."""
    lines = deck_text.splitlines()
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not lines or not ends:
        raise CharError("deck has no .end line (garbled or cut short)")
    temp = corner.temp if temp is None else temp
    head = [f"* {lines[0].lstrip('* ')} (schematic, {corner.name}, benches/mode_diagram.py)",
            *corner.model_lines(pdk_root), f".temp {temp:g}", f".param vdd={corner.vdd:g}"]
    for cell in [*cells, Path(pdk_root) / STDCELL]:
        if not Path(cell).is_file():
            raise CharError(f"{cell}: netlist not found")
        head.append(f".include {Path(cell).resolve()}")
    tail = [f".param {name}={value:g}" for name, value in params.items()]
    return "\n".join(head + lines[1:ends[-1]] + list(extra) + tail + [".end"]) + "\n"


def run_schematic(folder, params, wanted, corner="tt", extra=(), deck=BENCH,
                  cells=(SCHEMATIC,), pdk_root=os.environ.get("PDK_ROOT", "/opt/pdk"), temp=None):
    """Run DECK on the schematics CELLS at CORNER (a corner of the locked
    limits file; TEMP in C in place of its own) with PARAMS; the measurements
    WANTED, by name. CharError for a missing file, an ngspice error or a
    measurement that did not come out."""
    corners = read_corners(LIMITS)
    if corner not in corners:
        raise CharError(f"{LIMITS}: no corner {corner}")
    deck = Path(deck)
    if not deck.is_file():
        raise CharError(f"{deck}: deck not found")
    text = compose(deck.read_text(encoding="utf-8"), corners[corner], pdk_root, params, extra,
                   cells, temp)
    return run_deck(folder, text, wanted, pdk_root)


def level(v, vdd):
    return "H" if v > 0.8 * vdd else "L" if v < 0.2 * vdd else "M"


def trace(values, vdd):
    """One signal's row: _ low, ‾ high, - between, / and \\ for a crossing
    between two samples."""
    out, before = [], None
    for v in values:
        now = level(v, vdd)
        if before == "L" and now == "H":
            out.append("/")
        elif before == "H" and now == "L":
            out.append("\\")
        else:
            out.append({"H": "‾", "L": "_", "M": "-"}[now])
        before = now
    return "".join(out)


def sample(folder, params, corner, pdk_root):
    """The times of the deck's events, its words, and every signal sampled
    each STEP_S from 0 to tstop (two runs: the times, then the samples)."""
    probe = [f".meas tran {t}_s param='{t}'" for t in TIMES]
    times = run_schematic(Path(folder) / "times", params, [f"{t}_s" for t in TIMES], corner,
                          probe, pdk_root=pdk_root)
    times = {t: times[f"{t}_s"] for t in TIMES}
    count = int((times["tstop"] - STEP_S / 2) / STEP_S) + 1     # samples before tstop
    lines = [f".meas tran s_{i}_{j} find v({node}) at={j * STEP_S:.4g}"
             for i, (_, node) in enumerate(SIGNALS) for j in range(count)]
    wanted = [f"s_{i}_{j}" for i in range(len(SIGNALS)) for j in range(count)]
    kmin = [f"kmin{k}" for k in range(4)]
    got = run_schematic(Path(folder) / "samples", params, wanted + WORDS + kmin, corner,
                        lines + K_DIP, pdk_root=pdk_root)
    rows = {name: [got[f"s_{i}_{j}"] for j in range(count)] for i, (name, _) in enumerate(SIGNALS)}
    return times, rows, {w: got[w] for w in WORDS + kmin}


def drawing(times, rows, vdd):
    """The monospace block: a time axis in ns, one row per signal, a row
    marking the reads (b before LOAD falls, m in count mode, a after)."""
    count = len(next(iter(rows.values())))
    axis = "".join(f"{j // 10:<10d}"[:10] for j in range(0, count, 10))[:count]
    ticks = "".join("|" if j % 10 == 0 else " " for j in range(count))
    reads = [" "] * count
    for mark, t in (("b", "trb"), ("m", "trm"), ("a", "tra")):
        reads[min(count - 1, round(times[t] / STEP_S))] = mark
    width = max(len(name) for name in rows) + 2
    out = [f"{'ns':<{width}}{axis}", f"{'':<{width}}{ticks}"]
    out += [f"{name:<{width}}{trace(values, vdd)}" for name, values in rows.items()]
    out.append(f"{'reads':<{width}}{''.join(reads)}")
    return "\n".join(line.rstrip() for line in out)


def k_edges(times, rows, vdd):
    """For each bit, whether its clock K rose at LOAD's fall or at its rise:
    K below 20 % of vdd 100 ps before the edge and above 80 % 500 ps after."""
    rose = {}
    for edge in ("tlf", "tlr"):
        j0 = round(times[edge] / STEP_S) - 1
        j1 = round(times[edge] / STEP_S) + 5
        rose[edge] = [k for k in range(4) if level(rows[f"K{k}"][j0], vdd) == "L"
                      and level(rows[f"K{k}"][j1], vdd) == "H"]
    return rose


def describe(params, times, words, rose):
    skew = params["load_skew_ps"]
    sck = "high" if params["protocol"] else "low"
    bits = lambda ks: ", ".join(str(k) for k in ks) or "none"     # noqa: E731
    return (f"word 0x{params['word']:X} shifted in, LOADN's driver input {skew:+g} ps from "
            f"LOAD's complement, CI0 held {'high' if params['ci0'] else 'low'}, the idle bits' CI "
            f"{'high' if params['ci_idle'] else 'low'}, SCK {sck} as LOAD falls "
            f"at {times['tlf'] * 1e9:g} ns, low as it rises at {times['tlr'] * 1e9:g} ns (times at "
            f"the drivers' inputs). "
            f"Read: 0x{int(words['word_before']):X} before (b), 0x{int(words['word_mid']):X} "
            f"in count mode (m), 0x{int(words['word_after']):X} after (a); "
            f"sh4_bit_errors = {int(words['sh4_bit_errors'])}. Bits whose clock K rose within "
            f"500 ps of LOAD's fall: {bits(rose['tlf'])}; of its rise: {bits(rose['tlr'])}. "
            f"Lowest K from 200 ps before LOAD falls to 600 ps after, bits 0 to 3: "
            + ", ".join(f"{round(words[f'kmin{k}'], 2) + 0.0:.2f}" for k in range(4)) + " V.")


def digest(path):
    """The first 12 hex digits of PATH's sha256: names the run's inputs, and
    keeps the file the same for the same inputs (no date in it)."""
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def ngspice_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    for line in done.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").split(":")[0].strip()
    raise CharError("ngspice -v printed no version")


def write(out, corner, pdk_root):
    vdd = read_corners(LIMITS)[corner].vdd
    runs = []
    with tempfile.TemporaryDirectory(prefix="mode_diagram.") as tmp:
        for name, params in (("kept", KEPT), ("broken", BROKEN), ("broken_0", BROKEN_0)):
            times, rows, words = sample(Path(tmp) / name, params, corner, pdk_root)
            runs.append((params, times, rows, words, k_edges(times, rows, vdd)))
    source = (f"Generated by benches/mode_diagram.py; do not edit. Runs: benches/mode_sh4.sp "
              f"(sha256 {digest(BENCH)}) on the schematic cells/cnt_sh/cnt_sh.spice (sha256 "
              f"{digest(SCHEMATIC)}) and the kit's standard-cell schematics (the column's "
              f"drivers) at {corner} ({vdd:g} V), {ngspice_version()}. Columns are "
              f"{STEP_S * 1e12:g} ps apart; _ below 20 % of vdd, ‾ above 80 %, - between; K0..K3 "
              f"are the bits' selected clocks (inner nodes).")
    kept, broken, broken_0 = runs
    text = ["# cnt_sh mode change: timing", "", source, "",
            "## Protocol kept: SCK high as LOAD falls, low as LOAD rises", "",
            describe(kept[0], kept[1], kept[3], kept[4]), "",
            "```", drawing(kept[1], kept[2], vdd), "```", "",
            "## Protocol broken: SCK low as LOAD falls (not allowed)", "",
            describe(broken[0], broken[1], broken[3], broken[4]), "",
            "```", drawing(broken[1], broken[2], vdd), "```", "",
            "From 0x0: " + describe(broken_0[0], broken_0[1], broken_0[3], broken_0[4]), "",
            "So, with SCK low as LOAD falls, each bit whose CI is high sees its clock K rise "
            "and takes the D it sees then (Q of the bit below) rather than its own QN, and a "
            "bit that so falls from 1 to 0 clocks the bit above it in count mode. From 0x0 "
            f"the word read back 0x{int(broken_0[3]['word_after']):X}, although bits "
            f"{', '.join(str(k) for k in broken_0[4]['tlf']) or 'none'} were clocked.", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text), encoding="utf-8")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args()
    exit_on_error(write, args.out, args.corner, args.pdk_root)


if __name__ == "__main__":
    main()
