* mode_sh4: a 4-bit cnt_sh column keeps its word across a LOAD round trip
* (architecture, sections 1 and 8; design review, E1 and F1). With LOAD = 1
* the word is shifted in on D, first its bit 3, by four rising SCK edges; by
* the protocol LOAD falls with SCK high (the last edge leaves SCK high), SCK
* falls in count mode, and LOAD rises with SCK low. No hit: CI0 is held at
* ci0 * vdd; 0 by default, as hit_gate's output rests low between hits (CI
* high is what bits 1 to 3 see wherever the bit below holds 0). LOADN is LOAD's
* complement, load_skew_ps later (negative: earlier) at both LOAD edges.
* Q of the four bits is read after the shift (before), in count mode (mid)
* and 2 ns after LOAD rises (after). A bit is an error unless Q is on the
* expected side at both the before and after reads, beyond 20 % / 80 % of vdd.
* Figure sh4_bit_errors (bits). protocol = 0 breaks the protocol: SCK falls
* at the end of its fourth pulse, so it is low as LOAD falls (a record, no
* row). expect is the word the reads are judged against (tests only).

* Parameters, each overridden by signoff's `at` (signoff puts its own .param
* lines after the deck's): the word (0..15), LOADN's skew (ps), the protocol
* (1 kept, 0 broken), CI0's level (0 or 1), the word expected back
.param word=0 load_skew_ps=0 protocol=1 ci0=0
.param expect={word}

* the word's bits (w0 is bit 0) and the expected bits
.param w0={floor(word/1)-2*floor(word/2)} w1={floor(word/2)-2*floor(word/4)}
.param w2={floor(word/4)-2*floor(word/8)} w3={floor(word/8)-2*floor(word/16)}
.param e0={floor(expect/1)-2*floor(expect/2)} e1={floor(expect/2)-2*floor(expect/4)}
.param e2={floor(expect/4)-2*floor(expect/8)} e3={floor(expect/8)-2*floor(expect/16)}

* times (s): every edge a 50 ps linear ramp; one shift takes tbit: D moves at
* its start, SCK rises 0.5 ns and falls 1 ns later (the fourth stays high)
.param tedge=50p tbit=1.5n
.param ts0=1n ts1={ts0+tbit} ts2={ts0+2*tbit} ts3={ts0+3*tbit}
* LOAD falls 2 ns after the last rising SCK; SCK falls 1 ns later (protocol)
* or at the end of its fourth pulse (protocol = 0); LOAD rises 2 ns after that
.param tlf={ts3+2.5n}
.param tsf={protocol > 0.5 ? tlf+1n : ts3+1n}
.param tlr={tlf+3n}
.param tskew={load_skew_ps*1p}
* reads: before LOAD falls, before it rises (count mode), after it rose
.param trb={tlf-0.5n} trm={tlr-0.5n} tra={tlr+2n}
.param tstop={tra+0.5n}

Vdd vdd 0 {vdd}
* D: the word's bits 3, 2, 1, 0, one a shift, from 0 V
Vd d 0 pwl(0 0 {ts0} 0 {ts0+tedge} {vdd*w3} {ts1} {vdd*w3} {ts1+tedge} {vdd*w2}
+ {ts2} {vdd*w2} {ts2+tedge} {vdd*w1} {ts3} {vdd*w1} {ts3+tedge} {vdd*w0})
* SCK: three pulses, then the fourth rising edge; it falls at tsf
Vsck sck 0 pwl(0 0 {ts0+0.5n} 0 {ts0+0.5n+tedge} {vdd} {ts0+1n} {vdd} {ts0+1n+tedge} 0
+ {ts1+0.5n} 0 {ts1+0.5n+tedge} {vdd} {ts1+1n} {vdd} {ts1+1n+tedge} 0
+ {ts2+0.5n} 0 {ts2+0.5n+tedge} {vdd} {ts2+1n} {vdd} {ts2+1n+tedge} 0
+ {ts3+0.5n} 0 {ts3+0.5n+tedge} {vdd} {tsf} {vdd} {tsf+tedge} 0)
* LOAD: 1 (shift), falls at tlf, rises at tlr; LOADN its complement, tskew later
Vload load 0 pwl(0 {vdd} {tlf} {vdd} {tlf+tedge} 0 {tlr} 0 {tlr+tedge} {vdd})
Vloadn loadn 0 pwl(0 0 {tlf+tskew} 0 {tlf+tskew+tedge} {vdd} {tlr+tskew} {vdd}
+ {tlr+tskew+tedge} 0)
* CI0: no hit, held at one level
Vci0 ci0 0 {vdd*ci0}

