* cnt_sh column mode change, 4 bits

* Parameters, each overridden by signoff's `at` (signoff puts its own .param
* lines after the deck's): the word (0..15), LOADN's skew (ps), the protocol
* (1 kept, 0 broken, a record with no row), CI0's level, the idle bits' CI
* level, and the word the reads are judged against (tests only)
.param word=0 load_skew_ps=0 protocol=1 ci0=0 ci_idle=0
.param expect={word}

* word bits and expected bits
.param w0={floor(word/1)-2*floor(word/2)} w1={floor(word/2)-2*floor(word/4)}
.param w2={floor(word/4)-2*floor(word/8)} w3={floor(word/8)-2*floor(word/16)}
.param e0={floor(expect/1)-2*floor(expect/2)} e1={floor(expect/2)-2*floor(expect/4)}
.param e2={floor(expect/4)-2*floor(expect/8)} e3={floor(expect/8)-2*floor(expect/16)}

* Times (s) at the drivers' inputs. D moves at the start of each shift and
* SCK rises 0.5 ns later, bit 3 first. By the protocol LOAD falls with SCK
* high and rises with SCK low. protocol = 0 drops SCK at the end of its
* fourth pulse, before LOAD falls.
.param tedge=50p tbit=1.5n
.param ts0=1n ts1={ts0+tbit} ts2={ts0+2*tbit} ts3={ts0+3*tbit}
.param tlf={ts3+2.5n}
.param tsf={protocol > 0.5 ? tlf+1n : ts3+1n}
.param tlr={tlf+3n}
.param tskew={load_skew_ps*1p}
* reads before LOAD falls, in count mode, after LOAD rose
.param trb={tlf-0.5n} trm={tlr-0.5n} tra={tlr+2n}
.param tstop={tra+0.5n}

Vdd vdd 0 {vdd}

* driver inputs
Vd d 0 pwl(0 0 {ts0} 0 {ts0+tedge} {vdd*w3} {ts1} {vdd*w3} {ts1+tedge} {vdd*w2}
+ {ts2} {vdd*w2} {ts2+tedge} {vdd*w1} {ts3} {vdd*w1} {ts3+tedge} {vdd*w0})
Vsck sck_in 0 pwl(0 0 {ts0+0.5n} 0 {ts0+0.5n+tedge} {vdd} {ts0+1n} {vdd} {ts0+1n+tedge} 0
+ {ts1+0.5n} 0 {ts1+0.5n+tedge} {vdd} {ts1+1n} {vdd} {ts1+1n+tedge} 0
+ {ts2+0.5n} 0 {ts2+0.5n+tedge} {vdd} {ts2+1n} {vdd} {ts2+1n+tedge} 0
+ {ts3+0.5n} 0 {ts3+0.5n+tedge} {vdd} {tsf} {vdd} {tsf+tedge} 0)
Vload load_in 0 pwl(0 {vdd} {tlf} {vdd} {tlf+tedge} 0 {tlr} 0 {tlr+tedge} {vdd})
* LOADN's input is LOAD's complement, tskew later (negative: earlier)
Vloadn loadn_in 0 pwl(0 0 {tlf+tskew} 0 {tlf+tskew+tedge} {vdd} {tlr+tskew} {vdd}
+ {tlr+tskew+tedge} 0)
Vci0 ci0_in 0 {vdd*ci0}
Vidle idle_in 0 {vdd*ci_idle}
Vidlen idlen_in 0 {vdd*(1-ci_idle)}

