"""Setup and hold of a data pin to its rising clock (cnt_sh's D to SCK in
shift mode), by bisection on fresh runs.

One try: the bit starts in a state, the data pin at its old level; the
clock rises once, and the data pin moves to its new level with its 50 %
point SETUP ns before the clock's 50 % point, or HOLD ns after it. The try
works if every output ends within 10 % of the rail that the right value
gives: the new level for setup, the old one for hold. The start state is
the one in which the right value switches the outputs (the first case that
signoff's arcs check tries): the old level for setup, the new one for hold.

The least time that works is found to RESOLUTION (the greater of 1 ps and 2 %
of it); its Liberty figure is that plus MARGIN - 1 of its size, up to a
whole ps (char/pulse.py's margin), so that signoff's arcs check finds the
cell working at the figure and disturbed 30 % short of it.
"""

import math

from char.deck import STEP_NS, fixed_sources, pwl, ramp_time, state_ic
from char.errors import CharError
from char.pulse import MARGIN
from char.spice import run_deck

T_FIRST = 0.3          # ns of rest after power-up before the first edge
SETTLE = 2.0           # ns after the last edge before the outputs are read
WIDEN = 5              # the bracket's ends are pushed out at most 5 times
MOST_STEPS = 14        # bisection steps at most
FIRST_HI_NS = 0.15     # ns past the two ramps: the first trial end that should work
RESOLUTION_PS = 1.0
RESOLUTION_SHARE = 0.02


def try_deck(bench, cell, kind, edge, d_slew, clk_slew, t):
    """Deck text of one try: KIND setup or hold, the data pin going to EDGE
    (1: rising); T ns between the 50 % points; returns deck, names, expected
    levels (0 or 1) of each output."""
    vdd = bench.corner.vdd
    rd, rc = ramp_time(d_slew), ramp_time(clk_slew)
    old, new = 1 - edge, edge
    state = old if kind == "setup" else new
    right = new if kind == "setup" else old
    # 50 % points: the clock's at t_c, the data's at t_c - t (setup) or t_c + t (hold)
    offset = -t if kind == "setup" else t
    t_c = T_FIRST + max(rc, rd) / 2 + max(0.0, -offset)
    t_d = t_c + offset
    clk = [(0.0, 0.0), (t_c - rc / 2, 0.0), (t_c + rc / 2, vdd)]
    data = [(0.0, old * vdd), (t_d - rd / 2, old * vdd), (t_d + rd / 2, new * vdd)]
    end = max(t_c + rc / 2, t_d + rd / 2) + SETTLE
    lines = [f"v{cell['clock'].lower()} {cell['clock'].lower()} 0 {pwl(clk)}",
             f"v{cell['data'].lower()} {cell['data'].lower()} 0 {pwl(data)}",
             state_ic(cell, state, vdd)] + fixed_sources(vdd, cell.get("fixed", {}))
    lines += [f"cload_{p.lower()} {p.lower()} 0 {cell['load_pf'] * 1e3:.6g}f" for p in cell["outputs"]]
    meas = [f".meas tran v_{p.lower()} find v({p.lower()}) at={end:.6g}n" for p in cell["outputs"]]
    expect = {p: right if f == "IQ" else 1 - right for p, f in cell["outputs"].items()}
    title = (f"{kind} of {cell['data']} {'rising' if edge else 'falling'} to {cell['clock']}: "
             f"{t * 1e3:.2f} ps, slews {d_slew:g} and {clk_slew:g} ns")
    deck = bench.deck(title, lines, end + 0.05, STEP_NS, meas)
    return deck, [f"v_{p.lower()}" for p in cell["outputs"]], expect


def works(bench, cell, kind, edge, d_slew, clk_slew, t, folder):
    deck, names, expect = try_deck(bench, cell, kind, edge, d_slew, clk_slew, t)
    r = run_deck(folder, deck, names, bench.pdk_root)
    vdd = bench.corner.vdd
    return all(abs(r[f"v_{p.lower()}"] - level * vdd) <= 0.1 * vdd for p, level in expect.items())


def least_time(bench, cell, kind, edge, d_slew, clk_slew, folder):
    """The least setup or hold time (ns, may be negative) that works;
    CharError if no bracket is found (a time that works and one that fails).
    An end of the bracket is tried only when the bisection ends on it
    untried, and pushed out if it is wrong; the times tried are those of a
    bisection whose ends were tried first, two runs fewer."""
    span = (ramp_time(d_slew) + ramp_time(clk_slew)) / 2
    hi, lo = FIRST_HI_NS + span, -span
    args = (bench, cell, kind, edge, d_slew, clk_slew)
    hi_works = lo_fails = False
    pushed = {"hi": 0, "lo": 0}
    while True:
        top, bottom = hi, lo
        for _ in range(MOST_STEPS):
            if top - bottom <= max(RESOLUTION_PS / 1000, RESOLUTION_SHARE * abs(top)):
                break
            mid = (bottom + top) / 2
            if works(*args, mid, folder):
                top = mid
            else:
                bottom = mid
        if top == hi and not hi_works:
            if works(*args, hi, folder):
                hi_works = True
            else:
                pushed["hi"] += 1
                if pushed["hi"] > WIDEN:
                    raise CharError(f"{folder}: {bench.cell} fails its {kind} up to {hi:g} ns "
                                    f"(data slew {d_slew:g}, clock slew {clk_slew:g} ns): no {kind} time found")
                hi += 2 * (hi - lo)
                continue
        if bottom == lo and not lo_fails:
            if not works(*args, lo, folder):
                lo_fails = True
            else:
                pushed["lo"] += 1
                if pushed["lo"] > WIDEN:
                    raise CharError(f"{folder}: {bench.cell} still stores right with a {kind} of {lo:g} ns: "
                                    f"no failing end for the bisection")
                lo -= 2 * (hi - lo)
                continue
        return top


def liberty_time(least_ns):
    """Liberty figure (ns): the least time moved by MARGIN - 1 of its size
    toward the safe side, up to a whole ps."""
    return math.ceil((least_ns + (MARGIN - 1) * abs(least_ns)) * 1000 - 1e-9) / 1000