* the column: QN of bit k drives CI of bit k+1, Q of bit k drives D of bit k+1
x0 ci0 d sck load loadn q0 qn0 vdd 0 cnt_sh
x1 qn0 q0 sck load loadn q1 qn1 vdd 0 cnt_sh
x2 qn1 q1 sck load loadn q2 qn2 vdd 0 cnt_sh
x3 qn2 q2 sck load loadn q3 qn3 vdd 0 cnt_sh
* bit 3's outputs loaded as a next bit's CI and D would load them (fF)
Cq3 q3 0 2f
Cqn3 qn3 0 2f

* Step bound near the LOAD edges, as in benches/hold.sp: each PWL corner is a
* breakpoint after which ngspice restarts with a step of at most a tenth of
* the gap to the next, so the steps stay at 2 to 10 ps from 150 ps before each
* LOAD edge (LOADN up to 100 ps early) to 650 ps after; elsewhere up to tmax,
* 50 ps, one edge (the SCK and D edges are breakpoints of their own). On the
* schematic at tt (word 0xA, skew -100 and +100 ps, runs of 2026-12-20) this
* put K's dip at LOAD's fall (bits 1 and 3) within 3 mV of runs with every
* step at most 5 ps.
Vstepsf vstepsf 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0 700p 0 800p 0) td={tlf-150p}
Vstepsr vstepsr 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0 700p 0 800p 0) td={tlr-150p}
.tran 10p {tstop} 0 50p

.meas tran qb0 find v(q0) at={trb}
.meas tran qb1 find v(q1) at={trb}
.meas tran qb2 find v(q2) at={trb}
.meas tran qb3 find v(q3) at={trb}
.meas tran qm0 find v(q0) at={trm}
.meas tran qm1 find v(q1) at={trm}
.meas tran qm2 find v(q2) at={trm}
.meas tran qm3 find v(q3) at={trm}
.meas tran qa0 find v(q0) at={tra}
.meas tran qa1 find v(q1) at={tra}
.meas tran qa2 find v(q2) at={tra}
.meas tran qa3 find v(q3) at={tra}
* the words read (Q above vdd/2 is a 1)
.meas tran word_before param='(qb0 > vdd/2) + 2*(qb1 > vdd/2) + 4*(qb2 > vdd/2) + 8*(qb3 > vdd/2)'
.meas tran word_mid param='(qm0 > vdd/2) + 2*(qm1 > vdd/2) + 4*(qm2 > vdd/2) + 8*(qm3 > vdd/2)'
.meas tran word_after param='(qa0 > vdd/2) + 2*(qa1 > vdd/2) + 4*(qa2 > vdd/2) + 8*(qa3 > vdd/2)'
* bit k is right when Q is above 80 % of vdd at both reads for e_k = 1, below
* 20 % at both for e_k = 0
.meas tran ok0 param='e0*(qb0 > 0.8*vdd)*(qa0 > 0.8*vdd) + (1-e0)*(qb0 < 0.2*vdd)*(qa0 < 0.2*vdd)'
.meas tran ok1 param='e1*(qb1 > 0.8*vdd)*(qa1 > 0.8*vdd) + (1-e1)*(qb1 < 0.2*vdd)*(qa1 < 0.2*vdd)'
.meas tran ok2 param='e2*(qb2 > 0.8*vdd)*(qa2 > 0.8*vdd) + (1-e2)*(qb2 < 0.2*vdd)*(qa2 < 0.2*vdd)'
.meas tran ok3 param='e3*(qb3 > 0.8*vdd)*(qa3 > 0.8*vdd) + (1-e3)*(qb3 < 0.2*vdd)*(qa3 < 0.2*vdd)'
.meas tran sh4_bit_errors param='4 - ok0 - ok1 - ok2 - ok3'
.end
