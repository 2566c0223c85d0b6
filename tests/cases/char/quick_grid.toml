# A 2 by 2 grid for tests/test_build.py's fresh-clone build (`make build
# CHAR_GRID=tests/cases/char/quick_grid.toml`): that test judges which files
# the build writes, not the tables, so the Liberty it makes has two points a
# side (the library's own grid is char/cells.toml's, 6 by 6).
[grid]
slew_ns = [0.06, 0.4]
load_pf = [0.005, 0.025]
width_slew_ns = [0.06, 0.4]
