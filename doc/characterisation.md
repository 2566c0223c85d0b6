# Characterisation

How the Liberty of the slices was made, and what it was checked against
(architecture, section 6; build order, step 2). char/README.md says what
each figure is.

## lctime: tried, not installed

The plan names LibreCell's characteriser, lctime (PyPI), as the first try
on cnt_tspc at tt. On 2026-12-20 pip 23.2.1 on this machine could not
install it: `pip install lctime==0.0.18` (the release beside the project's
lclayout 0.0.18) found no version, and the verbose log showed the package
index refusing the project's page, `GET /simple/lctime/` answered 403
Forbidden, for every version; the same index served lclayout 0.0.18 in the
same minute. By the project's registry rule the package was not asked for
by another name or from another site. So no lctime table exists, no arc of
it could be compared, and char/ is the project's own. If lctime can be
installed later, the comparison below is the bar it would have to meet.

## Against fresh ngspice runs

Three comparisons, each against runs that did not make the tables:

1. signoff's arcs check (`signoff run signoff/slices.toml`, the arcs group):
   for cnt_tspc at tt and ss, one grid point of each delay and slew table,
   the pulse widths (works at the figure, fails 30 % short of it), CI's
   capacitance, three leakage states, and each output's energy. The run of
   this issue (doc/ci-times.md names it) passed 33 of 33 items; for
   example CI to QN fall at slew 25 ps, load 0.5 fF, tt: table 188.6 ps,
   ngspice 188.6 ps; Q energy at tt: 38.22 fJ against 38.27 fJ.
2. char/grid_check.py at every build: the centre of every grid cell (25 per
   table), CI to Q and QN, four tables, tt and ss: 400 values, none outside
   5 % or 2 ps; the worst was CI to QN cell_rise at slew 0.7 ns, load
   8.5 fF, tt: table (bilinear) 354.8 ps, ngspice 363.9 ps, 2.5 %, half the
   bar (build/char/grid_check_tt.txt of the build of this issue).
3. A reference run written apart from char/ (its own deck text, a 1 ps
   step, 10 ns phases between the clock edges, geometric midpoints), in a
   scratch folder while this issue was worked, not kept in the repository:
   CI to Q and QN at tt on the 6 x 6 grid and the 5 x 5 geometric
   midpoints, 488 delay and slew values against our tt tables. None missed
   5 % or 2 ps. At grid points the worst was Q fall_transition at slew
   0.15 ns, load 2 fF: 35.23 ps against 34.80 ps (1.2 %); between them, QN
   cell_rise at slew 0.63 ns, load 7.75 fF: 340.3 ps against 350.1 ps (2.8 %).

tests/test_char.py keeps such comparisons in CI: the CI to Q rise and
fall at slew 60 ps, load 5 fF, tt, against tests/cases/char/ci_to_q_tt.sp,
a deck written apart from char/ (within 5 % or 2 ps; rise and fall differ
by 27 %, so a swapped edge fails); from the same deck, CI's falling-edge
energy in each state, which signoff's arcs check leaves out ("not
simulated, since no allowed input sequence shows them: cnt_tspc
energy/CI"), within 8 % (12.4 and 10.5 fJ in the deck against 12.3 and
10.4 fJ in the table; the states differ by 19 %); and CI's capacitance against a hand
calculation, the wiring on CI in the extracted netlist (3.1 fF) plus half
to all of its gates' oxide capacitance with overlaps (Cox W L from the
kit's oxide thickness, 7.1 fF for P2, P3, N3, N4): 6.6 to 13.1 fF, where
the table holds 7.6 fF at tt.

## Choices measured while char/ was written

Scratch runs at tt and ss on build/extracted/cnt_tspc.spice, not kept:

- Window after each clock edge: the delay of the second rising edge (Q
  falling) moved 3 % between 0.4 ns and 3 ns of rest before it (the stack
  nodes B2 and C3 settle through the weak keepers) and 0.2 % between 3 ns
  and 6 ns: char/ rests 3 ns.
- Time step: steps of up to 20 ps moved no delay or slew by more than
  0.1 % against 0.5 ps. char/ took at most a fifth of the ramp or 10 ps
  until the CPU repair (see Cost), and 20 ps in every run since.
