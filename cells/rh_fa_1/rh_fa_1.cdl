* rh_fa_1: S = A ^ B ^ CI, CO = maj(A, B, CI)
* Alternative-logic adder in modified DPL. Pin A drives only the AN
* inverter, and AI = !AN (two fingers) and AN select the first stage:
* X = A ? BN : BI, XN = A ? BI : BN, GN = A ? BN : AN with a pull-up,
* PN = A ? AN : BN with a pull-down, then SN = CI ? X : XN and
* CON = CI ? PN : GN, S = !SN and CO = !CON.
* Each multiplexer branch has two fingers.
.SUBCKT rh_fa_1 A B CI S CO VDD VSS
* input inverters
MN0 AN A VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP0 AN A VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MN20A AI AN VSS VSS sg13_lv_nmos W=0.65u L=0.13u
MN20B AI AN VSS VSS sg13_lv_nmos W=0.65u L=0.13u
MP20A AI AN VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MP20B AI AN VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MN1 BN B VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP1 BN B VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MN2 BI BN VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP2 BI BN VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MN3 CN CI VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP3 CN CI VDD VDD sg13_lv_pmos W=1.24u L=0.13u
* X = A ? BN : BI
MN4 X AI BN VSS sg13_lv_nmos W=0.65u L=0.13u
MP4 X AN BN VDD sg13_lv_pmos W=1.24u L=0.13u
MN5 X AN BI VSS sg13_lv_nmos W=0.65u L=0.13u
MP5 X AI BI VDD sg13_lv_pmos W=1.24u L=0.13u
* XN = A ? BI : BN
MN6 XN AI BI VSS sg13_lv_nmos W=0.65u L=0.13u
MP6 XN AN BI VDD sg13_lv_pmos W=1.24u L=0.13u
MN7 XN AN BN VSS sg13_lv_nmos W=0.65u L=0.13u
MP7 XN AI BN VDD sg13_lv_pmos W=1.24u L=0.13u
* GN = A ? BN : AN, pulled up while A is low
MN8 GN AI BN VSS sg13_lv_nmos W=0.65u L=0.13u
MP8 GN AN BN VDD sg13_lv_pmos W=1.24u L=0.13u
MN9 GN AN AN VSS sg13_lv_nmos W=0.65u L=0.13u
MP9 GN AI AN VDD sg13_lv_pmos W=1.24u L=0.13u
MP10 GN AI VDD VDD sg13_lv_pmos W=0.67u L=0.13u
* PN = A ? AN : BN, pulled down while A is high
MN11 PN AI AN VSS sg13_lv_nmos W=0.65u L=0.13u
MP11 PN AN AN VDD sg13_lv_pmos W=1.24u L=0.13u
MN12 PN AN BN VSS sg13_lv_nmos W=0.65u L=0.13u
MP12 PN AI BN VDD sg13_lv_pmos W=1.24u L=0.13u
MN13 PN AI VSS VSS sg13_lv_nmos W=0.65u L=0.13u
* SN = CI ? X : XN, two fingers a branch
MN14A SN CI X VSS sg13_lv_nmos W=0.50u L=0.13u
MN14B SN CI X VSS sg13_lv_nmos W=0.50u L=0.13u
MP14A SN CN X VDD sg13_lv_pmos W=0.67u L=0.13u
MP14B SN CN X VDD sg13_lv_pmos W=0.67u L=0.13u
MN15A SN CN XN VSS sg13_lv_nmos W=0.50u L=0.13u
MN15B SN CN XN VSS sg13_lv_nmos W=0.50u L=0.13u
MP15A SN CI XN VDD sg13_lv_pmos W=0.67u L=0.13u
MP15B SN CI XN VDD sg13_lv_pmos W=0.67u L=0.13u
* CON = CI ? PN : GN, two fingers a branch
MN16A CON CI PN VSS sg13_lv_nmos W=0.50u L=0.13u
MN16B CON CI PN VSS sg13_lv_nmos W=0.50u L=0.13u
MP16A CON CN PN VDD sg13_lv_pmos W=0.67u L=0.13u
MP16B CON CN PN VDD sg13_lv_pmos W=0.67u L=0.13u
MN17A CON CN GN VSS sg13_lv_nmos W=0.50u L=0.13u
MN17B CON CN GN VSS sg13_lv_nmos W=0.50u L=0.13u
MP17A CON CI GN VDD sg13_lv_pmos W=0.67u L=0.13u
MP17B CON CI GN VDD sg13_lv_pmos W=0.67u L=0.13u
* output inverters
MN18 S SN VSS VSS sg13_lv_nmos W=0.65u L=0.13u
MP18 S SN VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MN19 CO CON VSS VSS sg13_lv_nmos W=0.65u L=0.13u
MP19 CO CON VDD VDD sg13_lv_pmos W=1.24u L=0.13u
.ENDS
