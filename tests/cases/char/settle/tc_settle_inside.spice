* an ideal inverter whose high level is 0.5% of the supply short of VDD, inside the settling limit of 1%
.subckt tc_settle_inside A Y VDD VSS
E0 Y VSS VDD A 0.995
C0 A VSS 2f
.ends tc_settle_inside
