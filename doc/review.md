# Review table

Every finding of the architecture's design review (its sections A to F), with
the test or run that closes it, or the build step where it lands. "Closed"
means the named test or run passes on main; "lands in" means the part is not
built yet and its row stays in signoff/pending. "Shown" means a run on main
shows the fault; the finding stays open. Steps are those of the build order
(architecture, section 15); the rows named for E and F are in the locked list
of open rows and the locked limits.

| finding | what it asks | where it stands |
|---|---|---|
| A1 | committed views never rewritten in place; a stale view fails | closed: generators write only under build/ and `make views` copies; tests/test_build.py::test_build_in_fresh_clone_leaves_status_clean (a fresh clone's `make build` leaves `git status --porcelain` empty); signoff's rebuilt rows compare tech/ and lef/ with build/ |
| A2 | open rows under signoff's own keys, so the first landing ends OPEN | closed: the run in doc/ci-times.md ends SIGNOFF OPEN with every failing item on a locked row |
| A3 | a preset start word for the count bench | lands in step 4 (col16, tspc16, the count bench) |
| A4 | pin setback per layer | closed for the slices drawn: tests/test_lef_views.py (layout/lef_check.py) checks every committed LEF pin against the template's setbacks; the DRC of col16 in abutment lands in step 4 |
| A5 | a protection path the zap peak can pass | lands in step 7 |
| B1 | a lower bound on NBIAS | lands in steps 6 and 7 (nbias_oxide row) |
| B2 | pump rectifiers in the VDD well | lands in step 6 |
| B3 | the zap bench keeps the unpowered pump | lands in step 7 |
| B4 | hot rows at both corners | hold_cnt_tspc (signoff/slices.toml, benches/hold.sp) runs at tt and ss, each at 125 C (step 2); hold_col16, hold_tspc16 land in step 4; leakage rows in step 7 |
| B5 | a count rate only from runs that read right | lands in step 4 (`make rate`) |
| C1 | no bisection in CI | lands in step 4; CI prints its minutes per step (C5) |
| C2 | slice widths match the template and its widen rows | closed for the slices drawn: tests/test_lef_views.py checks each LEF SIZE against the template; the column pitch is 29 sites (13.92 um), set by cnt_sh's [[widen]] row in step 3 (layout/template.pitch_sites: the widest row widens every slice), and tap_slice, fill_slice, cnt_tspc and col_tbuf were regenerated at it |
| C3 | a primary sized for the zap current | lands in step 7 |
| C4 | the routed block's grids | lands in step 5 |
| C5 | CI sized for 8 cores, prints nproc and minutes per step | closed: .ci/run prints both; tests/test_ci_run.py runs it in its dry mode and checks the lines; doc/ci-times.md has the run |
| D1 | lclayout cannot hold the template alone | closed for cnt_tspc: the probe in layout/README.md; own core; tests/test_build.py::test_generators_write_identical_gds_twice |
| D2 | wells and implants at the kit's row heights | closed: signoff's abutment check passes for tap_slice, fill_slice and cnt_tspc with the kit's cells |
| D3 | LEF pins in the .subckt order | closed: layout/lef.py writes them so; signoff's lvs port_order items pass |
| E1 | the mode change must not count: SCK high when LOAD falls, low when it rises; count rows from presets 0 and 0x7FFF | step 3: the row mode_change_sh4 (signoff/slices.toml; benches/mode_sh4.sp) runs a 4-bit cnt_sh column at tt and ss: words 0x0, 0x7 and 0xA shifted in, LOAD dropped with SCK high and raised with SCK low, no hit, CI0 low and high; the word must read back unchanged, and it did in all 36 runs of the sign-off run of 2026-12-20 on the extracted cnt_sh. The protocol and what breaking it does are in doc/datasheet.md (tests/test_mode_sh4.py keeps the protocol-breaking runs as a record). Step 4: slices:spec:count_col16_tt and _ss (`preset = [0, 32767]`) and slices:spec:mode_change_col16 on the extracted col16 |
| E2 | the series rppd and secondary clamp in a laid-out cell with a PROT pin; zap, loss and leakage rows on the extracted arrays | lands in step 7: todo:cell:clamp_sec, todo:cell:prot_nbc, todo:cell:prot_gc; slices:spec:zap_peak, zap_trigger_oxide, pass_loss, leak_25c, leak_120c, each with `cell = "prot_nbc"` |
| E3 | clamp blocks with a PAD NWell of their own, NW.b1 (1.8 um) from every VDD NWell, in a ptap1 ring (architecture, section 2.2) | lands in step 7 (todo:cell:clamp_nbc, todo:cell:clamp_gc, todo:cell:clamp_sec) and step 8 (drc and lvs of the blocks beside slices: todo:cell:pixel_col, todo:cell:pixel_col2) |
| E4 | a gate network that turns the clamps on when unpowered; sizing from the simulated gate voltage; gate oxide held to 1.65 V in the zap | lands in steps 6 (todo:cell:nbc_osc, todo:cell:nbc_pump) and 7: slices:spec:zap_trigger_oxide, slices:spec:zap_peak, todo:cell:clamp_nbc; the stretch row zap_trigger_vds (2.0 V) |
| E5 | 16 hits a frame in every count row and in the kit chain | shown, not closed: tests/cases/review2/case5_two_hits.sp shows the fault on four cnt_tspc bits (at 220 ps two hits read right, sixteen wrong; run of 2026-12-19, ngspice 45); the fix lands in step 4: `hits = 16` in slices:spec:count_col16_tt, _ss and count_tspc16_tt, _ss; the kit chain with the same hits and presets (architecture, section 8) |
| E6 | a runt bench: SHUTTER's edges swept across HIT's, a full CNT pulse or none | lands in step 8: slices:spec:runt_hit_gate, todo:cell:hit_gate |
| F1 | cnt_sh's clock select hazard-free for LOAD-LOADN skew up to 100 ps either way | step 3: cnt_sh selects its clock K with two transmission gates (cells/cnt_sh/cnt_sh.spice), which leave K at its level or pull it low while LOAD and LOADN disagree, never high; the row mode_change_sh4 runs LOADN -100, 0 and +100 ps from LOAD's complement at both LOAD edges (passing, same run); step 4: slices:spec:mode_change_col16 (presets 0 and 32767, skew -100 and +100 ps) |
| F2 | the gate network tells a zap by VDD being absent, not by slope; trigger gates at or below -0.05 V while PAD toggles | lands in step 7: slices:spec:normal_trigger_gate (25 and 120 C), todo:cell:clamp_nbc |
| F3 | junction kinds checked by layout/column.py; pixel_col and pixel_col2 signed off | lands in step 4 (layout/column.py, not on main yet, checks junctions as it builds col16 and tspc16) and step 8: todo:cell:pixel_col, todo:cell:pixel_col2 |
| F4 | nbc_pump a block (`row = false`), out of the routed block | lands in step 6 (todo:cell:nbc_pump); judged by slices:routed, the routed check of the block (step 5), once it runs after step 6 |
| F5 | each zap row's reason says that every supply is 0 V in a zap | the reasons are in the locked limits (zap_peak, zap_trigger_oxide, zap_trigger_vds, zap_turn_on, zap_gc_peak); not run: the zap bench lands in step 7 (slices:spec:zap_peak, slices:spec:zap_trigger_oxide) |

The cases of the second review of the plan are in doc/design_review.md.
