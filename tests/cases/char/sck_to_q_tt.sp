* cnt_sh SCK to Q at one grid point, written apart from char/ (its second
* simulation for tests/test_char_sh.py): tt, 1.20 V, 25 C, shift mode
* (LOAD high, LOADN low, CI low), SCK slew 60 ps (20-80 %, a straight ramp of
* 100 ps 0-100 %), 5 fF on Q only, QN open. From Q = 0 (Z high at power-up)
* with D high the first rising SCK takes Q up; D falls 2 ns after SCK falls,
* and the second rising SCK takes Q down. A 1 ps step and 5 ns phases.
* MODELS and NETLIST are put in by the test.
.lib MODELS mos_tt
.temp 25
.include NETLIST
xbit ci d sck load loadn q qn vdd vss cnt_sh
vdd vdd 0 1.2
vss vss 0 0
vload load 0 1.2
vloadn loadn 0 0
vci ci 0 0
vsck sck 0 pwl(0 0 1n 0 1.1n 1.2 6n 1.2 6.1n 0 11n 0 11.1n 1.2 16n 1.2 16.1n 0 21n 0)
vd d 0 pwl(0 1.2 8n 1.2 8.1n 0 21n 0)
cq q 0 5f
.ic v(xbit.z)=1.2
.tran 1p 21n 0 1p
.meas tran sck_q_rise trig v(sck) val=0.6 rise=1 targ v(q) val=0.6 rise=1
.meas tran sck_q_fall trig v(sck) val=0.6 rise=2 targ v(q) val=0.6 fall=1
.meas tran q_end find v(q) at=20.9n
.end
