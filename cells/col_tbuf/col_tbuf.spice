* col_tbuf: three-state column driver
.subckt col_tbuf A OE Z VDD VSS
* OEN = !OE
XPI OEN OE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XNI OEN OE VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
* PG = NAND(A, OE): low only while OE = 1 and A = 1
XPN1 PG A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XPN2 PG OE VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNN1 N1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XNN2 PG OE N1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* NG = NOR(A, OEN): high only while OE = 1 and A = 0
XPR2 NG A P1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPR1 P1 OEN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XNR1 NG A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNR2 NG OEN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* output stage on the bus
XPO Z PG VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XNO Z NG VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends col_tbuf
