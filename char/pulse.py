"""Minimum pulse widths of a toggle bit's clock, by bisection on fresh runs.

A high pulse of width w (between its 50 % points) from state s must take the
bit to !s, and a full clock cycle after it back to s; a low pulse of width w
between two rising edges must take the bit from !s back to s, and a full
cycle after it to !s again. The least width that works from both states
times MARGIN is the Liberty figure: signoff's arcs check wants the cell to
work at the figure and to be disturbed 30 % short of it.

A clock that takes data (cnt_sh's SCK, settings key `data`) is tried the same
way, with the data pin set before each rising edge to the level that the
toggle would take: the complement of the state, changed DATA_LEAD_NS ns
before the edge or DATA_LAG_NS ns after the one before.
"""

import math
from pathlib import Path

from char.deck import STEP_NS, fixed_sources, pulse_pwl, pwl, ramp_time, state_ic
from char.errors import CharError
from char.spice import run_deck

MARGIN = 1.15          # Liberty width over the least width that worked
FIRST_TRY_NS = 0.2     # first upper end of the bisection, plus the clock's ramp
DOUBLINGS = 5          # upper end doubled at most 5 times
STEPS = 8              # bisection steps: to the upper end / 256 (0.4 %)
T_FIRST = 0.3          # ns of rest after power-up
SETTLE = 2.0           # ns for the bit to settle after an edge
DATA_LAG_NS = 1.0      # ns after a rising edge at which the data pin may change
DATA_LEAD_NS = 1.0     # ns before a rising edge by which it has changed


def pulse_deck(bench, cell, slew, width, high, state, loads_pf):
    """Deck text of one try: a HIGH (or low) clock pulse of WIDTH ns at SLEW
    ns from STATE; returns the deck, the measurement names and the expected
    output levels (share of vdd) of the first output at those two times."""
    vdd = bench.corner.vdd
    ramp = ramp_time(slew)
    clock = cell["clock"].lower()
    out, function = next(iter(cell["outputs"].items()))
    data = cell.get("data")
    # the data pin's level before each rising edge: what the toggle takes
    data_points = [(0.0, (1 - state) * vdd)]
    if high:
        t0 = T_FIRST
        points = [(0.0, 0.0)] + pulse_pwl(vdd, t0, width, ramp, high=True)
        after_pulse = 1 - state
    else:
        # a normal rising edge first (state -> !state), then the low pulse
        t_up = T_FIRST
        t0 = t_up + ramp + SETTLE
        points = [(0.0, 0.0), (t_up, 0.0), (t_up + ramp, vdd)]
        t_d = t_up + ramp + DATA_LAG_NS
        data_points += [(t_d, (1 - state) * vdd), (t_d + ramp, state * vdd)]
        points += pulse_pwl(vdd, t0, width, ramp, high=False)
        after_pulse = state
    t_a = points[-1][0] + SETTLE
    # then one full cycle, with the clock back at its resting level
    rest = points[-1][1]
    other = vdd - rest
    t_b0 = t_a + (DATA_LEAD_NS + ramp if data else 0.05)
    data_points += [(t_a, after_pulse * vdd), (t_a + ramp, (1 - after_pulse) * vdd)]
    points += [(t_b0, rest), (t_b0 + ramp, other), (t_b0 + ramp + SETTLE, other),
               (t_b0 + 2 * ramp + SETTLE, rest)]
    t_b = points[-1][0] + SETTLE
    lines = [f"vclk {clock} 0 {pwl(points)}", state_ic(cell, state, vdd)]
    lines += fixed_sources(vdd, cell.get("fixed", {}))
    if data:
        lines.append(f"v{data.lower()} {data.lower()} 0 {pwl(data_points)}")
    lines += [f"cload_{p.lower()} {p.lower()} 0 {c * 1e3:.6g}f" for p, c in loads_pf.items()]
    meas = [f".meas tran va find v({out.lower()}) at={t_a:.6g}n",
            f".meas tran vb find v({out.lower()}) at={t_b:.6g}n"]
    level = (lambda s: s) if function == "IQ" else (lambda s: 1 - s)
    expect = [level(after_pulse), level(1 - after_pulse)]
    deck = bench.deck(f"{'high' if high else 'low'} pulse {width * 1e3:.3f} ps on {cell['clock']}, "
                      f"slew {slew:g} ns, from state {state}", lines, t_b + 0.05, STEP_NS, meas)
    return deck, ["va", "vb"], expect


def works(bench, cell, slew, width, high, state, loads_pf, folder):
    """Whether the bit does what its function says through a pulse of WIDTH
    ns and the full cycle after it (each output level within 10 % of vdd)."""
    deck, names, expect = pulse_deck(bench, cell, slew, width, high, state, loads_pf)
    r = run_deck(folder, deck, names, bench.pdk_root)
    vdd = bench.corner.vdd
    return all(abs(r[n] - e * vdd) <= 0.1 * vdd for n, e in zip(names, expect))


def least_width(bench, cell, slew, high, loads_pf, folder):
    """The least pulse width (ns) that works from both states, to the upper
    end / 2**STEPS; CharError if no width up to the last upper end works.
    The bisection's widths are those of a bisection for each state, and it
    ends at the greater of their two results."""
    # The state that failed last is tried first, so that a failing width
    # mostly costs one run.
    order = [0, 1]

    def works_from_both(width):
        for state in list(order):
            if not works(bench, cell, slew, width, high, state, loads_pf, Path(folder) / f"state{state}"):
                order.remove(state)
                order.insert(0, state)
                return False
        return True

    hi = FIRST_TRY_NS + ramp_time(slew)
    for _ in range(DOUBLINGS + 1):
        if works_from_both(hi):
            break
        hi *= 2
    else:
        raise CharError(f"{folder}: {bench.cell} fails a {'high' if high else 'low'} clock pulse of "
                        f"{hi / 2:g} ns at slew {slew:g} ns from state {order[0]}: no pulse width found")
    lo = 0.0
    for _ in range(STEPS):
        mid = (lo + hi) / 2
        if works_from_both(mid):
            hi = mid
        else:
            lo = mid
    return hi


def worst(values):
    """The greatest of VALUES, the worst case over the states (the clock's
    capacitance)."""
    values = list(values)
    if not values:
        raise CharError("no value to take the worst of")
    return max(values)


def liberty_width(least_ns):
    """Liberty figure (ns): MARGIN times the least width, up to a whole ps."""
    return math.ceil(least_ns * MARGIN * 1000) / 1000
