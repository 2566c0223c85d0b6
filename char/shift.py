"""Measurements of a counter bit that becomes a shift stage (cnt_sh): in
count mode (mode pin low) it is a toggle bit on its clock, measured by
char/toggle.py and char/pulse.py with the other pins held; in shift mode
(mode pin high) it takes its data pin on the rising shift clock. The mode
changes by the protocol: the shift clock rests
high when the mode pin falls and low when it rises, the mode pin's
complement moving with it.

Settings (char/cells.toml): clock, shift_clock, data, mode, mode_n,
state_net, state_is, outputs, and count_side and shift_side, the levels of
the pins that a mode does not use while its arcs are measured.
"""

from char import leakage, pulse, setup_hold
from char.deck import state_ic
from char.errors import CharError
from char.sequence import Event, run_sequence


def count_view(cell):
    """The settings of the toggle bit that the cell is in count mode."""
    fixed = {cell["mode"]: 0, cell["mode_n"]: 1, **cell["count_side"]}
    return {"clock": cell["clock"], "state_net": cell["state_net"], "state_is": cell["state_is"],
            "outputs": cell["outputs"], "fixed": fixed}


def shift_view(cell):
    """The settings of the cell in shift mode, for char/pulse.py: its clock
    is the shift clock, and its data pin follows the toggle."""
    fixed = {cell["mode"]: 1, cell["mode_n"]: 0, **cell["shift_side"]}
    return {"clock": cell["shift_clock"], "data": cell["data"], "state_net": cell["state_net"],
            "state_is": cell["state_is"], "outputs": cell["outputs"], "fixed": fixed}


def levels(cell, state):
    """Each output's level (0 or 1) in STATE."""
    return {out: state if f == "IQ" else 1 - state for out, f in cell["outputs"].items()}


def shift_start(cell, sck, data):
    return {cell["mode"]: 1, cell["mode_n"]: 0, cell["shift_clock"]: sck, cell["data"]: data,
            **cell["shift_side"]}


def arc_events(cell, out):
    """Shift-mode arcs from state 0 with the data pin high: the shift clock
    rises (state 0 to 1), falls, the data pin falls, the clock rises (1 to 0)."""
    sck, d = cell["shift_clock"], cell["data"]
    return [Event({sck: 1}, levels(cell, 1), (sck, out), "capture 1"),
            Event({sck: 0}, levels(cell, 1), None, "clock falls"),
            Event({d: 0}, levels(cell, 1), None, "data falls"),
            Event({sck: 1}, levels(cell, 0), (sck, out), "capture 0")]


def measure_shift_point(bench, cell, slew, load_pf, out, folder):
    """One table point of OUT from the shift clock: delays and slews (ns)
    of its rise and fall, and their internal energies (pJ: the whole cell's
    over the edge's window, less the load's C V^2 where OUT rises)."""
    events = arc_events(cell, out)
    vdd = bench.corner.vdd
    w = run_sequence(bench, f"{cell['shift_clock']} to {out}, slew {slew:g} ns, load {load_pf:g} pF",
                     shift_start(cell, 0, 1), events, slew, {out: load_pf}, folder,
                     [state_ic(cell, 0, vdd)])
    point = {}
    for k in (0, 3):
        edge = "rise" if events[k].expect[out] else "fall"
        point[f"delay_{edge}"] = w[k]["delay"]
        point[f"slew_{edge}"] = w[k]["slew"]
        point[f"energy_{edge}"] = w[k]["energy"] - (load_pf * vdd * vdd if edge == "rise" else 0.0)
    return point


