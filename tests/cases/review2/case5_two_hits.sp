* Second review of the plan, case 5: two hits do not prove a count rate.
* Four cnt_tspc bits in a ripple chain (schematic netlist), preset by .ic to
* Z = 1 1 1 0 (bit 0 first, word 0111), then NH hits at period PER, tt.
* Run here on 2026-12-19 with ngspice 45 (PDK=ihp-sg13g2, the kit's .spiceinit):
*   PER = 220p: NH = 2 reads 1001 (right), NH = 16 reads 0101 (wrong, 0111 expected)
*   PER = 250p: both right; PER = 210p: both wrong.
* So a rate row judged on two hits passes at 220 ps where a train of 16 fails.
* Not a bench of the specification: the count rows come with col16 and tspc16.
* Run from this folder (the .include path is relative), with the kit's .spiceinit here.
.param PER=220p VD=1.2 NH=2
.lib cornerMOSlv.lib mos_tt
.include ../../../cells/cnt_tspc/cnt_tspc.spice
VDD VDD 0 'VD'
VSS VSS 0 0
VCI CI 0 PULSE(0 'VD' 0.5n 20p 20p 'PER/2-20p' 'PER' NH)
X0 CI Q0 QN0 VDD VSS cnt_tspc
X1 QN0 Q1 QN1 VDD VSS cnt_tspc
X2 QN1 Q2 QN2 VDD VSS cnt_tspc
X3 QN2 Q3 QN3 VDD VSS cnt_tspc
.ic v(x0.z)=1.2 v(x1.z)=1.2 v(x2.z)=1.2 v(x3.z)=0
.tran 2p '0.5n+NH*PER+1.5n'
.meas tran q0 find v(Q0) at='0.5n+NH*PER+1.4n'
.meas tran q1 find v(Q1) at='0.5n+NH*PER+1.4n'
.meas tran q2 find v(Q2) at='0.5n+NH*PER+1.4n'
.meas tran q3 find v(Q3) at='0.5n+NH*PER+1.4n'
.end
