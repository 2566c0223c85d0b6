"""The datasheet, doc/datasheet.md, from our Liberty and the kit's."""

import argparse
import os
from pathlib import Path

from char.corners import read_corners
from char.errors import CharError, exit_on_error, read_toml
from char.grid_check import interpolate, interpolate_1d
from char.liberty_read import numbers, read
from char.specify import REF_LOAD, REF_SLEW

KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
KIT_CORNER = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C"}
# cell, clock, output, and the clock `when` states whose fall leaves the
# output as it is (the kit's with D = !Q)
ROWS = [("cnt_tspc", "CI", "Q", ["!Q", "Q"]),
        ("sg13g2_dfrbp_1", "CLK", "Q", ["(D * RESET_B * !Q * Q_N)", "(!D * RESET_B * Q * !Q_N)"])]


def end_segment(index, x):
    """X clamped to INDEX, how far it was off, and the index pair whose
    segment carries it past the end (None inside)."""
    inside = min(max(x, index[0]), index[-1])
    if x == inside:
        return inside, 0.0, None
    return inside, x - inside, (0, 1) if x < index[0] else (len(index) - 2, len(index) - 1)


def table_at(group, slew, load):
    """Bilinear inside the grid and linear along the end segment past it,
    as STA tools do. The kit's three-state tables start at 5.5 fF, a little
    above REF_LOAD, so the end segment is needed."""
    index_1 = numbers(group.attrs["index_1"])
    rows = [numbers([r]) for r in group.attrs["values"]]
    if "index_2" not in group.attrs:
        x, off, pair = end_segment(index_1, slew)
        value = interpolate_1d(index_1, rows[0], x)
        if pair:
            a, b = pair
            value += off * (rows[0][b] - rows[0][a]) / (index_1[b] - index_1[a])
        return value
    index_2 = numbers(group.attrs["index_2"])
    x, off_x, pair_x = end_segment(index_1, slew)
    y, off_y, pair_y = end_segment(index_2, load)
    value = interpolate(index_1, index_2, rows, x, y)
    if pair_x:
        a, b = (index_1[k] for k in pair_x)
        value += off_x * (interpolate(index_1, index_2, rows, b, y)
                          - interpolate(index_1, index_2, rows, a, y)) / (b - a)
    if pair_y:
        a, b = (index_2[k] for k in pair_y)
        value += off_y * (interpolate(index_1, index_2, rows, x, b)
                          - interpolate(index_1, index_2, rows, x, a)) / (b - a)
    return value


def figures(lib, cell_name, clock, out, clock_states, where):
    """Area (um2), clock to OUT rise and fall (ps), energy per cycle (fJ),
    leakage (pW)."""
    cell = lib.one("cell", cell_name, where=where)
    pin = cell.one("pin", out, where=f"{where}: {cell_name}")
    timing = [t for t in pin.find("timing")
              if t.attrs.get("related_pin") == clock and t.attrs.get("timing_type") == "rising_edge"]
    power = [p for p in pin.find("internal_power") if p.attrs.get("related_pin") == clock]
    if len(timing) != 1 or len(power) != 1:
        raise CharError(f"{where}: {cell_name} pin {out}: no single arc or energy from {clock}")
    rise = table_at(timing[0].one("cell_rise"), REF_SLEW, REF_LOAD) * 1e3
    fall = table_at(timing[0].one("cell_fall"), REF_SLEW, REF_LOAD) * 1e3
    toggle = sum(table_at(power[0].one(k), REF_SLEW, REF_LOAD) for k in ("rise_power", "fall_power")) / 2
    clock_pin = cell.one("pin", clock, where=f"{where}: {cell_name}")
    quiet = []
    for when in clock_states:
        found = [p for p in clock_pin.find("internal_power") if p.attrs.get("when") == when]
        if len(found) != 1:
            raise CharError(f"{where}: {cell_name} pin {clock}: no internal_power when {when}")
        quiet.append(table_at(found[0].one("fall_power"), REF_SLEW, REF_LOAD))
    energy = (toggle + sum(quiet) / len(quiet)) * 1e3
    return (float(cell.attrs["area"]), rise, fall, energy, float(cell.attrs["cell_leakage_power"]))


def timing_of(pin, related, kinds, where):
    found = [t for t in pin.find("timing") if t.attrs.get("related_pin") == related
             and t.attrs.get("timing_type", "combinational") in kinds]
    if len(found) != 1:
        raise CharError(f"{where}: pin {pin.args[0]}: {len(found)} {' or '.join(kinds)} arcs from {related}, not one")
    return found[0]


