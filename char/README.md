# char/: characterisation

char/ holds the project's own ngspice characterisation. It runs on
build/extracted/CELL.spice, the netlist that `signoff extract` writes and
that signoff simulates. `make` runs it and writes build/lib/slices_CORNER.lib,
which `make views` copies to lib/. lctime was to be tried first, but it
could not be installed (doc/characterisation.md).

| file | job |
|---|---|
| cells.toml | the grid (input slew by load, pulse-width slews) and each cell's kind, pins, state node and outputs |
| corners.py | the corners of signoff/slices.limits.toml and their model lines |
| spice.py | one ngspice run in a folder of its own: deck, .spiceinit, .meas results; sessions that run a series of decks in one ngspice |
| deck.py | deck text: models, netlist, the cell as xdut, supplies, straight ramps |
| toggle.py | one table point of a toggle bit: delays, slews, energies, clock charge |
| sequence.py | one run through a sequence of input events, a window each: energy, pin charge, levels, an arc |
| shift.py | cnt_sh (kind shift): the arcs of both modes, pin events, mode changes and leakage, with their runs and figures |
| setup_hold.py | setup and hold of a data pin to its clock, by bisection |
| tbuf.py | col_tbuf (kind tbuf): A to Z, enable and disable, Z's capacitance with the driver off and leakage, with their runs and figures |
| pulse.py | least clock pulse widths from both states, by one bisection (a data clock with its data following) |
| leakage.py | supply current in each state |
| characterise.py | every run of every corner in one pool, one ngspice session a task, then the Liberty and build/char/CORNER.json |
| liberty.py | Liberty text |
| grid_check.py | the tables between their grid points against fresh runs |
| liberty_read.py | reads Liberty into groups (ours and the kit's) |
| specify.py | build/verilog/CELL.v: the function with specify delays |
| datasheet.py | doc/datasheet.md from our Liberty and the kit's |

## Runs

Every measurement is a transient of a deck of its own (deck.sp in its run
folder, with run.log), at steps of at most 20 ps, one ngspice thread. A pool
task (a bisection, or a row of table points over the loads) keeps one
ngspice per circuit in pipe mode and only alters sources and loads between
its decks, so the kit's models are read once a task; the figures are those
of a separate `ngspice -b deck.sp` of each, bit for bit. A netlist of
sg13_lv_nmos and sg13_lv_pmos only is read with the lv MOS library alone.
A measurement that ngspice prints as failed or nan, or not at all, or as a
number cut short, stops the run with the deck's name and what was printed.

## What each figure is

Delays are measured at 50 % of vdd in and out, and slews from 20 to 80 %,
reported as measured (slew_derate_from_library 1). The input is a straight
ramp whose 0-100 % time is the slew / 0.6.

| figure | how it is measured |
|---|---|
| delay and slew tables (CI to Q and QN, a toggle's `rising_edge` arcs) | One deck per point, with the load on the measured output only and the state node set low at power-up (.ic), then four clock edges: rise (state 0 to 1), fall, rise (1 to 0), fall. Each edge has a window of its own of 3 ns after its ramp plus 0.08 ns per fF of load, so that the stack nodes (B2, C3) settle through the keepers before the next edge. |
| output energy (internal_power of Q and of QN from CI) | The supply's energy over the window of the edge that switches the output, less the load's C V^2 where the output rises. The event switches Q and QN together, and each table holds the whole cell's energy of it, as the kit's Liberty does and as signoff's arcs check measures it. |
| clock pin energy | The falling edge, which switches no output, in each state (`when` Q and !Q). Its rising edge is in the outputs' tables (0 here). |
| clock capacitance | The charge the clock's source gives over an edge's window, divided by vdd, at a slew of 60 ps and the least load. Rise and fall are each the greater of the two states, and `capacitance` is their mean. |
| minimum pulse width (min_pulse_width, rise_constraint the high pulse, fall_constraint the low one) | The least width between 50 % points at which a pulse from each state, and a full cycle after it, leave every output within 10 % of the rail that the function gives. One bisection to 1/256 of its upper end finds it, where a width works only if it works from both states, so it ends at the greater state's least width. The Liberty figure is 1.15 times that, rounded up to a whole ps. signoff's arcs check wants the cell to work at the figure and to fail 30 % short of it. |
| leakage | The supply current averaged over the last 0.3 us of a 3 us rest in each state (clock low or high, state 0 or 1), times vdd. |

tap_slice and fill_slice get their area and supply pins only. Their
extracted netlists hold no device, so their leakage is 0 (the wells' diodes
are not in the netlist).

## cnt_sh (kind shift)

cnt_sh's function is a statetable on IQ, not an ff group. It takes D on
rising SCK while LOAD = 1 and LOADN = 0, toggles on rising CI while
LOAD = 0 and LOADN = 1, and gives X where LOAD moves against the protocol
(rising while SCK is high and CI low, falling while SCK is low and CI high).
There the select's clock rises as the data select moves, and the bit races
between D and its own toggle. An ff group would state a toggle there, which
the transistors do not always make (doc/characterisation.md), and signoff's
logic check walks every legal move. Q is IQ and QN is !IQ.

- CI to Q and QN come from char/toggle.py in count mode (LOAD = 0,
  LOADN = 1, SCK and D held as count_side says). SCK to Q and QN come from
  a run from state 0 with D high, in which SCK rises (Q rises), SCK falls,
  D falls and SCK rises (Q falls), each event in a window as in
  char/toggle.py. Output energies are measured as for cnt_tspc.
- D's setup and hold to SCK (setup_rising, hold_rising, with
  rise_constraint for D rising) are the time of D's 50 % point before or
  after SCK's, starting from the state in which the right value switches
  the outputs. The least time that works is found to 1 ps or 2 % of it,
  moved by 15 % of its size toward the safe side and rounded up to a whole
  ps. The tables are D slew (index_1) by SCK slew (index_2), on the
  pulse-width slews.
- LOAD has no setup or hold. signoff's liberty check asks setup and hold
  only of an ff's data pins (next_state's pins that clocked_on does not
  name), and none of a statetable's. A liberty check of an ff model named
  LOAD a clock pin, not data. LOAD is a mode pin under the protocol.
