"""Deck text for one ngspice run of a cell: the corner's models, the extracted
netlist, the cell as xdut on nets named as its ports, the supplies, the
caller's sources, loads, initial state, transient and .meas lines."""

import re
from dataclasses import dataclass
from pathlib import Path

from char.spice import OPTIONS, subckt_ports

SUPPLIES = {"VDD", "VSS"}
# Largest time step of every run (ns). Against the steps before (10 ps, and
# a fifth of the ramp below 50 ps slews) it moved no delay by more than
# 0.32 ps and no transition by more than 1 %, at two thirds of the CPU; 50 ps
# moved slews by 2 ps (doc/characterisation.md, Cost).
STEP_NS = 0.02
LV_MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
PLAIN_VALUE = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?[a-zA-Z]*")


def ramp_time(slew, lower=0.2, upper=0.8):
    """Full 0-100 % time (ns) of a straight ramp whose lower-to-upper
    threshold slew is SLEW ns (the library's 20-80 %: slew / 0.6)."""
    return slew / (upper - lower)


def pwl(points):
    """PWL text from (time ns, volts) points."""
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def edges_pwl(vdd, start_level, edges):
    """A straight-ramp waveform: it starts at START_LEVEL (0 or 1) and makes
    each (start time ns, ramp ns) edge in turn, alternating direction."""
    level = start_level
    points = [(0.0, level * vdd)]
    for t, ramp in edges:
        points.append((t, level * vdd))
        level = 1 - level
        points.append((t + ramp, level * vdd))
    return pwl(points)


def pulse_pwl(vdd, t0, width, ramp, high=True):
    """One pulse of WIDTH ns between its 50 % points, on straight ramps of
    RAMP ns (0-100 %); a pulse narrower than its ramp is a truncated
    triangle whose 50 % points still lie WIDTH apart. HIGH: rests at 0."""
    base, top = (0.0, vdd) if high else (vdd, 0.0)
    if width >= ramp:
        points = [(t0, base), (t0 + ramp, top), (t0 + width, top), (t0 + width + ramp, base)]
    else:
        peak = base + (top - base) * (ramp + width) / (2 * ramp)
        points = [(t0, base), (t0 + (ramp + width) / 2, peak), (t0 + width + ramp, base)]
    return points


def fixed_sources(vdd, levels):
    """A DC source on each pin of LEVELS (pin -> 0 or 1)."""
    return [f"v{pin.lower()} {pin.lower()} 0 {level * vdd:g}" for pin, level in levels.items()]


def state_ic(cell, state, vdd):
    """The .ic line that puts the cell's state node where STATE (0 or 1) has
    it; state_is IQ (the default) means the node is high in state 1, IQN
    (cnt_sh's Z, which holds !Q) that it is low."""
    high = state if cell.get("state_is", "IQ") == "IQ" else 1 - state
    return f".ic v(xdut.{cell['state_net']})={high * vdd:g}"


def lv_mos_only(netlist):
    """Whether every device of NETLIST is an sg13_lv_nmos or sg13_lv_pmos (X
    or M lines) or an R or C of a plain value, so that the kit's lv MOS
    models are all it needs."""
    lines = []
    for line in Path(netlist).read_text(encoding="utf-8", errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        letter = words[0][0].upper()
        if letter in "XM":
            names = [w for w in words[1:] if "=" not in w]
            if not names or names[-1].lower() not in LV_MOS:
                return False
        elif letter in "RC":
            if len(words) < 4 or not PLAIN_VALUE.fullmatch(words[3]):
                return False
        else:
            return False
    return True


@dataclass
class Bench:
    cell: str
    netlist: Path
    corner: object      # char.corners.Corner
    pdk_root: str

    def __post_init__(self):
        self.ports = subckt_ports(self.netlist, self.cell)
        self.lv_mos_only = lv_mos_only(self.netlist)

    def deck(self, title, lines, tstop, tmax, measures):
        """Deck text: TITLE; LINES (sources, loads, .ic) in between; a
        transient to TSTOP ns with steps of at most TMAX ns; MEASURES."""
        c = self.corner
        head = [f"* {self.cell}: {title} ({c.name}, {c.vdd:g} V, {c.temp:g} C)"]
        head += c.model_lines(self.pdk_root, self.lv_mos_only)
        head += [f".temp {c.temp:g}", f".include {Path(self.netlist).resolve()}",
                 f"xdut {' '.join(p.lower() for p in self.ports)} {self.cell}",
                 f"vvdd vdd 0 {c.vdd:g}", "vvss vss 0 0"]
        tail = [OPTIONS, f".tran {tmax:.6g}n {tstop:.6g}n 0 {tmax:.6g}n"]
        return "\n".join(head + list(lines) + tail + list(measures) + [".end", ""])
