* Inverter for trying the generated lclayout technology file (rules/rule_table.py).
* Kit LV devices; W and L in metres (Gat.a = 0.13 um gate length).
* lclayout 0.0.18 takes a model name starting with 'n' as NMOS and any other
* as PMOS, so sg13_lv_nmos reads as PMOS: run it on a copy with the models
* renamed, e.g. sed -e 's/sg13_lv_nmos/nmos/' -e 's/sg13_lv_pmos/pmos/'.
.subckt inv_x1 A Y VDD VSS
Mn Y A VSS VSS sg13_lv_nmos W=0.74e-6 L=0.13e-6
Mp Y A VDD VDD sg13_lv_pmos W=1.12e-6 L=0.13e-6
.ends inv_x1
