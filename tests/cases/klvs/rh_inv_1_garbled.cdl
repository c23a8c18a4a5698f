* rh_inv_1 cut short: the NMOS line lost its bulk and model and there is no .ENDS; must fail klvs
.SUBCKT rh_inv_1 A Y VDD VSS
MN0 Y A VSS
