"""Leakage of a toggle bit in each of its four states (clock low or high,
state 0 or 1), from one transient that clocks it through them in turn and
averages the supply current at the end of each long rest."""

from char.deck import edges_pwl, pwl, ramp_time
from char.errors import CharError
from char.spice import run_deck

REST_NS = 3000.0       # ns in each state: after a clock edge the stack nodes (B2, C3) settle
                       # through the keepers over about 1 us (1 us and 3 us rests differ by
                       # 6 %, 50 ns and 3 us by up to a factor 3; trials while char/ was written)
AVERAGE_NS = 300.0     # ns at the end of each rest that the current is averaged over
SLEW_NS = 0.05         # ns, the clock edges between states (20-80 %)


def leakage_deck(bench, cell):
    """Deck text, the measurement names and the states (when-text pieces)
    in the order the run visits them."""
    vdd = bench.corner.vdd
    clock = cell["clock"].lower()
    out, function = next(iter(cell["outputs"].items()))
    ramp = ramp_time(SLEW_NS)
    edges = [(REST_NS * k, ramp) for k in (1, 2, 3)]
    lines = [f"vclk {clock} 0 {edges_pwl(vdd, 0, edges)}",
             f".ic v(xdut.{cell['state_net']})=0"]
    # (clock level, state) after power-up and after each edge
    states = [(0, 0), (1, 1), (0, 1), (1, 0)]
    meas = []
    for k in range(4):
        end = REST_NS * (k + 1)          # the next edge, or the last rest's end
        meas.append(f".meas tran i{k} avg i(vvdd) from={end - AVERAGE_NS:.6g}n to={end:.6g}n")
        meas.append(f".meas tran v{k} find v({out.lower()}) at={end:.6g}n")
    deck = bench.deck("leakage in four states", lines, REST_NS * 4 + ramp + 1.0, 0.5, meas)
    return deck, [f"i{k}" for k in range(4)] + [f"v{k}" for k in range(4)], states, function


def measure_leakage(bench, cell, folder):
    """{(clock level, state): leakage power pW} for the four states."""
    deck, names, states, function = leakage_deck(bench, cell)
    r = run_deck(folder, deck, names, bench.pdk_root)
    vdd = bench.corner.vdd
    power = {}
    for k, (clk, state) in enumerate(states):
        level = state if function == "IQ" else 1 - state
        if abs(r[f"v{k}"] - level * vdd) > 0.1 * vdd:
            raise CharError(f"{folder}/deck.sp: output at {r[f'v{k}']:.3f} V in state {state}: "
                            f"{bench.cell} did not reach the state to be measured")
        power[(clk, state)] = -r[f"i{k}"] * vdd * 1e12
        if power[(clk, state)] < 0:
            raise CharError(f"{folder}/deck.sp: the supply takes in {-power[(clk, state)]:.3g} pW "
                            f"in state {state}, clock {clk}: not at rest")
    return power


def rests_deck(bench, title, start, ic_lines, rests):
    """Deck text and measurement names of a run through RESTS, each
    (pin -> level it moves to at the rest's start, output -> its level): the
    first is the power-up state and moves nothing; each rest lasts REST_NS,
    every edge at SLEW_NS."""
    vdd = bench.corner.vdd
    ramp = ramp_time(SLEW_NS)
    level = dict(start)
    points = {pin: [(0.0, lv * vdd)] for pin, lv in start.items()}
    for k, (moves, _) in enumerate(rests):
        if (k == 0) != (not moves):
            raise CharError(f"{bench.cell}: {title}: the first rest is the power-up state, "
                            f"and every later one moves a pin")
        for pin, lv in moves.items():
            if pin not in level or level[pin] == lv:
                raise CharError(f"{bench.cell}: {title}: rest {k} cannot move {pin} to {lv}")
            points[pin] += [(REST_NS * k, level[pin] * vdd), (REST_NS * k + ramp, lv * vdd)]
            level[pin] = lv
    lines = [f"v{pin.lower()} {pin.lower()} 0 {pwl(p)}" for pin, p in points.items()] + list(ic_lines)
    meas, names = [], []
    for k, (_, expect) in enumerate(rests):
        end = REST_NS * (k + 1)
        meas.append(f".meas tran i{k} avg i(vvdd) from={end - AVERAGE_NS:.6g}n to={end:.6g}n")
        names.append(f"i{k}")
        for out in expect:
            meas.append(f".meas tran v{k}_{out.lower()} find v({out.lower()}) at={end:.6g}n")
            names.append(f"v{k}_{out.lower()}")
    deck = bench.deck(title, lines, REST_NS * len(rests) + 1.0, 0.5, meas)
    return deck, names


def measure_rests(bench, title, start, ic_lines, rests, folder):
    """Leakage power (pW) at the end of each rest of RESTS (rests_deck);
    CharError if an output is more than 10 % of vdd off the level the rest
    expects, or the supply takes current in."""
    deck, names = rests_deck(bench, title, start, ic_lines, rests)
    r = run_deck(folder, deck, names, bench.pdk_root)
    vdd = bench.corner.vdd
    power = []
    for k, (_, expect) in enumerate(rests):
        for out, lv in expect.items():
            if abs(r[f"v{k}_{out.lower()}"] - lv * vdd) > 0.1 * vdd:
                raise CharError(f"{folder}/deck.sp: {out} at {r[f'v{k}_{out.lower()}']:.3f} V in rest {k}: "
                                f"{bench.cell} did not reach the state to be measured")
        watts = -r[f"i{k}"] * vdd * 1e12
        if watts < 0:
            raise CharError(f"{folder}/deck.sp: the supply takes in {-watts:.3g} pW in rest {k}: not at rest")
        power.append(watts)
    return power
