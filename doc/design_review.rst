Design review table
===================

Each finding of the design review of the plan (A1 to G4) and of the second
review of what was built (R1 to R10) has one row here: the case that fails,
how bad it is, what was done about it, and the test or run that covers it
now. The notes on findings E1 to E6 are in doc/review_cases.md.

Severity is one of three words:

- **high**: a faulty cell, column or protection path passes sign-off, or a
  chip built from the library fails in use;
- **medium**: a check, bench or budget has a gap that lets a fault through
  later, or blocks a later step of the build;
- **low**: a wrong or unhelpful message, or a cost in time only.

A row whose part is not built yet says so and names the open row in
signoff/pending that carries it. "Passes" means on main, in the sign-off run
named in doc/ci-times.md.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - A1
     - cnt_sh.spice changes and its LEF and Liberty are not refreshed; a
       make that rewrites lef/ and lib/ in place compares a file with itself.
     - high
     - Generators write only under build/; ``make views`` copies to the
       committed paths; [[rebuilt]] rows compare each view with its twin.
     - signoff's rebuilt check; .ci/clean-tree after ``make build`` in CI's
       fresh clone (tests/test_ci_run.py keeps a dirty tree failing).
   * - A2
     - Open rows keyed ``todo:`` cover no signoff item, so the first landing
       ends FAIL.
     - medium
     - The locked list carries signoff's own keys for every failing item.
     - Every CI run since the first landing ends SIGNOFF OPEN.
   * - A3
     - No start state for the count bench: the operating point picks any
       word, and a carry through 16 bits needs 2^15 hits.
     - medium
     - A preset word, shifted in (col16) or set by .ic (tspc16, kit chain).
     - Not built: slices:spec:count_col16_tt and the other count rows.
   * - A4
     - A chain pin 0.14 um inside the edge sits 0.04 um from the column's
       Metal2 jog; TopMetal1 pins of stacked clamps 0.28 um apart.
     - high
     - A setback per layer: 0.31 um for chain pins, 0.82 um for TopMetal1,
       0.14 um for the rest.
     - tests/test_lef_views.py checks every committed LEF pin; DRC of col16
       comes with todo:cell:col16.
   * - A5
     - One lv NMOS slice cannot hold the zap peak (67 mA needed, about
       18 um of NMOS in a slice).
     - high
     - Series rppd and secondary clamp; the primary sized as an array.
     - Not built: slices:spec:zap_peak, todo:cell:prot_nbc.
   * - B1
     - PAD at 1.2 V and NBIAS at -0.6 V put 1.8 V across the trigger's
       oxide, and signoff does not check device voltages.
     - high
     - An NBIAS window row, V(PAD) - V(NBIAS) at most 1.65 V.
     - Not built: slices:spec:nbias_oxide.
   * - B2
     - A kit diode in the substrate forward-biases into the counters when
       the pump goes below about -0.5 V.
     - high
     - Diode-connected sg13_lv_pmos rectifiers in the VDD NWell band.
     - Not built: slices:spec:nbias_level, todo:cell:nbc_pump.
   * - B3
     - The zap bench without the pump leaves NBIAS floating, which is
       optimistic.
     - high
     - zap.sp holds nbc_osc and nbc_pump with their supply at 0 V.
     - Not built: slices:spec:zap_peak.
   * - B4
     - Hold and leakage rows only at ss, where tt leaks about three times
       more at the same temperature.
     - medium
     - Both rows at both corners, at 125 C (hold) and 120 C (leakage).
     - hold_cnt_tspc and hold_cnt_sh pass at tt and ss, 125 C; the leakage
       rows are not built (slices:spec:leak_120c).
   * - B5
     - A bisection whose every run reads wrong reports its low end; a model
       written from cnt_sh.v agrees with cnt_sh's own errors.
     - high
     - Both ends run first; only a rate whose own run read right is
       reported; two frames; a model written from the function.
     - Not built: ``make rate`` and models/counter16.v come with col16.
   * - C1
     - A bisection in CI costs days of ngspice.
     - medium
     - Preset words, one run at the target and one at a low rate in CI, the
       bisection outside CI.
     - Not built: the count rows.
   * - C2
     - cnt_sh and lfsr_bit may not fit 20 sites.
     - medium
     - A width budget per cell; the pitch set once as a [[widen]] row.
     - tests/test_lef_views.py checks each LEF SIZE against the template;
       the pitch is 29 sites, set by cnt_sh (see G1).
   * - C3
     - 127 mA at 0-8 V against about 13 mA from one slice at ss.
     - high
     - As A5.
     - Not built: the zap rows at ss.
   * - C4
     - The platform's Metal2 pitch (0.42 um) differs from the slices'
       0.48 um; its routing stops at Metal5 and its grid uses TopMetal1.
     - medium
     - A platform copy with its own tracks, TopMetal1 routing and a Metal4
       and Metal5 grid.
     - Not built: slices:routed:run.
   * - C5
     - A 2-core machine takes about four times as long as 8 cores.
     - medium
     - Target 15 minutes on 8 cores, bound 30; .ci/run prints nproc and
       each step's minutes.
     - tests/test_ci_run.py; doc/ci-times.md.
   * - D1
     - lclayout 0.0.18 gives different output run to run, reads
       sg13_lv_nmos as PMOS and draws no implants.
     - medium
     - The frame draws what the template fixes; the cores are our own
       klayout.db code.
     - tests/test_build.py builds each slice twice and compares the GDS.
   * - D2
     - A cell with its own pSD and NWell heights fails abutment (pSD.b,
       NW.b) against itself.
     - high
     - Wells and implants at the kit's row heights, in the template only.
     - signoff's abutment check passes for every row cell with the kit's
       cells.
   * - D3
     - LEF pins in another order than the .subckt fail LVS.
     - low
     - layout/lef.py writes the .subckt order.
     - signoff's lvs port-order items pass.
   * - E1
     - Shift in 0x0000 with SCK low and drop LOAD: bits 1 to 15 toggle
       before any hit; the 0x7FFF preset hides it.
     - high
     - The LOAD/SCK protocol (SCK high when LOAD falls, low when it rises);
       count rows from 0 and 0x7FFF.
     - mode_change_sh4 on a 4-bit column of the extracted cnt_sh; the
       column rows come with col16 (slices:spec:mode_change_col16).
   * - E2
     - The series rppd and secondary clamp exist only in the bench.
     - high
     - clamp_sec and the arrays prot_nbc and prot_gc; every zap, loss and
       leakage row names its cell.
     - Not built: todo:cell:clamp_sec, todo:cell:prot_nbc.
   * - E3
     - The SCR's anode NWell tied to VDD makes a diode from PAD into VDD.
     - high
     - Clamp blocks with a PAD NWell of their own, NW.b1 from every VDD
       well, in a ptap1 ring.
     - Not built: todo:cell:clamp_nbc, todo:cell:pixel_col.
   * - E4
     - The unpowered pump holds NBIAS near 0.7 V, so the triggers carry
       about 44 times less than the sizing assumed.
     - high
     - A gate network per trigger that lets go when VDD is absent; sizing
       from the simulated gate voltage; an oxide row in the zap.
     - Not built: slices:spec:zap_trigger_oxide.
   * - E5
     - From 0x7FFF two hits read 0x8001 right while a third is lost.
     - high
     - ``hits = 16`` in every count row and in the kit chain.
     - Shown on four cnt_tspc bits by tests/cases/review2/case5_two_hits.sp
       (run of 2026-12-19); the rows are not built.
   * - E6
     - A plain AND of HIT and SHUTTER passes every check and gives runt
       CNT pulses.
     - high
     - The runt bench and row runt_hit_gate.
     - Not built: slices:spec:runt_hit_gate.
   * - F1
     - An AND-OR select with LOADN one inverter late turns 0x0000 into
       0xFFFE before any hit.
     - high
     - The select must be hazard-free for 100 ps of skew either way.
     - mode_change_sh4 at skews -100, 0 and +100 ps, tt and ss, with kit
       buffers driving SCK, LOAD and LOADN (see R9).
   * - F2
     - A gate network that opens on steep edges opens on every 100 ps
       input edge and draws 32 uA from PAD at 120 C.
     - high
     - The network tells a zap by VDD being absent, not by slope.
     - Not built: slices:spec:normal_trigger_gate.
   * - F3
     - A VSS-VSS clamp block on col16's VDD end lays VSS on VDD, and the
       abutment check sees row cells only.
     - high
     - layout/column.py refuses a junction of unlike edges; pixel_col and
       pixel_col2 signed off.
     - Not built: layout/column.py comes with col16; todo:cell:pixel_col.
   * - F4
     - cap_cmim in a row cell is shorted by the routed block's Metal5
       straps.
     - high
     - nbc_pump is a block, out of the routed block.
     - Not built: todo:cell:nbc_pump.
   * - F5
     - The zap rows span tt and ss, so signoff asks for a deck that uses
       {vdd}, while a zap holds every supply at 0 V.
     - low
     - Each zap row's reason says that every supply is 0 V in a zap.
     - The reasons are in the locked limits; the zap bench is not built.
   * - G1
     - cnt_sh took 29 sites (13.92 um), so every slice took 29; its wiring
       sets the width (0.49 transistors per um2 against the kit flip-flop's
       0.65).
     - medium
     - cnt_sh redrawn at 24 sites at most (goal cnt_sh.area_um2, 43.55 um2).
     - Open: slices:goals:cnt_sh.area_um2 (52.618 um2 at 29 sites).
   * - G2
     - While LOAD and LOADN disagree both gates of the clock select conduct
       in part, and SCK's driver fights the CI drivers.
     - high
     - As R9.
     - As R9.
   * - G3
     - CI took 12.3 minutes on 8 cores at 54ac908, make 6.4 and make test
       3.9 against 5 and 2; about 45 minutes on 2 cores.
     - medium
     - Characterisation in one ngspice session a task, with no table
       coarsened: the build's CPU went from 81.4 to 36.7 minutes (8 jobs,
       97b7126 and 5729013). The fresh-clone check moved to .ci/clean-tree;
       pytest runs on every core.
     - CI at ae77efb and 112f2aa: make 5.5 and 5.3 minutes (still over its
       5), make test 1.4 and 1.5 (doc/ci-times.md, doc/characterisation.md).
   * - G4
     - A 16-bit chain of cnt_sh reads right only to 2135 MHz at tt (kit
       chain 3018 MHz) because stage 1 sees the state through Q, QN and a
       transmission gate.
     - high
     - Stage 1 fed from the state node in count mode; Z's rise sized.
     - Open: the count rows and cnt_sh's redraw.