# The pin events of shift mode from state 0, data high, clock low, each
# with its key: (pin, edge, the `when` state within shift mode), or None.
def pin_events(cell):
    sck, d, ci = cell["shift_clock"], cell["data"], cell["clock"]
    q = next((out for out, f in cell["outputs"].items() if f == "IQ"), None)
    if q is None:
        raise CharError(f"{cell}: no output with function IQ, which the `when` states name")
    one, zero = levels(cell, 1), levels(cell, 0)
    return [(Event({sck: 1}, one, None, "capture 1"), None),
            (Event({sck: 0}, one, None, "clock falls, D = Q = 1"), (sck, "fall", f"{d}&{q}")),
            (Event({sck: 1}, one, None, "clock rises, D = Q = 1"), (sck, "rise", f"{d}&{q}")),
            (Event({d: 0}, one, None, "data falls, clock high"), (d, "fall", sck)),
            (Event({sck: 0}, one, None, "clock falls, D = 0, Q = 1"), (sck, "fall", f"!{d}&{q}")),
            (Event({sck: 1}, zero, None, "capture 0"), None),
            (Event({sck: 0}, zero, None, "clock falls, D = Q = 0"), (sck, "fall", f"!{d}&!{q}")),
            (Event({sck: 1}, zero, None, "clock rises, D = Q = 0"), (sck, "rise", f"!{d}&!{q}")),
            (Event({d: 1}, zero, None, "data rises, clock high"), (d, "rise", sck)),
            (Event({sck: 0}, zero, None, "clock falls, D = 1, Q = 0"), (sck, "fall", f"{d}&!{q}")),
            (Event({d: 0}, zero, None, "data falls, clock low"), (d, "fall", f"!{sck}")),
            (Event({d: 1}, zero, None, "data rises, clock low"), (d, "rise", f"!{sck}")),
            (Event({ci: 1}, zero, None, "count clock rises"), (ci, "rise", "")),
            (Event({ci: 0}, zero, None, "count clock falls"), (ci, "fall", ""))]


def measure_pins(bench, cell, slew, load_pf, folder):
    """{(pin, edge, when): (energy pJ, charge over swing pF)} of every pin
    event of shift mode at SLEW ns, each output loaded with LOAD_PF pF.
    `when` is the state within shift mode (the mode pin high)."""
    pairs = pin_events(cell)
    vdd = bench.corner.vdd
    w = run_sequence(bench, f"pin events of shift mode, slew {slew:g} ns",
                     shift_start(cell, 0, 1), [e for e, _ in pairs], slew,
                     {out: load_pf for out in cell["outputs"]}, folder, [state_ic(cell, 0, vdd)])
    found = {}
    for (event, key), r in zip(pairs, w):
        if key:
            found[key] = (r["energy"], r["charge"][key[0]])
    return found


def mode_events(cell):
    """From shift mode with the shift clock high (state 0, data low): the
    mode falls (protocol: clock high), the data pin rises and falls and the
    shift clock falls and rises in count mode, the clock falls, the mode
    rises (protocol: clock low)."""
    m, mn, sck, d = cell["mode"], cell["mode_n"], cell["shift_clock"], cell["data"]
    zero = levels(cell, 0)
    return [(Event({m: 0, mn: 1}, zero, None, "mode falls"), (m, "fall")),
            (Event({d: 1}, zero, None, "data rises, count mode"), (d, "rise")),
            (Event({d: 0}, zero, None, "data falls, count mode"), (d, "fall")),
            (Event({sck: 0}, zero, None, "shift clock falls, count mode"), (sck, "fall")),
            (Event({sck: 1}, zero, None, "shift clock rises, count mode"), (sck, "rise")),
            (Event({sck: 0}, zero, None, "shift clock falls"), None),
            (Event({m: 1, mn: 0}, zero, None, "mode rises"), (m, "rise"))]


def measure_mode(bench, cell, slew, ci, load_pf, folder):
    """{(pin, edge): (energy pJ, {pin: charge over swing pF})} of the mode
    changes and the count-mode events of the data and shift clock pins,
    with the count clock at CI (0 or 1)."""
    pairs = mode_events(cell)
    vdd = bench.corner.vdd
    start = {cell["mode"]: 1, cell["mode_n"]: 0, cell["shift_clock"]: 1, cell["data"]: 0,
             cell["clock"]: ci}
    w = run_sequence(bench, f"mode changes by the protocol, {cell['clock']} = {ci}, slew {slew:g} ns",
                     start, [e for e, _ in pairs], slew, {out: load_pf for out in cell["outputs"]},
                     folder, [state_ic(cell, 0, vdd)])
    return {key: (r["energy"], r["charge"]) for (_, key), r in zip(pairs, w) if key}


