# CI times

The runs below are `bash .ci/run` with CI=true and an empty HOME, on a fresh
clone of main beside the shared folder, with no .venv, on the 8-core machine
of 2026-12-20 while nothing else ran. Each ended "CI PASSED". The sign-off
step ended SIGNOFF OPEN (12 checks passed; routed, spec and goals open, each
failing item on a row of signoff/pending). make test ended "468 passed" at
112f2aa and ae77efb and "526 passed" at ec25b82.

| CI step | 112f2aa | ae77efb | ec25b82 | budget |
|---|---|---|---|---|
| install (machine tools present; `make setup`: venv and `pip install -e '.[test]'`) | 0.9 | 1.1 | 0.9 | 2 |
| make (`make -j8 build`: rule table, five slices, LEF, extraction, characterisation at tt and ss, grid check, Verilog, mode-change diagram, datasheet) | 5.3 | 5.5 | 4.5 | 5 |
| clean tree (.ci/clean-tree: `git status --porcelain` after the build) | 0.0 | 0.0 | 0.0 | |
| make test (pytest on 8 workers; at ec25b82 it also extracts the kit's sg13g2_dfrbp_1 for tests/test_chain.py) | 1.5 | 1.4 | 1.4 | 2 |
| signoff run, whole, with seven faults | 5.1 | 3.2 | 3.9 | 6 |
| total | 12.8 | 11.2 | 10.7 | 15 (bound 30) |

At ec25b82 the spec check took 166 s with the rows mode_state_sh4 and
mode_kick_sh4 added. They read the same 72 runs of benches/mode_sh4.sp as
mode_change_sh4, so they add no run. `make rate` and `make mode-state` stay
outside CI. The after run of `make rate` took about 38 minutes with 6 jobs
on the shared machine.

## What still breaks a budget

make took 5.3 to 5.5 of its 5 minutes at 112f2aa and ae77efb, and 4.5 at
ec25b82, where the characterisation's ngspice runs took 24.1 CPU minutes
and the grid check 6.0. The characterisation is bound by CPU: in the run at
ae77efb its ngspice runs took 29.0 CPU minutes and the grid check 6.0
(their own printouts; 28.8 and 7.0 at 112f2aa), which is about 4.4 minutes
on 8 cores once the pool is full. Before the pool starts,
the rule table, the five generators (cnt_tspc alone took 15.7 s in a run at
112f2aa) and the extractions run with most cores idle, and the pool's last
bisections leave cores idle at its end. The largest shares left are the
pulse-width bisections (9.9 CPU minutes) and the setup and hold bisections
of cnt_sh (6.5). doc/characterisation.md gives the CPU of the build before
and after this issue's repair (81.4 and 36.7 minutes with 8 jobs).

On a machine with 2 cores the make step would take roughly four times as
long, about 20 minutes, so the whole run would be near 40 minutes, past the
bound of 30 and within the hard limit of 60. The characterisation is still
the step to shorten first.

## What changed since the last recorded run

The run at 54ac908 took install 0.6, make 6.4, make test 3.9 and signoff
run 1.4 minutes (12.3 in all, 311 tests).

- make test no longer builds a fresh clone inside pytest (about 1.9
  minutes). CI's own .ci/clean-tree step checks the same thing after `make
  build`, and tests/test_ci_run.py holds it to failing on a changed or new
  file. pytest now runs on every core (pytest-xdist), and the generators'
  twin builds in tests/test_build.py run at once.
- The characterisation keeps one ngspice session a task, reads the lv MOS
  library alone for our netlists, bisects pulse widths over both states at
  once, and steps at most 20 ps (doc/characterisation.md).
- signoff's spec check went from 26 s to 131 s (ae77efb) and 215 s
  (112f2aa). The row mode_change_sh4 now runs a 4-bit column on kit drivers
  with 12 more idle bits as the drivers' load, and with the idle bits' CI at
  both levels, so 72 runs of a 16-bit column where there were 36 runs of 4
  bits.

| signoff check (run at ae77efb) | seconds |
|---|---|
| spec | 131 |
| arcs | 77 |
| logic | 62 |
| faults (seven patched copies rechecked) | 62 |
| abutment | 25 |
| drc | 14 |
| lvs, pex | 2 each |
| rebuilt, liberty | 1 each |
| lef, original, lock, goals, routed | 0 each |

The checks run side by side, so the step took 3.2 minutes, less than their
sum. At 112f2aa the same step took 5.1 minutes, with spec at 215 s, arcs
at 114 s and faults at 88 s. We have not found why the two runs differ by
that much on an idle machine.

The figures of both runs: mode_change_sh4 0 bits in each of its 72 runs,
hold_cnt_sh and hold_cnt_tspc 0 bits at tt and ss; faults 7 of 7;
arcs 143 of 143; goals 0 of 1 (cnt_sh.area_um2 52.618, at most 43.55, on
its pending row).
