* rh_inv_1 on transistor models that no kit here has
.subckt rh_inv_1 A Y VDD VSS
X0 Y A VDD VDD nokit_pmos w=1.24u l=0.13u
X1 Y A VSS VSS nokit_nmos w=0.65u l=0.13u
.ends rh_inv_1
