* col_tbuf schematic run: the sizing deck of cells/col_tbuf/README.md, kept
* as the test tests/test_col_tbuf.py, which fills the three fields marked
* with at-signs: the corner's .lib lines and .temp (those of char/corners.py),
* its supply (V) and the path of cells/col_tbuf/col_tbuf.spice.
* Load on Z: 11.4 fF, the column bus (8.5 fF of Metal3 on the Z track at
* x = 6.00 um over 16 slices, its neighbour tracks quiet) plus one input
* (2.9 fF, the kit's sg13g2_inv_1 A pin); README.md gives the sources.
* A and OE are straight ramps of 100 ps (60 ps from 20 to 80 %).
*   0 - 6 ns   OE = 1: A rises at 2 ns, falls at 4 ns, rises at 6 ns
*   7 - 12 ns  OE falls at 7 ns with Z high; A toggles at 8, 9, 10, 11 ns
*              (ends high); OE rises at 12 ns: Z must stay high throughout
*  14 - 20 ns  A falls at 14 ns; OE falls at 15 ns with Z low; A toggles at
*              16 to 19 ns (ends low); OE rises at 20 ns: Z must stay low
*  23 - 29 ns  OE falls at 23 ns, A rises at 24 ns (Z stays low), OE rises at
*              25 ns: Z rises (enable delay); OE falls at 27 ns, A falls at
*              28 ns, OE rises at 29 ns: Z falls
* Four more copies with OE = 0 and Z forced to a rail give the current into
* Z with both output devices off (A at either level, Z at either rail).
@CORNER@
.include @NETLIST@
.param vdd=@VDD@ cbus=11.4f r=0.1n
Vdd vdd 0 {vdd}
Vss vss 0 0
Va a 0 pwl(0 0 2n 0 {2n+r} {vdd} 4n {vdd} {4n+r} 0 6n 0 {6n+r} {vdd}
+ 8n {vdd} {8n+r} 0 9n 0 {9n+r} {vdd} 10n {vdd} {10n+r} 0 11n 0 {11n+r} {vdd}
+ 14n {vdd} {14n+r} 0 16n 0 {16n+r} {vdd} 17n {vdd} {17n+r} 0 18n 0 {18n+r} {vdd}
+ 19n {vdd} {19n+r} 0 24n 0 {24n+r} {vdd} 28n {vdd} {28n+r} 0)
Voe oe 0 pwl(0 {vdd} 7n {vdd} {7n+r} 0 12n 0 {12n+r} {vdd} 15n {vdd} {15n+r} 0
+ 20n 0 {20n+r} {vdd} 23n {vdd} {23n+r} 0 25n 0 {25n+r} {vdd} 27n {vdd} {27n+r} 0
+ 29n 0 {29n+r} {vdd})
xdrv a oe z vdd vss col_tbuf
Cbus z 0 {cbus}
* OE = 0; Z forced: x<A><Z>
x10 vdd vss z10 vdd vss col_tbuf
Vz10 z10 0 0
x01 vss vss z01 vdd vss col_tbuf
Vz01 z01 0 {vdd}
x00 vss vss z00 vdd vss col_tbuf
Vz00 z00 0 0
x11 vdd vss z11 vdd vss col_tbuf
Vz11 z11 0 {vdd}
.tran 1p 31n 0 2p
* A to Z with OE = 1 (50 % to 50 %), and Z's own edges (20 to 80 %)
.meas tran a_z_rise trig v(a) val={vdd/2} rise=1 targ v(z) val={vdd/2} rise=1
.meas tran a_z_fall trig v(a) val={vdd/2} fall=1 targ v(z) val={vdd/2} fall=1
.meas tran z_rise_20_80 trig v(z) val={0.2*vdd} rise=1 targ v(z) val={0.8*vdd} rise=1
.meas tran z_fall_80_20 trig v(z) val={0.8*vdd} fall=1 targ v(z) val={0.2*vdd} fall=1
* the levels Z is driven to
.meas tran z_high find v(z) at=3.9n
.meas tran z_low find v(z) at=5.9n
* Z held high through OE low, A toggling and OE high again; then held low
.meas tran z_hold_high_min min v(z) from=7n to=14n
.meas tran z_hold_low_max max v(z) from=15n to=23n
* OE to Z (enable): Z rises at 25 ns (OE's 3rd rise), falls at 29 ns (4th)
.meas tran oe_z_rise trig v(oe) val={vdd/2} rise=3 targ v(z) val={vdd/2} rise=3
.meas tran oe_z_fall trig v(oe) val={vdd/2} rise=4 targ v(z) val={vdd/2} fall=3
* current into a disabled driver's Z (A), at the end, all settled
.meas tran ioff_a1_z0 find i(vz10) at=30.9n
.meas tran ioff_a0_z1 find i(vz01) at=30.9n
.meas tran ioff_a0_z0 find i(vz00) at=30.9n
.meas tran ioff_a1_z1 find i(vz11) at=30.9n
.end
