# Benches

The decks here are run by signoff (hold.sp, hold_sh.sp, mode_sh4.sp, each
named in signoff/slices.toml) or by a script of ours (mode_diagram.py for the
datasheet, chain.py for `make rate`).

## Count rate of a ripple chain (chain.py)

chain.py builds a 16-bit ripple counter out of one counter cell, drives 16
hits into bit 0 and reads the word back. It answers two questions for each
cell: how fast can the hits come before the chain counts wrong, and how much
supply energy does a hit cost. The chains are made of the netlists of
`signoff extract`, so wiring capacitance is included.

| chain | bit k's clock | other inputs | state node (.ic) | bit read |
|---|---|---|---|---|
| cnt_tspc | CI from QN of bit k-1 | none | z, which holds Q | Q |
| cnt_sh (count mode) | CI from QN of bit k-1 | D from Q of bit k-1 (bit 0: low), LOAD and SCK low, LOADN high | z, which holds !Q | Q |
| sg13g2_dfrbp_1 | CLK from Q_N of bit k-1 | D from its own Q_N, RESET_B | net5 (Q) and net2 (!Q) | Q |

Bit 0's clock input takes the hit source. The bench finds the polarity of z
by following the inverters back from Q in the extracted netlist, so a
redesigned cell whose z holds the other level still gets the right preset.
A port that the table does not place stops the bench with an error rather
than being left floating. The kit's flip-flop comes from the kit's GDS and
CDL through the same `signoff extract`, and the Makefile writes its small
configuration under build/rate/.

### A run

The hit source is low at first. Each hit period starts 1.5 ns into the run,
and in each period the source rises at the middle and falls at the end (50 %
duty, 20 ps edges). All three cells count on the rising edge of their clock,
so a hit is the rising edge. The last bit's carry output is left unloaded.

The word is preset with .ic on every bit's state node, without uic, so
ngspice starts from an operating point that holds those nodes. The kit's
cell is cleared to 0x0000 by a RESET_B pulse (low until 0.5 ns) instead. For
0x7FFF, its slave latch is preset with RESET_B high. That latch is closed
while CLK is low, and every bit's clock is low in that word. Before the first
hit the bench reads the word back and stops with an error if the preset was
not taken.

The word is read 3 ns after the last period ends. It is judged right only
when it equals the preset plus 16, modulo 2^16, and every bit is below 20 %
or above 80 % of VDD. Two presets are run: 0x0000 counts to 0x0010, and
0x7FFF sends the first hit's carry through all 16 bits.

The time step is capped at a 200th of the hit period, held between 1 ps
and 10 ps. Integration options are those of the characterisation
(char/spice.py).

### Rate search

For each cell, corner and preset, both ends of the range (200 MHz and
8000 MHz) are run first. The low end must count right and the high end
wrong, or the search stops and says which end failed. Then 8 bisection
steps are taken, each run at the midpoint rounded to 1 MHz, which leaves a
step of about 30 MHz. The reported rate is the last one that counted right
in its own run. A cell's rate at a corner is the lower of its two presets.

### Energy a hit

A chain is run at 100 MHz, tt, from 0x0000. The supply charge over the 16
hit periods times VDD, divided by 16, is the energy a hit. The charge that
the hit source delivers into bit 0's clock input is kept apart (hit_fc_per_hit
in the record) and is not part of the energy.

### Checks of the method

On 2026-12-20 the decks of the before run (c924fca) were run again with the
step cap halved. cnt_tspc at tt from 0x7FFF read the same words at 3551 MHz
(right) and 3582 MHz (wrong), the two runs that closed its search, and so
did sg13g2_dfrbp_1 at ss from 0x0000 at 1814 and 1845 MHz. The supply charge
of those four runs and of the 100 MHz energy runs of cnt_tspc and
sg13g2_dfrbp_1 moved by 0.02 % at most. A searched rate therefore stands to
within its 30 MHz step.

tests/test_chain.py sets the energy against a hand figure. Every net of a
bit is taken to toggle once in each clock cycle of that bit (half C VDD^2
from the supply), and a bit's clock net to be charged once a cycle, bit 0's
excepted. C is the sum of the extracted capacitors on the net, Cox W L of
the gates on it and the zero-bias bottom junction of the drains and sources
on it, with the oxide thickness and junction capacitance read from the
kit's model cards. The test fails outside 0.7 to 1.4 times the hand figure,
so a factor of 2 either way is caught. In the before run the ratios were
1.03 (cnt_tspc), 1.04 (cnt_sh) and 1.21 (sg13g2_dfrbp_1).

### Adding a chain

A chain of another bit cell is one more RippleChain entry in CHAINS, with a
role for each of its ports. A 16-bit array cell (col16, tspc16) needs a
small class of its own with the same members that Run uses: name, netlist,
has_reset, instances, read_nets and preset_lines.

### Running it

`make rate` runs every search and energy run with 4 ngspice runs at a time
(RATE_JOBS) and writes build/rate/chain.toml with the commit, whether the
tree was dirty, and the date. Each run keeps its deck and log under
build/rate/runs/. `make rate RATE_AS=before` (or `after`) also copies the
result into doc/chain_rates.toml, which the datasheet reads. With
RATE_CELLS (for example `make rate RATE_AS=after RATE_CELLS=cnt_sh`) only
those chains run, and they replace their own rows in the recorded run. Each
row then keeps the commit and date of the run that made it, and the
datasheet names every run in its table. To look at one point, run for
example

    .venv/bin/python benches/chain.py one cnt_tspc tt 0x7fff 3000 --fine 2

where --fine 2 halves the time step cap.
