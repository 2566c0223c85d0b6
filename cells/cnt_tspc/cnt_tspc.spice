* cnt_tspc: TSPC toggle bit with keepers
.subckt cnt_tspc CI Q QN VDD VSS
* stage 1: X = !Z while CI = 0 (clocked PMOS on the supply side)
XP2 A1 CI VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XP1 X Z A1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XN1 X Z VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
* stage 2: Y precharged while CI = 0, pulled low on rising CI if X = 1
XP3 Y CI VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XN2 Y X B2 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XN3 B2 CI VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
* stage 3: Z = !Y while CI = 1 (N5 on the Z side, N4 clocked to VSS)
XP4 Z Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN5 Z Y C3 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XN4 C3 CI VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
* keepers, weak, active only while CI = 1: Y at either level (NKY through
* N4), X low (NKX through N3). Their sources differ (C3, B2): on one node
* they would join Y and X through two keepers while CI = 0.
XPKY Y Z VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XNKY Y Z C3 VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 m=1
XNKX X Y B2 VSS sg13_lv_nmos w=0.15u l=1.00u ng=1 m=1
* output: QN = !Z, Q = !QN
XP6 QN Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN6 QN Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP7 Q QN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN7 Q QN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* Z keepers from QN, for CI = 0. NKZ reaches Z through N5, which is off
* while stage 3 pulls Z up, so it never fights P4.
XPKZ Z QN VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XNKZ C3 QN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends cnt_tspc
