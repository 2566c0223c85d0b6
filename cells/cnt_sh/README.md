# cnt_sh

cnt_sh is a counter bit with shift readout. With LOAD = 0 (LOADN = 1) it
toggles on each rising CI, as cnt_tspc does. With LOAD = 1 (LOADN = 0) it
takes D on each rising SCK. In a column QN drives the next bit's CI, so the
column counts up, and Q drives the next bit's D, so the word shifts toward
col_tbuf. LOADN is LOAD's complement and comes on a column bus of its own.

The core is cnt_tspc's TSPC stage with its keepers, clocked by K and fed by
M. Two transmission-gate muxes select K (SCK or CI) and M (D or QN). The
state node Z holds !Q, so QN is Z buffered.

The cell has no reset, and its power-up state is not defined, so a column
is preset by shifting a word in. The Verilog model (cnt_sh.v) starts at
Q = 0. In a chain of the models, each bit above bit 0 takes its CI's first
move from x to 1 as a rising edge, so an unpreset chain reads all ones
except bit 0. The testbenches preset the word.

The cell is characterised and signed off at tt (1.20 V, 25 C) and ss
(1.08 V, 125 C), and not yet at ff (1.32 V, -40 C). At ff, 1.32 V, 125 C,
the shift chain fails with a 1 ns SCK edge (the Liberty's max_transition):
a bit takes the value that the bit before it has just taken. The first
stage of the bit above stays transparent until SCK passes VDD - |Vtp|,
while the bit below has evaluated once SCK passed Vtn, and that gap is
widest with fast devices at 1.32 V and 125 C.

## Pins

In .subckt order:

| pin | direction | layer and track |
|---|---|---|
| CI | input | Metal2, CI_IN |
| D | input | Metal2, D_IN |
| SCK | input | Metal2, SCK |
| LOAD | input | Metal3, LOAD, with a Via2 down to Metal2 at y = 2.16 um |
| LOADN | input | Metal3, LOADN, with a Via2 at y = 2.64 um |
| Q | output | Metal2, D_OUT |
| QN | output | Metal2, CI_OUT |
| VDD, VSS | supply | Metal1 rails |

The Metal2 pins keep the template's setbacks (0.31 um on the chain tracks,
0.14 um on SCK) and the Metal3 pins 0.14 um. layout/upper.py draws the
Metal3 pins. Every other track of the template is free of the cell's metal
on its layer.

## Circuit (cnt_sh.spice)

26 transistors, sg13_lv_nmos and sg13_lv_pmos, with L = 0.13 um except in
the keepers.

| stage | devices | function |
|---|---|---|
| clock select | NKS, PKS (SCK); NKC, PKC (CI) | K = SCK while LOAD = 1, CI while LOADN = 1 |
| data select | NMD, PMD (D); NMQ, PMQ (QN) | M = D while LOAD = 1, QN while LOADN = 1 |
| 1 | P2 (K), P1 (M), N1 (M) | X = !M while K = 0 |
| 2 | P3 (K), N2 (X), N3 (K) | Y precharged while K = 0, pulled low on rising K if X = 1 |
| 3 | P4 (Y), N5 (Y), N4 (K) | Z = !Y while K = 1 |
| out | P6, N6 (Z); P7, N7 (Q) | Q = !Z, QN = !Q |
| keepers | PKY, NKY (Z); NKX (Y); PKZ, NKZ (Q) | Y at either level and X low while K = 1, Z while K = 0 |

## Mode change

The mode may change only with SCK high while LOAD falls and low while LOAD
rises. K then moves between SCK and CI without a rising edge, whatever CI
and the stored word hold, and the word is kept.

LOAD and LOADN may arrive up to 100 ps apart. While they disagree, both
gates of the clock select conduct in part, through the two NMOS when both
are high and through the two PMOS when both are low. K is then a divider
between SCK and CI, and the column's SCK driver fights the CI driver of
every bit. The row mode_change_sh4 runs this with kit buffers sized for a
16-bit column on SCK, LOAD and LOADN (benches/mode_sh4.sp). M only feeds the
gates of stage 1, and the storage node Z is on no transmission gate, so D
and QN may meet on M for that time.

If the protocol is broken, K rises while the data select moves, and the bit
races between D and its own toggle. The Liberty's statetable and the Verilog
model give X there. doc/datasheet.md shows both cases as timing diagrams.

