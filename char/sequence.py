"""One transient through a sequence of input events, each in a window of its
own, for the cells whose pins are more than one clock (cnt_sh, col_tbuf).

Every input pin has a source that starts at a stated level; event k moves
the pins it names, all on straight ramps of the same slew, at the start of
window k. A window lasts its ramp plus the settling time of char/toggle.py,
so the supply charge of a window is that event's alone once the static
current at the window's end is taken off. Per window: that energy (pJ), the
charge each moving pin's source gives over its swing (pF), every output's
level at the window's end (checked against what the caller expects) and, if
asked, a delay and a slew from one moving pin to one output.
"""

from dataclasses import dataclass

from char.deck import STEP_NS, pwl, ramp_time
from char.errors import CharError
from char.spice import run_deck
from char.toggle import settle_time

T_FIRST = 0.3          # ns of rest after power-up before the first event


@dataclass
class Event:
    moves: dict                 # pin -> level it goes to (0 or 1)
    expect: dict                # output -> its level (0 or 1) at the window's end; {} checks none
    arc: tuple = None           # (input pin, output) whose delay and slew are measured
    label: str = ""


def sequence_deck(bench, title, start, events, slew, loads_pf, extra=()):
    """Deck text, measurement names and the window times of one sequence.
    START: every input pin's level at power-up; LOADS_PF: output -> pF;
    EXTRA: more deck lines (.ic, fixtures)."""
    vdd = bench.corner.vdd
    ramp = ramp_time(slew)
    half = settle_time(ramp, max(loads_pf.values(), default=0.0))
    starts = [T_FIRST + k * half for k in range(len(events))]
    level = dict(start)
    points = {pin: [(0.0, lv * vdd)] for pin, lv in start.items()}
    for t, ev in zip(starts, events):
        for pin, lv in ev.moves.items():
            if pin not in level:
                raise CharError(f"{bench.cell}: {title}: event {ev.label or ev.moves} moves {pin}, "
                                f"which has no source")
            if level[pin] == lv:
                raise CharError(f"{bench.cell}: {title}: event {ev.label or ev.moves} leaves {pin} at {lv}")
            points[pin] += [(t, level[pin] * vdd), (t + ramp, lv * vdd)]
            level[pin] = lv
    lines = [f"v{pin.lower()} {pin.lower()} 0 {pwl(p)}" for pin, p in points.items()]
    lines += [f"cload_{out.lower()} {out.lower()} 0 {c * 1e3:.6g}f" for out, c in loads_pf.items()]
    lines += list(extra)
    vh, vlo, vhi = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    meas, names = [], []
    for k, (t, ev) in enumerate(zip(starts, events)):
        end = t + half
        meas += [f".meas tran q{k} integ i(vvdd) from={t:.6g}n to={end:.6g}n",
                 f".meas tran i{k} avg i(vvdd) from={end - 0.05 * half:.6g}n to={end:.6g}n"]
        names += [f"q{k}", f"i{k}"]
        for pin in ev.moves:
            meas.append(f".meas tran c{k}_{pin.lower()} integ i(v{pin.lower()}) from={t:.6g}n to={end:.6g}n")
            names.append(f"c{k}_{pin.lower()}")
        for out in ev.expect:
            meas.append(f".meas tran v{k}_{out.lower()} find v({out.lower()}) at={end - 0.02 * half:.6g}n")
            names.append(f"v{k}_{out.lower()}")
        if ev.arc:
            pin, out = (p.lower() for p in ev.arc)
            into = "rise" if ev.moves[ev.arc[0]] else "fall"
            sense = "rise" if ev.expect[ev.arc[1]] else "fall"
            a, b = (vlo, vhi) if sense == "rise" else (vhi, vlo)
            meas += [f".meas tran d{k} trig v({pin}) val={vh:.6g} td={t:.6g}n {into}=1 "
                     f"targ v({out}) val={vh:.6g} td={t:.6g}n {sense}=1",
                     f".meas tran s{k} trig v({out}) val={a:.6g} td={t:.6g}n {sense}=1 "
                     f"targ v({out}) val={b:.6g} td={t:.6g}n {sense}=1"]
            names += [f"d{k}", f"s{k}"]
    deck = bench.deck(title, lines, starts[-1] + half, STEP_NS, meas)
    return deck, names, half


def run_sequence(bench, title, start, events, slew, loads_pf, folder, extra=()):
    """Per event, a dict: energy (pJ, the supplies' over the window less the
    static current), charge (pin -> pF, the pin's source charge over vdd),
    and delay and slew (ns) where the event asks for an arc. CharError if an
    output ends a window more than 10 % of vdd off its expected level."""
    deck, names, half = sequence_deck(bench, title, start, events, slew, loads_pf, extra)
    r = run_deck(folder, deck, names, bench.pdk_root)
    vdd = bench.corner.vdd
    out = []
    for k, ev in enumerate(events):
        for pin, lv in ev.expect.items():
            got = r[f"v{k}_{pin.lower()}"]
            if abs(got - lv * vdd) > 0.1 * vdd:
                raise CharError(f"{folder}/deck.sp: {pin} is {got:.3f} V after event {k} "
                                f"({ev.label or ev.moves}), not within 10 % of {lv * vdd:g} V")
        w = {"energy": -vdd * (r[f"q{k}"] - r[f"i{k}"] * half * 1e-9) * 1e12,
             "charge": {pin: abs(r[f"c{k}_{pin.lower()}"]) / vdd * 1e12 for pin in ev.moves}}
        if ev.arc:
            w["delay"], w["slew"] = r[f"d{k}"] * 1e9, r[f"s{k}"] * 1e9
        out.append(w)
    return out
