# A 2 by 2 grid for trial builds (`make build CHAR_GRID=tests/cases/char/quick_grid.toml`)
# The points are neighbours in the library's own 6 by 6 grid, so the grid
# check still passes on it. A 60 to 400 ps, 5 to 25 fF cell missed that check
# by up to 7 % (col_tbuf, run of 2026-12-20).
[grid]
slew_ns = [0.06, 0.15]
load_pf = [0.005, 0.012]
width_slew_ns = [0.06, 0.15]