* Column drivers, kit cells (signoff supplies them). Each net has 16 bits and
* 60.5 um of Metal3 (16 x 3.78 um, 0.183 fF/um and 1.54 ohm/um from the kit's
* LibreLane LAYERS_RC) as a pi section: 224 fF on SCK, 116 fF on LOAD and
* 119 fF on LOADN with our typical Liberty's pin capacitances. Each is the
* smallest kit buffer whose rise there is at most 115 ps in the kit's slow
* Liberty (107, 110 and 112 ps). CI0's sg13g2_buf_1 has the output stage of
* a bit's own QN inverter.
.param cwire=11.1f rwire=93
xbsck sck_drv sck_in vdd 0 sg13g2_buf_16
xbload load_drv load_in vdd 0 sg13g2_buf_8
xbloadn loadn_drv loadn_in vdd 0 sg13g2_buf_8
xbci0 ci0 ci0_in vdd 0 sg13g2_buf_1
Rwsck sck_drv sck {rwire}
Rwload load_drv load {rwire}
Rwloadn loadn_drv loadn {rwire}
Cwsck0 sck_drv 0 {cwire/2}
Cwsck1 sck 0 {cwire/2}
Cwload0 load_drv 0 {cwire/2}
Cwload1 load 0 {cwire/2}
Cwloadn0 loadn_drv 0 {cwire/2}
Cwloadn1 loadn 0 {cwire/2}

* the column: QN of bit k drives CI of bit k+1, Q of bit k drives D of bit k+1
x0 ci0 d sck load loadn q0 qn0 vdd 0 cnt_sh
x1 qn0 q0 sck load loadn q1 qn1 vdd 0 cnt_sh
x2 qn1 q1 sck load loadn q2 qn2 vdd 0 cnt_sh
x3 qn2 q2 sck load loadn q3 qn3 vdd 0 cnt_sh
* bit 3's outputs loaded as bit 4's D and CI (Liberty pin capacitances)
Cq3 q3 0 7.8f
Cqn3 qn3 0 14.1f

* Bits 4 to 15, idle. Each CI has a driver of its own at ci_idle (as a QN
* would hold it), because while LOAD and LOADN disagree both gates of each
* clock select conduct in part and every CI driver fights the SCK driver.
xbci4 ci4 idle_in vdd 0 sg13g2_buf_1
xbci5 ci5 idle_in vdd 0 sg13g2_buf_1
xbci6 ci6 idle_in vdd 0 sg13g2_buf_1
xbci7 ci7 idle_in vdd 0 sg13g2_buf_1
xbci8 ci8 idle_in vdd 0 sg13g2_buf_1
xbci9 ci9 idle_in vdd 0 sg13g2_buf_1
xbci10 ci10 idle_in vdd 0 sg13g2_buf_1
xbci11 ci11 idle_in vdd 0 sg13g2_buf_1
xbci12 ci12 idle_in vdd 0 sg13g2_buf_1
xbci13 ci13 idle_in vdd 0 sg13g2_buf_1
xbci14 ci14 idle_in vdd 0 sg13g2_buf_1
xbci15 ci15 idle_in vdd 0 sg13g2_buf_1
xbdidle didle idlen_in vdd 0 sg13g2_buf_1
x4 ci4 didle sck load loadn q4 qn4 vdd 0 cnt_sh
x5 ci5 didle sck load loadn q5 qn5 vdd 0 cnt_sh
x6 ci6 didle sck load loadn q6 qn6 vdd 0 cnt_sh
x7 ci7 didle sck load loadn q7 qn7 vdd 0 cnt_sh
x8 ci8 didle sck load loadn q8 qn8 vdd 0 cnt_sh
x9 ci9 didle sck load loadn q9 qn9 vdd 0 cnt_sh
x10 ci10 didle sck load loadn q10 qn10 vdd 0 cnt_sh
x11 ci11 didle sck load loadn q11 qn11 vdd 0 cnt_sh
x12 ci12 didle sck load loadn q12 qn12 vdd 0 cnt_sh
x13 ci13 didle sck load loadn q13 qn13 vdd 0 cnt_sh
x14 ci14 didle sck load loadn q14 qn14 vdd 0 cnt_sh
x15 ci15 didle sck load loadn q15 qn15 vdd 0 cnt_sh

