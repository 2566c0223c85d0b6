"""LEF abstract of a slice, from its GDS and the template (architecture, section 5).

    python -m layout.lef CELL build/gds/CELL.gds build/lef/CELL.lef

SIZE from the template (read and checked by layout/template.py, with its
[[widen]] rows), SITE CoreSite, SYMMETRY X Y;
pins from the GDS pin shapes (LAYER.pin) named by their labels (LAYER.text),
in the order of the .subckt line of cells/CELL/CELL.spice, with directions from
cells/CELL/CELL.v; OBS over all other metal. Output is written through a
temporary file; a missing input stops with its name.
"""

import os
import re
import sys
from pathlib import Path

import klayout.db as db

from . import template
from .errors import LayoutError, exit_on_error
from .kit import ROOT, Kit
from .template import width

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
POWER = {"VDD": "POWER", "VSS": "GROUND"}
CLASS = {"tap_slice": "CORE WELLTAP", "fill_slice": "CORE SPACER"}


def subckt_ports(spice, cell):
    """Port names of `.subckt CELL ...` (continuation lines joined)."""
    if not spice.is_file():
        raise LayoutError(f"schematic {spice} is missing")
    text = re.sub(r"\n\+", " ", spice.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise LayoutError(f"{spice} has no .subckt {cell}")


def verilog_directions(verilog, cell):
    """{port: 'INPUT' | 'OUTPUT' | 'INOUT'} from the module's declarations."""
    if not verilog.is_file():
        raise LayoutError(f"Verilog model {verilog} is missing")
    text = re.sub(r"//[^\n]*", "", verilog.read_text())
    m = re.search(rf"\bmodule\s+{re.escape(cell)}\b(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise LayoutError(f"{verilog} has no module {cell}")
    dirs = {}
    for kind, names in re.findall(r"\b(input|output|inout)\b(?:\s+(?:wire|reg))?\s+([^;)]*)", m.group(1)):
        for name in re.split(r"[,\s]+", names.strip()):
            if name:
                dirs[name] = kind.upper()
    return dirs


def fmt(v):
    return f"{v / 1000:.3f}"


def write_lef(cell, gds, out, template_path=template.TEMPLATE):
    kit = Kit()
    tpl = template.load(template_path, kit)
    gds = Path(gds)
    if not gds.is_file():
        raise LayoutError(f"layout {gds} is missing")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"{gds} has no cell {cell}")
    if abs(layout.dbu - 0.001) > 1e-9:
        raise LayoutError(f"{gds}: database unit {layout.dbu}, expected 0.001 um")
    folder = ROOT / "cells" / cell
    ports = subckt_ports(folder / f"{cell}.spice", cell)
    dirs = verilog_directions(folder / f"{cell}.v", cell)

    pin_shapes = {p: {} for p in ports}
    drawn = {}
    for metal in METALS:
        li = layout.find_layer(*kit.layer(metal))
        drawn[metal] = db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()
        drawn[metal].merge()
        pi = layout.find_layer(*kit.layer(metal + ".pin"))
        ti = layout.find_layer(*kit.layer(metal + ".text"))
        if pi is None:
            continue
        pins = db.Region(top.begin_shapes_rec(pi))
        labels = []
        if ti is not None:
            for it in top.begin_shapes_rec(ti).each():
                s = it.shape()
                if s.is_text():
                    labels.append((s.text_string, s.text_pos))
        for poly in pins.each_merged():
            names = {n for n, p in labels if poly.inside(p)}
            if len(names) != 1:
                raise LayoutError(f"{gds}: a {metal} pin shape at {poly.bbox()} has labels {sorted(names)}")
            name = names.pop()
            if name not in pin_shapes:
                raise LayoutError(f"{gds}: pin {name} is not a port of .subckt {cell} {ports}")
            pin_shapes[name].setdefault(metal, db.Region()).insert(poly)
    for p in ports:
        if not pin_shapes[p]:
            raise LayoutError(f"{gds}: port {p} of .subckt {cell} has no pin shape")

    w = width(tpl, cell)
    h = tpl["size"]["height"]
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell}",
             f"  CLASS {CLASS.get(cell, 'CORE')} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell} 0 0 ;",
             f"  SIZE {w:.3f} BY {h:.3f} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {tpl['size']['site']} ;"]
    for p in ports:
        if p in POWER:
            direction, use = "INOUT", POWER[p]
        else:
            if p not in dirs:
                raise LayoutError(f"{folder / (cell + '.v')} declares no direction for port {p}")
            direction, use = dirs[p], "SIGNAL"
        lines += [f"  PIN {p}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if p in POWER:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal in METALS:
            if metal in pin_shapes[p]:
                lines.append(f"      LAYER {metal} ;")
                for b in sorted((b.left, b.bottom, b.right, b.top)
                                for b in pin_shapes[p][metal].merged().decompose_trapezoids_to_region().each()
                                for b in [b.bbox()]):
                    lines.append(f"        RECT {fmt(b[0])} {fmt(b[1])} {fmt(b[2])} {fmt(b[3])} ;")
        lines += ["    END", f"  END {p}"]
    obs = []
    for metal in METALS:
        pins = db.Region()
        for p in ports:
            if metal in pin_shapes[p]:
                pins += pin_shapes[p][metal]
        rest = drawn[metal] - pins
        if rest.is_empty():
            continue
        obs.append(f"    LAYER {metal} ;")
        for b in sorted((b.left, b.bottom, b.right, b.top)
                        for b in rest.decompose_trapezoids_to_region().each()
                        for b in [b.bbox()]):
            obs.append(f"      RECT {fmt(b[0])} {fmt(b[1])} {fmt(b[2])} {fmt(b[3])} ;")
    if obs:
        lines += ["  OBS"] + obs + ["  END"]
    lines += [f"END {cell}", "", "END LIBRARY", ""]

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".lef.part")
    tmp.write_text("\n".join(lines))
    os.replace(tmp, out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python -m layout.lef CELL IN.gds OUT.lef")
    exit_on_error(write_lef, *sys.argv[1:])
