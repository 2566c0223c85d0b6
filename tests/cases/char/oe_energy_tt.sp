* col_tbuf OE's energy at one grid point, written apart from char/
* (tests/test_char_sh.py): tt, 1.20 V, 25 C, OE slew 60 ps (20-80 %, a
* straight ramp of 100 ps 0-100 %), 5 fF on Z. Two drivers, each on a
* supply of its own so that each one's charge is read alone: "up" has A
* high and Z low at power-up, "down" A low and Z high, with OE low (the
* driver off, Z held by its load alone). OE rises at 1 ns (Z goes to A)
* and falls at 5 ns (Z floats where it is); each edge has a 4 ns window.
* Per window and driver: the supply's charge (q_) and its mean current over
* the window's last 0.3 ns (i_), the static current that the test takes
* off over the whole window; the test also takes off the load's C V^2 where
* Z rises. z_ is Z's level at each window's end.
* A 1 ps step and gear: with trap at that fixed step the supply's current
* rang from point to point (+6 to -23 nA about its mean, scratch run of
* 2026-12-20). MODELS and NETLIST are put in by the test.
.lib MODELS mos_tt
.temp 25
.include NETLIST
xup vdd oe z_up vdd_up vss col_tbuf
xdown vss oe z_down vdd_down vss col_tbuf
vdd vdd 0 1.2
vdd_up vdd_up 0 1.2
vdd_down vdd_down 0 1.2
vss vss 0 0
voe oe 0 pwl(0 0 1n 0 1.1n 1.2 5n 1.2 5.1n 0 9n 0)
cup z_up 0 5f
cdown z_down 0 5f
.ic v(z_up)=0 v(z_down)=1.2
.option method=gear
.tran 1p 9n 0 1p
.meas tran q_en_up integ i(vdd_up) from=1n to=5n
.meas tran q_en_down integ i(vdd_down) from=1n to=5n
.meas tran q_dis_up integ i(vdd_up) from=5n to=9n
.meas tran q_dis_down integ i(vdd_down) from=5n to=9n
.meas tran i_en_up avg i(vdd_up) from=4.7n to=5n
.meas tran i_en_down avg i(vdd_down) from=4.7n to=5n
.meas tran i_dis_up avg i(vdd_up) from=8.7n to=9n
.meas tran i_dis_down avg i(vdd_down) from=8.7n to=9n
.meas tran z_en_up find v(z_up) at=5n
.meas tran z_en_down find v(z_down) at=5n
.meas tran z_dis_up find v(z_up) at=9n
.meas tran z_dis_down find v(z_down) at=9n
.end
