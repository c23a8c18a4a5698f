# substrate band cut by a 0.1 um gap beside a contact; must fail RH.TAP.1
set gap_vss {0.86 0.96}
