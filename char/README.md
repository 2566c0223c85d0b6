# char/: characterisation

The project's own ngspice runs on build/extracted/CELL.spice, the netlist
that `signoff extract` writes and signoff simulates (architecture, section
6). `make` runs it; build/lib/slices_CORNER.lib is its output, and `make
views` copies it to lib/. lctime was to be tried first; it could not be
installed (doc/characterisation.md).

Trial runs outside the build (a schematic netlist before the layout lands,
a reduced grid) give characterise.py and grid_check.py `--netlists DIR`,
`--settings FILE`, `--cell NAME`, and `--lef DIR`, `--out DIR`, `--work DIR`
or `--lib DIR`; their Liberty goes to a scratch folder, never to build/lib or
lib/. `make` uses the defaults.

| file | job |
|---|---|
| cells.toml | the grid (input slew by load, pulse-width slews) and each cell's kind, pins, state node and outputs |
| corners.py | the corners of signoff/slices.limits.toml and their model lines |
| spice.py | one ngspice run in a folder of its own: deck, .spiceinit, .meas results; sessions that run a series of decks in one ngspice |
| deck.py | deck text: models, netlist, the cell as xdut, supplies, straight ramps |
| toggle.py | one table point of a toggle bit: delays, slews, energies, clock charge |
| sequence.py | one run through a sequence of input events, a window each: energy, pin charge, levels, an arc |
| shift.py | cnt_sh (kind shift): its two modes' arcs, pin events, mode changes, leakage; its runs and figures |
| setup_hold.py | setup and hold of a data pin to its clock, by bisection |
| tbuf.py | col_tbuf (kind tbuf): A to Z, enable and disable, Z's capacitance off, leakage; its runs and figures |
| pulse.py | least clock pulse widths from both states, by one bisection (a data clock with its data following) |
| leakage.py | supply current in each state |
| characterise.py | every run of every corner in one pool, a session to each task; writes the Liberty and build/char/CORNER.json |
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

- Thresholds: delay at 50 % of vdd in and out, slew from 20 to 80 %,
  reported as measured (slew_derate_from_library 1). The input is a
  straight ramp whose 0-100 % time is the slew / 0.6.
- Delay and slew tables (CI to Q and QN, a toggle's `rising_edge` arcs):
  one deck per point, the load on the measured output only, the state node
  set low at power-up (.ic), then four clock edges: rise (state 0 to 1),
  fall, rise (1 to 0), fall. Each edge has its own window of 3 ns after its
  ramp, plus 0.08 ns per fF of load, so that the stack nodes (B2, C3) settle
  through the keepers before the next edge.
- Output energy (internal_power of Q and of QN from CI): the supply's energy
  over the window of the edge that switches the output, less the load's
  C V^2 where the output rises. The event switches Q and QN together, and
  each table holds the whole cell's energy of it, as the kit's Liberty does
  and as signoff's arcs check measures it.
- Clock pin energy: the falling edge, which switches no output, in each
  state (`when` Q and !Q); its rising edge is in the outputs' tables (0 here).
- Clock capacitance: the charge the clock's source gives over an edge's
  window, over vdd, at slew 60 ps and the least load; rise and fall each the
  greater of the two states, `capacitance` their mean.
- Minimum pulse width (min_pulse_width, rise_constraint the high pulse,
  fall_constraint the low one): the least width between 50 % points at
  which a pulse from each state, and a full cycle after it, leave every
  output within 10 % of the rail the function says; one bisection to 1/256
  of its upper end in which a width works when it works from both states,
  so it ends at the greater state's least width; the Liberty figure is
  1.15 times that, up to a whole ps. signoff's arcs check wants the cell to
  work at the figure and fail 30 % short of it.
- Leakage: the supply current averaged over the last 0.3 us of a 3 us rest
  in each state (clock low or high, state 0 or 1), times vdd.
- tap_slice and fill_slice: area and supply pins only; their extracted
  netlists hold no device, so their leakage is 0 (the wells' diodes are not
  in the netlist).

## cnt_sh (kind shift)

- Function: a statetable on IQ (not an ff group): D on rising SCK while
  LOAD = 1 and LOADN = 0, a toggle on rising CI while LOAD = 0 and LOADN = 1,
  and X where LOAD moves against the protocol (rising while SCK is high and
  CI low, falling while SCK is low and CI high): the select's clock then
  rises as the data select moves, and the bit races between D and its own
  toggle. An ff group would state a toggle there, which the transistors do
  not always make (doc/characterisation.md), and signoff's logic check
  walks every legal move. Q is IQ, QN !IQ.
- CI to Q and QN: char/toggle.py on the count mode (LOAD = 0, LOADN = 1,
  SCK and D held as count_side says); SCK to Q and QN: a run from state 0 with
  D high: SCK rises (Q rises), falls, D falls, SCK rises (Q falls), each
  event in a window as char/toggle.py's. Output energies as cnt_tspc's.
- D's setup and hold to SCK (setup_rising, hold_rising; rise_constraint is D
  rising): D's 50 % point the time before or after SCK's, from the state in
  which the right value switches the outputs; the least time that works, to
  1 ps or 2 % of it, moved by 15 % of its size toward the safe side, up to a
  whole ps. Tables of D slew (index_1) by SCK slew (index_2), on the
  pulse-width slews. LOAD has none: signoff's liberty check asks setup and
  hold only of an ff's data pins (next_state's pins that clocked_on does not
  name), none of a statetable's, and a liberty check of an ff model named
  LOAD a clock pin, not data; LOAD is a mode pin under the protocol.