- Leakage rests: after a clock edge the supply current falls for about a
  microsecond; rests of 1 us and 3 us differ by up to 6 %, 50 ns and 3 us
  by up to a factor 3: char/ rests 3 us. signoff's leakage items agreed
  within 14 % (CI&Q at tt: 316 pW in Liberty, 360 pW in its run).
- Pulse widths: the state-1 cases moved by up to 2 % when the settling
  time after each edge went from 2 ns to 1 ns; char/ keeps 2 ns.

## Count hold

benches/hold.sp (the [[spec]] row hold_cnt_tspc of signoff/slices.toml):
four cnt_tspc on the extracted netlist, state 0 and 1 with CI stopped low
and high, each state reached by two real clock edges after power-up, held
1 ms at 125 C, read, then given one more full cycle and read again. In the
sign-off run of this issue: 0 bits lost at tt and at ss. With the keeper
PKY taken out of schematic and layout alike (tests/faults/keeper_deleted.patch,
the [[fault]] keeper_deleted) the bit stopped high right after a toggle from
1 to 0 loses its state: 2 bit errors at tt and at ss, and signoff's faults
check reports the fault caught by spec:hold_cnt_tspc. In scratch runs of the
faulty cell, Z crossed vdd/2 after about 0.65 us at tt and 10 us at ss.

## cnt_sh and col_tbuf (build order step 3)

char/README.md says what each figure of the two cells is; here, why, and
what it was checked against. char/ was extended while the two layouts were
drawn: first on cnt_sh's schematic (cells/cnt_sh/cnt_sh.spice copied to a
scratch folder, `--netlists`), then on copies of build/extracted/cnt_sh.spice
(2026-12-20 05:28) and build/extracted/col_tbuf.spice (05:36) with their
LEFs, the trial runs below (the disable and Z figures were the same on
col_tbuf's extraction of 04:21 to 0.1 %). Their Liberty stayed in scratch
folders, never in build/lib or lib/; the build's figures are those of
`make` on the extracted netlists.

### cnt_sh's function: a statetable

Where LOAD moves against the protocol, the bit's clock rises while its data
select moves. Scratch runs of 2026-12-20 on the schematic at tt (LOAD and
LOADN ramped together in 83 ps, from each state and D):

| LOAD | SCK, CI | Q before, D | Q after | what it did |
|---|---|---|---|---|
| rises | 1, 0 | 0, 0 | 1 | toggled |
| rises | 1, 0 | 1, 1 | 1 | took D |
| rises | 1, 0 | 0, 1 / 1, 0 | 1 / 0 | either |
| falls | 0, 1 | 0, 0 / 1, 1 | 0 / 1 | took D |
| falls | 0, 1 | 0, 1 / 1, 0 | 1 / 0 | either |

So the outcome is a race, neither the toggle nor the load. signoff's logic
check walks every move that `legal` allows, and its liberty check derives
the arcs that the function needs from the same moves; `legal` is a set of
input vectors and cannot say "SCK high while LOAD falls". With an ff group
(clocked_on "(LOAD&SCK)|(!LOAD&CI)", next_state "(LOAD&D)|(!LOAD&IQN)") and
legal = "LOAD ^ LOADN", a scratch run of signoff (kind models, the
schematic, 2026-12-20) failed logic: "liberty/Q: 10 of 600 steps differ;
first at step 43, after ... CI=0 SCK=1 D=1 LOAD=1 LOADN=0: 1.200 V ..., and
the model says 0", and its liberty check listed arcs from LOAD to Q as
missing ("LOAD rise with LOADN fall to Q rise, ..."), a failure in kind
cells. char/ therefore writes a statetable whose rows give X on exactly
those two moves; a move of LOAD that leaves the clock low, or high, holds
the state, as the transistors do. With it the same scratch run passed
logic (374 steps agree at tt and ss) and the liberty check listed no
missing arc. LOADN is in the statetable as LOAD's complement in the rows
that clock the bit.

The Verilog model must give x on the same two moves: cells/cnt_sh/cnt_sh.v
as it stands (its clock k = LOAD.SCK + LOADN.CI + SCK.CI, `state <= LOAD ?
D : ~state`) failed the scratch logic run, "verilog/Q: 217 of 601 steps
differ; first at step 11, after CI=0 SCK=0 D=0 LOAD=1 LOADN=0, then CI=1
..., then CI=1 SCK=0 D=0 LOAD=0 LOADN=1: 0.000 V ..., and the model says 1";
a model that sets its state to x there passed (374 steps; the steps after a
break until the next load are not compared, as signoff notes).

LOAD has no setup or hold: signoff's liberty check asks them only of an
ff's data pins (next_state's pins that clocked_on does not name; with the
ff above that was D alone) and of no pin of a statetable. D's setup and
hold to SCK are characterised all the same.

