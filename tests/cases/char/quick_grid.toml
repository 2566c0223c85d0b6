# A 2 by 2 grid for tests/test_build.py's fresh-clone build (`make build
# CHAR_GRID=tests/cases/char/quick_grid.toml`): that test judges which files
# the build writes, not the tables, so the Liberty it makes has two points a
# side. They are neighbours in the library's own grid (char/cells.toml, 6 by
# 6), whose grid-cell centres pass char/grid_check.py's bar at every build,
# so the clone's grid check passes too; a 60 to 400 ps, 5 to 25 fF cell
# missed it by up to 7 % (col_tbuf, run of 2026-12-20).
[grid]
slew_ns = [0.06, 0.15]
load_pf = [0.005, 0.012]
width_slew_ns = [0.06, 0.15]
