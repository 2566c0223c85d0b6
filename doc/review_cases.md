# Notes on findings E1 to E6

These six cases came from a reading of the plan and the specification after
the first landing; nothing was simulated in that reading. Each note says
what was run on the case here and which locked rows carry it. Only case 5
has been run so far. The table in doc/design_review.rst gives every finding
with its severity and its test or run.

## 1. Counter word corrupted when LOAD falls (design review, E1)

When a cnt_sh column leaves shift mode, each bit's clock moves from SCK to
CI. In a ripple up-counter CI is at its active level wherever the bit below
holds 0, so a cleared word (0x0000) would see bits 1 to 15 toggle before any
hit. The plan's first preset (0x7FFF) has no CI active when LOAD falls and
so never shows it. Rule for cnt_sh and its benches: SCK rests high (its
after-edge level) when LOAD falls and low (its before-edge level) when LOAD
rises (architecture, section 1), and the count rows also run from 0x0000.
The protocol fixes SCK's level, not the order of LOAD and LOADN, so the
bit's clock select must also be hazard-free for a LOAD-LOADN skew up to
100 ps either way (design review, F1).

Carried by: the count rows slices:spec:count_col16_tt and
slices:spec:count_col16_ss (`preset = [0, 32767]`), and
slices:spec:mode_change_col16 (presets 0 and 32767, LOADN 100 ps before and
after LOAD's complement), all in build order step 4; the schematic run of
cnt_sh from 0x0000 came with cnt_sh in step 3: the row mode_change_sh4
(signoff/slices.toml, benches/mode_sh4.sp) runs a 4-bit column on the
extracted cnt_sh at tt and ss, words 0x0, 0x7 and 0xA, LOADN -100, 0 and
+100 ps from LOAD's complement, CI0 low and high: every word read back
unchanged in the signoff run of 2026-12-20 (36 runs). The column rows of
step 4 are not simulated yet.

## 2. The series rppd and the secondary clamp belong to no cell (design review, E2)

zap_peak is judged behind clamp_nbc, a series rppd and a secondary clamp,
but the cell table had no cell holding the last two and no pin for the
protected node; a team wiring clamp_nbc straight to its input gate would
see several volts there. Rule (architecture, sections 1 and 8): clamp_sec
holds the series rppd from PAD to PROT and the secondary clamp on PROT; the
laid-out arrays prot_nbc (clamp_nbc blocks and one clamp_sec) and prot_gc
(the same with clamp_gc) have a PROT pin, and the zap, loss and leakage
benches run on their extracted netlists, never on bench elements.

Carried by: todo:cell:clamp_sec, todo:cell:prot_nbc and todo:cell:prot_gc;
the rows slices:spec:zap_peak, slices:spec:zap_trigger_oxide,
slices:spec:pass_loss, slices:spec:leak_25c and slices:spec:leak_120c, each
with `cell = "prot_nbc"` in the locked limits; all in build order step 7.
Not built yet.

## 3. The SCR's NWell is the template's VDD well (design review, E3)

An NMOS-triggered SCR needs its anode's NWell on PAD; the template ties
every slice's NWell to VDD through the ntap1 strip and merges it with the
neighbours', which makes the anode a diode from PAD into VDD. Rule
(architecture, section 2.2): clamp_nbc, clamp_gc and clamp_sec are blocks
(`row = false`), not row slices, each with a PAD NWell of its own, NW.b1
(1.8 um) from every VDD NWell including a neighbour column's band, inside a
ptap1 guard ring on VSS; their outer edges are the frame's, and their
height and width are set when step 7 draws them, without changing the
slice template. Signoff's abutment check lays out row cells only, so the
junctions between blocks and slices are checked in the arrays:
layout/column.py refuses a junction of unlike edges, and pixel_col and
pixel_col2 are signed off (design review, F3).

Carried by: todo:cell:clamp_nbc ("a block with a PAD NWell of its own"),
todo:cell:clamp_gc and todo:cell:clamp_sec in build order step 7;
todo:cell:pixel_col and todo:cell:pixel_col2 (drc and lvs of the blocks
beside slices) in step 8. Not built yet.

## 4. The unpowered pump holds NBIAS near 0.7 V (design review, E4)

During a zap VDD is 0 V and the pump's PMOS rectifiers in the VDD well
clamp NBIAS near 0.7 V, so the trigger gates sit far below the 1.65 V the
sizing assumed; a large rppd could still pass zap_peak with the primary off
and the trigger's oxide stressed from drain to gate. Rule (architecture,
section 8): a gate network per trigger that holds the gate at NBIAS when
powered and lets it couple up when VDD is absent (telling a zap by VDD, not
by slope: design review, F2); primary and secondary sized from the
simulated gate voltage; the largest voltage across any trigger's or
secondary's gate oxide held to 1.65 V in the zap bench, and the trigger's
drain-to-source voltage printed against BVDSS (2.0 V) as a stretch row.

Carried by: slices:spec:zap_trigger_oxide (1.65 V, the thin-oxide rating
of the SG13G2 Process Specification, section 2.1) and slices:spec:zap_peak;
todo:cell:clamp_nbc ("a gate network that turns it on when unpowered"); the
stretch row zap_trigger_vds of the locked limits. The pump comes in build
order step 6 (todo:cell:nbc_osc, todo:cell:nbc_pump), the clamps and the
zap bench in step 7. Not built yet.

## 5. Two hits do not prove a count rate (design review, E5)

Held, and shown: tests/cases/review2/case5_two_hits.sp runs four cnt_tspc
bits (schematic netlist, tt) from the word 0111. At a 220 ps hit period two
hits read 1001, right, while sixteen hits read 0101 where 0111 was due; at
250 ps both read right and at 210 ps both wrong (run of 2026-12-19, ngspice
45). This shows the fault; it closes nothing. Rule for the count benches of
col16, tspc16 and the kit chain: each frame counts 16 consecutive hits at
the stated rate (architecture, section 8).

Carried by: `hits = 16` in the locked limits of slices:spec:count_col16_tt,
slices:spec:count_col16_ss, slices:spec:count_tspc16_tt and
slices:spec:count_tspc16_ss, in build order step 4. The kit chain has no
row of its own: the plan runs it with the same hits and presets (same
section). Still open.

## 6. Nothing tests that hit_gate stops runt edges (design review, E6)

hit_gate exists so that no runt edge is counted, yet no bench or row judged
it; a plain AND of HIT and SHUTTER would pass every drawn and logic check.
Rule (architecture, section 8): the runt bench drives cnt_sh's CI from the
extracted hit_gate at every corner, sweeps SHUTTER's rising and falling
edges across HIT's rising and falling edges in 5 ps steps over +-100 ps,
and counts a case bad where CNT is neither absent nor a full pulse, or where
the bit's toggle disagrees with it.

Carried by: slices:spec:runt_hit_gate (0 bad cases) and todo:cell:hit_gate,
in build order step 8. Not built yet.