### Side states and step sizes

- The pins a mode leaves alone (SCK and D in count mode, CI in shift mode)
  moved no delay or slew by more than 0.03 ps (schematic, tt, slew 60 ps,
  load 5 fF: CI to Q rise 169.49 ps at each of the four SCK, D levels; SCK
  to QN fall 192.205 ps with CI low, 192.207 ps with CI high), so each mode
  is measured at one side state (char/cells.toml).
- Setup and hold tries with a largest step of 2 ps, 10 ps and 20 ps found
  the same times to the bisection's resolution at four points (setup D
  rising 63.54 ps at slews 10 and 10 ps; setup D falling 221.81 ps at 10
  and 1000 ps; hold D rising 38.09 ps at 60 and 60 ps; hold D falling
  -58.85 ps at 10 and 60 ps); char/setup_hold.py steps at most 10 ps.
- An input edge that switches nothing draws about as much energy from VDD
  on its rise as it gives back on its fall (SCK with D = Q = 1: -4.78 and
  +4.80 fJ; CI in shift mode: -0.41 and +0.41 fJ; tt, 60 ps): the charge
  that the edge couples onto nodes tied to VDD. The tables keep the signs;
  signoff compares rise plus fall.

- A mode change's energy hangs on whether the bit's clock moves (the two
  clocks differ) and on whether the data select's output moves (D differs
  from QN), and on the clock's level, which decides whether stage 1 follows
  that move. Trial runs on the extracted netlist at tt, slew 10 ps, LOAD and
  LOADN together, by the protocol (fJ from VDD):

  | LOAD | SCK | CI | the clock | D, Q | energy |
  |---|---|---|---|---|---|
  | falls | 1 | 0 | moves | 0, 0 / 0, 1 / 1, 0 / 1, 1 | 17.18 / 10.28 / 11.64 / 11.56 |
  | falls | 1 | 1 | stays high | 0, 0 / 0, 1 / 1, 0 / 1, 1 | 4.54 / 0.21 / -0.70 / 2.16 |
  | rises | 0 | 1 | moves | 0, 0 / 0, 1 / 1, 0 / 1, 1 | 14.04 / 14.21 / 3.90 / 3.90 |
  | rises | 0 | 0 | stays low | 0, 0 / 0, 1 / 1, 0 / 1, 1 | 6.26 / -0.19 / 0.22 / 2.78 |

  char/ keeps the first of them apart (`when` SCK^CI, the clock moves, and
  !(SCK^CI)) and measures each in state 0 with D low, where the data select
  moves (the larger case). signoff's arcs check also moves LOAD with SCK at
  the other level where that leaves the clock still; for a pair with the
  clock still it drew 16.12 fJ at tt, close to the 10.09 + 6.26 fJ of a
  trial run with SCK, CI, D and Q low and LOAD falling with SCK low, and it
  passed the figures within its factor over the states it ran.

### Against fresh ngspice runs

The trial run on the extracted netlists (tt and ss, the full grid of
char/cells.toml):

1. signoff's checks in a scratch configuration of kind models on the same
   netlists (legal = "LOAD ^ LOADN", start = {z = "vdd"} for cnt_sh, whose
   Verilog there gives x on a protocol break): liberty 22 of 22, logic 12 of
   12, arcs 158 of 158, which in kind models also takes one point between
   grid points of each table. For example, cnt_sh at tt: setup of D falling
   to SCK at slews 10 and 400 ps, table 285 ps, the cell works at 299.2 ps
   and is disturbed at 199.5 ps; hold of D rising at 400 and 10 ps, table
   210 ps, works at 220.5, disturbed at 147 ps; SCK's high pulse, table
   160 ps, works at 168.1, disturbed at 112 ps; at ss, LOAD's energy where
   the bit's clock moves, 13.59 fJ in the table (its half of the mode
   change) against 24.71 fJ in ngspice for LOAD and LOADN together. signoff
   does not simulate three_state_disable, nor OE's energy (item 4).