- The pulse widths of CI (count mode) and SCK (shift mode, with D set before
  each rising edge to the value that changes the bit) are measured as for
  cnt_tspc.
- Pin energies are given by `when` state, each event in a window of its own
  (char/shift.py, pin_events and mode_events). They cover SCK's fall in
  shift mode in each (D, Q), and its rise where it leaves Q as it is (where
  it switches Q, the outputs' tables hold it, and SCK's rise is 0). They
  also cover SCK in count mode, D in shift mode with SCK high and low and in
  count mode, CI in shift mode, and CI's fall in count mode in each state. A
  mode change by the protocol (LOAD with LOADN) is split half on LOAD and
  half on LOADN, once where the bit's clock moves (SCK^CI: LOAD rising with
  CI high, falling with CI low) and once where it stays.
- Capacitances are the charge over the swing at the third slew, each edge
  the greater of its cases. CI's come from the count-mode arcs, SCK's and
  D's from the shift-mode pin events (D's with SCK low, its largest), and
  LOAD's and LOADN's from the mode changes (each pin's own source, with the
  other moving with it).
- Leakage is taken in eleven states of both modes, with every input and Q in
  `when`. The run goes in count mode from state 0 through four CI edges,
  raises LOAD by the protocol, and then visits the states that SCK and D
  reach, with 3 us rests as for cnt_tspc.

## col_tbuf (kind tbuf)

- Z has the function A and three_state !OE. Its capacitance is the charge
  over the swing that a source ramping Z gives with OE = 0, each edge the
  greater over A's levels.
- A to Z is combinational and positive_unate, with OE = 1.
- OE to Z, three_state_enable (positive_unate): Z starts at the rail
  opposite to A, held by its load with the driver off, and OE rises. Each
  edge comes from a run of its own.
- OE to Z, three_state_disable: Z is held at vdd/2 by a source and OE
  falls. The delay runs until the driving device's current is down to 10 %
  of its value while on (a second copy of the cell, kept on, gives that
  value), and the transition table holds the current's fall from 90 % to
  10 %. The arc does not depend on the load, so each row repeats over the
  loads. cell_rise is 0 to Z, cell_fall 1 to Z.
- Energies: Z's from A (OE = 1) and from OE (enabling, less C V^2 where Z
  rises), A's own with OE = 0, and OE's own fall (the disable, the mean
  over A).
- Leakage is taken with OE = 1 at each A, and with OE = 0 at each A as the
  mean of Z held at 0 and at vdd by a source (the supply's power).

## Trial runs

For trial runs outside the build (a schematic netlist before the layout
lands, or a reduced grid), characterise.py and grid_check.py take
`--netlists DIR`, `--settings FILE`, `--cell NAME`, and `--lef DIR`,
`--out DIR`, `--work DIR` or `--lib DIR`. Their Liberty then goes to a
scratch folder, never to build/lib or lib/. `make` uses the defaults.
