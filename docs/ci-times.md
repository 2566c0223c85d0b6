# CI times

Run: `bash .ci/run` on a fresh clone of main at commit 03df41a, with an
empty HOME and no .venv, 2026-12-20, nproc 8 (the log's own lines). Verdict
of the sign-off step: SIGNOFF OPEN (open: routed, logic, liberty, arcs,
spec, goals, each failing item on a row of signoff/pending; lock not
applicable in a clone outside the shared folder, passing in the project's
own checkout). make test: 165 passed. CI: CI PASSED.

| CI step | minutes | budget (architecture, section 10) |
|---|---|---|
| install (machine tools present; `make setup`: venv, `pip install -e '.[test]'`) | 1.1 | 2 |
| make (`make -j8 build`: rule table, three slices, LEF) | 0.3 | 5 |
| make test (pytest, 165 tests) | 1.4 | 2 |
| signoff run, whole, with three faults | 1.1 | 6 |
| total | 3.9 | 15 (bound 30) |

Every step is within its budget on 8 cores. The plan allows for a machine
with 2 cores, about four times slower; 3.9 minutes would become about 16.
Against the run of 2026-12-19 (commit 7c317b4, 2.8 minutes) the sign-off
step grew by the third fault, model_edge_swapped (its copy and logic run),
and make test by the new tests of bad inputs, among them an lclayout run of
the inverter case and a rule table built in a copy of the tree.

| signoff check | seconds |
|---|---|
| faults (three patched copies rechecked) | 44 |
| abutment | 18 |
| drc | 14 |
| logic | 5 |
| lvs | 1 |
| pex | 1 |
| lef, original, rebuilt, goals, spec, liberty, arcs, routed | 0 each |

The same two commands as a new user, on a fresh clone at commit 2f98f43 with
an empty HOME and no .venv (2026-12-20, nproc 8): `make` took 2.6 minutes
and ended `SIGNOFF OPEN slices (not signed off): 8 passed; open: routed,
logic, liberty, arcs, spec, goals; not applicable: lock`; `make test` took
1.5 minutes and ended `165 passed`.

Generation time of cnt_tspc, one process on the same machine, 2026-12-20:
11.9 s, almost all of it the routing of its nine signal nets; its GDS is
byte-identical to the one built at commit 1cda77f, as are tap_slice's and
fill_slice's.

cnt_tspc: 20 sites (9.60 um, no widen row), 18 transistors.
