"""Write build/verilog/CELL.v: the function from cells/CELL/CELL.v with a
specify block whose delays and pulse widths come from the typical Liberty
(architecture, section 6).

    python -m char.specify LIB CELL OUT

Each clock-to-output delay is the table's value at one grid point, REF_SLEW
(ns, input slew) and REF_LOAD (pF, output load, about one next bit's clock
pin), as (rise, fall); each $width is the min_pulse_width table's value at
REF_SLEW; each $setuphold takes the greater of the rise and fall
constraints at REF_SLEW for both the data and the clock. An edge path names
its data source: the ff's next state, or for a statetable cell (cnt_sh) the
data pin with a setup to that clock, else the other output (a toggle). A
cell with no timing gets the function alone.
"""

import argparse
import re
from pathlib import Path

from char.errors import CharError, exit_on_error
from char.liberty_read import numbers, read, table_value

REF_SLEW = 0.06        # ns, a grid point of char/cells.toml
REF_LOAD = 0.005       # pF, a grid point: a next bit's CI is about 7.5 fF (Liberty)


def grid_index(table, axis, value, where):
    index = numbers(table.attrs.get(f"index_{axis}", []))
    for k, v in enumerate(index):
        if abs(v - value) < 1e-9:
            return k
    raise CharError(f"{where}: {value:g} is not on index_{axis} ({', '.join(f'{v:g}' for v in index)})")


def statetable_sources(cell):
    """(clock, output pin) -> the Verilog data source of its edge path in a
    statetable cell: the data pin that has a setup to that clock, else the
    other output (a toggle). No polarity (+: or -:): Yosys reads -: as a
    part-select and fails."""
    outputs = {p.args[0]: p.attrs.get("function") for p in cell.find("pin")
               if p.attrs.get("direction") == "output"}
    data = {}
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            if timing.attrs.get("timing_type") == "setup_rising":
                data[timing.attrs.get("related_pin")] = pin.args[0]
    by_function = {f: p for p, f in outputs.items()}
    sources = {}
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            if timing.attrs.get("timing_type") != "rising_edge":
                continue
            clock, out = timing.attrs.get("related_pin"), pin.args[0]
            function = outputs.get(out)
            other = by_function.get("!IQ" if function == "IQ" else "IQ")
            if clock in data:
                sources[(clock, out)] = f"({out} : {data[clock]})"
            elif other:
                sources[(clock, out)] = f"({out} : {other})"
    return sources


def data_sources(cell):
    """Output pin -> the Verilog data source of its edge path: the ff's
    next state in pin names (a toggle's Q takes QN, its QN takes Q); keys
    (None, pin). A statetable cell's come from statetable_sources."""
    if cell.find("statetable"):
        return statetable_sources(cell)
    by_function = {p.attrs.get("function"): p.args[0] for p in cell.find("pin")
                   if p.attrs.get("function") in ("IQ", "IQN")}
    ffs = cell.find("ff")
    if len(ffs) != 1:
        return {}
    next_state = ffs[0].attrs.get("next_state", "")
    flip = {"IQ": "IQN", "IQN": "IQ"}
    sources = {}
    for function, pin in by_function.items():
        state = next_state if function == "IQ" else flip.get(next_state)
        if state in by_function:
            sources[(None, pin)] = f"({pin} : {by_function[state]})"
        elif function == "IQ":
            sources[(None, pin)] = f"({pin} : {next_state})"
        else:
            sources[(None, pin)] = f"({pin} -: {next_state})"
    return sources


def clock_arcs(cell, where):
    """(edge, related pin, output path, rise ns, fall ns) for each edge arc."""
    arcs = []
    sources = data_sources(cell)
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            if timing.attrs.get("timing_type") not in ("rising_edge", "falling_edge"):
                continue
            values = {}
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.find(kind)
                if len(tables) != 1:
                    raise CharError(f"{where}: pin {pin.args[0]}: no {kind} table")
                t = tables[0]
                i = grid_index(t, 1, REF_SLEW, f"{where}: pin {pin.args[0]} {kind}")
                j = grid_index(t, 2, REF_LOAD, f"{where}: pin {pin.args[0]} {kind}")
                values[kind] = table_value(t, i, j)
            edge = "posedge" if timing.attrs["timing_type"] == "rising_edge" else "negedge"
            related, out = timing.attrs["related_pin"], pin.args[0]
            arcs.append((edge, related, sources.get((related, out), sources.get((None, out), out)),
                         values["cell_rise"], values["cell_fall"]))
    return arcs


def table_pair(timing, where, kinds=("cell_rise", "cell_fall")):
    """The KINDS tables of a timing group at REF_SLEW and REF_LOAD."""
    values = []
    for kind in kinds:
        tables = timing.find(kind)
        if len(tables) != 1:
            raise CharError(f"{where}: no {kind} table")
        t = tables[0]
        values.append(table_value(t, grid_index(t, 1, REF_SLEW, f"{where} {kind}"),
                                  grid_index(t, 2, REF_LOAD, f"{where} {kind}")))
    return values


