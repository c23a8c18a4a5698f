# well band cut by a 0.1 um gap beside a contact; must fail RH.TAP.2
set gap_vdd {0.86 0.96}