def power_of(pin, related, where, when=None):
    found = [p for p in pin.find("internal_power") if p.attrs.get("related_pin") == related
             and (when is None or p.attrs.get("when") == when)]
    if len(found) != 1:
        raise CharError(f"{where}: pin {pin.args[0]}: {len(found)} internal_power groups from {related}"
                        f"{f' when {when}' if when else ''}, not one")
    return found[0]


def pin_fall(pin, when, where):
    """fall_power (pJ) of the pin's own internal_power WHEN, at REF_SLEW."""
    found = [p for p in pin.find("internal_power") if p.attrs.get("when") == when and "related_pin" not in p.attrs]
    if len(found) != 1:
        raise CharError(f"{where}: pin {pin.args[0]}: no internal_power when {when}")
    return table_at(found[0].one("fall_power"), REF_SLEW, REF_LOAD)


def edge_figures(cell, clock, out, fall_states, where):
    """Clock to OUT rise and fall (ps) and energy per cycle (fJ). The energy
    is the mean of OUT's rise and fall energy from CLOCK plus the mean of the
    clock pin's fall_power in FALL_STATES."""
    pin = cell.one("pin", out, where=where)
    timing = timing_of(pin, clock, ("rising_edge",), where)
    rise = table_at(timing.one("cell_rise"), REF_SLEW, REF_LOAD) * 1e3
    fall = table_at(timing.one("cell_fall"), REF_SLEW, REF_LOAD) * 1e3
    power = power_of(pin, clock, where)
    switch = sum(table_at(power.one(k), REF_SLEW, REF_LOAD) for k in ("rise_power", "fall_power")) / 2
    clock_pin = cell.one("pin", clock, where=where)
    quiet = [pin_fall(clock_pin, when, where) for when in fall_states]
    return rise, fall, (switch + sum(quiet) / len(quiet)) * 1e3


def setup_hold(cell, data, clock, where):
    """Setup and hold (ps) of DATA to CLOCK, each the greater of its rise
    and fall constraint, at REF_SLEW on both pins."""
    pin = cell.one("pin", data, where=where)
    out = []
    for kind in ("setup_rising", "hold_rising"):
        timing = timing_of(pin, clock, (kind,), where)
        out.append(max(interpolate(numbers(t.attrs["index_1"]), numbers(t.attrs["index_2"]),
                                   [numbers([r]) for r in t.attrs["values"]], REF_SLEW, REF_SLEW)
                       for t in (timing.one("rise_constraint"), timing.one("fall_constraint"))) * 1e3)
    return out


# pin and state names, ours and the kit's
SHIFT_KIT = {"cell": "sg13g2_dfrbp_1", "clock": "CLK", "data": "D", "out": "Q",
             "toggle": ["(D * RESET_B * !Q * Q_N)", "(!D * RESET_B * Q * !Q_N)"],
             "shift": ["(D * RESET_B * Q * !Q_N)", "(!D * RESET_B * !Q * Q_N)"]}
SHIFT_OURS = {"cell": "cnt_sh", "clock": "CI", "shift_clock": "SCK", "data": "D", "out": "Q",
              "toggle": ["!LOAD&Q", "!LOAD&!Q"], "shift": ["LOAD&D&Q", "LOAD&!D&!Q"]}
TBUF_KIT = {"cell": "sg13g2_ebufn_2", "input": "A", "enable": "TE_B", "out": "Z"}
TBUF_OURS = {"cell": "col_tbuf", "input": "A", "enable": "OE", "out": "Z"}


def shift_row(lib, names, where):
    """Area, count clock to Q (rise, fall, energy), shift clock to Q (rise,
    fall, energy), setup, hold and leakage. The kit's flip-flop has one clock
    for both."""
    cell = lib.one("cell", names["cell"], where=where)
    where = f"{where}: {names['cell']}"
    toggle = edge_figures(cell, names["clock"], names["out"], names["toggle"], where)
    shifting = edge_figures(cell, names.get("shift_clock", names["clock"]), names["out"], names["shift"], where)
    sh = setup_hold(cell, names["data"], names.get("shift_clock", names["clock"]), where)
    return (float(cell.attrs["area"]), *toggle, *shifting, *sh, float(cell.attrs["cell_leakage_power"]))


