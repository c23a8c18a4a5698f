* rh_mux2_1: X = S ? A1 : A0
* XB = S ? A1N : A0N through transmission gates, then X = !XB
.SUBCKT rh_mux2_1 A0 A1 S X VDD VSS
* input inverters
MN0 A0N A0 VSS VSS sg13_lv_nmos W=0.65u L=0.13u
MP0 A0N A0 VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MN1 A1N A1 VSS VSS sg13_lv_nmos W=0.65u L=0.13u
MP1 A1N A1 VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MN2 SN S VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP2 SN S VDD VDD sg13_lv_pmos W=0.60u L=0.13u
* branches of XB
MN3 XB S A1N VSS sg13_lv_nmos W=0.65u L=0.13u
MP3 XB SN A1N VDD sg13_lv_pmos W=1.24u L=0.13u
MN4 XB SN A0N VSS sg13_lv_nmos W=0.65u L=0.13u
MP4 XB S A0N VDD sg13_lv_pmos W=1.24u L=0.13u
* output inverter
MN5 X XB VSS VSS sg13_lv_nmos W=0.65u L=0.13u
MP5 X XB VDD VDD sg13_lv_pmos W=1.24u L=0.13u
.ENDS
