* A schematic without the multiplexer devices, for the sizing bench's
* check that every device of a changed group exists.
.SUBCKT rh_fa_1 A B CI S CO VDD VSS
MN4 X A BN VSS sg13_lv_nmos W=0.65u L=0.13u
MP4 X AN BN VDD sg13_lv_pmos W=1.24u L=0.13u
.ENDS