- Pulse widths of CI (count mode) and SCK (shift mode, D set before each
  rising edge to the value that changes the bit), as cnt_tspc's.
- Pin energies by `when` state, each event in its own window (char/shift.py
  pin_events and mode_events): SCK's fall in shift mode in each (D, Q), its
  rise where it leaves Q as it is (where it switches Q, the outputs' tables
  hold it, and SCK's rise is 0); SCK in count mode; D in shift mode with SCK
  high and low, and in count mode; CI in shift mode; CI's fall in count mode
  in each state. A mode change by the protocol (LOAD with LOADN), half on
  LOAD and half on LOADN, when the bit's clock moves (SCK^CI: LOAD rising
  with CI high, falling with CI low) and when it stays.
- Capacitances: charge over swing at the third slew, each edge the greater
  of its cases: CI from the count-mode arcs, SCK and D from the shift-mode
  pin events (D's with SCK low, its largest), LOAD and LOADN from the mode
  changes (each pin's own source, the other moving with it).
- Leakage in eleven states of both modes, every input and Q in `when`: count
  mode from state 0 through four CI edges, LOAD rising by the protocol, then
  the states that SCK and D reach; 3 us rests as cnt_tspc's.

## col_tbuf (kind tbuf)

- Z: function A, three_state !OE; its capacitance is the charge over swing
  that a source ramping Z gives with OE = 0, each edge the greater over A's
  levels.
- A to Z (combinational, positive_unate) with OE = 1.
- OE to Z, three_state_enable (positive_unate): Z starts at the rail
  opposite to A, held by its load (the driver off), and OE rises; each edge
  from a run of its own.
- OE to Z, three_state_disable: Z held at vdd/2 by a source, OE falls; the
  delay runs to the driving device's current at 10 % of its value while on
  (a second copy of the cell, kept on, gives that value), its transition
  table holds the current's fall from 90 % to 10 %; load-independent, so
  each row repeats over the loads. cell_rise is 0 to Z, cell_fall 1 to Z.
- Energies: Z's from A (OE = 1) and from OE (enabling, less C V^2 where Z
  rises); A's own with OE = 0; OE's own fall (the disable, mean over A).
- Leakage: OE = 1 at each A; OE = 0 at each A, the mean of Z held at 0 and
  at vdd by a source (the supply's power).
