* rh_xor2_1: X = A ^ B, XN = !(A ^ B)
* XB = A ? BI : BN and XNB = A ? BN : BI through transmission gates,
* then X = !XB and XN = !XNB
.SUBCKT rh_xor2_1 A B X XN VDD VSS
* input inverters
MN0 AN A VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP0 AN A VDD VDD sg13_lv_pmos W=0.67u L=0.13u
MN1 BN B VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP1 BN B VDD VDD sg13_lv_pmos W=0.67u L=0.13u
MN2 BI BN VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP2 BI BN VDD VDD sg13_lv_pmos W=0.67u L=0.13u
* branches of XB
MN3 XB A BI VSS sg13_lv_nmos W=0.65u L=0.13u
MP3 XB AN BI VDD sg13_lv_pmos W=0.67u L=0.13u
MN4 XB AN BN VSS sg13_lv_nmos W=0.65u L=0.13u
MP4 XB A BN VDD sg13_lv_pmos W=0.67u L=0.13u
* branches of XNB
MN5 XNB A BN VSS sg13_lv_nmos W=0.65u L=0.13u
MP5 XNB AN BN VDD sg13_lv_pmos W=0.67u L=0.13u
MN6 XNB AN BI VSS sg13_lv_nmos W=0.65u L=0.13u
MP6 XNB A BI VDD sg13_lv_pmos W=0.67u L=0.13u
* output inverters
MN7 X XB VSS VSS sg13_lv_nmos W=0.65u L=0.13u
MP7 X XB VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MN8 XN XNB VSS VSS sg13_lv_nmos W=0.65u L=0.13u
MP8 XN XNB VDD VDD sg13_lv_pmos W=1.24u L=0.13u
.ENDS
