* rh_famirror_1: S = A ^ B ^ CI, CO = maj(A, B, CI)
* Conventional mirror adder: CON = !maj(A, B, CI) from the carry stacks,
* SN = !S from the sum stacks with CON on the middle gate, S = !SN and
* CO = !CON.
.SUBCKT rh_famirror_1 A B CI S CO VDD VSS
* carry stage
MN0 NC1 A VSS VSS sg13_lv_nmos W=0.65u L=0.13u
MN1 VSS B NC1 VSS sg13_lv_nmos W=0.65u L=0.13u
MN2 NC1 CI CON VSS sg13_lv_nmos W=0.65u L=0.13u
MN3 CON B NC2 VSS sg13_lv_nmos W=0.65u L=0.13u
MN4 NC2 A VSS VSS sg13_lv_nmos W=0.65u L=0.13u
MP0 PC1 A VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MP1 VDD B PC1 VDD sg13_lv_pmos W=1.24u L=0.13u
MP2 PC1 CI CON VDD sg13_lv_pmos W=1.24u L=0.13u
MP3 CON B PC2 VDD sg13_lv_pmos W=1.24u L=0.13u
MP4 PC2 A VDD VDD sg13_lv_pmos W=1.24u L=0.13u
* sum stage
MN5 VSS A NS1 VSS sg13_lv_nmos W=0.65u L=0.13u
MN6 NS1 B VSS VSS sg13_lv_nmos W=0.65u L=0.13u
MN7 VSS CI NS1 VSS sg13_lv_nmos W=0.65u L=0.13u
MN8 NS1 CON SN VSS sg13_lv_nmos W=0.65u L=0.13u
MN9 SN CI NS3 VSS sg13_lv_nmos W=0.65u L=0.13u
MN10 NS3 A NS2 VSS sg13_lv_nmos W=0.65u L=0.13u
MN11 NS2 B VSS VSS sg13_lv_nmos W=0.65u L=0.13u
MP5 VDD A PS1 VDD sg13_lv_pmos W=1.24u L=0.13u
MP6 PS1 B VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MP7 VDD CI PS1 VDD sg13_lv_pmos W=1.24u L=0.13u
MP8 PS1 CON SN VDD sg13_lv_pmos W=1.24u L=0.13u
MP9 SN CI PS3 VDD sg13_lv_pmos W=1.24u L=0.13u
MP10 PS3 A PS2 VDD sg13_lv_pmos W=1.24u L=0.13u
MP11 PS2 B VDD VDD sg13_lv_pmos W=1.24u L=0.13u
* output inverters, as rh_fa_1's
MN12 S SN VSS VSS sg13_lv_nmos W=0.65u L=0.13u
MP12 S SN VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MN13 CO CON VSS VSS sg13_lv_nmos W=0.65u L=0.13u
MP13 CO CON VDD VDD sg13_lv_pmos W=1.24u L=0.13u
.ENDS
