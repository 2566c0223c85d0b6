# Review table

Every finding of the architecture's design review (its sections A to D), with
the test or run that closes it, or the build step where it lands. "Closed"
means the named test or run passes on main; "lands in" means the part is not
built yet and its row stays in signoff/pending.

| finding | what it asks | where it stands |
|---|---|---|
| A1 | committed views never rewritten in place; a stale view fails | closed: generators write only under build/ and `make views` copies; tests/test_build.py::test_build_in_fresh_clone_leaves_status_clean (a fresh clone's `make build` leaves `git status --porcelain` empty); signoff's rebuilt rows compare tech/ and lef/ with build/ |
| A2 | open rows under signoff's own keys, so the first landing ends OPEN | closed: the run in docs/ci-times.md ends SIGNOFF OPEN with every failing item on a locked row |
| A3 | a preset start word for the count bench | lands in step 4 (col16, tspc16, the count bench) |
| A4 | pin setback per layer | closed for the slices drawn: tests/test_lef_views.py (layout/lef_check.py) checks every committed LEF pin against the template's setbacks; the DRC of col16 in abutment lands in step 4 |
| A5 | a protection path the zap peak can pass | lands in step 7 |
| B1 | a lower bound on NBIAS | lands in steps 6 and 7 (nbias_oxide row) |
| B2 | pump rectifiers in the VDD well | lands in step 6 |
| B3 | the zap bench keeps the unpowered pump | lands in step 7 |
| B4 | hot rows at both corners | hold rows land in steps 2 and 4; leakage rows in step 7 |
| B5 | a count rate only from runs that read right | lands in step 4 (`make rate`) |
| C1 | no bisection in CI | lands in step 4; CI prints its minutes per step (C5) |
| C2 | slice widths match the template and its widen rows | closed for the slices drawn: tests/test_lef_views.py checks each LEF SIZE against the template; cnt_tspc fits 20 sites (no widen row); the column pitch is set when cnt_sh is drawn (step 3) |
| C3 | a primary sized for the zap current | lands in step 7 |
| C4 | the routed block's grids | lands in step 5 |
| C5 | CI sized for 8 cores, prints nproc and minutes per step | closed: .ci/run prints both; tests/test_ci_run.py runs it in its dry mode and checks the lines; docs/ci-times.md has the run |
| D1 | lclayout cannot hold the template alone | closed for cnt_tspc: the probe in layout/README.md; own core; tests/test_build.py::test_generators_write_identical_gds_twice |
| D2 | wells and implants at the kit's row heights | closed: signoff's abutment check passes for tap_slice, fill_slice and cnt_tspc with the kit's cells |
| D3 | LEF pins in the .subckt order | closed: layout/lef.py writes them so; signoff's lvs port_order items pass |

The cases of the second review of the plan are in doc/design_review.rst.
