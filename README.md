# inrush-nibble

Pitch-matched counter and protection slices for IHP SG13G2 pixel read-out.
A detector team stacks the slices into a column: counter bits, the gate that
turns a discriminator hit into a count, the column-bus driver, and the input
and rail protection. Each slice is drawn by a KLayout Python generator of its
own on a common frame (tech/slice_template.toml) and signed off with the
PDK's DRC and LVS.

## Cells

| cell | function | sites | transistors |
|---|---|---|---|
| tap_slice | ntap1 and ptap1 across the width, rails, free tracks | 29 | 0 |
| fill_slice | rails, wells, tap strips and free tracks, no device | 29 | 0 |
| cnt_tspc | TSPC toggle bit of a ripple counter, with keepers | 29 | 18 |
| cnt_sh | counter bit with shift readout (toggles on CI while LOAD = 0, takes D on SCK while LOAD = 1) | 29 | 26 |
| col_tbuf | three-state column driver (OE = 1 drives A onto the column bus Z) | 29 | 12 |

Every slice has the same column pitch of 29 sites (13.92 um by 3.78 um,
52.618 um2, the area of the kit's sg13g2_dfrbp_1). cnt_sh needs that width,
and the template's [[widen]] row gives it to every slice.

The cells are characterised and signed off at tt (1.20 V, 25 C) and ss
(1.08 V, 125 C), and not yet at ff (1.32 V, -40 C). At ff, 1.32 V, 125 C,
cnt_sh's shift chain fails with a 1 ns SCK edge (the Liberty's
max_transition): a bit takes the value that the bit before it has just
taken.

Each cell has a folder under cells/ with its schematic (NAME.spice, written
from the circuit and never extracted from the layout), its Verilog function
(NAME.v), its generator (NAME.py) and a README. layout/README.md says where
each core comes from. A new bit cell is best started from a copy of
cnt_tspc.py.

## Building

    make          # sets up .venv if it is missing, builds every view into build/, then signs off
    make test     # builds, then runs pytest; ends with its "N passed" line

On a fresh clone the first `make` makes a Python 3.11 venv in .venv and
installs the project into it (`pip install -e '.[test]'`, every version pinned
in pyproject.toml); pip prints each package as it comes, about a minute in
all. Then the rule table, the five slices and their LEF views are built,
`signoff extract` writes the netlists that char/ characterises with ngspice
at tt and ss into Liberty, and the Verilog models and the datasheet follow.
On 8 cores this takes about five minutes, most of it characterisation, and
`signoff run signoff/slices.toml` takes about five more (doc/ci-times.md
names the run).

`bash .ci/run` does what CI does. It installs what the machine lacks
(Debian packages too), runs `make build`, checks that the build left the
work tree as committed (.ci/clean-tree), then runs `make test` and
`signoff run`, and prints the minutes of each step.

Other targets are `make build` (views only), `make signoff` (sign-off only),
`make setup` (the venv only), `make clean` and `make views`. `make views`
copies the built technology file, LEF, Liberty, Verilog, datasheet and
cnt_sh's picture to tech/, lef/, lib/, verilog/, doc/datasheet.md and
cells/cnt_sh/ for a commit. Generators
write only under build/, so the committed views change only through
`make views`, and the sign-off's rebuilt check compares them with their
copies in build/.

Three targets stay out of build, test and sign-off because they take long
or record a run for the datasheet. `make rate` searches the highest count
rate of 16-bit chains of cnt_tspc, cnt_sh and the kit's sg13g2_dfrbp_1
(benches/README.md, about half an hour at RATE_JOBS=8), and with
RATE_AS=before or after records it in doc/chain_rates.toml. `make
mode-state` records cnt_sh's state node at LOAD's edges at ss in
doc/mode_state.toml. `make pictures` draws cnt_sh's layout as a PNG, which
`make views` copies to cells/cnt_sh/cnt_sh.png.

## Requirements

- `python3.11` on PATH, and PyPI for the first `make`, which fetches
  klayout, numpy, pytest, pytest-xdist and lclayout, and setuptools for the editable
  install.
- The PDK at `$PDK_ROOT/ihp-sg13g2` (PDK_ROOT defaults to /opt/pdk). The
  rule table (build/rules.json) records a digest of every kit file it read,
  and the generators refuse a table read from another kit. After the kit
  moves or changes, `make` reads it again.
- On PATH: `signoff` (the project's sign-off tool, which also writes the
  extracted netlists that char/ characterises), `make`, `git`, `patch`,
  `ngspice` (for char/ and signoff), and `klayout`, `magic`, `netgen` and
  `iverilog`, which signoff drives.

## Sign-off

`signoff run signoff/slices.toml` judges the library against the locked
specification. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off.
The run ends `SIGNOFF OPEN` today (doc/ci-times.md names the run). drc,
lvs, pex, lef, abutment, original, logic, liberty, arcs, rebuilt, lock and
faults pass for the cells drawn so far. Everything else (the routed block,
the spec rows of cells not built yet and cnt_sh's area goal) fails on an
item that stands, with its reason, in signoff/pending, and CI prints that
list.
`SIGNOFF FAIL` means that an item failed that no open row covers, because
something that passed before broke or a new item fails. The `FAIL  CHECK`
line above the verdict and build/signoff/slices/report.json name it.

## Plan and specification

The plan (architecture) and its design review are kept in the shared folder
beside this checkout, ../shared, with the two papers behind the protection
scheme. The locked specification is ../shared/lock. Its copy in this
checkout is signoff/slices.limits.toml (the corners, every [[spec]] row and
goal), which is never edited here, and signoff/pending, the open rows, which
may only shrink or narrow. The review table in doc/design_review.rst says
where each design-review finding stands.

## Source tree

- rules/ reads the rule table from the kit (build/rules.json) and writes the
  lclayout technology file (build/tech/sg13g2_lclayout.py).
- layout/ is a package. template.py reads and checks the slice template,
  kit.py the rule table, frame.py draws what the template fixes, draw.py and
  route.py draw the cores, and lef.py writes the LEF views. Library code
  raises LayoutError naming the file, key, cell or net, and each command
  turns it into exit 1.
- char/ holds the characterisation (char/README.md).
- signoff/slices.toml lists what signoff judges and the faults planted in
  copies.
- doc/ holds the datasheet, the review table, the CI times and the
  characterisation notes.
- tests/ holds the pytest tests, with their inputs in tests/cases/ and the
  planted bugs in tests/faults/.
