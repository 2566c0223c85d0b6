* col_tbuf Z's capacitance with the driver off, the hand calculation's
* device part (tests/test_char_sh.py): only the two output devices of
* col_tbuf, as the extracted netlist sizes them (XPO: the PMOS on Z, gate
* PG held at vdd; XNO: the NMOS on Z, gate NG held at 0), with Z ramped from
* 0 to 1.2 V and back by a source; the charge it gives over the swing is
* their drain junction and gate overlap capacitance. tt, 1.20 V, 25 C.
* The test puts in the model file and, for the line below, the extracted
* netlist's lines of the devices on Z, with Z as z, each gate tied off and
* their other nets as extracted.
.lib MODELS mos_tt
.temp 25
vdd vdd 0 1.2
vss vss 0 0
vz z 0 pwl(0 0 1n 0 1.1n 1.2 4n 1.2 4.1n 0 7n 0)
DEVICES
.tran 1p 7n 0 1p
.meas tran q_rise integ i(vz) from=1n to=4n
.meas tran q_fall integ i(vz) from=4n to=7n
.end