Findings of the second review of what was built
-----------------------------------------------

R1 to R5 are bad inputs from a probe of about 30 cases at 19690e2 (24 failed
well, none with a traceback). R6 to R8 survived a random draw of eight faults
(seed 20261221). R9 is the clock select under LOAD skew.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Device P6 at W 5.00 um or W -1.12 um is drawn outside the cell and
       the generator exits 0.
     - medium
     - layout/draw.py refuses, before anything is drawn, a gate whose W is under
       Act.a (0.15 um) or past its band's height, or whose L is under Gat.a
       (0.13 um), or either off the grid, naming the device and its model.
     - tests/test_generators.py::test_device_size (W 5.00, -1.12, 0, one
       grid step past the band, L 0.125, 0 and -0.13) and
       test_generator_command_refuses_a_device_past_its_band (exit 1).
   * - R2
     - A misspelt ``active_inset`` beside the real ``activ_inset`` in the
       slice template is ignored.
     - medium
     - layout/template.py names the file and the key of any unknown key, in
       every table, [[widen]] row and grid or track layer.
     - tests/test_template_inputs.py::test_unknown_key_is_named (11 cases)
       and test_track_names_are_free.
   * - R3
     - A kit file put back with its older time leaves the rule table stale,
       and the message names ``make build/rules.json``, which does nothing.
     - low
     - The message names ``rm -f build/rules.json && make build/rules.json``,
       which rebuilds the table whatever the file times say.
     - tests/test_kit_table.py::test_stale_table_names_a_command_that_rebuilds_it
       puts an edited kit file back with its old time, runs the command the
       message names and sees the table rebuilt.
   * - R4
     - char/spice.py reads a number whose exponent was cut off, and reports
       "never crossed" where ngspice printed no output or nan.
     - medium
     - char/spice.py reads a value only if it is a whole number and stops,
       naming the deck and the log line, on one cut short; a wanted
       measurement that ngspice printed as failed, nan or not at all is
       named as exactly that.
     - tests/test_char.py::test_cut_number_is_refused_naming_deck_and_line,
       test_cut_exponent_from_ngspice_fails_naming_the_deck,
       test_nan_is_named_as_printed and test_missing_output_is_named.
   * - R5
     - A misspelt cell name in a generator fails only later, in layout.lef.
     - low
     - layout/frame.py checks the cell's name against signoff/slices.toml's
       cell list and the folder cells/NAME, naming both.
     - tests/test_frame.py::test_misspelt_cell_names_the_list_and_the_folder
       and test_generator_with_a_misspelt_name_exits_1.
   * - R6
     - A comparison in benches/hold.sp turned into ``> vdd`` for
       ``> vdd/2`` never fires, and passed every check and test.
     - high
     - Each hold bench's own comparison lines are evaluated in ngspice with a
       lost bit on either side of every read and with right levels.
     - tests/test_hold_compare.py (hold.sp and hold_sh.sp); the [[fault]]
       hold_compare_unfirable (``make test-benches`` prints "lost bit not
       counted").
   * - R7
     - The template's PMOS band 0.26 um from the NWell edge (NW.c is
       0.31 um) passed; only a literal text match in a test failed.
     - high
     - The template check holds the PMOS band to NW.c, pSD.c and pSD.i, the
       NMOS band to NW.d, pSD.d and pSD.j, the tap strips to NW.e, pSD.d1,
       pSD.c1 and NW.f, and every pair to Act.b, by value.
     - tests/test_slice_template.py::test_band_one_step_past_its_rule;
       the [[fault]] band_below_nwc (``make check-template`` names NW.c).
   * - R8
     - A 20-80 % slew read as 10-90 % was caught by the arcs check with
       only 3.5 ps to spare.
     - medium
     - A test holds the deck's straight ramp to the 20-80 % slew: its
       0-100 % time must be the slew over 0.6, and a simulated ramp must
       cross 20 % and 80 % one slew apart within 1 %.
     - tests/test_char.py::test_ramp_takes_the_slew_over_0_6_from_0_to_100_percent
       and test_simulated_ramp_has_the_slew_from_20_to_80_percent; with
       0.8 in place of 0.6 in a scratch copy all seven cases failed (the
       simulated reading at 0.75 of the slew).
   * - R9
     - While LOAD and LOADN disagree, K divides between SCK and CI; the
       4-bit bench drove SCK, LOAD and LOADN from ideal sources and could
       not show the fight.
     - high
     - The comment in cnt_sh.spice is corrected. benches/mode_sh4.sp drives
       SCK from sg13g2_buf_16 and LOAD and LOADN from sg13g2_buf_8, the
       smallest kit buffers whose 20-80 % rise into a 16-bit column's load
       (16 pins and 60.5 um of Metal3) is at most 115 ps in the kit's slow
       Liberty; CI0 and the CI of 12 idle bits come from sg13g2_buf_1, whose
       output stage is the size of a bit's QN inverter.
     - mode_change_sh4 at tt and ss: words 0x0, 0x7 and 0xA, skew -100, 0
       and +100 ps, CI0 and the idle CIs each low and high (72 items);
       tests/test_mode_sh4.py::test_column_nets_come_from_kit_cells and
       test_column_edges.
   * - R10
     - The READMEs gave cnt_tspc power-up state 0 and no corner range, yet
       cnt_sh's shift chain fails at ff, 1.32 V, 125 C, on 1 ns SCK edges.
     - high
     - Both stated in the READMEs; ff stays a todo row.
     - Documents only.
