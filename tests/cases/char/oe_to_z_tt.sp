* col_tbuf OE to Z, enabling, at one grid point, written apart from char/
* (tests/test_char_sh.py): tt, 1.20 V, 25 C, OE slew 60 ps (20-80 %, a
* straight ramp of 100 ps 0-100 %), 5 fF on Z. Two drivers, each with Z at
* the rail opposite to A at power-up while OE is low: "up" has A high and Z
* low, "down" A low and Z high; OE rises at 1 ns. A 1 ps step.
* MODELS and NETLIST are put in by the test.
.lib MODELS mos_tt
.temp 25
.include NETLIST
xup vdd oe z_up vdd vss col_tbuf
xdown vss oe z_down vdd vss col_tbuf
vdd vdd 0 1.2
vss vss 0 0
voe oe 0 pwl(0 0 1n 0 1.1n 1.2 5n 1.2)
cup z_up 0 5f
cdown z_down 0 5f
.ic v(z_up)=0 v(z_down)=1.2
.tran 1p 5n 0 1p
.meas tran oe_z_rise trig v(oe) val=0.6 rise=1 targ v(z_up) val=0.6 rise=1
.meas tran oe_z_fall trig v(oe) val=0.6 rise=1 targ v(z_down) val=0.6 fall=1
.end