def tbuf_row(lib, names, where):
    """Area, A to Z, enable and disable (ps, rise and fall each), energy
    per A toggle (fJ), Z's capacitance (fF) and leakage (pW)."""
    cell = lib.one("cell", names["cell"], where=where)
    where = f"{where}: {names['cell']}"
    z = cell.one("pin", names["out"], where=where)
    figures = [float(cell.attrs["area"])]
    for related, kind in ((names["input"], ("combinational",)), (names["enable"], ("three_state_enable",)),
                          (names["enable"], ("three_state_disable",))):
        timing = timing_of(z, related, kind, where)
        figures += [table_at(timing.one(k), REF_SLEW, REF_LOAD) * 1e3 for k in ("cell_rise", "cell_fall")]
    power = power_of(z, names["input"], where)
    figures.append(sum(table_at(power.one(k), REF_SLEW, REF_LOAD) for k in ("rise_power", "fall_power")) / 2 * 1e3)
    figures += [float(z.attrs["capacitance"]) * 1e3, float(cell.attrs["cell_leakage_power"])]
    return figures


def diagram_text(path):
    """The diagram's lines with its headings one level down."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CharError(f"{path}: cnt_sh's mode-change timing diagram not found "
                        f"(benches/mode_diagram.py writes it)") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# ") or "```" not in text:
        raise CharError(f"{path}: not a timing diagram of benches/mode_diagram.py (no title or no drawing)")
    body = ["#" + l if l.startswith("## ") else l for l in lines[1:]]
    while body and not body[0].strip():
        body.pop(0)
    return body


PROTOCOL = """## cnt_sh's mode change

LOAD selects the mode. With LOAD = 0 (LOADN = 1) cnt_sh counts, toggling on
each rising CI, and with LOAD = 1 (LOADN = 0) it shifts, taking D on each
rising SCK. Its clock is CI or SCK through a pair of transmission gates that
LOAD and LOADN switch. The protocol, kept by every bench:

- SCK rests high (its level after an edge) while LOAD falls, and low (its
  level before an edge) while LOAD rises.
- LOADN is LOAD's complement and may lag or lead it by up to 100 ps, because
  the two arrive on column buses of their own.

