* an ideal inverter whose high level is 1.5% of the supply short of VDD, past the settling limit of 1%
.subckt tc_settle_over A Y VDD VSS
E0 Y VSS VDD A 0.985
C0 A VSS 2f
.ends tc_settle_over
