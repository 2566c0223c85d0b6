# inrush-nibble

Pitch-matched counter and protection slices for IHP SG13G2 pixel read-out.
A detector team stacks the slices into a column: counter bits, the gate that
turns a discriminator hit into a count, the column-bus driver, and the input
and rail protection. Every slice is drawn by its own KLayout Python generator
on a common frame (tech/slice_template.toml) and signed off with the kit's
own DRC and LVS. The plan and the build order are in the architecture
document the project was started from; docs/review.md says where each
finding of its design review stands.

## Cells so far

| cell | what it is | sites | transistors |
|---|---|---|---|
| tap_slice | ntap1 and ptap1 across the width, rails, free tracks | 20 | 0 |
| fill_slice | rails, wells, tap strips and free tracks, no device | 20 | 0 |
| cnt_tspc | TSPC toggle bit of a ripple counter, with keepers | 20 | 18 |

Each cell has a folder under cells/ with its schematic (NAME.spice, written
apart from the layout), its function (NAME.v), its generator (NAME.py) and a
README. layout/README.md says where each core comes from.

## Set-up and the two commands

On a fresh machine, `bash .ci/run` does everything CI does: it makes a Python
3.11 venv in .venv with klayout, lclayout and pytest, builds, tests and signs
off. Outside CI, once the venv exists:

    make          # builds every view into build/ and runs signoff run signoff/slices.toml
    make test     # pytest (builds first)

Other targets: `make build` (views only), `make views` (copy the built
technology file and LEF to tech/ and lef/ for a commit), `make signoff`.
Generators write only under build/; the committed views are refreshed only by
`make views`, and signoff's rebuilt check compares them with their twins.

## Tools the project needs

On PATH: `signoff` (the project's sign-off), `make`, `git`, `klayout`,
`magic`, `netgen` and `ngspice` (which signoff drives), and `python3.11`.
The kit at `$PDK_ROOT/ihp-sg13g2` (default /opt/pdk).

`signoff run signoff/slices.toml` judges the library against the locked
specification in signoff/slices.limits.toml. Its last line decides: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in signoff/pending with its reason; CI prints that list.
