* stand-ins with the kit cells' ports in the order of their extraction
.subckt sg13g2_and2_1 X A B VDD VSS
X0 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 n1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
X2 n1 B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ends sg13g2_and2_1
.subckt sg13g2_xor2_1 X A B VDD VSS
X0 X A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends sg13g2_xor2_1
.subckt sg13g2_a21o_1 X A1 A2 B1 VDD VSS
X0 X A1 n2 VSS sg13_lv_nmos w=0.64u l=0.13u
X1 n2 A2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X2 X B1 VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends sg13g2_a21o_1
