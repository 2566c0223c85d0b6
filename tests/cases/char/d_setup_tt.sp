* cnt_sh D setup to SCK, written apart from char/ (tests/test_char_sh.py):
* tt, 1.20 V, 25 C, shift mode, D and SCK slews 60 ps (20-80 %, straight
* ramps of 100 ps 0-100 %), 0.5 fF on Q and QN. Two bits from Q = 0 (Z high):
* D of bit "at" rises with its 50 % point tat ns before SCK's, that of bit
* "short" tshort ns before it; one rising SCK at 2 ns (50 % point). The test
* puts in the model file, the netlist, tat (the Liberty's setup) and tshort
* (30 % less).
.lib MODELS mos_tt
.temp 25
.include NETLIST
.param tat=TAT tshort=TSHORT
xat ci d_at sck load loadn q_at qn_at vdd vss cnt_sh
xshort ci d_short sck load loadn q_short qn_short vdd vss cnt_sh
vdd vdd 0 1.2
vss vss 0 0
vload load 0 1.2
vloadn loadn 0 0
vci ci 0 0
vsck sck 0 pwl(0 0 1.95n 0 2.05n 1.2 10n 1.2)
vdat d_at 0 pwl(0 0 {1.95n-tat} 0 {2.05n-tat} 1.2 10n 1.2)
vdshort d_short 0 pwl(0 0 {1.95n-tshort} 0 {2.05n-tshort} 1.2 10n 1.2)
cqat q_at 0 0.5f
cqnat qn_at 0 0.5f
cqshort q_short 0 0.5f
cqnshort qn_short 0 0.5f
.ic v(xat.z)=1.2 v(xshort.z)=1.2
.tran 1p 6n 0 1p
.meas tran q_at find v(q_at) at=5.9n
.meas tran q_short find v(q_short) at=5.9n
.end