2. char/grid_check.py: CI and SCK to Q and QN of cnt_sh, A and OE to Z of
   col_tbuf, 600 values at grid-cell centres at each corner, none outside
   5 % or 2 ps; the worst, col_tbuf OE to Z cell_rise at slew 0.7 ns, load
   3.5 fF, tt: table 158.20 ps, ngspice 163.86 ps, 0.69 of the bar.
3. tests/test_char_sh.py, each against a deck written apart from char/:
   SCK to Q at slew 60 ps, load 5 fF, tt: 185.73 and 252.38 ps in the deck,
   185.68 and 252.42 ps in the table; D's setup (D rising, both slews 60 ps,
   tt): with the table's 93 ps the bit takes 1, with 65 ps it keeps 0; OE to
   Z enabling at the same point: 78.31 and 124.92 ps in the deck, 78.33 and
   124.99 ps in the table; Z's capacitance with the driver off: the two
   output devices alone 1.333 fF, the extracted wiring on Z 0.922 fF,
   together 2.256 fF against 2.255 fF (rise and fall) in the table.
4. What signoff leaves out, each against a deck written apart from char/
   (tests/test_char_sh.py, tt, the Liberty of `make` in the checkout, run
   of 2026-12-20): the disable arc (tests/cases/char/oe_disable_tt.sp, its
   own sources and thresholds) at OE slew 60 ps, 98.34 and 58.13 ps for 0
   to Z and 1 to Z against 98.46 and 58.08 ps in the table, and at 150 ps
   131.61 and 87.70 against 131.76 and 87.76 ps, with the transitions within
   0.5 ps; OE's energy (tests/cases/char/oe_energy_tt.sp, 5 fF on Z): Z's
   rise and fall energy from OE 4.513 and 7.820 fJ against 4.500 and
   7.809 fJ, OE's own fall (the disable, mean over A) 8.979 against 8.898 fJ.
   At OE slew 10 ps the disable transition reads 69.3 ps (30.0 ps at 25 ps):
   there the current's 90 % point falls at the end of OE's 17 ps ramp, so
   that entry holds OE's edge coupling into the predrivers more than the
   device turning off (a scratch run of the separate deck, 69.1 ps, agrees
   with the table; the definition is unchanged).

Earlier, the same checks on cnt_sh's schematic passed too (liberty 15 of 15,
logic 8 of 8, arcs 112 of 112; grid check 800 values, no miss).

The disable arc is ours to define (the kit's tables do not say how): the
driving device's current, Z held at vdd/2, falls to 10 % of its on value;
at tt, slew 60 ps, 98.5 ps for 0 to Z and 58.1 ps for 1 to Z (the extracted
col_tbuf).

## Cost

`make` characterises tt and ss in one pool of ngspice runs, CHAR_JOBS at a
time and one thread each, and then runs the grid check the same way. Both
print their tasks done of planned and, at the end, the ngspice CPU by kind
of job.

The CPU of a run goes into reading the kit's model libraries (about 0.5 s
with all six, 0.3 s with the lv MOS library alone) and into the transient,
nearly all of which is device evaluation at every time step: in a pulse
try at slew 10 ps, `.option acct` gave 1.0 s of matrix load in 1.1 s of
analysis, over 2284 steps of 3.3 ps. Most runs are tries of the setup and
hold and pulse-width bisections, and in a setup try the model reading was
about half of the CPU.

### The repair of the CPU time

Five changes, none to a table, an index, a definition or a bar:

| change | what it saves |
|---|---|
| a netlist of sg13_lv_nmos and sg13_lv_pmos only is read with the lv MOS library alone | 0.2 s of every run |
| each pool task (a bisection, or a row of table points over the loads) keeps one ngspice per circuit in pipe mode and alters the sources and loads between decks | the model reading of every run after a task's first |
| a pulse width is bisected over both states at once: a width works when it works from each, the state that failed last tried first | 13 or 14 runs where the two bisections took 18, for the same widths |
| setup and hold: an end of the first bracket is tried only if the bisection ends on it | two runs of about eleven, for the same times |
| the largest time step is 20 ps in every run (it was 10 ps, and a fifth of the ramp below slews of 50 ps outside setup and hold) | about a third of each transient |

