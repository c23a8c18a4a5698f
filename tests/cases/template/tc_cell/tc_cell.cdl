* test inverter for the row template's tests
.SUBCKT tc_cell A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=1.00u L=0.13u
.ENDS
