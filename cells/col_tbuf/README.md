# col_tbuf

col_tbuf is the three-state column driver. OE = 1 drives A onto Z, the
column bus on its Metal3 track. OE = 0 turns both output devices off and
leaves Z floating, for another driver or a keeper on the bus to set. In
col16 it sits at the output end of the 16 cnt_sh bits, where A takes the
last bit's Q off the D chain. The Verilog model (col_tbuf.v) is
`assign Z = OE ? A : 1'bz;`.

## Pins

In .subckt order:

| pin | direction | layer and track | extent |
|---|---|---|---|
| A | input | Metal2, the template's D_IN track | y 0.80 to 2.90 um |
| OE | input | Metal3, OE track, Via2 at y = 3.10 um | y 0.14 to 3.64 um |
| Z | output | Metal3, Z track, Via2 at y = 2.76 um | y 0.14 to 3.64 um |
| VDD, VSS | supply | Metal1 rails | |

OE and Z run from the Metal3 setback above VSS to the setback below VDD.
Each is reached from the core's Metal2 through one Via2 (layout/upper.py).
Every other template track is free of the cell's metal on its layer, which
the frame checks in build().

## Circuit (col_tbuf.spice)

12 transistors, sg13_lv_nmos and sg13_lv_pmos, all with L = 0.13 um.

| stage | devices (W um) | function |
|---|---|---|
| inverter | PI 0.60, NI 0.40 (OE) | OEN = !OE |
| NAND | PN1 (A), PN2 (OE) 0.50 parallel; NN1 (A), NN2 (OE) 0.74 in series | PG = NAND(A, OE), the output PMOS's gate |
| NOR | PR2 (A), PR1 (OEN) 1.12 in series; NR1 (A), NR2 (OEN) 0.30 parallel | NG = NOR(A, OEN), the output NMOS's gate |
| output | PO 1.12 (PG), NO 0.74 (NG) | Z |

Why it works:
- With OE = 0, PN2 holds PG high and NR2 holds NG low whatever A does, so
  PO and NO are both off and Z floats. A's edges reach only the predrivers.
- Z does not glitch when OE changes with A steady, because only the gate of
  the output device that agrees with Z moves. With A = 1, PG falls on OE's
  rise and rises on its fall while NG stays low. With A = 0 the same holds
  with NG and PG exchanged. The other device never turns on.
- PO and NO are never on together in steady state. PG low needs A = 1 and
  OE = 1, and NG high needs A = 0 and OE = 1.

The NAND's series NMOS has A next to VSS and OE next to PG, and the NOR's
series PMOS has OEN next to VDD and A next to NG. This is the order in which
the rows are drawn, and it matters because signoff's LVS compares series
stacks as drawn.

## Layout (col_tbuf.py)

The slice is the column pitch wide, 29 sites (13.92 um). The core's devices
run from x = 1.195 to 5.785 um, at 20 sites (tests/test_col_tbuf.py) as at
29, which is 5.89 um with half of Act.b, or 13 sites. The first gate column is moved right until A's gate contact can
take a Via1 right of the SCK track (x >= 1.62 um). The core needs no Metal2
left of that.

## The load it is sized for: 11.4 fF

The bus is 16 slices of Metal3 on the Z track, 16 x 3.78 = 60.48 um long and
0.20 um wide, at x = 6.00 um (tech/slice_template.toml). It has an empty
Metal3 track on each side, OE at 5.04 and NBIAS at 6.96 um, with 0.76 um of
space to each.

