"""Measurements of a three-state driver (col_tbuf): Z = A while OE = 1,
floating while OE = 0.

- A to Z (OE = 1): delay, slew and energy tables, a combinational arc.
- OE to Z, enable (three_state_enable): Z starts at the rail opposite to A,
  held there by its load alone (the driver is off), and OE rises; delay and
  slew as for any edge, a run for each. The same runs then disable the
  driver and move A with it off, for those events' energies.
- OE to Z, disable (three_state_disable): Z is held at vdd/2 by a source
  while A drives it, and OE falls; the delay runs from OE's 50 % point to the
  driving device's current falling to DISABLE_SHARE of its value while on
  (a second copy of the cell, kept on, gives that value at every instant).
  It does not depend on the load, and the table repeats it over the loads,
  as the kit's ebufn tables do. cell_rise is the 0-to-Z arc (A low, the NMOS
  turns off), cell_fall the 1-to-Z arc (A high, the PMOS turns off); their
  transition tables hold the time that current takes to fall from
  1 - DISABLE_SHARE to DISABLE_SHARE of its on value (OpenSTA wants them).
- Z's capacitance with the driver off (OE = 0): a ramp on Z from a source,
  the charge it gives over the swing, each edge the greater over A's levels.
- Leakage with OE = 1 at each A, and with OE = 0 at each A, Z held by a
  source at 0 and at vdd in turn; the supply's power, the mean of the two.

Settings (char/cells.toml): input, enable, output.
"""

from pathlib import Path

from char import leakage
from char.deck import STEP_NS, fixed_sources, pwl, ramp_time
from char.errors import CharError
from char.sequence import Event, run_sequence
from char.spice import run_deck
from char.toggle import settle_time

DISABLE_SHARE = 0.1    # the driving device counts as off at 10 % of its on current
T_FIRST = 0.3          # ns of rest after power-up


def arc_events(cell, out):
    a = cell["input"]
    return [Event({a: 1}, {out: 1}, (a, out), "input rises"),
            Event({a: 0}, {out: 0}, (a, out), "input falls")]


def measure_arc(bench, cell, slew, load_pf, folder):
    """One table point of A to Z (OE = 1): delays and slews (ns), internal
    energies (pJ, less the load's C V^2 on the rise), and A's charge over
    swing (pF) on each edge."""
    a, oe, z = cell["input"], cell["enable"], cell["output"]
    vdd = bench.corner.vdd
    w = run_sequence(bench, f"{a} to {z}, slew {slew:g} ns, load {load_pf:g} pF",
                     {a: 0, oe: 1}, arc_events(cell, z), slew, {z: load_pf}, folder)
    return {"delay_rise": w[0]["delay"], "slew_rise": w[0]["slew"],
            "energy_rise": w[0]["energy"] - load_pf * vdd * vdd,
            "delay_fall": w[1]["delay"], "slew_fall": w[1]["slew"], "energy_fall": w[1]["energy"],
            "cap_rise": w[0]["charge"][a], "cap_fall": w[1]["charge"][a]}


def enable_events(cell, level):
    """From OE = 0, A at LEVEL and Z at the other rail, held there by its
    load alone: OE rises (Z goes to LEVEL), OE falls, A moves with the
    driver off. Z floats after the disable (its level is not checked: the
    output gate's edge couples it past the rail when the load is light)."""
    a, oe, z = cell["input"], cell["enable"], cell["output"]
    return [Event({oe: 1}, {z: level}, (oe, z), "enable"),
            Event({oe: 0}, {}, None, "disable"),
            Event({a: 1 - level}, {}, None, "A moves, driver off")]