def leakage_rests(cell):
    """The rests of the leakage run: count mode from state 0 with every
    other input low, four states by the count clock; the mode rises by the
    protocol (shift clock low); then the shift-mode states that the shift
    clock and the data pin reach. Each rest is (moves, output levels, the
    state as pin -> level, with Q for the state)."""
    ci, sck, d, m, mn = (cell[k] for k in ("clock", "shift_clock", "data", "mode", "mode_n"))
    q = next(out for out, f in cell["outputs"].items() if f == "IQ")
    steps = [({}, 0), ({ci: 1}, 1), ({ci: 0}, 1), ({ci: 1}, 0), ({ci: 0}, 0),
             ({m: 1, mn: 0}, 0), ({sck: 1}, 0), ({d: 1}, 0), ({sck: 0}, 0),
             ({sck: 1}, 1), ({d: 0}, 1), ({sck: 0}, 1)]
    level = {ci: 0, sck: 0, d: 0, m: 0, mn: 1}
    rests = []
    for moves, state in steps:
        level.update(moves)
        rests.append((moves, levels(cell, state), {**level, q: state}))
    return rests


def measure_leakage(bench, cell, folder):
    """{state: leakage pW}, each state a tuple of (pin, level) pairs in the
    order of when_text; the power-up rest and the one after the fourth
    count edge are the same state, whose figure is their mean."""
    rests = leakage_rests(cell)
    ci, sck, d, m, mn = (cell[k] for k in ("clock", "shift_clock", "data", "mode", "mode_n"))
    start = {ci: 0, sck: 0, d: 0, m: 0, mn: 1}
    power = leakage.measure_rests(bench, "leakage in each state of both modes", start,
                                  [state_ic(cell, 0, bench.corner.vdd)], [(mv, ex) for mv, ex, _ in rests],
                                  folder)
    found = {}
    for (_, _, state), watts in zip(rests, power):
        found.setdefault(tuple(state.items()), []).append(watts)
    return {key: sum(v) / len(v) for key, v in found.items()}


# -- every run of one corner, and the Liberty figures from them -------------

def jobs(bench, cell, grid, work):
    """{key: (runner, arguments)} of every run that characterises CELL at
    one corner (char/characterise.py runs them in its pool)."""
    slews, loads, widths = grid["slew_ns"], grid["load_pf"], grid["width_slew_ns"]
    count, shifting = count_view(cell), shift_view(cell)
    light = {out: loads[0] for out in cell["outputs"]}
    found = {}
    # the bisections first: they are the longest jobs
    for kind in ("setup", "hold"):
        for edge in (1, 0):
            for i, ds in enumerate(widths):
                for j, cs in enumerate(widths):
                    found[("constraint", kind, edge, i, j)] = (
                        "constraint", (bench, shifting | {"load_pf": loads[0]}, kind, edge, ds, cs,
                                       work / f"{kind}_{'rise' if edge else 'fall'}_d{i}_c{j}"))
    for clock, view in ((cell["clock"], count), (cell["shift_clock"], shifting)):
        for i, s in enumerate(widths):
            for high in (True, False):
                found[("pulse", clock, high, i)] = (
                    "pulse", (bench, view, s, high, light, work / f"pulse_{clock}_{'high' if high else 'low'}_s{i}"))
    for out in cell["outputs"]:
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                found[("arc", cell["clock"], out, i, j)] = (
                    "arc", (bench, count, s, c, out, work / f"arc_{cell['clock']}_{out}_s{i}_c{j}"))
                found[("arc", cell["shift_clock"], out, i, j)] = (
                    "shift_arc", (bench, cell, s, c, out, work / f"arc_{cell['shift_clock']}_{out}_s{i}_c{j}"))
    for i, s in enumerate(slews):
        found[("pins", i)] = ("pins", (bench, cell, s, loads[0], work / f"pins_s{i}"))
        for ci in (0, 1):
            found[("mode", i, ci)] = ("mode", (bench, cell, s, ci, loads[0], work / f"mode_s{i}_ci{ci}"))
    found[("leakage",)] = ("shift_leakage", (bench, cell, work / "leakage"))
    return found


