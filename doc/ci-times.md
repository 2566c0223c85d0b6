# CI times

Run: `bash .ci/run` on a fresh clone of main at commit 54ac908, with an
empty HOME and no .venv, 2026-12-20, nproc 8 (the log's own lines). Verdict
of the sign-off step: SIGNOFF OPEN (12 passed; open: routed, spec, each
failing item on a row of signoff/pending; lock not applicable in a clone
outside the shared folder, passing in the project's own checkout).
make test: 311 passed. CI: CI PASSED, 12.3 minutes in all.

| CI step | minutes | budget (architecture, section 10) |
|---|---|---|
| install (machine tools present; `make setup`: venv, `pip install -e '.[test]'`) | 0.6 | 2 |
| make (`make -j8 build`: rule table, five slices, LEF, extraction, characterisation at tt and ss, grid check, Verilog, mode-change diagram, datasheet) | 6.4 | 5 |
| make test (pytest, 311 tests) | 3.9 | 2 |
| signoff run, whole, with five faults | 1.4 | 6 |
| total | 12.3 | 15 (bound 30) |

Two steps break their budgets in this run; the whole stays within the 15
minutes on 8 cores.

- make, 6.4 of 5 minutes: the characterisation of cnt_sh and col_tbuf.
  `make build` in the checkout took 44.6 minutes of CPU (6.1 minutes on 8
  cores, 2026-12-20), against 1.4 minutes for the whole `make` at commit
  f591ec5. cnt_sh's setup and hold bisections of D to SCK (64 of about 12
  ngspice runs a corner) are about half of its share, and its four 6 by 6
  arc tables (CI and SCK to Q and QN) most of the rest; the grid check
  runs 800 table values at grid-cell centres (0 misses at tt and ss).
  doc/characterisation.md gives the count of runs of each kind.
- make test, 3.9 of 2 minutes: tests/test_build.py's fresh-clone build
  (about 1.9 minutes, on a 2 by 2 characterisation grid,
  tests/cases/char/quick_grid.toml; with the library's 6 by 6 grid it
  would take about as long as `make`), tests/test_char_sh.py (about 23 s,
  its second simulations most of it), tests/test_col_tbuf.py's schematic
  runs at tt and ss (about 26 s) and tests/test_mode_sh4.py's runs of the
  mode-change and hold decks (about 28 s), each from runs of 2026-12-20 in
  the checkout.

On a machine with 2 cores, about four times slower, 12.3 minutes would
become about 45, past the bound of 30 and within the brief's hard limit of
60: the characterisation is the step to shorten first (a coarser setup and
hold table, or fewer bisection steps), and the plan's table of budgets is
for the lead to change.

| signoff check | seconds |
|---|---|
| faults (five patched copies rechecked) | 42 |
| logic | 39 |
| arcs | 36 |
| spec | 26 |
| abutment | 16 |
| drc | 9 |
| lvs, pex, liberty | 1 each |
| lef, original, rebuilt, goals, routed | 0 each |

The same run's other figures: the rows mode_change_sh4 (36 runs of a
4-bit cnt_sh column, tt and ss), hold_cnt_sh and hold_cnt_tspc pass with
0 bits; faults 5 of 5, load_data_swap caught by lvs of cnt_sh; arcs 143 of
143 items; goals 1 of 1 (cnt_sh.area_um2 52.618, at most 52.62).

Earlier runs: at commit f591ec5 (issue "Characterisation"), install 0.7,
make 1.4, make test 1.8 (207 passed), signoff run 0.7, 4.6 minutes in all;
make test took 1.8 to 2.4 minutes across that issue's runs.

Generation time of cnt_tspc, one process, 2026-12-20 (the run at commit
03df41a): 11.9 s, almost all of it the routing of its nine signal nets.
All slices now take the column pitch, 29 sites (13.92 um), set by cnt_sh.
