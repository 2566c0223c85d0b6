Cases from the second review of the plan
========================================

A second reading of the plan and the specification (an issue filed by a
person) raised six cases; nothing was simulated there. Each case that holds
for the plan is entered here, with what was run on it and where it stands.
Where the part is not built yet, the rule goes into the part's pending row
(signoff/pending) so that it is not lost; signoff's lock allows only the
locked rows, so the rule rides in the reason of the row that already names
the part.

1. Counter word corrupted when LOAD falls
-----------------------------------------
When a cnt_sh column leaves shift mode, each bit's clock moves from SCK to
CI. In a ripple up-counter CI is at its active level wherever the bit below
holds 0, so a cleared word (0x0000) would see bits 1 to 15 toggle before any
hit. The plan's preset (0x7FFF) has no CI active when LOAD falls and so never
shows it. Rule for cnt_sh and its benches: SCK rests at its after-edge level
when LOAD falls and at its before-edge level when LOAD rises, and the count
rows also run from 0x0000. Not simulated: cnt_sh is not drawn yet (build
order step 3). Listed under todo:cell:cnt_sh.

2. The series rppd and the secondary clamp belong to no cell
------------------------------------------------------------
zap_peak is judged behind clamp_nbc, a series rppd and a secondary clamp, but
the cell table has no cell holding the last two and no pin for the protected
node; a team wiring clamp_nbc straight to its input gate would see several
volts there. Rule: a laid-out input-protection cell (or array) with the
primary, the rppd and the secondary clamp and a protected-node pin, whose
extracted netlist the zap, loss and leakage benches run. Not built yet (step
7). Listed under todo:cell:clamp_nbc.

3. The SCR's NWell is the template's VDD well
---------------------------------------------
An NMOS-triggered SCR needs its anode's NWell on PAD; the template ties every
slice's NWell to VDD through the ntap1 strip and merges it with the
neighbours', which makes the anode a diode from PAD into VDD. Rule: the clamp
slices get an NWell of their own tied to PAD, with the kit's spacing and
guard rings from the VDD wells, and their height, width and abutment are
settled before the template is frozen. Not built yet (step 7). Listed under
todo:cell:clamp_nbc.

4. The unpowered pump holds NBIAS near 0.7 V
--------------------------------------------
During a zap VDD is 0 V and the pump's PMOS rectifiers in the VDD well clamp
NBIAS near 0.7 V, so the trigger gates sit far below the 1.65 V the sizing
assumed; a large rppd could still pass zap_peak with the primary off and the
trigger's oxide stressed from drain to gate. Rule: a gate drive that turns
the clamps on when unpowered, isolated from the pump; sizing from the
simulated zap gate voltage; the trigger's drain-to-gate voltage held to
1.65 V in the zap bench. Not built yet (steps 6 and 7). Listed under
slices:spec:zap_peak.

5. Two hits do not prove a count rate
-------------------------------------
Held, and shown: tests/cases/review2/case5_two_hits.sp runs four cnt_tspc
bits (schematic netlist, tt) from the word 0111. At a 220 ps hit period two
hits read 1001, right, while sixteen hits read 0101 where 0111 was due; at
250 ps both read right and at 210 ps both wrong (run of 2026-12-19, ngspice
45). Rule for the count benches of col16, tspc16 and the kit chain: each
frame counts 16 or more consecutive hits at the stated rate. Still open: the
count rows come in step 4; listed under the four slices:spec:count_* rows.

6. Nothing tests that hit_gate stops runt edges
-----------------------------------------------
hit_gate exists so that no runt edge is counted, yet no bench or row judges
it; a plain AND of HIT and SHUTTER would pass every drawn and logic check.
Rule: an extracted bench of hit_gate driving cnt_sh that sweeps both SHUTTER
edges across both HIT edges at every corner and requires a full-width CNT
pulse or none, with the matching count. Not built yet (step 8). Listed under
todo:cell:hit_gate.
