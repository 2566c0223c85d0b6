* hold_sh: cnt_sh keeps its state for 1 ms with its clock stopped low or high
* (architecture, section 8; the cnt_sh counterpart of benches/hold.sp). Eight
* bits x<m><S><level>: mode m = c (count, LOAD = 0, clock CI) or s (shift,
* LOAD = 1, clock SCK), held state S = Q (0, 1), clock stopped lo or hi.
* Each powers up with Q = S (.ic Z = !S; Q = !Z) and is clocked twice, so that
* the held state is the result of an edge: count bits toggle S, !S, S; shift
* bits take D = !S, then S. While held, the bit's other clock sits at the
* opposite level (the select's off gates have the full supply across them);
* a count bit's D (not selected) sits at S, against M = QN = !S; a shift
* bit's D moves to !S after its last edge, so that stage 1's input disagrees
* with the state. After thold Q is read against S; then each bit gets one
* more full clock cycle (shift bits take D = !S), and Q is read against !S. A
* read is right only with Q beyond 80 % (1) or 20 % (0) of vdd. Figure
* cnt_sh_bit_errors: both reads of all eight bits. Row hold_cnt_sh runs it at
* 125 C. Z must be a labelled net of cnt_sh's layout for the .ic to reach it.

* edges (linear ramps), the first clock edges, the hold and the reads (s)
.param tedge=50p
.param t1=1n t2=2n t3=3n t4=4n
* shift bits: D moves to !S half a clock phase after the last sampling edge
.param td3={t3 + 0.5n}
.param thold=1m
.param tread={t4 + tedge + thold}
.param tr1={tread + 1n} tr2={tread + 2n}
.param tcheck={tr2 + tedge + 1n}
.param tstop={tcheck + 1n}

Vdd vdd 0 {vdd}
* mode lines: count bits LOAD = 0, LOADN = 1; shift bits LOAD = 1, LOADN = 0
Vloadc loadc 0 0
Vloadnc loadnc 0 {vdd}
Vloads loads 0 {vdd}
Vloadns loadns 0 0

* clock stopped low: rise t1, fall t2, rise t3, fall t4; held; rise tr1, fall tr2
Vclo clo 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0
+ {t3} 0 {t3+tedge} {vdd} {t4} {vdd} {t4+tedge} 0
+ {tr1} 0 {tr1+tedge} {vdd} {tr2} {vdd} {tr2+tedge} 0)
* clock stopped high: rise t1, fall t2, rise t3; held; fall tr1, rise tr2
Vchi chi 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0
+ {t3} 0 {t3+tedge} {vdd}
+ {tr1} {vdd} {tr1+tedge} 0 {tr2} 0 {tr2+tedge} {vdd})
* the unused clock of a bit: opposite to its held clock, so that the select's
* off transmission gate has the full supply across it while held
Vhigh high 0 {vdd}
Vlow low 0 0
* shift bits' D for S = 0: 1 (taken at t1), 0 from t2 (taken at t3), 1 from
* td3 on (taken by the cycle after the hold); dsh1 is its complement, for S = 1
Vdsh0 dsh0 0 pwl(0 {vdd} {t2} {vdd} {t2+tedge} 0 {td3} 0 {td3+tedge} {vdd})
Vdsh1 dsh1 0 pwl(0 0 {t2} 0 {t2+tedge} {vdd} {td3} {vdd} {td3+tedge} 0)

* pins: CI D SCK LOAD LOADN Q QN VDD VSS; a count bit's D sits at S (not selected)
xc0lo clo  low  high loadc loadnc qc0lo qnc0lo vdd 0 cnt_sh
xc1lo clo  high high loadc loadnc qc1lo qnc1lo vdd 0 cnt_sh
xc0hi chi  low  low  loadc loadnc qc0hi qnc0hi vdd 0 cnt_sh
xc1hi chi  high low  loadc loadnc qc1hi qnc1hi vdd 0 cnt_sh
xs0lo high dsh0 clo  loads loadns qs0lo qns0lo vdd 0 cnt_sh
xs1lo high dsh1 clo  loads loadns qs1lo qns1lo vdd 0 cnt_sh
xs0hi low  dsh0 chi  loads loadns qs0hi qns0hi vdd 0 cnt_sh
xs1hi low  dsh1 chi  loads loadns qs1hi qns1hi vdd 0 cnt_sh
* Q and QN each loaded as a next bit's D and CI (fF)
Cqc0lo qc0lo 0 2f
Cqnc0lo qnc0lo 0 2f
Cqc1lo qc1lo 0 2f
Cqnc1lo qnc1lo 0 2f
Cqc0hi qc0hi 0 2f
Cqnc0hi qnc0hi 0 2f
Cqc1hi qc1hi 0 2f
Cqnc1hi qnc1hi 0 2f
Cqs0lo qs0lo 0 2f
Cqns0lo qns0lo 0 2f
Cqs1lo qs1lo 0 2f
Cqns1lo qns1lo 0 2f
Cqs0hi qs0hi 0 2f
Cqns0hi qns0hi 0 2f
Cqs1hi qs1hi 0 2f
Cqns1hi qns1hi 0 2f