* Step bound near the LOAD edges. Each PWL corner is a breakpoint, which
* keeps the steps at 2 to 10 ps from 150 ps before each edge of LOAD's
* driver input to 650 ps after; elsewhere up to tmax, 50 ps. On the
* schematic at tt (word 0xA, skew -100 and +100 ps, CI0 and idle CI high,
* runs of 2026-12-20 at 3c2cad7) SCK and K stayed within 3.1 mV of runs with
* every step at most 5 ps.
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
* SCK pulled by the CI drivers around the LOAD edges (V)
.meas tran sck_min_at_fall min v(sck) from={tlf-0.2n} to={tlf+0.8n}
.meas tran sck_max_at_rise max v(sck) from={tlr-0.2n} to={tlr+0.8n}
* words read, Q above vdd/2 a 1
.meas tran word_before param='(qb0 > vdd/2) + 2*(qb1 > vdd/2) + 4*(qb2 > vdd/2) + 8*(qb3 > vdd/2)'
.meas tran word_mid param='(qm0 > vdd/2) + 2*(qm1 > vdd/2) + 4*(qm2 > vdd/2) + 8*(qm3 > vdd/2)'
.meas tran word_after param='(qa0 > vdd/2) + 2*(qa1 > vdd/2) + 4*(qa2 > vdd/2) + 8*(qa3 > vdd/2)'
* bit k is right when Q is above 80 % of vdd at both the before and after
* reads for e_k = 1, below 20 % at both for e_k = 0
.meas tran ok0 param='e0*(qb0 > 0.8*vdd)*(qa0 > 0.8*vdd) + (1-e0)*(qb0 < 0.2*vdd)*(qa0 < 0.2*vdd)'
.meas tran ok1 param='e1*(qb1 > 0.8*vdd)*(qa1 > 0.8*vdd) + (1-e1)*(qb1 < 0.2*vdd)*(qa1 < 0.2*vdd)'
.meas tran ok2 param='e2*(qb2 > 0.8*vdd)*(qa2 > 0.8*vdd) + (1-e2)*(qb2 < 0.2*vdd)*(qa2 < 0.2*vdd)'
.meas tran ok3 param='e3*(qb3 > 0.8*vdd)*(qa3 > 0.8*vdd) + (1-e3)*(qb3 < 0.2*vdd)*(qa3 < 0.2*vdd)'
.meas tran sh4_bit_errors param='4 - ok0 - ok1 - ok2 - ok3'
* State node Z of each bit around the LOAD edges, in % of vdd: its largest
* move toward the other level, and away from its own level. The second is
* the kick through P4 and N5 as Y precharges on a falling K.
.meas tran z0flev find v(x0.z) at={tlf-0.2n}
.meas tran z0fhi max v(x0.z) from={tlf-0.2n} to={tlf+0.9n}
.meas tran z0flo min v(x0.z) from={tlf-0.2n} to={tlf+0.9n}
.meas tran z1flev find v(x1.z) at={tlf-0.2n}
.meas tran z1fhi max v(x1.z) from={tlf-0.2n} to={tlf+0.9n}
.meas tran z1flo min v(x1.z) from={tlf-0.2n} to={tlf+0.9n}
.meas tran z2flev find v(x2.z) at={tlf-0.2n}
.meas tran z2fhi max v(x2.z) from={tlf-0.2n} to={tlf+0.9n}
.meas tran z2flo min v(x2.z) from={tlf-0.2n} to={tlf+0.9n}
.meas tran z3flev find v(x3.z) at={tlf-0.2n}
.meas tran z3fhi max v(x3.z) from={tlf-0.2n} to={tlf+0.9n}
.meas tran z3flo min v(x3.z) from={tlf-0.2n} to={tlf+0.9n}
.meas tran z0rlev find v(x0.z) at={tlr-0.2n}
.meas tran z0rhi max v(x0.z) from={tlr-0.2n} to={tlr+0.9n}
.meas tran z0rlo min v(x0.z) from={tlr-0.2n} to={tlr+0.9n}
.meas tran z1rlev find v(x1.z) at={tlr-0.2n}
.meas tran z1rhi max v(x1.z) from={tlr-0.2n} to={tlr+0.9n}
.meas tran z1rlo min v(x1.z) from={tlr-0.2n} to={tlr+0.9n}
.meas tran z2rlev find v(x2.z) at={tlr-0.2n}
.meas tran z2rhi max v(x2.z) from={tlr-0.2n} to={tlr+0.9n}
.meas tran z2rlo min v(x2.z) from={tlr-0.2n} to={tlr+0.9n}
.meas tran z3rlev find v(x3.z) at={tlr-0.2n}
.meas tran z3rhi max v(x3.z) from={tlr-0.2n} to={tlr+0.9n}
.meas tran z3rlo min v(x3.z) from={tlr-0.2n} to={tlr+0.9n}
.meas tran z_toward0 param='(z0flev > vdd/2)*(z0flev-z0flo) + (z0flev < vdd/2)*(z0fhi-z0flev)'
.meas tran z_toward1 param='(z1flev > vdd/2)*(z1flev-z1flo) + (z1flev < vdd/2)*(z1fhi-z1flev)'
.meas tran z_toward2 param='(z2flev > vdd/2)*(z2flev-z2flo) + (z2flev < vdd/2)*(z2fhi-z2flev)'
.meas tran z_toward3 param='(z3flev > vdd/2)*(z3flev-z3flo) + (z3flev < vdd/2)*(z3fhi-z3flev)'
.meas tran z_toward4 param='(z0rlev > vdd/2)*(z0rlev-z0rlo) + (z0rlev < vdd/2)*(z0rhi-z0rlev)'
.meas tran z_toward5 param='(z1rlev > vdd/2)*(z1rlev-z1rlo) + (z1rlev < vdd/2)*(z1rhi-z1rlev)'
.meas tran z_toward6 param='(z2rlev > vdd/2)*(z2rlev-z2rlo) + (z2rlev < vdd/2)*(z2rhi-z2rlev)'
.meas tran z_toward7 param='(z3rlev > vdd/2)*(z3rlev-z3rlo) + (z3rlev < vdd/2)*(z3rhi-z3rlev)'
.meas tran z_toward_pct param='100*max(max(max(max(max(max(max(z_toward0,z_toward1),z_toward2),z_toward3),z_toward4),z_toward5),z_toward6),z_toward7)/vdd'
.meas tran z_away0 param='(z0flev > vdd/2)*(z0fhi-z0flev) + (z0flev < vdd/2)*(z0flev-z0flo)'
.meas tran z_away1 param='(z1flev > vdd/2)*(z1fhi-z1flev) + (z1flev < vdd/2)*(z1flev-z1flo)'
.meas tran z_away2 param='(z2flev > vdd/2)*(z2fhi-z2flev) + (z2flev < vdd/2)*(z2flev-z2flo)'
.meas tran z_away3 param='(z3flev > vdd/2)*(z3fhi-z3flev) + (z3flev < vdd/2)*(z3flev-z3flo)'
.meas tran z_away4 param='(z0rlev > vdd/2)*(z0rhi-z0rlev) + (z0rlev < vdd/2)*(z0rlev-z0rlo)'
.meas tran z_away5 param='(z1rlev > vdd/2)*(z1rhi-z1rlev) + (z1rlev < vdd/2)*(z1rlev-z1rlo)'
.meas tran z_away6 param='(z2rlev > vdd/2)*(z2rhi-z2rlev) + (z2rlev < vdd/2)*(z2rlev-z2rlo)'
.meas tran z_away7 param='(z3rlev > vdd/2)*(z3rhi-z3rlev) + (z3rlev < vdd/2)*(z3rlev-z3rlo)'
.meas tran z_away_pct param='100*max(max(max(max(max(max(max(z_away0,z_away1),z_away2),z_away3),z_away4),z_away5),z_away6),z_away7)/vdd'
.end