def measure_enable(bench, cell, slew, load_pf, folder):
    """One table point of OE to Z, enabling: delays and slews (ns) of Z's
    rise and fall, their energies (pJ, less C V^2 on the rise), each from a
    run of its own with Z at the other rail at power-up; the disable
    events' energies (pJ) and A's energies with the driver off (pJ), and
    OE's and A's charges over swing (pF)."""
    a, oe, z = cell["input"], cell["enable"], cell["output"]
    vdd = bench.corner.vdd
    w = {}
    for level in (1, 0):
        w[level] = run_sequence(bench, f"{oe} enabling {z} to {level}, slew {slew:g} ns, load {load_pf:g} pF",
                                {a: level, oe: 0}, enable_events(cell, level), slew, {z: load_pf},
                                Path(folder) / f"to{level}", [f".ic v({z.lower()})={(1 - level) * vdd:g}"])
    return {"delay_rise": w[1][0]["delay"], "slew_rise": w[1][0]["slew"],
            "energy_rise": w[1][0]["energy"] - load_pf * vdd * vdd,
            "delay_fall": w[0][0]["delay"], "slew_fall": w[0][0]["slew"], "energy_fall": w[0][0]["energy"],
            "disable_energy": {"1": w[1][1]["energy"], "0": w[0][1]["energy"]},
            "off_energy_fall": w[1][2]["energy"], "off_energy_rise": w[0][2]["energy"],
            "enable_cap_rise": max(w[1][0]["charge"][oe], w[0][0]["charge"][oe]),
            "enable_cap_fall": max(w[1][1]["charge"][oe], w[0][1]["charge"][oe]),
            "off_cap_rise": w[0][2]["charge"][a], "off_cap_fall": w[1][2]["charge"][a]}


def disable_deck(bench, cell, slew, level):
    """Deck text and names: A at LEVEL, Z held at vdd/2 in the measured
    copy (xdut) and in a copy kept on (xon); OE of xdut falls."""
    a, oe, z = (cell[k].lower() for k in ("input", "enable", "output"))
    vdd = bench.corner.vdd
    ramp = ramp_time(slew)
    t0 = T_FIRST + 0.5
    end = t0 + ramp + settle_time(ramp, 0.0)
    ports = {p.lower(): p.lower() for p in bench.ports}
    ports.update({oe: "oe_on", z: "z_on"})
    lines = [f"v{a} {a} 0 {level * vdd:g}", f"v{oe} {oe} 0 {pwl([(0, vdd), (t0, vdd), (t0 + ramp, 0)])}",
             f"v{z} {z} 0 {vdd / 2:g}", f"xon {' '.join(ports[p.lower()] for p in bench.ports)} {bench.cell}",
             f"von oe_on 0 {vdd:g}", f"vz_on z_on 0 {vdd / 2:g}",
             # the measured copy's current over the kept-on copy's: 1 while on
             f"bshare share 0 v=i(v{z})/i(vz_on)"]
    vh = 0.5 * vdd
    meas = [f".meas tran on_share find v(share) at={t0:.6g}n",
            f".meas tran d trig v({oe}) val={vh:.6g} td={t0 - 0.01:.6g}n fall=1 "
            f"targ v(share) val={DISABLE_SHARE:g} td={t0 - 0.01:.6g}n fall=1",
            f".meas tran s trig v(share) val={1 - DISABLE_SHARE:g} td={t0 - 0.01:.6g}n fall=1 "
            f"targ v(share) val={DISABLE_SHARE:g} td={t0 - 0.01:.6g}n fall=1",
            f".meas tran off_share find v(share) at={end:.6g}n"]
    deck = bench.deck(f"{oe.upper()} disabling {z.upper()}, {a.upper()} = {level}, slew {slew:g} ns",
                      lines, end + 0.05, STEP_NS, meas)
    return deck, ["on_share", "d", "s", "off_share"]


def measure_disable(bench, cell, slew, level, folder):
    """Disable delay and turn-off time (ns) with A at LEVEL: OE's 50 % point
    to the driving current's fall to DISABLE_SHARE of its on value, and
    that current's fall from 1 - DISABLE_SHARE to DISABLE_SHARE of it."""
    deck, names = disable_deck(bench, cell, slew, level)
    r = run_deck(folder, deck, names, bench.pdk_root)
    if abs(r["on_share"] - 1) > 0.01:
        raise CharError(f"{folder}/deck.sp: the two copies differ by {100 * (r['on_share'] - 1):.2g} % "
                        f"while both are on")
    if abs(r["off_share"]) > DISABLE_SHARE / 2:
        raise CharError(f"{folder}/deck.sp: the driver still carries {100 * r['off_share']:.3g} % of its "
                        f"current at the end: it did not turn off")
    return {"delay": r["d"] * 1e9, "slew": r["s"] * 1e9}


def off_capacitance(bench, cell, slew, folder):
    """Z's charge over swing (pF) with OE = 0: {(edge, A level): pF}."""
    a, oe, z = cell["input"], cell["enable"], cell["output"]
    found = {}
    for level in (0, 1):
        events = [Event({z: 1}, {}, None, "Z rises, driver off"), Event({z: 0}, {}, None, "Z falls")]
        w = run_sequence(bench, f"{z} driven from outside with {oe} = 0, {a} = {level}",
                         {z: 0, a: level, oe: 0}, events, slew, {}, Path(folder) / f"a{level}")
        found[("rise", level)] = w[0]["charge"][z]
        found[("fall", level)] = w[1]["charge"][z]
    return found


