* col_tbuf OE to Z, disabling, at two grid points, written apart from char/
* (tests/test_char_sh.py): tt, 1.20 V, 25 C. OE falls at 1 ns, on "oe60"
* with a slew of 60 ps and on "oe150" with 150 ps (20-80 %, straight ramps
* of 100 and 250 ps 0-100 %). Per slew two drivers, each with Z held at
* vdd/2 by a source of its own: "lo" has A low (the NMOS drives, 0 to Z),
* "hi" A high (the PMOS drives, 1 to Z). A driver's on current is its Z
* source's current just before OE moves (A, OE and Z all steady); the
* disable delay runs from OE's 50 % point to that current's 10 % point, the
* turn-off time from its 90 % to its 10 % point (char/README.md's
* definition). The current into the NMOS leaves its source's + node, so
* i(vzlo..) is negative and rises to 0; i(vzhi..) is positive and falls.
* "i_end" is each current at 2.4 ns, 1.15 ns after the slower ramp ends.
* A 1 ps step and gear, as tests/cases/char/oe_energy_tt.sp (where trap at
* that step made the supply's current ring). MODELS and NETLIST are put in
* by the test.
.lib MODELS mos_tt
.temp 25
.include NETLIST
xlo60 vss oe60 z_lo60 vdd vss col_tbuf
xhi60 vdd oe60 z_hi60 vdd vss col_tbuf
xlo150 vss oe150 z_lo150 vdd vss col_tbuf
xhi150 vdd oe150 z_hi150 vdd vss col_tbuf
vdd vdd 0 1.2
vss vss 0 0
voe60 oe60 0 pwl(0 1.2 1n 1.2 1.1n 0 2.5n 0)
voe150 oe150 0 pwl(0 1.2 1n 1.2 1.25n 0 2.5n 0)
vzlo60 z_lo60 0 0.6
vzhi60 z_hi60 0 0.6
vzlo150 z_lo150 0 0.6
vzhi150 z_hi150 0 0.6
.option method=gear
.control
tran 1p 2.5n 0 1p
meas tran ion_lo60 find i(vzlo60) at=0.95n
meas tran ion_hi60 find i(vzhi60) at=0.95n
meas tran ion_lo150 find i(vzlo150) at=0.95n
meas tran ion_hi150 find i(vzhi150) at=0.95n
let lo60_90 = 0.9 * ion_lo60
let lo60_10 = 0.1 * ion_lo60
let hi60_90 = 0.9 * ion_hi60
let hi60_10 = 0.1 * ion_hi60
let lo150_90 = 0.9 * ion_lo150
let lo150_10 = 0.1 * ion_lo150
let hi150_90 = 0.9 * ion_hi150
let hi150_10 = 0.1 * ion_hi150
meas tran dis_lo60 trig v(oe60) val=0.6 fall=1 targ i(vzlo60) val=$&lo60_10 td=1n rise=1
meas tran dis_hi60 trig v(oe60) val=0.6 fall=1 targ i(vzhi60) val=$&hi60_10 td=1n fall=1
meas tran off_lo60 trig i(vzlo60) val=$&lo60_90 td=1n rise=1 targ i(vzlo60) val=$&lo60_10 td=1n rise=1
meas tran off_hi60 trig i(vzhi60) val=$&hi60_90 td=1n fall=1 targ i(vzhi60) val=$&hi60_10 td=1n fall=1
meas tran dis_lo150 trig v(oe150) val=0.6 fall=1 targ i(vzlo150) val=$&lo150_10 td=1n rise=1
meas tran dis_hi150 trig v(oe150) val=0.6 fall=1 targ i(vzhi150) val=$&hi150_10 td=1n fall=1
meas tran off_lo150 trig i(vzlo150) val=$&lo150_90 td=1n rise=1 targ i(vzlo150) val=$&lo150_10 td=1n rise=1
meas tran off_hi150 trig i(vzhi150) val=$&hi150_90 td=1n fall=1 targ i(vzhi150) val=$&hi150_10 td=1n fall=1
meas tran i_end_lo60 find i(vzlo60) at=2.4n
meas tran i_end_hi60 find i(vzhi60) at=2.4n
meas tran i_end_lo150 find i(vzlo150) at=2.4n
meas tran i_end_hi150 find i(vzhi150) at=2.4n
.endc
.end