When the protocol is kept, the bit's clock moves from one source to the
other without a rising edge, whatever CI and the stored word hold. The word
is kept, and the mode change counts nothing and shifts nothing. When it is
broken (LOAD rising while SCK is high and CI low, or falling while SCK is
low and CI high), the clock rises as the data select moves, and the bit
races between D and its own toggle. In schematic runs it took D in some
cases and toggled in others (doc/characterisation.md), so the Liberty's
statetable gives its state as X there, and a column read after such a
change may read wrong. The runs below, of a 4-bit column on cnt_sh's
schematic, show both.
"""


def datasheet(pdk_root, diagram=Path("build/doc/mode_diagram.md"), lib_dir=Path("build/lib"),
              rates=Path("doc/chain_rates.toml"), state=Path("doc/mode_state.toml")):
    diagram_lines = diagram_text(diagram)
    corners = read_corners()
    lines = ["# inrush-nibble datasheet",
             "",
             "Generated by char/datasheet.py, do not edit (`make views` copies it from build/doc/).",
             "",
             "Each slice is set beside the kit's standard cell that it stands in for."]
    lines += sources(corners, lib_dir) + [
             f"Every delay and energy is taken at an input slew of {REF_SLEW * 1e3:g} ps (20-80 %) and a",
             f"load of {REF_LOAD * 1e3:g} fF, interpolated in the kit's grid. Leakage is",
             "cell_leakage_power, the mean over the states.",
             "",
             "## cnt_tspc beside the kit's sg13g2_dfrbp_1",
             "",
             "cnt_tspc has no reset and no data input. It is the bare counter bit of",
             "tspc16, whereas sg13g2_dfrbp_1 needs its Q_N wired to D to toggle. The",
             "counter bit with readout is cnt_sh, below.",
             "",
             "Energy per toggle is the energy of one clock cycle that toggles Q. It is",
             "the mean of Q's rise and fall internal energy from the clock (the whole",
             "cell's, on the edge that switches Q), plus the clock pin's energy on the",
             "falling edge, which leaves Q as it is (the mean of its states, for",
             "sg13g2_dfrbp_1 the states with D = !Q, as in a toggle). The kit's tables",
             "grow by about V^2/2 per unit of load on both edges, ours by about a tenth",
             "of that (the short-circuit current of a slower output edge): at 5 fF that",
             "is 3.6 fJ (tt) more in the kit's figure.",
             "",
             "| corner | cell | area um^2 | clock to Q rise ps | clock to Q fall ps | energy per toggle fJ | leakage pW |",
             "|---|---|---|---|---|---|---|"]
    for name in ("tt", "ss"):
        corner = corners[name]
        ours = Path(lib_dir) / f"{corner.lib_name}.lib"
        kit = Path(pdk_root) / KIT_LIB.format(KIT_CORNER[name])
        for (cell, clock, out, states), path in zip(ROWS, (ours, kit)):
            lib = read(path)
            area, rise, fall, energy, leak = figures(lib, cell, clock, out, states, str(path))
            lines.append(f"| {name} | {cell} | {area:.2f} | {rise:.1f} | {fall:.1f} | {energy:.1f} | {leak:.0f} |")
    lines += ["", "cnt_tspc's Q comes through a small output inverter (0.30 um) from QN. QN",
              "drives the next bit's CI in a chain and rises sooner:", ""]
    for name in ("tt", "ss"):
        lib = read(Path(lib_dir) / f"{corners[name].lib_name}.lib")
        _, rise, fall, _, _ = figures(lib, "cnt_tspc", "CI", "QN", ROWS[0][3], name)
        lines.append(f"- {name}: CI to QN rise {rise:.1f} ps, fall {fall:.1f} ps (same point).")
    lines += [""]
    lines += shift_section(corners, pdk_root, lib_dir) + tbuf_section(corners, pdk_root, lib_dir)
    lines += chain_section(rates) + state_section(state)
    lines += PROTOCOL.splitlines() + [""] + diagram_lines + [""]
    return "\n".join(lines)


def sources(corners, lib_dir):
    return [f"Our figures come from {' and '.join(str(Path(lib_dir) / f'{corners[n].lib_name}.lib') for n in ('tt', 'ss'))}",
            "(char/characterise.py on the netlists of `signoff extract`), and the kit's from",
            f"its own {' and '.join(KIT_LIB.format(KIT_CORNER[n]).split('/')[-1] for n in ('tt', 'ss'))}."]


def shift_section(corners, pdk_root, lib_dir):
    lines = ["## cnt_sh beside the kit's sg13g2_dfrbp_1",
        "",
        "sg13g2_dfrbp_1 has a reset (RESET_B) and one clock. cnt_sh has no reset, and",
        "LOAD selects one of its two clocks by the protocol below.",
        "",
        "In count mode cnt_sh has LOAD = 0 and is clocked by CI, and the kit's",
        "flip-flop works as a toggle (Q_N to D). In shift mode cnt_sh has LOAD = 1 and",
        "is clocked by SCK, and the kit's flip-flop takes D. Energy per cycle is the",
        "mean of Q's rise and fall energy from the clock plus the clock pin's",
        "falling-edge energy in the states that the cycle leaves (in count mode Q at",
        "either level, with D = !Q for the kit's cell, and in shift mode D = Q). Setup",
        "and hold are those of D to the shift clock (the kit's to CLK), each the",
        f"greater of D rising and falling, at {REF_SLEW * 1e3:g} ps on both pins.",
        "",
        "| corner | cell | area um^2 | count: clock to Q rise ps | fall ps | energy fJ "
        "| shift: clock to Q rise ps | fall ps | energy fJ | setup ps | hold ps | leakage pW |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name in ("tt", "ss"):
        corner = corners[name]
        for names, path in ((SHIFT_OURS, Path(lib_dir) / f"{corner.lib_name}.lib"),
                            (SHIFT_KIT, Path(pdk_root) / KIT_LIB.format(KIT_CORNER[name]))):
            f = shift_row(read(path), names, str(path))
            lines.append(f"| {name} | {names['cell']} | {f[0]:.2f} | {f[1]:.1f} | {f[2]:.1f} | {f[3]:.1f} "
                         f"| {f[4]:.1f} | {f[5]:.1f} | {f[6]:.1f} | {f[7]:.0f} | {f[8]:.0f} | {f[9]:.0f} |")
    return lines + [""]


def tbuf_section(corners, pdk_root, lib_dir):
    lines = ["## col_tbuf beside the kit's sg13g2_ebufn_2",
        "",
        "Enable is OE rising (the kit's TE_B falling), with Z starting from the rail",
        "opposite to A, and its rise and fall are Z's. Disable is 0 to Z and 1 to Z",
        "(cell_rise and cell_fall of the three_state_disable arc). Ours runs until the",
        "driving device's current is down to 10 % of its value while on, with Z held",
        "at vdd/2. Energy per A toggle is the mean of Z's rise and fall energy from A.",
        "Z's capacitance is taken with the driver off (ours as the charge over the",
        "swing from outside, with OE = 0). Our leakage with OE = 0 is the mean of Z",
        "held at 0 and at vdd in turn.",
        "",
        "| corner | cell | area um^2 | A to Z rise ps | fall ps | enable rise ps | fall ps "
        "| disable 0-Z ps | 1-Z ps | energy fJ | Z cap fF | leakage pW |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name in ("tt", "ss"):
        corner = corners[name]
        for names, path in ((TBUF_OURS, Path(lib_dir) / f"{corner.lib_name}.lib"),
                            (TBUF_KIT, Path(pdk_root) / KIT_LIB.format(KIT_CORNER[name]))):
            f = tbuf_row(read(path), names, str(path))
            lines.append(f"| {name} | {names['cell']} | {f[0]:.2f} | " + " | ".join(f"{x:.1f}" for x in f[1:8])
                         + f" | {f[8]:.2f} | {f[9]:.0f} |")
    return lines + [""]


# the chains of benches/chain.py and the array whose count rows they stand for
CHAIN_ROWS = [("cnt_tspc", "tspc16"), ("cnt_sh", "col16"), ("sg13g2_dfrbp_1", None)]
CHAIN_RUNS = ("before", "after")


def count_targets(limits):
    """{(array, corner): (row name, MHz)} of the locked count rows (bits read
    wrong at a rate; the energy rows share their bench)."""
    targets = {}
    for row in read_toml(limits, "limits file").get("spec", []):
        figure = str(row.get("figure", ""))
        if not (figure.startswith("count.") and figure.endswith("_bit_errors")):
            continue
        try:
            for corner in row["corners"]:
                if (row["cell"], corner) in targets:
                    raise CharError(f"{limits}: two count rows of {row['cell']} at {corner}")
                targets[(row["cell"], corner)] = (row["name"], float(row["at"]["rate_mhz"]))
        except (KeyError, TypeError, ValueError) as err:
            raise CharError(f"{limits}: count row {row.get('name', '?')}: bad or missing key {err}") from None
    return targets


def chain_section(record, limits="signoff/slices.limits.toml"):
    """The chains' rates, energy and area, before and after, beside the count targets."""
    runs = read_toml(record, "chain rate record (make rate RATE_AS=...)")
    if not any(name in runs for name in CHAIN_RUNS):
        raise CharError(f"{record}: neither a before nor an after run")
    targets = count_targets(limits)
    rows = {}
    for name in CHAIN_RUNS:
        if name not in runs:
            continue
        run = runs[name]
        for key in ("commit", "date", "chain"):
            if key not in run:
                raise CharError(f"{record}: run {name} has no {key}")
        rows[name] = {row.get("cell"): row for row in run["chain"]}
        for cell, _ in CHAIN_ROWS:
            if cell not in rows[name]:
                raise CharError(f"{record}: run {name} has no chain of {cell}")

    def shown(name, cell, key, form):
        if name not in rows:
            return "not run yet"
        value = rows[name][cell].get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise CharError(f"{record}: run {name}, {cell}: {key} missing or not a number")
        return format(value, form)

    def run_name(name):
        if name not in runs:
            return f"The {name} run has not been made yet."
        made = {}
        for row in runs[name]["chain"]:
            stamp = tuple(row.get(key, runs[name].get(key)) for key in ("commit", "dirty", "date"))
            made.setdefault(stamp, []).append(row["cell"])
        parts = [f"{' and '.join(cells) + ' ' if len(made) > 1 else ''}at {commit}"
                 f"{' with uncommitted changes' if dirty else ''} on {day}"
                 for (commit, dirty, day), cells in made.items()]
        return f"The {name} run was made {', '.join(parts)}."

    lines = ["## Count rate of 16-bit ripple chains",
             "",
             "Each chain has 16 bits of one cell, every bit clocked by the carry of",
             "the bit before (benches/chain.py, `make rate`). The highest rate is the",
             "fastest hit clock at which 16 hits counted right from both 0x0000 and",
             "0x7FFF. Energy a hit is the supply charge of 16 hits at 100 MHz from",
             "0x0000, times VDD, over 16. Area a bit is the cell's LEF size. The",
             "targets are those of the count rows of the 16-bit arrays built from",
             "these cells (tspc16 of cnt_tspc, col16 of cnt_sh).",
             "",
             " ".join(run_name(name) for name in CHAIN_RUNS),
             "",
             "| counter | corner | target MHz | highest rate before MHz | after MHz "
             "| energy a hit before fJ (tt) | after fJ | area a bit before um^2 | after um^2 |",
             "|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for cell, array in CHAIN_ROWS:
        for corner in ("tt", "ss"):
            row_name, target = targets.get((array, corner), (None, None))
            if array and target is None:
                raise CharError(f"{limits}: no count row of {array} at {corner}")
            line = [cell, corner, f"{target:g}" if target else "none"]
            line += [shown(name, cell, f"{corner}_mhz", "g") for name in CHAIN_RUNS]
            line += [shown(name, cell, "fj_per_hit", ".1f") for name in CHAIN_RUNS]
            line += [shown(name, cell, "area_um2", ".2f") for name in CHAIN_RUNS]
            lines.append("| " + " | ".join(line) + " |")
            for name in CHAIN_RUNS:
                if target and name in rows and rows[name][cell][f"{corner}_mhz"] < target:
                    rate = rows[name][cell][f"{corner}_mhz"]
                    misses.append(f"In the {name} run, {cell} counts up to {rate:g} MHz at {corner}, "
                                  f"short of the {target:g} MHz of {row_name}.")
    lines += ["", *(misses or ["Every chain meets its target in every run made."]), ""]
    return lines


# the rows of signoff/slices.toml that judge the state node, by direction
STATE_ROWS = {"toward": "mode_state_sh4", "away": "mode_kick_sh4"}


def state_limits(config):
    """{direction: max % of VDD} from the rows of STATE_ROWS in CONFIG."""
    rows = {row.get("name"): row for row in read_toml(config, "sign-off configuration").get("spec", [])}
    limits = {}
    for direction, name in STATE_ROWS.items():
        try:
            limits[direction] = float(rows[name]["max"])
        except (KeyError, TypeError, ValueError):
            raise CharError(f"{config}: no row {name} with a max") from None
    return limits


def state_section(path, config="signoff/slices.toml"):
    """cnt_sh's state node at LOAD's edges, from the record of `make mode-state`."""
    record = read_toml(path, "mode-state record")
    limits = state_limits(config)
    try:
        run = f"{record['commit']}{' with uncommitted changes' if record['dirty'] else ''} on {record['date']}"
        corner = record["corner"]
        toward = (float(record["toward"]["pct"]), record["toward"]["where"])
        away = (float(record["away"]["pct"]), record["away"]["where"])
    except (KeyError, TypeError, ValueError) as err:
        raise CharError(f"{path}: bad or missing key {err}") from None
    lines = ["## cnt_sh's state node at LOAD's edges",
             "",
             "The state node Z drives gates only, so a mode change cannot share charge",
             "with it. The rows mode_state_sh4 and mode_kick_sh4 of signoff/slices.toml",
             "take the largest move of any bit's Z in the 4-bit column of mode_change_sh4,",
             "from 0.2 ns before each LOAD edge to 0.9 ns after, over all 36 runs of",
             f"a corner. The figures below are from `make mode-state` at {run}, at {corner}",
             "on the extracted netlist.",
             "",
             "| move of Z | largest, % of VDD | limit | run |",
             "|---|---|---|---|",
             f"| toward its other level | {toward[0]:.1f} | {limits['toward']:g} | {toward[1]} |",
             f"| away from its level | {away[0]:.1f} | {limits['away']:g} (stretch) | {away[1]} |",
             ""]
    if toward[0] > limits["toward"]:
        lines += [f"The move toward the other level misses {limits['toward']:g} %, so the row "
                  f"{STATE_ROWS['toward']} fails.", ""]
    if away[0] > limits["away"]:
        lines += [f"The move away from its level misses {limits['away']:g} %. A high Z is kicked up as Y",
                  "precharges on a falling K, on every falling clock in count mode as well, so",
                  "Z goes past its rail, away from the threshold.",
                  ""]
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out")
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    ap.add_argument("--diagram", default="build/doc/mode_diagram.md")
    ap.add_argument("--lib", default="build/lib")
    ap.add_argument("--rates", default="doc/chain_rates.toml")
    ap.add_argument("--state", default="doc/mode_state.toml")
    args = ap.parse_args(argv)
    text = datasheet(args.pdk_root, Path(args.diagram), Path(args.lib), Path(args.rates), Path(args.state))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


if __name__ == "__main__":
    exit_on_error(main)