def measure_leakage(bench, cell, folder):
    """{when text: pW}: OE = 1 at each A; OE = 0 at each A, the mean of Z
    held at 0 and at vdd by a source (the supply's power)."""
    a, oe, z = cell["input"], cell["enable"], cell["output"]
    vdd = bench.corner.vdd
    on = leakage.measure_rests(bench, "leakage, driver on", {a: 0, oe: 1}, [],
                               [({}, {z: 0}), ({a: 1}, {z: 1})], Path(folder) / "on")
    found = {f"{oe}&!{a}": on[0], f"{oe}&{a}": on[1]}
    off = []
    for zl in (0, 1):
        off.append(leakage.measure_rests(bench, f"leakage, driver off, {z} held at {zl * vdd:g} V",
                                         {a: 0, oe: 0}, fixed_sources(vdd, {z: zl}),
                                         [({}, {}), ({a: 1}, {})], Path(folder) / f"off_z{zl}"))
    found[f"!{oe}&!{a}"] = (off[0][0] + off[1][0]) / 2
    found[f"!{oe}&{a}"] = (off[0][1] + off[1][1]) / 2
    return found


# -- every run of one corner, and the Liberty figures from them -------------

CAP_SLEW_INDEX = 2     # capacitances at the third slew, as char/shift.py


def jobs(bench, cell, grid, work):
    """{key: (runner, arguments)} of every run that characterises CELL."""
    slews, loads = grid["slew_ns"], grid["load_pf"]
    found = {}
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            found[("arc", i, j)] = ("tbuf_arc", (bench, cell, s, c, work / f"arc_s{i}_c{j}"))
            found[("enable", i, j)] = ("tbuf_enable", (bench, cell, s, c, work / f"enable_s{i}_c{j}"))
        for level in (0, 1):
            found[("disable", i, level)] = ("tbuf_disable", (bench, cell, s, level,
                                                             work / f"disable_s{i}_a{level}"))
    at = min(CAP_SLEW_INDEX, len(slews) - 1)
    found[("zcap",)] = ("tbuf_zcap", (bench, cell, slews[at], work / "z_off_cap"))
    found[("leakage",)] = ("tbuf_leakage", (bench, cell, work / "leakage"))
    return found


def results(cell, grid, done):
    """The Liberty figures of CELL at one corner from its finished runs."""
    slews, loads = grid["slew_ns"], grid["load_pf"]
    n, m = len(slews), len(loads)
    keys = ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "energy_rise", "energy_fall")
    tables = {kind: {key: [[done[(kind, i, j)][key] for j in range(m)] for i in range(n)] for key in keys}
              for kind in ("arc", "enable")}
    # disable: 0 to Z (A low) is cell_rise, 1 to Z (A high) cell_fall; the same over the loads;
    # the transition tables hold the driving current's turn-off time
    tables["disable"] = {f"{kind}_{edge}": [[done[("disable", i, level)][kind]] * m for i in range(n)]
                         for kind in ("delay", "slew") for edge, level in (("rise", 0), ("fall", 1))}
    at = min(CAP_SLEW_INDEX, n - 1)
    arc, enable, zcap = done[("arc", at, 0)], done[("enable", at, 0)], done[("zcap",)]
    caps = {cell["input"]: {"rise": arc["cap_rise"], "fall": arc["cap_fall"]},
            cell["enable"]: {"rise": enable["enable_cap_rise"], "fall": enable["enable_cap_fall"]},
            cell["output"]: {edge: max(zcap[(edge, level)] for level in (0, 1)) for edge in ("rise", "fall")}}
    power = {cell["input"]: {"rise": [done[("enable", i, 0)]["off_energy_rise"] for i in range(n)],
                             "fall": [done[("enable", i, 0)]["off_energy_fall"] for i in range(n)]},
             cell["enable"]: {"rise": [0.0] * n,
                              "fall": [sum(done[("enable", i, 0)]["disable_energy"].values()) / 2
                                       for i in range(n)]}}
    return {"tables": tables, "caps": caps, "power": power, "leakage": done[("leakage",)],
            "z_off_cap": {f"{edge},{level}": v for (edge, level), v in zcap.items()}}
