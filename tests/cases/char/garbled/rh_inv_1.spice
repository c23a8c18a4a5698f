* rh_inv_1 cut short: a device line without its model and no .ends; must fail
.subckt rh_inv_1 A Y VDD VSS
X0 Y A VDD VDD
X1 Y A VSS VSS sg13_lv_nmos ad=0.221p pd=1.98u as=0.2
