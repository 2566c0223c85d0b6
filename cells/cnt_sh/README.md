# cnt_sh

Counter bit with shift readout (architecture, section 1). With LOAD = 0
(LOADN = 1) it toggles on each rising CI, as cnt_tspc; with LOAD = 1
(LOADN = 0) it takes D on each rising SCK. In a column QN drives the next
bit's CI (the column counts up) and Q the next bit's D (the word shifts
toward col_tbuf). The core is cnt_tspc's TSPC stage with its keepers, clocked
by K and fed by M; two transmission-gate muxes pick K (SCK or CI) and M (D or
QN).

- Pins, in the .subckt order: CI (input, Metal2 on the CI_IN track), D
  (input, Metal2 on D_IN), SCK (input, Metal2 on SCK), LOAD (input, Metal3
  on the LOAD track, Via2 down to Metal2 at y = 2.16 um), LOADN (input,
  Metal3 on the LOADN track, Via2 at y = 2.64 um), Q (output, Metal2 on
  D_OUT), QN (output, Metal2 on CI_OUT), VDD, VSS (Metal1 rails). The
  Metal2 pins keep the template's setbacks (0.31 um on the chain tracks,
  0.14 um on SCK), the Metal3 pins 0.14 um (layout/upper.py draws them).
  Every other track of the template is free of the cell's metal on its layer.
- Width: 29 sites (13.92 um), 52.62 um^2, the area of the kit's
  sg13g2_dfrbp_1. This cell sets the column pitch: the [[widen]] row of
  tech/slice_template.toml, with CI_OUT and CI_IN on the last two tracks
  (13.20 and 13.68 um). The core spans x = 1.475 to 13.625 um (its devices'
  edges) and needs 13.730 um with half of Act.b; at 28 sites the generator
  stops with "cnt_sh needs 13.730 um, 29 sites" (tests/test_cnt_sh_layout.py).
- Transistors: 26, the sizes of cnt_sh.spice (sg13_lv_nmos and
  sg13_lv_pmos, L = 0.13 um but for the keepers).
- No reset. The Verilog model (cnt_sh.v) starts at Q = 0; a bench presets
  the word (architecture, section 8).

## Circuit (cnt_sh.spice)

| stage | devices | job |
|---|---|---|
| clock select | NKS, PKS (SCK); NKC, PKC (CI) | K = SCK while LOAD = 1, CI while LOADN = 1 |
| data select | NMD, PMD (D); NMQ, PMQ (QN) | M = D while LOAD = 1, QN while LOADN = 1 |
| 1 | P2 (K), P1 (M), N1 (M) | X = !M while K = 0 |
| 2 | P3 (K), N2 (X), N3 (K) | Y precharged while K = 0; pulled low on rising K if X = 1 |
| 3 | P4 (Y), N5 (Y), N4 (K) | Z = !Y while K = 1 |
| out | P6, N6 (Z); P7, N7 (Q) | Q = !Z, QN = !Q |
| keepers | PKY, NKY (Z); NKX (Y); PKZ, NKZ (Q) | Y at either level and X low while K = 1, Z while K = 0 |

The mode change (design review, E1 and F1) is in the comments of
cnt_sh.spice: by the protocol K has no rising edge when LOAD changes.

## Layout (cnt_sh.py)

Two rows, three parts left to right: the clock select (its K region shared
between the two gates of each row), the data select beside the QN inverter
(the QN region shared by NMQ/PMQ and N7/P7), then the TSPC core and the Q
inverter; each row's diffusion breaks only where no net is shared.
Each signal source or drain has one Cont column near its row's rail, so that
Metal1 runs across the rest of the row. The wiring is drawn, not
maze-routed: layout/route.py's router found no routing at 25 to 29 sites in
the runs made while the cell was drawn, since about seven nets cross the
middle of the cell, where the template's Metal3 tracks leave only Metal1 and
Metal2. wires() in cnt_sh.py lists each net's wires and vias on the router's
grid; D, Q, CI and QN ride Metal3 beside the template's Metal3 tracks (left
of LOAD, right of NBIAS), and the router only fills each net's notches and
small areas.

## What was run on it here

- 2026-12-20, with tech/slice_template.toml at 29 sites: the GDS and LEF
  built as the Makefile's cell rules do, and `signoff run
  /tmp/sh/slices.toml --only drc,lvs,lef,abutment,original,pex` on a
  scratch copy of signoff/slices.toml with cells = ["cnt_sh"] (reports in
  build/signoff/slices/): drc, lvs (26 devices and 9 ports match, the port
  order as the LEF's pins), lef, abutment, original and pex pass; area
  52.618 um^2, wiring 22.8 fF. `signoff extract` of the same config wrote
  build/extracted/cnt_sh.spice.
- Two builds byte-identical (cmp; tests/test_cnt_sh_layout.py).
- `signoff run signoff/slices.toml` in the checkout (2026-12-20, after the
  characterisation): drc, lvs, pex, lef, abutment, original, logic,
  liberty, arcs, rebuilt, goals and faults pass with cnt_sh in the library;
  the goal cnt_sh.area_um2 (at most 52.62) passes at 52.618.
- Views: lib/slices_tt_1p20V_25C.lib and lib/slices_ss_1p08V_125C.lib
  (char/, kind "shift": a statetable that gives X where the mode-change
  protocol is broken, CI and SCK to Q and QN, D's setup and hold to SCK,
  pulse widths, pin capacitances, leakage, energy); verilog/cnt_sh.v (the
  function with specify delays). doc/datasheet.md sets it beside the kit's
  sg13g2_dfrbp_1 and gives the protocol with a timing diagram.
- Circuit benches on the extracted netlist, at tt and ss: the row
  mode_change_sh4 (benches/mode_sh4.sp: a 4-bit column, words 0x0, 0x7 and
  0xA, LOADN -100, 0 and +100 ps from LOAD's complement, CI0 low and high,
  36 runs, no bit wrong) and hold_cnt_sh (benches/hold_sh.sp: CI or SCK
  stopped at either level for 1 ms at 125 C, from either state, no bit
  lost), in the same sign-off run.
- The fault load_data_swap (tests/faults/load_data_swap.patch): LOAD and D
  swapped in the pin table; signoff's lvs of cnt_sh fails with it.