The session runs give the figures of separate runs bit for bit: a full
characterisation with the first two changes alone (a scratch run of
2026-12-20, 10:12, not kept) wrote a Liberty identical in all 2249 figures
of each corner to the one of 97b7126, and
tests/test_char.py compares the two ways on an RC deck. The bisections over
both states and with untried ends try exactly the widths and times that
the old bisections tried, in fewer runs (tests/test_char.py and
tests/test_char_sh.py against fake tries in both orders; a setup and hold
bracket with a wrong end costs one bisection more, which happens for the
hold of D falling where both slews are 10 or 60 ps). Only the step moves
numbers.

CPU is user plus system time of the make target and its children
(`/usr/bin/time`), with 4 jobs on the shared 8-core machine:

| run (2026-12-20) | load average | characterise | grid check | together |
|---|---|---|---|---|
| before, 97b7126, 09:41 | 8 to 13 | 62.5 min | 10.2 min | 72.7 min |
| before, 97b7126 again (a copy of its char/), 10:57 | 4 to 11 | 53.3 min | 11.5 min | 64.8 min |
| first four changes and a 10 ps step, c2f70cf, 10:35 | 2 to 5 | 39.5 min | 8.7 min | 48.2 min |
| after, fd0516e, 10:47 | 2 to 8 | 28.9 min | 5.8 min | 34.7 min |

The machine was shared, and the same commit took 72.7 and 64.8 minutes
under different loads. Against those two runs the repair saves 52 % and
46 % in all, 54 % and 46 % of the characterisation and 43 % and 50 % of the
grid check, so the goal of half is met against the first and missed by 4
points against the second. At fd0516e the characterisation's CPU went to
the pulse widths (9.8 min), setup and hold (6.4), the CI and SCK arcs (5.1
and 2.9), col_tbuf (1.6), the leakage runs (2.0) and the pin and mode
events (1.1); the wall time was 7.4 min for characterisation and 1.5 min
for the grid check.

The same comparison on the unloaded machine, one run after the other with
8 jobs (`make -j8 build`, 2026-12-20). The run before started from an empty
build/ and so also drew and extracted the slices (not measured apart; the
generators and extractions are estimated at one to two minutes of CPU). The
run after found them built and only characterised, checked the grid and wrote the models and datasheet again.

| run | CPU | wall |
|---|---|---|
| before, 97b7126, started 11:26 | 81.4 min | 11.7 min |
| after, 5729013 (fd0516e merged), started 11:21 | 36.7 min | 5.0 min |

That is 55 % less CPU. With 8 jobs a run takes more CPU than with 4 on
this machine, so these figures are not comparable with the table above.
In the 5729013 run the characterisation took 28.7 min of ngspice CPU and
the grid check 3.2 and 3.1 min (its own printout).

### What the step moved

The Liberty of fd0516e against that of 97b7126, figure by figure (2249 a
corner): all but 13 agree within 1 % or, for a time, 0.5 ps, the bar of
signoff's rebuilt check. The 13:

- Five setup and hold figures of D (tt: setup of D rising at D slew 1 ns
  and SCK slew 10 ps, 272 to 268 ps; hold of D rising at 10 ps and 1 ns,
  350 to 346 ps, and at 400 ps and 10 ps, 33 to 32 ps; ss: setup of D
  rising at 400 and 10 ps, 266 to 263 ps, and at 400 and 400 ps, 243 to
  240 ps). A try within a bisection step of the threshold came out the
  other way. These five least times moved by at most 3.6 ps, less than one
  step (2 % of the time); the other 123 did not move, nor did any least
  pulse width but the next one.
- cnt_tspc's low pulse width at slew 10 ps, tt: 95 to 94 ps, the least
  width 0.85 ps (one bisection step) lower and the figure rounded up to a
  whole ps.
- col_tbuf's internal energy of Z rising, from A and from OE, at slews 400
  ps and 1 ns and the two largest loads (seven figures, 1.0 to 1.9 %, at
  most 0.1 fJ). The figure is the supply's energy less the load's C V^2
  (29 to 72 fJ at those loads), so 0.1 % of the energy the run integrates
  is 2 % of what is left. With the 10 ps step (c2f70cf) these moved by at
  most 0.8 %.

The delay tables moved by at most 0.32 ps (0.25 %), the transition tables
by at most 0.99 ps and never by more than 1 %. The grid check passed at
fd0516e, 800 values at each corner with no miss.