Test wires were extracted in a scratch run (not kept) by Magic with the
kit's technology ($PDK_ROOT/ihp-sg13g2/libs.tech/magic, `extract style
ngspice`, `ext2spice cthresh 0`), run of 2026-12-20. Z was on x = 6.00 um,
the template's other Metal3 tracks (LOAD, LOADN, SHUTTER, OE, NBIAS) were
drawn beside Z as nets of their own, and the Metal1 plane spanned a
28-site pitch (13.44 um).

| test wire | nominal | hrhc variant |
|---|---|---|
| Z alone over the substrate | 3.95 fF | 4.32 fF |
| Z with its neighbour tracks: to OE / to NBIAS / to the substrate | 3.17 / 3.17 / 0.59 = 6.92 fF | 3.51 / 3.51 / 0.69 = 7.70 fF |
| the same over a Metal1 plane: to OE / to NBIAS / to the plane | 3.17 / 3.17 / 1.24 = 7.59 fF | 3.51 / 3.51 / 1.46 = 8.49 fF |

Magic gives no coupling from Z to the tracks beyond OE (SHUTTER is 1.44 um
away). The same script with Z and NBIAS at their earlier places (5.52 and
6.48 um, OE 0.28 um from Z) gives again the figures this driver was first
sized for, 13.12 / 13.62 fF nominal and 14.55 / 15.15 fF hrhc, of which
9.50 fF (nominal) is to OE.

The Metal1 plane is not the most that a slice's metal below can add. A full
Metal2 plane under the bus gives 10.19 fF nominal and 11.46 fF hrhc (3.85 /
4.43 fF to the plane) in the same run. No slice has that much Metal2 under
Z. cnt_tspc's covers 19 % of the Z track's span and col_tbuf's 10 %
(build/gds of 2026-12-20). cnt_sh's generator stopped with a routing error
in a scratch build that day, so its share is not measured. For comparison,
the kit's tech LEF (sg13g2_tech.lef, Metal3: CPERSQDIST 1.2e-5 pF/um2,
EDGECAPACITANCE 4.48e-5 pF/um) gives 0.092 fF/um, or 5.6 fF for the wire
alone, with no neighbour coupling.

One input adds 2.9 fF, the A pin of the kit's sg13g2_inv_1 (2.87 fF in its
Liberty sg13g2_stdcell_typ_1p20V_25C.lib). The load is therefore 8.5 fF
(the table's largest line) + 2.9 fF = 11.4 fF, with the neighbour tracks
held still ("Open" covers OE's edges). It was 18.1 fF (15.2 + 2.9) with Z
on x = 5.52 um.

## Sizing runs (schematic, ngspice)

The kept deck is tests/cases/col_tbuf/col_tbuf_schematic.sp, which
tests/test_col_tbuf.py runs at the corners of signoff/slices.limits.toml. It
loads Z with 11.4 fF, drives A and OE with 100 ps ramps (60 ps from 20 to
80 %), and adds four more copies with OE = 0 and Z forced to a rail. Run of
2026-12-20 at 11.4 fF, on col_tbuf.spice:

| figure | tt 1.20 V 25 C | ss 1.08 V 125 C |
|---|---|---|
| A to Z, Z rising / falling (50 % to 50 %) | 98.9 / 95.0 ps | 146.5 / 140.7 ps |
| Z rise 20-80 % / fall 80-20 % | 54.5 / 44.6 ps | 84.6 / 72.6 ps |
| OE to Z (enable), Z rising / falling | 93.0 / 131.9 ps | 136.0 / 198.4 ps |
| Z held high: lowest, OE = 0, A toggling, both OE edges | 1.1908 V (9.2 mV down) | 1.0739 V (6.1 mV down) |
| Z held low: highest, the same | 5.9 mV | 4.8 mV |
| current into Z with OE = 0, Z at VSS / at VDD (either A) | 46 pA / 16 pA | 436 pA / 117 pA |

The sizes were chosen for the earlier 18.1 fF (Z on x = 5.52 um) and are
kept. At 11.4 fF they still meet the aim of an A to Z delay at or below the
kit's sg13g2_ebufn_2 at the same load (below), so nothing was resized. At
18.1 fF the same deck gave A to Z 117.8 / 110.5 ps at tt and 176.0 /
166.3 ps at ss (run of 2026-12-20, repeated the same day with the same
figures).

The sizes were chosen with scratch decks (not kept) with the same stimulus
and the earlier 18.1 fF load, run of 2026-12-20:
- The kit's 8-transistor form (a clocked inverter, as in sg13g2_ebufn_2),
  with the enable devices next to Z and 1.12 / 0.74 um in each stack, gave
  A to Z 202 / 168 ps at tt and 25 mV on the held-low Z at OE's rising
  edge. The 12-transistor form with single 1.12 / 0.74 um output devices
  was faster (122 / 118 ps with its first predrivers, 0.30 to 0.80 um) and
  moved a held Z by 5 mV or less, so it was kept.
- The output devices are 1.12 / 0.74 um, as in cnt_tspc's output stage. A
  1.80 / 1.20 um pair (two fingers) gained 10 ps (102 / 103 ps at tt), which
  is little beside the predrivers' share.
- In the predrivers the series devices that turn an output device on are
  the wide ones (NAND NMOS 0.74, NOR PMOS 1.12 um), and the parallel ones
  are 0.50 and 0.30 um. The OE inverter is 0.60 / 0.40 um. At 0.30 /
  0.30 um, OE to Z falling was 155 ps at tt in the sweep, against 147 ps as
  sized.

The comparison with the kit's sg13g2_ebufn_2 uses its Liberty, A to Z at
60 ps input slew and 11.4 fF plus its own Z pin capacitance, which its load
index includes (4.50 fF rising and 7.40 fF falling in the typ Liberty, 3.86
and 7.38 fF in the slow one). Scratch reading of 2026-12-20:

| at 11.4 fF | kit typ 1.20 V 25 C | col_tbuf tt | kit slow 1.08 V 125 C | col_tbuf ss |
|---|---|---|---|---|
| A to Z rising / falling | 114.3 / 109.1 ps | 98.9 / 95.0 ps | 167.2 / 158.6 ps | 146.5 / 140.7 ps |
| Z transition rising / falling | 64.0 / 48.0 ps | 54.5 / 44.6 ps | 98.1 / 76.2 ps | 84.6 / 72.6 ps |

col_tbuf is 11 to 13 % faster on A to Z. It still is with the Metal2-plane
bound above (11.46 + 2.9 = 14.4 fF), with 107.4 / 102.0 ps at tt and
159.8 / 152.3 ps at ss against the kit's 123.4 / 115.9 and 181.4 /
169.8 ps (the same runs and reading). The kit's netlist (its CDL) is the
8-transistor form with 2.24 / 1.48 um stacks. The kit's figures are its own
characterisation and ours are schematic runs, so this is a comparison, not
a match. The earlier reading at 18.1 fF took the typ Liberty's Z pin
capacitance at both corners. With the slow Liberty's own, its slow
cell_rise is 198.8 ps there, not 201.8 ps.

On the extracted netlist (`signoff extract` of the 28-site build with Z on
x = 6.00 um, run of 2026-12-20, 6.87 fF of wiring), the same deck gives A to
Z 104.6 / 99.9 ps at tt and 157.1 / 149.4 ps at ss. A held-low Z rises
11.8 mV (tt) and 10.6 mV (ss) across OE's edges, through 0.20 fF between the
OE and Z pins inside the cell. That coupling was 0.58 fF with Z on
x = 5.52 um, where it gave 22.6 mV at tt and 18.1 fF.

## Views

- lib/slices_tt_1p20V_25C.lib and lib/slices_ss_1p08V_125C.lib, from
  char/tbuf.py (`kind = "tbuf"`). They hold Z's three-state function, A to
  Z, OE to Z enable and disable, Z's capacitance with the driver off,
  leakage and energy.
- verilog/col_tbuf.v.
- doc/datasheet.md, which sets the cell beside the kit's sg13g2_ebufn_2. Its
  load there is the table point, 5 fF, not the bus.

## Verification

- Scratch sign-off, with a configuration outside the checkout holding this
  cell only, run of 2026-12-20 with Z on x = 6.00 um: `signoff run ...
  --only drc,lvs,lef,abutment,original,pex` passed at 28 sites (12 devices
  and 5 ports match, 15 side-by-side junctions in 8 rows with the kit's
  cells, 6.867 fF of wiring, 50.80 um2) and at 20 sites (built from a
  20-site copy of the template, 36.29 um2).
- Two builds are byte-identical (the same day's rebuild).
- tests/test_col_tbuf.py builds the generator at the template's pitch and at
  20 and 24 sites, and checks the width error, layout/upper.py's refusals,
  and the schematic deck at tt and ss against the sizing table above within
  2 %.
- In the sign-off run of 2026-12-20 in the checkout, logic, liberty and arcs
  pass for col_tbuf. signoff does not simulate the disable arc or OE's
  energy, so tests/test_char_sh.py compares them with separate decks
  (doc/characterisation.md).

## Open

OE's and NBIAS's coupling to Z on the column is not settled. With Z on
x = 6.00 um each neighbour shares 3.51 fF (hrhc over Metal1, 3.17 fF
nominal) with Z over 16 slices, against 9.50 fF (nominal) from OE with Z on
5.52 um. A scratch run of the kept deck (schematic), run of 2026-12-20, put
3.51 fF from OE to Z, 3.51 fF from Z to a still NBIAS (a DC source) and
11.4 - 7.02 = 4.38 fF from Z to ground, with OE's edges as in the deck
(60 ps from 20 to 80 %):

| OE edge, Z | tt | ss |
|---|---|---|
| OE rises, Z held low (A = 0): Z's peak | 0.30 V | 0.27 V |
| the same: back under 5 % of VDD, after OE's 50 % point | 124 ps | 184 ps |
| OE rises, Z held high (A = 1): Z's peak | 1.41 V | 1.31 V |
| the same: back under 105 % of VDD | 71 ps | 100 ps |
| OE falls, Z high: lowest / left floating at | 1.13 / 1.17 V | 0.99 / 1.05 V |
| OE falls, Z low: lowest / left floating at | -47 / -46 mV | -53 / -38 mV |
| OE to Z (enable), Z rising / falling | 75.1 / 142.7 ps | 107.6 / 216.3 ps |

The extracted netlist in the same run gave 0.30 / 0.27 V on the held-low Z,
back under 5 % after 132 / 200 ps, 1.42 / 1.31 V on the high one, and the
high Z left at 1.16 / 1.04 V. The same deck with the earlier coupling
(9.5 fF from OE, 8.6 fF to ground, no NBIAS) gives again 0.55 V (tt) and
0.49 V (ss) on the held-low Z and 1.48 V (tt) on the high one, the figures
of the earlier run.

The kick on a held-low Z is now half of VDD/2 (0.30 V against 0.60 V at tt),
so a gate that switches near VDD/2 sees no false edge. The kick is over
within about the enable delay (124 ps against OE to Z falling 132 ps at tt,
184 against 198 ps at ss). A high Z is left floating 31 mV (tt) and 27 mV
(ss) low after OE falls, inside the 5 % that the test holds a
quiet-neighbour Z to. Its lowest point on the way, 5.7 % (tt) and 8.0 % (ss)
down, is not. The cell does not hold Z during OE's edge, and a floating Z
keeps what OE's fall left on it. With the empty tracks both stay well
inside VDD/2. Not run yet are OE from col16's own OE driver, whose edge may
be faster than the deck's 60 ps and leave the driver less time to answer,
and a testbench of the whole column.

The coupling also works the other way. Every Z edge puts 3.51 fF x VDD
(4.2 fC at 1.20 V) into NBIAS in each column. Whether the pump's reservoir
takes that is for the testbenches of the NBIAS blocks and was not run here.