## Layout (cnt_sh.py)

![cnt_sh layout, 29 sites](cnt_sh.png)

The picture is drawn by `make pictures` (layout/picture.py, KLayout with the
kit's layer colours) from build/gds/cnt_sh.gds, and `make views` copies it
here.

The slice is 29 sites wide (13.92 um, 52.62 um^2, the area of the kit's
sg13g2_dfrbp_1). This cell sets the column pitch through the [[widen]] row
of tech/slice_template.toml, with CI_OUT and CI_IN on the last two tracks
(13.20 and 13.68 um). The core spans x = 1.475 to 13.625 um (its devices'
edges) and needs 13.730 um with half of Act.b. At 28 sites the generator
stops with "cnt_sh needs 13.730 um, 29 sites" (tests/test_cnt_sh_layout.py).

The cell has two rows, each in three parts, left to right. The clock select
comes first, with its K region shared between the two gates of each row.
The data select sits beside the QN inverter, and NMQ/PMQ share the QN region
with N7/P7. The TSPC core and the Q inverter follow. Each row's diffusion breaks
only where no net is shared. Every signal source or drain has one Cont
column near its row's rail, so Metal1 can run across the rest of the row.

The wiring is drawn, not maze-routed: layout/route.py's router found no routing at 25 to 29 sites in
the runs made while the cell was drawn, since about seven nets cross the
middle of the cell, where the template's Metal3 tracks leave only Metal1 and
Metal2. wires() in cnt_sh.py lists the wires and vias of each net on the
router's grid. D, Q, CI and QN ride Metal3 beside the template's Metal3
tracks (left of LOAD, right of NBIAS), and the router only fills each net's
notches and small areas.

## Views

- lib/slices_tt_1p20V_25C.lib and lib/slices_ss_1p08V_125C.lib, from char/
  (kind "shift"). They hold a statetable that gives X where the mode-change
  protocol is broken, CI and SCK to Q and QN, D's setup and hold to SCK,
  pulse widths, pin capacitances, leakage and energy.
- verilog/cnt_sh.v, the function with specify delays.
- doc/datasheet.md, which sets the cell beside the kit's sg13g2_dfrbp_1 and
  gives the protocol with a timing diagram.

## Verification

- 2026-12-20, with tech/slice_template.toml at 29 sites: the GDS and LEF
  were built as the Makefile's cell rules do, and `signoff run
  /tmp/sh/slices.toml --only drc,lvs,lef,abutment,original,pex` was run on a
  scratch copy of signoff/slices.toml with cells = ["cnt_sh"] (reports in
  build/signoff/slices/). drc, lvs (26 devices and 9 ports match, the port
  order as the LEF's pins), lef, abutment, original and pex pass, with an
  area of 52.618 um^2 and 22.8 fF of wiring. `signoff extract` of the same
  configuration wrote build/extracted/cnt_sh.spice.
- Two builds are byte-identical (cmp, tests/test_cnt_sh_layout.py).
- `signoff run signoff/slices.toml` in the checkout (2026-12-20, after the
  characterisation): drc, lvs, pex, lef, abutment, original, logic,
  liberty, arcs, rebuilt, goals and faults pass with cnt_sh in the library.
  The goal cnt_sh.area_um2 was then at most 52.62 and passed at 52.618.
  The locked goal is now 43.55 um^2 (24 sites), so its row
  slices:goals:cnt_sh.area_um2 is open again.
- Circuit benches on the extracted netlist, at tt and ss, in the CI run
  at ae77efb (doc/ci-times.md): the row mode_change_sh4
  (benches/mode_sh4.sp: a 4-bit column on kit drivers with 12 idle bits as
  the rest of a 16-bit column, words 0x0, 0x7 and 0xA, LOADN -100, 0 and
  +100 ps from LOAD's complement at the drivers' inputs, CI0 and the idle
  bits' CI each low and high, 72 runs, no bit wrong) and hold_cnt_sh
  (benches/hold_sh.sp: CI or SCK stopped at either level for 1 ms at
  125 C, from either state, no bit lost). An earlier run on ideal sources
  (36 runs, 2026-12-20) had no bit wrong either.
- The fault load_data_swap (tests/faults/load_data_swap.patch) swaps LOAD
  and D in the pin table, and signoff's lvs of cnt_sh fails with it.
