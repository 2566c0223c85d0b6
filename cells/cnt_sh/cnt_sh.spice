* cnt_sh: counter bit with shift readout. With
* LOAD=0 (LOADN=1) it toggles on each rising CI; with LOAD=1 (LOADN=0) it
* takes D on rising SCK. In a column QN drives the next bit's CI (the column
* counts up) and Q the next bit's D (the word shifts toward col_tbuf).
* The core is cnt_tspc's TSPC stage with its keepers, clocked by K and fed by
* M; the state node Z holds !Q. Transmission gates pick K and M:
*   K = SCK while LOAD = 1, CI while LOADN = 1
*   M = D   while LOAD = 1, QN while LOADN = 1 (QN = Z, buffered)
* Mode change: by the protocol SCK is high when LOAD falls and low when it
* rises, so K moves between SCK and CI without a rising edge. While LOAD and
* LOADN disagree (up to 100 ps), both gates of the clock select conduct in
* part, through the two NMOS when both are high and the two PMOS when both
* are low. K is then a divider between SCK and CI, and the column's SCK
* driver fights the CI driver of every bit. M only feeds stage 1's gates, and
* the storage node Z is on no transmission gate, so D and QN may meet for
* that time.
* Written from the circuit, apart from the layout (never extracted from it).
.subckt cnt_sh CI D SCK LOAD LOADN Q QN VDD VSS
* clock select
XNKS K LOAD SCK VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPKS K LOADN SCK VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XNKC K LOADN CI VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPKC K LOAD CI VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* data select
XNMD M LOAD D VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPMD M LOADN D VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNMQ M LOADN QN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPMQ M LOAD QN VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* stage 1: X = !M while K = 0
XP2 A1 K VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XP1 X M A1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XN1 X M VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* stage 2: Y precharged while K = 0, pulled low on rising K if X = 1
XP3 Y K VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XN2 Y X B2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN3 B2 K VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* stage 3: Z = !Y while K = 1
XP4 Z Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN5 Z Y C3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN4 C3 K VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* keepers, as in cnt_tspc: Y at either level and X low while K = 1
XPKY Y Z VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XNKY Y Z C3 VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 m=1
XNKX X Y B2 VSS sg13_lv_nmos w=0.15u l=1.00u ng=1 m=1
* outputs: Q = !Z; a weak inverter from Q keeps Z while K = 0; QN = !Q
XP6 Q Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN6 Q Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPKZ Z Q VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XNKZ Z Q VSS VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 m=1
XP7 QN Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN7 QN Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends cnt_sh
