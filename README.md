# inrush-nibble

Pitch-matched counter and protection slices for IHP SG13G2 pixel read-out.
A detector team stacks the slices into a column: counter bits, the gate that
turns a discriminator hit into a count, the column-bus driver, and the input
and rail protection. Every slice is drawn by its own KLayout Python generator
on a common frame (tech/slice_template.toml) and signed off with the kit's
own DRC and LVS.

## Two commands

    make          # sets up .venv if it is missing, builds every view into build/, then signs off
    make test     # builds, then runs pytest; ends with its "N passed" line

On a fresh clone the first `make` makes a Python 3.11 venv in .venv and
installs the project into it (`pip install -e '.[test]'`, every version pinned
in pyproject.toml); pip prints each package as it comes, about a minute in
all. Then the rule table, the five slices and their LEF views are built,
`signoff extract` writes the netlists that char/ characterises with ngspice
at tt and ss into Liberty, and the Verilog models and the datasheet follow
(about six minutes on 8 cores, most of it characterisation; doc/ci-times.md); `signoff run signoff/slices.toml`
judges them (a few minutes, most of it the faults). `bash .ci/run` does what CI does: it installs what the
machine lacks (Debian packages too), then `make build`, `make test` and
`signoff run`, printing each step's minutes.

Other targets: `make build` (views only), `make signoff` (sign-off only),
`make views` (copy the built technology file, LEF, Liberty, Verilog and
datasheet to tech/, lef/, lib/, verilog/ and doc/datasheet.md for a commit), `make setup` (the venv only), `make clean`. Generators write only
under build/; the committed views change only by `make views`, and signoff's
rebuilt check compares them with their twins in build/.

## What it needs

- `python3.11` on PATH, and the package registry (PyPI) for the first
  `make`, which fetches klayout, numpy, pytest and lclayout, and the build
  backend setuptools for the editable install.
- The kit at `$PDK_ROOT/ihp-sg13g2` (PDK_ROOT defaults to /opt/pdk). The rule
  table (build/rules.json) records a digest of every kit file it read, and
  the generators refuse a table read from another kit: after the kit moves or
  changes, `make` reads it again.
- On PATH: `signoff` (the project's sign-off, which also writes the
  extracted netlists that char/ characterises), `make`, `git`, `patch`,
  `ngspice` (char/ and signoff), `klayout`, `magic`, `netgen` and `iverilog`
  (which signoff drives).

## Where the plan and the specification live

The plan (architecture) and its design review are in the shared folder beside
this checkout, ../shared, with the two papers behind the protection scheme.
The locked specification is ../shared/lock: its copy in this checkout is
signoff/slices.limits.toml (the corners, every [[spec]] row and goal), which
nobody here edits, and signoff/pending, the open rows, which may only shrink
or narrow. doc/review.md says where each design-review finding stands.

## The verdict

`signoff run signoff/slices.toml` judges the library against the locked
specification; its last line decides, and only `SIGNOFF PASS` is signed off.
Today the run ends `SIGNOFF OPEN`: drc, lvs, pex, lef, abutment, original,
logic, liberty, arcs, rebuilt, lock and faults pass for the cells drawn so
far, and everything else (the routed block, the spec rows of cells not built
yet) fails on an item that stands, with its reason,
in signoff/pending; CI prints that list. `SIGNOFF FAIL` means that an item failed that no open row
covers: something that passed before broke, or a new item fails. Read the
line `FAIL  CHECK` above it and build/signoff/slices/report.json.

## Cells so far

| cell | what it is | sites | transistors |
|---|---|---|---|
| tap_slice | ntap1 and ptap1 across the width, rails, free tracks | 29 | 0 |
| fill_slice | rails, wells, tap strips and free tracks, no device | 29 | 0 |
| cnt_tspc | TSPC toggle bit of a ripple counter, with keepers | 29 | 18 |
| cnt_sh | counter bit with shift readout: toggles on CI while LOAD = 0, takes D on SCK while LOAD = 1 | 29 | 26 |
| col_tbuf | three-state column driver: OE = 1 drives A onto the column bus Z | 29 | 12 |

All slices share the column pitch, 29 sites (13.92 um by 3.78 um, 52.618
um2, the area of the kit's sg13g2_dfrbp_1): cnt_sh needs it, and the
template's [[widen]] row gives it to every slice (architecture, section 2).

Each cell has a folder under cells/ with its schematic (NAME.spice, written
apart from the layout), its function (NAME.v), its generator (NAME.py) and a
README. layout/README.md says where each core comes from; cnt_tspc.py is the
example a new bit cell copies.

## Where the code is

- rules/: the rule table, read from the kit (build/rules.json) and the lclayout
  technology file (build/tech/sg13g2_lclayout.py).
- layout/: a package. template.py reads and checks the slice template,
  kit.py the rule table, frame.py draws what the template fixes, draw.py and
  route.py the cores, lef.py the LEF views. Library code raises LayoutError
  naming the file, key, cell or net; each command turns it into exit 1.
- signoff/slices.toml: what signoff judges, and the faults planted in copies.
- tests/: pytest; tests/cases/ holds inputs written here, tests/faults/ the
  planted bugs.