def when_text(state):
    """Liberty `when` text of a state given as (pin, level) pairs."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state)


CAP_SLEW_INDEX = 2     # capacitances at the third slew (60 ps on the grid of char/cells.toml)


def results(cell, grid, done):
    """The Liberty figures of CELL at one corner from its finished runs
    (DONE: key -> result, keys as jobs() makes them)."""
    slews, loads, widths = grid["slew_ns"], grid["load_pf"], grid["width_slew_ns"]
    ci, sck, d, m, mn = (cell[k] for k in ("clock", "shift_clock", "data", "mode", "mode_n"))
    keys = ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "energy_rise", "energy_fall")
    tables = {clock: {out: {key: [[done[("arc", clock, out, i, j)][key] for j in range(len(loads))]
                                  for i in range(len(slews))] for key in keys}
                      for out in cell["outputs"]} for clock in (ci, sck)}
    first = next(iter(cell["outputs"]))
    at = min(CAP_SLEW_INDEX, len(slews) - 1)
    count_arc = done[("arc", ci, first, at, 0)]
    caps = {ci: {"rise": pulse.worst(count_arc["clock_cap_rise"]),
                 "fall": pulse.worst(count_arc["clock_cap_fall"])}}
    least = {clock: {kind: [done[("pulse", clock, high, i)] for i in range(len(widths))]
                     for kind, high in (("high", True), ("low", False))} for clock in (ci, sck)}
    width = {clock: {kind: [pulse.liberty_width(w) for w in v] for kind, v in k.items()}
             for clock, k in least.items()}
    constraint = {kind: {("rise" if edge else "fall"): [[done[("constraint", kind, edge, i, j)]
                                                          for j in range(len(widths))]
                                                         for i in range(len(widths))]
                         for edge in (1, 0)} for kind in ("setup", "hold")}
    figure = {kind: {edge: [[setup_hold.liberty_time(t) for t in row] for row in rows]
                     for edge, rows in v.items()} for kind, v in constraint.items()}
    # pin energies (pJ) by pin, `when` and edge, over the slews
    power = {}
    for pin, edge, when in done[("pins", 0)]:
        state = f"{m}&{when}" if when else m
        power.setdefault(pin, {}).setdefault(state, {})[edge] = [done[("pins", i)][(pin, edge, when)][0]
                                                                 for i in range(len(slews))]
    for pin, edge in ((d, "rise"), (d, "fall"), (sck, "rise"), (sck, "fall")):
        power[pin].setdefault(f"!{m}", {})[edge] = [
            sum(done[("mode", i, c)][(pin, edge)][0] for c in (0, 1)) / 2 for i in range(len(slews))]
    # the count clock in count mode: its falling edge in each state (the rising one is in the outputs')
    q = next(out for out, f in cell["outputs"].items() if f == "IQ")
    for state, name in ((1, q), (0, f"!{q}")):
        power[ci][f"!{m}&{name}"] = {"rise": [0.0] * len(slews),
                                     "fall": [done[("arc", ci, first, i, 0)]["clock_fall_energy"][state]
                                              for i in range(len(slews))]}
    # the shift clock's rising edge that switches the outputs is in the outputs' tables
    for when in (f"!{d}&{q}", f"{d}&!{q}"):
        power[sck][f"{m}&{when}"]["rise"] = [0.0] * len(slews)
    # a mode change, half on the mode pin and half on its complement, as the
    # bit's clock moves (the two clocks differ) or stays: by the protocol the
    # mode rises with SCK low and falls with it high, so the clock moves on a
    # rise with CI high and on a fall with CI low
    for when, rise_ci, fall_ci in ((f"{sck}^{ci}", 1, 0), (f"!({sck}^{ci})", 0, 1)):
        for edge, other, c in (("rise", "fall", rise_ci), ("fall", "rise", fall_ci)):
            half = [done[("mode", i, c)][(m, edge)][0] / 2 for i in range(len(slews))]
            power.setdefault(m, {}).setdefault(when, {})[edge] = half
            power.setdefault(mn, {}).setdefault(when, {})[other] = half
    # capacitances (pF): charge over swing at the third slew, each edge the greater of its cases
    pins_at = done[("pins", at)]
    for pin, edges in ((sck, {"rise": [k for k in pins_at if k[:2] == (sck, "rise")],
                              "fall": [k for k in pins_at if k[:2] == (sck, "fall")]}),
                       (d, {"rise": [(d, "rise", f"!{sck}")], "fall": [(d, "fall", f"!{sck}")]})):
        caps[pin] = {edge: max(pins_at[k][1] for k in ks) for edge, ks in edges.items()}
    for pin, mode_edge in ((m, {"rise": "rise", "fall": "fall"}), (mn, {"rise": "fall", "fall": "rise"})):
        caps[pin] = {edge: max(done[("mode", at, c)][(m, which)][1][pin] for c in (0, 1))
                     for edge, which in mode_edge.items()}
    leak = {when_text(state): watts for state, watts in done[("leakage",)].items()}
    return {"tables": tables, "caps": caps, "least_pulse_width": least, "pulse_width": width,
            "least_constraint": constraint, "constraint": figure, "power": power, "leakage": leak}
