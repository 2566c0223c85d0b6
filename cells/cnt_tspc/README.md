# cnt_tspc

cnt_tspc is the TSPC toggle bit of a ripple counter. Its state Z toggles on
each rising CI, with Q = Z and QN = !Z. In a column QN drives the next bit's
CI, so the chain counts up. The state holds with CI stopped at either level,
because weak keepers hold every node that the plain 9-transistor TSPC stage
leaves floating.

The cell has no reset, and the circuit sets no power-up state. With CI low
the Z keepers (PKZ and NKZ, both gated by QN) make Z and QN a latch, and
the supply ramp decides which way it falls. A slow ramp from 0 V leaves one
bit in state 1 (Z high), not 0, and a chain comes up in a state that
depends on the ramp. The Liberty's state 0 is Z low, and the Verilog model
(cnt_tspc.v) starts there, as does signoff's logic check
(`start = {z = "0"}` in signoff/slices.toml). In a chain of the models,
each bit above bit 0 takes its CI's first move from x to 1 as a rising
edge, so an unpreset chain reads all ones except bit 0. The testbenches set
the count with .ic. A tspc16 count is read as the difference of two
readouts.

## Pins

In .subckt order:

| pin | direction | layer and track |
|---|---|---|
| CI | input | Metal2, the template's CI_IN track |
| Q | output | Metal2, the free track at x = 12.72 um |
| QN | output | Metal2, the CI_OUT track |
| VDD, VSS | supply | Metal1 rails |

## Circuit (cnt_tspc.spice)

18 transistors, sg13_lv_nmos and sg13_lv_pmos, with L = 0.13 um except in
the keepers.

| stage | devices | function |
|---|---|---|
| 1 | P2 (CI), P1 (Z), N1 (Z) | X = !Z while CI = 0 |
| 2 | P3 (CI), N2 (X), N3 (CI) | Y precharged while CI = 0, pulled low on rising CI if X = 1 |
| 3 | P4 (Y), N5 (Y), N4 (CI) | Z = !Y while CI = 1 |
| out | P6, N6 (Z); P7, N7 (QN) | QN = !Z, Q = !QN |
| keepers | PKY, NKY (Z); NKX (Y) | Y at either level and X low while CI = 1 |
| Z keepers | PKZ, NKZ (QN) | Z while CI = 0 |

In stage 1 the clocked PMOS is placed on the supply side to keep CI's edge
from coupling into X.

NKY returns through N4 (node C3) and NKX through N3 (node B2), so both are
active only while CI = 1. On one shared node they would join Y and X through
two keepers while CI = 0 and draw a standing current. NKX is gated by Y, so
it turns itself off as Y falls on the evaluating edge.

NKZ holds Z low through N5 (node C3) rather than on Z itself. While CI = 0
the precharged Y keeps N5 on, so the keeper reaches Z. When stage 3 pulls Z
up, Y has fallen and N5 is off, so P4 no longer fights NKZ, and NKZ can be
a short device. The stage 2 and stage 3 pull-downs (N2, N3, N4, N5) fill
the NMOS band at 0.96 um.

We measured Z's edges on bit 0 of a 3-bit chain at 500 MHz (ngspice, the
extracted netlists, scratch decks not kept, 2026-12-20). At 37fb192, with
NKZ on Z and 0.74 um pull-downs, Z rose 126 ps after CI and took 71 ps from
20 to 80 %, and fell 62 ps after CI in 82 ps. With the present core (its
extraction in a 24-site slice, the same core and wiring moved) it rises
107 ps after CI in 51 ps and falls 47 ps after CI in 52 ps (tt). At ss the rise
went from 199 to 168 ps and its 20-80 % time from 103 to 76 ps.

## Layout (cnt_tspc.py)

The slice is the column pitch wide, 29 sites (13.92 um), the [[widen]] row
that cnt_sh sets in tech/slice_template.toml. The core was drawn in a
20-site slice, where it ends at x = 9.155 um. At the wider pitch it moves
right with the CI_IN track (by 4.32 um) and keeps the Metal2 keep-outs of
the left tracks' old places, so it routes as drawn. Its devices end at
x = 13.475 um (tests/test_generators.py). layout/README.md describes how
the core is drawn and routed.

Column k9 carries PKZ (L = 0.50 um) over NKZ (L = 0.13 um), so its GatPoly
is drawn in two pieces of those lengths that meet in the QN bridge. The
gate pads of k2, k4 and k7 sit at y = 1.68 to 1.70 um, clear of the
0.96 um NMOS devices by Cnt.e and Gat.d.

## Views

- lef/cnt_tspc.lef
- lib/slices_tt_1p20V_25C.lib and lib/slices_ss_1p08V_125C.lib, from char/
  on the extracted netlist
- verilog/cnt_tspc.v, the function with specify delays from the tt Liberty
- doc/datasheet.md, which sets the cell beside the kit's sg13g2_dfrbp_1

## Verification

- `signoff run signoff/slices.toml`: drc, lvs, pex, lef, abutment, original,
  logic, liberty and arcs pass. doc/ci-times.md names the run.
- Count hold (benches/hold.sp, the row hold_cnt_tspc): no bit is lost after
  1 ms at 125 C with CI stopped high or low, from either state, at tt and ss,
  on the extracted netlist (doc/characterisation.md).
- Sizing and the keeper topology came from ngspice runs of the schematic
  netlist in a scratch folder while the cell was drawn (the decks were not
  kept): a 4-bit
  chain counted 13 edges right at a 250 ps period at tt (1.20 V, 25 C) and
  not at 200 ps; at ss (1.08 V, 125 C) right at 400 ps and not at 320 ps;
  one bit held its state for 1 ms at 125 C at tt and ss, with CI stopped
  high and low, from either state. These are schematic figures; the
  count-rate rows of the specification (5000 MHz at tt for tspc16)
  stay open in signoff/pending.
