* cnt_sh count hold

* times (s)
.param tedge=50p
.param t1=1n t2=2n t3=3n t4=4n
* shift bits' D moves to !S half a phase after their last sampling edge
.param td3={t3 + 0.5n}
.param thold=1m
.param tread={t4 + tedge + thold}
.param tr1={tread + 1n} tr2={tread + 2n}
.param tcheck={tr2 + tedge + 1n}
.param tstop={tcheck + 1n}

Vdd vdd 0 {vdd}
* mode lines, count and shift
Vloadc loadc 0 0
Vloadnc loadnc 0 {vdd}
Vloads loads 0 {vdd}
Vloadns loadns 0 0

* clock stopped low, then one more cycle
Vclo clo 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0
+ {t3} 0 {t3+tedge} {vdd} {t4} {vdd} {t4+tedge} 0
+ {tr1} 0 {tr1+tedge} {vdd} {tr2} {vdd} {tr2+tedge} 0)
* clock stopped high, then one more cycle
Vchi chi 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0
+ {t3} 0 {t3+tedge} {vdd}
+ {tr1} {vdd} {tr1+tedge} 0 {tr2} 0 {tr2+tedge} {vdd})
* A bit's other clock sits opposite to its held one, so that the select's off
* transmission gate has the full supply across it.
Vhigh high 0 {vdd}
Vlow low 0 0
* shift bits' D for S = 0 (dsh1 for S = 1): !S, S, then !S from td3 on
Vdsh0 dsh0 0 pwl(0 {vdd} {t2} {vdd} {t2+tedge} 0 {td3} 0 {td3+tedge} {vdd})
Vdsh1 dsh1 0 pwl(0 0 {t2} 0 {t2+tedge} {vdd} {td3} {vdd} {td3+tedge} 0)

* bits x<mode><S><clock level while held>. A count bit's D sits at S, against
* M = QN = !S.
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

* step bound near the edges, as in the cnt_tspc hold bench
Vsteps1 vsteps1 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={t1+tedge}
Vsteps2 vsteps2 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={t2+tedge}
Vsteps3 vsteps3 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={t3+tedge}
Vsteps3d vsteps3d 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={td3+tedge}
Vsteps4 vsteps4 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={t4+tedge}
Vsteps5 vsteps5 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={tr1+tedge}
Vsteps6 vsteps6 0 pwl(0 0 20p 0 60p 0 120p 0 200p 0 300p 0 400p 0 500p 0 600p 0) td={tr2+tedge}

* Power-up state Q = S (Z = !S), the only .ic. Z must be a labelled net of
* cnt_sh's layout for the .ic to reach it.
.ic v(xc0lo.z)={vdd} v(xc1lo.z)=0 v(xc0hi.z)={vdd} v(xc1hi.z)=0
.ic v(xs0lo.z)={vdd} v(xs1lo.z)=0 v(xs0hi.z)={vdd} v(xs1hi.z)=0

.tran 10p {tstop} 0 20u

* Q after the hold (S) and after one more cycle (!S)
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
* a bit error is a 0 read above 20 % of vdd or a 1 read below 80 %
.meas tran count_held_errors param='(qc0lo_held > 0.2*vdd) + (qc1lo_held < 0.8*vdd) + (qc0hi_held > 0.2*vdd) + (qc1hi_held < 0.8*vdd)'
.meas tran shift_held_errors param='(qs0lo_held > 0.2*vdd) + (qs1lo_held < 0.8*vdd) + (qs0hi_held > 0.2*vdd) + (qs1hi_held < 0.8*vdd)'
.meas tran count_next_errors param='(qc0lo_next < 0.8*vdd) + (qc1lo_next > 0.2*vdd) + (qc0hi_next < 0.8*vdd) + (qc1hi_next > 0.2*vdd)'
.meas tran shift_next_errors param='(qs0lo_next < 0.8*vdd) + (qs1lo_next > 0.2*vdd) + (qs0hi_next < 0.8*vdd) + (qs1hi_next > 0.2*vdd)'
.meas tran cnt_sh_bit_errors param='count_held_errors + shift_held_errors + count_next_errors + shift_next_errors'
.end
