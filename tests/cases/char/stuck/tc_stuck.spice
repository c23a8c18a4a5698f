* an inverter whose output never moves: Y is held at VSS; its delay has no crossing
.subckt tc_stuck A Y VDD VSS
R0 Y VSS 1k
C0 A VSS 2f
.ends tc_stuck