* Step bound near the edges, as in benches/hold.sp: each PWL corner is a
* breakpoint after which ngspice restarts with a step of at most a tenth of
* the gap to the next, so the steps stay short for 600 ps after each edge;
* between the edges, up to tmax (20 us).
Vsteps1 vsteps1 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={t1+tedge}
Vsteps2 vsteps2 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={t2+tedge}
Vsteps3 vsteps3 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={t3+tedge}
Vsteps3d vsteps3d 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={td3+tedge}
Vsteps4 vsteps4 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={t4+tedge}
Vsteps5 vsteps5 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={tr1+tedge}
Vsteps6 vsteps6 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={tr2+tedge}

* power-up state Q = S, Z = !S: the only .ic; every later state comes from edges
.ic v(xc0lo.z)={vdd} v(xc1lo.z)=0 v(xc0hi.z)={vdd} v(xc1hi.z)=0
.ic v(xs0lo.z)={vdd} v(xs1lo.z)=0 v(xs0hi.z)={vdd} v(xs1hi.z)=0

.tran 10p {tstop} 0 20u

* Q after thold with the clock stopped (expect S), after one more cycle (!S)
.meas tran qc0lo_held find v(qc0lo) at={tread}
.meas tran qc1lo_held find v(qc1lo) at={tread}
.meas tran qc0hi_held find v(qc0hi) at={tread}
.meas tran qc1hi_held find v(qc1hi) at={tread}
.meas tran qs0lo_held find v(qs0lo) at={tread}
.meas tran qs1lo_held find v(qs1lo) at={tread}
.meas tran qs0hi_held find v(qs0hi) at={tread}
.meas tran qs1hi_held find v(qs1hi) at={tread}
.meas tran qc0lo_next find v(qc0lo) at={tcheck}
.meas tran qc1lo_next find v(qc1lo) at={tcheck}
.meas tran qc0hi_next find v(qc0hi) at={tcheck}
.meas tran qc1hi_next find v(qc1hi) at={tcheck}
.meas tran qs0lo_next find v(qs0lo) at={tcheck}
.meas tran qs1lo_next find v(qs1lo) at={tcheck}
.meas tran qs0hi_next find v(qs0hi) at={tcheck}
.meas tran qs1hi_next find v(qs1hi) at={tcheck}
* a 0 read right is below 20 % of vdd, a 1 above 80 %
.meas tran count_held_errors param='(qc0lo_held > 0.2*vdd) + (qc1lo_held < 0.8*vdd) + (qc0hi_held > 0.2*vdd) + (qc1hi_held < 0.8*vdd)'
.meas tran shift_held_errors param='(qs0lo_held > 0.2*vdd) + (qs1lo_held < 0.8*vdd) + (qs0hi_held > 0.2*vdd) + (qs1hi_held < 0.8*vdd)'
.meas tran count_next_errors param='(qc0lo_next < 0.8*vdd) + (qc1lo_next > 0.2*vdd) + (qc0hi_next < 0.8*vdd) + (qc1hi_next > 0.2*vdd)'
.meas tran shift_next_errors param='(qs0lo_next < 0.8*vdd) + (qs1lo_next > 0.2*vdd) + (qs0hi_next < 0.8*vdd) + (qs1hi_next > 0.2*vdd)'
.meas tran cnt_sh_bit_errors param='count_held_errors + shift_held_errors + count_next_errors + shift_next_errors'
.end
