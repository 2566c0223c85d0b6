# CI times and the first figures

Run: `bash .ci/run` on a fresh clone of main at commit 7c317b4, with an
empty HOME, 2026-12-19, nproc 8 (the log's own lines). Verdict of the
sign-off step: SIGNOFF OPEN (open: routed, logic, liberty, arcs, spec,
goals, each on a locked row of signoff/pending; lock not applicable in a
clone outside the shared folder, passing in the project's own checkout).
CI: CI PASSED.

| CI step | minutes | budget (architecture, section 10) |
|---|---|---|
| install (venv: klayout, lclayout, pytest) | 0.8 | 2 |
| make (rules, three slices, LEF) | 0.3 | 5 |
| make test (pytest) | 1.1 | 2 |
| signoff run, whole, with two faults | 0.6 | 6 |
| total | 2.8 | 15 (bound 30) |

Every step is within its budget on 8 cores. The plan allows for a machine
with 2 cores, about four times slower; 2.8 minutes would become about 11.

| signoff check | seconds |
|---|---|
| faults (two patched copies rebuilt and rechecked) | 21 |
| abutment | 16 |
| drc | 15 |
| logic | 5 |
| lvs | 1 |
| pex | 1 |
| lef, original, rebuilt, goals, spec, liberty, arcs, routed | 0 each |

Generation time of each slice (one process each, the same machine, run of
2026-12-19 at commit 5f638b3): tap_slice 0.4 s, fill_slice 0.3 s, cnt_tspc
16.0 s (of which almost all is the routing of its nine signal nets); the
rule table 0.5 s.

cnt_tspc: 20 sites (9.60 um, no widen row), 18 transistors; LEF, GDS and
schematic as committed at 7c317b4.
