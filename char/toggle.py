"""Measurements of a toggle bit (cnt_tspc): the clock-to-output arcs with
their energies and the clock pin's charge, at one input slew and one load,
from one transient of four clock edges.

Edge 0 (clock rising) takes the state from 0 to 1, edge 1 (falling) holds
it, edge 2 (rising) takes it back to 0, edge 3 (falling) holds it. Each edge
gets its own window of HALF ns, long enough for every node to settle, so the
supply charge of a window is that edge's alone once the static current at
the window's end is taken off.
"""

from char.deck import STEP_NS, edges_pwl, fixed_sources, ramp_time, state_ic
from char.errors import CharError
from char.spice import run_deck

T_FIRST = 0.3          # ns before the first edge: the state settles after power-up
SETTLE_NS = 3.0        # ns after a ramp before the next edge, with no load: the stack nodes
                       # (B2, C3) settle through the weak keepers; 6 ns moved no delay by 0.2 %
SETTLE_NS_PER_FF = 0.08  # ... and this much more per fF of load (ss, Q's 0.3 um inverter)


def settle_time(ramp, load_pf):
    """Length of one edge's window (ns): its ramp, then time to settle."""
    return round(ramp + SETTLE_NS + SETTLE_NS_PER_FF * load_pf * 1e3, 4)


def output_rises(function, edge):
    """Whether the output with FUNCTION (IQ or IQN) rises on clock EDGE 0 or 2."""
    rises_at_0 = function == "IQ"
    return rises_at_0 if edge == 0 else not rises_at_0


def toggle_deck(bench, cell, slew, load_pf, out):
    """Deck text and the measurement names for OUT of CELL (a dict of the
    cell's settings: clock, state_net, outputs; state_is and fixed, the
    levels of its other inputs, where it has them) at SLEW ns and LOAD_PF pF."""
    vdd = bench.corner.vdd
    clock = cell["clock"].lower()
    p = out.lower()
    function = cell["outputs"][out]
    ramp = ramp_time(slew)
    half = settle_time(ramp, load_pf)
    starts = [T_FIRST + k * half for k in range(4)]
    lines = [f"vclk {clock} 0 {edges_pwl(vdd, 0, [(t, ramp) for t in starts])}",
             f"cload {p} 0 {load_pf * 1e3:.6g}f",
             state_ic(cell, 0, vdd)] + fixed_sources(vdd, cell.get("fixed", {}))
    vh, vlo, vhi = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    meas, names = [], []
    for k, t in enumerate(starts):
        end = t + half
        meas += [f".meas tran q{k} integ i(vvdd) from={t:.6g}n to={end:.6g}n",
                 f".meas tran i{k} avg i(vvdd) from={end - 0.05 * half:.6g}n to={end:.6g}n",
                 f".meas tran qin{k} integ i(vclk) from={t:.6g}n to={end:.6g}n",
                 f".meas tran v{k} find v({p}) at={end - 0.02 * half:.6g}n"]
        names += [f"q{k}", f"i{k}", f"qin{k}", f"v{k}"]
        if k in (0, 2):
            sense = "rise" if output_rises(function, k) else "fall"
            a, b = (vlo, vhi) if sense == "rise" else (vhi, vlo)
            meas += [f".meas tran d{k} trig v({clock}) val={vh:.6g} td={t:.6g}n rise=1 "
                     f"targ v({p}) val={vh:.6g} td={t:.6g}n {sense}=1",
                     f".meas tran s{k} trig v({p}) val={a:.6g} td={t:.6g}n {sense}=1 "
                     f"targ v({p}) val={b:.6g} td={t:.6g}n {sense}=1"]
            names += [f"d{k}", f"s{k}"]
    deck = bench.deck(f"{cell['clock']} to {out}, slew {slew:g} ns, load {load_pf:g} pF",
                      lines, starts[-1] + half, STEP_NS, meas)
    return deck, names, half


def measure_point(bench, cell, slew, load_pf, out, folder):
    """One table point of OUT: delays and slews (ns) of its rise and fall,
    their internal energies (pJ), the clock's falling-edge energies (pJ) in
    state 1 and 0, and the clock pin's charge over swing (pF) per edge."""
    deck, names, half = toggle_deck(bench, cell, slew, load_pf, out)
    r = run_deck(folder, deck, names, bench.pdk_root)
    vdd = bench.corner.vdd
    function = cell["outputs"][out]
    state_after = {0: 1, 1: 1, 2: 0, 3: 0}
    for k in range(4):
        level = state_after[k] if function == "IQ" else 1 - state_after[k]
        if abs(r[f"v{k}"] - level * vdd) > 0.1 * vdd:
            raise CharError(f"{folder}/deck.sp: {out} is {r[f'v{k}']:.3f} V after clock edge {k}, "
                            f"not within 10 % of {level * vdd:g} V: {bench.cell} did not toggle right")
    # Supply energy of each edge less the static current over its window (pJ).
    energy = [-vdd * (r[f"q{k}"] - r[f"i{k}"] * half * 1e-9) * 1e12 for k in range(4)]
    load_cv2 = load_pf * vdd * vdd      # pJ: what a rising output draws for its load
    point = {}
    for k in (0, 2):
        edge = "rise" if output_rises(function, k) else "fall"
        point[f"delay_{edge}"] = r[f"d{k}"] * 1e9
        point[f"slew_{edge}"] = r[f"s{k}"] * 1e9
        point[f"energy_{edge}"] = energy[k] - (load_cv2 if edge == "rise" else 0.0)
    point["clock_fall_energy"] = {1: energy[1], 0: energy[3]}
    # Charge that the clock's source gives over each edge, over the swing.
    point["clock_cap_rise"] = [abs(r[f"qin{k}"]) / vdd * 1e12 for k in (0, 2)]
    point["clock_cap_fall"] = [abs(r[f"qin{k}"]) / vdd * 1e12 for k in (1, 3)]
    return point
