* rh_inv_1, cut off in its second device line
.subckt rh_inv_1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.4216p pd=3.16u as=0.4216p ps=3.16u w=1.24u l=0.13u pre_layout=0
X1 Y A VSS VS
