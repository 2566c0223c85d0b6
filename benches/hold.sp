* cnt_tspc count hold

* times (s)
.param tedge=50p
.param t1=1n t2=2n t3=3n t4=4n
.param thold=1m
.param tread={t4 + tedge + thold}
.param tr1={tread + 1n} tr2={tread + 2n}
.param tcheck={tr2 + tedge + 1n}
.param tstop={tcheck + 1n}

Vdd vdd 0 {vdd}

* CI stopped low, then one more cycle
Vci0lo ci0lo 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0
+ {t3} 0 {t3+tedge} {vdd} {t4} {vdd} {t4+tedge} 0
+ {tr1} 0 {tr1+tedge} {vdd} {tr2} {vdd} {tr2+tedge} 0)
Vci1lo ci1lo 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0
+ {t3} 0 {t3+tedge} {vdd} {t4} {vdd} {t4+tedge} 0
+ {tr1} 0 {tr1+tedge} {vdd} {tr2} {vdd} {tr2+tedge} 0)
* CI stopped high, then one more cycle
Vci0hi ci0hi 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0
+ {t3} 0 {t3+tedge} {vdd}
+ {tr1} {vdd} {tr1+tedge} 0 {tr2} 0 {tr2+tedge} {vdd})
Vci1hi ci1hi 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0
+ {t3} 0 {t3+tedge} {vdd}
+ {tr1} {vdd} {tr1+tedge} 0 {tr2} 0 {tr2+tedge} {vdd})

* bits xh<S><CI level while held>, clocked S, !S, S before the hold. Bit
* xh0hi is held right after a fall from 1 to 0, so Y floats high on keeper
* PKY alone. Q and QN are each loaded as a next bit's CI.
xh0lo ci0lo q0lo qn0lo vdd 0 cnt_tspc
xh1lo ci1lo q1lo qn1lo vdd 0 cnt_tspc
xh0hi ci0hi q0hi qn0hi vdd 0 cnt_tspc
xh1hi ci1hi q1hi qn1hi vdd 0 cnt_tspc
Cq0lo q0lo 0 2f
Cqn0lo qn0lo 0 2f
Cq1lo q1lo 0 2f
Cqn1lo qn1lo 0 2f
Cq0hi q0hi 0 2f
Cqn0hi qn0hi 0 2f
Cq1hi q1hi 0 2f
Cqn1hi qn1hi 0 2f

* Step bound near the edges. These sources drive nothing. Their PWL corners
* are breakpoints, which keep the steps short for 600 ps after each CI edge,
* and tmax (20 us) holds between the edges.
Vsteps1 vsteps1 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={t1+tedge}
Vsteps2 vsteps2 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={t2+tedge}
Vsteps3 vsteps3 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={t3+tedge}
Vsteps4 vsteps4 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={t4+tedge}
Vsteps5 vsteps5 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={tr1+tedge}
Vsteps6 vsteps6 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={tr2+tedge}

* power-up state Z = S, the only .ic
.ic v(xh0lo.z)=0 v(xh1lo.z)={vdd} v(xh0hi.z)=0 v(xh1hi.z)={vdd}

.tran 10p {tstop} 0 20u

* Q after the hold (S) and after one more cycle (!S)
.meas tran q0lo_held find v(q0lo) at={tread}
.meas tran q1lo_held find v(q1lo) at={tread}
.meas tran q0hi_held find v(q0hi) at={tread}
.meas tran q1hi_held find v(q1hi) at={tread}
.meas tran q0lo_next find v(q0lo) at={tcheck}
.meas tran q1lo_next find v(q1lo) at={tcheck}
.meas tran q0hi_next find v(q0hi) at={tcheck}
.meas tran q1hi_next find v(q1hi) at={tcheck}
* a bit error is Q on the wrong side of vdd/2
.meas tran held_errors param='(q0lo_held > vdd/2) + (q1lo_held < vdd/2) + (q0hi_held > vdd/2) + (q1hi_held < vdd/2)'
.meas tran next_errors param='(q0lo_next < vdd/2) + (q1lo_next > vdd/2) + (q0hi_next < vdd/2) + (q1hi_next > vdd/2)'
.meas tran cnt_tspc_bit_errors param='held_errors + next_errors'
.end
