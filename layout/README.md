# Layout

Every slice is drawn by a generator of its own, cells/NAME/NAME.py, on the
frame. The frame (layout/frame.py) draws the rails, tap strips, NWell and
pSD bands, the boundary and the pins on the template's tracks, and the core
sits between frame and pins. A slice takes lclayout's core only where two
builds are byte-identical and the framed core is clean in the kit's DRC and
LVS. Elsewhere the cell has its own klayout.db placement and routing.

| cell | core source | measured reason |
|---|---|---|
| tap_slice | none (frame plus ntap1 and ptap1 areas drawn by the generator) | no transistor |
| fill_slice | none (frame only) | no transistor |
| cnt_tspc | own: layout/draw.py (rows, gates, contacts) and layout/route.py (maze routing on Metal1 and Metal2), drawn in 20 sites and moved right with CI_IN at the column pitch (cells/cnt_tspc/README.md) | lclayout 0.0.18 failed both conditions in the probe below |
| cnt_sh | own: layout/draw.py (rows, gates, contacts), wiring drawn net by net in cells/cnt_sh/cnt_sh.py (wires()), layout/route.py only for the fills, Metal3 pins by layout/upper.py | lclayout not probed on it (its keepers are 0.50 and 1.00 um long, as cnt_tspc's); layout/route.py's maze router found no routing at 25 to 29 sites in the runs made while it was drawn (cells/cnt_sh/README.md) |
| col_tbuf | own: layout/draw.py, layout/route.py, OE and Z on Metal3 by layout/upper.py | lclayout not probed on it, but the probe's general findings below (pins not fixed, no free Metal2 track, builds differ) apply |

## The own core of cnt_tspc

layout/ is a package (layout.template, layout.kit, layout.frame,
layout.core, layout.draw, layout.route, layout.lef). Its code raises
LayoutError, and the main() of each command turns that into exit 1 with the
message.

cells/cnt_tspc/cnt_tspc.py lists the PMOS and NMOS rows (regions and gates,
left to right), the gate contacts in the band between the rows, two GatPoly
bridges (CI, QN) and the pins. layout/draw.py packs the gate columns at the
kit's minimum spacings (Act.b, Cnt.f, Gat.d necks beside the narrow keepers)
and puts every Cont column on the router's 0.02 um grid. Right after that
placement, before any routing, the frame checks that the core fits its
sites and otherwise stops with the width needed (tests/test_generators.py).
build() then draws in named steps (gate lines, bridges, contacts, pins,
routing) and returns the checked drawing, which main() writes.

layout/route.py joins the signal nets on Metal1 and Metal2 by A* on that
grid. It keeps each layer's minimum space to other nets and keeps every
other net's Metal2 out of the template's tracks. When a net cannot be
joined, the router rips up the nets near the terminal it missed and routes
the failed net before them. It tries at most 60 routings, and if none
succeeds the generator stops and names the net and the tries. The router
then fills the gaps and thin
joints that the pieces of one net leave. Two builds are byte-identical
(tests/test_build.py), and signoff's drc, lvs and abutment checks judge the
result.

## The lclayout probe (cnt_tspc, 2026-12-19)

The probe ran in a scratch folder outside the project, on
cells/cnt_tspc/cnt_tspc.spice with the models renamed to nmos/pmos and the
device prefix X changed to M. lclayout reads a device as NMOS only if its
model starts with "n", and its SPICE reader takes X lines as subcircuit
calls. tech/sg13g2_lclayout.py was set to a 3.78 um cell, 0.42 um Metal1
and 0.48 um Metal2 pitch and a 0.96 um gate pitch (0.48 um leaves 0.095 um
from gate to Cont, under Cnt.f). The probe's scripts were not kept in the
repository.

- Without `--ignore-lvs` no GDS was written in three runs. Minimum-area
  fixing was UNSAT and lclayout's own LVS failed, because it draws every
  gate at 0.13 um and the keepers are 0.50 and 1.00 um long.
- With `--ignore-lvs` and PYTHONHASHSEED=0, three builds (21 to 24 s each)
  differed in Cont, Metal1, Via1 and Metal2 geometry. The placer keeps
  tuples holding None in a set, and hash(None) follows the address space
  layout, so PYTHONHASHSEED does not fix the order. With address
  randomisation off the geometry repeated, and the GDS files still differed
  in their date fields.
- The kit's DRC on one output (no density rules) found Gat.b 4, M1.b 10,
  M1.d 7 and M2.c1 10, besides implant rules (pSD.c 20, pSD.i 16, pSD.a 5,
  Cnt.g2 19) that the frame would redraw. A plain inverter also broke Gat.b
  and M1.b.
- The cell came out 10.56 um wide, past the 9.60 um of 20 sites.