def level_arcs(cell, where):
    """(related pin, output, delays ns) of each combinational arc, as
    (rise, fall), and of each enable pin's three-state arcs, as the six
    delays of a Verilog path: 0-1 and 1-0 (taken as the enable's, for an
    enable pin moves Z only out of or into z), 0-z and z-1, 1-z and z-0."""
    plain, enable, disable = [], {}, {}
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            kind = timing.attrs.get("timing_type", "combinational")
            related, out = timing.attrs.get("related_pin"), pin.args[0]
            at = f"{where}: pin {out} from {related}"
            if kind == "combinational":
                plain.append((related, out, table_pair(timing, at)))
            elif kind == "three_state_enable":
                enable[(related, out)] = table_pair(timing, at)
            elif kind == "three_state_disable":
                disable[(related, out)] = table_pair(timing, at)
    if set(enable) != set(disable):
        raise CharError(f"{where}: an enable without its disable arc, or the reverse")
    for key, (z1, z0) in enable.items():
        off0, off1 = disable[key]          # cell_rise is 0 to z, cell_fall 1 to z
        plain.append((*key, [z1, z0, off0, z1, off1, z0]))
    return plain


def setup_holds(cell, where):
    """(clock, data pin, setup ns, hold ns) of each data pin with setup_rising
    and hold_rising tables: each the greater of its rise and fall constraint
    at REF_SLEW for the data (index_1) and the clock (index_2)."""
    found = {}
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            kind = {"setup_rising": "setup", "hold_rising": "hold"}.get(timing.attrs.get("timing_type"))
            if not kind:
                continue
            values = []
            for edge in ("rise_constraint", "fall_constraint"):
                for t in timing.find(edge):
                    i = grid_index(t, 1, REF_SLEW, f"{where}: pin {pin.args[0]} {kind} {edge}")
                    j = grid_index(t, 2, REF_SLEW, f"{where}: pin {pin.args[0]} {kind} {edge}")
                    values.append(table_value(t, i, j))
            if not values:
                raise CharError(f"{where}: pin {pin.args[0]}: {kind} with no constraint table")
            found.setdefault((timing.attrs["related_pin"], pin.args[0]), {})[kind] = max(values)
    out = []
    for (clock, data), v in found.items():
        if set(v) != {"setup", "hold"}:
            raise CharError(f"{where}: pin {data}: a setup without a hold to {clock}, or the reverse")
        out.append((clock, data, v["setup"], v["hold"]))
    return out


def widths(cell, where):
    """(edge, pin, ns) of each min_pulse_width table: rise_constraint is the
    high pulse (posedge), fall_constraint the low one (negedge)."""
    out = []
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            if timing.attrs.get("timing_type") != "min_pulse_width":
                continue
            for kind, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                for t in timing.find(kind):
                    i = grid_index(t, 1, REF_SLEW, f"{where}: pin {pin.args[0]} {kind}")
                    out.append((edge, pin.args[0], table_value(t, i)))
    return out


def specify_block(arcs, checks, constraints=(), levels=()):
    lines = ["    // Delays (ns) from the tt Liberty at input slew "
             f"{REF_SLEW:g} ns and load {REF_LOAD:g} pF (char/specify.py)",
             "    specify"]
    for related, out, delays in levels:
        lines.append(f"        ({related} => {out}) = ({', '.join(f'{d:.3f}' for d in delays)});")
    for edge, related, out, rise, fall in arcs:
        lines.append(f"        ({edge} {related} => {out}) = ({rise:.3f}, {fall:.3f});")
    for edge, pin, width in checks:
        lines.append(f"        $width ({edge} {pin}, {width:.3f});")
    for clock, data, setup, hold in constraints:
        lines.append(f"        $setuphold (posedge {clock}, {data}, {setup:.3f}, {hold:.3f});")
    lines.append("    endspecify")
    return lines


def with_specify(function_text, cell_name, block, lib_path):
    """FUNCTION_TEXT (the cell's model) with BLOCK before its endmodule."""
    if not re.search(rf"^\s*module\s+{re.escape(cell_name)}\b", function_text, re.M):
        raise CharError(f"cells/{cell_name}/{cell_name}.v: no module {cell_name}")
    parts = function_text.rsplit("endmodule", 1)
    if len(parts) != 2:
        raise CharError(f"cells/{cell_name}/{cell_name}.v: no endmodule")
    head = [f"// Generated by char/specify.py from cells/{cell_name}/{cell_name}.v and",
            f"// {lib_path}; do not edit (`make views` copies it to verilog/).",
            "`timescale 1ns/1ps"]
    body = parts[0] + ("\n".join(block) + "\n" if block else "") + "endmodule" + parts[1]
    return "\n".join(head) + "\n" + body


def write_model(lib_path, cell_name, out, function_path=None):
    function_path = Path(function_path or f"cells/{cell_name}/{cell_name}.v")
    try:
        function_text = function_path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CharError(f"{function_path}: Verilog function of {cell_name} not found") from None
    lib = read(lib_path)
    cell = lib.one("cell", cell_name, where=str(lib_path))
    where = f"{lib_path}: cell {cell_name}"
    arcs, checks, constraints = clock_arcs(cell, where), widths(cell, where), setup_holds(cell, where)
    levels = level_arcs(cell, where)
    block = specify_block(arcs, checks, constraints, levels) if arcs or checks or constraints or levels else []
    text = with_specify(function_text, cell_name, block, lib_path)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".v.tmp")
    tmp.write_text(text)
    tmp.replace(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("cell")
    ap.add_argument("out")
    args = ap.parse_args(argv)
    write_model(args.lib, args.cell, args.out)


if __name__ == "__main__":
    exit_on_error(main)
