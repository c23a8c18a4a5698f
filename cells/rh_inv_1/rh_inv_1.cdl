* rh_inv_1: Y = !A
.SUBCKT rh_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos W=0.65u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=1.24u L=0.13u
.ENDS
